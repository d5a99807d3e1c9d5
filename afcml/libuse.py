"""The Liberty files as a block flow reads them: what OpenSTA, OpenROAD and yosys need of a library.

    python -m afcml.libuse lint --lib views/afcml_typ.lib --build build --corner typ --leak L.json --report R.json
    python -m afcml.libuse sta --lib views/afcml_typ.lib --stub build/block/afcml_stub.lib \
        --netlist flow/afcml_block.v --top afcml_block --sdc flow/constraint.sdc --build build \
        --corner typ --work DIR --report R.json
    python -m afcml.libuse synth --lib views/afcml_typ.lib --models views/afcml.v \
        --design tests/cases/synth/counter4.v tests/cases/synth/adder8.v tests/cases/synth/parity16.v \
        --top counter4 adder8 parity16 --work DIR --report R.json

lint: the file against the characterisation records (build/lib/CELL_CORNER.json) and the supply:
VDD, VSS and the bias pins VBP, VBN, VREF are pg_pins with their pg_type and a voltage_map entry
(the bias voltages as the characterisation's own operating point of afcml_bias had them), none is
a logic pin and no `when` names one; every output has max_capacitance and every input
max_transition at the end of the characterised range; an operating_conditions group with the
corner's voltage and temperature is the default; the leakage of both power modes; on every
sequential cell's clock a min_pulse_width (and, where the cell has a low-pulse limit, min_period).

sta: OpenSTA reads the file with no warning, and its report_power of a hand-mapped design (the
routed block's netlist) equals the sum of its cells' static power from the characterisation
records within POWER_TOL (a current-mode cell's power does not depend on activity).

synth: yosys reads the file (`read_liberty -lib`) and maps each design with the plain flow
(`synth -top T; dfflibmap -liberty L; abc -liberty L`): every flip-flop onto the library's
flip-flops, every gate onto its cells; the mapped netlist holds library cells only (no yosys
internal `$_` cell, no other library's cell, no dont_use cell). A design whose mapped netlist has
constant bits is mapped again with `hilomap` onto the library's tie cells and `opt_clean`: an ECL
logic 0 is VDD - dV, so no supply rail can stand for it. Then yosys proves the mapped netlist
equivalent to the RTL with the cells' functional Verilog models (views/afcml.v read without
USE_POWER_PINS, flattened; clk2fflogic on both; equiv_make, equiv_simple and equiv_induct over
EQUIV_SEQ steps), and the verdict is read from equiv_status's own lines. Per design the record
has the cells and their count, the area from the Liberty, whether only library cells were used,
and the verdict; a yosys stop (a flip-flop kind the library lacks, a design that does not read),
an abc crash, a foreign or dont_use cell, or a verdict other than proven is a problem.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

from afcml import libread, liberty, vlog2cdl
from afcml.sim import cell_desc, load_supply

POWER_TOL = 0.01          # OpenSTA's total power against the cells' static power
REL = 1e-3                # a written value against its record (%g keeps 6 digits)
SUPPLY = ("VDD", "VSS")


def close(a: float, b: float, rel: float = REL) -> bool:
    return abs(a - b) <= rel * max(abs(a), abs(b), 1e-12)


def records(build: Path, corner: str, cells) -> dict[str, dict]:
    out = {}
    for c in cells:
        if (cell_desc(c) or {}).get("kind") == "tie":      # no arc: its operating-point bench
            if Path(build, "sim", f"{c}_{corner}.json").exists():
                out[c] = liberty.tie_record(Path(build), c, corner)
            continue
        p = Path(build, "lib", f"{c}_{corner}.json")
        if p.exists():
            out[c] = json.loads(p.read_text())
    return out


def whens(g: libread.Group):
    """Every `when` expression in a group and its sub-groups."""
    if "when" in g.attrs:
        yield str(g.attrs["when"])
    for s in g.groups:
        yield from whens(s)


# ---------------------------------------------------------------------------------------------
# lint
# ---------------------------------------------------------------------------------------------
def lint_library(lib: libread.Group, corner: str, sup: dict, bias_v: dict) -> list[str]:
    bad = []
    c = sup["corners"][corner]
    dflt = lib.attrs.get("default_operating_conditions")
    oc = next((g for g in lib.sub("operating_conditions") if g.args[:1] == [dflt]), None)
    if oc is None:
        bad.append(f"library: no operating_conditions group named by default_operating_conditions ({dflt})")
    else:
        for key, want in (("voltage", sup["vdd"]), ("temperature", c["temp"])):
            got = float(oc.attrs.get(key, "nan"))
            if not close(got, want):
                bad.append(f"operating_conditions {dflt}: {key} {got:g}, characterised at {want:g}")
    vmap = {a[0]: float(a[1]) for a in lib.multi.get("voltage_map", [])}
    for n, v in {"VDD": sup["vdd"], "VSS": 0.0, **bias_v}.items():
        if n not in vmap:
            bad.append(f"library: no voltage_map ({n}, ...)")
        elif abs(vmap[n] - v) > 1e-3:
            bad.append(f"voltage_map {n} {vmap[n]:g} V, the characterisation's operating point {v:g} V")
    return bad


def lint_cell(name: str, cell: libread.Group, rec: dict, sleep_uW: float | None) -> list[str]:
    bad = []
    pgs = {g.args[0]: g for g in cell.sub("pg_pin")}
    pins = {g.args[0]: g for g in cell.sub("pin")}
    has = set((cell_desc(name) or {}).get("pins") or liberty.PG_PINS)
    for n, t in liberty.PG_PINS.items():
        if n not in has:
            if n in pgs:
                bad.append(f"{name}: pg_pin {n}, which the cell does not have")
            continue
        g = pgs.get(n)
        if g is None:
            bad.append(f"{name}: {n} is not a pg_pin")
        elif g.attrs.get("pg_type") != t:
            bad.append(f"{name}: pg_pin {n} pg_type {g.attrs.get('pg_type')}, stated {t}")
        if n in pins:
            bad.append(f"{name}: {n} is a logic pin (pin group)")
    for w in whens(cell):
        named = set(re.findall(r"\w+", w)) & set(liberty.PG_PINS)
        if named:
            bad.append(f"{name}: a `when` names supply / bias pin(s) {sorted(named)}: {w!r}")
    for pn, pin in pins.items():
        if pn in liberty.PG_PINS:
            continue                                    # named above
        d = pin.attrs.get("direction")
        if d == "output":
            want, key = max(rec["loads_fF"]) / 1000, "max_capacitance"
        elif d == "input":
            want, key = liberty.max_transition(rec, pn), "max_transition"
        else:
            bad.append(f"{name}: pin {pn} direction {d!r}")
            continue
        got = pin.attrs.get(key)
        if got is None:
            bad.append(f"{name}: {d} pin {pn} has no {key}")
        elif not close(float(got), want):
            bad.append(f"{name}: pin {pn} {key} {got}, characterised range ends at {want:g}")
    static = rec["static_power_uW"]
    if not close(float(cell.attrs.get("cell_leakage_power", "nan")), static):
        bad.append(f"{name}: cell_leakage_power {cell.attrs.get('cell_leakage_power')}, static power {static:g} uW")
    modes = {}
    for g in cell.sub("leakage_power"):
        m = g.attrs.get("mode")
        if m and len(m) == 2:
            modes[m[1]] = float(g.attrs.get("value", "nan"))
    if not close(modes.get("awake", float("nan")), static):
        bad.append(f"{name}: awake leakage_power {modes.get('awake')}, static power {static:g} uW")
    if sleep_uW is not None and not close(modes.get("asleep", float("nan")), sleep_uW, 1e-3):
        bad.append(f"{name}: asleep leakage_power {modes.get('asleep')}, sleep bench {sleep_uW:.4g} uW")
    if rec.get("type"):
        bad += lint_clock(name, pins.get("CK"), rec)
    return bad


def lint_clock(name: str, ck: libread.Group | None, rec: dict) -> list[str]:
    """The clock's pulse-width group (high; low where the record has it) and min_period."""
    if ck is None:
        return [f"{name}: no clock pin CK"]
    mpw = [t for t in ck.sub("timing") if t.attrs.get("timing_type") == "min_pulse_width"]
    have = {g.kind for t in mpw for g in t.groups}
    want = {"rise_constraint"} | ({"fall_constraint"} if "low" in (rec.get("pulse") or {}) else set())
    bad = [f"{name}: CK has no min_pulse_width {k}" for k in sorted(want - have)]
    if "fall_constraint" in want and "min_period" not in ck.attrs:
        bad.append(f"{name}: CK has no min_period")
    return bad


def lint(lib: libread.Group, recs: dict[str, dict], corner: str, sup: dict,
         sleep: dict[str, float] | None) -> list[str]:
    bias = next((r["bias_V"] for r in recs.values() if r.get("bias_V")), None)
    bad = [] if bias else ["no characterisation record has afcml_bias's operating point (bias_V)"]
    bad += lint_library(lib, corner, sup, bias or {})
    cells = libread.cells(lib)
    for name, cell in cells.items():
        if name not in recs:
            bad.append(f"{name}: no characterisation record at {corner}")
            continue
        bad += lint_cell(name, cell, recs[name], (sleep or {}).get(name))
    bad += [f"{c}: characterised but not in the file" for c in sorted(set(recs) - set(cells))]
    return bad


# ---------------------------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------------------------
def run_sta(tcl: str, work: Path) -> str:
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.tcl").write_text(tcl + "\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(work / "run.tcl")], capture_output=True, text=True)
    out = p.stdout + p.stderr
    (work / "sta.log").write_text(out)
    return out


def messages(out: str) -> list[str]:
    return [ln for ln in out.splitlines() if re.match(r"\s*(Warning|Error)\b", ln)]


def report_power_total(out: str) -> dict[str, float]:
    """Watts per column of report_power's Total line."""
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", out, re.M)
    if not m:
        raise ValueError("no Total line in OpenSTA's report_power")
    return dict(zip(("internal", "switching", "leakage", "total"), map(float, m.groups())))


def report_power_instances(out: str) -> dict[str, dict[str, float]]:
    """Watts per column of each instance line of `report_power -instances`."""
    num = r"(-?[0-9.]+e[+-]\d+)"
    return {m.group(5): dict(zip(("internal", "switching", "leakage", "total"), map(float, m.groups()[:4])))
            for m in re.finditer(rf"^\s*{num}\s+{num}\s+{num}\s+{num}\s+(\S+)\s*$", out, re.M)}


def power_verdict(got: float, want: float, tol: float = POWER_TOL) -> tuple[bool, float]:
    """(within tol, relative error) of a power against the one it must equal."""
    err = (got - want) / want
    return abs(err) <= tol, err


def sta_check(a) -> dict:
    work = Path(a.work)
    rep = {"corner": a.corner, "lib": a.lib, "design": a.top, "tol": POWER_TOL, "problems": []}
    out = run_sta(f"read_liberty {a.lib}\nputs \"afcml cells [llength [get_lib_cells */*]]\"", work / "read")
    rep["read_messages"] = messages(out)
    rep["problems"] += [f"OpenSTA reading {a.lib}: {m.strip()}" for m in rep["read_messages"]]
    insts = vlog2cdl.parse(a.netlist)[2]
    inst = Counter(cell for _, cell, _, _ in insts)
    ties = [i for _, cell, i, _ in insts if (cell_desc(cell) or {}).get("kind") == "tie"]
    recs = records(Path(a.build), a.corner, inst)
    lib_cells = set(libread.cells(libread.read(a.lib)))
    counted = {c: n for c, n in inst.items() if c in lib_cells}
    missing = sorted(c for c in counted if c not in recs)
    rep["problems"] += [f"{c}: no characterisation record" for c in missing]
    static_uW = sum(n * recs[c]["static_power_uW"] for c, n in counted.items() if c in recs)
    out = run_sta("\n".join([f"read_liberty {a.lib}", *(f"read_liberty {s}" for s in a.stub),
                             f"read_verilog {a.netlist}", f"link_design {a.top}", f"read_sdc {a.sdc}",
                             "report_power -digits 6",
                             *([f"report_power -instances [get_cells {{{' '.join(ties)}}}] -digits 6"] if ties else [])]),
                  work / "power")
    try:
        pw = report_power_total(out)
    except ValueError as e:
        rep["problems"].append(f"{e} ({work / 'power' / 'sta.log'})")
        pw = None
    # OpenSTA gives a tie cell's constant output net an activity and switching power that no
    # internal power cancels (it takes internal power only per related input): recorded apart
    per = report_power_instances(out)
    rep["tie_switching_W"] = sum(per[i]["switching"] for i in ties if i in per)
    rep.update({"instances": counted, "static_W": static_uW * 1e-6, "sta_W": pw})
    if pw:
        ok, err = power_verdict(pw["total"], static_uW * 1e-6)
        rep["power_error"] = round(err, 6)
        if not ok:
            rep["problems"].append(f"OpenSTA report_power {pw['total'] * 1e3:.4g} mW against the cells' "
                                   f"static power {static_uW * 1e-3:.4g} mW: {err:+.2%} (limit {POWER_TOL:.0%})")
    rep["pass"] = not rep["problems"]
    return rep


# ---------------------------------------------------------------------------------------------
# yosys
# ---------------------------------------------------------------------------------------------
EQUIV_SEQ = 5             # equiv_simple / equiv_induct: time steps looked back
ERROR = r"^(?:\S+:\d+: )?ERROR: .*$"   # yosys's error line (a frontend's: prefixed with file:line)


def tie_cells(lib: libread.Group) -> dict[str, tuple[str, str]]:
    """{'1' | '0': (cell, output pin)}: the library's usable cells with no input and a constant output."""
    out = {}
    for name, cell in sorted(libread.cells(lib).items()):
        if str(cell.attrs.get("dont_use", "")).strip('"') == "true":
            continue
        pins = cell.sub("pin")
        if any(p.attrs.get("direction") == "input" for p in pins):
            continue
        for p in pins:
            f = str(p.attrs.get("function", "")).strip('"').strip()
            if p.attrs.get("direction") == "output" and f in ("0", "1"):
                out.setdefault(f, (name, p.args[0]))
    return out


def yosys_script(lib: str, design: str, top: str, tie: dict | None = None) -> str:
    """The plain flow; with tie cells ({'1': (cell, pin), '0': ...}) hilomap gives every constant
    its cell."""
    lines = [f"read_liberty -lib {lib}", f"read_verilog {design}", f"synth -top {top}",
             f"dfflibmap -liberty {lib}", "tee -o flops.stat stat", f"abc -liberty {lib}"]
    if tie:
        lines += [f"hilomap -hicell {tie['1'][0]} {tie['1'][1]} -locell {tie['0'][0]} {tie['0'][1]}", "opt_clean"]
    return "\n".join(lines + ["tee -o logic.stat stat", "write_verilog -noattr mapped.v",
                              "write_json mapped.json", ""])


def equiv_script(design: str, top: str, models: str, mapped: str) -> str:
    """The mapped netlist (gate: the cells' functional models, no USE_POWER_PINS, flattened)
    against its RTL (gold). clk2fflogic makes clock edges and latch enables explicit on both
    sides (equiv_simple / equiv_induct otherwise treat every flip-flop as clocked by one global
    step, blind to a cell that captures on the wrong edge)."""
    return "\n".join([
        f"read_verilog {design}", f"prep -top {top}", f"rename {top} gold", "design -stash gold",
        f"read_verilog {models}", f"read_verilog {mapped}", f"hierarchy -check -top {top}",
        f"prep -top {top} -flatten", f"rename {top} gate", "design -stash gate",
        "design -copy-from gold -as gold gold", "design -copy-from gate -as gate gate",
        "clk2fflogic", "equiv_make gold gate equiv", "hierarchy -top equiv",
        f"equiv_simple -seq {EQUIV_SEQ}", f"equiv_induct -seq {EQUIV_SEQ}", "tee -o status.txt equiv_status", ""])


def stat_cells(text: str) -> dict[str, int]:
    """{cell type: count} of a yosys `stat` report (yosys's internal gates and afcml cells)."""
    return {m.group(2): int(m.group(1))
            for m in re.finditer(r"^\s+(\d+)\s+(?:\S+\s+)?\\?(\$_\w+|afcml_\w+)\s*$", text, re.M)}


def abc_outcome(rc: int, log: str) -> tuple[str, str]:
    """('mapped' | 'no_cells' | 'crash' | 'error', the line that says so)."""
    m = re.search(r"^ERROR: ABC failed with status (\S+)", log, re.M)
    if rc < 0 or m:
        return "crash", m.group(0) if m else f"yosys ended by signal {-rc}"
    m = re.search(r"^ABC: Error: (.*)$", log, re.M)
    if m:
        return ("no_cells" if "library is not available" in m.group(1) else "error"), m.group(1)
    m = re.search(ERROR, log, re.M)
    if rc != 0 or m:
        return "error", m.group(0) if m else f"yosys exit {rc}"
    return "mapped", ""


def stopped_at(log: str) -> str | None:
    """The script's pass yosys was in when it stopped with an ERROR (None: no ERROR)."""
    m = re.search(ERROR, log, re.M)
    if not m:
        return None
    passes = re.findall(r"^\d+\. Executing (\S+)", log[:m.start()], re.M)     # the script's pass, not a sub-pass
    return passes[-1] if passes else "reading the script"


def equiv_verdict(rc: int, log: str, status: str) -> dict:
    """yosys's own verdict: equiv_status's 'Found N $equiv cells', 'N are proven and M are
    unproven', 'Equivalence successfully proven!', and the unproven signals."""
    r = {"verdict": "error", "equiv_cells": None, "unproven": None, "unproven_signals": [], "message": ""}
    err = re.search(ERROR, log, re.M)
    m = re.search(r"Found (\d+) \$equiv cells in", status)
    n = re.search(r"Of those cells (\d+) are proven and (\d+) are unproven", status)
    if err or rc != 0 or not m:
        r["message"] = err.group(0) if err else f"yosys exit {rc}, no equiv_status"
        return r
    r["equiv_cells"] = int(m.group(1))
    r["unproven"] = int(n.group(2)) if n else (0 if r["equiv_cells"] == 0 else None)
    r["unproven_signals"] = [f"{a.replace('_gold', '')}" for a in
                             re.findall(r"^\s+Unproven \$equiv \S+: (\\\S+(?: \[\d+\])?)", status, re.M)]
    proven = "Equivalence successfully proven!" in status and r["unproven"] == 0 and r["equiv_cells"] > 0
    r["verdict"] = "proven" if proven else "not proven"
    r["message"] = ("Equivalence successfully proven!" if proven else
                    f"{r['unproven']} of {r['equiv_cells']} $equiv cells unproven")
    return r


OUTPUTS = {"synth": ("synth.log", "flops.stat", "logic.stat", "mapped.v", "mapped.json"),
           "equiv": ("equiv.log", "status.txt")}


def run_yosys(script: str, work: Path, name: str) -> tuple[int, str]:
    """yosys -q on the script in work (its outputs of an earlier run removed first); -> (exit
    code, log and output)."""
    work.mkdir(parents=True, exist_ok=True)
    for f in OUTPUTS.get(name, ()):
        (work / f).unlink(missing_ok=True)
    (work / f"{name}.ys").write_text(script)
    # yosys's abc hangs with a long TMPDIR or TERM unset / dumb: a short one per run
    with tempfile.TemporaryDirectory(prefix="afcml.", dir="/tmp") as tmp:
        term = os.environ.get("TERM") if os.environ.get("TERM") not in (None, "", "dumb") else "xterm"
        env = {**os.environ, "TMPDIR": tmp, "TERM": term}
        p = subprocess.run(["yosys", "-q", "-l", f"{name}.log", f"{name}.ys"], cwd=work, env=env,
                           capture_output=True, text=True)
    log = work / f"{name}.log"
    return p.returncode, (log.read_text() if log.exists() else "") + p.stdout + p.stderr


def netlist_cells(mapped: dict, top: str) -> tuple[dict[str, int], int, int]:
    """(cells by type, output port bits, constant bits on output ports and cell inputs) of
    yosys's write_json of the mapped design."""
    mod = (mapped.get("modules") or {}).get(top) or {}
    cells = Counter(c["type"] for c in (mod.get("cells") or {}).values())
    outs = [b for p in (mod.get("ports") or {}).values() if p.get("direction") == "output" for b in p["bits"]]
    consts = sum(1 for b in outs if isinstance(b, str))
    for c in (mod.get("cells") or {}).values():
        dirs = c.get("port_directions") or {}
        consts += sum(1 for pn, bits in (c.get("connections") or {}).items() if dirs.get(pn) != "output"
                      for b in bits if isinstance(b, str))
    return dict(sorted(cells.items())), len(outs), consts


def synth_design(lib_path: str, lib: libread.Group, design: str, top: str, models: str, work: Path) -> dict:
    """One design: map it (the plain flow; hilomap only when the mapped netlist has constants),
    then prove the mapped netlist equivalent to the RTL."""
    rep = {"design": design, "top": top, "problems": []}
    rc, log = run_yosys(yosys_script(lib_path, design, top), work, "synth")
    consts = 0
    if rc == 0 and (work / "mapped.json").exists():
        consts = netlist_cells(json.loads((work / "mapped.json").read_text()), top)[2]
    rep["constants"] = consts
    rep["tie"] = None
    if consts:
        # ECL levels are VDD (1) and VDD - dV (0): a supply rail is no logic 0, so every constant
        # comes from a tie cell
        tie = tie_cells(lib)
        if set(tie) == {"0", "1"}:
            rep["tie"] = f"{consts} constant bit(s): hilomap onto {tie['1'][0]} / {tie['0'][0]} (a logic 0 " \
                         "is VDD - dV, not a supply rail)"
            rc, log = run_yosys(yosys_script(lib_path, design, top, tie), work, "synth")
        else:
            rep["problems"].append(f"{consts} constant bit(s) and the library has no tie cell for "
                                   f"{' and '.join(sorted({'0', '1'} - set(tie)))}")
    rep["yosys_exit"] = rc
    rep["read"] = "Executing Liberty frontend" in log and stopped_at(log) != "Liberty"
    flops = stat_cells((work / "flops.stat").read_text()) if (work / "flops.stat").exists() else {}
    rep["flops"] = {c: n for c, n in flops.items() if c.startswith("afcml_")}
    rep["unmapped_flops"] = {c: n for c, n in flops.items() if re.match(r"\$_(DFF|DLATCH|SDFF|ALDFF)", c)}
    rep["abc"], rep["abc_message"] = abc_outcome(rc, log)
    rep["stopped_at"] = stopped_at(log)
    mapped_ok = rc == 0 and rep["stopped_at"] is None and (work / "mapped.json").exists()
    cells, n_out, left = (netlist_cells(json.loads((work / "mapped.json").read_text()), top)
                          if mapped_ok else ({}, 0, 0))
    rep["cells"] = cells
    rep["logic"] = {c: n for c, n in cells.items() if c not in rep["flops"]}
    libcells = libread.cells(lib)
    area = {c: float(str(libcells[c].attrs.get("area", "nan")).strip('"')) for c in cells if c in libcells}
    rep["area"] = round(sum(n * area[c] for c, n in cells.items() if c in area), 3) if mapped_ok else None
    rep["foreign"] = {c: n for c, n in cells.items() if not c.startswith("afcml_") or c not in libcells}
    rep["dont_use"] = {c: n for c, n in cells.items() if c in libcells and
                       str(libcells[c].attrs.get("dont_use", "")).strip('"') == "true"}
    rep["library_only"] = mapped_ok and bool(cells) and not rep["foreign"] and not rep["dont_use"]
    if not rep["read"]:
        rep["problems"].append(f"yosys read_liberty -lib {lib_path} failed")
    if rep["unmapped_flops"]:
        rep["problems"].append(f"flip-flops left unmapped: {rep['unmapped_flops']}")
    if rep["abc"] == "crash":
        rep["problems"].append(f"abc -liberty crashed: {rep['abc_message']}")
    elif rep["stopped_at"] or rc != 0:
        hint = (" (the library has no flip-flop with asynchronous set / reset)"
                if "async set or reset" in rep["abc_message"] else "")
        rep["problems"].append(f"yosys stopped in {rep['stopped_at']}: {rep['abc_message']}{hint} "
                               f"({work / 'synth.log'})")
    if rep["foreign"]:
        rep["problems"].append(f"cells outside the library in the mapped netlist: {rep['foreign']}")
    if rep["dont_use"]:
        rep["problems"].append(f"dont_use cells in the mapped netlist: {rep['dont_use']}")
    if mapped_ok and left:
        rep["problems"].append(f"{left} constant bit(s) left in the mapped netlist (no tie cell)")
    if mapped_ok:
        erc, elog = run_yosys(equiv_script(design, top, models, "mapped.v"), work, "equiv")
        status = (work / "status.txt").read_text() if (work / "status.txt").exists() else ""
        rep["equivalence"] = {**equiv_verdict(erc, elog, status), "models": models, "log": str(work / "equiv.log")}
        eq = rep["equivalence"]
        if eq["verdict"] == "proven" and eq["equiv_cells"] < n_out:
            eq["verdict"] = "not proven"
            eq["message"] = f"{eq['equiv_cells']} $equiv cells for {n_out} output bits"
        if eq["verdict"] != "proven":
            sig = f" ({', '.join(eq['unproven_signals'][:6])})" if eq["unproven_signals"] else ""
            rep["problems"].append(f"mapped netlist against its RTL with {models}: {eq['verdict']}: "
                                   f"{eq['message']}{sig} ({eq['log']})")
    else:
        rep["equivalence"] = {"verdict": "not run", "message": "no mapped netlist", "models": models}
    rep["pass"] = not rep["problems"]
    return rep


WORST = ("crash", "error", "no_cells", "mapped")


def synth_check(a) -> dict:
    if len(a.design) != len(a.top):
        raise ValueError(f"{len(a.design)} --design file(s) and {len(a.top)} --top name(s)")
    lib = libread.read(a.lib)
    work = Path(a.work)
    designs = {t: synth_design(os.path.abspath(a.lib), lib, os.path.abspath(d), t, os.path.abspath(a.models),
                               work / t) for d, t in zip(a.design, a.top)}
    for r in designs.values():                      # paths as given
        r["design"] = a.design[a.top.index(r["top"])]
    rep = {"lib": a.lib, "models": a.models, "design": " ".join(a.design), "top": " ".join(a.top),
           "designs": designs, "problems": [f"{t}: {p}" for t, r in designs.items() for p in r["problems"]]}
    # the whole run as one record (keys read by the unmet list's checks libuse and synth_logic)
    rep["read"] = all(r["read"] for r in designs.values())
    rep["flops"] = dict(sum((Counter(r["flops"]) for r in designs.values()), Counter()))
    rep["unmapped_flops"] = dict(sum((Counter(r["unmapped_flops"]) for r in designs.values()), Counter()))
    rep["logic"] = dict(sorted(sum((Counter(r["logic"]) for r in designs.values()), Counter()).items()))
    worst = min(designs.values(), key=lambda r: WORST.index(r["abc"]))
    rep["abc"] = worst["abc"]
    rep["abc_message"] = f"{worst['top']}: {worst['abc_message']}" if worst["abc_message"] else ""
    rep["equivalence"] = {t: r["equivalence"]["verdict"] for t, r in designs.items()}
    rep["pass"] = not rep["problems"]
    return rep


# ---------------------------------------------------------------------------------------------
def lint_main(a) -> dict:
    sup = load_supply()
    lib = libread.read(a.lib)
    cells = [c for c in libread.cells(lib)] + [c for c in (a.cells or "").split()]
    recs = records(Path(a.build), a.corner, dict.fromkeys(cells))
    sleep = liberty.sleep_power(Path(a.leak), a.corner, sup["vdd"])[0] if a.leak else None
    bad = lint(lib, recs, a.corner, sup, sleep)
    return {"corner": a.corner, "lib": a.lib, "cells": len(libread.cells(lib)), "problems": bad, "pass": not bad}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m afcml.libuse", description=__doc__.split("\n\n")[0])
    sp = ap.add_subparsers(dest="cmd", required=True)
    lp = sp.add_parser("lint")
    lp.add_argument("--lib", required=True)
    lp.add_argument("--build", default="build")
    lp.add_argument("--corner", required=True)
    lp.add_argument("--cells", default="", help="cells that must be in the file (their records are read)")
    lp.add_argument("--leak", default=None, help="afcml.sleepsim leak result: the asleep leakage")
    sp_ = sp.add_parser("sta")
    sp_.add_argument("--lib", required=True)
    sp_.add_argument("--stub", nargs="*", default=[], help="pins-only Liberty of the cells without timing")
    sp_.add_argument("--netlist", required=True)
    sp_.add_argument("--top", required=True)
    sp_.add_argument("--sdc", required=True)
    sp_.add_argument("--build", default="build")
    sp_.add_argument("--corner", required=True)
    sp_.add_argument("--work", required=True)
    yp = sp.add_parser("synth")
    yp.add_argument("--lib", required=True)
    yp.add_argument("--design", required=True, nargs="+", help="RTL files, one design each")
    yp.add_argument("--top", required=True, nargs="+", help="their top modules, in the same order")
    yp.add_argument("--models", default=str(Path(__file__).resolve().parents[1] / "views" / "afcml.v"),
                    help="the cells' Verilog models (their functional view is read)")
    yp.add_argument("--work", required=True)
    for x in (lp, sp_, yp):
        x.add_argument("--report", required=True)
    a = ap.parse_args(argv)
    try:
        rep = {"lint": lint_main, "sta": sta_check, "synth": synth_check}[a.cmd](a)
    except (OSError, libread.LibertyError, vlog2cdl.VlogError, ValueError, KeyError) as e:
        print(f"afcml.libuse {a.cmd}: {e}", file=sys.stderr)
        return 2
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(a.report).with_suffix(".tmp")
    tmp.write_text(json.dumps(rep, indent=1))
    tmp.replace(a.report)
    print(f"afcml.libuse {a.cmd} {Path(a.lib).name}: {'pass' if rep['pass'] else 'FAIL'}")
    for p in rep["problems"][:10]:
        print(f"  {p}")
    return 0 if rep["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
