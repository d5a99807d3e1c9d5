"""Hand-written structural Verilog -> CDL for LVS, with the cells' hand-written CDLs as subcircuits.

    python -m afcml.vlog2cdl --verilog flow/afcml_block.v --out build/block/afcml_block.cdl \
        [--final RESULTS/6_final.v --added afcml_tap]

The reference netlist of the routed block is made from what the designer wrote (the Verilog and
each cell's CDL), never from the layout. Reads one module of instances with named connections
(`cell inst (.PIN(net), ...);`); the nets the flow connects globally (GLOBAL_PINS: supplies and
the NWell net) join every cell pin of that name. Every other subcircuit pin must be connected
in the Verilog, and every connection must name a pin of the cell: errors name the file and line.

--final / --added: the flow adds cells the designer does not write (the taps of the tapless
cells, flow/taps.tcl). Its final netlist must hold every hand-written instance with the same cell
and, on every pin it lists, the same net (pins it leaves out are only supply and bias pins,
which the flow connects globally); an instance of its own must be of an --added cell. Those
instances join the reference; the hand-written connections stay the reference's connections.
"""
import argparse
import os
import re
import sys

import yaml

from afcml.cdl import GLOBAL_NETS
from afcml.lef import write
from afcml.sandwich import subckt_pins

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# pins the flow connects by name (OpenROAD add_global_connection; the NWell by its VNW labels)
GLOBAL_PINS = ("VDD", "VSS", "VNW")


class VlogError(Exception):
    pass


def _strip_comments(text):
    """Comments blanked out, line breaks kept so positions still give line numbers."""
    text = re.sub(r"/\*.*?\*/", lambda m: re.sub(r"[^\n]", " ", m.group(0)), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def _statements(text):
    """(line, statement) for each ';'-terminated statement and the endmodule keyword."""
    out, start = [], 0
    for m in re.finditer(r";|\bendmodule\b", text):
        stmt = text[start:m.end()]
        lead = len(stmt) - len(stmt.lstrip())
        out.append((text.count("\n", 0, start + lead) + 1, stmt.strip()))
        start = m.end()
    return out


def parse(path):
    """Returns (module name, ports, [(line, cell, inst, {pin: net})])."""
    text = _strip_comments(open(path).read())
    name, ports, insts = None, [], []
    for line, stmt in _statements(text):
        where = f"{path}:{line}"
        m = re.fullmatch(r"module\s+(\w+)\s*\(([^)]*)\)\s*;", stmt, re.S)
        if m:
            if name:
                raise VlogError(f"{where}: a second module; one module per file")
            name, ports = m.group(1), [p.strip() for p in m.group(2).split(",") if p.strip()]
            continue
        if re.fullmatch(r"(input|output|inout|wire)\b[^;]*;", stmt, re.S) or stmt == "endmodule":
            continue
        m = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)\s*;", stmt, re.S)
        if not m or name is None:
            raise VlogError(f"{where}: cannot read '{' '.join(stmt.split())[:60]}'")
        conns = {}
        for c in filter(None, (s.strip() for s in m.group(3).split(","))):
            cm = re.fullmatch(r"\.(\w+)\s*\(\s*(\w+)\s*\)", c)
            if not cm:
                raise VlogError(f"{where}: connection '{c}' is not .PIN(net)")
            if cm.group(1) in conns:
                raise VlogError(f"{where}: pin {cm.group(1)} of {m.group(2)} connected twice")
            conns[cm.group(1)] = cm.group(2)
        for prev in insts:
            if prev[2] == m.group(2):
                raise VlogError(f"{where}: a second instance {m.group(2)} (line {prev[0]})")
        insts.append((line, m.group(1), m.group(2), conns))
    if name is None:
        raise VlogError(f"{path}: no module")
    return name, ports, insts


def cell_cdl(cell, where, cells_dir):
    path = os.path.join(cells_dir, cell, f"{cell}.cdl")
    if not os.path.isfile(path):
        raise VlogError(f"{where}: unknown cell {cell} (no {os.path.relpath(path, ROOT)})")
    return path


def x_line(where, cell, inst, conns, pins):
    """The subcircuit call; a cell pin left out or a pin the cell lacks is an error."""
    nets = []
    for pin in pins:
        if pin in GLOBAL_PINS:
            nets.append(conns.get(pin, pin))
        elif pin in conns:
            nets.append(conns[pin])
        else:
            raise VlogError(f"{where}: pin {pin} of {inst} ({cell}) is not connected")
    extra = sorted(set(conns) - set(pins))
    if extra:
        raise VlogError(f"{where}: {cell} has no pin {', '.join(extra)} (instance {inst})")
    return f"X{inst} {' '.join(nets)} {cell}"


def check_case(verilog, ports, insts):
    """CDL is case-insensitive: two Verilog nets that differ only in case would be one net."""
    seen = {p.upper(): (p, "the port list") for p in ports}
    for line, _, _, conns in insts:
        for net in conns.values():
            first = seen.setdefault(net.upper(), (net, f"line {line}"))
            if first[0] != net:
                raise VlogError(f"{verilog}:{line}: net {net} and {first[0]} ({first[1]}) "
                                "differ only in case: one net in CDL")


def check_drivers(verilog, insts, cells_dir):
    """One driver per net: two cell outputs (cell.yaml direction: output) on one net short them."""
    seen = {}
    for line, cell, inst, conns in insts:
        path = os.path.join(cells_dir, cell, "cell.yaml")
        if not os.path.isfile(path):
            continue                     # an unknown cell is named by convert
        pins = yaml.safe_load(open(path)).get("pins", {})
        for pin, net in conns.items():
            if pins.get(pin, {}).get("direction") != "output":
                continue
            if net in seen:
                raise VlogError(f"{verilog}:{line}: net {net} driven by {inst}.{pin} and "
                                f"{seen[net][1]} (line {seen[net][0]})")
            seen[net] = (line, f"{inst}.{pin}")


def _global_use(cell, cells_dir):
    """Pins of a cell the flow connects globally (cell.yaml use: power, ground, bias)."""
    d = yaml.safe_load(open(os.path.join(cells_dir, cell, "cell.yaml")))
    return {p for p, v in d.get("pins", {}).items() if v.get("use") in ("power", "ground", "bias")}


def added_instances(insts, final, added, cells_dir=os.path.join(ROOT, "cells")):
    """The instances of the flow's final netlist that the hand-written one lacks, after checking
    that it holds every hand-written instance unchanged (see the module's doc)."""
    _, _, fin = parse(final)
    by_name = {inst: (line, cell, conns) for line, cell, inst, conns in fin}
    for line, cell, inst, conns in insts:
        if inst not in by_name:
            raise VlogError(f"{final}: no instance {inst} (hand-written at line {line})")
        fline, fcell, fconns = by_name[inst]
        where = f"{final}:{fline}"
        if fcell != cell:
            raise VlogError(f"{where}: {inst} is a {fcell}, hand-written a {cell}")
        for pin, net in sorted(fconns.items()):
            if conns.get(pin) != net:
                raise VlogError(f"{where}: pin {pin} of {inst} is on {net}, hand-written on {conns.get(pin)}")
        left = sorted(set(conns) - set(fconns) - _global_use(cell, cells_dir))
        if left:
            raise VlogError(f"{where}: {inst} has lost pin {', '.join(left)}")
    hand = {inst for _, _, inst, _ in insts}
    extra = [i for i in fin if i[2] not in hand]
    for line, cell, inst, _ in extra:
        if cell not in added:
            raise VlogError(f"{final}:{line}: {inst} ({cell}) is not in the hand-written netlist "
                            f"and not a cell the flow adds ({' '.join(added) or 'none'})")
    return extra


def convert(verilog, cells_dir=os.path.join(ROOT, "cells"), final=None, added=()):
    name, ports, insts = parse(verilog)
    check_case(verilog, ports, insts)
    check_drivers(verilog, insts, cells_dir)
    extra = added_instances(insts, final, added, cells_dir) if final else []
    subckts, calls = {}, []
    for line, cell, inst, conns in insts:
        where = f"{verilog}:{line}"
        if cell not in subckts:
            subckts[cell] = cell_cdl(cell, where, cells_dir)
        calls.append(x_line(where, cell, inst, conns, subckt_pins(subckts[cell])))
    if extra:
        calls.append(f"* added by the flow ({os.path.basename(final)})")
    for line, cell, inst, conns in extra:
        where = f"{final}:{line}"
        if cell not in subckts:
            subckts[cell] = cell_cdl(cell, where, cells_dir)
        calls.append(x_line(where, cell, inst, conns, subckt_pins(subckts[cell])))
    text = [f"* {name}: from {os.path.basename(verilog)} and the cells' hand-written CDL "
            "(afcml/vlog2cdl.py)",
            # the substrate is one net under every cell (the cells' CDL call it sub!)
            f".GLOBAL {' '.join(GLOBAL_NETS)}"]
    for cell, path in subckts.items():
        text += [f"* ---- {cell} ({os.path.relpath(path, ROOT)})", open(path).read().rstrip()]
    text += [f".SUBCKT {name} {' '.join(ports + [p for p in GLOBAL_PINS if p != 'VNW'])}"]
    text += calls + [".ENDS", ""]
    return "\n".join(text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--verilog", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--cells", default=os.path.join(ROOT, "cells"))
    ap.add_argument("--final", help="the flow's final netlist (adds the instances it put in)")
    ap.add_argument("--added", default="", help="cells the flow may add (with --final)")
    a = ap.parse_args(argv)
    try:
        text = convert(a.verilog, a.cells, a.final, a.added.split())
    except (VlogError, OSError) as e:
        print(f"vlog2cdl: {e}", file=sys.stderr)
        return 1
    write(a.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
