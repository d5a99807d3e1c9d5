"""Run the IHP SG13G2 kit DRC (full deck, density off) on one cell and count violations.

    python -m afcml.drc --gds X.gds --top CELL --run-dir DIR --report OUT.json

Runs `run_drc.py --path=X.gds --topcell=CELL --run_dir=DIR --no_density` under the kit's Python
(/opt/eda/bin/python) and counts the violations from DIR/<gds>_<CELL>_full.lyrdb: every <item>
counts its <multiplicity> (1 if absent) under its <category>; unique_markers counts distinct
(rule, geometry) pairs, since the deep-mode deck may repeat one marker per cell context. The exit code of run_drc.py is
recorded but never trusted alone.

Exit status: 0 clean, 1 violations (or the kit's exit code and the lyrdb disagree),
2 no lyrdb produced / tool failure / bad input.

Only --no_density is passed. No rule is waived, no table skipped, no rule value changed.
"""
import argparse
import json
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

KIT_PYTHON = "/opt/eda/bin/python"


def kit_script(env, kind):
    """Path of the kit's run_drc.py / run_lvs.py."""
    return Path(env["KLAYOUT_PATH"]) / "tech" / kind / f"run_{kind}.py"


def _strip_quotes(name):
    name = (name or "").strip()
    if len(name) >= 2 and name[0] == name[-1] and name[0] in "'\"":
        name = name[1:-1]
    return name


def count_lyrdb(path, unique=None):
    """Return (by_rule dict, total, top_cell, n_categories) from a KLayout report database.

    If a set is passed as `unique`, (category, marker geometry) pairs are added to it: the deep-mode
    deck can report one marker once per cell context, so the same geometry may appear twice.
    """
    root = ET.parse(path).getroot()
    top = root.findtext("top-cell") or ""
    n_cat = len(root.findall(".//categories/category"))
    by_rule = {}
    items = root.find("items")
    if items is not None:
        for item in items.findall("item"):
            cat = _strip_quotes(item.findtext("category"))
            if unique is not None:
                unique.add((cat, tuple(v.text or "" for v in item.iter("value"))))
            by_rule[cat] = by_rule.get(cat, 0) + multiplicity(item)
    total = sum(by_rule.values())
    return dict(sorted(by_rule.items())), total, top, n_cat


def multiplicity(item) -> int:
    """How many violations a lyrdb <item> stands for (1 if it does not say)."""
    text = item.findtext("multiplicity")
    try:
        return max(int(text), 1) if text not in (None, "") else 1
    except ValueError:
        return 1


def _clear_stale(run_dir, stem, top):
    """Remove outputs of an earlier run in run_dir so that nothing old is read back."""
    for p in run_dir.glob("*.lyrdb"):
        p.unlink()
    for pat in (f"{stem}_{top}_*.log", "drc_run_*.log"):
        for p in run_dir.glob(pat):
            p.unlink()


def run_drc(gds, top, run_dir):
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    report = {
        "cell": top,
        "gds": str(gds),
        "tool": "kit run_drc.py (full deck, --no_density)",
        "errors_total": None,
        "by_rule": {},
        "lyrdb": None,
        "runtime": None,
        "status": "error",
    }
    if not gds.is_file():
        report["message"] = f"GDS not found: {gds}"
        return report, 2
    run_dir.mkdir(parents=True, exist_ok=True)
    _clear_stale(run_dir, gds.stem, top)
    from afcml.kitenv import kit_env
    env = kit_env()
    script = kit_script(env, "drc")
    cmd = [KIT_PYTHON, str(script), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
           "--no_density"]
    report["command"] = " ".join(cmd)
    t0 = time.time()
    proc = subprocess.run(cmd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    rc, out = proc.returncode, proc.stdout
    report["runtime"] = round(time.time() - t0, 2)
    report["kit_exit_code"] = rc
    (run_dir / "afcml_drc_stdout.log").write_text(out or "")

    expected = run_dir / f"{gds.stem}_{top}_full.lyrdb"
    lyrdbs = [expected] if expected.is_file() else sorted(
        p for p in run_dir.glob("*.lyrdb") if p.stat().st_mtime >= t0 - 1)
    if not lyrdbs:
        report["message"] = "no lyrdb produced; see afcml_drc_stdout.log"
        return report, 2
    by_rule, total, rdb_top, unique = {}, 0, None, set()
    for p in lyrdbs:
        try:
            b, t, rdb_top, _ = count_lyrdb(p, unique)
        except ET.ParseError as e:
            report["message"] = f"cannot parse {p}: {e}"
            return report, 2
        for k, v in b.items():
            by_rule[k] = by_rule.get(k, 0) + v
        total += t
    report["lyrdb"] = str(lyrdbs[0]) if len(lyrdbs) == 1 else [str(p) for p in lyrdbs]
    report["by_rule"] = dict(sorted(by_rule.items()))
    report["errors_total"] = total
    report["unique_markers"] = len(unique)
    if rdb_top and rdb_top != top:
        report["status"] = "error"
        report["message"] = f"lyrdb top cell {rdb_top!r} is not {top!r}"
        return report, 2
    if total > 0:
        report["status"] = "fail"
        return report, 1
    if rc != 0:
        # The kit said "violations" (or crashed) but the lyrdb holds none: do not call it clean.
        report["status"] = "inconsistent"
        report["message"] = f"run_drc.py exit code {rc} but lyrdb has 0 items"
        return report, 1
    report["status"] = "pass"
    return report, 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--report", required=True)
    a = ap.parse_args(argv)
    report, code = run_drc(a.gds, a.top, a.run_dir)
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(json.dumps(report, indent=2) + "\n")
    summary = f"DRC {report['cell']}: {report['status']} errors={report['errors_total']}"
    if report["by_rule"]:
        summary += " " + ", ".join(f"{k}:{v}" for k, v in report["by_rule"].items())
    if report.get("message"):
        summary += f" ({report['message']})"
    print(summary, f"[{report['runtime']} s]", file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main())
