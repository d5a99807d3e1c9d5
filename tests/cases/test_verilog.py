"""Verilog models (afcml/verilog.py): the committed file is up to date, the generated models follow
cell.yaml, and the iverilog-vs-ngspice check catches a damaged model and a damaged ngspice result.

The comparison tests read the ngspice results of the build (build/sim/*.json, written by `make`)."""
import json
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from afcml import verilog  # noqa: E402
from afcml.sim import load_supply  # noqa: E402

from need import need_files, need_tools  # noqa: E402

SIM = REPO / "build" / "sim"
CELLS = ["afcml_buf_1", "afcml_or2_1", "afcml_mux2_1", "afcml_fa_1", "afcml_bias", "afcml_tap"]
needs_build = need_files(SIM / "afcml_or2_1_typ.json")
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
    assert all(m.startswith("afcml_or2_1") for m in rep["mismatches"])


@needs_build
@needs_iverilog
def test_mutation_damaged_spice_result_is_caught(tmp_path):
    for f in SIM.glob("afcml_*_typ.json"):
        shutil.copy(f, tmp_path / f.name)
    r = json.loads((tmp_path / "afcml_buf_1_typ.json").read_text())
    r["dc"]["A1"]["Y"] = r["dc"]["A0"]["Y"]          # Y stuck low
    (tmp_path / "afcml_buf_1_typ.json").write_text(json.dumps(r))
    rtl = verilog.run_iverilog(verilog.models(CELLS), CELLS)
    rep = verilog.compare(CELLS, rtl, tmp_path, ["typ"], load_supply()["vref"])
    assert not rep["pass"] and any("afcml_buf_1 typ A1" in m for m in rep["mismatches"])


@needs_iverilog
def test_sleep_gives_z():
    rtl = verilog.run_iverilog(verilog.models(["afcml_and2_1"]), ["afcml_and2_1"])
    assert rtl["afcml_and2_1"]["sleep"] == "zz"
