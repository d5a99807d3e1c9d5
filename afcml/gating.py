"""Gating bench: one period of the power-gating schedule of a block, for the power model.

    python -m afcml.gating --block afcml_buf_1 --n 16 --driver build/pex/afcml_sleep_1.spice \
        --netlist-dir build/pex --bias build/pex/afcml_bias.spice --corners typ,slow --out X.json

The circuit is the leak bench's (afcml.sleepsim): the bias cell's operating point as ideal sources
VBP_I, VBN_I, VREF (solved first, same run), the driver on its own VDD source, the block (a chain
of n copies, first input at VDD) on its own VDD source, 0 V sense sources between the driver's
VBP / VBN and the block's. Staged control (SLEEPD = SLEEP delayed by tech/sleep.yaml
wake.stage_delay); schedule from tech/power.yaml gating: asleep, SLEEP falls at t_start, rises
alpha x period later, the run ends one period after t_start.

Every corner in one ngspice process. Measured: the energy (and charge) of every source over the
ON window (from the SLEEP fall), the OFF window (from the SLEEP rise) and the period, and the
steady powers. For the model: the capacitance of every net that moves (the driver's inner nets,
its SLEEP / SLEEPD inputs, the block's VBP and VBN), C(t) = the extracted C on the net (every
Cext touching it) + the model's terminal capacitance (cgg, cdd, css) of every MOS terminal on it,
at each time point, i.e. at the operating points the transition passes through; and the charge
C(V) dV each net takes while rising and gives while falling, per window. afcml.power makes the
equations' values from these.
Exit status: 0 done, 2 netlist / simulator error.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import yaml

from afcml.fileio import write_atomic
from afcml.sim import (NetlistError, SimError, Subckt, full_conn, instance, integrate, load_supply,
                       r6, raw, run_ngspice, subckt_text, SUPPLY_YAML)
from afcml.sleepsim import (BIAS_FROM_OP, _pwl, BIAS_SET, MOS, SLEEP_YAML, SUBPIN, bias_circuit, cell_netlist,
                            header, load_bias, load_cell, load_driver, parse_dev, with_sub_pin)
from afcml.cmospower import POWER_YAML

NMOD = {"sg13_hv_pmos": "nsg13_hv_pmos", "sg13_hv_nmos": "nsg13_hv_nmos",
        "sg13_lv_pmos": "nsg13_lv_pmos", "sg13_lv_nmos": "nsg13_lv_nmos"}
# MOS terminal index -> the model's capacitances that make up its total: PSP's cgg / cdd / css
# leave out the overlap (cgsol, cgdol) and junction (cjd, cjs) parts (checked against the charge
# of a ramped terminal in ngspice: with them the charge matched to 0.1 %)
TERM_CAP = {0: ("cdd", "cjd", "cgdol"), 1: ("cgg", "cgsol", "cgdol"), 2: ("css", "cjs", "cgsol")}
GATE_SRC = ["VDDD", "VSL", "VSLD", "VBPS", "VBNS"]   # the gating's sources


def plain_names(sc: Subckt) -> Subckt:
    """Instance names without '$' (extracted X$12 -> Xd12): the control language expands '$'."""
    body = []
    for line in sc.body:
        t = line.split(" ", 1)
        body.append(t[0].replace("$", "d") + (" " + t[1] if len(t) > 1 else ""))
    return Subckt(sc.name, sc.pins, body)


def net_caps(sc: Subckt) -> dict[str, float]:
    """Sum of the extracted capacitances touching each net (a coupling C counts on both nets)."""
    out: dict[str, float] = {}
    for line in sc.body:
        t = line.split()
        if t and t[0][0].upper() == "C" and len(t) >= 4:
            v = spice_value(t[3])
            for n in t[1:3]:
                out[n.lower()] = out.get(n.lower(), 0.0) + v
    return out


def spice_value(s: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    if not m:
        raise NetlistError(f"bad capacitance value {s}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    unit = m.group(2).lower()
    unit = unit[:1] if unit[:1] in scale else ""
    return float(m.group(1)) * scale[unit]


def mos_terms(sc: Subckt, nets: set[str]) -> list[tuple[str, str, int, str]]:
    """(instance, model, terminal index, net) of every MOS terminal d/g/s on one of nets."""
    out = []
    for line in sc.body:
        d = parse_dev(line)
        if d and d[0] == "mos":
            for k in (0, 1, 2):
                if d[2][k].lower() in nets:
                    out.append((d[1].lower(), d[3], k, d[2][k].lower()))
    return out


def circuit(sup, corner, drv, blk, spec, n, sched) -> str:
    vdd = sup["vdd"]
    b = [header(sup, corner, f"gating of {n} x {blk.name}") + ".option method=gear\n",
         subckt_text(drv, {}), subckt_text(blk, {}),
         f"VBPS vbpi 0 {vdd - 1.9:.3f}", "VBNS vbni 0 1.4", f"VREFS vref 0 {vdd - sup['dv'] / 2:.4f}",
         f"VDDD vddd 0 {vdd}", f"VDDB vddb 0 {vdd}",
         f"VSL slp 0 DC {vdd} {sched['slp']}", f"VSLD slpd 0 DC {vdd} {sched['slpd']}",
         "VSVBP vbpd vbp 0", "VSVBN vbnd vbn 0"]
    dconn = {"SLEEP": "slp", "SLEEPD": "slpd", "VBP_I": "vbpi", "VBN_I": "vbni", "VBP": "vbpd",
             "VBN": "vbnd", "VDD": "vddd", "VSS": "0", SUBPIN: "0"}
    b.append(instance("XDRV", drv, full_conn(drv, dconn, "driver")))
    x0, prev = spec.inputs[0], "vddb"
    for k in range(n):
        cn = {"VBP": "vbp", "VBN": "vbn", "VREF": "vref", "VDD": "vddb", "VSS": "0", SUBPIN: "0",
              x0: prev, **{o: f"b{k}_{o.lower()}" for o in spec.outputs}}
        b.append(instance(f"XB{k}", blk, full_conn(blk, cn, "block")))
        prev = f"b{k}_{spec.outputs[0].lower()}"
    b += [f".nodeset v(vbp)={vdd} v(vbn)=0", ".end\n"]
    return "\n".join(b)


def schedule(sup, pw, sl) -> dict:
    g = pw["gating"]
    vdd, te = sup["vdd"], g["t_edge"]
    t1 = g["t_start"]
    t2 = t1 + pw["alpha"] * g["period"]
    t3 = t1 + g["period"]
    dly = sl["wake"]["stage_delay"]
    if not (dly < g["w_on"] <= t2 - t1 and dly < g["w_off"] <= t3 - t2):
        raise NetlistError("tech/power.yaml gating: the windows must hold the staged edges and fit the period")
    return {"t1": t1, "t2": t2, "t3": t3, "stop": t3 + 1e-9,
            "slp": _pwl([(0, vdd), (t1, 0.0), (t2, vdd)], te, t3 + 1e-9),
            "slpd": _pwl([(0, vdd), (t1 + dly, 0.0), (t2 + dly, vdd)], te, t3 + 1e-9)}


def driver_nets(sc: Subckt) -> set[str]:
    """Every net of the driver's devices, extracted capacitors and resistors."""
    out = set()
    for line in sc.body:
        d = parse_dev(line)
        t = line.split()
        out.update(n.lower() for n in (d[2] if d else t[1:3]))
    return out - {"0", SUBPIN.lower()}


# driver pins -> nets of the bench (vbp / vbn: the block side of the sense sources)
PIN_NET = {"sleep": "slp", "sleepd": "slpd", "vbp": "vbp", "vbn": "vbn"}
FIXED = {"vdd", "vss", "vbp_i", "vbn_i", "vnw", "sub!"}


def run(args) -> dict:
    sup = load_supply(Path(args.supply))
    pw = yaml.safe_load(open(args.power_yaml))
    sl = yaml.safe_load(open(args.sleep_yaml))
    vdd = sup["vdd"]
    blk0, spec = load_cell(args.block, cell_netlist(args.block, args.netlist_dir))
    if len(spec.inputs) != 1:
        raise NetlistError(f"{args.block}: the gating chain wants a one-input cell")
    drv = plain_names(with_sub_pin(load_driver(Path(args.driver))))
    blk = plain_names(with_sub_pin(blk0))
    bias = load_bias(Path(args.bias))
    sched = schedule(sup, pw, sl)
    dpins = {p.lower() for p in drv.pins}
    # the nets that move: the driver's inner nets, its control inputs and the block's VBP / VBN
    nets = sorted(x for x in driver_nets(drv) if x not in FIXED and (x not in dpins or x in PIN_NET))
    dterms = mos_terms(drv, set(nets))
    bterms = mos_terms(blk, {"vbp", "vbn"})
    caps = [[f"@n.{x}.{i}.{NMOD[m]}[{p}]" for p in TERM_CAP[k]]
            for x, terms in (("xdrv", dterms), ("xb0", bterms)) for i, m, k, _ in terms]
    volts = [f"v({PIN_NET.get(x, 'xdrv.' + x)})" for x in nets]
    cur = [f"i({s.lower()})" for s in GATE_SRC + ["VDDB", "VSVBP", "VSVBN"]]
    corners = args.corners.split(",")
    extra, ctl = {}, [".control", "set filetype=ascii"]
    tmax = pw["gating"]["tmax"]
    for c in corners:
        if c not in sup["corners"]:
            raise NetlistError(f"unknown corner {c}")
        extra[f"bias_{c}.cir"] = bias_circuit(sup, c, bias)
        extra[f"gate_{c}.cir"] = circuit(sup, c, drv, blk, spec, args.n, sched)
        ctl += [f"source bias_{c}.cir", "op", *BIAS_FROM_OP, f"source gate_{c}.cir", *BIAS_SET,
                "save " + " ".join(cur + volts + ["v(vbpi)", "v(vbni)"] + [p for cs in caps for p in cs]),
                f"tran {tmax / 10:g} {sched['stop']:g} 0 {tmax:g}", f"write tran_{c}.raw all"]
    deck = "* afcml.gating: the circuits are sourced in turn\nV0 n0 0 0\nR0 n0 0 1\n" + \
        "\n".join(ctl + [".endc"]) + "\n.end\n"
    work = Path(args.work) if args.work else Path(args.out).with_suffix("")
    _, dt = run_ngspice(deck, work, timeout=args.timeout, extra=extra)
    res = {"run": "gating", "block": args.block, "n": args.n, "driver": drv.name,
           "driver_netlist": str(args.driver), "block_netlist": str(cell_netlist(args.block, args.netlist_dir)),
           "bias": str(args.bias), "vdd": vdd, "alpha": pw["alpha"], "period_s": pw["gating"]["period"],
           "times_s": {k: sched[k] for k in ("t1", "t2", "t3")},
           "windows_s": {"on": pw["gating"]["w_on"], "off": pw["gating"]["w_off"]},
           "ngspice_seconds": round(dt, 2), "corners": {}}
    dcaps, bcaps = net_caps(drv), net_caps(blk)
    for c in corners:
        tr = raw(work, f"tran_{c}.raw")
        cnet = net_cap_waves(tr, nets, dcaps, bcaps, dterms, bterms, caps, args.n)
        res["corners"][c] = {"energy": energies(tr, sched, pw, vdd),
                             "charge": charges(tr, nets, cnet, sched, pw),
                             "c_ext_fF": {x: r6((dcaps.get(x, 0.0) + (args.n * bcaps.get(x, 0.0) if x in ("vbp", "vbn") else 0.0)) * 1e15) for x in nets}}
    return res


def wave(tr, x: str) -> list[float]:
    key = PIN_NET.get(x, "xdrv." + x)
    if key not in tr:
        raise SimError(f"no voltage of net {x} ({key}) in the simulator output")
    return tr[key]


def net_cap_waves(tr, nets, dcaps, bcaps, dterms, bterms, caps, n) -> dict[str, list[float]]:
    """C(t) of every moving net: extracted C plus its devices' terminal capacitances at each
    time point (the model at the operating point the transient passes through)."""
    npts = len(tr["time"])
    out = {}
    for x in nets:
        c0 = dcaps.get(x, 0.0) + (n * bcaps.get(x, 0.0) if x in ("vbp", "vbn") else 0.0)
        out[x] = [c0] * npts
    for j, (_, _, _, net) in enumerate(dterms + bterms):
        mult = n if j >= len(dterms) else 1
        for p in caps[j]:
            w = tr.get(p.lower())
            if w is None:
                raise SimError(f"no {p} in the simulator output")
            out[net] = [a + mult * b for a, b in zip(out[net], w)]
    return out


def charges(tr, nets, cnet, sched, pw) -> dict:
    """Per net and window: the charge C(V) dV put on it while it rises (q_up) and taken off
    while it falls (q_down), and its levels at the window ends."""
    t = tr["time"]
    t1, t2 = sched["t1"], sched["t2"]
    wins = {"on": (t1, t1 + pw["gating"]["w_on"]), "off": (t2, t2 + pw["gating"]["w_off"])}
    out = {}
    for x in nets:
        v, c = wave(tr, x), cnet[x]
        rec = {}
        for w, (a, b) in wins.items():
            up = dn = 0.0
            for j in range(1, len(t)):
                if a <= t[j - 1] and t[j] <= b:
                    dq = 0.5 * (c[j] + c[j - 1]) * (v[j] - v[j - 1])
                    up, dn = (up + dq, dn) if dq > 0 else (up, dn - dq)
            rec[w] = {"q_up_fC": r6(up * 1e15), "q_down_fC": r6(dn * 1e15),
                      "v0": r6(value_near(t, v, a)), "v1": r6(value_near(t, v, b))}
        out[x] = rec
    return out


def value_near(t, v, tx):
    j = min(range(len(t)), key=lambda k: abs(t[k] - tx))
    return v[j]


def energies(tr, sched, pw, vdd) -> dict:
    """Energy delivered by each source over the ON window, the OFF window and the whole period,
    the charge of the control sources, and the steady powers just before the edges."""
    t = tr["time"]
    lev = {"vddd": vdd, "vddb": vdd, "vbps": tr["vbpi"], "vbns": tr["vbni"], "vsl": tr["slp"],
           "vsld": tr["slpd"]}
    t1, t2, t3 = sched["t1"], sched["t2"], sched["t3"]
    w_on, w_off = pw["gating"]["w_on"], pw["gating"]["w_off"]
    out = {}
    for s in [x.lower() for x in GATE_SRC] + ["vddb"]:
        i = [-x for x in tr[f"i({s})"]]          # out of the source's + terminal
        v = lev[s]
        p = [(v if isinstance(v, float) else v[j]) * i[j] for j in range(len(t))]
        out[s] = {"on_J": integrate(t, p, t1, t1 + w_on), "off_J": integrate(t, p, t2, t2 + w_off),
                  "period_J": integrate(t, p, t1, t3),
                  "on_C": integrate(t, i, t1, t1 + w_on), "off_C": integrate(t, i, t2, t2 + w_off),
                  "p_asleep_W": integrate(t, p, t1 - 20e-9, t1) / 20e-9,
                  "p_active_W": integrate(t, p, t2 - 50e-9, t2) / 50e-9,
                  "p_asleep_end_W": integrate(t, p, t3 - 20e-9, t3) / 20e-9}
    return {k: {kk: r6(vv) for kk, vv in v.items()} for k, v in out.items()}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m afcml.gating", description=__doc__.split("\n\n")[0])
    ap.add_argument("--block", required=True)
    ap.add_argument("--n", type=int, required=True)
    ap.add_argument("--driver", required=True, help="driver netlist (extracted or CDL)")
    ap.add_argument("--netlist-dir", default=None)
    ap.add_argument("--bias", required=True)
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--out", required=True)
    ap.add_argument("--supply", default=str(SUPPLY_YAML))
    ap.add_argument("--power-yaml", default=str(POWER_YAML))
    ap.add_argument("--sleep-yaml", default=str(SLEEP_YAML))
    ap.add_argument("--work", default=None)
    ap.add_argument("--timeout", type=float, default=1800)
    args = ap.parse_args(argv)
    try:
        res = run(args)
    except (NetlistError, SimError) as e:
        print(f"afcml.gating: error: {e}", file=sys.stderr)
        write_atomic(args.out, json.dumps({"run": "gating", "error": str(e)}, indent=1))
        return 2
    write_atomic(args.out, json.dumps(res, indent=1))
    print(f"afcml.gating: {args.n} x {args.block}, {res['ngspice_seconds']} s ngspice -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
