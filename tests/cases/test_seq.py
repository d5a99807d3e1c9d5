"""Tests for the sequential cells and their bench, afcml.seqsim (schematic level).

  * fast: every sequential cell's CDL parses (afcml.sim's reader and the planner's afcml.cdl),
    has the pins of its cell.yaml in the library order, the kit device lines and the library's
    sizes; the stated supply current is the sum of its sinks; the bench's stimulus changes one
    input per phase and its behavioural model is the intended latch / flip-flop / divider;
  * ngspice (slow): afcml_latch_1 passes the whole bench at typ;
  * planted fault: a copy of afcml_latch_1 with its data and clock pairs swapped (D on the level-1
    pair's base, CK on the level-2 follower, and the other way round) must FAIL.

Run: .venv/bin/python -m pytest tests/cases/test_seq.py   (-m "not slow" for the fast part)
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

from afcml import cdl, seqsim, sim  # noqa: E402

from simtools import PDK_ROOT, needs_ngspice  # noqa: E402

CELLS = [f"afcml_{b}_{d}" for b in ("latch", "dff", "div2") for d in (1, 4)]
BIAS = ["VBP", "VBN", "VREF", "VDD", "VSS"]


def desc(cell):
    return yaml.safe_load((REPO / "cells" / cell / "cell.yaml").read_text())


def cdl_path(cell):
    return REPO / "cells" / cell / f"{cell}.cdl"


def run_seq(cell, netlist, corner, out, *extra):
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    p = subprocess.run([sys.executable, "-m", "afcml.seqsim", "--cell", cell, "--netlist", str(netlist),
                        "--corner", corner, "--out", str(out), *extra],
                       cwd=REPO, env=env, capture_output=True, text=True)
    res = json.loads(Path(out).read_text()) if Path(out).exists() else None
    return p, res


# ------------------------------------------------------------------------------------ fast
@pytest.mark.parametrize("cell", CELLS)
def test_cdl_parses_with_the_cell_yaml_pins(cell):
    d = desc(cell)
    kind = d["sequential"]["type"]
    assert d["kind"] == "sequential" and kind == cell.split("_")[1]
    ins = seqsim.SEQ_TYPES[kind]
    want = ins + seqsim.OUT_PINS + BIAS
    assert list(d["pins"]) == want
    assert d["pins"]["CK"]["use"] == "clock"
    sc = sim.get_subckt(sim.read_netlist(cdl_path(cell)), cell, want, cdl_path(cell))
    assert [p.upper() for p in sc.pins] == want + ["VNW"]
    circuit = cdl.read(str(cdl_path(cell)), expect_pins=want + ["VNW"])
    assert {dev.model for dev in circuit.devices} == {"npn13G2", "sg13_hv_pmos", "sg13_hv_nmos", "rsil",
                                                       "ptap1", "ntap1"}
    # wider than the latch-up reach: the cell carries both kinds of tie
    assert d["tapless"] is False
    # the storage-state hint names internal nets of the cell
    nets = {n for line in sc.body for n in line.split()[1:5]}
    for n in d["sequential"]["state"]:
        assert n.lower() in {x.lower() for x in nets} and n not in want


@pytest.mark.parametrize("cell", CELLS)
def test_device_lines_and_sizes(cell):
    four = cell.endswith("_4")
    for line in cdl_path(cell).read_text().splitlines():
        if not line or line.startswith("*") or line.startswith("."):
            continue
        t = line.split()
        out_stage = t[0] in ("QO", "QOR", "MPO", "MPOR", "MNTO", "RSO")
        big = four and out_stage
        if t[0][0] == "Q":
            assert t[4] == "sub!" and t[5] == "npn13G2" and t[7:9] == ["le=900n", "we=70n"], line
            assert t[6] == ("Nx=4" if big else "Nx=1"), line
        elif "sg13_hv_pmos" in line:
            assert t[2] == "VBP" and t[3] == "VDD" and t[4] == "VNW" and "L=0.4u" in line, line
            assert ("W=32u" in line and "ng=20" in line) if big else ("W=8u" in line and "ng=5" in line), line
        elif "sg13_hv_nmos" in line:
            assert t[2] == "VBN" and "L=1u" in line, line
            assert ("W=32u" in line and "ng=16" in line) if big else ("W=8u" in line and "ng=4" in line), line
        elif "ptap1" in line or "ntap1" in line:
            assert t[1] in ("VSS", "VDD") and t[2] in ("sub!", "VNW"), line
        else:
            assert "rsil" in line and t[2] == "VSS" and "l=10u" in line, line
            assert ("w=2u" if big else "w=0.5u") in line, line


def test_stated_supply_current_matches_the_cdl():
    sup = sim.load_supply()
    for cell in CELLS:
        text = cdl_path(cell).read_text()
        i = sum(0.25e-3 if "W=8u" in l else 1e-3 for l in text.splitlines()
                if l.startswith("M") and "sg13_hv_nmos" in l)
        assert abs(sup["cells"][cell]["i_tail"] - i) < 1e-9, cell


def test_cdl_states_supply_and_headroom():
    for cell in CELLS:
        head = "\n".join(l for l in cdl_path(cell).read_text().splitlines() if l.startswith("*"))
        assert all(k in head for k in ("VDD 3.3 V", "Headroom", "L1 (", "L2 (", "1.6 V")), cell


@pytest.mark.parametrize("kind", ["latch", "dff", "div2"])
def test_stimulus_and_model(kind):
    seq = seqsim.sequence(kind)
    for k in range(len(seq)):
        seqsim.changed(seq, k)            # raises if a phase changes more than one input
    # an independent reading of each cell's function
    q, m, ref = None, None, []
    for k, s in enumerate(seq):
        prev_ck = seq[k - 1]["CK"] if k else None
        if kind == "latch":
            q = s["D"] if s["CK"] else q
        elif kind == "dff":
            if s["CK"] == 0:
                m = s["D"]
            elif prev_ck == 0 and m is not None:
                q = m                      # rising edge: Q takes what the master held
        else:
            if k == 0:
                q = 0
            elif s["CK"] == 1 and prev_ck == 0:
                q = 1 - q                  # toggles on every rising edge
        ref.append(q)
    assert seqsim.model(kind, seq, 0) == ref
    # the sequence exercises what the checks claim
    outs = seqsim.model(kind, seq, 0)
    edges = [k for k in range(1, len(seq)) if outs[k - 1] is not None and outs[k] != outs[k - 1]]
    holds = [k for k in range(1, len(seq)) if outs[k - 1] is not None and outs[k] == outs[k - 1]]
    assert len(edges) >= 2 and len(holds) >= 3
    srcs = {seqsim.changed(seq, k) for k in edges}
    assert "CK" in srcs and (kind != "latch" or "D" in srcs)


def test_divides_criterion():
    per, mid, dv = 100e-12, 3.125, 0.35
    t = [i * 1e-12 for i in range((seqsim.F_SETTLE + seqsim.F_MEAS) * 100 + 1)]

    def sq(period, phase=0.0):
        return [mid + dv / 2 * (1 if ((x + phase) % period) < period / 2 else -1) for x in t]

    ck = sq(per)
    ok, _ = seqsim.divides(t, ck, sq(2 * per, 30e-12), sq(2 * per, 130e-12), per, mid, dv)
    assert ok
    ok, _ = seqsim.divides(t, ck, sq(per, 30e-12), sq(per, 80e-12), per, mid, dv)   # follows, no division
    assert not ok


# ------------------------------------------------------------------------------------ ngspice
@pytest.mark.slow
@needs_ngspice
def test_latch_1_passes_at_typ(tmp_path):
    cell = "afcml_latch_1"
    p, res = run_seq(cell, cdl_path(cell), "typ", tmp_path / "r.json")
    assert p.returncode == 0 and res["pass"], p.stdout + p.stderr
    for k in ("D_to_Q_rise", "D_to_Q_fall", "CK_to_Q_rise", "CK_to_Q_fall"):
        assert 0 < res["delay_ps"][k] <= 150
    assert res["vce_max"] <= 1.6 and res["vce_min_dc"] >= 0.3


@pytest.mark.slow
@needs_ngspice
def test_latch_with_data_and_clock_pairs_swapped_fails(tmp_path):
    """Planted fault: the level-1 data pair gets CK, the level-2 clock follower gets D."""
    cell = "afcml_latch_1"
    text = cdl_path(cell).read_text()
    bad = re.sub(r"^(QD LB) D (ED)", r"\1 CK \2", text, flags=re.M)
    bad = re.sub(r"^(QFC VDD) CK (C1)", r"\1 D \2", bad, flags=re.M)
    assert bad.count("\n") == text.count("\n") and bad != text
    assert re.search(r"^QD LB CK ED", bad, re.M) and re.search(r"^QFC VDD D C1", bad, re.M)
    net = tmp_path / f"{cell}.cdl"
    net.write_text(bad)
    p, res = run_seq(cell, net, "typ", tmp_path / "r.json", "--cell-yaml", str(REPO / "cells" / cell / "cell.yaml"))
    assert p.returncode == 1, p.stdout + p.stderr
    assert res["pass"] is False and res["failures"]
    assert any("expected" in f for f in res["failures"]), res["failures"]
