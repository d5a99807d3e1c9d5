"""Sequential cells (latch, flip-flop, divide-by-2): schematic (CDL) or extracted netlist -> ngspice.

    python -m afcml.seqsim --cell afcml_latch_1 --netlist cells/afcml_latch_1/afcml_latch_1.cdl
        --corner typ --out build/seqsim/afcml_latch_1_typ.json

The cell's cells/CELL/cell.yaml says what it is (`kind: sequential`, `sequential: {type: latch |
dff | div2}`); pins D (not div2), CK, Q, QB and the bias/supply pins.

One ngspice process per cell and corner, several circuits in one .control section (as
afcml.sim.logic_deck does): the bias cell alone first (its operating point sets VBP, VBN and
VREF, which the benches then take from ideal sources set by `alter`), then

  * static.cir  a slow transient through the state sequence with ideal inputs (each output loaded
             by a buffer), PH_STATIC per phase, sampled at the end of each phase where every output
             must have stopped moving: the static states.  (A DC sweep cannot walk a bistable cell
             through its states: ngspice's DC continuation stopped at the fold where the storage
             loop regenerates.)  The internal storage nets get the .nodeset hints of cell.yaml
             (sequential.state) where the netlist has them;
  * tran.cir a transient over the same kind of sequence, inputs driven by copies of the buffer
             cell (afcml_bufd_1 / afcml_bufd_4 by the cell's drive; ideal PWL into the buffer),
             each output loaded by a buffer;
  * fmax.cir (div2 only) the clock frequency raised step by step (`alter` of the PULSE period
             and a new `tran` per step, all in the same process); the maximum toggle rate is the
             last frequency of the rising sequence at which Q still divides by two.

Checks: every phase of the sequence against a behavioural model of the cell (latch: Q = D
while CK = 1; dff: Q takes D at the rising edge of CK; div2: Q toggles at every rising edge), on
both outputs, levels within checks.swing_tol of VDD / VDD - dV (static states and settled
transient); in phases where the model holds Q, neither output may move by more than
checks.swing_tol_tran (clock-edge and data feed-through); every output transition is timed
from the input that caused it (D -> Q through a transparent latch, CK -> Q), 0 < delay <=
checks.delay_max_ps; largest Vce of every HBT (static bench and timed transient; not the
toggle-rate sweep) <= checks.vce_max, smallest Vce of a conducting DUT HBT in the static states
>= checks.vce_min_dc, tail node >= checks.tail_node_min, supply current vs the stated one,
ngspice SOA warnings.

Exit status: 0 all checks pass, 1 a check failed, 2 netlist / usage / simulator error.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from afcml.sim import (BIAS_CDL, BIAS_FROM_OP, BIAS_PINS, BIAS_SET, REPO, SUPPLY_YAML, NetlistError, SimError, Subckt,
                       _pwl, bench_args, bias_alone, cell_desc, conducting_vce_min, crossing, full_conn,
                       get_subckt, hbt_paths, header, headroom, instance, integrate, load_supply,
                       r6, raw, read_netlist, run_ngspice, subckt_text, value_at,
                       vce_report, verdict, window)

SEQ_TYPES = {"latch": ["D", "CK"], "dff": ["D", "CK"], "div2": ["CK"]}
OUT_PINS = ["Q", "QB"]
BUF_PINS = ["A", "Y", "YB", "VBP", "VBN", "VREF", "VDD", "VSS"]

# transient phase length; each phase changes at most one input at its start
PH = {"latch": 300e-12, "dff": 300e-12, "div2": 400e-12}
T_MAX_STEP = 4e-12
# static bench: ideal inputs (20 ps edges), phases long enough to settle; sampled at the end of
# each phase, where every node must have stopped moving (STATIC_SETTLE over the last 100 ps)
PH_STATIC, T_MAX_STATIC, STATIC_SETTLE = 1e-9, 10e-12, 1e-3

# maximum toggle rate sweep (div2): the clock frequency rises from F_START by F_COARSE per step
# until Q stops dividing, then again from the last frequency that divided by F_FINE per step up
# to the first that does not; F_SETTLE periods to settle, F_MEAS periods measured per step
F_START, F_COARSE, F_FINE, F_STOP = 2e9, 1.25, 1.05, 200e9
F_SETTLE, F_MEAS = 4, 8


# --------------------------------------------------------------------------------------------
# stimulus and behavioural model
# --------------------------------------------------------------------------------------------
def sequence(kind: str) -> list[dict[str, int]]:
    """Input settings per phase (DC states and transient phases)."""
    if kind == "latch":
        cd = [(1, 0), (1, 1), (1, 0), (0, 0), (0, 1), (1, 1), (0, 1), (0, 0), (1, 0), (0, 0),
              (0, 1), (0, 0)]
    elif kind == "dff":
        cd = [(0, 0), (1, 0), (1, 1), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (0, 0), (1, 0),
              (0, 0), (1, 0), (0, 0), (0, 1), (1, 1), (0, 1)]
    else:
        return [{"CK": k % 2} for k in range(14)]
    return [{"CK": c, "D": d} for c, d in cd]


def model(kind: str, seq: list[dict[str, int]], q0: int | None) -> list[int | None]:
    """Expected Q at the end of each phase (None: not defined yet).  q0: the state the cell
    starts with where the sequence leaves it free (div2's first phase)."""
    q, m, out = None, None, []
    for k, s in enumerate(seq):
        ck = s["CK"]
        if kind == "latch":
            if ck:
                q = s["D"]
        else:
            if kind == "div2" and k == 0:
                q = q0
            d = s.get("D") if kind == "dff" else (None if q is None else 1 - q)
            if ck == 0:
                m = d
            elif m is not None:
                q = m
        out.append(q)
    return out


def changed(seq, k) -> str | None:
    if k == 0:
        return None
    ch = [p for p in seq[k] if seq[k][p] != seq[k - 1][p]]
    if len(ch) > 1:
        raise ValueError(f"phase {k} changes {ch}: one input per phase")
    return ch[0] if ch else None


# --------------------------------------------------------------------------------------------
# deck
# --------------------------------------------------------------------------------------------
def state_nodesets(inst: str, cell: Subckt, state: dict, lv: dict) -> list[str]:
    """.nodeset lines for the cell's internal storage nets named in cell.yaml (sequential.state),
    where the netlist has them: the operating point a transient starts from then holds a definite
    state instead of the storage loop's metastable point (a cell without a data input, div2, cannot
    be put into a state by its inputs)."""
    nets = set()
    for line in cell.body:
        nets.update(t.lower() for t in line.split()[1:] if "=" not in t)
    pins = {p.lower() for p in cell.pins}
    return [f".nodeset v({inst.lower()}.{n.lower()})={lv[int(v)]:.4f}" for n, v in (state or {}).items()
            if n.lower() in nets and n.lower() not in pins]


def seq_deck(kind: str, cell: Subckt, buf: Subckt, bias: Subckt, sup: dict, corner: str,
             subs_all: dict, inputs: list[str], state: dict | None = None) -> tuple[str, dict[str, str], dict]:
    vdd, dv = sup["vdd"], sup["dv"]
    lo, hi = vdd - dv, vdd
    lv = {0: lo, 1: hi}
    bdeck, bconn = bias_alone(bias, subs_all, sup, corner)
    hb_bias = hbt_paths("XBIAS", bias, bconn, subs_all)
    common = {"VBP": "vbp", "VBN": "vbn", "VREF": "vref", "VSS": "0"}

    def top() -> list[str]:
        b = [header(sup, corner), subckt_text(cell, subs_all)]
        if buf.name.lower() != cell.name.lower():
            b.append(subckt_text(buf, subs_all))
        b.append(f"VDD vdd 0 {vdd}\nVDDD vddd 0 {vdd}\n"
                 f"VBPS vbp 0 {vdd - 1.9:.3f}\nVBNS vbn 0 1.4\nVREFS vref 0 {vdd - dv / 2:.4f}")
        return b

    def bufc(a: str, y: str, pre: str) -> dict[str, str]:
        return full_conn(buf, {**common, "VDD": "vdd", "A": a, "Y": y, "YB": f"{pre}_yb"}, "buffer")

    def dut(pre: str, ins: dict[str, str]) -> dict[str, str]:
        return full_conn(cell, {**common, "VDD": "vddd", **ins,
                                "Q": f"{pre}q", "QB": f"{pre}qb"}, "cell")

    def loads(pre: str) -> dict[str, dict[str, str]]:
        return {f"XL{o}{pre.upper()}": bufc(f"{pre}{o.lower()}", f"l{pre}{o.lower()}", f"l{pre}{o.lower()}")
                for o in OUT_PINS}

    seq = sequence(kind)
    nodeset = f".nodeset v({{p}}q)={lo:.4f} v({{p}}qb)={hi:.4f}"
    meta: dict = {"seq": seq}
    hb_dut: dict[str, list] = {}

    # ---- static bench: ideal inputs, slow phases, sampled at each phase end
    stx = {"XDUT": dut("o_", {i: f"in_{i.lower()}" for i in inputs}), **loads("o_")}
    st = top() + [instance(n, buf if n != "XDUT" else cell, cn) for n, cn in stx.items()]
    nst = len(seq)
    st_stop = PH_STATIC * nst
    for i in inputs:
        st.append(f"VI{i} in_{i.lower()} 0 {_pwl([(k * PH_STATIC, lv[s[i]]) for k, s in enumerate(seq)], st_stop)}")
    st += [nodeset.format(p="o_"), *state_nodesets("XDUT", cell, state, lv), ".end", ""]
    hb_st = []
    for n, cn in stx.items():
        hb_st += hbt_paths(n, cell if n == "XDUT" else buf, cn, subs_all)
    hb_dut["static"] = hbt_paths("XDUT", cell, stx["XDUT"], subs_all)

    # ---- transient over the sequence
    ph = PH[kind]
    t_stop = ph * nst
    trx = {"XTDUT": dut("to_", {i: f"t_{i.lower()}" for i in inputs}), **loads("to_")}
    pwls = []
    for i in inputs:
        trx[f"XDRV{i}"] = bufc(f"p_{i.lower()}", f"t_{i.lower()}", f"d{i.lower()}")
        pwls.append(f"VP{i} p_{i.lower()} 0 {_pwl([(k * ph, lv[s[i]]) for k, s in enumerate(seq)], t_stop)}")
    tr = top() + [instance(n, cell if n == "XTDUT" else buf, cn) for n, cn in trx.items()] + pwls
    tr += [nodeset.format(p="to_"), *state_nodesets("XTDUT", cell, state, lv), ".end", ""]
    hb_tr = []
    for n, cn in trx.items():
        hb_tr += hbt_paths(n, cell if n == "XTDUT" else buf, cn, subs_all)
    keep = {f"t_{i.lower()}" for i in inputs} | {"to_q", "to_qb"}
    for _, c, b_, e in hb_tr:
        keep |= {c, b_, e}
    keep.discard("0")
    vecs = " ".join(["i(vddd)"] + [f"v({x})" for x in sorted(keep)])
    ctl = [".control", "set filetype=ascii", "op", "write bias.raw all", *BIAS_FROM_OP,
           "source static.cir", *BIAS_SET, f"tran 1p {st_stop:.6g} 0 {T_MAX_STATIC}", "write static.raw all",
           "source tran.cir", *BIAS_SET, f"tran 0.5p {t_stop:.6g} 0 {T_MAX_STEP}", f"write tran.raw {vecs}"]
    extra = {"static.cir": "\n".join(st), "tran.cir": "\n".join(tr)}
    meta.update({"ph": ph, "t_stop": t_stop, "hbt_static": hb_st, "hbt_tran": hb_tr, "hbt_bias": hb_bias,
                 "hbt_dut": hb_dut["static"]})

    # ---- div2: maximum toggle rate, one `tran` per clock frequency in the same process
    if kind == "div2":
        fx = {"XFDUT": dut("f_", {"CK": "f_ck"}), **loads("f_"), "XFDRV": bufc("p_ck", "f_ck", "fd")}
        fm = top() + [instance(n, cell if n == "XFDUT" else buf, cn) for n, cn in fx.items()]
        fm.append(f"VPCK p_ck 0 PULSE({lo} {hi} 0 20p 20p 480p 1n)")
        fm += [nodeset.format(p="f_"), *state_nodesets("XFDUT", cell, state, lv), ".end", ""]
        extra["fmax.cir"] = "\n".join(fm)
        ctl += ["source fmax.cir", *BIAS_SET, *fmax_control(lo, hi, vdd - dv / 2, dv)]
    ctl += [".endc", ".end", ""]
    bdeck.append("\n".join(ctl))
    return "\n".join(bdeck), extra, meta


def fmax_control(lo: float, hi: float, mid: float, dv: float) -> list[str]:
    """ngspice control lines: the two rising sweeps of the clock frequency (see F_START).  Each
    step: the ideal clock into the driver buffer gets edges of min(20 ps, period/5), one `tran`,
    its waveforms written to fmax_K.raw and the step logged as `fmaxstep K F PASS`.  The deck
    decides a step with the criterion of `divides` except the interval test (Python applies the
    whole criterion afterwards to every written step)."""
    n_half = F_MEAS // 2

    def step(on_pass: list[str], on_fail: list[str]) -> list[str]:
        out = ["  let per = 1/$f",
               "  let ts = 20e-12 - (20e-12 - per/5)*(per/5 lt 20e-12)",
               "  let pw = per/2 - ts",
               f"  let tstop = {F_SETTLE + F_MEAS}*per",
               "  let tstp = per/200",
               f"  let tmx = {T_MAX_STEP} - ({T_MAX_STEP} - per/40)*(per/40 lt {T_MAX_STEP})",
               f"  alter @VPCK[pulse] = [ {lo} {hi} 0 $&ts $&ts $&pw $&per ]",
               "  tran $&tstp $&tstop 0 $&tmx",
               f"  let t0 = {F_SETTLE}/$f",
               "  let n = length(time)",
               "  let tw = time gt t0",
               "  let twd = tw[1,n-1]",
               "  let pass = 1"]
        for w in ("f_q", "f_qb"):
            out += [f"  let sq = v({w}) gt {mid}",
                    "  let dq = sq[1,n-1] - sq[0,n-2]",
                    "  let nup = mean((dq gt 0.5)*twd)*(n-1)",
                    f"  let vmx = vecmax(v({w})*tw + {mid}*(1-tw))",
                    f"  let vmn = vecmin(v({w})*tw + {mid}*(1-tw))",
                    f"  let pass = pass*(abs(nup - {n_half}) lt 0.5)*(vmx gt {mid + dv / 4})*(vmn lt {mid - dv / 4})"]
        out += ["  write fmax_{$k}.raw v(f_ck) v(f_q) v(f_qb)",
                "  echo fmaxstep $k $f $&pass",
                "  let nk = $k + 1", '  set k = "$&nk"',
                "  if pass gt 0.5", *on_pass, "  else", *on_fail, "  end"]
        return out

    grow = lambda r: [f"    let nf = $f * {r}", '    set f = "$&nf"']
    return (["set k = 0", f"set f = {F_START}", "set flast = 0", f"set ffail = {F_STOP}", "set ok = 1",
             "while $ok gt 0"]
            + step(['    set flast = "$f"', *grow(F_COARSE)], ['    set ffail = "$f"', "    set ok = 0"])
            + [f"  if $f gt {F_STOP}", "    set ok = 0", "  end", "end",
               "if $flast gt 0", f"  let nf = $flast * {F_FINE}", '  set f = "$&nf"', "  set ok = 1", "end",
               "if $f ge $ffail", "  set ok = 0", "end",
               "while $ok gt 0"]
            + step(grow(F_FINE), ["    set ok = 0"])
            + ["  if $f ge $ffail", "    set ok = 0", "  end", "end"])


# --------------------------------------------------------------------------------------------
# checks
# --------------------------------------------------------------------------------------------
def check_seq(args, sup, kind, cell, buf, bias, subs_all, inputs, state=None) -> dict:
    corner = args.corner
    vdd, dv = sup["vdd"], sup["dv"]
    lo, hi = vdd - dv, vdd
    chk = sup["checks"]
    tol = chk["swing_tol"] * dv
    tol_tr = chk.get("swing_tol_tran", 2 * chk["swing_tol"]) * dv
    deck, extra, meta = seq_deck(kind, cell, buf, bias, sup, corner, subs_all, inputs, state)
    work = Path(args.work) if args.work else Path(args.out).with_suffix("")
    log, dt = run_ngspice(deck, work, extra=extra)
    seq = meta["seq"]
    fails: list[str] = []
    res: dict = {"cell": cell.name, "type": kind, "corner": corner, "corner_def": sup["corners"][corner],
                 "netlist": str(args.netlist), "bias_netlist": str(args.bias), "driver": buf.name,
                 "driver_netlist": str(args.drive), "ngspice_seconds": round(dt, 2), "work_dir": str(work)}
    bop = raw(work, "bias.raw")
    res["bias"] = {k: r6(bop[k][0]) for k in ("vbp", "vbn", "vref")}

    def lvl(b):
        return hi if b else lo

    # ---- static states: the end of each phase of the slow bench
    sta = raw(work, "static.raw")
    ts_ = sta["time"]
    dc: dict[str, dict[str, list[float]]] = {}
    settle = 0.0
    for j in range(len(seq)):
        te = (j + 1) * PH_STATIC - 1e-12
        dc[f"s{j}"] = {k: [value_at(ts_, v, te)] for k, v in sta.items() if k != "time"}
        for o in ("o_q", "o_qb"):
            settle = max(settle, abs(value_at(ts_, sta[o], te) - value_at(ts_, sta[o], te - 100e-12)))
    res["static_settle_mV"] = r6(settle * 1e3)
    if settle > STATIC_SETTLE:
        fails.append(f"static bench: outputs still move {settle * 1e3:.2f} mV in the last 100 ps of a phase "
                     f"(> {STATIC_SETTLE * 1e3:g} mV): not a static state")
    q0 = 1 if dc["s0"]["o_q"][0] > vdd - dv / 2 else 0
    exp = model(kind, seq, q0)
    res["static"] = {}
    for j, (s, e) in enumerate(zip(seq, exp)):
        d = dc[f"s{j}"]
        rec = {**s, "Q": r6(d["o_q"][0]), "QB": r6(d["o_qb"][0]), "expect_Q": e,
               "power_uW": r6(-d["i(vddd)"][0] * vdd * 1e6)}
        res["static"][f"s{j}"] = rec
        if e is None:
            continue
        for o, want in (("Q", e), ("QB", 1 - e)):
            v = d[f"o_{o.lower()}"][0]
            if abs(v - lvl(want)) > tol:
                fails.append(f"static state s{j} {s}: {o} = {v:.4f} V, expected {lvl(want):.4f} +- {tol:.4f} V")
    i_meas = sum(-dc[s]["i(vddd)"][0] for s in dc) / len(dc)
    res["i_supply_uA"] = r6(i_meas * 1e6)
    i_stated = (sup.get("cells", {}).get(cell.name, {}) or {}).get("i_tail")
    if i_stated:
        res["i_supply_stated_uA"] = r6(float(i_stated) * 1e6)
        ttol = chk.get("i_tail_tol", 0.25)
        if abs(i_meas / float(i_stated) - 1) > ttol:
            fails.append(f"supply current {i_meas * 1e6:.1f} uA vs stated {float(i_stated) * 1e6:.1f} uA "
                         f"(more than {ttol:.0%} off)")
    else:
        fails.append(f"no stated supply current for {cell.name} in {args.supply}")

    # ---- transient
    tr = raw(work, "tran.raw")
    t = tr["time"]
    ph = meta["ph"]
    qv, qbv = tr["to_q"], tr["to_qb"]
    q0t = 1 if value_at(t, qv, ph - 20e-12) > vdd - dv / 2 else 0
    expt = model(kind, seq, q0t)
    delays: dict[str, list[float]] = {}
    res["tran"] = []
    for k, (s, e) in enumerate(zip(seq, expt)):
        t0, t1 = k * ph, (k + 1) * ph
        ts = t1 - 20e-12
        vq, vqb = value_at(t, qv, ts), value_at(t, qbv, ts)
        rec = {"t0_ps": r6(t0 * 1e12), **s, "Q": r6(vq), "QB": r6(vqb), "expect_Q": e}
        res["tran"].append(rec)
        if e is None:
            continue
        for o, v, want in (("Q", vq, e), ("QB", vqb, 1 - e)):
            if abs(v - lvl(want)) > tol:
                fails.append(f"transient phase {k} {s}: {o} = {v:.4f} V at its end, expected "
                             f"{lvl(want):.4f} +- {tol:.4f} V")
        prev = expt[k - 1] if k else None
        x = changed(seq, k)
        if prev is None:
            continue
        if prev == e:
            # held: no output may move
            for o, w, want in (("Q", qv, e), ("QB", qbv, 1 - e)):
                win = window(t, w, t0, t1)
                dev = max(abs(y - lvl(want)) for y in win)
                rec[f"{o}_dev_mV"] = r6(dev * 1e3)
                if dev > tol_tr:
                    fails.append(f"transient phase {k} {s} (hold, {x} changed): {o} moves {dev * 1e3:.1f} mV "
                                 f"from its level (> {tol_tr * 1e3:.1f} mV)")
            continue
        # an output transition, caused by input x
        vin = tr[f"t_{x.lower()}"]
        up_in = s[x] == 1
        mid_in = 0.5 * (value_at(t, vin, t0 - 20e-12) + value_at(t, vin, ts))
        tin = crossing(t, vin, mid_in, up_in, t0, t1)
        for o, w, up in (("Q", qv, e == 1), ("QB", qbv, e == 0)):
            mid = 0.5 * (value_at(t, w, t0 - 20e-12) + value_at(t, w, ts))
            to = crossing(t, w, mid, up, t0, t1)
            name = f"{x}_to_{o}_{'rise' if up else 'fall'}"
            if kind == "latch" and x == "D":
                name = "D_to_" + name[5:]
            dly = None if (to is None or tin is None) else (to - tin) * 1e12
            rec[f"{o}_delay_ps"] = r6(dly)
            delays.setdefault(name, []).append(dly)
    res["delay_ps"] = {}
    for nm, vals in sorted(delays.items()):
        if any(v is None for v in vals):
            fails.append(f"transient: {nm}: no output transition found")
            continue
        worst = max(vals)
        res["delay_ps"][nm] = r6(worst)
        if min(vals) <= 0 or worst > chk["delay_max_ps"]:
            fails.append(f"transient: {nm} = {worst:.1f} ps outside (0, {chk['delay_max_ps']}] ps")
    need = {"latch": ["D_to_Q_rise", "D_to_Q_fall", "CK_to_Q_rise", "CK_to_Q_fall"],
            "dff": ["CK_to_Q_rise", "CK_to_Q_fall"], "div2": ["CK_to_Q_rise", "CK_to_Q_fall"]}[kind]
    for nm in need:
        if nm not in delays:
            fails.append(f"transient: no {nm} transition in the sequence (the cell did not respond)")
    res["clk_to_q_ps"] = r6(max((v for k2, v in res["delay_ps"].items() if k2.startswith("CK_")), default=None))
    ptr = [-i * vdd for i in tr["i(vddd)"]]
    res["tran_power_uW"] = r6(integrate(t, ptr, 0, t[-1]) / t[-1] * 1e6)

    # ---- HBT Vce: DC states, transient, bias
    per_ = vce_report(meta["hbt_static"], {"static": {k: v for k, v in sta.items() if k != "time"}})
    per_.update(vce_report(meta["hbt_bias"], {"bias_op": bop}))
    for k2, v in vce_report(meta["hbt_tran"], {"tran": tr}).items():
        per_.setdefault(k2, {}).update(v)
    res["hbt"] = {k2: {s: {kk: r6(vv) for kk, vv in r.items()} for s, r in v.items()}
                  for k2, v in per_.items() if k2.startswith("xdut.") or k2.startswith("xtdut.")}
    vmax = max(r["vce_max"] for v in per_.values() for r in v.values())
    worst = max(per_, key=lambda k2: max(r["vce_max"] for r in per_[k2].values()))
    res["vce_max"], res["vce_max_device"] = r6(vmax), worst
    res["vce_max_dut"] = r6(max(r["vce_max"] for k2, v in per_.items()
                                if k2.startswith("xdut.") or k2.startswith("xtdut.") for r in v.values()))
    vbe_on = max(r["vbe_max"] for k2, v in per_.items() if k2.startswith("xdut.")
                 for s, r in v.items() if s == "static")
    vmin_dc, where = conducting_vce_min(meta["hbt_dut"], dc, vbe_on)
    res["vce_min_dc"], res["vce_min_dc_device"] = r6(vmin_dc), where
    res["headroom"] = headroom(meta["hbt_dut"], dc, vdd, "vddd", vbe_on)
    tmin = res["headroom"]["tail_node_min"]
    if tmin is not None and tmin < chk["tail_node_min"]:
        fails.append(f"tail node {tmin:.3f} V < {chk['tail_node_min']} V: the tail mirror leaves saturation")
    if vmax > chk["vce_max"]:
        fails.append(f"HBT Vce max {vmax:.3f} V ({worst}) > {chk['vce_max']} V")
    if vmin_dc < chk["vce_min_dc"]:
        fails.append(f"HBT Vce min (static states, conducting) {vmin_dc:.3f} V at {where} < {chk['vce_min_dc']} V")

    # ---- div2: maximum toggle rate
    if kind == "div2":
        res["fmax"] = fmax_report(work, log, vdd - dv / 2, dv)
        if not res["fmax"]["max_toggle_GHz"]:
            fails.append(f"toggle-rate sweep: the divider does not divide at the lowest frequency ({F_START / 1e9:g} GHz)")
        if res["fmax"]["first_fail_GHz"] is None:
            fails.append(f"toggle-rate sweep: still divides at {F_STOP / 1e9:g} GHz (the bench's limit)")
    return verdict(res, fails, log)


def _crossings(t, v, level, rising, t0):
    out = []
    for i in range(1, len(t)):
        if t[i] < t0:
            continue
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            out.append(t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a))
    return out


def divides(t, ck, q, qb, per, mid, dv) -> tuple[bool, dict]:
    """Over the last F_MEAS clock periods: Q and QB each rise once per two clock rises, at
    intervals of two periods (+- half a period), and swing across the mid level by at least dV/4."""
    t0 = F_SETTLE * per
    ckr = _crossings(t, ck, mid, True, t0)
    info = {"ck_rises": len(ckr), "ck_swing": r6(max(window(t, ck, t0, t[-1])) - min(window(t, ck, t0, t[-1])))}
    ok = len(ckr) >= F_MEAS - 1
    for name, w in (("q", q), ("qb", qb)):
        r = _crossings(t, w, mid, True, t0)
        ww = window(t, w, t0, t[-1])
        info[f"{name}_rises"] = len(r)
        info[f"{name}_swing"] = r6(max(ww) - min(ww))
        ok &= len(r) == F_MEAS // 2
        ok &= all(abs((b - a) - 2 * per) <= per / 2 for a, b in zip(r, r[1:]))
        ok &= (max(ww) - mid) >= dv / 4 and (mid - min(ww)) >= dv / 4
    return ok, info


def fmax_report(work: Path, log: str, mid, dv) -> dict:
    steps = []
    for line in log.splitlines():
        m = re.match(r"\s*fmaxstep\s+(\d+)\s+(\S+)\s+(\S+)", line)
        if not m:
            continue
        k, f, deck_ok = int(m.group(1)), float(m.group(2)), float(m.group(3)) > 0.5
        d = raw(work, f"fmax_{k}.raw")
        ok, info = divides(d["time"], d["f_ck"], d["f_q"], d["f_qb"], 1 / f, mid, dv)
        steps.append({"step": k, "f_GHz": r6(f / 1e9), "divides": ok, "deck_verdict": deck_ok, **info})
    if not steps:
        raise SimError("toggle-rate sweep: no steps in the ngspice log")
    steps.sort(key=lambda x: x["f_GHz"])
    last_ok = first_bad = None
    for st in steps:
        if not st["divides"]:
            first_bad = st["f_GHz"]
            break
        last_ok = st["f_GHz"]
    return {"max_toggle_GHz": last_ok, "first_fail_GHz": first_bad,
            "steps_run": len(steps),
            "deck_python_disagree": [st["f_GHz"] for st in steps if st["divides"] != st["deck_verdict"]],
            "criterion": f"highest swept frequency at and below which every step divides: Q and QB each rise "
                         f"through VREF exactly {F_MEAS // 2} times in {F_MEAS} clock periods (after {F_SETTLE}), "
                         f"2 periods +- 1/2 apart, swinging at least dV/4 beyond VREF on both sides",
            "steps": steps}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m afcml.seqsim", description=__doc__.split("\n\n")[0])
    bench_args(ap, "buffer netlist for the drivers and loads (default cells/afcml_bufd_N/afcml_bufd_N.cdl, "
                   "N the cell's drive suffix)")
    args = ap.parse_args(argv)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        sup = load_supply(Path(args.supply))
        if args.corner not in sup["corners"]:
            raise NetlistError(f"unknown corner {args.corner} (supply file has {', '.join(sup['corners'])})")
        desc = cell_desc(args.cell, args.cell_yaml)
        if not (desc and desc.get("kind") == "sequential"):
            raise NetlistError(f"{args.cell}: cell.yaml does not describe a sequential cell")
        kind = (desc.get("sequential") or {}).get("type")
        if kind not in SEQ_TYPES:
            raise NetlistError(f"{args.cell}: sequential type {kind!r} not one of {', '.join(SEQ_TYPES)}")
        inputs = SEQ_TYPES[kind]
        subs = read_netlist(Path(args.netlist))
        cell = get_subckt(subs, args.cell, inputs + OUT_PINS + BIAS_PINS, args.netlist)
        drive = args.cell.rsplit("_", 1)[-1]
        bname = f"afcml_bufd_{drive}" if drive in ("1", "4") else "afcml_bufd_1"
        if args.drive is None:
            args.drive = str(REPO / "cells" / bname / f"{bname}.cdl")
        dsubs = read_netlist(Path(args.drive))
        buf = get_subckt(dsubs, bname if bname in dsubs else next(iter(dsubs)), BUF_PINS, args.drive)
        bsubs = read_netlist(Path(args.bias))
        bn = Path(args.bias).stem
        bias = get_subckt(bsubs, bn if bn.lower() in bsubs else next(iter(bsubs)), BIAS_PINS, args.bias)
        merged: dict = {}
        for src in (bsubs, dsubs, subs):
            for k, v in src.items():
                if k in merged and merged[k].body != v.body:
                    raise NetlistError(f"subckt {k} defined differently in two of the netlists")
                merged[k] = v
        res = check_seq(args, sup, kind, cell, buf, bias, merged, inputs,
                        (desc.get("sequential") or {}).get("state"))
    except (NetlistError, SimError, ValueError) as e:
        print(f"afcml.seqsim: error: {e}", file=sys.stderr)
        out.write_text(json.dumps({"cell": args.cell, "corner": args.corner, "pass": False,
                                   "error": str(e)}, indent=1))
        return 2
    out.write_text(json.dumps(res, indent=1))
    verdict = "PASS" if res["pass"] else "FAIL"
    extra = ""
    if "fmax" in res:
        extra = f", max toggle {res['fmax']['max_toggle_GHz']} GHz"
    print(f"afcml.seqsim: {res['cell']} {args.corner}: {verdict} ({res['ngspice_seconds']} s ngspice, "
          f"clk->Q {res['clk_to_q_ps']} ps{extra}) -> {out}")
    for f in res["failures"]:
        print(f"  FAIL: {f}")
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
