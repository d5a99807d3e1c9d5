"""Characterisation of the sequential cells for Liberty (afcml/seqchar.py).

  * fast: the stimulus (clock and data edges) keeps every ramp apart over the whole search range at
    the slowest transition, and each capture edge sees the data the test means; the pass / fail
    criterion on synthetic waveforms, with mutations (an output 20 % late, one that does not
    switch, one that glitches back, a latch that lets a held output flip) that must fail; the
    boundary of a bisection; the deck's own verdict lines read back; ngspice: the deck's verdict
    (judge_lines) on ideal waveforms agrees with Python's, a late or wrong-way output fails;
  * minimum pulse width, fast: a clock pulse narrower than its ramp (a triangle) and a wide one (a
    trapezoid) cross VREF at the stated times, and the deck's clock (alter_clock, evaluated here)
    is the same PWL; the pulse criterion on synthetic outputs just inside and just past each of
    its limits (one crossing, direction, 1.1 x the reference delay, dV/4 at the window's end);
    the divider's expected edge is the complement of Q before it; the table takes the wider
    capture and no value from a search with a problem;
  * build (after `make`): every sequential cell at both corners characterised without problems,
    the deck's verdicts agree with Python's re-judging, setup + hold > 0 (a capture window exists)
    and the clock-to-Q tables grow with the load; afcml_dff_1's record has both pulse widths.
"""
import json
import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from afcml import seqchar as sc  # noqa: E402
from afcml.sim import load_supply  # noqa: E402

from need import need_files  # noqa: E402
from simtools import needs_ngspice  # noqa: E402

SUP = load_supply()
VDD, DV, VREF = SUP["vdd"], SUP["dv"], SUP["vref"]
BUILD = REPO / "build"
SEQ = [f"afcml_{b}_{d}" for b in ("latch", "dff", "div2") for d in (1, 4)]


def ramps(edges, slew_ps):
    r = sc.ramp_s(slew_ps)
    return [(t - r / 2, t + r / 2) for t in sorted(edges)]


@pytest.mark.parametrize("test", ["setup", "hold"])
@pytest.mark.parametrize("off", [sc.OFFSET_PS[0], 0.0, sc.OFFSET_PS[1]])
def test_data_ramps_stay_apart_over_the_search_range(test, off):
    slow = max(sc.CONS_SLEWS_PS)
    edges = sc.cons_data(test, off * 1e-12, off * 1e-12)
    rs = ramps(edges, slow)
    assert edges == sorted(edges)
    assert all(a[1] < b[0] for a, b in zip(rs, rs[1:])), (test, off, rs)
    t_stop = sc.capture_times(sc.CONS_PERIOD)[3] + sc.CONS_PERIOD / 2 - 10e-12
    assert rs[0][0] > 0 and rs[-1][1] < t_stop


def test_latch_setup_reference_inside_transparency():
    """The largest setup offset puts the data edge after the latch opened fully (slowest clock):
    its D-to-Q delay is a transparent latch's, the reference the criterion needs."""
    tb = sc.capture_times(sc.CONS_PERIOD)[1]
    ck0, cke = sc.clock_edges("latch", 4, sc.CONS_PERIOD)
    r = sc.ramp_s(max(sc.CONS_SLEWS_PS))
    d_start = tb - sc.OFFSET_PS[1] * 1e-12 - r / 2
    opening = max(t for t in cke if t < tb)
    assert ck0 == 1 and opening + r / 2 <= d_start


def level(t, t_edge, up, tau=20e-12):
    """An output that switches at t_edge (crossing VREF there), exponential-ish ramp."""
    lo, hi = VDD - DV, VDD
    out = []
    for x in t:
        if x < t_edge - tau:
            v = lo if up else hi
        elif x > t_edge + tau:
            v = hi if up else lo
        else:
            f = (x - (t_edge - tau)) / (2 * tau)
            v = lo + DV * (f if up else 1 - f)
        out.append(v)
    return out


def times():
    return [k * 1e-12 for k in range(0, 3000)]


def search(kind, test, j):
    return sc.Search("x", test, j, (10.0, 10.0), kind)


def test_capture_passes_and_pushout_fails():
    t = times()
    s = search("dff", "setup", 0)               # captures 1 at edge B
    tb = sc.capture_times(sc.CONS_PERIOD)[1]
    ok, d = sc.capture(t, level(t, tb + 50e-12, True), s, 100.0, None, VREF)
    assert ok and d == pytest.approx(50e-12, abs=1e-12)
    assert sc.capture(t, level(t, tb + 54e-12, True), s, 20.0, d, VREF)[0]          # +8 %
    # mutation: 20 % later than the reference -> fails
    assert not sc.capture(t, level(t, tb + 60e-12, True), s, 20.0, d, VREF)[0]


def test_capture_mutations_fail():
    t = times()
    tb = sc.capture_times(sc.CONS_PERIOD)[1]
    s = search("dff", "setup", 0)
    flat = [VDD - DV] * len(t)
    assert not sc.capture(t, flat, s, 0.0, None, VREF)[0]                       # no capture
    wrong = level(t, tb + 50e-12, False)
    assert not sc.capture(t, wrong, s, 0.0, None, VREF)[0]                      # wrong direction
    up = level(t, tb + 50e-12, True)
    back = [u if x < tb + 150e-12 else w for x, u, w in zip(t, up, level(t, tb + 200e-12, False))]
    assert not sc.capture(t, back, s, 0.0, None, VREF)[0]                       # glitches back


def test_latch_hold_criterion():
    t = times()
    tb = sc.capture_times(sc.CONS_PERIOD)[1]
    s = search("latch", "hold", 0)                 # holds 1 after the closing edge B
    held = [VDD] * len(t)
    assert sc.capture(t, held, s, 0.0, None, VREF)[0]
    # mutation: the held output flips after the edge
    assert not sc.capture(t, level(t, tb + 30e-12, False), s, 0.0, None, VREF)[0]
    # mutation: it had flipped before the edge (data changed too early)
    assert not sc.capture(t, level(t, tb - 30e-12, False), s, 0.0, None, VREF)[0]


def test_boundary():
    rows = [(-16.0, False), (0.0, False), (8.0, True), (16.0, True), (176.0, True)]
    assert sc.boundary(rows) == (0.0, 8.0, None)
    # a pass below a failure does not count: the value is where passing holds from then on
    assert sc.boundary([(-16.0, True), (0.0, False), (8.0, True), (176.0, True)])[:2] == (0.0, 8.0)
    assert sc.boundary([(0.0, True), (176.0, False)])[2] == "the largest offset does not pass"
    assert "range" in sc.boundary([(0.0, True), (176.0, True)])[2]


def test_deck_verdict_lines_read_back():
    log = "junk\nB 0 s0_0 176 1\nB 1 s0_0 48 0\nB 1 s0_1 -16 1.00000e+00\n"
    assert sc.search_steps(log) == {"s0_0": [(0, 176.0, True), (1, 48.0, False)], "s0_1": [(1, -16.0, True)]}


def test_pwl_levels_and_order():
    p = sc.pwl([1e-9, 2e-9], 60.0, VDD - DV, VDD, 0, 3e-9)
    vals = [float(x) for x in p[4:-1].split()]
    ts, vs = vals[0::2], vals[1::2]
    assert ts == sorted(ts) and vs[0] == vs[-1] == pytest.approx(VDD - DV) and max(vs) == pytest.approx(VDD)
    assert ts[2] - ts[1] == pytest.approx(sc.ramp_s(60.0))


# ------------------------------------------------------------------------------ pulse width
def pwl_points(text):
    vals = [float(x) for x in text[4:-1].split()]
    return vals[0::2], vals[1::2]


@pytest.mark.parametrize("w_ps, full", [(30.0, False), (120.0, False), (260.0, True)])
def test_pulse_pwl_crosses_vref_at_stated_times(w_ps, full):
    """120 ps transition (200 ps ramp): 30 and 120 ps pulses are triangles short of VDD, 260 ps
    a trapezoid; each crosses VREF exactly at its two stated times, with the ramp's slope."""
    slew, t_r = 120.0, 1e-9
    ts, vs = pwl_points(sc.pwl([t_r, t_r + w_ps * 1e-12], slew, VDD - DV, VDD, 0, 3e-9))
    assert ts == sorted(ts)
    cr = sc.crossings(ts, vs, VREF, 0.0, 3e-9)
    assert [up for _, up in cr] == [True, False]
    assert cr[0][0] == pytest.approx(t_r, abs=1e-16) and cr[1][0] == pytest.approx(t_r + w_ps * 1e-12, abs=1e-16)
    top = max(vs)
    if full:
        assert top == pytest.approx(VDD) and len(ts) == 6
    else:
        # the apex: half the pulse up the ramp's slope (dV over the ramp), below VDD
        assert len(ts) == 5 and top < VDD
        assert top == pytest.approx(VREF + DV * (w_ps / 2) / (sc.ramp_s(slew) * 1e12), abs=1e-9)
    slopes = {round(abs(v1 - v0) / (t1 - t0) * 1e-9, 6)
              for t0, v0, t1, v1 in zip(ts, vs, ts[1:], vs[1:]) if v1 != v0}
    assert slopes == {round(DV / sc.ramp_s(slew) * 1e-9, 6)}


def deck_clock(s, w_ps):
    """The PWL points alter_clock gives ngspice for short phases of w_ps, evaluated in Python."""
    env = {}
    lines = sc.alter_clock(s, VDD - DV, VDD)
    for ln in lines[:-1]:
        name, expr = ln[4:].split(" = ", 1)
        expr = re.sub(r"\$m_\w+", repr(w_ps), expr).replace(" gt ", " > ")
        env[name] = float(eval(expr, {}, env))
    body = re.search(r"\[ (.*) \]", lines[-1]).group(1).split()
    vals = [env[x[2:]] if x.startswith("$&") else float(x) for x in body]
    return vals[0::2], vals[1::2]


@pytest.mark.parametrize("test", ["high", "low"])
@pytest.mark.parametrize("slew", sc.CONS_SLEWS_PS)
@pytest.mark.parametrize("w_ps", [sc.PULSE_PS[0], 57.0, sc.PULSE_PS[1]])
def test_deck_clock_is_the_pwl(test, slew, w_ps):
    s = sc.Pulse("x", test, 0, slew, "dff")
    ts, vs = deck_clock(s, w_ps)
    ref_t, ref_v = pwl_points(sc.pwl(sc.pulse_clock(test, "dff", (w_ps * 1e-12,) * 2), slew, VDD - DV, VDD, 0,
                                     sc.PULSE_T_STOP))
    # the same waveform (below the ramp the deck's third point lies on the way back, pwl draws the
    # apex alone), to the 5 digits of pwl's times: 0.05 ps on the 10 ps ramp's 21 mV / ps
    for t in [k * 1e-12 for k in range(0, int(sc.PULSE_T_STOP * 1e12))]:
        assert sc.value_at(ts, vs, t) == pytest.approx(sc.value_at(ref_t, ref_v, t), abs=1.1e-3), (t, test, slew)
    assert all(b > a for a, b in zip(ts, ts[1:]))             # ngspice warns at a repeated time
    want = sc.pulse_clock(test, "dff", (w_ps * 1e-12,) * 2)
    got = [t for t, _ in sc.crossings(ts, vs, VREF, 0.0, sc.PULSE_T_STOP)]
    assert got == pytest.approx(want, abs=1e-16)


@pytest.mark.parametrize("test", ["high", "low"])
@pytest.mark.parametrize("kind", ["latch", "dff", "div2"])
def test_pulse_stimulus(test, kind):
    """Every phase but the short ones at least PULSE_LONG at the widest pulse, the short phase
    of the test's polarity ending (low) or starting (high) at the capturing rising edge, D away
    from every clock ramp and set before each capture as the capture expects."""
    w = sc.PULSE_PS[1] * 1e-12
    pl = sc.pulse_plan(test, kind)
    edges = sc.pulse_clock(test, kind, (w, w))
    levels = [1 - k % 2 for k in range(len(edges))]          # level after each toggle (from low)
    for j, tc in enumerate(pl["caps"]):
        i = edges.index(tc)
        assert levels[i] == 1                                 # a rising crossing
        other = edges[i + 1] if test == "high" else edges[i - 1]
        assert abs(other - tc) == pytest.approx(w)
    gaps = [b - a for a, b in zip(edges, edges[1:])]
    assert sorted(gaps)[2] >= sc.PULSE_LONG - 1e-15 and pl["t_stop"] - edges[-1] >= sc.PULSE_LONG - 1e-15
    r = sc.ramp_s(max(sc.CONS_SLEWS_PS))
    for t in pl["d"]:
        assert min(abs(t - e) for e in edges) > r / 2 + sc.ramp_s(sc.PULSE_D_SLEW_PS) / 2
    if kind == "div2":
        assert pl["d"] == [] and len(edges) == (6 if test == "high" else 5)     # no recovery pulse
        return
    # D before capture j: 1 then 0; the recovery pulse between the captures sees D = 1
    d = pl["d"]
    assert d[0] < pl["caps"][0] < d[1] < pl["caps"][1]
    rec = [e for e in edges if pl["caps"][0] < e < d[1] and e not in (pl["caps"][0] + w,)]
    assert len(rec) == 2
    for s in (sc.Pulse("x", test, j, 120.0, kind) for j in range(2)):
        assert s.t_end < pl["t_stop"] and s.t_end - s.t_cap >= sc.PULSE_LONG - r / 2 - 1e-15


def pulse(kind="dff", j=0, test="high"):
    return sc.Pulse("x", test, j, 10.0, kind)


def out(t, edges, v0):
    """An output from level v0 through VREF at each time in edges, alternately (ramps of `level`)."""
    v, up = [VDD if v0 else VDD - DV] * len(t), not v0
    for te in edges:
        v = [a if x < te - 20e-12 else b for x, a, b in zip(t, v, level(t, te, up))]
        up = not up
    return v


def ptimes():
    return [k * 1e-12 for k in range(0, int(sc.PULSE_T_STOP * 1e12))]


REFS = {True: 50e-12, False: 50e-12}


def test_pulse_capture_delay_limit():
    t, s = ptimes(), pulse()
    ok, d = sc.pulse_capture(t, out(t, [s.t_cap + 50e-12], 0), s, None, SUP)
    assert ok and d == pytest.approx(50e-12, abs=1e-13)
    # 1.1 x the reference delay, just inside and just past
    assert sc.pulse_capture(t, out(t, [s.t_cap + 54.8e-12], 0), s, REFS, SUP)[0]
    assert not sc.pulse_capture(t, out(t, [s.t_cap + 55.2e-12], 0), s, REFS, SUP)[0]
    # the reference of the same Q edge counts
    assert not sc.pulse_capture(t, out(t, [s.t_cap + 54.8e-12], 0), s, {True: 40e-12, False: 60e-12}, SUP)[0]


def test_pulse_capture_once_and_direction():
    t, s = ptimes(), pulse()
    assert not sc.pulse_capture(t, [VDD - DV] * len(t), s, REFS, SUP)[0]                       # no capture
    assert not sc.pulse_capture(t, out(t, [s.t_cap + 50e-12, s.t_cap + 200e-12], 0), s, REFS, SUP)[0]  # and back
    assert not sc.pulse_capture(t, out(t, [s.t_cap + 50e-12], 1), s, REFS, SUP)[0]             # wrong way
    s1 = pulse(j=1)                                                                             # Q to 0
    assert sc.pulse_capture(t, out(t, [s1.t_cap + 50e-12], 1), s1, REFS, SUP)[0]
    assert not sc.pulse_capture(t, out(t, [s1.t_cap + 50e-12], 0), s1, REFS, SUP)[0]
    # a crossing before the window does not count (Q had moved already); one back just inside the
    # window's end does
    assert not sc.pulse_capture(t, out(t, [s.t_cap - 100e-12], 0), s, REFS, SUP)[0]
    assert not sc.pulse_capture(t, out(t, [s.t_cap + 50e-12, s.t_end - 5e-12], 0), s, REFS, SUP)[0]


@pytest.mark.parametrize("margin, ok", [(+2e-3, True), (-2e-3, False)])
def test_pulse_capture_end_level(margin, ok):
    """Q crosses once, on time, but settles at VREF + dV/4 +- 2 mV at the window's end."""
    t, s = ptimes(), pulse()
    top = VREF + DV / 4 + margin
    v = [VDD - DV if x < s.t_cap + 30e-12 else
         min(top, VDD - DV + (x - s.t_cap - 30e-12) / 40e-12 * DV) for x in t]
    got = sc.pulse_capture(t, v, s, REFS, SUP)
    assert got[0] is ok and got[1] is not None


def test_pulse_capture_div2_expects_the_complement():
    t = ptimes()
    s = pulse("div2", 0)
    assert sc.pulse_capture(t, out(t, [s.t_cap + 50e-12], 0), s, REFS, SUP)[0]         # 0 -> 1
    assert sc.pulse_capture(t, out(t, [s.t_cap + 50e-12], 1), s, REFS, SUP)[0]         # 1 -> 0 too
    assert not sc.pulse_capture(t, [VDD] * len(t), s, REFS, SUP)[0]                    # no toggle
    # the falling edge is held to the falling reference
    assert not sc.pulse_capture(t, out(t, [s.t_cap + 50e-12], 1), s, {True: 50e-12, False: 40e-12}, SUP)[0]


def test_pulse_boundary_and_table():
    rows = [(4.0, False), (36.0, False), (68.0, True), (132.0, True), (260.0, True)]
    assert sc.boundary(rows, "width") == (36.0, 68.0, None)
    assert sc.boundary([(4.0, True), (260.0, True)], "width")[2].startswith("every tested width down to 4 ps")
    assert sc.boundary([(4.0, False), (260.0, False)], "width")[2] == "the largest width does not pass"
    ps = [sc.Pulse("ph0", "high", j, 10.0, "dff") for j in range(2)] + \
         [sc.Pulse("ph1", "high", j, 120.0, "dff") for j in range(2)]
    f = {"value_ps": 57.0, "problem": None}
    found = {"ph0_0": f, "ph0_1": {**f, "value_ps": 61.0}, "ph1_0": f,
             "ph1_1": {"value_ps": 4.0, "problem": "every tested width down to 4 ps passes (at the range's end)"}}
    tab, probs = sc.pulse_table(ps, found)
    assert tab == {"high": {"10.0": 0.061, "120.0": None}}
    assert len(probs) == 1 and "capture 1 at clock 120 ps" in probs[0]


def test_pulse_check_refuses_what_it_cannot_judge(tmp_path):
    """pulse_check stops before ngspice on a test the cell has not, or a width past the long phases."""
    from afcml.sim import SimError

    def cell(name):
        return sc.Cell(name, REPO / "cells" / name / f"{name}.cdl", REPO / "cells" / "afcml_bias" / "afcml_bias.cdl",
                       "typ", SUP)
    with pytest.raises(SimError, match="no pulse test low"):
        sc.pulse_check(cell("afcml_latch_1"), {"low": {"10.0": 0.05}}, tmp_path)
    with pytest.raises(SimError, match="outside"):
        sc.pulse_check(cell("afcml_dff_1"), {"high": {"10.0": 0.5}}, tmp_path)
    assert not list(tmp_path.iterdir())


# ------------------------------------------------------------------------------ after `make`
needs_char = need_files(*[BUILD / "lib" / f"{c}_{k}.json" for c in SEQ for k in ("typ", "slow")])


@needs_char
@pytest.mark.parametrize("cell", SEQ)
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_characterised(cell, corner):
    r = json.loads((BUILD / "lib" / f"{cell}_{corner}.json").read_text())
    assert r["pass"] and not r["problems"], r["problems"]
    assert all(not s["deck_disagrees_at_ps"] for s in r["searches"].values())
    for edge in ("rise", "fall"):
        tab = r["arcs"]["CK->Q"]["delay"][edge]
        assert all(row == sorted(row) for row in tab)               # more load, more delay
    if r["type"] == "div2":
        assert r["constraints"] == {} and set(r["cin_pF"]) == {"CK"}
        return
    # setup (data edge e) + hold (the other edge after the capture) = the window data must be
    # stable in: positive
    for ds in range(2):
        for cs in range(2):
            for e, o in (("rise", "fall"), ("fall", "rise")):
                assert r["constraints"]["setup"][e][ds][cs] + r["constraints"]["hold"][o][ds][cs] > 0


def deck_verdict(tmp_path, s, edge_at, up, dref, name):
    """The deck's own pass / fail (judge_lines) on an ideal source standing in for Q."""
    from afcml.sim import run_ngspice
    lo, hi = VDD - DV, VDD
    a, b = (lo, hi) if up else (hi, lo)
    t_stop = sc.capture_times(sc.CONS_PERIOD)[3] + sc.CONS_PERIOD / 2
    src = "PWL(0 {a} {t0:g} {a} {t1:g} {b} {ts:g} {b})".format(a=a, b=b, t0=edge_at - 20e-12,
                                                              t1=edge_at + 20e-12, ts=t_stop)
    ctl = [".control", "set filetype=ascii", f"tran 1p {t_stop:g} 0 5p", "let n = length(time)",
           "let td = time[1,n-1]", "let tp = time[0,n-2]", f"set m_{s.name} = 0",
           f"set dref_{s.name} = {dref:g}", *sc.judge_lines(s, VREF, f"$m_{s.name}", False),
           'echo "V $&pass"', ".endc"]
    deck = "\n".join([f"* judge {name}", f"V{s.tag} q_{s.tag} 0 {src}", f"R1 q_{s.tag} 0 1k", *ctl, ".end", ""])
    log, _ = run_ngspice(deck, tmp_path / name)
    return float(next(l.split()[1] for l in log.splitlines() if l.startswith("V "))) > 0.5


@needs_ngspice
def test_deck_verdicts_match_python(tmp_path):
    t_b = sc.capture_times(sc.CONS_PERIOD)[1]
    dff = sc.Search("x", "setup", 0, (10.0, 10.0), "dff")          # captures 1 at edge B
    assert deck_verdict(tmp_path, dff, t_b + 54e-12, True, 50e-12, "ontime")
    assert not deck_verdict(tmp_path, dff, t_b + 60e-12, True, 50e-12, "late")       # > 10 % pushout
    assert not deck_verdict(tmp_path, dff, t_b + 50e-12, False, 50e-12, "wrong")     # wrong direction
    hold = sc.Search("x", "hold", 0, (10.0, 10.0), "latch")       # holds 1 after the closing edge B
    assert not deck_verdict(tmp_path, hold, t_b + 30e-12, False, 1.0, "flips")
    assert deck_verdict(tmp_path, hold, t_b - 300e-12, True, 1.0, "holds")


@need_files(BUILD / "lib" / "afcml_dff_1_typ.json")
def test_dff_record_has_pulse_widths():
    r = json.loads((BUILD / "lib" / "afcml_dff_1_typ.json").read_text())
    assert "pulse" in r, "no minimum pulse width in the record (characterised before the pulse bench?)"
    for test in ("high", "low"):
        got = r["pulse"][test]
        assert set(got) == {str(x) for x in sc.CONS_SLEWS_PS}
        assert all(v is not None and v > 0 for v in got.values()), (test, got)


@pytest.mark.parametrize("cell, ins", [("afcml_dff_1", ["D", "CK"]), ("afcml_div2_4", ["CK"])])
def test_sleep_bench_takes_sequential_cells(cell, ins):
    """afcml.sleepsim leak (the Liberty's sleep leakage) loads a sequential cell by its pins."""
    from afcml import sleepsim
    sc_, spec = sleepsim.load_cell(cell, REPO / "cells" / cell / f"{cell}.cdl")
    assert spec.inputs == ins and spec.outputs == ["Q", "QB"] and sc_.name == cell
