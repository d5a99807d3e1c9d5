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
    afterwards with interpolated crossings, and the table takes Python's verdicts);
  * pulse.cir one instance per test (high: the shortest high clock phase; low: the shortest low
    one; the latch: high only) and clock transition (CONS_SLEWS_PS), each with its own clock and
    two captures; the same bisection moves the falling crossing of each short phase (`alter` of
    the clock's PWL), from a reference at the widest pulse (PULSE_PS).  A pulse narrower than its
    ramp is a triangle that turns before the level (`pwl`).  `pulse_check` re-simulates given
    widths without bisection.

Pass / fail of a capture (CRITERION): the output crosses VREF exactly once inside the window, in
the direction of the captured value, and the delay to that crossing (from the clock edge for the
flip-flop, from the data edge for the latch's setup) stays within (1 + PUSHOUT) x the delay of
the reference (largest offset); for the latch's hold the output, holding, stays on the side of
VREF of the held value throughout the window.  The setup (hold) time is the smallest tested
offset above the largest failing one.  The minimum pulse width: PULSE_CRITERION.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from afcml.sim import (BIAS_FROM_OP, BIAS_PINS, BIAS_SET, NetlistError, SimError, bias_alone, cell_desc, crossing,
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
# minimum pulse width of the clock: the short phase's width (VREF to VREF) bisected over PULSE_PS,
# (260 - 4) / 2**8 = 1 ps; the phases around it PULSE_LONG long (every output settles in them)
PULSE_PS = (4.0, 260.0)
PULSE_RESOLUTION_PS = (PULSE_PS[1] - PULSE_PS[0]) / 2 ** N_BISECT
PULSE_LONG = 400e-12
PULSE_D_SLEW_PS = 10.0                  # D settles mid-way through a long phase: its transition plays no part
PULSE_CLOCK_TOL = 0.1e-12               # clock crossings against the stated times (PWL times to 5-6 digits)
# high: the shortest high phase, low: the shortest low phase.  The latch has no low test: a short
# closed phase between two transparent ones has no event to judge (Q follows D throughout).
PULSE_TESTS = {"latch": ["high"], "dff": ["high", "low"], "div2": ["high", "low"]}
PULSE_LATCH_LOW = ("not tested: a short closed phase between two transparent ones has no event to judge "
                   "(Q follows D throughout)")
PULSE_CRITERION = (f"minimum pulse width (the short clock phase, between its two VREF crossings): a capture "
                   f"passes when, from the capturing clock crossing (dff, div2: the rising edge; latch: the "
                   f"opening) to the end of the following long phase, Q crosses VREF exactly once, towards "
                   f"the expected value (dff, latch: D; div2: the complement of Q before the edge), "
                   f"with a delay from that crossing at most {1 + PUSHOUT:g} x that of the same Q edge at the "
                   f"widest pulse ({PULSE_PS[1]:g} ps), and ends the window at least dV/4 beyond VREF on the "
                   f"expected side; width = smallest tested width above the largest failing one, the larger "
                   f"of the two captures ({N_BISECT} bisection steps over {PULSE_PS[0]:g}.."
                   f"{PULSE_PS[1]:g} ps: {PULSE_RESOLUTION_PS:g} ps; long phases {PULSE_LONG * 1e12:g} ps)")


def ramp_s(slew_ps: float) -> float:
    """Full duration of a linear ramp whose 20-80 % transition is slew_ps."""
    return slew_ps / 0.6 * 1e-12


def pwl(edges: list[float], slew_ps: float, lo: float, hi: float, v0: int, t_stop: float) -> str:
    """A square wave from level v0 that toggles at each VREF crossing time in edges.  Two toggles
    closer than the ramp meet half way: the ramp runs on to an apex there, short of the level, and
    comes back with the same slope, so a pulse narrower than its transition still crosses VREF
    (lo + hi) / 2 at the stated times."""
    r = ramp_s(slew_ps)
    lv = (lo, hi)
    ts = sorted(edges)
    pts, v = [(0.0, lv[v0])], v0
    for i, t in enumerate(ts):
        if i == 0 or t - ts[i - 1] >= r:            # else the previous ramp's apex starts this one
            pts.append((t - r / 2, lv[v]))
        if i + 1 < len(ts) and ts[i + 1] - t < r:
            h = (ts[i + 1] - t) / 2
            pts.append((t + h, (lo + hi) / 2 + (hi - lo) * h / r * (1 if v == 0 else -1)))
        else:
            pts.append((t + r / 2, lv[1 - v]))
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


def bisect_control(searches: list, alter, judge, t_stop: float, vecs: list[str], circuit: str = "cons",
                   rng: tuple[float, float] = OFFSET_PS, fixed: dict | None = None) -> list[str]:
    """The reference transient (every search at rng[1]), then N_BISECT transients moving every
    search's value to the middle of its bracket (fixed {name: value}: one transient at those values
    instead); every step is written (CIRCUIT_K.raw) and logged (`B K NAME VALUE PASS`).
    alter(): the lines that move every instance's edges to $m_NAME; judge(s, value, ref): the lines
    that leave the deck's verdict in `pass`."""
    tran = [f"tran {T_STEP:g} {t_stop:g} 0 {T_MAX:g}", "let n = length(time)", "let td = time[1,n-1]",
            "let tp = time[0,n-2]"]
    ctl = [f"source {circuit}.cir", *BIAS_SET, *tran, f"write {circuit}_0.raw {' '.join(vecs)}"]
    for s in searches:
        ctl += judge(s, f"{rng[1]:g}", True)
        ctl += [f'echo "B 0 {s.name} {rng[1]:g} $&pass"', f"set lo_{s.name} = {rng[0]:g}",
                f"set hi_{s.name} = {rng[1]:g}"]
    for k in range(1, (N_BISECT if fixed is None else 1) + 1):
        for s in searches:
            ctl += ([f"let m = ($lo_{s.name} + $hi_{s.name})/2", f'set m_{s.name} = "$&m"'] if fixed is None
                    else [f"set m_{s.name} = {fixed[s.name]:.6g}"])
        ctl += alter()
        ctl += [*tran, f"write {circuit}_{k}.raw {' '.join(vecs)}"]
        for s in searches:
            ctl += judge(s, f"$m_{s.name}", False)
            ctl += [f'echo "B {k} {s.name} $m_{s.name} $&pass"',
                    f"let nhi = pass*$m_{s.name} + (1 - pass)*$hi_{s.name}",
                    f"let nlo = (1 - pass)*$m_{s.name} + pass*$lo_{s.name}",
                    f'set hi_{s.name} = "$&nhi"', f'set lo_{s.name} = "$&nlo"']
    return ctl


def cons_control(searches: list[Search], dslew: dict, t_stop: float, vecs: list[str], sup) -> list[str]:
    """The setup / hold bisection: every data edge moved by `alter_data`, judged by `judge_lines`."""
    lo_v, hi_v, vref = sup["vdd"] - sup["dv"], sup["vdd"], sup["vref"]
    tags = {s.tag: s.test for s in searches}
    return bisect_control(searches, lambda: [x for tag, test in tags.items()
                                             for x in alter_data(tag, test, dslew[tag], lo_v, hi_v, t_stop)],
                          lambda s, off, ref: judge_lines(s, vref, off, ref), t_stop, vecs)


BIAS_OP = [".control", "set filetype=ascii", "op", *BIAS_FROM_OP]


def arcs_control(t_stop: float, vecs: list[str]) -> list[str]:
    return ["source arcs.cir", *BIAS_SET, "op", "let pstat = -i(vddp)", 'echo "R op $&pstat"',
            f"tran {T_STEP:g} {t_stop:g} 0 {T_MAX:g}", f"write arcs.raw {' '.join(vecs)}"]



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


def rejudge(work: Path, searches: list, steps: dict, judge, circuit: str = "cons",
            rng: tuple[float, float] = OFFSET_PS, what: str = "offset", raws: dict | None = None) -> dict:
    """Per search: Python's verdict at every tested value, the deck's disagreements, the value.
    judge(d, s, x, refs) -> (pass, delay s) on the raw data d of a step at value x; refs is None at
    the reference step (step 0), after it {search name: the delay it measured there}."""
    raws = {} if raws is None else raws

    def data(k):
        return raws.setdefault(k, raw(work, f"{circuit}_{k}.raw"))

    refs = {}
    for s in searches:
        st = sorted(steps.get(s.name, []))
        if st and st[0][0] == 0:
            refs[s.name] = judge(data(0), s, st[0][1], None)[1]
    res = (rng[1] - rng[0]) / 2 ** N_BISECT
    out = {}
    for s in searches:
        rows, disagree = [], []
        for k, x, deck in sorted(steps.get(s.name, [])):
            ok, _ = judge(data(k), s, x, None if k == 0 else refs)
            rows.append((x, ok))
            if ok != deck:
                disagree.append(x)
        lo, v, prob = boundary(sorted(set(rows)), what)
        if not rows:
            prob = "no bisection steps in the log"
        elif v is not None and lo is not None and v - lo > 4 * res:
            prob = f"bracket {lo:g}..{v:g} ps wider than {4 * res:g} ps (deck and Python disagree)"
        dref = refs.get(s.name)
        out[s.name] = {"value_ps": v, "failing_ps": lo, "problem": prob, "deck_disagrees_at_ps": disagree,
                       "ref_delay_ps": None if dref is None else round(dref * 1e12, 2),
                       "tested": [[o, ok] for o, ok in rows]}
    return out


def boundary(rows: list[tuple[float, bool]],
             what: str = "offset") -> tuple[float | None, float | None, str | None]:
    """(largest failing value, smallest value from which on every tested one passes, problem)."""
    if not rows or not rows[-1][1]:
        return None, None, f"the largest {what} does not pass"
    i = len(rows) - 1
    while i > 0 and rows[i - 1][1]:
        i -= 1
    if i == 0:
        return None, rows[0][0], f"every tested {what} down to {rows[0][0]:g} ps passes (at the range's end)"
    return rows[i - 1][0], rows[i][0], None


# --------------------------------------------------------------------------------------------
# minimum pulse width of the clock
# --------------------------------------------------------------------------------------------
def pulse_plan(test: str, kind: str) -> dict:
    """Clock and data of one pulse instance (VREF crossing times, the clock starting low).  Two
    captures (j = 0: Q to 1, j = 1: Q to 0) at the rising crossings caps[j], each ending a short
    low phase (test low, falling at caps[j] - w) or starting a short high one (test high, falling
    at caps[j] + w); every other phase is at least PULSE_LONG long at the widest pulse.  A first
    wide pulse takes D = 0 into Q, and a wide recovery pulse between the captures takes D = 1
    again, so the second capture starts from Q = 1 whatever the first did.  D changes in the
    middle of the long phase before each short one (high: the low phase, the latch closed; low:
    the high phase).  div2: the same clock without the recovery pulse (each pulse toggles a
    divider: none restores its state), its captures its two toggles, whichever way they go.
    ends[j]: PULSE_LONG after the short phase at the widest pulse (the next clock toggle)."""
    L, W = PULSE_LONG, PULSE_PS[1] * 1e-12
    if test == "high":
        r0 = T_A + 2 * L
        rec = [r0 + W + L, r0 + W + 2 * L]
        caps = [r0, rec[1] + L]
        fixed, d = [T_A, T_A + L], [c - L / 2 for c in caps]
    else:
        r0 = T_A + L + W
        rec = [r0 + L, r0 + 2 * L]
        caps = [r0, rec[1] + L + W]
        fixed, d = [T_A], [T_A + L / 2, rec[1] + L / 2]
    if kind == "div2":
        rec, d = [], []
    ends = [c + (W if test == "high" else 0.0) + L for c in caps]
    return {"caps": caps, "fixed": sorted(fixed + rec), "d": d, "ends": ends, "t_stop": ends[1]}


def pulse_clock(test: str, kind: str, widths) -> list[float]:
    """The clock's toggle times with short phases of widths (w0, w1) in seconds (from low)."""
    pl = pulse_plan(test, kind)
    sign = 1 if test == "high" else -1
    return sorted(pl["fixed"] + pl["caps"] + [c + sign * w for c, w in zip(pl["caps"], widths)])


PULSE_T_STOP = max(pulse_plan(t, "dff")["t_stop"] for t in ("high", "low"))


class Pulse:
    """One pulse-width search: instance tag, test, which capture j (`pulse_plan`), clock transition."""

    def __init__(self, tag: str, test: str, j: int, slew: float, kind: str):
        self.tag, self.test, self.j, self.slew, self.kind = tag, test, j, slew, kind
        self.val = 1 - j
        self.name = f"{tag}_{j}"
        pl = pulse_plan(test, kind)
        self.t_cap = pl["caps"][j]
        # the window ends where the next clock ramp may start
        self.t_end = pl["ends"][j] - ramp_s(slew) / 2

    def window(self) -> tuple[float, float]:
        return self.t_cap, self.t_end


def pulse_circuit(b: Bench, kind: str, pairs: list[tuple[str, float]]) -> list[Pulse]:
    """One instance per (test, clock transition) of pairs, its own clock (widest pulses to begin
    with) and D; Q loaded with CONS_LOAD_FF."""
    w = PULSE_PS[1] * 1e-12
    out = []
    for i, (test, cs) in enumerate(pairs):
        tag = f"p{test[0]}{sum(t == test for t, _ in pairs[:i])}"
        b.source(f"VCK{tag}", f"ck_{tag}", pulse_clock(test, kind, (w, w)), cs, 0, PULSE_T_STOP)
        pins = {"CK": f"ck_{tag}"}
        if "D" in SEQ_TYPES[kind]:
            b.source(f"VD{tag}", f"d_{tag}", pulse_plan(test, kind)["d"], PULSE_D_SLEW_PS, 0, PULSE_T_STOP)
            pins["D"] = f"d_{tag}"
        b.dut(tag, pins, CONS_LOAD_FF, qb=False)
        b.vecs.append(f"v(ck_{tag})")
        out += [Pulse(tag, test, j, cs, kind) for j in range(2)]
    return out


def alter_clock(s: Pulse, lo: float, hi: float) -> list[str]:
    """ngspice lines that move instance s.tag's short phases to the widths in $m_TAG_0, $m_TAG_1
    (ps): the waveform of `pwl` with the short phases' times and levels as expressions.  Each
    short phase is four points whatever its width: m = the smaller of width and ramp; the second
    point ends the ramp (the apex below the ramp), the third starts the way back, (r - m) / 4 on
    along the returning ramp below the ramp (on it, so the waveform is the triangle's, and after
    the apex, so the times keep increasing: ngspice warns at every repeated PWL time)."""
    r = ramp_s(s.slew)
    pl = pulse_plan(s.test, s.kind)
    mid, dv = (lo + hi) / 2, hi - lo
    sign = 1 if s.test == "high" else -1
    out, pts = [], ["0", f"{lo:.6g}"]
    items = sorted([(t, None) for t in pl["fixed"]] + [(c, j) for j, c in enumerate(pl["caps"])])
    v = 0
    for n, (t, j) in enumerate(items):
        if j is None:
            pts += [f"{t - r / 2:.6g}", f"{(lo, hi)[v]:.6g}", f"{t + r / 2:.6g}", f"{(lo, hi)[1 - v]:.6g}"]
            v = 1 - v
            continue
        w = f"$m_{s.tag}_{j}*1e-12"
        # the short phase: from the level v, out to the apex and back (test high: rises at the
        # capture; low: falls w before it and rises at the capture)
        t0 = f"{t:.6g}" if sign > 0 else f"{t:.6g} - {w}"
        pm = "+" if sign > 0 else "-"
        out += [f"let wk{n} = {w}", f"let mk{n} = wk{n} - (wk{n} - {r:.6g})*(wk{n} gt {r:.6g})",
                f"let pa{n} = {t0} - {r / 2:.6g}", f"let pb{n} = {t0} + mk{n}/2",
                f"let pc{n} = {t0} + wk{n} - mk{n}/2 + ({r:.6g} - mk{n})/4",
                f"let pd{n} = {t0} + wk{n} + {r / 2:.6g}",
                f"let pv{n} = {mid:.6g} {pm} {dv:.6g}*mk{n}/{2 * r:.6g}",
                f"let pw{n} = {mid:.6g} {pm} {dv:.6g}*(mk{n}/2 - ({r:.6g} - mk{n})/4)/{r:.6g}"]
        pts += [f"$&pa{n}", f"{(lo, hi)[v]:.6g}", f"$&pb{n}", f"$&pv{n}", f"$&pc{n}", f"$&pw{n}",
                f"$&pd{n}", f"{(lo, hi)[v]:.6g}"]
    pts += [f"{PULSE_T_STOP:.6g}", f"{(lo, hi)[v]:.6g}"]
    return out + [f"alter @VCK{s.tag}[pwl] = [ {' '.join(pts)} ]"]


def pulse_judge_lines(s: Pulse, sup: dict, ref: bool) -> list[str]:
    """ngspice lines: the deck's verdict on capture s (PULSE_CRITERION) in `pass`.  At the
    reference (widest pulse) the delay and the direction of each capture are kept, and after an
    instance's second capture its rising and falling reference delays ($dru_TAG, $drd_TAG)."""
    vref, dv = sup["vref"], sup["dv"]
    t0, t1 = s.window()
    q = f"v(q_{s.tag})"
    L = [f"let w0 = {q}[0,n-2]", f"let w1 = {q}[1,n-1]", f"let sq = w1 gt {vref}", f"let sp = w0 gt {vref}",
         f"let inw = (td gt {t0:.6g}) * (td le {t1:.6g})", "let up = ((sq - sp) gt 0.5) * inw",
         "let dn = ((sp - sq) gt 0.5) * inw"]
    if s.kind == "div2":
        # the complement of Q before the edge (the first sample after the capturing crossing)
        L += [f"let at0 = (td gt {t0:.6g}) * (tp le {t0:.6g})", f"let xu = (mean(w1*at0)*(n-1)) lt {vref}"]
    else:
        L += [f"let xu = {s.val}"]
    # (e, no, c, i are ngspice constants: not used as names)
    L += ["let hit = xu*up + (1 - xu)*dn", "let oth = xu*dn + (1 - xu)*up",
          "let nhit = mean(hit)*(n-1)", "let noth = mean(oth)*(n-1)",
          f"let tx = tp + ({vref} - w0)*(td - tp)/(w1 - w0 + (w1 eq w0))",
          f"let dly = vecmin(tx*hit + 1*(1 - hit)) - {t0:.6g}",
          f"let at1 = (td gt {t1:.6g}) * (tp le {t1:.6g})", "let qe = mean(w1*at1)*(n-1)",
          f"let endok = xu*(qe ge {vref + dv / 4:.6g}) + (1 - xu)*(qe le {vref - dv / 4:.6g})",
          "let good = (nhit gt 0.5) * (nhit lt 1.5) * (noth lt 0.5) * endok"]
    if ref:
        L += [f'set dref_{s.name} = "$&dly"', f'set up_{s.name} = "$&xu"', "let pass = good"]
        if s.j == 1:
            a, b = f"{s.tag}_0", f"{s.tag}_1"
            L += [f"let ru = $up_{a}*$dref_{a} + $up_{b}*$dref_{b}",
                  f"let rd = (1 - $up_{a})*$dref_{a} + (1 - $up_{b})*$dref_{b}",
                  f'set dru_{s.tag} = "$&ru"', f'set drd_{s.tag} = "$&rd"']
        return L
    return L + [f"let pass = good * (dly le {1 + PUSHOUT:g}*(xu*$dru_{s.tag} + (1 - xu)*$drd_{s.tag}))"]


def pulse_control(searches: list[Pulse], vecs: list[str], sup: dict, fixed: dict | None = None) -> list[str]:
    """The pulse-width bisection (`bisect_control`; fixed: one transient at given widths)."""
    lo_v, hi_v = sup["vdd"] - sup["dv"], sup["vdd"]
    per_instance = {s.tag: s for s in searches}.values()
    return bisect_control(searches, lambda: [x for s in per_instance for x in alter_clock(s, lo_v, hi_v)],
                          lambda s, w, ref: pulse_judge_lines(s, sup, ref), PULSE_T_STOP, vecs,
                          "pulse", PULSE_PS, fixed)


def expects_rise(t, q, s: Pulse, vref: float) -> bool:
    """The expected Q edge of capture s: to D (Q to 1 at j = 0), or for the divider the complement
    of Q at the capturing crossing."""
    return value_at(t, q, s.t_cap) < vref if s.kind == "div2" else bool(s.val)


def pulse_capture(t, q, s: Pulse, refs: dict | None, sup: dict) -> tuple[bool, float | None]:
    """Python's verdict on capture s (PULSE_CRITERION) and the delay it measured.  refs: the
    reference delays {rising?: s} of this instance's Q edges at the widest pulse (None: this is
    the reference, no pushout test)."""
    vref, dv = sup["vref"], sup["dv"]
    t0, t1 = s.window()
    up = expects_rise(t, q, s, vref)
    cr = crossings(t, q, vref, t0, t1)
    if len(cr) != 1 or cr[0][1] != up:
        return False, None
    dly = cr[0][0] - t0
    end = value_at(t, q, t1)
    if (end - vref if up else vref - end) < dv / 4:
        return False, dly
    if refs is None:
        return True, dly
    ref = refs.get(up)
    return ref is not None and dly <= (1 + PUSHOUT) * ref, dly


def pulse_rejudge(work: Path, searches: list[Pulse], steps: dict, sup: dict) -> tuple[dict, list[str]]:
    """Python's verdict on every written step (the deck's `B` lines tell which widths), and a check
    that each instance's clock crossed VREF at the stated times in every step."""
    vref = sup["vref"]
    raws: dict = {}
    probs = []
    if not searches:
        return {}, probs
    d0 = raws.setdefault(0, raw(work, "pulse_0.raw"))
    ups = {s.name: expects_rise(d0["time"], d0[f"q_{s.tag}"], s, vref) for s in searches}
    tags = {s.tag: s for s in searches}
    for tag, s in tags.items():
        if ups[f"{tag}_0"] == ups[f"{tag}_1"]:
            probs.append(f"pulse {s.test} at {s.slew:g} ps: at the widest pulse both captures expect Q to "
                         f"{'rise' if ups[tag + '_0'] else 'fall'}")

    meas = {}

    def judge(d, s, w, refs):
        by_edge = None if refs is None else {ups[n]: refs.get(n) for n in (f"{s.tag}_0", f"{s.tag}_1")}
        ok, dly = pulse_capture(d["time"], d[f"q_{s.tag}"], s, by_edge, sup)
        meas[s.name, w] = None if dly is None else round(dly * 1e12, 2)
        return ok, dly

    found = rejudge(work, searches, steps, judge, "pulse", PULSE_PS, "width", raws)
    for s in searches:
        found[s.name]["delays_ps"] = [meas.get((s.name, w)) for w, _ in found[s.name]["tested"]]
    for tag, s in tags.items():
        per_k: dict = {}
        for j in range(2):
            for k, w, _ in steps.get(f"{tag}_{j}", []):
                per_k.setdefault(k, [None, None])[j] = w * 1e-12
        err = 0.0
        for k, ws in sorted(per_k.items()):
            d = raws.setdefault(k, raw(work, f"pulse_{k}.raw"))
            want = pulse_clock(s.test, s.kind, ws) if None not in ws else []
            got = [x for x, _ in crossings(d["time"], d[f"ck_{tag}"], vref, 0.0, PULSE_T_STOP)]
            if len(got) != len(want):
                probs.append(f"pulse {s.test} at {s.slew:g} ps, step {k}: the clock crosses VREF "
                             f"{len(got)} times, {len(want)} stated")
                continue
            err = max([err] + [abs(a - b) for a, b in zip(got, want)])
        for j in range(2):
            found[f"{tag}_{j}"]["clock_error_ps"] = round(err * 1e12, 3)
        if err > PULSE_CLOCK_TOL:
            probs.append(f"pulse {s.test} at {s.slew:g} ps: the clock crosses VREF up to "
                         f"{err * 1e12:.2f} ps from the stated times")
    return found, probs


def pulse_table(searches: list[Pulse], found: dict) -> tuple[dict, list[str]]:
    """{test: {clock transition: ns}}: per instance the larger of its two captures' widths."""
    tab, probs = {}, []
    for s in searches:
        f = found[s.name]
        if f["problem"]:
            probs.append(f"pulse {s.test} capture {s.j} at clock {s.slew:g} ps: {f['problem']}")
        row = tab.setdefault(s.test, {})
        key = str(s.slew)
        v = f["value_ps"]
        if v is None or f["problem"] or row.get(key, 0.0) is None:
            row[key] = None
        else:
            row[key] = max(row.get(key, 0.0), v)
    return {t: {k: None if v is None else sig(v / 1000) for k, v in row.items()} for t, row in tab.items()}, probs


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


def characterise(c: Cell, slews, loads, points, work: Path, pulse_slews=()) -> dict:
    """Arcs, pin capacitances, static power, (latch, dff) the setup / hold searches at the grid
    points and, at each clock transition of pulse_slews, the minimum pulse width searches, all in
    one ngspice process."""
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
        ctl += cons_control(searches, dslew, t_stop, cb.vecs, sup)
    pulses = []
    if pulse_slews:
        pb = c.bench()
        pulses = pulse_circuit(pb, c.kind, [(t, cs) for t in PULSE_TESTS[c.kind] for cs in pulse_slews])
        extra["pulse.cir"] = pb.text()
        ctl += pulse_control(pulses, pb.vecs, sup)
    deck = "\n".join(bias_alone(c.bias, c.bsubs, sup, c.corner)[0] + ctl + [".endc", ".end", ""])
    log, dt = run_ngspice(deck, work, extra=extra)
    d = raw(work, "arcs.raw")
    arcs, probs = parse_arcs(d, c.kind, st, slews, loads, sup)
    res = {"arcs": arcs, "cin_pF": pin_caps(d, c.kind, st, slews, len(loads), sup["dv"]),
           "static_power_uW": sig(op_current(log) * sup["vdd"] * 1e6, 4), "ngspice_seconds": round(dt, 1)}
    vref = sup["vref"]
    steps = search_steps(log)
    found = rejudge(work, searches, steps,
                    lambda d, s, off, refs: capture(d["time"], d[f"q_{s.tag}"], s, off,
                                                    None if refs is None else refs.get(s.name), vref))
    cons = {}
    for s in searches:
        f = found[s.name]
        if f["problem"]:
            probs.append(f"{s.test} {s.edge} at slews {s.point} ps: {f['problem']}")
        v = f["value_ps"]
        cons.setdefault(s.test, {}).setdefault(s.edge, {})[str(s.point)] = None if v is None else sig(v / 1000)
    res.update({"constraints": cons, "searches": found, "problems": probs})
    if pulse_slews:
        pfound, pprobs = pulse_rejudge(work, pulses, steps, sup)
        tab, tprobs = pulse_table(pulses, pfound)
        res.update({"pulse": tab, "pulse_searches": pfound})
        probs += pprobs + tprobs
    return res


def pulse_check(c: Cell, widths: dict, work: Path) -> list[dict]:
    """Re-simulate the pulse bench of cell c at given widths, without bisection.

    widths: {test: {clock transition ps: width ns}} in the shape of the record's "pulse" (tests
    "high", and "low" but for the latch; any clock transition; 0 < width <= PULSE_LONG).  One
    ngspice process in work: the bias point, then one instance per given (test, transition) as in
    the characterisation, a reference transient with its short phases at the widest pulse
    (PULSE_PS[1]: the delays the criterion compares with) and one transient with both short phases
    at the given width.  Returns one dict per capture, two per given width (high before low, the
    transitions in the order given): test, slew_ps, capture (0: Q to 1, 1: Q to 0; the divider:
    its first and second toggle), width_ns, pass (Python's verdict on the written waveform,
    PULSE_CRITERION: the one to use), deck_pass (ngspice's own), delay_ps (None when Q did not
    cross VREF once the expected way), ref_delay_ps.  The record's width is the larger of its two
    captures' (both passed there in the bisection, that one failed 1 ps below).  Raises SimError when
    ngspice fails, when a capture fails at the widest pulse or the clock did not cross VREF at the
    stated times (then no verdict means anything)."""
    unknown = sorted(set(widths) - set(PULSE_TESTS[c.kind]))
    if unknown:
        raise SimError(f"{c.name}: no pulse test {', '.join(unknown)} (it has {', '.join(PULSE_TESTS[c.kind])})")
    given = [(t, float(k), float(w) * 1000) for t in PULSE_TESTS[c.kind] if t in widths
             for k, w in widths[t].items()]
    bad = [w for *_, w in given if not 0 < w <= PULSE_LONG * 1e12]
    if bad:
        raise SimError(f"{c.name}: pulse widths {bad} ps outside (0, {PULSE_LONG * 1e12:g}] ps")
    b = c.bench()
    pulses = pulse_circuit(b, c.kind, [(t, k) for t, k, _ in given])
    fixed = {p.name: given[i // 2][2] for i, p in enumerate(pulses)}
    deck = "\n".join(bias_alone(c.bias, c.bsubs, c.sup, c.corner)[0] + BIAS_OP
                     + pulse_control(pulses, b.vecs, c.sup, fixed) + [".endc", ".end", ""])
    log, _ = run_ngspice(deck, work, extra={"pulse.cir": b.text()})
    steps = search_steps(log)
    found, probs = pulse_rejudge(work, pulses, steps, c.sup)
    out = []
    for p in pulses:
        f, st = found[p.name], sorted(steps.get(p.name, []))
        where = f"pulse {p.test} capture {p.j} at clock {p.slew:g} ps"
        if len(st) != 2:
            probs.append(f"{where}: {len(st)} steps in the log, 2 expected")
        elif not f["tested"][0][1]:
            probs.append(f"{where}: fails at the widest pulse ({PULSE_PS[1]:g} ps)")
        else:
            out.append({"test": p.test, "slew_ps": p.slew, "capture": p.j, "width_ns": fixed[p.name] / 1000,
                        "pass": f["tested"][1][1], "deck_pass": st[1][2], "delay_ps": f["delays_ps"][1],
                        "ref_delay_ps": f["ref_delay_ps"]})
    if probs:
        raise SimError(f"{c.name} {c.corner} pulse check in {work}: " + "; ".join(probs[:3]))
    return out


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
        res = characterise(c, SLEWS_PS, LOADS_FF, grid(CONS_SLEWS_PS), out.with_suffix(""), CONS_SLEWS_PS)
    except (NetlistError, SimError) as e:
        print(f"afcml.liberty: {args.cell} {args.corner}: {e}", file=sys.stderr)
        return 2
    res["constraints"] = tables(res["constraints"], CONS_SLEWS_PS)
    res.update({"cell": args.cell, "corner": args.corner, "type": c.kind, "inputs": SEQ_TYPES[c.kind],
                "outputs": OUT_PINS, "slews_ps": SLEWS_PS, "loads_fF": LOADS_FF,
                "cons_slews_ps": CONS_SLEWS_PS, "cons_load_fF": CONS_LOAD_FF, "criterion": CRITERION,
                "pulse_criterion": PULSE_CRITERION, "netlist": str(args.netlist)})
    if c.kind == "latch":
        res["pulse_not_tested"] = {"low": PULSE_LATCH_LOW}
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

