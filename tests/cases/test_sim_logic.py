"""Tests for the logic-cell bench of afcml.sim (schematic level: hand-written CDL + the bias cell CDL).

  * fast: the cell.yaml functions parse and give the intended truth tables; the bench's input
    schedule (driver settings, sensitising segments) covers every input -> output path; every logic
    cell's CDL has the pins of its cell.yaml, kit device lines and the library's device sizes;
  * ngspice (slow): every _1 logic cell passes the whole bench at typ (truth table on every output,
    swing, delays from every input to every output, Vce of every HBT, SOA, supply current), with
    the JSON keys that afcml/records.py reads;
  * mutation: afcml_and2d_1 with one series level's input and reference swapped (level 1: A/VREF on
    QA/QAR; level 2: B1/R1 on QB/QBR) must FAIL the truth table.

Run: .venv/bin/python -m pytest tests/cases/test_sim_logic.py   (-m "not slow" for the fast part)
"""
import itertools
import re
import sys
from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from afcml import sim  # noqa: E402

from simtools import needs_ngspice, run_sim  # noqa: E402

# two-output cells (each output with its complement, named output + "B") and one-output cells
DUAL = ["and2d", "and3", "or2d", "or3", "xor2d", "mux2", "fa"]
SINGLE = ["buf", "inv", "and2", "nand2", "or2", "nor2", "xor2", "xnor2"]
BASES = DUAL + SINGLE
CELLS = [f"afcml_{b}_{d}" for b in BASES for d in (1, 4)]

# the intended functions, written independently of cell.yaml
REF = {
    "and2d": lambda a, b: {"Y": a & b},
    "and3": lambda a, b, c: {"Y": a & b & c},
    "or2d": lambda a, b: {"Y": a | b},
    "or3": lambda a, b, c: {"Y": a | b | c},
    "xor2d": lambda a, b: {"Y": a ^ b},
    "mux2": lambda a, b, s: {"Y": b if s else a},
    "fa": lambda a, b, ci: {"S": (a + b + ci) & 1, "CO": int(a + b + ci >= 2)},
    "buf": lambda a: {"Y": a},
    "inv": lambda a: {"Y": 1 - a},
    "and2": lambda a, b: {"Y": a & b},
    "nand2": lambda a, b: {"Y": 1 - (a & b)},
    "or2": lambda a, b: {"Y": a | b},
    "nor2": lambda a, b: {"Y": 1 - (a | b)},
    "xor2": lambda a, b: {"Y": a ^ b},
    "xnor2": lambda a, b: {"Y": 1 - (a ^ b)},
}



def desc(cell):
    return yaml.safe_load((REPO / "cells" / cell / "cell.yaml").read_text())


# ------------------------------------------------------------------------------------ fast
def test_expression_parser():
    ast = sim.parse_expr("!A&B | C^D")           # C precedence: ((!A)&B) | (C^D)
    for a, b, c, d in itertools.product((0, 1), repeat=4):
        want = ((1 - a) & b) | (c ^ d)
        assert sim.eval_expr(ast, {"A": a, "B": b, "C": c, "D": d}) == want
    assert sim.expr_vars(sim.parse_expr("!(A&B)|CI")) == {"A", "B", "CI"}
    for bad in ("A&", "A B", "(A|B", "A+B"):
        with pytest.raises(sim.FunctionError):
            sim.parse_expr(bad)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_yaml_function_is_the_intended_one(cell):
    base = cell.split("_")[1]
    spec = sim.logic_spec(desc(cell))
    dual = base in DUAL
    for env in spec.states():
        want = REF[base](*[env[i] for i in spec.inputs])
        assert set(spec.outputs) == set(want) | ({o + "B" for o in want} if dual else set()), cell
        for o, v in want.items():
            assert spec.value(o, env) == v, (cell, env, o)
            if dual:
                assert spec.value(o + "B", env) == 1 - v, (cell, env, o + "B")


@pytest.mark.parametrize("base", BASES)
def test_bench_schedule_covers_every_path(base):
    spec = sim.logic_spec(desc(f"afcml_{base}_1"))
    # the driver / load setting makes a copy of the cell a buffer from its first input
    held, out, inv = sim.driver_setting(spec, spec.inputs[0])
    for a in (0, 1):
        assert spec.value(out, {**held, spec.inputs[0]: a}) == (1 - a if inv else a)
    # every (input, output) pair that can depend on the input is measured in some segment,
    # and in that segment the output does depend on it
    segs = sim.sensitising_segments(spec)
    covered = set()
    for x, h, outs in segs:
        for o in outs:
            assert spec.value(o, {**h, x: 0}) != spec.value(o, {**h, x: 1})
            covered.add((x, o))
    for x in spec.inputs:
        for o in spec.outputs:
            depends = any(spec.value(o, {**e, x: 0}) != spec.value(o, {**e, x: 1}) for e in spec.states())
            assert ((x, o) in covered) == depends, (base, x, o)


@pytest.mark.parametrize("cell", CELLS)
def test_cdl_form_and_sizes(cell):
    d = desc(cell)
    assert d["kind"] == "logic"
    path = REPO / "cells" / cell / f"{cell}.cdl"
    text = path.read_text()
    # the tap policy: a tapless cell has no ties, a self-tapped one has both kinds
    has_ties = "ptap1" in text and "ntap1" in text
    assert has_ties != d["tapless"]
    sc = sim.get_subckt(sim.read_netlist(path), cell, [], path)
    spec = sim.logic_spec(d, sc)
    want = spec.inputs + spec.outputs + ["VBP", "VBN", "VREF", "VDD", "VSS", "VNW"]
    assert [p.upper() for p in sc.pins] == want
    assert [p for p in d["pins"]] == spec.inputs + spec.outputs + ["VBP", "VBN", "VREF", "VDD", "VSS"]
    drive = int(cell[-1])
    for line in text.splitlines():
        if not line or line.startswith("*") or line.startswith("."):
            continue
        t = line.split()
        kind = t[0][0]
        if kind == "Q":
            assert t[4] == "sub!" and t[5] == "npn13G2" and t[7:9] == ["le=900n", "we=70n"], line
            # Nx=4 only in the 4x trees of _4 cells (the same current density as a unit tree)
            assert t[6] == "Nx=1" or (t[6] == "Nx=4" and drive == 4), line
        elif kind == "M" and "sg13_hv_pmos" in line:
            w = float(re.search(r"W=([\d.]+)u", line).group(1))
            ng = int(re.search(r"ng=(\d+)", line).group(1))
            assert t[2] == "VBP" and t[3] == "VDD" and t[4] == "VNW" and "L=0.4u" in line, line
            # 7u: the full adder's internal P stage (swings 8/7 dV, see its CDL)
            assert (w in (8.0, 32.0) or (w == 7.0 and t[0] == "MPP" and "_fa_" in cell)) and w / ng <= 2.0, line
        elif kind == "M":
            assert "sg13_hv_nmos" in line and t[2] == "VBN" and "L=1u" in line, line
            assert ("W=8u" in line and "ng=4" in line) or ("W=32u" in line and "ng=16" in line), line
        elif kind == "R" and ("ptap1" in line or "ntap1" in line):
            assert t[1] in ("VSS", "VDD") and t[2] in ("sub!", "VNW"), line
        elif kind == "R":
            assert "rsil" in line and t[2] == "VSS" and "l=10u" in line, line
        else:
            raise AssertionError(f"unexpected device line: {line}")
    if drive == 1:
        assert "W=32u" not in text


def test_stated_supply_current_matches_the_cdl():
    """i_tail in tech/supply.yaml = sum of the cell's nmos sinks (0.25 mA per W=8u, 1 mA per W=32u)."""
    sup = sim.load_supply()
    for cell in CELLS:
        text = (REPO / "cells" / cell / f"{cell}.cdl").read_text()
        i = sum(0.25e-3 if "W=8u" in l else 1e-3 for l in text.splitlines() if l.startswith("M") and "sg13_hv_nmos" in l)
        assert abs(sup["cells"][cell]["i_tail"] - i) < 1e-9, cell


# ------------------------------------------------------------------------------------ ngspice
@pytest.mark.slow
@needs_ngspice
@pytest.mark.parametrize("cell", [f"afcml_{b}_1" for b in BASES])
def test_logic_cell_passes_typ(cell, tmp_path):
    out = tmp_path / f"{cell}_typ.json"
    drive = REPO / "cells" / f"afcml_bufd_{cell[-1]}" / f"afcml_bufd_{cell[-1]}.cdl"
    p, res = run_sim(cell, REPO / "cells" / cell / f"{cell}.cdl", "typ", out, "--drive", str(drive))
    assert res is not None, p.stderr
    assert p.returncode == 0, (p.stdout, p.stderr, res.get("failures"))
    assert res["pass"] and not res["failures"]
    assert res["drive"] == f"afcml_bufd_{cell[-1]}"
    sup = sim.load_supply()
    # the keys afcml/records.py reads
    for k in ("swing", "delay_ps", "vce_max", "vce_max_dut", "i_tail_uA", "tran_power_uW", "failures", "pass"):
        assert k in res, k
    spec = sim.logic_spec(desc(cell))
    assert set(res["swing"]) == set(spec.outputs)
    # the whole truth table, every output
    assert len(res["dc"]) == 2 ** len(spec.inputs)
    for s, rec in res["dc"].items():
        env = {i: int(rec[i] > sup["vref"]) for i in spec.inputs}
        for o in spec.outputs:
            want = sup["vdd"] if spec.value(o, env) else sup["vdd"] - sup["dv"]
            assert abs(rec[o] - want) <= sup["checks"]["swing_tol"] * sup["dv"], (s, o)
    # a delay, rise and fall, from every input to every output it controls
    for x in spec.inputs:
        for o in spec.outputs:
            for e in ("rise", "fall"):
                v = res["delay_ps"][f"{x}_to_{o}_{e}"]
                assert 0 < v < sup["checks"]["delay_max_ps"]
    assert res["vce_max"] < sup["checks"]["vce_max"]
    assert res["soa_warnings"] == []


@pytest.mark.slow
@needs_ngspice
@pytest.mark.parametrize("level", ["level1", "level2"])
def test_mutation_swapped_level_fails(level, tmp_path):
    """One series level's input and reference swapped: the gate computes another function."""
    src = (REPO / "cells" / "afcml_and2d_1" / "afcml_and2d_1.cdl").read_text()
    if level == "level1":
        pairs = [("QA YB A E1", "QA YB VREF E1"), ("QAR Y VREF E1", "QAR Y A E1")]
    else:
        pairs = [("QB E1 B1 T", "QB E1 R1 T"), ("QBR EC R1 T", "QBR EC B1 T")]
    mut = src
    for a, b in pairs:
        assert mut.count(a + " ") == 1
        mut = mut.replace(a + " ", b + " ")
    cdl = tmp_path / "afcml_and2d_1.cdl"
    cdl.write_text(mut)
    out = tmp_path / "mut.json"
    p, res = run_sim("afcml_and2d_1", cdl, "typ", out)
    assert p.returncode == 1, (p.stdout, p.stderr)
    assert res["pass"] is False
    assert any(f.startswith("DC ") for f in res["failures"])
