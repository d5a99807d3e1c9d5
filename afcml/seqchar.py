"""Liberty characterisation of the sequential cells (latch, flip-flop, divide-by-2) with ngspice on
their extracted netlists: clock-to-output NLDM tables, setup and hold constraint tables, input pin
capacitance and static power.

    python -m afcml.liberty char --cell afcml_dff_1 --netlist build/pex/afcml_dff_1.spice
        --bias build/pex/afcml_bias.spice --corner typ --out build/lib/afcml_dff_1_typ.json
    (afcml.liberty's `char` hands a sequential cell to `char` here)

Bench (as afcml.liberty's logic bench): the bias cell's operating point is found alone and applied
to the cells by ideal VBP / VBN / VREF sources; inputs are ideal linear ramps (the table index is
the 20-80 % transition of the ramp, so an ideal source is what sets it), each output on a
capacitor.  Times are taken where signals cross VREF, transitions between 20 % and 80 % of dV.

One ngspice process per cell and corner:
  * arcs.cir  one instance per clock transition x load (SLEWS_PS x LOADS_FF): clock-to-Q and QB
    (both edges), for the latch also D-to-Q while transparent; pin capacitances; static power;
  * cons.cir  (latch, dff) one instance per grid point of data transition x clock transition
    (CONS_SLEWS_PS) and test (setup, hold); each instance holds two searches (the rising and the
    falling data edge), so all the searches of the cell run side by side in one transient.  A first
    transient at the largest offset gives each search its reference delay; then N_BISECT
    transients bisect every search's bracket at once (the deck moves each data edge with `alter`
    and decides pass / fail with ngspice vector arithmetic; Python re-judges every written step
    afterwards with interpolated crossings, and the table takes Python's verdicts).

Pass / fail of a capture (CRITERION): the output crosses VREF exactly once inside the window, in
the direction of the captured value, and the delay to that crossing (from the clock edge for the
flip-flop, from the data edge for the latch's setup) stays within (1 + PUSHOUT) x the delay of
the reference (largest offset); for the latch's hold the output, holding, stays on the side of
VREF of the held value throughout the window.  The setup (hold) time is the smallest tested
offset above the largest failing one.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from afcml.sim import (BIAS_PINS, NetlistError, SimError, bias_nodesets, cell_desc, crossing,
                       full_conn, get_subckt, header, instance, integrate, load_supply, raw,
                       read_netlist, run_ngspice, subckt_text, value_at)
from afcml.seqsim import OUT_PINS, SEQ_TYPES, state_nodesets

SLEWS_PS = [10.0, 40.0, 120.0]          # clock (latch: also data) transition, 20-80 %
LOADS_FF = [2.0, 10.0, 40.0]            # output load on Q and on QB
CONS_SLEWS_PS = [10.0, 120.0]           # setup / hold grid: data transition x clock transition
CONS_LOAD_FF = 10.0                     # Q and QB load in the setup / hold benches
PUSHOUT = 0.10
OFFSET_PS = (-80.0, 176.0)              # search range of setup / hold offsets
N_BISECT = 8                            # bisection steps: (176 + 80) / 2**8 = 1 ps
RESOLUTION_PS = (OFFSET_PS[1] - OFFSET_PS[0]) / 2 ** N_BISECT
PERIOD = 1e-9                           # arcs bench: capture edges one period apart
CONS_PERIOD = 0.8e-9                    # constraint bench
T_A = 0.2e-9
T_STEP, T_MAX = 1e-12, 5e-12
CRITERION = (f"capture: the output crosses VREF exactly once in the window (the half period after "
             f"the capturing edge; latch setup: from the data edge) towards the captured value, with a "
             f"delay at most {1 + PUSHOUT:g} x that at the largest offset; latch hold: the output stays "
             f"on the held side of VREF; setup / hold = smallest tested offset above the largest failing "
             f"one ({N_BISECT} bisection steps over {OFFSET_PS[0]:g}..{OFFSET_PS[1]:g} ps)")


def ramp_s(slew_ps: float) -> float:
    """Full duration of a linear ramp whose 20-80 % transition is slew_ps."""
    return slew_ps / 0.6 * 1e-12


def pwl(edges: list[float], slew_ps: float, lo: float, hi: float, v0: int, t_stop: float) -> str:
    """A square wave from level v0 that toggles at each VREF crossing time in edges."""
    r = ramp_s(slew_ps)
    lv = (lo, hi)
    pts, v = [(0.0, lv[v0])], v0
    for t in sorted(edges):
        pts += [(t - r / 2, lv[v]), (t + r / 2, lv[1 - v])]
        v = 1 - v
    pts.append((t_stop, lv[v]))
    return "PWL(" + " ".join(f"{t:.5g} {x:.6g}" for t, x in pts) + ")"


# --------------------------------------------------------------------------------------------
# stimulus: clock edges and data edges (VREF crossing times)
# --------------------------------------------------------------------------------------------
def capture_times(period: float) -> list[float]:
    """Capture edges A..D: rising clock for dff / div2, closing (falling) clock for the latch."""
    return [T_A + k * period for k in range(4)]


def clock_edges(kind: str, n: int, period: float) -> tuple[int, list[float]]:
    """(initial level, toggle times) of CK for n capture edges; the clock is high for half a
    period before (latch) or after (dff, div2) each capture edge."""
    caps = capture_times(period)[:n]
    if kind == "latch":
        return 1, sorted(caps + [t - period / 2 for t in caps[1:]])
    return 0, sorted(caps + [t + period / 2 for t in caps])


def arcs_stimulus(kind: str) -> dict:
    """Clock, data, and the timed events (from pin, event time) of the arcs bench."""
    if kind == "latch":
        # closed at 0.2 ns; D changes while closed, Q follows at the opening (CK -> Q); then D
        # toggles while transparent (D -> Q)
        cke = [T_A + k * PERIOD / 2 for k in range(4)]
        d = [T_A + PERIOD / 4, T_A + 1.25 * PERIOD, T_A + 2 * PERIOD, T_A + 2.5 * PERIOD]
        return {"ck": (1, cke), "d": (0, d), "t_stop": T_A + 3 * PERIOD,
                "events": [("CK", cke[1]), ("CK", cke[3]), ("D", d[2]), ("D", d[3])]}
    caps = capture_times(PERIOD)[:3]
    d = [] if kind == "div2" else [caps[0] + PERIOD / 2, caps[1] + PERIOD / 2]
    return {"ck": clock_edges(kind, 3, PERIOD), "d": (0, d), "t_stop": caps[2] + PERIOD / 2,
            "events": [("CK", caps[1]), ("CK", caps[2])]}


def cons_data(test: str, o1: float, o2: float) -> list[float]:
    """Data toggle times of one constraint instance (starting low), offsets in seconds.  setup: D
    rises o1 before capture edge B and falls o2 before edge D.  hold: D is high at B and falls o1
    after it, low at D and rises o2 after it (its other changes 0.4 periods before the edges)."""
    _, tb, tc, td = capture_times(CONS_PERIOD)
    if test == "setup":
        return [tb - o1, td - o2]
    e = 0.4 * CONS_PERIOD
    return [tb - e, tb + o1, tc - e, td - e, td + o2]


# the two searches of an instance: (capture edge index, captured value, Liberty data edge)
CAPTURES = {"setup": [(1, 1, "rise"), (3, 0, "fall")], "hold": [(1, 1, "fall"), (3, 0, "rise")]}


# --------------------------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------------------------
class Bench:
    """Circuit text of one bench: the cell, ideal bias sources, sources and instances added."""

    def __init__(self, cell, subs, sup, corner, state):
        vdd, dv = sup["vdd"], sup["dv"]
        self.cell, self.lo, self.hi, self.state = cell, vdd - dv, vdd, state
        self.lines = [header(sup, corner), subckt_text(cell, subs),
                      f"VDD vdd 0 {vdd}\nVDDP vddp 0 {vdd}\nVBPS vbp 0 {vdd - 1.9:.3f}\nVBNS vbn 0 1.4\n"
                      f"VREFS vref 0 {sup['vref']}"]
        self.vecs: list[str] = []

    def source(self, name: str, node: str, edges, slew_ps, v0, t_stop):
        self.lines.append(f"{name} {node} 0 {pwl(edges, slew_ps, self.lo, self.hi, v0, t_stop)}")

    def dut(self, tag: str, pins: dict[str, str], load_ff: float, vdd: str = "vdd", qb: bool = True):
        conn = {"VBP": "vbp", "VBN": "vbn", "VREF": "vref", "VDD": vdd, "VSS": "0",
                **pins, "Q": f"q_{tag}", "QB": f"qb_{tag}"}
        self.lines.append(instance(f"X{tag}", self.cell, full_conn(self.cell, conn, "cell")))
        self.lines += [f"CQ{tag} q_{tag} 0 {load_ff}f", f"CQB{tag} qb_{tag} 0 {load_ff}f"]
        self.lines += state_nodesets(f"X{tag}", self.cell, self.state, {0: self.lo, 1: self.hi})
        self.vecs += [f"v(q_{tag})"] + ([f"v(qb_{tag})"] if qb else [])

    def text(self) -> str:
        return "\n".join(self.lines + [".end", ""])


def arcs_bench(b: Bench, kind: str, slews, loads) -> dict:
    """One instance per clock transition x load; CK (and D) sources per transition."""
    st = arcs_stimulus(kind)
    t_stop = st["t_stop"]
    for si, s in enumerate(slews):
        b.source(f"VCK{si}", f"ck{si}", st["ck"][1], s, st["ck"][0], t_stop)
        if "D" in SEQ_TYPES[kind]:
            b.source(f"VD{si}", f"d{si}", st["d"][1], s, st["d"][0], t_stop)
        for li, c in enumerate(loads):
            pins = {"CK": f"ck{si}", **({"D": f"d{si}"} if "D" in SEQ_TYPES[kind] else {})}
            # the first instance alone on VDDP: its supply current is the static power
            b.dut(f"a{si}_{li}", pins, c, vdd="vddp" if si == li == 0 else "vdd")
    b.vecs += ["i(vck0)", "i(vddp)"] + (["i(vd0)"] if "D" in SEQ_TYPES[kind] else [])
    return st


class Search:
    """One setup / hold search: instance tag, test, which of its two captures, grid point."""

    def __init__(self, tag, test, j, point, kind):
        self.tag, self.test, self.j, self.point, self.kind = tag, test, j, point, kind
        self.k, self.val, self.edge = CAPTURES[test][j]
        self.name = f"{tag}_{j}"

    def window(self, off: str | float) -> tuple[str, float]:
        """(start, end) of the judged window; the start is an ngspice expression when off is."""
        t_cap = capture_times(CONS_PERIOD)[self.k]
        t1 = t_cap + CONS_PERIOD / 2 - 20e-12
        if self.kind == "latch" and self.test == "setup":
            return (f"({t_cap:.6g} - {off})" if isinstance(off, str) else t_cap - off), t1
        return (f"{t_cap:.6g}" if isinstance(off, str) else t_cap), t1


def cons_circuit(b: Bench, kind: str, points, tests) -> tuple[float, list[Search], dict]:
    """One instance per grid point and test, data edges at the largest offset to begin with;
    clock sources per clock transition.  -> stop time, searches, {tag: data slew}"""
    t_stop = capture_times(CONS_PERIOD)[3] + CONS_PERIOD / 2 - 10e-12
    ck0, cke = clock_edges(kind, 4, CONS_PERIOD)
    cks = sorted({cs for _, cs in points})
    for ci, cs in enumerate(cks):
        b.source(f"VCK{ci}", f"ck{ci}", [t for t in cke if t < t_stop], cs, ck0, t_stop)
    searches, dslew = [], {}
    hi = OFFSET_PS[1] * 1e-12
    for pi, (ds, cs) in enumerate(points):
        for test in tests:
            tag = f"{test[0]}{pi}"
            b.source(f"VD{tag}", f"d_{tag}", cons_data(test, hi, hi), ds, 0, t_stop)
            b.dut(tag, {"CK": f"ck{cks.index(cs)}", "D": f"d_{tag}"}, CONS_LOAD_FF, qb=False)
            searches += [Search(tag, test, j, (ds, cs), kind) for j in range(2)]
            dslew[tag] = ds
    return t_stop, searches, dslew


def alter_data(tag: str, test: str, ds: float, lo: float, hi: float, t_stop: float) -> list[str]:
    """ngspice lines that move instance tag's data edges to the offsets in $m_TAG_0, $m_TAG_1
    (ps): the PWL of `pwl` with its times as expressions."""
    r = ramp_s(ds)
    _, tb, tc, td = capture_times(CONS_PERIOD)
    e = 0.4 * CONS_PERIOD
    o1, o2 = f"$m_{tag}_0*1e-12", f"$m_{tag}_1*1e-12"
    toggles = ([f"{tb:.6g} - {o1}", f"{td:.6g} - {o2}"] if test == "setup" else
               [f"{tb - e:.6g}", f"{tb:.6g} + {o1}", f"{tc - e:.6g}", f"{td - e:.6g}", f"{td:.6g} + {o2}"])
    out, pts, v = [], ["0", f"{lo:.6g}"], 0
    for n, x in enumerate(toggles):
        out += [f"let ta{n} = {x} - {r / 2:.6g}", f"let tb{n} = {x} + {r / 2:.6g}"]
        pts += [f"$&ta{n}", f"{(lo, hi)[v]:.6g}", f"$&tb{n}", f"{(lo, hi)[1 - v]:.6g}"]
        v = 1 - v
    pts += [f"{t_stop:.6g}", f"{(lo, hi)[v]:.6g}"]
    return out + [f"alter @VD{tag}[pwl] = [ {' '.join(pts)} ]"]


def judge_lines(s: Search, vref: float, off: str, ref: bool) -> list[str]:
    """ngspice lines: the pass / fail of search s at offset off (an expression, ps) after a
    transient, as `pass` (the deck's own verdict; Python re-judges from the raw file); at the
    reference, its delay into $dref_NAME."""
    t0, t1 = s.window(f"{off}*1e-12")
    q = f"v(q_{s.tag})"
    L = [f"let w0 = {q}[0,n-2]", f"let w1 = {q}[1,n-1]", f"let sq = w1 gt {vref}", f"let sp = w0 gt {vref}",
         f"let inw = (td gt {t0}) * (td le {t1:.6g})", "let up = ((sq - sp) gt 0.5) * inw",
         "let dn = ((sp - sq) gt 0.5) * inw", "let nup = mean(up)*(n-1)", "let ndn = mean(dn)*(n-1)"]
    if s.kind == "latch" and s.test == "hold":
        wrong = "(1 - sq)" if s.val else "sq"
        return L + [f"let nw = mean({wrong} * inw)*(n-1)", "let pass = (nw lt 0.5)*((nup + ndn) lt 0.5)"]
    hit, other = ("up", "ndn") if s.val else ("dn", "nup")
    L += [f"let good = (mean({hit})*(n-1) gt 0.5) * (mean({hit})*(n-1) lt 1.5) * ({other} lt 0.5)",
          "let tx = tp + (" + f"{vref}" + " - w0)*(td - tp)/(w1 - w0 + (w1 eq w0))",
          f"let tc = vecmin(tx*{hit} + 1*(1 - {hit}))", f"let dly = tc - {t0}"]
    if ref:
        return L + [f'set dref_{s.name} = "$&dly"', "let pass = good"]
    return L + [f"let pass = good * (dly le {1 + PUSHOUT:g}*$dref_{s.name})"]


def bisect_control(searches: list[Search], dslew: dict, t_stop: float, vecs: list[str], sup) -> list[str]:
    """The reference transient, then N_BISECT transients moving every search's offset to the
    middle of its bracket; every step is written (cons_K.raw) and logged (`B K NAME OFFSET PASS`)."""
    lo_v, hi_v, vref = sup["vdd"] - sup["dv"], sup["vdd"], sup["vref"]
    tran = [f"tran {T_STEP:g} {t_stop:g} 0 {T_MAX:g}", "let n = length(time)", "let td = time[1,n-1]",
            "let tp = time[0,n-2]"]
    ctl = ["source cons.cir", *BIAS_ALTER, *tran, f"write cons_0.raw {' '.join(vecs)}"]
    for s in searches:
        ctl += judge_lines(s, vref, f"{OFFSET_PS[1]:g}", True)
        ctl += [f'echo "B 0 {s.name} {OFFSET_PS[1]:g} $&pass"', f"set lo_{s.name} = {OFFSET_PS[0]:g}",
                f"set hi_{s.name} = {OFFSET_PS[1]:g}"]
    for k in range(1, N_BISECT + 1):
        for s in searches:
            ctl += [f"let m = ($lo_{s.name} + $hi_{s.name})/2", f'set m_{s.name} = "$&m"']
        for tag in dict.fromkeys(s.tag for s in searches):
            test = next(s.test for s in searches if s.tag == tag)
            ctl += alter_data(tag, test, dslew[tag], lo_v, hi_v, t_stop)
        ctl += [*tran, f"write cons_{k}.raw {' '.join(vecs)}"]
        for s in searches:
            ctl += judge_lines(s, vref, f"$m_{s.name}", False)
            ctl += [f'echo "B {k} {s.name} $m_{s.name} $&pass"',
                    f"let nhi = pass*$m_{s.name} + (1 - pass)*$hi_{s.name}",
                    f"let nlo = (1 - pass)*$m_{s.name} + pass*$lo_{s.name}",
                    f'set hi_{s.name} = "$&nhi"', f'set lo_{s.name} = "$&nlo"']
    return ctl


BIAS_OP = [".control", "set filetype=ascii", "op", "let vbp0 = v(vbp)", "let vbn0 = v(vbn)",
           "let vref0 = v(vref)", 'set vbp0 = "$&vbp0"', 'set vbn0 = "$&vbn0"', 'set vref0 = "$&vref0"']
BIAS_ALTER = ["alter VBPS dc = $vbp0", "alter VBNS dc = $vbn0", "alter VREFS dc = $vref0"]


def arcs_control(t_stop: float, vecs: list[str]) -> list[str]:
    return ["source arcs.cir", *BIAS_ALTER, "op", "let pstat = -i(vddp)", 'echo "R op $&pstat"',
            f"tran {T_STEP:g} {t_stop:g} 0 {T_MAX:g}", f"write arcs.raw {' '.join(vecs)}"]


def bias_top(bias, bsubs, sup, corner) -> list[str]:
    vdd, dv = sup["vdd"], sup["dv"]
    bconn = full_conn(bias, {"VBP": "vbp", "VBN": "vbn", "VREF": "vref", "VDD": "vddb", "VSS": "0"}, "bias")
    return [header(sup, corner), subckt_text(bias, bsubs), f"VDDB vddb 0 {vdd}",
            instance("XBIAS", bias, bconn)] + bias_nodesets("XBIAS", bias, vdd, dv, bconn)


# --------------------------------------------------------------------------------------------
# measurements
# --------------------------------------------------------------------------------------------
def crossings(t, v, level, t0, t1) -> list[tuple[float, bool]]:
    """(time, rising) of every crossing of level inside [t0, t1]."""
    out = []
    for i in range(1, len(t)):
        if t[i] < t0 or t[i - 1] > t1:
            continue
        a, b = v[i - 1], v[i]
        if (a < level <= b) or (a > level >= b):
            out.append((t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a), b > a))
    return out


def edge_arc(t, v, t_in, sup) -> tuple[str, float, float] | None:
    """(output edge, delay, 20-80 % transition) of the first output crossing of VREF in the half
    period after the input's crossing at t_in; None when the output does not switch."""
    lo, dv, vref = sup["vdd"] - sup["dv"], sup["dv"], sup["vref"]
    t1 = t_in + PERIOD / 2 - 20e-12
    cr = crossings(t, v, vref, t_in, t1)
    if not cr:
        return None
    tc, up = cr[0]
    a, b = (lo + 0.2 * dv, lo + 0.8 * dv) if up else (lo + 0.8 * dv, lo + 0.2 * dv)
    ta, tb = crossing(t, v, a, up, t_in, t1), crossing(t, v, b, up, t_in, t1)
    if ta is None or tb is None:
        return None
    return ("rise" if up else "fall"), tc - t_in, tb - ta


def parse_arcs(d: dict, kind: str, st: dict, slews, loads, sup) -> tuple[dict, list[str]]:
    """NLDM tables {PIN->OUT: {delay|transition: {rise|fall: [[ns]]}}} from the arcs bench."""
    arcs, probs = {}, []
    t = d["time"]
    for si in range(len(slews)):
        for li in range(len(loads)):
            for pin, t_in in st["events"]:
                for o in OUT_PINS:
                    m = edge_arc(t, d[f"{o.lower()}_a{si}_{li}"], t_in, sup)
                    if m is None:
                        probs.append(f"{pin}->{o} at {t_in * 1e9:.2f} ns, slew {slews[si]:g} ps, "
                                     f"load {loads[li]:g} fF: no output transition")
                        continue
                    arc = arcs.setdefault(f"{pin}->{o}", {"delay": {}, "transition": {}})
                    for key, val in (("delay", m[1]), ("transition", m[2])):
                        tab = arc[key].setdefault(m[0], [[None] * len(loads) for _ in slews])
                        tab[si][li] = sig(val * 1e9)
    return arcs, probs


def pin_caps(d: dict, kind: str, st: dict, slews, n_load: int, dv: float) -> dict:
    """Input capacitance: the charge the fastest source delivers over its rising edge (and 100 ps
    after), per instance, over the swing."""
    r = ramp_s(slews[0])
    out = {}
    edges = {"CK": next(tt for p, tt in st["events"] if p == "CK")}
    if "D" in SEQ_TYPES[kind]:
        edges["D"] = st["d"][1][0]
    for p, te in edges.items():
        q = integrate(d["time"], d[f"i(v{p.lower()}0)"], te - r / 2, te + r / 2 + 100e-12)
        out[p] = sig(abs(q) / n_load / dv * 1e12)
    return out


def sig(x: float, n: int = 3) -> float:
    return float(f"{x:.{n}g}")


def capture(t, q, s: Search, off_ps: float, dref: float | None, vref: float) -> tuple[bool, float | None]:
    """Python's verdict on search s at offset off_ps (CRITERION) and the delay it measured."""
    t0, t1 = s.window(off_ps * 1e-12)
    cr = crossings(t, q, vref, t0, t1)
    if s.kind == "latch" and s.test == "hold":
        return not cr and (value_at(t, q, t0) > vref) == bool(s.val), None
    if len(cr) != 1 or cr[0][1] != bool(s.val):
        return False, None
    dly = cr[0][0] - t0
    return dref is None or dly <= (1 + PUSHOUT) * dref, dly


def search_steps(log: str) -> dict[str, list[tuple[int, float, bool]]]:
    """{search: [(step, offset ps, deck verdict)]} from the deck's `B` lines."""
    out: dict = {}
    for line in log.splitlines():
        t = line.split()
        if len(t) == 5 and t[0] == "B":
            out.setdefault(t[2], []).append((int(t[1]), float(t[3]), float(t[4]) > 0.5))
    return out


def rejudge(work: Path, searches: list[Search], steps: dict, vref: float) -> dict:
    """Per search: Python's verdict at every tested offset, the deck's disagreements, the value."""
    raws = {}
    out = {}
    for s in searches:
        rows, dref, disagree = [], None, []
        for k, off, deck in sorted(steps.get(s.name, [])):
            d = raws.setdefault(k, raw(work, f"cons_{k}.raw"))
            ok, dly = capture(d["time"], d[f"q_{s.tag}"], s, off, dref, vref)
            if k == 0:
                dref = dly
            rows.append((off, ok))
            if ok != deck:
                disagree.append(off)
        lo, v, prob = boundary(sorted(set(rows)))
        if not rows:
            prob = "no bisection steps in the log"
        elif v is not None and lo is not None and v - lo > 4 * RESOLUTION_PS:
            prob = f"bracket {lo:g}..{v:g} ps wider than {4 * RESOLUTION_PS:g} ps (deck and Python disagree)"
        out[s.name] = {"value_ps": v, "failing_ps": lo, "problem": prob, "deck_disagrees_at_ps": disagree,
                       "ref_delay_ps": None if dref is None else round(dref * 1e12, 2),
                       "tested": [[o, ok] for o, ok in rows]}
    return out


def boundary(rows: list[tuple[float, bool]]) -> tuple[float | None, float | None, str | None]:
    """(largest failing offset, smallest offset from which on every tested one passes, problem)."""
    if not rows or not rows[-1][1]:
        return None, None, "the largest offset does not pass"
    i = len(rows) - 1
    while i > 0 and rows[i - 1][1]:
        i -= 1
    if i == 0:
        return None, rows[0][0], f"every tested offset down to {rows[0][0]:g} ps passes (at the range's end)"
    return rows[i - 1][0], rows[i][0], None


# --------------------------------------------------------------------------------------------
# characterisation
# --------------------------------------------------------------------------------------------
class Cell:
    """A sequential cell, its bias cell and corner: what every bench of it needs."""

    def __init__(self, name: str, netlist: Path, bias_netlist: Path, corner: str, sup: dict):
        desc = cell_desc(name)
        if not desc or desc.get("kind") != "sequential":
            raise NetlistError(f"cells/{name}/cell.yaml: not a sequential cell")
        seq = desc.get("sequential") or {}
        self.name, self.kind, self.corner, self.sup = name, seq.get("type"), corner, sup
        if self.kind not in SEQ_TYPES:
            raise NetlistError(f"cells/{name}/cell.yaml: sequential type {self.kind!r} unknown")
        self.state = seq.get("state")
        self.subs = read_netlist(netlist)
        self.sc = get_subckt(self.subs, name, SEQ_TYPES[self.kind] + OUT_PINS + BIAS_PINS, netlist)
        self.bsubs = read_netlist(bias_netlist)
        self.bias = get_subckt(self.bsubs, bias_netlist.stem, BIAS_PINS, bias_netlist)
        self.tests = [] if self.kind == "div2" else ["setup", "hold"]

    def bench(self) -> Bench:
        return Bench(self.sc, self.subs, self.sup, self.corner, self.state)


def characterise(c: Cell, slews, loads, points, work: Path) -> dict:
    """Arcs, pin capacitances, static power and (latch, dff) the setup / hold searches at the
    grid points, all in one ngspice process."""
    sup = c.sup
    b = c.bench()
    st = arcs_bench(b, c.kind, slews, loads)
    extra = {"arcs.cir": b.text()}
    ctl = BIAS_OP + arcs_control(st["t_stop"], b.vecs)
    searches = []
    if c.tests:
        cb = c.bench()
        t_stop, searches, dslew = cons_circuit(cb, c.kind, points, c.tests)
        extra["cons.cir"] = cb.text()
        ctl += bisect_control(searches, dslew, t_stop, cb.vecs, sup)
    deck = "\n".join(bias_top(c.bias, c.bsubs, sup, c.corner) + ctl + [".endc", ".end", ""])
    log, dt = run_ngspice(deck, work, extra=extra)
    d = raw(work, "arcs.raw")
    arcs, probs = parse_arcs(d, c.kind, st, slews, loads, sup)
    res = {"arcs": arcs, "cin_pF": pin_caps(d, c.kind, st, slews, len(loads), sup["dv"]),
           "static_power_uW": sig(op_current(log) * sup["vdd"] * 1e6, 4), "ngspice_seconds": round(dt, 1)}
    found = rejudge(work, searches, search_steps(log), sup["vref"]) if searches else {}
    cons = {}
    for s in searches:
        f = found[s.name]
        if f["problem"]:
            probs.append(f"{s.test} {s.edge} at slews {s.point} ps: {f['problem']}")
        v = f["value_ps"]
        cons.setdefault(s.test, {}).setdefault(s.edge, {})[str(s.point)] = None if v is None else sig(v / 1000)
    res.update({"constraints": cons, "searches": found, "problems": probs})
    return res


def op_current(log: str) -> float:
    for line in log.splitlines():
        t = line.split()
        if len(t) == 3 and t[:2] == ["R", "op"]:
            return float(t[2])
    raise SimError("no static operating point in the ngspice log")


def grid(slews) -> list[tuple[float, float]]:
    """Constraint grid points (data transition, clock transition), data transition major."""
    return [(ds, cs) for ds in slews for cs in slews]


def tables(cons: dict, slews) -> dict:
    """{test: {edge: [[ns per clock transition] per data transition]}}"""
    return {t: {e: [[v[str((ds, cs))] for cs in slews] for ds in slews] for e, v in edges.items()}
            for t, edges in cons.items()}


def char(args) -> int:
    sup = load_supply(Path(args.supply)) if args.supply else load_supply()
    out = Path(args.out)
    try:
        c = Cell(args.cell, Path(args.netlist), Path(args.bias), args.corner, sup)
        res = characterise(c, SLEWS_PS, LOADS_FF, grid(CONS_SLEWS_PS), out.with_suffix(""))
    except (NetlistError, SimError) as e:
        print(f"afcml.liberty: {args.cell} {args.corner}: {e}", file=sys.stderr)
        return 2
    res["constraints"] = tables(res["constraints"], CONS_SLEWS_PS)
    res.update({"cell": args.cell, "corner": args.corner, "type": c.kind, "inputs": SEQ_TYPES[c.kind],
                "outputs": OUT_PINS, "slews_ps": SLEWS_PS, "loads_fF": LOADS_FF,
                "cons_slews_ps": CONS_SLEWS_PS, "cons_load_fF": CONS_LOAD_FF, "criterion": CRITERION,
                "netlist": str(args.netlist)})
    need = ["CK->Q", "CK->QB"] + (["D->Q", "D->QB"] if c.kind == "latch" else [])
    res["problems"] += [f"no {a} arc" for a in need if a not in res["arcs"]]
    res["problems"] += [f"{a} {k} {e}: incomplete table" for a, r in res["arcs"].items() for k in r
                        for e, tab in r[k].items() if any(v is None or v <= 0 for row in tab for v in row)]
    res["pass"] = not res["problems"]
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(res, indent=1))
    tmp.replace(out)
    print(f"afcml.liberty: {args.cell} {args.corner}: {len(res['arcs'])} arcs, "
          f"{'ok' if res['pass'] else 'PROBLEMS ' + '; '.join(res['problems'][:3])} "
          f"(ngspice {res['ngspice_seconds']} s)")
    return 0 if res["pass"] else 1

