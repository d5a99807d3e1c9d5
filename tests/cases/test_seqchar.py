"""Characterisation of the sequential cells for Liberty (afcml/seqchar.py).

  * fast: the stimulus (clock and data edges) keeps every ramp apart over the whole search range at
    the slowest transition, and each capture edge sees the data the test means; the pass / fail
    criterion on synthetic waveforms, with mutations (an output 20 % late, one that does not
    switch, one that glitches back, a latch that lets a held output flip) that must fail; the
    boundary of a bisection; the deck's own verdict lines read back; ngspice: the deck's verdict
    (judge_lines) on ideal waveforms agrees with Python's, a late or wrong-way output fails;
  * build (after `make`): every sequential cell at both corners characterised without problems,
    the deck's verdicts agree with Python's re-judging, setup + hold > 0 (a capture window exists)
    and the clock-to-Q tables grow with the load.
"""
import json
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


@pytest.mark.parametrize("cell, ins", [("afcml_dff_1", ["D", "CK"]), ("afcml_div2_4", ["CK"])])
def test_sleep_bench_takes_sequential_cells(cell, ins):
    """afcml.sleepsim leak (the Liberty's sleep leakage) loads a sequential cell by its pins."""
    from afcml import sleepsim
    sc_, spec = sleepsim.load_cell(cell, REPO / "cells" / cell / f"{cell}.cdl")
    assert spec.inputs == ins and spec.outputs == ["Q", "QB"] and sc_.name == cell
