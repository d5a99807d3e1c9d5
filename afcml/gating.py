"""Gating bench: one period of the power-gating schedule of a block, for the power model.

    python -m afcml.gating --block afcml_bufd_1 --n 16 --driver build/pex/afcml_sleep_1.spice \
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
import re
import sys
from pathlib import Path

import yaml

from afcml.fileio import run_to_json
from afcml.sim import (BIAS_FROM_OP, BIAS_SET, NetlistError, SimError, Subckt, full_conn, instance, integrate, load_supply,
                       r6, raw, run_ngspice, subckt_text, SUPPLY_YAML)
from afcml.sleepsim import (_pwl, MOS, SLEEP_YAML, SUBPIN, bias_circuit, cell_netlist,
                            header, load_bias, load_cell, load_driver, parse_dev, with_sub_pin)
from afcml.cmospower import POWER_YAML

NMOD = {"sg13_hv_pmos": "nsg13_hv_pmos", "sg13_hv_nmos": "nsg13_hv_nmos",
        "sg13_lv_pmos": "nsg13_lv_pmos", "sg13_lv_nmos": "nsg13_lv_nmos"}
# The quasi-static charge of a MOS terminal k (d 0, g 1, s 2, b 3): dQ_k = C_kk dV_k - sum C_kj dV_j.
# PSP's cgg / cdd / css (and cgd, cgs, ...) leave out the overlap (cgsol, cgdol) and junction
# (cjd, cjs) parts, which are added here. Checked in ngspice on one sg13_hv_pmos with gate, drain
# and source ramped: the gate charge matched the gate current's integral to 0.02 %.
SELF_CAP = {0: ("cdd", "cjd", "cgdol"), 1: ("cgg", "cgsol", "cgdol"), 2: ("css", "cjs", "cgsol")}
CROSS_CAP = {0: {1: ("cdg", "cgdol"), 2: ("cds",), 3: ("cdb", "cjd")},
             1: {0: ("cgd", "cgdol"), 2: ("cgs", "cgsol"), 3: ("cgb",)},
             2: {0: ("csd",), 1: ("csg", "cgsol"), 3: ("csb", "cjs")}}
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
    """A capacitance as kpex writes it (0.3f, 2e-15, 1pF)."""
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)(f?)", s.lower())
    if not m:
        raise NetlistError(f"bad capacitance value {s}")
    unit = m.group(2) or ("f" if m.group(3) else "")
    return float(m.group(1)) * scale[unit]


def mos_terms(sc: Subckt, nets: set[str]) -> list[tuple[str, str, int, list[str]]]:
    """(instance, model, terminal index, its four nets) of every MOS terminal d/g/s on one of nets."""
    out = []
    for line in sc.body:
        d = parse_dev(line)
        if d and d[0] == "mos":
            for k in (0, 1, 2):
                if d[2][k].lower() in nets:
                    out.append((d[1].lower(), d[3], k, [x.lower() for x in d[2]]))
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
    contrib = charge_terms(drv, blk, spec, nets, dterms, bterms, args.n)
    sc_terms = crowbar_terms(drv, nets)
    saves = sorted({p for c in contrib if isinstance(c[1], tuple) for p in c[1]} |
                   {x[2] for terms in sc_terms.values() for x in terms} |
                   {f"v({k})" for c in contrib for k in (c[0], c[2]) if k})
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
                "save " + " ".join(cur + saves + ["v(vbpi)", "v(vbni)", "v(slp)", "v(slpd)"]),
                f"tran {tmax / 10:g} {sched['stop']:g} 0 {tmax:g}", f"write tran_{c}.raw all"]
    deck = "* afcml.gating: the circuits are sourced in turn\nV0 n0 0 0\nR0 n0 0 1\n" + \
        "\n".join(ctl + [".endc"]) + "\n.end\n"
    work = Path(args.work) if args.work else Path(args.out).with_suffix("")
    _, dt = run_ngspice(deck, work, extra=extra)
    res = {"run": "gating", "block": args.block, "n": args.n, "driver": drv.name,
           "driver_netlist": str(args.driver), "block_netlist": str(cell_netlist(args.block, args.netlist_dir)),
           "bias": str(args.bias), "vdd": vdd, "alpha": pw["alpha"], "period_s": pw["gating"]["period"],
           "times_s": {k: sched[k] for k in ("t1", "t2", "t3")},
           "windows_s": {"on": pw["gating"]["w_on"], "off": pw["gating"]["w_off"]},
           "ngspice_seconds": round(dt, 2), "corners": {}}
    dcaps, bcaps = net_caps(drv), net_caps(blk)
    for c in corners:
        tr = raw(work, f"tran_{c}.raw")
        res["corners"][c] = {"energy": energies(tr, sched, pw, vdd),
                             "charge": charges(tr, nets, [x for x in contrib if x[2] is None], sched, pw),
                             "charge_full": charges(tr, nets, contrib, sched, pw),
                             "crowbar": crowbar(tr, sc_terms, sched, pw, vdd),
                             "c_ext_fF": {x: r6((dcaps.get(x, 0.0) + (args.n * bcaps.get(x, 0.0) if x in ("vbp", "vbn") else 0.0)) * 1e15) for x in nets}}
    return res


def node_key(space: str, net: str, blk_pins: dict[str, str | None]) -> str | None:
    """The raw-file name of a net of the driver (space 'xdrv') or of block copy 0 ('xb0');
    None for a net held by an ideal source (its voltage does not move)."""
    if net in ("0", SUBPIN.lower()):
        return None
    if space == "xdrv":
        if net in FIXED:
            return None
        return PIN_NET.get(net, f"xdrv.{net}")
    if net in blk_pins:
        return blk_pins[net]
    return f"xb0.{net}"


def charge_terms(drv, blk, spec, nets, dterms, bterms, n) -> list[tuple]:
    """The charge model of the moving nets: (net key, coefficient, other net key or None, weight);
    dQ(net) = sum coefficient x (dV(net) if other is None else -dV(other)) x weight. Coefficient:
    a tuple of model capacitances (summed) or a number (an extracted C). Block terms count n times."""
    bpins = {"vbp": "vbp", "vbn": "vbn", "vref": None, "vdd": None, "vnw": None, "vss": None,
             "sub!": None, spec.inputs[0].lower(): None,
             **{o.lower(): f"b0_{o.lower()}" for o in spec.outputs}}
    out = []
    for space, terms, w in (("xdrv", dterms, 1), ("xb0", bterms, n)):
        for inst, m, k, nodes in terms:
            me = node_key(space, nodes[k], bpins)
            par = lambda names: tuple(f"@n.{space}.{inst}.{NMOD[m]}[{p}]" for p in names)  # noqa: E731
            out.append((me, par(SELF_CAP[k]), None, w))
            for j, names in CROSS_CAP[k].items():
                other = node_key(space, nodes[j], bpins)
                if other and other != me:
                    out.append((me, par(names), other, w))
    for space, sc, w, keep in (("xdrv", drv, 1, set(nets)), ("xb0", blk, n, {"vbp", "vbn"})):
        for line in sc.body:
            t = line.split()
            if not (t and t[0][0].upper() == "C" and len(t) >= 4):
                continue
            a, b, c = t[1].lower(), t[2].lower(), spice_value(t[3])
            for x, y in ((a, b), (b, a)):
                if x in keep:
                    me, other = node_key(space, x, bpins), node_key(space, y, bpins)
                    out.append((me, c, None, w))
                    if other and other != me:
                        out.append((me, c, other, w))
    return out


def charges(tr, nets, contrib, sched, pw) -> dict:
    """Per moving net and window: the charge flowing onto it (q_up) and off it (q_down) by the
    charge model, and its levels at the window ends."""
    t = tr["time"]
    t1, t2 = sched["t1"], sched["t2"]
    wins = {"on": (t1, t1 + pw["gating"]["w_on"]), "off": (t2, t2 + pw["gating"]["w_off"])}
    dq: dict[str, list[float]] = {}
    for me, coef, other, w in contrib:
        v = tr[(other or me).lower()] if (other or me).lower() in tr else None
        if v is None:
            raise SimError(f"no voltage of {other or me} in the simulator output")
        cw = [float(coef)] * len(t) if isinstance(coef, float) else \
            [sum(x) for x in zip(*(tr[p.lower()] for p in coef))]
        sign = -1.0 if other else 1.0
        acc = dq.setdefault(me, [0.0] * len(t))
        for j in range(1, len(t)):
            acc[j] += sign * w * 0.5 * (cw[j] + cw[j - 1]) * (v[j] - v[j - 1])
    out = {}
    for x in nets:
        key = node_key("xdrv", x, {})
        steps, v = dq.get(key, [0.0] * len(t)), tr[key.lower()]
        rec = {}
        for wn, (a, b) in wins.items():
            js = [j for j in range(1, len(t)) if a <= t[j - 1] and t[j] <= b]
            sel = [steps[j] for j in js]
            rec[wn] = {"q_up_fC": r6(sum(q for q in sel if q > 0) * 1e15),
                       "q_down_fC": r6(-sum(q for q in sel if q < 0) * 1e15),
                       # energy into the net's capacitances: sum of v dQ
                       "w_fJ": r6(sum(0.5 * (v[j] + v[j - 1]) * steps[j] for j in js) * 1e15),
                       "v0": r6(value_near(t, v, a)), "v1": r6(value_near(t, v, b))}
        out[x] = rec
    return out


def crowbar_terms(drv: Subckt, nets) -> dict[str, list[tuple[str, str | None, str]]]:
    """Per moving net of the driver, its MOS channels: (p or n, the net at the channel's other
    end (None: VSS), ids vector). PSP's ids is a magnitude: the direction comes from the voltages."""
    out: dict[str, list] = {}
    for line in drv.body:
        d = parse_dev(line)
        if not (d and d[0] == "mos"):
            continue
        for k, o in ((0, 2), (2, 0)):
            x = d[2][k].lower()
            if x in nets:
                other = d[2][o].lower()
                key = "vdd" if other == "vdd" else node_key("xdrv", other, {}) if other not in FIXED else \
                    {"vbp_i": "vbpi", "vbn_i": "vbni"}.get(other)
                out.setdefault(x, []).append((MOS[d[3]], key, f"@n.xdrv.{d[1].lower()}.{NMOD[d[3]]}[ids]"))
    return out


# the bias nets and the levels their through-current runs between: VBP from VDD (MPS) to VBP_I
# (the pass devices), VBN from VBN_I (the pass devices) to VSS (the parking sink)
BIAS_NETS = {"vbp": ("vdd", "vbpi"), "vbn": ("vbni", None)}


def crowbar(tr, sc_terms, sched, pw, vdd) -> dict:
    """The short-circuit (crowbar) part of each net's channel currents: the current that enters
    through its PMOS and leaves through its NMOS at once, min(in_p, out_n), whose charge runs from
    VDD to VSS; for VBP / VBN the current in from one level and out to the other (BIAS_NETS).
    The paper's eq. (9) / (10) count capacitive energy only. Charge and energy per window."""
    t = tr["time"]
    n = len(t)
    t1, t2 = sched["t1"], sched["t2"]
    wins = {"on": (t1, t1 + pw["gating"]["w_on"]), "off": (t2, t2 + pw["gating"]["w_off"])}
    out = {}
    for x, terms in sc_terms.items():
        vx = tr[node_key("xdrv", x, {}).lower()]
        ip, on = [0.0] * n, [0.0] * n
        for kind, other, key in terms:
            w = tr.get(f"i({key.lower()})") or tr.get(key.lower())     # currents come back as i(@...)
            if w is None:
                raise SimError(f"no {key} in the simulator output")
            vo = [vdd] * n if other == "vdd" else [0.0] * n if other is None else tr[other.lower()]
            for j in range(n):
                into = w[j] if vo[j] > vx[j] else -w[j]
                if x in BIAS_NETS:             # any channel: in from the supply side, out to the other
                    ip[j] += max(into, 0.0)
                    on[j] += max(-into, 0.0)
                elif kind == "p":
                    ip[j] += into
                else:
                    on[j] -= into
        cb = [min(max(a, 0.0), max(b, 0.0)) for a, b in zip(ip, on)]
        top, low = BIAS_NETS.get(x, ("vdd", None))
        vt = [vdd] * n if top == "vdd" else tr[top]
        vl = [0.0] * n if low is None else tr[low]
        pw_ = [c * (a - b) for c, a, b in zip(cb, vt, vl)]
        out[x] = {w: {"q_fC": r6(integrate(t, cb, a, b) * 1e15), "e_fJ": r6(integrate(t, pw_, a, b) * 1e15)}
                  for w, (a, b) in wins.items()}
    return out


def value_near(t, v, tx):
    j = min(range(len(t)), key=lambda k: abs(t[k] - tx))
    return v[j]


def energies(tr, sched, pw, vdd) -> dict:
    """Energy delivered by each source over the ON window, the OFF window and the whole period,
    the charge of the control sources, and the steady powers just before the edges."""
    t = tr["time"]
    lev = {"vddd": vdd, "vddb": vdd, "vbps": tr["vbpi"], "vbns": tr["vbni"], "vsl": tr["slp"],
           "vsld": tr["slpd"], "vsvbp": tr["vbp"], "vsvbn": tr["vbn"]}
    t1, t2, t3 = sched["t1"], sched["t2"], sched["t3"]
    w_on, w_off = pw["gating"]["w_on"], pw["gating"]["w_off"]
    out = {}
    for s in [x.lower() for x in GATE_SRC] + ["vddb", "vsvbp", "vsvbn"]:
        # out of the source's + terminal; the sense sources: into the block's VBP / VBN
        i = [(1 if s.startswith("vsv") else -1) * x for x in tr[f"i({s})"]]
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
    args = ap.parse_args(argv)
    return run_to_json("gating", run, args, (NetlistError, SimError),
                       lambda r: f"{args.n} x {args.block}, {r['ngspice_seconds']} s ngspice")


if __name__ == "__main__":
    sys.exit(main())
