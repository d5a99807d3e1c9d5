"""Kit DRC of every cell in one run: the devices under test on one sheet, markers split per cell.

    python -m afcml.sheet --build build --cells "a b c" --rules build/kit/rules.json \
        --out build/sheet/drc.json --report-dir build/reports/drc

The kit's run_drc.py spends about 40 s per run before it checks anything (the tap cell alone took
40.8 s); one run over all 26 cells replaces 26 such runs.  Each device under test (build/dut/,
the cell between its taps as afcml.sandwich makes it) is placed on one row, 2 x LU_a of the kit's
rule table apart (LU_a is the longest distance rule: no cell is tied, welled or spaced through a
neighbour).  Every marker of the sheet's lyrdb is given to the cell whose span (widened by half
the gap) holds the marker's centre; a marker between spans goes to the nearest cell, so none is
lost.  Writes one report per cell in afcml.drc's format (plus "sheet": the run it came from).
Exit status: 0 all clean, 1 violations, 2 no result (the kit run failed or the input is bad).
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from afcml.drc import _strip_quotes, multiplicity, run_drc
from afcml.fileio import write_atomic
from afcml.kitenv import kit_env

HERE = Path(__file__).resolve().parent
TOP = "afcml_sheet"
GEOMETRY = {"polygon", "box", "edge", "edge-pair", "path", "point"}   # lyrdb value kinds with x, y


class SheetError(Exception):
    pass


def gap_um(rules: Path) -> float:
    try:
        r = json.loads(Path(rules).read_text())
    except (OSError, ValueError) as e:
        raise SheetError(f"{rules}: cannot read the rule table: {e}") from e
    r = r.get("rules", r)
    if "LU_a" not in r:
        raise SheetError(f"{rules}: no LU_a (the latch-up tie distance) in the rule table")
    return 2 * float(r["LU_a"])


def build_sheet(build: Path, cells: list[str], gap: float, out: Path) -> dict[str, list[float]]:
    """The sheet GDS and {dut top: [x0, x1]} in um."""
    duts = []
    for c in cells:
        gds, top = build / "dut" / f"{c}.gds", build / "dut" / f"{c}.top"
        if not (gds.is_file() and top.is_file()):
            raise SheetError(f"{gds}: no device under test for {c} (make {gds})")
        duts.append(f"{gds}:{top.read_text().strip()}")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp, tmap = out.with_suffix(".tmp.gds"), out.with_suffix(".tmp.json")
    subprocess.run(["klayout", "-zz", "-rd", f"duts={','.join(duts)}", "-rd", f"gap={gap}",
                    "-rd", f"top={TOP}", "-rd", f"out={tmp}", "-rd", f"map={tmap}",
                    "-r", str(HERE.parent / "klayout" / "sheet.rb")], check=True, env=kit_env(str(out.parent)))
    spans = json.loads(tmap.read_text())
    tmp.replace(out)
    tmap.unlink()
    return spans


ROT = {"r0": lambda x, y: (x, y), "r90": lambda x, y: (-y, x), "r180": lambda x, y: (-x, -y),
       "r270": lambda x, y: (y, -x), "m0": lambda x, y: (x, -y), "m45": lambda x, y: (y, x),
       "m90": lambda x, y: (-x, y), "m135": lambda x, y: (-y, -x)}


def to_top(root) -> dict[str, list]:
    """{cell: [transformation to the top cell, as a function of (x, y)]} from the lyrdb's <cells>:
    the deep-mode deck reports a marker in the coordinates of the cell it lies in."""
    refs = {}
    for c in root.iter("cell"):
        name = c.findtext("name")
        if name is None:
            continue
        refs[name] = [(r.findtext("parent"), r.findtext("trans")) for r in c.iter("ref")]

    def chain(name, seen=()):
        if not refs.get(name):
            return [lambda x, y: (x, y)]
        out = []
        for parent, trans in refs[name]:
            if parent in seen:
                raise SheetError(f"cell {name}: cyclic references in the lyrdb")
            m = re.fullmatch(r"\s*(r0|r90|r180|r270|m0|m45|m90|m135)\s+\*1\s+(\S+),(\S+)\s*", trans or "")
            if not m:
                raise SheetError(f"cell {name}: cannot read the transformation {trans!r}")
            rot, dx, dy = ROT[m.group(1)], float(m.group(2)), float(m.group(3))
            for up in chain(parent, seen + (name,)):
                out.append(lambda x, y, up=up, rot=rot, dx=dx, dy=dy: up(*(lambda u, v: (u + dx, v + dy))(*rot(x, y))))
        return out
    return {n: chain(n) for n in refs}


def markers(lyrdb: Path) -> list[tuple[str, float]]:
    """(rule, x of the marker's centre on the top cell, um) of every item, its multiplicity times."""
    root = ET.parse(lyrdb).getroot()
    tops = to_top(root)
    out = []
    items = root.find("items")
    for item in (items.findall("item") if items is not None else []):
        cat = _strip_quotes(item.findtext("category"))
        cell = item.findtext("cell")
        pts = [tuple(map(float, xy)) for val in item.iter("value")
               if (val.text or "").split(":", 1)[0].strip() in GEOMETRY
               for xy in re.findall(r"(-?[\d.eE+-]+),(-?[\d.eE+-]+)", val.text.split(":", 1)[1])]
        if not pts:
            raise SheetError(f"{lyrdb}: a {cat} marker without coordinates")
        n = multiplicity(item)
        for tr in tops.get(cell, [lambda x, y: (x, y)]):
            xs = [tr(x, y)[0] for x, y in pts]
            out += [(cat, (min(xs) + max(xs)) / 2)] * n
    return out


def owner(x: float, spans: dict[str, list[float]]) -> str:
    inside = [n for n, (a, b) in spans.items() if a <= x <= b]
    if inside:
        return inside[0]
    return min(spans, key=lambda n: min(abs(x - spans[n][0]), abs(x - spans[n][1])))


def split(sheet_rep: dict, spans: dict[str, list[float]], cells: list[str], tops: dict[str, str]) -> dict[str, dict]:
    """Per cell: afcml.drc's report, the sheet's markers that fall to it."""
    # afcml.drc names one lyrdb, or a list when the kit's run left several (its usual name missing)
    lyr = sheet_rep.get("lyrdb")
    found = [m for p in ([lyr] if isinstance(lyr, str) else lyr) for m in markers(Path(p))] if lyr else None
    out = {}
    for c in cells:
        t = tops[c]
        r = {k: sheet_rep.get(k) for k in ("gds", "tool", "lyrdb", "runtime", "command", "kit_exit_code")}
        r.update({"cell": t, "sheet": TOP, "span_um": spans[t]})
        if found is None or sheet_rep["status"] == "error":
            r.update({"status": "error", "errors_total": None, "by_rule": {},
                      "message": f"sheet run: {sheet_rep.get('message', sheet_rep['status'])}"})
        else:
            by_rule: dict[str, int] = {}
            for cat, x in found:
                if owner(x, spans) == t:
                    by_rule[cat] = by_rule.get(cat, 0) + 1
            total = sum(by_rule.values())
            # a clean cell on a sheet with violations elsewhere is clean; a run the kit called
            # failed with no markers at all ("inconsistent") leaves no cell clean
            status = "fail" if total else ("inconsistent" if sheet_rep["status"] == "inconsistent" else "pass")
            r.update({"status": status, "errors_total": total, "by_rule": dict(sorted(by_rule.items()))})
            if status == "inconsistent":
                r["message"] = sheet_rep.get("message")
        out[c] = r
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m afcml.sheet", description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("--cells", required=True)
    ap.add_argument("--rules", required=True, help="the rule table (build/kit/rules.json)")
    ap.add_argument("--out", required=True, help="the sheet's report (JSON); the GDS lies beside it")
    ap.add_argument("--report-dir", required=True, help="one afcml.drc report per cell")
    a = ap.parse_args(argv)
    build, out, cells = Path(a.build), Path(a.out), a.cells.split()
    try:
        gap = gap_um(Path(a.rules))
        tops = {c: (build / "dut" / f"{c}.top").read_text().strip() if (build / "dut" / f"{c}.top").is_file() else c
                for c in cells}
        spans = build_sheet(build, cells, gap, out.with_suffix(".gds"))
        rep, code = run_drc(out.with_suffix(".gds"), TOP, out.parent / "drc")
        per = split(rep, spans, cells, tops)
    except (SheetError, subprocess.CalledProcessError, ET.ParseError, OSError) as e:
        print(f"afcml.sheet: {e}", file=sys.stderr)
        return 2
    rep.update({"gap_um": gap, "spans_um": spans})
    Path(a.report_dir).mkdir(parents=True, exist_ok=True)
    for c, r in per.items():
        write_atomic(Path(a.report_dir) / f"{c}.json", json.dumps(r, indent=2) + "\n")
    write_atomic(out, json.dumps(rep, indent=2) + "\n")
    bad = {c: r["errors_total"] for c, r in per.items() if r["status"] != "pass"}
    print(f"DRC sheet ({len(cells)} cells, {rep['runtime']} s): " +
          ("every cell clean" if not bad else "not clean: " + ", ".join(f"{c} {v}" for c, v in bad.items())))
    return 0 if code == 0 and not bad else (2 if rep["status"] == "error" else 1)


if __name__ == "__main__":
    sys.exit(main())
