"""Tests for the sleep drivers (cells/afcml_sleep_1, cells/afcml_sleep_4) and afcml.sleepsim.

  * fast: the driver CDLs read with the kit device names and the stated pins; the structural
    check finds no undriven net in them and finds the planted one (sleep PMOS gate floating);
    the substrate-as-pin copy and the float resistors; the level tolerance; the YAML statements;
  * slow (ngspice): the four driver states at DC; the leak run-set on two cells passes with the
    sleep current under its derived bound; mutation: a copy of the driver with the sleep PMOS
    gate left floating must FAIL the sleep-leakage check (electrically, not only structurally);
  * the flow's wake-up bench (16 afcml_bufd_4 behind afcml_sleep_4, extracted, typ and slow):
    staged wakes and sleeps (build/sleep/wake.json; fails when not built).

Run: .venv/bin/python -m pytest tests/cases/test_sleep.py   (-m "not slow" for the fast ones)
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from afcml import cdl, sim, sleepsim  # noqa: E402

from simtools import PDK_ROOT, needs_ngspice  # noqa: E402

DRIVERS = ["afcml_sleep_1", "afcml_sleep_4"]
KIT = {"sg13_hv_pmos", "sg13_hv_nmos", "rsil", "ptap1", "ntap1"}


def driver_cdl(cell):
    return REPO / "cells" / cell / f"{cell}.cdl"


def float_copy(cell, dst: Path) -> Path:
    """The planted fault: the sleep PMOS (MPS) with its gate on a net nothing drives."""
    text = driver_cdl(cell).read_text()
    new, n = re.subn(r"^(MPS \S+) (\S+) ", r"\1 MPS_GATE_FLOAT ", text, flags=re.M)
    assert n == 1
    dst.write_text(new)
    return dst


def run_sleepsim(*args):
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    p = subprocess.run([sys.executable, "-m", "afcml.sleepsim", *args], cwd=REPO, env=env,
                       capture_output=True, text=True)
    return p


# ------------------------------------------------------------------------------------ fast
@pytest.mark.parametrize("cell", DRIVERS)
def test_driver_cdl_and_pins(cell):
    c = cdl.read(driver_cdl(cell), sleepsim.DRIVER_PINS)
    assert c.pins == sleepsim.DRIVER_PINS + ["VNW"]
    assert {d.model for d in c.devices} <= KIT
    desc = yaml.safe_load(open(REPO / "cells" / cell / "cell.yaml"))
    assert desc["kind"] == "sleep" and desc["tapless"] is False
    assert set(desc["pins"]) == set(sleepsim.DRIVER_PINS)
    # the sleep PMOS pulls VBP to VDD; its own ties are in the CDL
    mps = next(d for d in c.devices if d.name == "MPS")
    assert mps.model == "sg13_hv_pmos" and {mps.nets["D"], mps.nets["S"]} == {"VBP", "VDD"}
    assert any(d.model == "ptap1" for d in c.devices) and any(d.model == "ntap1" for d in c.devices)


@pytest.mark.parametrize("cell", DRIVERS)
def test_no_undriven_net_in_drivers(cell):
    sc = sleepsim.load_driver(driver_cdl(cell))
    assert sleepsim.undriven_nets(sc) == []


def test_floating_sleep_pmos_gate_is_found(tmp_path):
    sc = sleepsim.load_driver(float_copy("afcml_sleep_1", tmp_path / "f.cdl"))
    assert sleepsim.undriven_nets(sc) == ["mps_gate_float"]
    to_vdd = sleepsim.with_sub_pin(sc, "VDD", 1e9)
    assert to_vdd.pins[-1] == sleepsim.SUBPIN
    assert "RFLOAT_mps_gate_float mps_gate_float VDD 1e+09" in to_vdd.body
    assert not any(t == "0" for line in to_vdd.body for t in line.split())


def test_level_tolerance():
    x = [0.0, 0.01, 0.02, 0.03]
    i = [1.0, 1.05, 1.15, 1.3]
    assert sleepsim.level_tol(x, i, 1.1) == pytest.approx(0.015)
    assert sleepsim.level_tol(x, [1, 1, 1, 1], 1.1) == 0.03     # never rises: the sweep end


def test_yaml_statements():
    pkg = yaml.safe_load(open(REPO / "tech" / "package.yaml"))
    for pin in ("vdd_pin", "vss_pin"):
        assert pkg[pin] == {"l": 1e-9, "r": 0.1, "c": 1e-12}
    sl = yaml.safe_load(open(REPO / "tech" / "sleep.yaml"))
    assert isinstance(sl["leak"]["float_r"], float) and sl["leak"]["margin"] >= 1
    w = sl["wake"]
    assert w["t_wake"] < w["t_sleep"] < w["t_sleep"] + w["stage_delay"] < w["t_stop"]


# ------------------------------------------------------------------------------------ slow
DRIVER_STATES = {  # (SLEEP, SLEEPD) -> the block's VBP, VBN at DC (ideal bias sources)
    (1, 1): ("vdd", "vss"), (0, 1): ("bias", "bias"), (0, 0): ("bias", "bias"), (1, 0): ("bias", "vss")}


@pytest.mark.slow
@needs_ngspice
@pytest.mark.parametrize("cell", DRIVERS)
def test_driver_states_dc(cell, tmp_path):
    sup = sim.load_supply()
    vdd = sup["vdd"]
    sc = sleepsim.with_sub_pin(sleepsim.load_driver(driver_cdl(cell)))
    conn = sim.full_conn(sc, {"SLEEP": "s", "SLEEPD": "d", "VBP_I": "vbpi", "VBN_I": "vbni", "VBP": "vbp",
                              "VBN": "vbn", "VDD": "vdd", "VSS": "0", sleepsim.SUBPIN: "0"}, "t")
    deck = [sleepsim.header(sup, "typ", "driver states"), sim.subckt_text(sc, {}), f"VDD vdd 0 {vdd}",
            "VS s 0 0", "VD d 0 0", "VBPI vbpi 0 1.665", "VBNI vbni 0 1.397", sim.instance("X1", sc, conn),
            ".control", "set filetype=ascii"]
    for k, (s, d) in enumerate(DRIVER_STATES):
        deck += [f"alter VS dc = {s * vdd}", f"alter VD dc = {d * vdd}", "op", f"write st{k}.raw v(vbp) v(vbn)"]
    deck += [".endc", ".end", ""]
    sim.run_ngspice("\n".join(deck), tmp_path)
    want = {"vdd": vdd, "vss": 0.0}
    for k, (st, (wp, wn)) in enumerate(DRIVER_STATES.items()):
        r = sim.raw(tmp_path, f"st{k}.raw")
        assert r["vbp"][0] == pytest.approx(want.get(wp, 1.665), abs=2e-3), (st, "VBP")
        assert r["vbn"][0] == pytest.approx(want.get(wn, 1.397), abs=2e-3), (st, "VBN")


@pytest.mark.slow
@needs_ngspice
def test_leak_passes_with_derived_bounds(tmp_path):
    out = tmp_path / "leak.json"
    p = run_sleepsim("leak", "--cells", "afcml_bufd_1,afcml_and2d_4", "--corners", "typ,slow",
                     "--out", str(out))
    res = json.loads(out.read_text())
    assert p.returncode == 0, p.stdout + p.stderr
    assert res["pass"] and res["undriven_nets"] == []
    for c in ("typ", "slow"):
        rr = res["corners"][c]["resolutions"]["none"]
        assert rr["vbp"] == pytest.approx(3.3, abs=1e-3)
        for n, x in rr["cells"].items():
            assert 0 < x["i_sleep_nA"] <= x["bound_nA"], (c, n)
            assert x["bound_nA"] < 1e3                # a leakage bound, not a loose number
    # the bound is derived from the devices at the corner: hotter corner, larger bound
    b = {c: res["corners"][c]["resolutions"]["none"]["cells"]["afcml_bufd_1"]["bound_nA"] for c in ("typ", "slow")}
    assert b["slow"] > 5 * b["typ"]


@pytest.mark.slow
@needs_ngspice
def test_mutation_floating_sleep_pmos_gate_fails(tmp_path):
    """The sleep PMOS gate left floating: the sleep-leakage check must fail, and not only on the
    structural finding: with the undriven gate resolved to VDD the block's VBP leaves VDD."""
    out = tmp_path / "leak.json"
    p = run_sleepsim("leak", "--cells", "afcml_bufd_1", "--corners", "typ",
                     "--driver", str(float_copy("afcml_sleep_1", tmp_path / "float.cdl")), "--out", str(out))
    res = json.loads(out.read_text())
    assert p.returncode == 1, p.stdout + p.stderr
    assert not res["pass"]
    assert res["undriven_nets"] == ["mps_gate_float"]
    assert any("undriven" in f for f in res["failures"])
    assert any("undriven nets to VDD: block VBP" in f for f in res["failures"]), res["failures"]


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_flow_wake_staged_block(corner):
    """build/sleep/wake.json (make sleep: 16 x afcml_bufd_4 behind afcml_sleep_4, extracted netlists):
    the staged wake comes up and goes back to sleep with no HBT above vce_max, and bounces less
    than the abrupt one on both edges."""
    p = REPO / "build" / "sleep" / "wake.json"
    if not p.exists():
        pytest.fail(f"cannot run: {p} not built (make sleep)", pytrace=False)
    res = json.loads(p.read_text())
    assert res["pass"] and res["n"] == 16 and "pex" in res["block_netlist"], res.get("failures")
    st = res["corners"][corner]["staged"]
    assert st["awake"] and st["asleep_at_end"]
    assert st["i_block_active_mA"] == pytest.approx(16.0, rel=0.25)
    assert st["soa"]["warnings"] == 0          # no HBT above vce_max in the staged wake
    ab = res["corners"][corner]["abrupt"]
    assert "soa" in ab
    for ev in ("wake", "sleep"):
        assert abs(st[ev]["vdd_bounce_mV"]) < abs(ab[ev]["vdd_bounce_mV"])


def test_wake_soa_fails_the_staged_mode_only():
    """An HBT over vce_max in the staged wake fails the run; in the abrupt reference it is recorded
    (count and worst Vce) and reported, not failed; a warning before any circuit also fails."""
    warn = "Instance: q.xb1.x$45.qnpn13g2 Model: m Time: 7.1e-08 |Vce|={v} has exceeded Vce_max=1.6"
    mk = lambda: {"corners": {"typ": {"staged": {}, "abrupt": {}}}}   # noqa: E731
    res = mk()
    log = "\n".join([f"{sleepsim.MARK} wake_typ_staged", f"{sleepsim.MARK} wake_typ_abrupt",
                     warn.format(v=1.70), warn.format(v=1.65)])
    assert sleepsim.wake_soa(log, res, ["typ"]) == []
    assert res["corners"]["typ"]["abrupt"]["soa"] == {"warnings": 2, "vce_max_warned": 1.70}
    assert res["corners"]["typ"]["staged"]["soa"] == {"warnings": 0, "vce_max_warned": None}
    res = mk()
    log = "\n".join([f"{sleepsim.MARK} wake_typ_staged", warn.format(v=1.61), f"{sleepsim.MARK} wake_typ_abrupt"])
    fails = sleepsim.wake_soa(log, res, ["typ"])
    assert len(fails) == 1 and fails[0].startswith("wake_typ_staged: 1 ")
    assert sleepsim.wake_soa(warn.format(v=1.61), mk(), ["typ"])[0].startswith("deck: 1 ")
