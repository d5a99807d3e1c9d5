"""Sleep benches: sleep current and sleep-leakage check of every cell, and the block wake-up.

    python -m afcml.sleepsim leak --cells all --corners typ,slow --out build/sleep/leak.json
    python -m afcml.sleepsim wake --corners typ,slow --out build/sleep/wake.json
    python -m afcml.sleepsim report --leak build/sleep/leak.json --wake build/sleep/wake.json --out X.md

One ngspice process per run-set (every corner and circuit of the set `source`d in turn).
The bench settings and margins are in tech/sleep.yaml, the package model in tech/package.yaml.

leak (issue 4 (a) and (b)): the bias cell drives a sleep driver (default afcml_sleep_1) with
SLEEP = SLEEPD = 1, the driver's VBP/VBN drive one copy of every cell; every cell and the driver
have their own VDD and VSS sources (substrate on VSS), all inputs of all cells on one source, at
VDD - dV and then at VDD. Measured per cell: the current into VDD and out of VSS (the larger is
the sleep current: VSS also collects base currents from inputs and VREF).
The bound per cell is derived, per corner, from its own devices: margin (tech/sleep.yaml) x the sum
of each device's leakage measured alone (same ngspice run, same corner) with VDD across it.
The check also needs the block's VBP within dP of VDD and VBN within dN of VSS, where dP (dN) is the
gate offset at which the cells' load (tail) devices leak level_rise times their Vgs = 0 current
(measured in the same run), and no undriven net in the driver: a net that only MOS gates touch is
reported and resolved through float_r to VSS and, in a second circuit, to VDD; both must pass.

wake (issue 4 (c)): the bias cell, a sleep driver (afcml_sleep_4) and a chain of n copies of a
block cell (afcml_bufd_4) on one chip VDD/VSS pad pair behind the package model; the block starts
asleep, SLEEP falls at t_wake and rises at t_sleep. Abrupt: SLEEPD = SLEEP; staged: SLEEPD follows
SLEEP by stage_delay on both edges (the driver's intermediate states, see its CDL). Measured: the chip VDD and VSS bounce (largest excursion from
the value just before the edge, until the next edge), the wake-up time (SLEEP edge to the block's
supply current within settle_frac of its active value and the block's VBP/VBN within bias_settle_v
of their final values, for good), the sleep-entry time (to the block current below off_frac of
its active value), the final logic levels of the chain, and the peak di/dt.

Exit status: 0 all checks pass, 1 a check failed, 2 netlist / usage / simulator error.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import yaml

from afcml.sim import (BIAS_CDL, BIAS_FROM_OP, BIAS_PINS, BIAS_SET, REPO, SUPPLY_YAML, NetlistError, SimError, Subckt,
                       bias_alone, cell_desc, full_conn, get_subckt, instance, load_supply,
                       logic_spec, r6, raw, read_netlist, run_ngspice, soa_lines, subckt_text,
                       value_at)
from afcml.sim import header as sim_header
from afcml.fileio import write_atomic
from afcml.seqsim import OUT_PINS, SEQ_TYPES

SLEEP_YAML = REPO / "tech" / "sleep.yaml"
PACKAGE_YAML = REPO / "tech" / "package.yaml"
DRIVER_PINS = ["SLEEP", "SLEEPD", "VBP_I", "VBN_I", "VBP", "VBN", "VDD", "VSS"]
SUBPIN = "SUBX"       # the substrate, made a pin so each instance's substrate current is its own
MOS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
HBT = {"npn13g2", "npn13g2l", "npn13g2v"}
RES = {"rsil", "rppd", "rhigh"}
MARK = "SLEEPSIM-CIRCUIT"


def soa_by_circuit(log: str) -> dict[str, list[str]]:
    """ngspice SOA lines, per circuit (the run echoes a marker before sourcing each)."""
    out: dict[str, list[str]] = {}
    cur_ = "deck"
    for line in log.splitlines():
        if line.startswith(MARK):
            cur_ = line.split()[1]
            continue
        if soa_lines(line):
            out.setdefault(cur_, []).append(line.strip())
    return out


def load_yaml(p: Path) -> dict:
    with open(p) as f:
        return yaml.safe_load(f)


def header(sup: dict, corner: str, title: str) -> str:
    """The corner's model sections; no rshunt (it would draw 0.33 nA per node from VDD, the size
    of what is measured here); the CDL netlists have no capacitor-only nodes."""
    c = sup["corners"][corner]
    return (f"* afcml.sleepsim: {title}, corner {corner}\n"
            f".lib cornerHBT.lib {c['hbt']}\n.lib cornerMOShv.lib {c['mos']}\n"
            f".lib cornerRES.lib {c['res']}\n.temp {c['temp']}\n"
            f".option warn=1 maxwarns=400\n")


# --------------------------------------------------------------------------------------------
# netlist structure
# --------------------------------------------------------------------------------------------
def parse_dev(line: str):
    """A converted body line -> (kind, inst, nodes, model, params) or None (taps, R, C...)."""
    toks = line.split()
    if not toks or not toks[0].upper().startswith("X"):
        return None
    pos = [t for t in toks[1:] if "=" not in t]
    par = [t for t in toks[1:] if "=" in t]
    model = pos[-1].lower()
    nodes = pos[:-1]
    if model in MOS and len(nodes) == 4:
        return ("mos", toks[0], nodes, model, par)
    if model in HBT and len(nodes) == 4:
        return ("hbt", toks[0], nodes, model, par)
    if model in RES and len(nodes) == 3:
        return ("res", toks[0], nodes, model, par)
    return None


def devices(sc: Subckt) -> list:
    out = []
    for line in sc.body:
        d = parse_dev(line)
        if d is None and line.split() and line.split()[0].upper().startswith("X"):
            raise NetlistError(f"{sc.name}: device the leakage bound cannot account for: {line}")
        if d:
            out.append(d)
    return out


def _net_roles(sc: Subckt) -> tuple[set, set, set]:
    """(MOS gate nets, nets a DC path touches, nets a capacitor touches) of sc's body."""
    gate, other, cap = set(), set(), set()
    for line in sc.body:
        d = parse_dev(line)
        toks = line.split()
        if d and d[0] == "mos":
            gate.add(d[2][1].lower())
            other.update(n.lower() for i, n in enumerate(d[2]) if i != 1)
        elif d:
            other.update(n.lower() for n in d[2])
        elif toks and toks[0][0].upper() == "C":
            # extracted capacitances set no DC level
            cap.update(t.lower() for t in toks[1:3])
        elif toks:
            other.update(t.lower() for t in toks[1:3])
    return gate, other, cap


def undriven_nets(sc: Subckt) -> list[str]:
    """Internal nets that only MOS gates (and capacitors) touch: nothing sets their level."""
    pins = {p.lower() for p in sc.pins}
    gate, other, _ = _net_roles(sc)
    return sorted(n for n in gate - other - pins if n != "0")


def cap_only_nets(sc: Subckt) -> list[str]:
    """Internal nets that only extracted capacitors touch (metal without a device, such as a
    pass-through track): no DC path at all, so the operating point is singular without a tie."""
    pins = {p.lower() for p in sc.pins}
    gate, other, cap = _net_roles(sc)
    return sorted(n for n in cap - gate - other - pins if n != "0")


def with_sub_pin(sc: Subckt, float_to: str | None = None, float_r: float = 1e9) -> Subckt:
    """Copy of sc with the substrate (node 0 in the converted body) as an extra pin SUBX, and, if
    float_to is a pin name, every undriven net tied to it through float_r."""
    body = [" ".join(SUBPIN if t == "0" else t for t in line.split()) for line in sc.body]
    # a capacitor-only net carries no DC current whatever it is tied to: the tie only makes the
    # matrix regular (unlike rshunt, which would draw current from every node at VDD)
    body += [f"RCAPONLY_{n} {n} {SUBPIN} {float_r:g}" for n in cap_only_nets(sc)]
    if float_to:
        body += [f"RFLOAT_{n} {n} {float_to} {float_r:g}" for n in undriven_nets(sc)]
    return Subckt(sc.name, sc.pins + [SUBPIN], body)


def cur(data: dict, src: str) -> list[float]:
    """Branch current of a voltage source as ngspice's raw file names it (into its + terminal)."""
    for k in (f"i({src.lower()})", f"{src.lower()}#branch"):
        if k in data:
            return data[k]
    raise SimError(f"no current of source {src} in the simulator output")


def dev_key(d) -> str:
    return d[3] + " " + " ".join(sorted(p.lower() for p in d[4]))


# --------------------------------------------------------------------------------------------
# single-device leakage and the level tolerances
# --------------------------------------------------------------------------------------------
def char_circuit(sup, corner, keys: dict[str, tuple], probe_p: list[str], probe_n: list[str],
                 lk: dict) -> str:
    """Every distinct device alone with VDD across it (sources VL<k>), plus the block's load and
    tail devices with their gates offset by v(vx) from VDD / VSS (sources VLP<k>, VLN<k>); one DC
    sweep of vx, whose first point (vx = 0) is the plain off-state."""
    vdd = sup["vdd"]
    b = [header(sup, corner, "single-device leakage"), f"VX vx 0 0", f"BGP gp 0 V = {vdd} - v(vx)"]
    for k, (kind, model, par) in enumerate(keys.values()):
        p = " ".join(par)
        if kind == "mos" and MOS[model] == "n":
            b.append(f"XD{k} l{k} 0 0 0 {model} {p}")
        elif kind == "mos":
            b.append(f"XD{k} 0 l{k} l{k} l{k} {model} {p}")
        elif kind == "hbt":
            # collector at VDD over the substrate; base and emitter vce_max below it (the HBT
            # rating, which the sleep circuits' SOA check holds every HBT of the cells to)
            b.append(f"XD{k} l{k} lb{k} lb{k} 0 {model} {p}")
            b.append(f"VLB{k} lb{k} 0 {vdd - sup['checks']['vce_max']:g}")
        else:
            b.append(f"XD{k} l{k} l{k} 0 {model} {p}")
        b.append(f"VL{k} l{k} 0 {vdd}")
    for k, key in enumerate(probe_p):
        _, model, par = keys[key]
        b += [f"XP{k} 0 gp lp{k} lp{k} {model} {' '.join(par)}", f"VLP{k} lp{k} 0 {vdd}"]
    for k, key in enumerate(probe_n):
        _, model, par = keys[key]
        b += [f"XN{k} ln{k} vx 0 0 {model} {' '.join(par)}", f"VLN{k} ln{k} 0 {vdd}"]
    b.append(".end\n")
    return "\n".join(b)


def level_tol(x: list[float], i: list[float], rise: float) -> float:
    """Smallest gate offset x at which |i| reaches rise x |i(0)|."""
    i0 = abs(i[0])
    for k in range(1, len(x)):
        if abs(i[k]) >= rise * i0:
            a, b = abs(i[k - 1]), abs(i[k])
            return x[k - 1] + (rise * i0 - a) * (x[k] - x[k - 1]) / (b - a) if b > a else x[k]
    return x[-1]


# --------------------------------------------------------------------------------------------
# leak: sleep currents and the sleep-leakage check
# --------------------------------------------------------------------------------------------
def logic_cells() -> list[str]:
    out = []
    for p in sorted((REPO / "cells").glob("*/cell.yaml")):
        d = load_yaml(p)
        if d.get("kind") == "logic" and d.get("function"):
            out.append(p.parent.name)
    return out


def cell_netlist(name: str, netlist_dir: str | None) -> Path:
    """A cell's netlist: DIR/CELL.spice (the extracted ones, build/pex) or DIR/CELL/CELL.cdl;
    the hand-written CDL when no directory is given."""
    if not netlist_dir:
        return REPO / "cells" / name / f"{name}.cdl"
    for p in (Path(netlist_dir) / f"{name}.spice", Path(netlist_dir) / name / f"{name}.cdl"):
        if p.exists():
            return p
    raise NetlistError(f"{netlist_dir}: no netlist of {name} ({name}.spice or {name}/{name}.cdl)")


def load_cell(name: str, netlist: Path):
    desc = cell_desc(name)
    if not desc:
        raise NetlistError(f"{name}: no cells/{name}/cell.yaml")
    if desc.get("kind") == "sequential":
        # only the pin lists matter here: every input on the one input source, outputs open
        kind = (desc.get("sequential") or {}).get("type")
        spec = SimpleNamespace(inputs=SEQ_TYPES[kind], outputs=OUT_PINS)
        subs = read_netlist(netlist)
        return get_subckt(subs, name, spec.inputs + spec.outputs + BIAS_PINS, netlist), spec
    if desc.get("kind") == "tie":
        # no input; the pins its cell.yaml lists (VBP; VBN for the low one) follow the driver's tracks
        spec = SimpleNamespace(inputs=[], outputs=["Y"])
        return get_subckt(read_netlist(netlist), name, list(desc["pins"]), netlist), spec
    spec = logic_spec(desc)
    subs = read_netlist(netlist)
    sc = get_subckt(subs, name, spec.inputs + spec.outputs + BIAS_PINS, netlist)
    return sc, logic_spec(desc, sc)


def load_bias(path: Path) -> Subckt:
    subs = read_netlist(path)
    name = path.stem if path.stem.lower() in subs else next(iter(subs))
    return get_subckt(subs, name, BIAS_PINS, path)


def load_driver(path: Path) -> Subckt:
    subs = read_netlist(path)
    if len(subs) != 1:
        raise NetlistError(f"{path}: expected one driver subckt")
    return get_subckt(subs, next(iter(subs)), DRIVER_PINS, path)


def bias_circuit(sup, corner, bias) -> str:
    """The bias cell alone (afcml.sim's header and operating-point hints)."""
    return "\n".join(bias_alone(bias, {}, sup, corner)[0] + [".end\n"])


def sleep_circuit(sup, corner, bias, drv, cells, resolve: str | None, lk) -> str:
    """Bias (its operating point, as ideal sources) -> driver (asleep) -> one copy of every cell;
    resolve: undriven nets of the driver to 'VSS' or 'VDD' (or None when there are none).
    With the bias cell itself in this circuit the operating point failed without afcml.sim's
    rshunt and gmin 1e-11, which draw currents of the size measured here."""
    vdd, dv = sup["vdd"], sup["dv"]
    d2 = with_sub_pin(drv, resolve, lk["float_r"])
    b = [header(sup, corner, f"sleep currents, undriven nets to {resolve}"), subckt_text(d2, {})]
    # the bias outputs: ideal sources, set (alter) to the bias cell's own operating point
    b += [f"VBPS vbpi 0 {vdd - 1.9:.3f}", "VBNS vbni 0 1.4", f"VREFS vref 0 {vdd - dv / 2:.4f}"]
    dconn = {"SLEEP": "slp", "SLEEPD": "slp", "VBP_I": "vbpi", "VBN_I": "vbni", "VBP": "vbp",
             "VBN": "vbn", "VDD": "vdds", "VSS": "vsss", SUBPIN: "vsss"}
    dconn = full_conn(d2, dconn, "driver")
    b += [f"VSLP slp 0 {vdd}", f"VDDS vdds 0 {vdd}", "VSSS vsss 0 0", instance("XDRV", d2, dconn),
          f"VIN vin 0 {vdd - dv}"]
    for k, (name, sc, spec) in enumerate(cells):
        c2 = with_sub_pin(sc)
        b.append(subckt_text(c2, {}))
        cn = {"VBP": "vbp", "VBN": "vbn", "VREF": "vref", "VDD": f"vdc{k}", "VSS": f"vsc{k}",
              SUBPIN: f"vsc{k}", **{i: "vin" for i in spec.inputs},
              **{o: f"o{k}_{o.lower()}" for o in spec.outputs}}
        b += [f"VDC{k} vdc{k} 0 {vdd}", f"VSC{k} vsc{k} 0 0", instance(f"XC{k}", c2, full_conn(c2, cn, name))]
    # the expected sleep levels as a starting point (a hint, not a constraint): with an undriven
    # sleep-PMOS gate VBP rests on leakage alone and the slow-corner operating point needs it
    b.append(f".nodeset v(vbp)={vdd} v(vbn)=0")
    b.append(".end\n")
    return "\n".join(b)


def run_leak(args) -> dict:
    sup = load_supply(Path(args.supply))
    lk = load_yaml(Path(args.sleep_yaml))["leak"]
    vdd, dv = sup["vdd"], sup["dv"]
    corners = args.corners.split(",")
    for c in corners:
        if c not in sup["corners"]:
            raise NetlistError(f"unknown corner {c}")
    names = logic_cells() if args.cells == "all" else args.cells.split(",")
    cells = []
    for n in names:
        sc, spec = load_cell(n, cell_netlist(n, args.netlist_dir))
        cells.append((n, sc, spec))
    bias = load_bias(Path(args.bias))
    drv = load_driver(Path(args.driver))
    floating = undriven_nets(drv)
    resolves = ["VSS", "VDD"] if floating else [None]

    # distinct devices, and the cells' load / tail devices (gates on VBP / VBN) for the tolerances
    keys: dict[str, tuple] = {}
    owned: dict[str, list[str]] = {}
    probe_p, probe_n = [], []
    for owner, sc in [(drv.name, drv)] + [(n, sc) for n, sc, _ in cells]:
        owned[owner] = []
        for d in devices(sc):
            k = dev_key(d)
            keys.setdefault(k, (d[0], d[3], d[4]))
            owned[owner].append(k)
            if owner != drv.name and d[0] == "mos":
                g = d[2][1].upper()
                if g == "VBP" and MOS[d[3]] == "p" and k not in probe_p:
                    probe_p.append(k)
                if g == "VBN" and MOS[d[3]] == "n" and k not in probe_n:
                    probe_n.append(k)
    keylist = list(keys)

    extra, ctl = {}, [".control", "set filetype=ascii"]
    sweep = f"dc VX 0 {lk['level_sweep_max']} {lk['level_sweep_step']}"
    for c in corners:
        extra[f"char_{c}.cir"] = char_circuit(sup, c, keys, probe_p, probe_n, lk)
        extra[f"bias_{c}.cir"] = bias_circuit(sup, c, bias)
        ctl += [f"echo {MARK} char_{c}", f"source char_{c}.cir", sweep, f"write char_{c}.raw all",
                f"source bias_{c}.cir", "op", f"write bias_{c}.raw all", *BIAS_FROM_OP]
        for r in resolves:
            tag = f"{c}_{(r or 'none').lower()}"
            extra[f"sleep_{tag}.cir"] = sleep_circuit(sup, c, bias, drv, cells, r, lk)
            ctl += [f"echo {MARK} sleep_{tag}", f"source sleep_{tag}.cir", *BIAS_SET, "op", f"write sleep_{tag}_lo.raw all",
                    f"alter VIN dc = {vdd}", "op", f"write sleep_{tag}_hi.raw all"]
        # the same circuit awake (SLEEP = SLEEPD = 0): each cell's active supply and tail currents
        # (only the tail resistors reach a cell's VSS: its VSS current is its I_S), for afcml.power
        ctl += [f"echo {MARK} awake_{c}", "alter VSLP dc = 0", f"alter VIN dc = {vdd - dv}", "op",
                f"write awake_{c}_lo.raw all", f"alter VIN dc = {vdd}", "op", f"write awake_{c}_hi.raw all"]
    ctl += [".endc"]
    deck = "* afcml.sleepsim leak: the circuits are sourced in turn\nV0 n0 0 0\nR0 n0 0 1\n" + \
        "\n".join(ctl) + "\n.end\n"
    work = Path(args.work) if args.work else Path(args.out).with_suffix("")
    log, dt = run_ngspice(deck, work, extra=extra)

    res = {"run": "leak", "driver": drv.name, "driver_netlist": str(args.driver), "bias": str(args.bias),
           "cell_netlists": {n: str(cell_netlist(n, args.netlist_dir)) for n in names},
           "corners": {}, "undriven_nets": floating, "margin": lk["margin"],
           "level_rise": lk["level_rise"], "ngspice_seconds": round(dt, 2), "work_dir": str(work)}
    fails = []
    if floating:
        fails.append(f"driver {drv.name}: undriven net(s) {', '.join(floating)} (only MOS gates): "
                     f"its sleep state rests on leakage")
    for c in corners:
        ch = raw(work, f"char_{c}.raw")
        x = ch["v-sweep"] if "v-sweep" in ch else ch["vx"]
        ioff = {k: abs(cur(ch, f"vl{j}")[0]) for j, k in enumerate(keylist)}
        tol_p = min((level_tol(x, cur(ch, f"vlp{j}"), lk["level_rise"]) for j in range(len(probe_p))),
                    default=0.0)
        tol_n = min((level_tol(x, cur(ch, f"vln{j}"), lk["level_rise"]) for j in range(len(probe_n))),
                    default=0.0)
        cres = {"devices": {k: r6(v) for k, v in ioff.items()},
                "vbp_tol_mV": r6(tol_p * 1e3), "vbn_tol_mV": r6(tol_n * 1e3), "resolutions": {}}

        def bound(owner):
            return lk["margin"] * sum(ioff[k] for k in owned[owner])
        for r in resolves:
            tag = f"{c}_{(r or 'none').lower()}"
            rr = {"driver": {}, "cells": {}}
            states = {s: raw(work, f"sleep_{tag}_{s}.raw") for s in ("lo", "hi")}
            vbp = [st["vbp"][0] for st in states.values()]
            vbn = [st["vbn"][0] for st in states.values()]
            rr["vbp"], rr["vbn"] = r6(min(vbp)), r6(max(vbn))
            where = f"{c}" + (f", undriven nets to {r}" if r else "")
            if vdd - min(vbp) > tol_p:
                fails.append(f"{where}: block VBP {min(vbp):.4f} V, more than {tol_p * 1e3:.1f} mV below "
                             f"VDD (the loads are not off)")
            if max(vbn) > tol_n:
                fails.append(f"{where}: block VBN {max(vbn) * 1e3:.1f} mV, more than {tol_n * 1e3:.1f} mV "
                             f"above VSS (the tails are not off)")
            idrv = max(max(-cur(st, f"vdds")[0], cur(st, f"vsss")[0]) for st in states.values())
            bd = bound(drv.name)
            rr["driver"] = {"i_sleep_nA": r6(idrv * 1e9), "bound_nA": r6(bd * 1e9),
                            "i_vdd_nA": {s: r6(-cur(st, f"vdds")[0] * 1e9) for s, st in states.items()},
                            "pass": idrv <= bd}
            if idrv > bd:
                fails.append(f"{where}: driver {drv.name} sleep current {idrv * 1e9:.3g} nA > bound "
                             f"{bd * 1e9:.3g} nA")
            for k, (n, sc, spec) in enumerate(cells):
                ivdd = {s: -cur(st, f"vdc{k}")[0] for s, st in states.items()}
                ivss = {s: cur(st, f"vsc{k}")[0] for s, st in states.items()}
                i = max(max(ivdd.values()), max(ivss.values()))
                bd = bound(n)
                rr["cells"][n] = {"i_sleep_nA": r6(i * 1e9), "bound_nA": r6(bd * 1e9),
                                  "i_vdd_nA": {s: r6(v * 1e9) for s, v in ivdd.items()},
                                  "i_vss_nA": {s: r6(v * 1e9) for s, v in ivss.items()},
                                  "pass": i <= bd}
                if i > bd:
                    fails.append(f"{where}: {n} sleep current {i * 1e9:.3g} nA > bound {bd * 1e9:.3g} nA")
            cres["resolutions"][r or "none"] = rr
        cres["awake"] = awake_currents(work, c, cells)
        res["corners"][c] = cres
    soa = soa_by_circuit(log)
    res["soa_warnings"] = {k: v[:10] for k, v in soa.items()}
    for k, v in soa.items():
        if k.startswith("sleep_"):
            fails.append(f"{k}: {len(v)} ngspice SOA warning(s) in sleep (first: {v[0]})")
    res["failures"] = fails
    res["pass"] = not fails
    return res


def awake_currents(work: Path, corner: str, cells) -> dict:
    """Per cell, awake: the current into VDD and out of VSS (mean of the two input levels)."""
    st = [raw(work, f"awake_{corner}_{s}.raw") for s in ("lo", "hi")]
    out = {}
    for k, (n, _, _) in enumerate(cells):
        ivdd = sum(-cur(d, f"vdc{k}")[0] for d in st) / len(st)
        ivss = sum(cur(d, f"vsc{k}")[0] for d in st) / len(st)
        out[n] = {"i_vdd_uA": r6(ivdd * 1e6), "i_vss_uA": r6(ivss * 1e6),
                  "vss_devices": sorted({d[3] for d in devices(cells[k][1]) if "VSS" in (x.upper() for x in d[2])})}
    return out


# --------------------------------------------------------------------------------------------
# wake: a block behind the driver and the package
# --------------------------------------------------------------------------------------------
def _pwl(edges: list[tuple[float, float]], t_edge: float, t_stop: float) -> str:
    """edges: (t, level) with the first one at t = 0."""
    pts = [(0.0, edges[0][1])]
    cur = edges[0][1]
    for t, v in edges[1:]:
        pts += [(t, cur), (t + t_edge, v)]
        cur = v
    pts.append((t_stop, cur))
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def bias_nodeset_lines(bias: Subckt, inc: str) -> list[str]:
    """Control lines that write the bias cell's operating point (bias_circuit, just solved) as
    .nodeset lines for the wake-up circuits (outputs renamed to their nets there)."""
    pins = {p.lower() for p in bias.pins}
    nets = set()
    for line in bias.body:
        d = parse_dev(line)
        nets.update(n.lower() for n in (d[2] if d else line.split()[1:3]))
    inner = sorted(n for n in nets if n not in pins and n != "0")
    out, first = [], True
    for k, (src, dst) in enumerate([("vbp", "vbpi"), ("vbn", "vbni"), ("vref", "vref")] +
                                   [(f"xbias.{n}", f"xbias.{n}") for n in inner]):
        out += [f"let ns{k} = v({src})", f'echo ".nodeset v({dst})=$&ns{k}" {">" if first else ">>"} {inc}']
        first = False
    return out


def wake_circuit(sup, pkg, wk, corner, bias, drv, blk, spec, staged: bool) -> str:
    vdd = sup["vdd"]
    n = wk["n"]
    b2, d2, c2 = with_sub_pin(bias), with_sub_pin(drv), with_sub_pin(blk)
    # afcml.sim's header (rshunt, gmin 1e-11): the live bias cell needs them, and the currents
    # measured here are mA
    # gear integration: with trapezoidal the abrupt sleep entry stopped on "timestep too small";
    # rshunt 1e12 (the later option wins): with afcml.sim's 1e10 the operating point of a
    # sleeping afcml_bufd_1 block failed at typ (its asleep nodes rest on ~pA leakage)
    b = [sim_header(sup, corner) + f".option method=gear rshunt=1e12\n* wake-up, {'staged' if staged else 'abrupt'}",
         subckt_text(b2, {}), subckt_text(d2, {}), subckt_text(c2, {})]
    pv, ps = pkg["vdd_pin"], pkg["vss_pin"]
    # package: board VDD -> r -> l -> chip vddc; chip vssc -> l -> r -> board 0; c at each pad
    b += [f"VBRD vbrd 0 {vdd}", f"RPV vbrd pv1 {pv['r']}", f"LPV pv1 vddc {pv['l']}",
          f"CPV vddc 0 {pv['c']}",
          f"LPS vssc ps1 {ps['l']}", f"RPS ps1 0 {ps['r']}", f"CPS vssc 0 {ps['c']}"]
    bconn = {"VBP": "vbpi", "VBN": "vbni", "VREF": "vref", "VDD": "vddc", "VSS": "vssc",
             SUBPIN: "vssc"}
    bconn = full_conn(b2, bconn, "bias")
    b.append(instance("XBIAS", b2, bconn))
    # operating-point hints: the bias cell's own operating point, solved alone just before in the
    # same run and written to this file (afcml.sim's fixed hints did not converge for every block)
    b.append(f".include bias_ns_{corner}.inc")
    te, t1, t2, ts = wk["t_edge"], wk["t_wake"], wk["t_sleep"], wk["t_stop"]
    # abrupt: SLEEPD = SLEEP. staged: SLEEPD = SLEEP delayed by stage_delay (both edges), so the
    # driver steps through its intermediate state each way. The controls come from on-chip CMOS
    # on the same ground: sources to the chip VSS (their gate-charge currents close on chip).
    dly = wk["stage_delay"] if staged else 0.0
    b.append(f"VSL slp vssc {_pwl([(0, vdd), (t1, 0.0), (t2, vdd)], te, ts)}")
    b.append(f"VSLD slpd vssc {_pwl([(0, vdd), (t1 + dly, 0.0), (t2 + dly, vdd)], te, ts)}")
    dconn = {"SLEEP": "slp", "SLEEPD": "slpd", "VBP_I": "vbpi", "VBN_I": "vbni", "VBP": "vbp",
             "VBN": "vbn", "VDD": "vddc", "VSS": "vssc", SUBPIN: "vssc"}
    b.append(instance("XDRV", d2, full_conn(d2, dconn, "driver")))
    # the block on its own branch of the chip supply (a 0 V sense source)
    b.append("VSENSE vddc vddk 0")
    x0 = spec.inputs[0]
    prev = "vddc"          # first input high (at the chip VDD)
    for k in range(n):
        cn = {"VBP": "vbp", "VBN": "vbn", "VREF": "vref", "VDD": "vddk", "VSS": "vssc",
              SUBPIN: "vssc", x0: prev, **{o: f"b{k}_{o.lower()}" for o in spec.outputs}}
        b.append(instance(f"XB{k}", c2, full_conn(c2, cn, "block")))
        prev = f"b{k}_y"
    # the block starts asleep: its bias lines at their sleep levels (hints for the operating point)
    b.append(f".nodeset v(vbp)={vdd} v(vbn)=0")
    b.append(".end\n")
    return "\n".join(b)


def settle_time(t, v, target, tol, t0, t1):
    """Last time in (t0, t1) at which |v - target| > tol, minus t0 (0 if never)."""
    last = None
    for tt, x in zip(t, v):
        if t0 < tt <= t1 and abs(x - target) > tol:
            last = tt
    return 0.0 if last is None else last - t0


def mean_over(t, v, t0, t1):
    xs = [x for tt, x in zip(t, v) if t0 <= tt <= t1]
    return sum(xs) / len(xs)


def run_wake(args) -> dict:
    sup = load_supply(Path(args.supply))
    wk = load_yaml(Path(args.sleep_yaml))["wake"]
    pkg = load_yaml(Path(args.package))
    if args.block:
        wk["block"] = args.block
    if args.n:
        wk["n"] = args.n
    vdd, dv = sup["vdd"], sup["dv"]
    chk = sup["checks"]
    corners = args.corners.split(",")
    blk, spec = load_cell(wk["block"], cell_netlist(wk["block"], args.netlist_dir))
    if spec.outputs[:1] != ["Y"] or len(spec.inputs) != 1:
        raise NetlistError(f"{wk['block']}: the wake-up chain wants a buffer (one input, output Y)")
    drvpath = Path(args.driver) if args.driver else REPO / "cells" / wk["driver"] / f"{wk['driver']}.cdl"
    drv = load_driver(drvpath)
    bias = load_bias(Path(args.bias))
    extra, ctl = {}, [".control", "set filetype=ascii"]
    vecs = "v(vddc) v(vssc) i(vsense) i(vbrd) v(slp) v(slpd) v(vbp) v(vbn) v(vbpi) v(vbni) v(vref) " + \
        f"v(b{wk['n'] - 1}_y) v(b{wk['n'] - 1}_yb) v(b0_y) v(b0_yb)"
    for c in corners:
        extra[f"bias_{c}.cir"] = bias_circuit(sup, c, bias)
        ctl += [f"source bias_{c}.cir", "op"] + bias_nodeset_lines(bias, f"bias_ns_{c}.inc")
        # staged first: ngspice stops printing SOA warnings after maxwarns, and the abrupt mode
        # (the reference, overstressed) must not hide the staged mode's
        for mode in ("staged", "abrupt"):
            extra[f"wake_{c}_{mode}.cir"] = wake_circuit(sup, pkg, wk, c, bias, drv, blk, spec,
                                                         mode == "staged")
            ctl += [f"echo {MARK} wake_{c}_{mode}", f"source wake_{c}_{mode}.cir",
                    f"tran {wk['tmax'] / 10:g} {wk['t_stop']:g} 0 {wk['tmax']:g}",
                    f"write wake_{c}_{mode}.raw {vecs}"]
    ctl.append(".endc")
    deck = "* afcml.sleepsim wake: the circuits are sourced in turn\nV0 n0 0 0\nR0 n0 0 1\n" + \
        "\n".join(ctl) + "\n.end\n"
    work = Path(args.work) if args.work else Path(args.out).with_suffix("")
    log, dt = run_ngspice(deck, work, extra=extra)
    res = {"run": "wake", "block": wk["block"], "n": wk["n"], "driver": drv.name, "bias": str(args.bias),
           "block_netlist": str(cell_netlist(wk["block"], args.netlist_dir)),
           "driver_netlist": str(drvpath), "package": pkg, "schedule": wk,
           "ngspice_seconds": round(dt, 2), "work_dir": str(work), "corners": {}}
    fails = []
    t1, t2, ts = wk["t_wake"], wk["t_sleep"], wk["t_stop"]
    i_cell = float(sup["cells"][wk["block"]]["i_tail"])
    for c in corners:
        res["corners"][c] = {}
        for mode in ("abrupt", "staged"):
            tr = raw(work, f"wake_{c}_{mode}.raw")
            t = tr["time"]
            vd, vs = tr["vddc"], tr["vssc"]
            ib = tr["i(vsense)"]                    # vddc -> block: positive
            itot = [-x for x in tr["i(vbrd)"]]
            pre_w = (t1 - 10e-9, t1 - 0.5e-9)
            pre_s = (t2 - 20e-9, t2 - 0.5e-9)
            i_act = mean_over(t, ib, *pre_s)
            i_asleep = mean_over(t, ib, *pre_w)
            rec = {"i_block_active_mA": r6(i_act * 1e3), "i_block_asleep_uA": r6(i_asleep * 1e6),
                   "i_chip_active_mA": r6(mean_over(t, itot, *pre_s) * 1e3)}
            for ev, te, pre, tend in (("wake", t1, pre_w, t2), ("sleep", t2, pre_s, ts)):
                v0d, v0s = mean_over(t, vd, *pre), mean_over(t, vs, *pre)
                wd = [(tt, x - v0d) for tt, x in zip(t, vd) if te <= tt <= tend]
                ws = [(tt, x - v0s) for tt, x in zip(t, vs) if te <= tt <= tend]
                bd = max(wd, key=lambda p: abs(p[1]))
                bs = max(ws, key=lambda p: abs(p[1]))
                didt = max((abs(ib[j] - ib[j - 1]) / (t[j] - t[j - 1]) for j in range(1, len(t))
                            if te <= t[j] <= tend and t[j] > t[j - 1]), default=0.0)
                vr0 = mean_over(t, tr["vref"], *pre)
                vref_dev = max((abs(x - vr0) for tt, x in zip(t, tr["vref"]) if te <= tt <= tend), default=0.0)
                rec[ev] = {"vdd_bounce_mV": r6(bd[1] * 1e3), "vdd_bounce_at_ns": r6((bd[0] - te) * 1e9),
                           "vref_dev_max_mV": r6(vref_dev * 1e3),
                           "vss_bounce_mV": r6(bs[1] * 1e3), "vss_bounce_at_ns": r6((bs[0] - te) * 1e9),
                           "didt_max_mA_per_ns": r6(didt * 1e3 * 1e-9)}
            tw_i = settle_time(t, ib, i_act, wk["settle_frac"] * i_act, t1, t2)
            fin = {k: mean_over(t, tr[k], *pre_s) for k in ("vbp", "vbn")}
            tw_b = max(settle_time(t, tr[k], fin[k], wk["bias_settle_v"], t1, t2) for k in ("vbp", "vbn"))
            rec["wake"]["t_wake_ns"] = r6(max(tw_i, tw_b) * 1e9)
            rec["wake"]["t_current_ns"] = r6(tw_i * 1e9)
            rec["wake"]["t_bias_ns"] = r6(tw_b * 1e9)
            # sleep entry: block current below off_frac of active, for good
            last = None
            for tt, x in zip(t, ib):
                if t2 < tt and abs(x) > wk["off_frac"] * i_act:
                    last = tt
            rec["sleep"]["t_off_ns"] = r6(None if last is None else (last - t2) * 1e9)
            rec["final_active"] = {k: r6(mean_over(t, tr[k], *pre_s)) for k in
                                   ("vbp", "vbn", "vbpi", "vbni", "vref", f"b{wk['n'] - 1}_y",
                                    f"b{wk['n'] - 1}_yb", "vddc", "vssc")}
            # checks: the block works after waking, the driver passes the bias, it falls asleep
            tol = chk["swing_tol"] * dv
            ylast, yblast = rec["final_active"][f"b{wk['n'] - 1}_y"], rec["final_active"][f"b{wk['n'] - 1}_yb"]
            vdc = rec["final_active"]["vddc"]
            where = f"{c} {mode}"
            why = []
            if abs(ylast - vdc) > tol or abs(vdc - dv - yblast) > tol:
                why.append(f"chain end Y {ylast:.4f} / YB {yblast:.4f} V, expected VDD / VDD-dV "
                           f"+- {tol * 1e3:.0f} mV")
            if abs(rec["final_active"]["vref"] - sup["vref"]) > tol:
                why.append(f"bias VREF {rec['final_active']['vref']:.4f} V, expected {sup['vref']} V")
            if abs(i_act / (wk["n"] * i_cell) - 1) > chk["i_tail_tol"]:
                why.append(f"block current {i_act * 1e3:.2f} mA, stated {wk['n'] * i_cell * 1e3:.2f} mA")
            for a, bname in (("vbp", "vbpi"), ("vbn", "vbni")):
                if abs(rec["final_active"][a] - rec["final_active"][bname]) > wk["bias_settle_v"]:
                    why.append(f"block {a.upper()} {rec['final_active'][a]:.4f} V vs bias "
                               f"{rec['final_active'][bname]:.4f} V")
            if tw_i >= t2 - t1 - 20e-9:
                why.append("block current not settled before the sleep edge")
            rec["awake"] = not why
            rec["not_awake_because"] = why
            rec["asleep_at_end"] = last is not None and last <= ts - 20e-9
            # the staged mode is the one the driver is for: it must wake and fall asleep; the
            # abrupt mode is the reference (recorded, not required to work)
            if mode == "staged":
                fails += [f"{where}: not awake: {w}" for w in why]
                if not rec["asleep_at_end"]:
                    fails.append(f"{where}: the block is not asleep by the end ({ts * 1e9:.0f} ns)")
            res["corners"][c][mode] = rec
        a, s = res["corners"][c]["abrupt"], res["corners"][c]["staged"]
        res["corners"][c]["staging"] = {
            ev: {k: r6(abs(s[ev][k]) / abs(a[ev][k])) if a[ev][k] else None
                 for k in ("vdd_bounce_mV", "vss_bounce_mV", "didt_max_mA_per_ns")} for ev in ("wake", "sleep")}
        for ev in ("wake", "sleep"):
            for k in ("vdd_bounce_mV", "vss_bounce_mV"):
                if abs(s[ev][k]) >= abs(a[ev][k]):
                    fails.append(f"{c}: staged {ev} {k} {s[ev][k]:.3g} mV exceeds abrupt {a[ev][k]:.3g} mV")
    fails += wake_soa(log, res, corners)
    res["failures"] = fails
    res["pass"] = not fails
    return res


def wake_soa(log: str, res: dict, corners: list[str]) -> list[str]:
    """ngspice's SOA warnings per wake circuit into res (count, worst Vce); the failures: the
    staged mode is the driver's use, no HBT above vce_max there; the abrupt mode is the reference
    (recorded and reported: a reason it is not a way to wake the block)."""
    soa = soa_by_circuit(log)
    res["soa_warnings"] = {k: v[:10] for k, v in soa.items()}
    for c in corners:
        for mode in ("staged", "abrupt"):
            v = soa.get(f"wake_{c}_{mode}", [])
            res["corners"][c][mode]["soa"] = {"warnings": len(v),
                                              "vce_max_warned": max((vce_of(x) for x in v), default=None)}
    return [f"{k}: {len(v)} ngspice SOA warning(s) (first: {v[0]})" for k, v in soa.items()
            if not k.endswith("_abrupt")]


def vce_of(line: str) -> float:
    m = re.search(r"\|Vce\|=([-+0-9.eE]+)", line)
    return float(m.group(1)) if m else float("nan")


# --------------------------------------------------------------------------------------------
def level(paths: list[str]) -> str:
    """How the netlists of a run were made, from their names (build/pex/*.spice are extracted)."""
    kinds = {"extracted (klayout-pex CC)" if p.endswith(".spice") else "schematic (hand-written CDL)"
             for p in paths}
    return " and ".join(sorted(kinds))


def markdown(leak: dict | None, wakes: list[dict], drivers: list[dict] = ()) -> str:
    """A summary table of leak and wake results (JSON files of this module); drivers: leak runs
    of the other sleep drivers (their own rows)."""
    out = ["# Sleep: sleep currents and wake-up (afcml.sleepsim)", ""]
    if leak:
        out += [f"Netlists: cells and driver {level(list(leak.get('cell_netlists', {}).values()) + [leak['driver_netlist']])}, "
                f"bias cell {level([leak['bias']])} (its operating point as ideal sources).", ""]
        cs = list(leak["corners"])
        out += [f"Sleep current per cell (bias -> {leak['driver']} asleep -> cell; the larger of the "
                f"VDD and VSS currents over the input levels VDD-dV and VDD) and its bound "
                f"({leak['margin']} x the sum of the cell's single-device leakages at the corner)." +
                "".join(f" {d['driver']}: its own run, {', '.join(d.get('cell_netlists', {})) or 'its block'} behind it."
                        for d in drivers), "",
                "| cell | " + " | ".join(f"{c} I (nA) | {c} bound (nA)" for c in cs) + " |",
                "|---|" + "---|---|" * len(cs)]
        res = {c: main_resolution(leak, c) for c in cs}
        rows = [(leak["driver"], {c: res[c]["driver"] for c in cs})] + \
               [(d["driver"], {c: main_resolution(d, c)["driver"] for c in cs}) for d in drivers] + \
               [(n, {c: res[c]["cells"][n] for c in cs}) for n in res[cs[0]]["cells"]]
        for n, r in rows:
            out.append(f"| {n} | " + " | ".join(f"{r[c]['i_sleep_nA']:.3g} | {r[c]['bound_nA']:.3g}" for c in cs) + " |")
        out += ["", "Level tolerances (block VBP below VDD, VBN above VSS): " +
                ", ".join(f"{c} {leak['corners'][c]['vbp_tol_mV']:.1f} / {leak['corners'][c]['vbn_tol_mV']:.1f} mV"
                          for c in cs), ""]
    for w in wakes:
        out += [f"Wake-up: {w['n']} x {w['block']} behind {w['driver']}, package L {w['package']['vdd_pin']['l']:g} H, "
                f"R {w['package']['vdd_pin']['r']:g} ohm, C {w['package']['vdd_pin']['c']:g} F per pin; "
                f"staged: SLEEPD = SLEEP delayed {w['schedule']['stage_delay'] * 1e9:g} ns. "
                f"Netlists: block and driver {level([w.get('block_netlist', '.cdl'), w['driver_netlist']])}, "
                f"bias cell {level([w.get('bias', '.cdl')])}.", "",
                "| corner | mode | awake | I active (mA) | wake VDD / VSS bounce (mV) | wake di/dt (mA/ns) | "
                "t wake (ns) | VREF dev wake (mV) | sleep VDD / VSS bounce (mV) | sleep di/dt (mA/ns) | "
                "t off (ns) | VREF dev sleep (mV) | HBT Vce > vce_max (ngspice warnings, worst Vce) |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for c, v in w["corners"].items():
            for m in ("abrupt", "staged"):
                x = v[m]
                wk_, sl = x["wake"], x["sleep"]
                out.append(f"| {c} | {m} | {'yes' if x['awake'] else 'no'} | {x['i_block_active_mA']:.3g} | "
                           f"{wk_['vdd_bounce_mV']:.2f} / {wk_['vss_bounce_mV']:.2f} | {wk_['didt_max_mA_per_ns']:.2f} | "
                           f"{wk_['t_wake_ns']:.0f} | {wk_['vref_dev_max_mV']:.0f} | "
                           f"{sl['vdd_bounce_mV']:.2f} / {sl['vss_bounce_mV']:.2f} | {sl['didt_max_mA_per_ns']:.2f} | "
                           f"{sl['t_off_ns']:.0f} | {sl['vref_dev_max_mV']:.0f} | {soa_cell(x.get('soa'))} |")
        out.append("")
        if any(not v["abrupt"]["awake"] for v in w["corners"].values()):
            out += ["Abrupt (SLEEPD tied to SLEEP) did not wake this block: the tails come up into loads "
                    "that are still off, the HBTs saturate, their base current pulls VREF down (the VREF "
                    "deviation above) and the bias cell stays in its second stable state.", ""]
        if any(v["abrupt"].get("soa", {}).get("warnings") for v in w["corners"].values()):
            out += ["Abrupt wake also drives HBTs of the block above the kit's Vce limit (the last column; "
                    "ngspice prints at most maxwarns = 400 such lines per run, the staged mode runs "
                    "first). Staged is the only way to wake a block; a staged-mode warning fails the run.", ""]
    return "\n".join(out) + "\n"


def main_resolution(leak: dict, corner: str) -> dict:
    """A leak run's result at a corner: undriven nets unresolved if there were none, else the first."""
    r = leak["corners"][corner]["resolutions"]
    return r.get("none") or next(iter(r.values()))


def soa_cell(soa: dict | None) -> str:
    if soa is None:
        return "not recorded"
    if not soa["warnings"]:
        return "none"
    return f"{soa['warnings']} ({soa['vce_max_warned']:.3f} V)"


def merge_runs(parts: list[dict], names: list[str]) -> dict:
    """Runs of one bench (one per corner, run in parallel) as one result: corners joined,
    failures and ngspice time summed; a part that failed to run makes the whole fail."""
    base = next((p for p in parts if "error" not in p), parts[0])
    res = {k: v for k, v in base.items() if k not in ("corners", "failures", "pass", "error")}
    res.update({"corners": {}, "failures": [], "ngspice_seconds": 0.0})
    for p, name in zip(parts, names):
        if "error" in p:
            res["failures"].append(f"{name}: {p['error']}")
            continue
        res["corners"].update(p["corners"])
        res["failures"] += p["failures"]
        res["ngspice_seconds"] += p["ngspice_seconds"]
    res["pass"] = not res["failures"]
    return res


def merge_or_report(args) -> int:
    if args.run == "merge":
        res = merge_runs([json.loads(Path(p).read_text()) for p in args.parts], args.parts)
        write_atomic(args.out, json.dumps(res, indent=1))
        return 0 if res["pass"] else 1
    leak = json.loads(Path(args.leak).read_text()) if args.leak else None
    wakes = [json.loads(Path(w).read_text()) for w in args.wake]
    drivers = [json.loads(Path(d).read_text()) for d in args.driver_leak]
    write_atomic(args.out, markdown(leak if leak and "corners" in leak else None,
                                    [w for w in wakes if w.get("corners")],
                                    [d for d in drivers if d.get("corners")]))
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m afcml.sleepsim", description=__doc__.split("\n\n")[0])
    sp = ap.add_subparsers(dest="run", required=True)
    for name in ("leak", "wake"):
        p = sp.add_parser(name)
        p.add_argument("--corners", default="typ,slow")
        p.add_argument("--out", required=True, help="JSON result file")
        p.add_argument("--bias", default=str(BIAS_CDL))
        p.add_argument("--supply", default=str(SUPPLY_YAML))
        p.add_argument("--sleep-yaml", default=str(SLEEP_YAML))
        p.add_argument("--work", default=None, help="run directory (default: --out without .json)")
        p.add_argument("--netlist-dir", default=None,
                       help="cell netlists DIR/CELL.spice (extracted) or DIR/CELL/CELL.cdl (default: cells/ CDL)")
    lp = sp.choices["leak"]
    lp.add_argument("--cells", default="all", help="comma list of logic or sequential cells, or all (logic)")
    lp.add_argument("--driver", default=str(REPO / "cells" / "afcml_sleep_1" / "afcml_sleep_1.cdl"))
    wp = sp.choices["wake"]
    wp.add_argument("--driver", default=None, help="driver netlist (default: tech/sleep.yaml wake.driver)")
    wp.add_argument("--package", default=str(PACKAGE_YAML))
    wp.add_argument("--block", default=None)
    wp.add_argument("--n", type=int, default=None)
    mp = sp.add_parser("merge", help="one JSON of runs of the same bench split by corner")
    mp.add_argument("parts", nargs="+")
    mp.add_argument("--out", required=True)
    rp = sp.add_parser("report", help="markdown summary of leak / wake JSON files")
    rp.add_argument("--leak", default=None)
    rp.add_argument("--wake", nargs="*", default=[])
    rp.add_argument("--driver-leak", nargs="*", default=[], help="leak runs of the other drivers")
    rp.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    if args.run in ("merge", "report"):
        try:
            return merge_or_report(args)
        except (OSError, ValueError) as e:
            print(f"afcml.sleepsim {args.run}: cannot read a result: {e}", file=sys.stderr)
            return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        res = run_leak(args) if args.run == "leak" else run_wake(args)
    except (NetlistError, SimError) as e:
        kind = "netlist" if isinstance(e, NetlistError) else "simulation"
        print(f"afcml.sleepsim: {kind} error: {e}", file=sys.stderr)
        write_atomic(out, json.dumps({"run": args.run, "pass": False, "error": str(e)}, indent=1))
        return 2
    write_atomic(out, json.dumps(res, indent=1))
    print(f"afcml.sleepsim {args.run}: {'PASS' if res['pass'] else 'FAIL'} "
          f"({res['ngspice_seconds']} s ngspice) -> {out}")
    for f in res["failures"]:
        print(f"  FAIL: {f}")
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
