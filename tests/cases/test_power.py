"""Tests for the power model (afcml.power, afcml.gating, afcml.cmospower) and the sleep benches on
extracted netlists.

  * fast: the charge and short-circuit bookkeeping of afcml.gating on tiny waves with known
    answers; eq. 9 and the effective capacitances; the identity checker passes a consistent record
    and catches each damaged one (mutations: P_active 10 % off, E_ON 10 % off, E_OFF 10 % off,
    P_AV 10 % off, the per-cycle energy 10 % off); afcml.power names the missing input file;
    afcml.cmospower rejects a kit cell with the wrong pin order; the charge model's terms; I_S
    refused when a device other than the tail resistors reaches VSS; merging corner runs;
  * the flow's result (build/power/power.json, fails when not built): complete, and every identity
    it fails is a row of the unmet list (the rows read it: tech/spec.yaml uc3.*);
  * slow (ngspice): the kit CMOS bench on one function gives a power rising in f; the sleep
    leakage check on the extracted driver and cells (build/pex, made by `make`) passes, and with
    the extracted driver's sleep PMOS gate left floating it fails.

Run: .venv/bin/python -m pytest tests/cases/test_power.py   (-m "not slow" for the fast ones)
"""
import copy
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

from afcml import cmospower, gating, power  # noqa: E402
from afcml.sim import Subckt  # noqa: E402

from need import require  # noqa: E402
from simtools import PDK_ROOT, needs_ngspice  # noqa: E402

PEX = REPO / "build" / "pex"
TOL = yaml.safe_load(open(REPO / "tech" / "power.yaml"))["tol"]


# ------------------------------------------------------------------------------------ fast
def test_spice_values_and_net_caps():
    assert gating.spice_value("0.5f") == pytest.approx(0.5e-15)
    assert gating.spice_value("2e-15") == pytest.approx(2e-15)
    sc = Subckt("t", ["A", "B"], ["C1 a b 1f", "C2 a 0 2f", "Xm1 b a 0 0 sg13_hv_nmos w=1u l=1u"])
    assert gating.net_caps(sc) == pytest.approx({"a": 3e-15, "b": 1e-15, "0": 2e-15})
    with pytest.raises(Exception):
        gating.spice_value("1xf")


def waves(**kw):
    n = len(next(iter(kw.values())))
    return {"time": [i * 1e-9 for i in range(n)], **kw}


def test_charges_of_a_linear_cap_and_its_stored_energy():
    """A 10 fF cap to ground charged 0 -> 3 V in the ON window and discharged in the OFF window."""
    tr = waves(**{"xdrv.x": [0, 0, 1, 2, 3, 3, 3, 3, 2, 1, 0, 0]})
    sched = {"t1": 1e-9, "t2": 6e-9}
    pw = {"gating": {"w_on": 4e-9, "w_off": 5e-9}}
    q = gating.charges(tr, ["x"], [("xdrv.x", 10e-15, None, 1)], sched, pw)["x"]
    assert q["on"]["q_up_fC"] == pytest.approx(30.0) and q["on"]["q_down_fC"] == pytest.approx(0.0)
    assert q["off"]["q_down_fC"] == pytest.approx(30.0)
    assert q["on"]["w_fJ"] == pytest.approx(0.5 * 10 * 9)        # 1/2 C V^2
    # a coupling term to a net moving the same way halves what the net takes
    tr["y"] = [v / 2 for v in tr["xdrv.x"]]
    q2 = gating.charges(tr, ["x"], [("xdrv.x", 10e-15, None, 1), ("xdrv.x", 10e-15, "y", 1)], sched, pw)["x"]
    assert q2["on"]["q_up_fC"] == pytest.approx(15.0)


def test_crowbar_is_the_overlap_of_pull_up_and_pull_down():
    """Net x: 10 uA in through the PMOS from VDD, 4 uA out through the NMOS to VSS for 2 ns:
    4 uA x 2 ns = 8 fC of short-circuit charge, x VDD in energy."""
    tr = waves(**{"xdrv.x": [1.0] * 6, "vbpi": [1.6] * 6,
                  "i(@n.xdrv.mp.nsg13_hv_pmos[ids])": [0, 10e-6, 10e-6, 10e-6, 0, 0],
                  "i(@n.xdrv.mn.nsg13_hv_nmos[ids])": [0, 4e-6, 4e-6, 4e-6, 0, 0]})
    terms = {"x": [("p", "vdd", "@n.xdrv.mp.nsg13_hv_pmos[ids]"), ("n", None, "@n.xdrv.mn.nsg13_hv_nmos[ids]")]}
    cb = gating.crowbar(tr, terms, {"t1": 0.0, "t2": 5e-9}, {"gating": {"w_on": 5e-9, "w_off": 0.0}}, 3.3)
    assert cb["x"]["on"]["q_fC"] == pytest.approx(4e-6 * 3e-9 * 1e15)     # trapezoid over 0..4 ns
    assert cb["x"]["on"]["e_fJ"] == pytest.approx(3.3 * cb["x"]["on"]["q_fC"])


def test_crowbar_terms_of_an_inverter():
    sc = Subckt("inv", ["A", "Y", "VDD", "VSS"], ["Xp Y A VDD VDD sg13_hv_pmos w=1u l=1u",
                                                 "Xn Y A 0 0 sg13_hv_nmos w=1u l=1u"])
    t = gating.crowbar_terms(sc, {"y"})
    assert sorted((k, o) for k, o, _ in t["y"]) == [("n", None), ("p", "vdd")]


def test_effective_caps_and_eq9():
    q = {"a": {"on": {"q_up_fC": 33.0, "q_down_fC": 0.0}, "off": {"q_up_fC": 0.0, "q_down_fC": 33.0}},
         "vbp": {"on": {"q_up_fC": 0.0, "q_down_fC": 170.0, "v1": 1.6}, "off": {}},
         "vbn": {"on": {"q_up_fC": 140.0, "q_down_fC": 0.0, "v1": 1.4}, "off": {}}}
    cg = power.effective_caps(q, 3.3)
    assert cg["c_g1"] == pytest.approx(10e-15) and cg["c_g2"] == pytest.approx(100e-15)
    assert cg["c_g3"] == pytest.approx(100e-15)
    want = 0.5 * 10e-15 * 3.3 ** 2 + 0.5 * 100e-15 * 1.7 ** 2 + 0.5 * 100e-15 * 1.4 ** 2
    assert power.eq9(cg, 3.3) == pytest.approx(want)


def good_records():
    cells = {"afcml_bufd_1": {"corners": {"typ": {"p_active_uW": 825.0, "vdd_is_uW": 825.0}}}}
    gates = {"16 x afcml_bufd_1 / d": {"typ": {"e_on_pJ": 2.0, "eq9_sc_pJ": 2.02, "e_off_pJ": 2.1,
                                              "eq10_sc_pJ": 2.05, "cycle_pJ": 4.0, "eq9_10_sc_pJ": 4.07,
                                              "p_av_meas_mW": 7.1, "eq11_mW": 7.05}}}
    return cells, gates


def test_checker_passes_consistent_records():
    assert power.checks(*good_records(), TOL) == []


@pytest.mark.parametrize("where,key,what", [
    ("cells", "p_active_uW", "P_active vs VDD I_S"),
    ("gates", "e_on_pJ", "E_ON vs eq. 9"),
    ("gates", "e_off_pJ", "E_OFF vs eq. 10"),
    ("gates", "cycle_pJ", "per cycle"),
    ("gates", "p_av_meas_mW", "P_AV of the schedule vs eq. 11")])
def test_mutation_record_off_by_10_percent_is_caught(where, key, what):
    cells, gates = copy.deepcopy(good_records())
    rec = cells["afcml_bufd_1"]["corners"]["typ"] if where == "cells" else gates["16 x afcml_bufd_1 / d"]["typ"]
    rec[key] *= 1.10
    fails = power.checks(cells, gates, TOL)
    assert len(fails) == 1 and what in fails[0], fails


def test_power_names_a_missing_input(tmp_path):
    p = subprocess.run([sys.executable, "-m", "afcml.power", "--build", str(tmp_path), "--cells", "afcml_bufd_1",
                        "--gating", str(tmp_path / "g.json"), "--leak", str(tmp_path / "leak.json"),
                        "--cmos", str(tmp_path / "cmos.json"), "--out", str(tmp_path / "p.json")],
                       cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 2
    assert str(tmp_path / "leak.json") in p.stderr
    assert json.loads((tmp_path / "p.json").read_text())["pass"] is False


def test_cmos_functions_checked_against_the_kit_netlist():
    kit = ".subckt sg13g2_or2_1 X A B VDD VSS\n.ends\n"
    good = {"or2": {"kit": "sg13g2_or2_1", "pins": ["X", "A", "B"], "toggle": "A", "held": {"B": 0}}}
    cmospower.check_functions(good, kit, "t")
    bad = copy.deepcopy(good)
    bad["or2"]["pins"] = ["A", "X", "B"]                         # mutation: wrong pin order
    with pytest.raises(cmospower.NetlistError, match="pins"):
        cmospower.check_functions(bad, kit, "t")
    bad = copy.deepcopy(good)
    bad["or2"]["held"] = {"C": 1}                                # mutation: not a pin
    with pytest.raises(cmospower.NetlistError, match="not among"):
        cmospower.check_functions(bad, kit, "t")


def test_fit_line():
    a, b = cmospower.fit_line([1.0, 2.0, 3.0], [3.0, 5.0, 7.0])
    assert (a, b) == pytest.approx((1.0, 2.0))


# ------------------------------------------------------------------------------------ slow
def run_mod(*args):
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    return subprocess.run([sys.executable, "-m", *args], cwd=REPO, env=env, capture_output=True,
                          text=True)


@pytest.mark.slow
@needs_ngspice
def test_cmos_bench_one_function(tmp_path):
    pw = yaml.safe_load(open(REPO / "tech" / "power.yaml"))
    pw["cmos"]["functions"] = {"inv": pw["cmos"]["functions"]["inv"]}
    pw["cmos"]["f_ghz"] = [0.5, 2.0]
    y = tmp_path / "power.yaml"
    y.write_text(yaml.safe_dump(pw))
    p = run_mod("afcml.cmospower", "--corners", "typ", "--power-yaml", str(y), "--out", str(tmp_path / "c.json"))
    assert p.returncode == 0, p.stdout + p.stderr
    r = json.loads((tmp_path / "c.json").read_text())["corners"]["typ"]["inv"]
    assert 0 < r["p_uW"][0] < r["p_uW"][1]
    assert r["p_uW"][1] / r["p_uW"][0] == pytest.approx(4.0, rel=0.1)     # dynamic power ~ f
    assert 0 < r["p_leak_nW"] < 1e3


def extracted(cell):
    p = PEX / f"{cell}.spice"
    if not p.exists():
        pytest.fail(f"cannot run: {p} not built (make pex)", pytrace=False)
    return p


@pytest.mark.slow
@needs_ngspice
def test_leak_on_extracted_netlists_passes(tmp_path):
    drv = extracted("afcml_sleep_1")
    extracted("afcml_bufd_1")
    p = run_mod("afcml.sleepsim", "leak", "--cells", "afcml_bufd_1", "--corners", "typ", "--netlist-dir", str(PEX),
                "--driver", str(drv), "--bias", str(extracted("afcml_bias")), "--out", str(tmp_path / "l.json"))
    res = json.loads((tmp_path / "l.json").read_text())
    assert p.returncode == 0 and res["pass"], p.stdout + p.stderr
    assert res["cell_netlists"]["afcml_bufd_1"].endswith(".spice")


def float_extracted(src: Path, dst: Path) -> Path:
    """The planted fault on the extracted driver: the sleep PMOS (the pmos between VBP and VDD)
    with its gate on a net nothing drives."""
    out, n = [], 0
    for line in src.read_text().splitlines():
        m = re.match(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) sg13_hv_pmos ", line)
        if m and {m.group(2), m.group(4)} == {"VBP", "VDD"}:
            line = line.replace(f" {m.group(3)} ", " MPS_GATE_FLOAT ", 1)
            n += 1
        out.append(line)
    assert n == 1
    dst.write_text("\n".join(out) + "\n")
    return dst


@pytest.mark.slow
@needs_ngspice
def test_mutation_floating_sleep_pmos_gate_on_extracted_driver_fails(tmp_path):
    drv = float_extracted(extracted("afcml_sleep_1"), tmp_path / "float.spice")
    extracted("afcml_bufd_1")
    p = run_mod("afcml.sleepsim", "leak", "--cells", "afcml_bufd_1", "--corners", "typ", "--netlist-dir", str(PEX),
                "--driver", str(drv), "--bias", str(extracted("afcml_bias")), "--out", str(tmp_path / "l.json"))
    res = json.loads((tmp_path / "l.json").read_text())
    assert p.returncode == 1 and not res["pass"]
    assert res["undriven_nets"] == ["mps_gate_float"]
    assert any("undriven nets to VDD: block VBP" in f for f in res["failures"]), res["failures"]


def leak_record(vss_devices=("rsil",)):
    awake = {"afcml_bufd_1": {"i_vdd_uA": 248.0, "i_vss_uA": 250.0, "vss_devices": list(vss_devices)}}
    cells = {"afcml_bufd_1": {"i_vdd_nA": {"lo": 0.006, "hi": 0.005}}}
    return {"corners": {"typ": {"resolutions": {"none": {"cells": cells}}, "awake": awake}}}


def sim_record(tmp_path, p_uW=820.0):
    (tmp_path / "sim").mkdir(exist_ok=True)
    (tmp_path / "sim" / "afcml_bufd_1_typ.json").write_text(json.dumps({"power_uW": p_uW}))


def test_cell_powers_against_the_measured_tail_current(tmp_path):
    sim_record(tmp_path)
    sup = {"vdd": 3.3, "cells": {"afcml_bufd_1": {"i_tail": 0.00025}}}
    r = power.cell_powers(tmp_path, ["afcml_bufd_1"], ["typ"], sup, leak_record())["afcml_bufd_1"]["corners"]["typ"]
    assert r["vdd_is_uW"] == pytest.approx(825.0) and r["ratio"] == pytest.approx(820 / 825)
    assert r["p_sleep_nW"] == pytest.approx(3.3 * 0.006)
    assert power.checks({"afcml_bufd_1": {"corners": {"typ": r}}}, {}, TOL) == []


def test_mutation_a_non_tail_device_on_vss_is_refused(tmp_path):
    """I_S is the VSS current only while nothing but the tail resistors reaches VSS."""
    sim_record(tmp_path)
    sup = {"vdd": 3.3, "cells": {"afcml_bufd_1": {"i_tail": 0.00025}}}
    with pytest.raises(power.InputError, match="tail resistors"):
        power.cell_powers(tmp_path, ["afcml_bufd_1"], ["typ"], sup, leak_record(("rsil", "sg13_hv_nmos")))


def test_merge_of_corner_runs():
    from afcml import sleepsim
    a = {"run": "wake", "n": 16, "corners": {"typ": {}}, "failures": [], "pass": True, "ngspice_seconds": 1.0}
    b = {"run": "wake", "n": 16, "corners": {"slow": {}}, "failures": ["x"], "pass": False, "ngspice_seconds": 2.0}
    m = sleepsim.merge_runs([a, dict(b, failures=[], **{"pass": True})], ["a", "b"])
    assert m["pass"] and set(m["corners"]) == {"typ", "slow"} and m["ngspice_seconds"] == 3.0
    assert not sleepsim.merge_runs([a, b], ["a", "b"])["pass"]
    m = sleepsim.merge_runs([{"run": "wake", "error": "timed out"}, a], ["a.json", "b.json"])
    assert not m["pass"] and "a.json: timed out" in m["failures"] and m["n"] == 16


# ---------------------------------------------------------------- the flow's result
# The identities are rows of the unmet list (tech/spec.yaml uc3.*, afcml/unmet.py check_power),
# never test verdicts: a miss is listed, with its figure and the limit, and CI goes on.
def flow_power() -> dict:
    res = json.loads(require(REPO / "build" / "power" / "power.json", "make power").read_text())
    assert "error" not in res, res.get("error")
    return res


def test_flow_power_record_is_complete():
    """build/power/power.json (make power): every logic cell and both gated blocks, at both corners,
    with the paper's figures beside them."""
    res = flow_power()
    logic = {p.parent.name for p in (REPO / "cells").glob("*/cell.yaml")
             if yaml.safe_load(p.read_text()).get("kind") == "logic"}
    assert set(res["cells"]) == logic
    assert all(set(r["corners"]) == {"typ", "slow"} for r in res["cells"].values())
    blocks = yaml.safe_load((REPO / "tech" / "power.yaml").read_text())["gating"]["blocks"]
    assert set(res["gating"]) == {f"{b['n']} x {b['cell']} / {b['driver']}" for b in blocks}
    assert all(set(r) == {"typ", "slow"} for r in res["gating"].values())
    assert res["paper"] and res["tol"] == TOL


@pytest.mark.parametrize("identity, words", [("e_on", "E_ON vs eq. 9"), ("e_off", "E_OFF vs eq. 10")])
def test_every_missed_identity_is_a_row_of_the_unmet_list(identity, words, tmp_path):
    """afcml.power's own check and the unmet list's row, each computed from the record, name the
    same blocks and corners."""
    from afcml import unmet
    res = flow_power()
    own = {tuple(f.split(":")[0].rsplit(" ", 1)) for f in res["failures"] if words in f}
    ctx = unmet.Ctx(repo=REPO, build=REPO / "build", cells=[], corners=["typ", "slow"],
                    junit=tmp_path / "none.xml", shared=tmp_path)
    bad, _ = unmet.check_power(ctx, {"identity": identity})
    listed = {re.match(r"E_O\w+ (.+), (\w+): ", b).groups() for b in bad}
    assert listed == own


def test_charge_terms_self_and_cross():
    """A driver MOS with its gate on moving net a and drain on moving net b, and a Cext between
    them: self terms on each, the cross terms gate-drain both ways, none to the fixed VDD."""
    drv = Subckt("d", ["VDD", "VSS"], ["Xm1 b a VDD VDD sg13_hv_pmos w=1u l=1u", "C1 a b 1f"])
    blk = Subckt("c", ["A", "Y", "VBP", "VBN"], [])
    spec = type("S", (), {"inputs": ["A"], "outputs": ["Y"]})()
    terms = gating.charge_terms(drv, blk, spec, ["a", "b"], gating.mos_terms(drv, {"a", "b"}), [], 16)
    keys = {(me, other) for me, _, other, _ in terms}
    assert ("xdrv.a", None) in keys and ("xdrv.b", None) in keys
    assert ("xdrv.a", "xdrv.b") in keys and ("xdrv.b", "xdrv.a") in keys
    assert not any(o == "vdd" or me == "vdd" for me, _, o, _ in terms)
    gate_self = next(c for me, c, o, _ in terms if me == "xdrv.a" and o is None and isinstance(c, tuple))
    assert gate_self == ("@n.xdrv.xm1.nsg13_hv_pmos[cgg]", "@n.xdrv.xm1.nsg13_hv_pmos[cgsol]",
                         "@n.xdrv.xm1.nsg13_hv_pmos[cgdol]")
