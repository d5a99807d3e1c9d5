"""The datasheet: one markdown page per cell family, generated from the flow's records.

    python -m afcml.datasheet --build build --cells "..." --corners "typ slow" --out build/datasheet

Figures per cell and corner, every one read from a file the flow wrote (a figure whose file is
absent is printed as "not measured", never estimated):
  area            cells/CELL/CELL.lef SIZE (checked against the plan and our Liberty area)
  swing           worst DC eye over the truth table (logic) or the static phases (sequential)
  supply current  build/sim/CELL_CORNER.json (the stated tail current beside it)
  delays          per arc and worst, on the simulation bench (extracted cell driven and loaded
                  by the extracted buffer of its drive)
  max Vce, headroom (smallest conducting Vce, tail node, load drop)
  sleep current   build/sleep/leak.json (afcml.sleepsim leak)
  toggle rate     the divide-by-2's sweep (afcml.seqsim)
  layout          IMG_DIR/CELL.png (rendered from the GDS by klayout/render.rb)
figures.json beside the pages holds the specification's columns per cell and corner (swing, current,
delay, toggle rate, sleep current; null where the page shows none) for the unmet list.
Beside the kit: for each family with a sg13g2_stdcell equivalent (tech/kit_equiv.yaml), area
(kit LEF SIZE), delay and power (kit Liberty at a stated slew, load and frequency; ours from our
Liberty at the same point, or the sequential bench), at typ and slow.

A record that is missing, malformed or lacks a field stops the run with the file named; figures
that contradict each other (LEF area vs plan, a passing record with its eye below the floor, a
non-positive delay) stop it too. The output directory is replaced only when everything is written.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

import yaml

from afcml import libread
from afcml.lef import parse_lef

REPO = Path(__file__).resolve().parent.parent
NOT_MEASURED = "not measured"
NEED = {   # fields a simulation record must carry, per kind
    "logic": ["pass", "swing", "delay_ps", "i_tail_uA", "vce_max_dut", "vce_min_dc", "headroom"],
    "sequential": ["pass", "static", "delay_ps", "i_supply_uA", "vce_max_dut", "vce_min_dc", "headroom"],
    "bias": ["pass", "dc", "vce_max", "vce_min_dc"],
    "tie": ["pass", "level_V", "i_tail_uA", "vce_max"],
}


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------- reading the records

def load_json(path: Path, need: list[str] = ()) -> dict:
    try:
        data = json.loads(path.read_text())
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read ({e.strerror})") from None
    except ValueError as e:
        raise DatasheetError(f"{path}:{getattr(e, 'lineno', '?')}: not valid JSON ({e})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: expected a JSON object, found {type(data).__name__}")
    missing = [k for k in need if k not in data]
    if missing:
        why = f" (the run reported: {data['error']})" if "error" in data else ""
        raise DatasheetError(f"{path}: missing field(s) {', '.join(missing)}{why}")
    return data


def load_yaml(path: Path) -> dict:
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read ({e.strerror})") from None
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        raise DatasheetError(f"{path}:{mark.line + 1 if mark else '?'}: not valid YAML") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: expected a mapping")
    return data


def field(rec: dict, path: Path, *keys):
    """rec[k1][k2]...; a missing key is an error naming the file."""
    cur = rec
    for k in keys:
        if not isinstance(cur, dict) or k not in cur:
            raise DatasheetError(f"{path}: missing field {'.'.join(map(str, keys))}")
        cur = cur[k]
    return cur


def lef_area(path: Path, cell: str) -> tuple[float, float]:
    try:
        got = parse_lef(path.read_text())
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read ({e.strerror})") from None
    except (ValueError, IndexError):
        raise DatasheetError(f"{path}: malformed LEF") from None
    if got["macro"] != cell or got["size"] is None:
        raise DatasheetError(f"{path}: no MACRO {cell} with a SIZE (found {got['macro']})")
    return got["size"]


def kit_lef_sizes(path: Path) -> dict[str, tuple[float, float]]:
    """SIZE of every MACRO of the kit's LEF (parse_lef reads one macro: split the file)."""
    try:
        text = path.read_text()
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read ({e.strerror})") from None
    out = {}
    for chunk in text.split("\nMACRO ")[1:]:
        got = parse_lef("MACRO " + chunk)
        if got["size"]:
            out[got["macro"]] = got["size"]
    return out


# ---------------------------------------------------------------- figures of our cells

def seq_eye(rec: dict, path: Path) -> float:
    """Worst eye of Q and QB over the static phases that have an expected state."""
    hi, lo = [], []
    for s in field(rec, path, "static").values():
        if s.get("expect_Q") is None:
            continue
        for o, want in (("Q", s["expect_Q"]), ("QB", 1 - s["expect_Q"])):
            (hi if want else lo).append(s[o])
    if not hi or not lo:
        raise DatasheetError(f"{path}: no static phase with an expected state")
    return min(hi) - max(lo)


def sim_figures(kind: str, path: Path, sup: dict) -> dict:
    """The figures of one simulation record. A run that failed (pass false and an error, as the
    benches write when ngspice stops) is a record too: its figures are not measured."""
    rec = load_json(path, ["pass"])
    if rec["pass"] is not True and "error" in rec:
        return {"pass": False, "failed": str(rec["error"]), "delays": {}, "file": str(path)}
    rec = load_json(path, NEED[kind])
    if kind == "tie":   # an operating point: its level, current, and the Vce of the inputs it drives
        f = {"pass": rec["pass"] is True, "level": rec["level_V"], "i_uA": rec["i_tail_uA"],
             "i_stated": rec.get("i_tail_stated_uA"), "vce_max": rec["vce_max"], "delays": {}, "file": str(path)}
        f["p_mW"] = f["i_uA"] * sup["vdd"] / 1e3
        return f
    f = {"pass": rec["pass"] is True, "vce_min": rec["vce_min_dc"], "file": str(path)}
    if kind == "bias":
        f.update(i_uA=field(rec, path, "dc", "power_uW") / sup["vdd"], vce_max=rec["vce_max"],
                 vref=field(rec, path, "dc", "vref"), delays={})
        f["p_mW"] = f["i_uA"] * sup["vdd"] / 1e3
        return f
    f["vce_max"] = rec["vce_max_dut"]
    f["tail_node_min"] = field(rec, path, "headroom", "tail_node_min")
    f["load_drop_max"] = field(rec, path, "headroom", "load_drop_max")
    f["delays"] = dict(rec["delay_ps"])
    if kind == "logic":
        f.update(swing=min(rec["swing"].values()), i_uA=rec["i_tail_uA"], i_stated=rec.get("i_tail_stated_uA"))
    else:
        f.update(swing=seq_eye(rec, path), i_uA=rec["i_supply_uA"],
                 i_stated=rec.get("i_supply_stated_uA"))
        if rec.get("type") == "div2":
            f["fmax_GHz"] = field(rec, path, "fmax", "max_toggle_GHz")
    f["p_mW"] = f["i_uA"] * sup["vdd"] / 1e3
    f["worst_ps"] = max(f["delays"].values()) if f["delays"] else None
    return f


def sleep_figures(leak_paths: list[Path], cell: str, corner: str) -> float | None:
    """The largest sleep current of CELL at CORNER over the resolutions of the first leak run that
    covers it (the library's run, then the other drivers' own runs), nA; None if none does."""
    for leak_path in leak_paths:
        if not leak_path.exists():
            continue
        rec = load_json(leak_path, ["corners"])
        res = field(rec, leak_path, "corners", corner, "resolutions") if corner in rec["corners"] else {}
        vals = []
        for r in res.values():
            if cell in r.get("cells", {}):
                vals.append(field(r["cells"][cell], leak_path, "i_sleep_nA"))
            elif rec.get("driver") == cell:
                vals.append(field(r, leak_path, "driver", "i_sleep_nA"))
        if vals:
            return max(vals)
    return None


def check_cell(cell: str, fig: dict, sup: dict, area_lef: float, area_plan: float | None,
               area_lib: float | None) -> list[str]:
    """Figures that contradict each other."""
    bad = []
    if area_plan is not None and abs(area_lef / area_plan - 1) > 1e-4:
        bad.append(f"{cell}: LEF area {area_lef:.3f} um2 differs from the plan's {area_plan:.3f} um2")
    if area_lib is not None and abs(area_lef / area_lib - 1) > 1e-4:
        bad.append(f"{cell}: LEF area {area_lef:.3f} um2 differs from our Liberty's {area_lib:.3f} um2")
    floor = sup["dv"] * (1 - sup["checks"]["swing_tol"])
    for k, f in fig.items():
        if f.get("pass") and f.get("swing") is not None and f["swing"] < floor:
            bad.append(f"{cell} {k}: record passes but its eye {f['swing']:.4f} V is below the floor "
                       f"{floor:.4f} V ({f['file']})")
        for arc, d in f.get("delays", {}).items():
            if d is None or d <= 0:
                bad.append(f"{cell} {k}: delay {arc} = {d} ps is not positive ({f['file']})")
    return bad


# ---------------------------------------------------------------- the kit beside ours

def unit(s: str) -> float:
    """'1pW' -> 1e-12; '1uW' -> 1e-6, ..."""
    pre = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    num = "".join(c for c in s if c.isdigit() or c == ".")
    rest = s[len(num):]
    return float(num or 1) * pre[rest[:-1].lower() if len(rest) > 1 else ""]


def timing_arcs(lib, cell, out_pin: str):
    """Delay arcs into out_pin: (related pin, timing group), without reset / set arcs."""
    pins = cell.sub("pin", out_pin)
    if not pins:
        raise DatasheetError(f"{cell.args[0]}: no pin {out_pin}")
    return [(t.attrs.get("related_pin"), t) for t in pins[0].sub("timing")
            if t.attrs.get("timing_type", "combinational") in ("combinational", "rising_edge", "falling_edge")]


def worst_delay_ps(lib, cell, out_pin: str, slew_ns: float, load_pf: float) -> float:
    vals = [libread.table_at(lib, g, slew_ns, load_pf) for _, t in timing_arcs(lib, cell, out_pin)
            for g in t.groups if g.kind in ("cell_rise", "cell_fall")]
    if not vals:
        raise DatasheetError(f"{cell.args[0]}: no delay arc into {out_pin}")
    return max(vals) * 1e3


def kit_power_uW(lib, cell, out_pin: str, pt: dict) -> tuple[float, float, float]:
    """(leakage uW, energy per period pJ, power at f uW): the output makes one rise and one fall
    per period, each clock pin (edge arcs) toggles once; the load is charged once per period."""
    slew, load = pt["slew_ps"] / 1e3, pt["load_fF"] / 1e3
    e_unit = unit("".join(lib.attrs["capacitive_load_unit"])) * 1e12   # pF V^2 = pJ
    leak = float(cell.attrs["cell_leakage_power"]) * unit(lib.attrs["leakage_power_unit"]) * 1e6

    def pair(ip, *xy):
        return sum(libread.table_at(lib, g, *xy) for g in ip.groups if g.kind in ("rise_power", "fall_power"))
    out = cell.sub("pin", out_pin)[0]
    e = max(pair(ip, slew, load) for ip in out.sub("internal_power"))
    clocks = {r for r, t in timing_arcs(lib, cell, out_pin) if t.attrs.get("timing_type", "").endswith("_edge")}
    for ck in clocks:
        e += max(pair(ip, slew) for ip in cell.sub("pin", ck)[0].sub("internal_power"))
    v = float(lib.attrs["nom_voltage"])
    e = e * e_unit + load * v * v
    return leak, e, leak + e * pt["f_GHz"] * 1e3


def kit_cell_name(base: str, drive: str, sizes: dict) -> str | None:
    want = 1 if drive == "1" else 4
    for d in range(want, 0, -1):
        if f"{base}_{d}" in sizes:
            return f"{base}_{d}"
    return None


def our_delay_at(lib, cell_name: str, out_pin: str, pt: dict) -> float | None:
    c = libread.cells(lib).get(cell_name)
    if c is None:
        return None
    return worst_delay_ps(lib, c, out_pin, pt["slew_ps"] / 1e3, pt["load_fF"] / 1e3)


def arc_output(arc: str) -> str:
    """'CK_to_QB_fall' -> 'QB'."""
    return arc.split("_to_", 1)[-1].rsplit("_", 1)[0]


def compare_rows(cell: str, eq: dict, fig: dict, area: float, ctx: dict) -> list[dict]:
    rows = []
    drive = cell.rsplit("_", 1)[-1]
    for out_pin, (base, kpin) in eq.items():
        kname = kit_cell_name(base, drive, ctx["kit_sizes"])
        if kname is None:
            continue
        w, h = ctx["kit_sizes"][kname]
        for k in ctx["corners"]:
            klib = ctx["kit_lib"][k]
            kc = libread.cells(klib).get(kname)
            if kc is None:
                raise DatasheetError(f"{ctx['kit_lib_path'][k]}: no cell {kname}")
            pt = ctx["point"]
            ours = our_delay_at(ctx["our_lib"][k], cell, out_pin, pt) if ctx["our_lib"].get(k) else None
            bench = ours is None
            if bench:   # sequential (no Liberty yet): the bench's delays, not at the stated point
                ours = max((v for a, v in fig[k]["delays"].items() if arc_output(a) == out_pin), default=None)
            leak, e, p = kit_power_uW(klib, kc, kpin, pt)
            p_ours = fig[k]["i_uA"] * ctx["vdd"] if "i_uA" in fig[k] else None
            rows.append({"out": out_pin, "corner": k, "kit": kname, "area": (area, w * h),
                         "delay": (ours, worst_delay_ps(klib, kc, kpin, pt["slew_ps"] / 1e3, pt["load_fF"] / 1e3)),
                         "bench": bench, "power": (p_ours, p), "kit_leak_uW": leak, "kit_e_pJ": e,
                         "f_equal_GHz": None if p_ours is None else (p_ours - leak) / e / 1e3})
    return rows


# ---------------------------------------------------------------- markdown

def num(v, fmt=".3g", unit_=""):
    return NOT_MEASURED if v is None else f"{v:{fmt}}{unit_}"


def cellval(c: dict, k: str, key: str, fmt: str, failed: str = f"{NOT_MEASURED} (run failed)") -> str:
    """A figure of cell c at corner k: '-' where its kind has none, 'not measured' after a
    failed run."""
    f = c["fig"].get(k)
    if f is None:
        return "-"
    if "failed" in f:
        return failed
    return num(f[key], fmt) if key in f else "-"


def figure_rows(cells: list[dict], corners: list[str]) -> list[str]:
    # per corner where a figure depends on it; one column for a cell with area only (tap)
    cols = [(c, k) for c in cells for k in (corners if c["fig"] or c["kind"] == "sleep" else [None])]
    head = "| figure | " + " | ".join(f"{c['cell']} {k or ''}".rstrip() for c, k in cols) + " |"
    rows = [head, "|---" * (len(cols) + 1) + "|"]

    def row(name, get):
        rows.append(f"| {name} | " + " | ".join(get(c, k) for c, k in cols) + " |")

    def sim(key, fmt=".3g"):
        return lambda c, k: cellval(c, k, key, fmt)

    def verdict(c, k):
        f = c["fig"].get(k)
        return "-" if f is None else "pass" if f["pass"] else "FAIL" + (f": {f['failed']}" if "failed" in f else "")

    def current(c, k):
        stated = c["fig"].get(k, {}).get("i_stated")
        return cellval(c, k, "i_uA", ".1f") + (f" (stated {stated:g})" if stated else "")
    row("area (LEF SIZE)", lambda c, k: f"{c['size'][0]:g} x {c['size'][1]:g} = {c['area']:.1f} um2")
    if any(c["fig"] for c in cells):
        row("simulation verdict", verdict)
        row("swing, worst eye (V)", sim("swing", ".3f"))
        row("supply current (uA)", current)
        row("static power (mW)", sim("p_mW", ".2f"))
        row("slowest arc on the bench (ps)", sim("worst_ps", ".1f"))
        row("max Vce, any HBT (V)", sim("vce_max", ".3f"))
        row("min Vce, conducting HBT (V)", sim("vce_min", ".3f"))
        row("tail node min (V)", sim("tail_node_min", ".3f"))
        row("load drop max (V)", sim("load_drop_max", ".3f"))
    if any(c.get("twin") for c in cells):
        def twin(c, k):
            t = c.get("twin")
            if not t:
                return "-"
            arcs = [v for a, v in t["fig"][k]["delays"].items() if arc_output(a) == t["out"]]
            return (f"{t['cell']}: {t['area']:.1f} um2, slowest bench arc into {t['out']} "
                    f"{num(max(arcs) if arcs else None, '.1f')} ps")
        row("two-output twin (same function's output)", twin)
    if any("level" in f for c in cells for f in c["fig"].values()):
        row("output level (V)", sim("level", ".4f"))
    if any("vref" in f for c in cells for f in c["fig"].values()):
        row("VREF (V)", sim("vref", ".4f"))
    if any(c["desc"].get("sequential", {}).get("type") == "div2" for c in cells):
        row("max toggle rate (GHz)", sim("fmax_GHz", ".3g"))
    if any(c["kind"] in ("logic", "sequential", "sleep", "tie") for c in cells):
        row("sleep current (nA)", lambda c, k: num(c["sleep"].get(k), ".3g"))
    return rows


def arc_rows(cells: list[dict], corners: list[str]) -> list[str]:
    arcs = []
    for c in cells:
        for f in c["fig"].values():
            arcs += [a for a in f.get("delays", {}) if a not in arcs]
    if not arcs:
        return []
    cols = [(c, k) for c in cells for k in corners if k in c["fig"]]
    out = ["", "Delays per arc on the bench (ps; input -> output, output edge; the bench holds the other "
           "inputs in one sensitising setting per input, the Liberty tables are the slowest of every "
           "setting):", "",
           "| arc | " + " | ".join(f"{c['cell']} {k}" for c, k in cols) + " |", "|---" * (len(cols) + 1) + "|"]
    for a in arcs:
        out.append(f"| {a.replace('_to_', ' -> ').replace('_', ' ')} | "
                   + " | ".join(num(c["fig"][k]["delays"].get(a), ".1f") for c, k in cols) + " |")
    return out


def compare_md(cells: list[dict], pt: dict) -> list[str]:
    rows = [r | {"cell": c["cell"]} for c in cells for r in c["compare"]]
    if not rows:
        return []
    out = ["", "## Beside the kit's sg13g2_stdcell", "",
           f"Kit figures from its LEF SIZE and Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C) at input slew "
           f"{pt['slew_ps']:g} ps and load {pt['load_fF']:g} fF; kit power = leakage + {pt['f_GHz']:g} GHz x "
           f"(internal energy of one output rise and fall, and of one clock cycle for latch and flop, + "
           f"C_load VDD^2). Ours: delay from our Liberty at the same point (sequential cells: the "
           f"bench's worst delay into that output, marked *), power = the static supply power (a current-mode cell draws it at any "
           f"rate; the bias cell is shared by a block and not included). 'kit = ours at' is the frequency "
           f"at which the kit cell's power reaches ours.", "",
           "| cell | output | corner | kit cell | area ours / kit (um2) | delay ours / kit (ps) | "
           "power ours / kit (uW) | kit = ours at |", "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        d0 = num(r["delay"][0], ".1f") + ("*" if r["bench"] else "")
        out.append(f"| {r['cell']} | {r['out']} | {r['corner']} | {r['kit']} | {r['area'][0]:.1f} / "
                   f"{r['area'][1]:.2f} | {d0} / {r['delay'][1]:.1f} | {num(r['power'][0], '.0f')} / "
                   f"{r['power'][1]:.2f} | {num(r['f_equal_GHz'], '.0f', ' GHz')} |")
    return out


def family_page(fam: str, cells: list[dict], corners: list[str], pt: dict) -> str:
    c0 = cells[0]
    out = [f"# {fam}", "", f"Kind: {c0['kind']}. " + (
        "Function: " + ", ".join(f"{o} = {e}" for o, e in c0["desc"]["function"].items()) + "."
        if "function" in c0["desc"] else (
            f"Sequential: {c0['desc']['sequential']['type']}." if "sequential" in c0["desc"] else "")), ""]
    out += figure_rows(cells, corners) + arc_rows(cells, corners) + compare_md(cells, pt)
    out += ["", "## Layout", ""]
    out += [f"![{c['cell']}](img/{c['cell']}.png)  \n{c['cell']}, {c['size'][0]:g} x {c['size'][1]:g} um" for c in cells]
    return "\n".join(out) + "\n"


def index_page(fams: dict, corners: list[str], ctx: dict) -> str:
    out = ["# afcml datasheet", "",
           f"Generated by afcml/datasheet.py from the flow's records (build/sim, build/sleep, cells/*/*.lef, "
           f"views/*.lib, the kit's sg13g2_stdcell LEF and Liberty). Supply {ctx['vdd']:g} V, swing "
           f"{ctx['dv']:g} V. Corners: " + ", ".join(
               f"{k} ({d['hbt']}, {d['mos']}, {d['res']}, {d['temp']} C)" for k, d in ctx["corner_defs"].items()
               if k in corners) + ". Bench delays: the extracted cell driven and loaded by the extracted "
           f"buffer of its drive. Sleep current: " + (
               f"{ctx['leak']} (cells asleep behind the driver netlist "
               f"{os.path.relpath(ctx['leak_driver'], REPO)}; {ctx['leak_cells']})." if ctx["leak_found"] else
                                                      f"{NOT_MEASURED} (no build/sleep/leak.json)."), "",
           "| cell | area (um2) | " + " | ".join(
               f"swing {k} (V) | current {k} (uA) | slowest bench arc {k} (ps)" for k in corners)
           + " | max toggle, " + " / ".join(corners) + " (GHz) | sleep typ (nA) |", "|---" * (4 + 3 * len(corners)) + "|"]
    for fam, cells in fams.items():
        for c in cells:
            cols = []
            for k in corners:
                f = c["fig"].get(k)
                cols += [cellval(c, k, key, fmt, "run failed")
                         for key, fmt in (("swing", ".3f"), ("i_uA", ".0f"), ("worst_ps", ".1f"))]
            fm = [cellval(c, k, "fmax_GHz", ".3g", "run failed") for k in corners] \
                if c["desc"].get("sequential", {}).get("type") == "div2" else []
            out.append(f"| [{c['cell']}]({fam}.md) | {c['area']:.1f} | " + " | ".join(cols) + " | "
                       + (" / ".join(fm) if fm else "-") + " | "
                       + (num(c["sleep"].get("typ"), ".3g") if c["kind"] in ("logic", "sequential", "sleep", "tie") else "-")
                       + " |")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- assembling

def family(cell: str) -> str:
    base, _, drive = cell.rpartition("_")
    return base if drive.isdigit() and base else cell


def same_output(desc: dict, tw_desc: dict, tw: str) -> str:
    """The twin's output with the one-output cell's function (equal truth tables)."""
    from afcml.sim import logic_spec
    one, two = logic_spec(desc), logic_spec(tw_desc)
    want = [one.value("Y", st) for st in one.states()]
    for o in two.outputs:
        if [two.value(o, st) for st in one.states()] == want:
            return o
    raise DatasheetError(f"{tw}: no output with the function Y = {desc['function']['Y']}")


def cell_entry(cell: str, a, ctx: dict) -> tuple[dict, list[str]]:
    desc = load_yaml(Path(a.cells_dir, cell, "cell.yaml"))
    kind = desc.get("kind")
    w, h = lef_area(Path(a.cells_dir, cell, f"{cell}.lef"), cell)
    fig = {}
    if kind in NEED:
        fig = {k: sim_figures(kind, Path(a.build, "sim", f"{cell}_{k}.json"), ctx["sup"]) for k in ctx["corners"]}
    plan_p = Path(a.build, "plan", f"{cell}.json")
    plan = load_json(plan_p, ["width", "height"])
    lib_areas = [float(c.attrs["area"]) for lib in ctx["our_lib"].values()
                 for n, c in libread.cells(lib).items() if n == cell]
    bad = check_cell(cell, fig, ctx["sup"], w * h, plan["width"] * plan["height"], lib_areas[0] if lib_areas else None)
    sleep = {k: sleep_figures(ctx["leaks"], cell, k) for k in ctx["corners"]}
    e = {"cell": cell, "kind": kind, "desc": desc, "size": (w, h), "area": w * h, "fig": fig,
         "sleep": sleep, "vdd": ctx["vdd"]}
    if desc.get("twin"):     # a one-output cell beside the two-output cell it is made from
        tw = desc["twin"]
        tw_desc = load_yaml(Path(a.cells_dir, tw, "cell.yaml"))
        tw_w, tw_h = lef_area(Path(a.cells_dir, tw, f"{tw}.lef"), tw)
        e["twin"] = {"cell": tw, "area": tw_w * tw_h, "out": same_output(desc, tw_desc, tw),
                     "fig": {k: sim_figures(tw_desc["kind"], Path(a.build, "sim", f"{tw}_{k}.json"), ctx["sup"])
                             for k in ctx["corners"]}}
    eq = ctx["equiv"].get(family(cell))
    e["compare"] = compare_rows(cell, eq, fig, w * h, ctx) if eq and fig else []
    return e, bad


def context(a) -> dict:
    sup = load_yaml(Path(a.supply))
    eqf = load_yaml(Path(a.equiv))
    corners = a.corners.split()
    kit_root = Path(a.pdk_root, a.pdk)
    kit_lib_path = {k: kit_root / field(eqf, Path(a.equiv), "kit", "lib", k) for k in corners}
    try:
        kit_lib = {k: libread.read(p) for k, p in kit_lib_path.items()}
        our_lib = {k: libread.read(Path(a.lib_dir, f"afcml_{k}.lib")) for k in corners
                   if Path(a.lib_dir, f"afcml_{k}.lib").exists()}
    except libread.LibertyError as e:
        raise DatasheetError(str(e)) from None
    leak = Path(a.build, "sleep", "leak.json")
    leak_rec = load_json(leak, ["driver_netlist"]) if leak.exists() else {}
    return {"sup": sup, "vdd": sup["vdd"], "dv": sup["dv"], "corners": corners,
            "corner_defs": sup["corners"], "point": field(eqf, Path(a.equiv), "point"),
            "equiv": field(eqf, Path(a.equiv), "equiv"), "kit_lib": kit_lib, "kit_lib_path": kit_lib_path,
            "kit_sizes": kit_lef_sizes(kit_root / field(eqf, Path(a.equiv), "kit", "lef")),
            "our_lib": our_lib, "leak": leak, "leak_found": leak.exists(),
            # the other sleep drivers' own runs lie beside it (leak_DRIVER.json)
            "leaks": [leak] + sorted(leak.parent.glob("leak_*.json")),
            "leak_driver": leak_rec.get("driver_netlist"), "leak_cells": (
                f"cell netlists {leak_rec['netlist_dir']}" if leak_rec.get("netlist_dir")
                else "the file does not state the cells' netlists")}


FIGURE_KEYS = ("swing", "i_uA", "worst_ps", "fmax_GHz")


def figures_record(fams: dict, corners: list[str]) -> dict:
    """The specification's datasheet columns per cell and corner, as the pages show them (null: the page
    shows none, or 'not measured'); the unmet list reads it (tech/spec.yaml uc4.ds_*)."""
    out = {}
    for cells in fams.values():
        for c in cells:
            per = {}
            for k in corners:
                f = c["fig"].get(k) or {}
                ok = "failed" not in f
                per[k] = {key: (f.get(key) if ok else None) for key in FIGURE_KEYS}
                per[k]["sleep_nA"] = c["sleep"].get(k) if c["kind"] in ("logic", "sequential", "sleep", "tie") else None
            out[c["cell"]] = {"kind": c["kind"], "corners": per, "kit_compare": bool(c["compare"]),
                              "area_um2": round(c["area"], 3)}
            if c.get("twin"):
                out[c["cell"]]["twin"] = {"cell": c["twin"]["cell"], "area_um2": round(c["twin"]["area"], 3)}
    return {"corners": corners, "cells": out}


def write_out(out: Path, pages: dict[str, str], images: dict[str, Path]) -> None:
    """Everything into a temporary directory beside OUT, then swapped in."""
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=out.name + ".", dir=out.parent))
    try:
        (tmp / "img").mkdir()
        for name, text in pages.items():
            (tmp / name).write_text(text)
        for cell, src in images.items():
            shutil.copyfile(src, tmp / "img" / f"{cell}.png")
        if out.exists():
            shutil.rmtree(out)
        os.replace(tmp, out)
    finally:
        if tmp.exists():
            shutil.rmtree(tmp)


def generate(a) -> int:
    ctx = context(a)
    fams: dict[str, list[dict]] = {}
    bad: list[str] = []
    images = {}
    for cell in a.cells.split():
        e, b = cell_entry(cell, a, ctx)
        bad += b
        fams.setdefault(family(cell), []).append(e)
        images[cell] = Path(a.img_dir, f"{cell}.png")
        if not images[cell].exists():
            bad.append(f"{images[cell]}: no layout image of {cell}")
    if bad:
        raise DatasheetError("inconsistent records:\n  " + "\n  ".join(bad))
    pages = {f"{fam}.md": family_page(fam, cells, ctx["corners"], ctx["point"]) for fam, cells in fams.items()}
    pages["README.md"] = index_page(fams, ctx["corners"], ctx)
    pages["figures.json"] = json.dumps(figures_record(fams, ctx["corners"]), indent=1) + "\n"
    write_out(Path(a.out), pages, images)
    print(f"afcml.datasheet: {len(fams)} pages, {sum(map(len, fams.values()))} cells -> {a.out}"
          + ("" if ctx["leak_found"] else f" (sleep current {NOT_MEASURED}: no {ctx['leak']})"))
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m afcml.datasheet", description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("--cells", required=True, help="space-separated cell names")
    ap.add_argument("--corners", default="typ slow")
    ap.add_argument("--out", default="build/datasheet")
    ap.add_argument("--img-dir", default="build/datasheet_img", help="CELL.png per cell")
    ap.add_argument("--cells-dir", default=str(REPO / "cells"))
    ap.add_argument("--lib-dir", default=str(REPO / "views"), help="our afcml_CORNER.lib")
    ap.add_argument("--supply", default=str(REPO / "tech" / "supply.yaml"))
    ap.add_argument("--equiv", default=str(REPO / "tech" / "kit_equiv.yaml"))
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    # the machine's default PDK is sky130A: the kit is never taken from $PDK
    ap.add_argument("--pdk", default="ihp-sg13g2")
    a = ap.parse_args(argv)
    try:
        return generate(a)
    except DatasheetError as e:
        print(f"afcml.datasheet: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
