"""The routed block (flow/): inputs for the OpenROAD flow, and its sign-off report and gate.

    python -m afcml.block params --rules build/kit/rules.json --tap-plan build/plan/afcml_tap.json \
        --cells "afcml_bias ..." --out build/block/params.tcl
    python -m afcml.block stublib --cells "afcml_dff_1 ..." --out build/block/afcml_stub.lib
    python -m afcml.block abstract --lef cells/C/C.lef --window 2.88 --out X.lef
    python -m afcml.block wellfill --def D --rules build/kit/rules.json --out build/block/wellfill.txt
    python -m afcml.block report --def D --route-log L --drc D.json --lvs L.json --sta-log S.log \
        --kit-rules build/kit/rules.json --tap-plan build/plan/afcml_tap.json --rules flow/rules.json --out R.json

params: the numbers flow/*.tcl use (row height, Metal3 track centres, track and rail widths, the
tap cell and the longest run of tapless cells between two taps), taken from tech/template.yaml,
the kit rule table and the tap cell's plan, so no geometry is typed into the Tcl.
Taps: the tapless cells (cell.yaml `tapless: true`) have no ties of their own. The flow puts a
tap cell against either side of each (flow/taps.tcl, after detailed placement), so every site
of a tapless cell lies within the kit's latch-up reach of a tie: LU_b from any N+Activ to a
substrate tie (the tap's ptap1), LU_a from any P+Activ to an NWell tie (its ntap1). Between two
taps of one orientation the point farthest from both ties of a kind is (run + tap width - tie
width) / 2 from them, so the longest run is 2 x reach - tap width + tie width over both kinds
(tap_rule), on the site grid; the report measures the routed block's taps the same way
(tap_reach) and the gate fails a tapless cell out of reach.
stublib: a placeholder Liberty (pins and directions, no timing) for cells that have no Liberty
yet (sequential, bias, sleep, tap), written under build/ only, so OpenSTA can link the block.
abstract: the cells' LEF as the block's router reads it (see abstract()).
wellfill: the NWell band of every row, added to the routed GDS before sign-off (see wellfill()).
report: cells, size, route violations, check_power_grid per supply, kit DRC count (afcml.drc,
from the lyrdb), kit LVS verdict (afcml.lvs, from the log and lvsdb), and the gate: the report
against the quality pins in flow/rules.json; exit 1 when the block fails them.
"""
import argparse
import json
import os
import re
import sys

import yaml

from afcml.cdl import value
from afcml.lef import write

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "tech", "template.yaml")
CELLS = os.path.join(ROOT, "cells")
# the kit's latch-up rules, by the tie that answers them: LU.b, N+Activ in PWell to a substrate
# tie (ptap1); LU.a, P+Activ in NWell to an NWell tie (ntap1)
TIE_RULE = {"ptap1": "LU_b", "ntap1": "LU_a"}


class BlockError(Exception):
    pass


# ---- taps -------------------------------------------------------------------------------------
def tap_rule(rules_path, plan_path, template=TEMPLATE):
    """The tap cell (tech/template.yaml taps.cell), its ties from its plan (x span of each ptap1 /
    ntap1 Activ) with the reach of the kit rule each answers (rule table), and the longest run of
    tapless sites two abutting taps keep within reach: 2 x reach - tap width + tie width for each
    tie, the least of them, down to the site grid."""
    t = yaml.safe_load(open(template))
    cell, site = t["taps"]["cell"], float(t["site"]["width_grid_um"])
    plan = json.load(open(plan_path))
    if plan.get("cell") != cell:
        raise BlockError(f"{plan_path}: the plan of {plan.get('cell')}, not of the tap cell {cell}")
    rules = json.load(open(rules_path))
    rules = rules.get("rules", rules)
    ties = []
    for inst in plan["instances"]:
        rule = TIE_RULE.get(inst["pcell"])
        if rule is None:
            continue
        if rule not in rules:
            raise BlockError(f"{rules_path}: no {rule} (latch-up reach of {inst['pcell']}) in the rule table")
        w = value(inst["params"]["w"], f"{plan_path}: {inst['name']} w") * 1e6
        ties.append({"tie": inst["pcell"], "rule": rule, "reach_um": float(rules[rule]),
                     "x0": round(inst["x"], 4), "x1": round(inst["x"] + w, 4)})
    missing = sorted(set(TIE_RULE) - {t["tie"] for t in ties})
    if missing:
        raise BlockError(f"{plan_path}: the tap cell has no {' '.join(missing)}")
    width = float(plan["width"])
    run = min(2 * t["reach_um"] - width + (t["x1"] - t["x0"]) for t in ties)
    if run < site:
        raise BlockError(f"{rules_path}: a reach that leaves no site between two taps (run {run:.3f} um)")
    sites = int(run / site + 1e-9)
    return {"cell": cell, "width_um": width, "site_um": site, "ties": ties,
            "max_run_sites": sites, "max_run_um": round(sites * site, 4)}


def tapless_cells(cells, cells_dir=CELLS):
    """The cells (of those given) whose cell.yaml says tapless: true."""
    return sorted(c for c in cells
                  if yaml.safe_load(open(os.path.join(cells_dir, c, "cell.yaml"))).get("tapless"))


def lef_width(cell, cells_dir=CELLS):
    """SIZE width (um) of a cell's LEF."""
    lef = open(os.path.join(cells_dir, cell, f"{cell}.lef")).read()
    return float(re.search(r"^  SIZE ([0-9.]+) BY", lef, re.M).group(1))


def _tie_spans(tap, x, orient):
    """[(rule, reach, x0, x1)] of a tap cell placed at x; mirrored in x for FN / S (DEF) orients."""
    w = tap["width_um"]
    flip = orient in ("FN", "S", "MY", "R180")
    return [(t["rule"], t["reach_um"], x + (w - t["x1"] if flip else t["x0"]),
             x + (w - t["x0"] if flip else t["x1"])) for t in tap["ties"]]


def _farthest(x0, x1, spans):
    """Largest distance from a point of [x0, x1] to the nearest of the spans (inf if none)."""
    spans = sorted(spans)
    if not spans:
        return float("inf")

    def dist(p):
        return min(max(a - p, p - b, 0.0) for a, b in spans)
    points = [x0, x1] + [(b + a2) / 2 for (_, b), (a2, _) in zip(spans, spans[1:])
                         if x0 < (b + a2) / 2 < x1]
    return max(dist(p) for p in points)


def tap_reach(placed, tapless, tap):
    """Every tapless instance against the ties of the tap cells in its row.
    placed: [{name, master, x, y, w, orient}] (um). Returns (record, problems): per tapless
    instance the farthest distance from any of its points to a tie of each kind; a distance past
    the kind's reach is a problem."""
    rows = {}
    for p in placed:
        rows.setdefault(round(p["y"], 3), []).append(p)
    cells, problems = {}, []
    for y, insts in sorted(rows.items()):
        ties = [s for p in insts if p["master"] == tap["cell"] for s in _tie_spans(tap, p["x"], p["orient"])]
        for p in sorted(insts, key=lambda q: q["x"]):
            if p["master"] not in tapless:
                continue
            worst = {}
            for t in tap["ties"]:
                d = _farthest(p["x"], p["x"] + p["w"], [(a, b) for r, _, a, b in ties if r == t["rule"]])
                worst[t["rule"]] = round(d, 4) if d != float("inf") else None
                where = f"tapless {p['name']} ({p['master']}) at x {p['x']:.3f} y {y:.3f}"
                if d == float("inf"):
                    problems.append(f"{where}: no {t['tie']} in its row ({t['rule']})")
                elif d > t["reach_um"] + 1e-6:
                    problems.append(f"{where}: {d:.3f} um from a {t['tie']}, past "
                                    f"{t['rule']} = {t['reach_um']} um")
            cells[p["name"]] = {"master": p["master"], "farthest_um": worst}
    return cells, problems


# ---- params -------------------------------------------------------------------------------
def params(rules_path, tap_plan, cells, template=TEMPLATE, cells_dir=CELLS):
    t = yaml.safe_load(open(template))
    r = json.load(open(rules_path))["rules"]
    tap = tap_rule(rules_path, tap_plan, template)
    tapless = tapless_cells(cells, cells_dir)
    for cell in tapless:
        w = lef_width(cell, cells_dir)
        if w > tap["max_run_um"] + 1e-6:
            raise BlockError(f"{cell} is {w} um wide: past the {tap['max_run_um']} um two taps keep "
                             f"within the latch-up reach ({rules_path})")
    s = t["site"]
    pitch, off = s["track_pitch_um"], s["track_offset_um"]
    lines = ["# generated by afcml/block.py params from tech/template.yaml and the kit rule table",
             f"set afcml(row_h) {round(s['height_tracks'] * pitch, 4)}",
             f"set afcml(site_w) {s['width_grid_um']}",
             f"set afcml(track_pitch) {pitch}",
             f"set afcml(track_offset) {off}",
             f"set afcml(track_w) {r['Mn_a']}",
             f"set afcml(rail_w) {t['rails']['width_um']}"]
    for net, spec in t["tracks"].items():
        lines.append(f"set afcml(track,{net}) {round(off + pitch * spec['track'], 4)}")
    reach = ", ".join(f"{x['rule']} = {x['reach_um']} um ({x['tie']})" for x in tap["ties"])
    lines += [f"# taps (afcml/block.py tap_rule): {reach}",
              f"set afcml(tap_cell) {tap['cell']}",
              f"set afcml(tap_w) {tap['width_um']}",
              f"set afcml(tap_run_max) {tap['max_run_um']}",
              f"set afcml(tapless) {{{' '.join(tapless)}}}"]
    return "\n".join(lines) + "\n"


# ---- stub Liberty -----------------------------------------------------------------------------
def stublib(cells, cells_dir=os.path.join(ROOT, "cells")):
    out = ["/* afcml placeholder Liberty (afcml/block.py stublib): pins only, no timing.",
           "   For linking the routed block until these cells have characterised Liberty;",
           "   generated under build/, never committed. */",
           "library (afcml_stub) {", "  time_unit : \"1ns\";", "  capacitive_load_unit (1, pf);",
           "  voltage_unit : \"1V\";", "  current_unit : \"1mA\";", "  nom_voltage : 3.3;"]
    for cell in cells:
        d = yaml.safe_load(open(os.path.join(cells_dir, cell, "cell.yaml")))
        out += [f"  cell ({cell}) {{", "    area : 0;"]
        seq = d.get("sequential", {})
        for pin, p in d["pins"].items():
            if p["use"] in ("power", "ground"):
                continue
            direction = "input" if p["direction"] == "input" else "output"
            out += [f"    pin ({pin}) {{", f"      direction : {direction};"]
            if pin == seq.get("clock"):
                out.append("      clock : true;")
            out.append("      capacitance : 0;" if direction == "input" else "      max_capacitance : 1;")
            out.append("    }")
        out.append("  }")
    return "\n".join(out + ["}", ""])


# ---- routing abstract ----------------------------------------------------------------------
def _pin_window(rect, window):
    """A long pin rectangle cut to a central window; returns (pin rect, [rest as OBS])."""
    x0, y0, x1, y1 = rect
    if x1 - x0 <= window:
        return rect, []
    c = round((x0 + x1) / 2 / 0.005) * 0.005
    a, b = round(c - window / 2, 3), round(c + window / 2, 3)
    return (a, y0, b, y1), [(x0, y0, a, y1), (b, y0, x1, y1)]


def _rect(r, indent="      "):
    return f"{indent}RECT {r[0]:.3f} {r[1]:.3f} {r[2]:.3f} {r[3]:.3f} ;"


def abstract(lef_text, window, blocked=("Metal1", "Metal2")):
    """The cell's LEF as the block router sees it, more conservative than the exact abstract
    (no route can come closer to the cell's metal than with the exact one):
      - OBS on the `blocked` layers is one rectangle over the whole cell;
      - a signal or clock pin (USE SIGNAL / CLOCK: the bias pins that the flow joins to its
        special nets are USE POWER and keep their full-width tracks) longer than `window` (um)
        keeps a central window as pin, the rest of its metal becomes OBS (same net inside the
        cell; the route lands in the window).
    Why: the detailed router's pin-access search runs its DRC engine over every OBS shape for
    each pair of candidate access points; hundreds of Metal1/Metal2 shapes and Metal3 pins up
    to 350 um long (hundreds of candidates each) kept it busy for over 15 minutes."""
    m = re.search(r"^  SIZE ([0-9.]+) BY ([0-9.]+) ;", lef_text, re.M)
    if not m or "\n  OBS\n" not in lef_text:
        raise ValueError("no SIZE or OBS in the LEF")
    w, h = m.group(1), m.group(2)
    extra = []

    def cut(pm):
        pin = pm.group(0)
        if not re.search(r"USE (SIGNAL|CLOCK) ;", pin) or "LAYER Metal3 ;" not in pin:
            return pin
        rm = re.search(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", pin)
        keep, rest = _pin_window(tuple(float(v) for v in rm.groups()), window)
        extra.extend(rest)
        return pin[:rm.start()] + _rect(keep, "")[:] + pin[rm.end():]

    text = re.sub(r"^  PIN (\w+)\n.*?^  END \1\n", cut, lef_text, flags=re.S | re.M)
    head, tail = text.split("\n  OBS\n", 1)
    obs, rest = tail.split("\n  END\n", 1)
    out = []
    for block in filter(str.strip, re.split(r"\n(?=    LAYER )", "\n" + obs)):
        name = block.split()[1]
        if name in blocked:
            out.append(f"    LAYER {name} ;\n      RECT 0.000 0.000 {w} {h} ;")
        elif name == "Metal3":
            out.append(block.strip("\n") + "".join("\n" + _rect(r) for r in extra))
        else:
            out.append(block.strip("\n"))
    return head + "\n  OBS\n" + "\n".join(out) + "\n  END\n" + rest


# ---- report -----------------------------------------------------------------------------------
def def_stats(path):
    """Instances per master, die and row count from the routed DEF."""
    text = open(path).read()
    dbu = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    die = [float(v) / dbu for v in re.search(r"DIEAREA \( (\S+) (\S+) \) \( (\S+) (\S+) \)", text).groups()]
    comps = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M).group(1)
    masters = {}
    for m in re.finditer(r"^\s*- (\S+) (\S+)", comps, re.M):
        masters[m.group(2)] = masters.get(m.group(2), 0) + 1
    return {"cells": sum(masters.values()), "masters": masters,
            "die_um": [round(die[2] - die[0], 3), round(die[3] - die[1], 3)],
            "rows": len(re.findall(r"^ROW ", text, re.M))}


def def_placement(path, cells_dir=CELLS):
    """[{name, master, x, y, w, orient}] (um) of the placed components of a DEF; widths from
    the cells' LEF."""
    text = open(path).read()
    dbu = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    comps = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M).group(1)
    widths, out = {}, []
    for m in re.finditer(r"^\s*- (\S+) (\S+)(.*?);", comps, re.S | re.M):
        pm = re.search(r"\+ (?:PLACED|FIXED|FIRM|COVER) \( (-?\d+) (-?\d+) \) (\w+)", m.group(3))
        if not pm:
            continue
        master = m.group(2)
        if master not in widths:
            widths[master] = lef_width(master, cells_dir)
        out.append({"name": m.group(1), "master": master, "x": int(pm.group(1)) / dbu,
                    "y": int(pm.group(2)) / dbu, "w": widths[master], "orient": pm.group(3)})
    return out


def wellfill(def_path, rules_path, template=TEMPLATE):
    """NWell over the P band of every row of the routed DEF, end to end: (layer, datatype) of
    NWell.drawing (rule table) and [(x0, y0, x1, y1)] in um. The cells of a row have gaps
    between them (padding), so the NWell of a row pair (N / FS rows meet at VDD) is a band with
    steps wherever the gaps of the two rows are offset; where it narrows to a corner the
    kit's nBuLay, which it derives from NWell (NWell shrunk and regrown), falls apart in two
    pieces closer than NBL.b (the first block with every cell showed two such markers). One band
    per row, as the cells draw theirs (tech/template.yaml wells: from nwell_bottom_um up to
    well_overhang_um past the VDD edge), keeps every row pair's NWell a rectangle; every NWell
    of the block is VDD's (ntap1 of the cells and taps), so the band joins nothing new."""
    t = yaml.safe_load(open(template))
    h = round(t["site"]["height_tracks"] * t["site"]["track_pitch_um"], 4)
    bottom, over = t["wells"]["nwell_bottom_um"], t["wells"]["well_overhang_um"]
    rules = json.load(open(rules_path))
    layer = rules.get("layers", {}).get("NWell.drawing")
    if not layer:
        raise BlockError(f"{rules_path}: no NWell.drawing layer in the rule table")
    text = open(def_path).read()
    dbu = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    boxes = []
    for m in re.finditer(r"^ROW \S+ \S+ (-?\d+) (-?\d+) (\w+) DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M):
        x, y = int(m.group(1)) / dbu, int(m.group(2)) / dbu
        x1 = x + int(m.group(4)) * int(m.group(5)) / dbu
        if m.group(3) in ("N", "FN"):          # VDD at the top: the band from nwell_bottom up
            y0, y1 = y + bottom, y + h + over
        else:                                  # FS / S: mirrored, VDD at the bottom
            y0, y1 = y - over, y + h - bottom
        boxes.append(tuple(round(v, 4) for v in (x, y0, x1, y1)))
    if not boxes:
        raise BlockError(f"{def_path}: no ROW")
    return tuple(layer), boxes


def route_violations(log_text):
    """The detailed router's last reported violation count (None if it never reported one)."""
    hits = re.findall(r"Number of violations = (\d+)", log_text)
    return int(hits[-1]) if hits else None


def power_grid(log_text):
    """{net: ok} from the lines flow/check_grid.tcl prints after detailed routing."""
    return {m.group(1): m.group(2) == "ok" for m in
            re.finditer(r"^afcml check_power_grid (\S+): (ok|FAIL)", log_text, re.M)}


def sta_result(log_text):
    """The summary line flow/sta.tcl prints (None if OpenSTA did not get there)."""
    m = re.search(r"^afcml sta: libraries (\d+) instances (\d+) unlinked (\d+) worst_slack (\S+)",
                  log_text, re.M)
    if not m:
        return None
    return {"libraries": int(m.group(1)), "instances": int(m.group(2)),
            "unlinked": int(m.group(3)), "worst_slack_ns": float(m.group(4))}


def _json(path):
    return json.load(open(path)) if os.path.isfile(path) else None


def taps_record(def_path, tap, cells_dir=CELLS):
    """Tap count and reach of every tapless instance of the routed DEF (tap_reach)."""
    placed = def_placement(def_path, cells_dir)
    tapless = set(tapless_cells({p["master"] for p in placed}, cells_dir))
    cells, problems = tap_reach(placed, tapless, tap)
    return {"cell": tap["cell"], "count": sum(p["master"] == tap["cell"] for p in placed),
            "max_run_um": tap["max_run_um"],
            "reach_um": {t["rule"]: t["reach_um"] for t in tap["ties"]},
            "tapless": cells, "problems": problems}


def report(def_path, route_log, drc_json, lvs_json, sta_log, tap=None):
    rep = {"design": "afcml_block", "problems": []}
    if os.path.isfile(def_path):
        rep.update(def_stats(def_path))
        if tap is not None:
            rep["taps"] = taps_record(def_path, tap)
    else:
        rep["problems"].append(f"no routed DEF {def_path}")
    log = open(route_log, errors="replace").read() if os.path.isfile(route_log) else ""
    rep["route_violations"] = route_violations(log)
    rep["power_grid"] = power_grid(log)
    drc = _json(drc_json) or {}
    rep["drc_count"] = drc.get("errors_total")
    rep["drc_by_rule"] = drc.get("by_rule", {})
    lvs = _json(lvs_json) or {}
    rep["lvs"] = {"match": bool(lvs.get("match")), "status": lvs.get("status"),
                  "checks": lvs.get("checks"), "ports": len(lvs.get("ports") or []),
                  "devices": (lvs.get("devices") or {}).get("layout")}
    rep["sta"] = sta_result(open(sta_log, errors="replace").read()) if os.path.isfile(sta_log) else None
    for name, got in (("DRC", drc), ("LVS", lvs), ("OpenSTA", rep["sta"])):
        if not got:
            rep["problems"].append(f"no {name} report")
    return rep


def gate(rep, pins):
    """Problems of a block report against the quality pins (empty list: pass)."""
    bad = list(rep.get("problems", []))
    if rep.get("drc_count") is None or rep["drc_count"] > pins["drc_count_max"]:
        bad.append(f"kit DRC count {rep.get('drc_count')} > {pins['drc_count_max']}")
    if pins["lvs_match"] and not rep.get("lvs", {}).get("match"):
        bad.append(f"kit LVS does not match ({rep.get('lvs', {}).get('status')})")
    rv = rep.get("route_violations")
    if rv is None or rv > pins["route_violations_max"]:
        bad.append(f"route violations {rv} > {pins['route_violations_max']}")
    grid = rep.get("power_grid") or {}
    for net in pins["power_grid_nets"]:
        if not grid.get(net):
            bad.append(f"check_power_grid {net}: {'FAIL' if net in grid else 'not run'}")
    sta = rep.get("sta") or {}
    if sta.get("unlinked", 1) or sta.get("worst_slack_ns", -1) < pins["worst_slack_min_ns"]:
        bad.append(f"OpenSTA: {sta or 'no result'} (worst slack >= {pins['worst_slack_min_ns']} ns)")
    taps = rep.get("taps")
    if taps is None:
        bad.append("taps: no record of the tapless cells' reach")
    else:
        bad += [f"taps: {p}" for p in taps.get("problems", [])]
    masters = rep.get("masters") or {}
    missing = sorted(set(pins["cells_required"]) - set(masters))
    if missing:
        bad.append(f"cells not in the block: {' '.join(missing)}")
    foreign = sorted(m for m in masters if not m.startswith(pins["cell_prefix"]))
    if foreign:
        bad.append(f"cells the flow added: {' '.join(foreign)}")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("params")
    p.add_argument("--rules", required=True)
    p.add_argument("--tap-plan", required=True, help="the tap cell's plan (build/plan/)")
    p.add_argument("--cells", required=True, help="the block's cells")
    p.add_argument("--out", required=True)
    p = sub.add_parser("stublib")
    p.add_argument("--cells", required=True)
    p.add_argument("--out", required=True)
    p = sub.add_parser("abstract")
    p.add_argument("--lef", required=True)
    p.add_argument("--window", type=float, required=True, help="longest pin kept (um)")
    p.add_argument("--out", required=True)
    p = sub.add_parser("wellfill")
    p.add_argument("--def", dest="def_path", required=True)
    p.add_argument("--rules", required=True, help="the kit rule table (NWell layer)")
    p.add_argument("--out", required=True, help="text: 'layer datatype', then 'x0 y0 x1 y1' (um)")
    p = sub.add_parser("report")
    p.add_argument("--def", dest="def_path", required=True)
    p.add_argument("--route-log", required=True)
    p.add_argument("--drc", required=True)
    p.add_argument("--lvs", required=True)
    p.add_argument("--sta-log", required=True)
    p.add_argument("--kit-rules", required=True, help="the kit rule table (latch-up reach)")
    p.add_argument("--tap-plan", required=True, help="the tap cell's plan (build/plan/)")
    p.add_argument("--rules", required=True)
    p.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    if a.cmd == "params":
        try:
            write(a.out, params(a.rules, a.tap_plan, a.cells.split()))
        except (BlockError, OSError, KeyError, ValueError) as e:
            print(f"block params: {e}", file=sys.stderr)
            return 1
    elif a.cmd == "stublib":
        write(a.out, stublib(a.cells.split()))
    elif a.cmd == "abstract":
        write(a.out, abstract(open(a.lef).read(), a.window))
    elif a.cmd == "wellfill":
        layer, boxes = wellfill(a.def_path, a.rules)
        write(a.out, "\n".join([f"{layer[0]} {layer[1]}"] + [" ".join(f"{v:.4f}" for v in b) for b in boxes]) + "\n")
    elif a.cmd == "report":
        rep = report(a.def_path, a.route_log, a.drc, a.lvs, a.sta_log,
                     tap_rule(a.kit_rules, a.tap_plan))
        rep["gate"] = gate(rep, json.load(open(a.rules)))
        rep["pass"] = not rep["gate"]
        write(a.out, json.dumps(rep, indent=2) + "\n")
        for b in rep["gate"]:
            print(f"block gate: {b}", file=sys.stderr)
        print(f"block gate: {'pass' if rep['pass'] else 'FAIL'} ({a.out})", file=sys.stderr)
        return 0 if rep["pass"] else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
