"""Tests for the simulation stage afcml.sim (schematic level, hand-written CDL + the bias cell CDL).

  * both buffers pass every check at the typ corner (truth table, swing, delay, Vce, SOA, power);
  * the bias cell passes its start-up / stability bench at typ;
  * mutation: the buffer with A and VREF swapped on QA/QR (the outputs change polarity) must FAIL;
  * the tie cells hold their ECL level and the buffers they drive read it; the level, the loads' levels
    and the supply current each fail just past their limit and pass just inside it;
  * a netlist lacking a pin is refused with exit status 2 and a message naming the pin;
  * fast parser tests: CDL -> ngspice conversion and the HBT path bookkeeping.

Tests marked `slow` run ngspice (about 3 s each).
Run: .venv/bin/python -m pytest tests/cases/test_sim.py   (-m "not slow" for the parsers only)
"""
import re
import sys
from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from afcml import sim  # noqa: E402

from simtools import needs_ngspice, run_sim  # noqa: E402



# ------------------------------------------------------------------------------------ fast
def test_cdl_conversion():
    subs = sim.read_netlist(REPO / "cells" / "afcml_bufd_1" / "afcml_bufd_1.cdl")
    sc = subs["afcml_bufd_1"]
    for p in sim.BUFFER_PINS:
        assert p in [x.upper() for x in sc.pins]
    body = "\n".join(sc.body)
    assert re.search(r"^XQA YB A TAIL 0 npn13g2 nx=1 le=900n we=70n m=1$", body, re.M)
    assert re.search(r"^XMNT TAIL VBN NS 0 sg13_hv_nmos ", body, re.M)
    assert re.search(r"^XRS NS VSS 0 rsil w=", body, re.M)
    assert "sub!" not in body
    assert sorted(h[0] for h in sc.hbts) == ["xqa", "xqr"]


def test_kpex_style_netlist(tmp_path):
    """An extracted-style netlist (X devices, C parasitics, VSUBS pin) reads and maps its HBTs."""
    n = tmp_path / "x.spice"
    n.write_text(""".SUBCKT afcml_bufd_1 VDD A Y YB VBP VBN VREF VSS VNW VSUBS
X0 YB A TAIL VSUBS npn13G2 Nx=1 le=0.9u we=0.07u
X1 Y VREF TAIL VSUBS npn13G2 Nx=1 le=0.9u we=0.07u
X2 YB VBP VDD VNW sg13_hv_pmos w=8u l=0.4u ng=4
X3 Y VBP VDD VNW sg13_hv_pmos w=8u l=0.4u ng=4
X4 TAIL VBN NS VSUBS sg13_hv_nmos w=8u l=1u ng=4
X5 NS VSS VSUBS rsil w=0.5u l=10u
C0 YB VSUBS 1.2e-15
C1 Y YB 0.3e-15
.ENDS
""")
    sc = sim.get_subckt(sim.read_netlist(n), "afcml_bufd_1", sim.BUFFER_PINS, n)
    conn = sim.full_conn(sc, {"A": "a", "Y": "y", "YB": "yb", "VBP": "vbp", "VBN": "vbn",
                              "VREF": "vref", "VDD": "vdd", "VSS": "0"}, "t")
    assert conn["VNW"] == "vdd" and conn["VSUBS"] == "0"
    paths = sim.hbt_paths("XDUT", sc, conn, {})
    assert ("xdut.x0", "yb", "a", "xdut.tail") in paths


def test_missing_pin_is_an_error(tmp_path):
    src = (REPO / "cells" / "afcml_bufd_1" / "afcml_bufd_1.cdl").read_text()
    bad = tmp_path / "nopin.cdl"
    bad.write_text(re.sub(r"(\.SUBCKT afcml_bufd_1 .*?) VREF ", r"\1 ", src))
    out = tmp_path / "r.json"
    p, res = run_sim("afcml_bufd_1", bad, "typ", out)
    assert p.returncode == 2
    assert "lacks pin(s) VREF" in p.stderr
    assert res["pass"] is False and "VREF" in res["error"]


def test_unknown_extra_pin_is_an_error(tmp_path):
    src = (REPO / "cells" / "afcml_bufd_1" / "afcml_bufd_1.cdl").read_text()
    bad = tmp_path / "extra.cdl"
    bad.write_text(re.sub(r"(\.SUBCKT afcml_bufd_1 .*)", r"\1 SLEEP", src))
    with pytest.raises(sim.NetlistError, match="SLEEP"):
        sc = sim.get_subckt(sim.read_netlist(bad), "afcml_bufd_1", sim.BUFFER_PINS, bad)
        sim.full_conn(sc, {"A": "a", "Y": "y", "YB": "yb", "VBP": "vbp", "VBN": "vbn", "VREF": "vref",
                           "VDD": "vdd", "VSS": "0"}, "t")


# ------------------------------------------------------------------------------------ ngspice
@pytest.mark.slow
@needs_ngspice
@pytest.mark.parametrize("cell", ["afcml_bufd_1", "afcml_bufd_4"])
def test_buffer_passes_typ(cell, tmp_path):
    out = tmp_path / f"{cell}_typ.json"
    p, res = run_sim(cell, REPO / "cells" / cell / f"{cell}.cdl", "typ", out)
    assert res is not None, p.stderr
    assert p.returncode == 0, (p.stdout, p.stderr, res.get("failures"))
    assert res["pass"] and not res["failures"]
    sup = sim.load_supply()
    # truth table: Y follows A, YB inverts it
    assert res["dc"]["A1"]["Y"] > res["dc"]["A0"]["Y"] + 0.2
    assert res["dc"]["A1"]["YB"] < res["dc"]["A0"]["YB"] - 0.2
    for o in ("Y", "YB"):
        assert abs(res["swing"][o] - sup["dv"]) <= sup["checks"]["swing_tol"] * sup["dv"]
    assert all(0 < v < sup["checks"]["delay_max_ps"] for v in res["delay_ps"].values())
    assert res["vce_max"] < sup["checks"]["vce_max"]
    assert res["soa_warnings"] == []
    # the bias cell sets the bench's levels and holds its replica at VL
    assert abs(res["bias"]["internal"]["cr"] - sup["vl"]) < 0.005
    assert abs(res["bias"]["vref"] - sup["vref"]) < 0.01


@pytest.mark.slow
@needs_ngspice
def test_bias_cell_typ(tmp_path):
    out = tmp_path / "afcml_bias_typ.json"
    p, res = run_sim("afcml_bias", REPO / "cells" / "afcml_bias" / "afcml_bias.cdl", "typ", out)
    assert res is not None, p.stderr
    assert p.returncode == 0, (p.stdout, p.stderr, res.get("failures"))
    assert abs(res["dc"]["replica_error_mV"]) < 2
    for rec in res["tran"].values():
        assert rec["late_pp_mV"] < 0.1


@pytest.mark.slow
@needs_ngspice
def test_mutation_swapped_a_vref_fails(tmp_path):
    """QA's base on VREF and QR's base on A: both outputs invert; the check must fail."""
    src = (REPO / "cells" / "afcml_bufd_1" / "afcml_bufd_1.cdl").read_text()
    mut = re.sub(r"^QA YB A TAIL", "QA YB VREF TAIL", src, flags=re.M)
    mut = re.sub(r"^QR Y VREF TAIL", "QR Y A TAIL", mut, flags=re.M)
    assert mut.count("QA YB VREF TAIL") == 1 and mut.count("QR Y A TAIL") == 1
    cdl = tmp_path / "afcml_bufd_1.cdl"
    cdl.write_text(mut)
    out = tmp_path / "mut.json"
    p, res = run_sim("afcml_bufd_1", cdl, "typ", out)
    assert p.returncode == 1, (p.stdout, p.stderr)
    assert res["pass"] is False
    assert any(f.startswith("DC ") for f in res["failures"])
    assert any(f.startswith("swing ") for f in res["failures"])


# ------------------------------------------------------------------------------------ tie cells
TIE_DRIVE = ("--drive", str(REPO / "cells" / "afcml_bufd_1" / "afcml_bufd_1.cdl"))


def run_tie(cell, tmp_path, name, supply=None, cell_yaml=None):
    extra = list(TIE_DRIVE)
    if supply is not None:
        p = tmp_path / f"{name}_supply.yaml"
        p.write_text(yaml.safe_dump(supply))
        extra += ["--supply", str(p)]
    if cell_yaml is not None:
        p = tmp_path / f"{name}_cell.yaml"
        p.write_text(yaml.safe_dump(cell_yaml))
        extra += ["--cell-yaml", str(p)]
    return run_sim(cell, REPO / "cells" / cell / f"{cell}.cdl", "typ", tmp_path / f"{name}.json", *extra)


@pytest.mark.slow
@needs_ngspice
@pytest.mark.parametrize("cell,value", [("afcml_tiehi", 1), ("afcml_tielo", 0)])
def test_tie_cell_typ(cell, value, tmp_path):
    """The tie cell's Y sits at its ECL level and every buffer it drives reads it."""
    p, res = run_tie(cell, tmp_path, "t")
    assert res is not None, p.stderr
    assert p.returncode == 0 and res["pass"], (p.stdout, p.stderr, res.get("failures"))
    sup = sim.load_supply()
    want = sup["vdd"] if value else sup["vdd"] - sup["dv"]
    assert res["expected_V"] == pytest.approx(want)
    assert abs(res["level_V"] - want) <= sup["checks"]["swing_tol"] * sup["dv"]
    assert res["vref_margin_V"] > 0.1
    assert len(res["loads"]) == sim.TIE_FANOUT
    for ld in res["loads"].values():          # Y follows the tie, YB is its complement
        assert (ld["Y"] > ld["YB"] + 0.3) == bool(value)
    # the low one carries a unit tail, the high one only the base currents of its loads
    if value:
        assert res["i_tail_uA"] < 0.05 * sup["i_tail_1"] * 1e6
    else:
        assert res["i_tail_uA"] == pytest.approx(sup["i_tail_1"] * 1e6, rel=sup["checks"]["i_tail_tol"])


def _either_side(tmp_path, cell, dev, fails_on, passes):
    """swing_tol set so the tolerance is 2 % under dev (fails, on the `fails_on` term only, the
    `passes` term not) and 2 % over it (passes)."""
    for key, ok in ((0.98, False), (1.02, True)):
        sup = sim.load_supply()
        sup["checks"]["swing_tol"] = key * dev / sup["dv"]
        p, res = run_tie(cell, tmp_path, f"{cell}_{key}", supply=sup)
        assert p.returncode == (0 if ok else 1) and res["pass"] is ok, res["failures"]
        if not ok:
            assert any(f.startswith(fails_on) for f in res["failures"]) and \
                not any(f.startswith(passes) for f in res["failures"]), res["failures"]


@pytest.mark.slow
@needs_ngspice
def test_tie_level_limit_each_side(tmp_path):
    """tielo: Y's distance from VDD - dV is its largest deviation; a tolerance 2 % under it
    fails on Y alone (its loads still read it), 2 % over it passes. tiehi: its loads' YB are
    the largest; 2 % under fails on the loads alone, Y passes."""
    sup = sim.load_supply()
    _, lo = run_tie("afcml_tielo", tmp_path, "lo")
    dev = abs(lo["level_V"] - lo["expected_V"])
    loads = max(abs(v - lvl) for ld in lo["loads"].values() for v, lvl in
                ((ld["Y"], lo["expected_V"]), (ld["YB"], lo["expected_V"] + sup["dv"])))
    assert loads < 0.9 * dev
    _either_side(tmp_path, "afcml_tielo", dev, fails_on="Y = ", passes="load")

    _, hi = run_tie("afcml_tiehi", tmp_path, "hi")
    dev = max(abs(ld["YB"] - (sup["vdd"] - sup["dv"])) for ld in hi["loads"].values())
    assert abs(hi["level_V"] - hi["expected_V"]) < 0.9 * dev
    _either_side(tmp_path, "afcml_tiehi", dev, fails_on="load", passes="Y = ")


@pytest.mark.slow
@needs_ngspice
@pytest.mark.parametrize("side", [+1, -1])
def test_tie_current_limit_each_side(side, tmp_path):
    """tielo's stated current set so the measured one lies 2 % of the tolerance past it (fails)
    and 2 % inside it (passes), above and below."""
    _, ref = run_tie("afcml_tielo", tmp_path, "ref")
    i = ref["i_tail_uA"] * 1e-6
    tol = sim.load_supply()["checks"]["i_tail_tol"]
    for k, ok in ((1.02, False), (0.98, True)):
        sup = sim.load_supply()
        sup["cells"]["afcml_tielo"]["i_tail"] = i / (1 + side * tol * k)
        p, res = run_tie("afcml_tielo", tmp_path, f"i{k}", supply=sup)
        assert res["pass"] is ok, res["failures"]
        assert ok or any(f.startswith("supply current") for f in res["failures"])


@pytest.mark.slow
@needs_ngspice
def test_tie_wrong_function_is_caught(tmp_path):
    """afcml_tielo described as a tie to 1: its level and every load it drives are wrong."""
    desc = yaml.safe_load((REPO / "cells" / "afcml_tielo" / "cell.yaml").read_text())
    desc["function"] = {"Y": "1"}
    p, res = run_tie("afcml_tielo", tmp_path, "wrong", cell_yaml=desc)
    assert p.returncode == 1 and not res["pass"]
    assert any(f.startswith("Y = ") for f in res["failures"])
    assert sum(f.startswith("load") for f in res["failures"]) == 2 * sim.TIE_FANOUT
