"""Verilog models (afcml/verilog.py): the committed file is up to date, the generated models follow
cell.yaml, and the iverilog-vs-ngspice check catches a damaged model and a damaged ngspice result.
Without USE_POWER_PINS a model is purely functional on its logic ports (what a synthesised netlist
simulates); with it the bias pins carry awake / asleep (what the check reads).

The comparison tests read the ngspice results of the build (build/sim/*.json, written by `make`)."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from afcml import verilog  # noqa: E402
from afcml.sim import load_supply  # noqa: E402

from need import need_files, need_tools  # noqa: E402

SIM = REPO / "build" / "sim"
CELLS = ["afcml_bufd_1", "afcml_or2d_1", "afcml_mux2_1", "afcml_fa_1", "afcml_bias", "afcml_tap"]
needs_build = need_files(SIM / "afcml_or2d_1_typ.json")
needs_iverilog = need_tools("iverilog")


def all_cells():
    mk = (REPO / "Makefile").read_text()
    assert "views/afcml.v" in mk
    return [c.parent.name for c in sorted((REPO / "cells").glob("*/cell.yaml"))]


def test_committed_models_are_up_to_date():
    text = verilog.models(all_cells())
    committed = (REPO / "views" / "afcml.v").read_text()
    for c in all_cells():
        if c != "afcml_tap":
            assert f"module {c} " in committed, c
    assert text == committed


def test_model_text_follows_the_function():
    m = verilog.models(["afcml_mux2_1"])
    assert "assign Y = awake ? ((S & B) | (~S & A))" in m
    assert "1'bz" in m and "1'bx" in m


def test_bias_pins_and_sleep_only_under_use_power_pins():
    m = verilog.models(["afcml_nand2_1"])
    head, power, functional = m.split("`ifdef USE_POWER_PINS\n")[1], *m.split("`ifdef USE_POWER_PINS\n")[2].split("`else\n")
    assert head.startswith("    , VBP, VBN, VREF\n`endif") and "module afcml_nand2_1 (A, B, Y\n" in m
    assert "assign Y = awake ? ~(A & B) : (asleep ? 1'bz : 1'bx);" in power
    assert functional.startswith("  assign Y = ~(A & B);\n`endif") and "VB" not in functional


def test_tie_cells_carry_their_constant_and_only_their_own_bias_pins():
    m = verilog.models(["afcml_tiehi", "afcml_tielo"])
    hi, lo = m.split("module afcml_tielo")
    assert "    , VBP\n`endif" in hi and "VBN" not in hi and "  assign Y = 1'b1;\n`endif" in hi
    assert "    , VBP, VBN\n`endif" in lo and "VREF" not in lo and "  assign Y = 1'b0;\n`endif" in lo


def run_functional(tmp_path: Path, cells: list[str], tb: str) -> list[str]:
    """iverilog without USE_POWER_PINS: the models as a synthesised netlist reads them."""
    (tmp_path / "m.v").write_text(verilog.models(cells))
    (tmp_path / "tb.v").write_text(tb)
    subprocess.run(["iverilog", "-o", "tb.vvp", "m.v", "tb.v"], cwd=tmp_path, check=True)
    p = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    return [ln for ln in p.stdout.splitlines() if ln.startswith("R ")]


@needs_iverilog
def test_functional_view_simulates_without_bias_connections(tmp_path):
    """A netlist that leaves the bias pins out (as abc writes it) gives 0/1, not x: the logic over
    every input vector, the tie constants, and a flip-flop from x to the captured values."""
    tb = """module tb;
  reg a, b, d, ck;
  wire y, one, zero, q, qb;
  afcml_nand2_1 u1 (.A(a), .B(b), .Y(y));
  afcml_tiehi u2 (.Y(one));
  afcml_tielo u3 (.Y(zero));
  afcml_dff_1 u4 (.D(d), .CK(ck), .Q(q), .QB(qb));
  integer k;
  initial begin
    ck = 0; d = 1; #1 $display("R ff %b%b", q, qb);
    for (k = 0; k < 4; k = k + 1) begin {a, b} = k; #1 $display("R nand %b%b %b", a, b, y); end
    $display("R tie %b%b", one, zero);
    ck = 1; #1 $display("R ff %b%b", q, qb);
    d = 0; #1 $display("R ff %b%b", q, qb);
    ck = 0; #1 ck = 1; #1 $display("R ff %b%b", q, qb);
  end
endmodule
"""
    got = run_functional(tmp_path, ["afcml_nand2_1", "afcml_tiehi", "afcml_tielo", "afcml_dff_1"], tb)
    assert got == ["R ff xx", "R nand 00 1", "R nand 01 1", "R nand 10 1", "R nand 11 0", "R tie 10",
                   "R ff 10", "R ff 10", "R ff 01"], got


@needs_iverilog
def test_a_netlist_connecting_bias_pins_needs_use_power_pins(tmp_path):
    """Without the define the bias ports do not exist: a powered netlist must be read with it."""
    tb = "module tb; wire y; afcml_inv_1 u (.A(1'b0), .Y(y), .VBP(1'b0), .VBN(1'b1), .VREF(1'b1)); endmodule\n"
    (tmp_path / "m.v").write_text(verilog.models(["afcml_inv_1"]))
    (tmp_path / "tb.v").write_text(tb)
    bare = subprocess.run(["iverilog", "-o", "x", "m.v", "tb.v"], cwd=tmp_path, capture_output=True, text=True)
    powered = subprocess.run(["iverilog", "-DUSE_POWER_PINS", "-o", "x", "m.v", "tb.v"], cwd=tmp_path,
                             capture_output=True, text=True)
    assert bare.returncode != 0 and "VBP" in bare.stderr + bare.stdout and powered.returncode == 0, bare.stderr


@needs_build
@needs_iverilog
def test_models_agree_with_ngspice():
    rtl = verilog.run_iverilog(verilog.models(CELLS), CELLS)
    rep = verilog.compare(CELLS, rtl, SIM, ["typ", "slow"], load_supply()["vref"])
    assert rep["pass"], rep["mismatches"]
    assert rep["cells"]["afcml_fa_1"] == {"typ": 8, "slow": 8}


@needs_build
@needs_iverilog
def test_mutation_damaged_model_is_caught():
    text = verilog.models(CELLS).replace("assign Y = awake ? (A | B)", "assign Y = awake ? (A & B)")
    assert "(A & B)" in text
    rep = verilog.compare(CELLS, verilog.run_iverilog(text, CELLS), SIM, ["typ"], load_supply()["vref"])
    assert not rep["pass"]
    assert all(m.startswith("afcml_or2d_1") for m in rep["mismatches"])


@needs_build
@needs_iverilog
def test_mutation_damaged_spice_result_is_caught(tmp_path):
    for f in SIM.glob("afcml_*_typ.json"):
        shutil.copy(f, tmp_path / f.name)
    r = json.loads((tmp_path / "afcml_bufd_1_typ.json").read_text())
    r["dc"]["A1"]["Y"] = r["dc"]["A0"]["Y"]          # Y stuck low
    (tmp_path / "afcml_bufd_1_typ.json").write_text(json.dumps(r))
    rtl = verilog.run_iverilog(verilog.models(CELLS), CELLS)
    rep = verilog.compare(CELLS, rtl, tmp_path, ["typ"], load_supply()["vref"])
    assert not rep["pass"] and any("afcml_bufd_1 typ A1" in m for m in rep["mismatches"])


@needs_iverilog
def test_sleep_gives_z():
    rtl = verilog.run_iverilog(verilog.models(["afcml_and2d_1"]), ["afcml_and2d_1"])
    assert rtl["afcml_and2d_1"]["sleep"] == "zz"


@needs_iverilog
def test_tie_models_in_the_check_and_a_wrong_constant_is_caught(tmp_path):
    """The check reads the tie cells too: the constant of cell.yaml, z asleep, and the output
    level of the ngspice record on that side of VREF (a level on the other side is named)."""
    cells = ["afcml_tiehi", "afcml_tielo"]
    rtl = verilog.run_iverilog(verilog.models(cells), cells)
    assert rtl == {"afcml_tiehi": {"-": "1", "sleep": "z"}, "afcml_tielo": {"-": "0", "sleep": "z"}}
    vref = load_supply()["vref"]
    for c, y in (("afcml_tiehi", vref + 0.01), ("afcml_tielo", vref - 0.01)):
        (tmp_path / f"{c}_typ.json").write_text(json.dumps({"outputs": ["Y"], "level_V": y}))
    rep = verilog.compare(cells, rtl, tmp_path, ["typ"], vref)
    assert rep["pass"] and rep["cells"] == {"afcml_tiehi": {"typ": 1}, "afcml_tielo": {"typ": 1}}, rep
    (tmp_path / "afcml_tielo_typ.json").write_text(json.dumps({"outputs": ["Y"], "level_V": vref + 0.01}))
    rep = verilog.compare(cells, rtl, tmp_path, ["typ"], vref)
    assert not rep["pass"] and len(rep["mismatches"]) == 1, rep
    assert rep["mismatches"][0].startswith("afcml_tielo typ: Verilog 0, ngspice 1"), rep
    bad = verilog.models(cells).replace("assign Y = awake ? 1'b1", "assign Y = awake ? 1'b0")
    rep = verilog.compare(cells, verilog.run_iverilog(bad, cells), tmp_path, [], vref)
    assert rep["mismatches"] == ["afcml_tiehi: Verilog 0, cell.yaml 1"], rep


@needs_build
@needs_iverilog
def test_tie_models_agree_with_ngspice():
    cells = ["afcml_tiehi", "afcml_tielo"]
    rep = verilog.compare(cells, verilog.run_iverilog(verilog.models(cells), cells), SIM, ["typ", "slow"],
                          load_supply()["vref"])
    assert rep["pass"] and rep["cells"] == {c: {"typ": 1, "slow": 1} for c in cells}, rep
