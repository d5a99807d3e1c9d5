"""Template QA of one cell: run klayout/template_qa.drc and count its report per check.

    python -m afcml.qa --gds X.gds --top CELL --report OUT.json \
        [--template tech/template.yaml] [--rules build/kit/rules.json] [--lyrdb OUT.lyrdb]

Runs `klayout -b -r klayout/template_qa.drc -rd gds=... -rd top=... -rd template=...
-rd rules=... -rd report=OUT.lyrdb` and writes OUT.json: {cell, errors_total, by_check, lyrdb,
status, ...}; by_check has every check of the deck (0 when clean). The verdict is read from
the lyrdb, never from klayout's exit code: a stale lyrdb is removed first, and a lyrdb that is
missing, unreadable, of another cell or without all the deck's categories is a failure.

Exit status: 0 clean, 1 template violations, 2 no usable report (tool failure, bad input).
"""
import argparse
import json
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from afcml.drc import count_lyrdb
from afcml.kitenv import kit_env

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "klayout" / "template_qa.drc"
CHECKS = ("cell_height", "cell_width", "rails", "tracks", "wells", "edges", "pins_on_grid")


def categories(path):
    root = ET.parse(path).getroot()
    return {(c.findtext("name") or "").strip().strip("'\"")
            for c in root.findall("./categories/category")}


def run_qa(gds, top, template, rules, lyrdb):
    gds, lyrdb = Path(gds).resolve(), Path(lyrdb).resolve()
    report = {"cell": top, "gds": str(gds), "errors_total": None,
              "by_check": {}, "lyrdb": str(lyrdb), "status": "error"}
    for what, p in (("GDS", gds), ("template", Path(template)), ("rule table", Path(rules))):
        if not p.is_file():
            report["message"] = f"{what} not found: {p}"
            return report, 2
    lyrdb.parent.mkdir(parents=True, exist_ok=True)
    if lyrdb.exists():
        lyrdb.unlink()
    cmd = ["klayout", "-b", "-r", str(DECK), "-rd", f"gds={gds}", "-rd", f"top={top}",
           "-rd", f"template={Path(template).resolve()}", "-rd", f"rules={Path(rules).resolve()}",
           "-rd", f"report={lyrdb}"]
    report["command"] = " ".join(cmd)
    t0 = time.time()
    proc = subprocess.run(cmd, env=kit_env(), capture_output=True, text=True)
    rc, out = proc.returncode, proc.stdout + proc.stderr
    report["runtime"] = round(time.time() - t0, 2)
    report["klayout_exit_code"] = rc
    if not lyrdb.is_file():
        report["message"] = "no lyrdb produced: " + out.strip()[-2000:]
        return report, 2
    try:
        by_check, total, rdb_top, _ = count_lyrdb(lyrdb)
        cats = categories(lyrdb)
    except ET.ParseError as exc:
        report["message"] = f"cannot parse {lyrdb}: {exc}"
        return report, 2
    report["by_check"] = {c: by_check.get(c, 0) for c in CHECKS}
    report["by_check"].update({c: n for c, n in by_check.items() if c not in CHECKS})
    report["errors_total"] = total
    missing = [c for c in CHECKS if c not in cats]
    if missing or rdb_top != top:
        report["message"] = (f"lyrdb lacks the checks {missing}" if missing
                             else f"lyrdb top cell {rdb_top!r} is not {top!r}")
        return report, 2
    if total:
        report["status"] = "fail"
        return report, 1
    if rc != 0:
        report["status"] = "inconsistent"
        report["message"] = f"klayout exit code {rc} but the lyrdb has 0 items: {out.strip()[-2000:]}"
        return report, 2
    report["status"] = "pass"
    return report, 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--template", default=str(ROOT / "tech" / "template.yaml"))
    ap.add_argument("--rules", default=str(ROOT / "build" / "kit" / "rules.json"))
    ap.add_argument("--lyrdb", help="default: the report's path with .lyrdb")
    a = ap.parse_args(argv)
    out = Path(a.report)
    lyrdb = a.lyrdb or str(out.with_suffix(".lyrdb"))
    report, code = run_qa(a.gds, a.top, a.template, a.rules, lyrdb)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=2) + "\n")
    bad = ", ".join(f"{k}:{v}" for k, v in report["by_check"].items() if v)
    print(f"QA {a.top}: {report['status']} errors={report['errors_total']}"
          + (f" {bad}" if bad else "") + (f" ({report['message']})" if report.get("message") else ""),
          file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main())
