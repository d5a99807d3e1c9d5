"""Tests for the simulation stage afcml.sim (schematic level, hand-written CDL + the bias cell CDL).

  * both buffers pass every check at the typ corner (truth table, swing, delay, Vce, SOA, power);
  * the bias cell passes its start-up / stability bench at typ;
  * mutation: the buffer with A and VREF swapped on QA/QR (the outputs change polarity) must FAIL;
  * a netlist lacking a pin is refused with exit status 2 and a message naming the pin;
  * fast parser tests: CDL -> ngspice conversion and the HBT path bookkeeping.

Tests marked `slow` run ngspice (about 3 s each).
Run: .venv/bin/python -m pytest tests/cases/test_sim.py   (-m "not slow" for the parsers only)
"""
import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from afcml import sim  # noqa: E402

from simtools import needs_ngspice, run_sim  # noqa: E402



# ------------------------------------------------------------------------------------ fast
def test_cdl_conversion():
    subs = sim.read_netlist(REPO / "cells" / "afcml_buf_1" / "afcml_buf_1.cdl")
    sc = subs["afcml_buf_1"]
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
    n.write_text(""".SUBCKT afcml_buf_1 VDD A Y YB VBP VBN VREF VSS VNW VSUBS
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
    sc = sim.get_subckt(sim.read_netlist(n), "afcml_buf_1", sim.BUFFER_PINS, n)
    conn = sim.full_conn(sc, {"A": "a", "Y": "y", "YB": "yb", "VBP": "vbp", "VBN": "vbn",
                              "VREF": "vref", "VDD": "vdd", "VSS": "0"}, "t")
    assert conn["VNW"] == "vdd" and conn["VSUBS"] == "0"
    paths = sim.hbt_paths("XDUT", sc, conn, {})
    assert ("xdut.x0", "yb", "a", "xdut.tail") in paths


def test_missing_pin_is_an_error(tmp_path):
    src = (REPO / "cells" / "afcml_buf_1" / "afcml_buf_1.cdl").read_text()
    bad = tmp_path / "nopin.cdl"
    bad.write_text(re.sub(r"(\.SUBCKT afcml_buf_1 .*?) VREF ", r"\1 ", src))
    out = tmp_path / "r.json"
    p, res = run_sim("afcml_buf_1", bad, "typ", out)
    assert p.returncode == 2
    assert "lacks pin(s) VREF" in p.stderr
    assert res["pass"] is False and "VREF" in res["error"]


def test_unknown_extra_pin_is_an_error(tmp_path):
    src = (REPO / "cells" / "afcml_buf_1" / "afcml_buf_1.cdl").read_text()
    bad = tmp_path / "extra.cdl"
    bad.write_text(re.sub(r"(\.SUBCKT afcml_buf_1 .*)", r"\1 SLEEP", src))
    with pytest.raises(sim.NetlistError, match="SLEEP"):
        sc = sim.get_subckt(sim.read_netlist(bad), "afcml_buf_1", sim.BUFFER_PINS, bad)
        sim.full_conn(sc, {"A": "a", "Y": "y", "YB": "yb", "VBP": "vbp", "VBN": "vbn", "VREF": "vref",
                           "VDD": "vdd", "VSS": "0"}, "t")


# ------------------------------------------------------------------------------------ ngspice
@pytest.mark.slow
@needs_ngspice
@pytest.mark.parametrize("cell", ["afcml_buf_1", "afcml_buf_4"])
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
    src = (REPO / "cells" / "afcml_buf_1" / "afcml_buf_1.cdl").read_text()
    mut = re.sub(r"^QA YB A TAIL", "QA YB VREF TAIL", src, flags=re.M)
    mut = re.sub(r"^QR Y VREF TAIL", "QR Y A TAIL", mut, flags=re.M)
    assert mut.count("QA YB VREF TAIL") == 1 and mut.count("QR Y A TAIL") == 1
    cdl = tmp_path / "afcml_buf_1.cdl"
    cdl.write_text(mut)
    out = tmp_path / "mut.json"
    p, res = run_sim("afcml_buf_1", cdl, "typ", out)
    assert p.returncode == 1, (p.stdout, p.stderr)
    assert res["pass"] is False
    assert any(f.startswith("DC ") for f in res["failures"])
    assert any(f.startswith("swing ") for f in res["failures"])
