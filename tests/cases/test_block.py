"""The routed block: Verilog -> CDL converter, routing abstracts, report parsers and the gate.

Fast tests check the converter (good netlist; unknown cell, missing pin, unknown pin and a
case-only net clash named by file and line; the flow's final netlist adds only tap cells and
keeps every hand-written instance), the block's comparator against its truth table (from the
cells' functions), the routing abstract, the parameters, the tap rule (the longest run between
two taps from the kit's latch-up rules; a tapless cell wider than it refused; a tap one site
past the reach fails the reach check), the flow's tap insertion in OpenROAD (taps against both
sides of a tapless cell, a cell against a blockage moved clear of it, a run past the reach
refused), the NWell band of each row (wellfill) and the gate (a report with a DRC count
> 0, an LVS mismatch, an unreported route, a failed power grid, a tapless cell out of reach, a
missing or an added cell must fail it). Slow tests start from the routed block (`make block`):
every tapless cell has its taps within reach (and a tap moved a site past the longest run is
not), the signed-off GDS has one NWell rectangle per row pair, the kit DRC finds latch-up markers in a tapless cell only once its taps are removed, a
merged GDS with one routed Metal4 wire removed, or with two block pin labels swapped, must fail
the kit LVS, and a severed Metal3 bias stripe must fail check_power_grid.
"""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from afcml import block, vlog2cdl  # noqa: E402
from afcml.sandwich import subckt_pins  # noqa: E402

from need import need_files, need_tools  # noqa: E402

VERILOG = ROOT / "flow" / "afcml_block.v"
RULES = json.loads((ROOT / "flow" / "rules.json").read_text())
RUN = ROOT / "build" / "block" / "orfs" / "results" / "ihp-sg13g2" / "afcml_block" / "base"
SIGNED = ROOT / "build" / "block" / "afcml_block.gds"     # the flow's GDS with the NWell bands


def write(tmp_path, body, name="blk.v"):
    p = tmp_path / name
    p.write_text(body)
    return str(p)


GOOD = """// two cells
module t (A, Y);
  input A;
  output Y;
  wire VBP, VBN, VREF, n1, n1b, yb;
  afcml_bufd_1 u0 (.A(A), .Y(n1), .YB(n1b),
                  .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_bufd_4 u1 (.A(n1), .Y(Y), .YB(yb), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_tap u2 ();
endmodule
"""


# ---- converter --------------------------------------------------------------------------------
def test_convert_block_every_instance_with_its_cell_pins():
    text = vlog2cdl.convert(str(VERILOG))
    insts = re.findall(r"^\s*(afcml_\w+)\s+(\w+)\s*\(", VERILOG.read_text(), re.M)
    calls = {l.split()[0][1:]: l.split() for l in text.splitlines() if l.startswith("X")}
    assert len(calls) == len(insts) == 42
    # the taps are the flow's (flow/taps.tcl), not the designer's
    assert "afcml_tap" not in {cell for cell, _ in insts}
    for cell, inst in insts:
        pins = subckt_pins(ROOT / "cells" / cell / f"{cell}.cdl")
        assert calls[inst][-1] == cell and len(calls[inst]) == len(pins) + 2
        assert f".SUBCKT {cell} " in text
    # the bias cell drives VBP_I / VBN_I, the driver turns them into the block's VBP / VBN
    assert calls["bias0"][1:4] == ["VBP_I", "VBN_I", "VREF"]
    assert calls["u_sleep"][3:7] == ["VBP_I", "VBN_I", "VBP", "VBN"]
    assert ".GLOBAL sub!" in text
    assert re.search(r"^\.SUBCKT afcml_block CK .* R GT NE GE VDD VSS$", text, re.M)


def test_convert_small_netlist_in_pin_order(tmp_path):
    text = vlog2cdl.convert(write(tmp_path, GOOD))
    assert "Xu0 A n1 n1b VBP VBN VREF VDD VSS VNW afcml_bufd_1" in text
    assert "Xu2 VDD VSS VNW afcml_tap" in text


@pytest.mark.parametrize("edit, expect", [
    (("afcml_bufd_4 u1", "afcml_bufd_9 u1"), r"blk\.v:8: unknown cell afcml_bufd_9"),
    ((".YB(yb), ", ""), r"blk\.v:8: pin YB of u1 \(afcml_bufd_4\) is not connected"),
    ((".YB(yb)", ".YB(yb), .Z(yb)"), r"blk\.v:8: afcml_bufd_4 has no pin Z"),
    ((".Y(n1), ", ".Y(N1), "), r"blk\.v:8: net n1 and N1 \(line 6\) differ only in case"),
    (("afcml_tap u2 ();", "assign x = y;"), r"blk\.v:9: cannot read 'assign x = y;'"),
    (("afcml_tap u2 ();", "afcml_tap u2 (VDD);"), r"blk\.v:9: connection 'VDD' is not \.PIN\(net\)"),
    (("afcml_tap u2 ();", "afcml_tap u0 ();"), r"blk\.v:9: a second instance u0 \(line 6\)"),
    ((".Y(Y), .YB(yb)", ".Y(Y), .YB(n1b)"), r"blk\.v:8: net n1b driven by u1\.YB and u0\.YB \(line 6\)"),
])
def test_convert_errors_name_file_and_line(tmp_path, edit, expect):
    src = write(tmp_path, GOOD.replace(*edit))
    with pytest.raises(vlog2cdl.VlogError, match=expect):
        vlog2cdl.convert(src)


# the flow's final netlist as OpenROAD writes it: bias and supply pins (USE POWER) left out, the
# taps it put in beside the tapless cell
FINAL = """module t (A,
    Y);
 input A;
 output Y;

 wire n1;
 wire n1b;
 wire yb;

 afcml_tap u0_tap_l ();
 afcml_tap u0_tap_r ();
 afcml_bufd_1 u0 (.A(A),
    .Y(n1),
    .YB(n1b));
 afcml_bufd_4 u1 (.A(n1),
    .Y(Y),
    .YB(yb));
 afcml_tap u2 ();
endmodule
"""


def test_convert_with_the_flows_taps(tmp_path):
    src, fin = write(tmp_path, GOOD), write(tmp_path, FINAL, "final.v")
    text = vlog2cdl.convert(src, final=fin, added=["afcml_tap"])
    assert "Xu0 A n1 n1b VBP VBN VREF VDD VSS VNW afcml_bufd_1" in text
    for inst in ("u0_tap_l", "u0_tap_r"):
        assert f"X{inst} VDD VSS VNW afcml_tap" in text
    assert text.count(".SUBCKT afcml_tap ") == 1
    # without the final netlist: the hand-written instances only
    assert "u0_tap_l" not in vlog2cdl.convert(src)


@pytest.mark.parametrize("edit, expect", [
    (("afcml_tap u0_tap_r ();", "afcml_bufd_1 u0_extra ();"),
     r"final\.v:\d+: u0_extra \(afcml_bufd_1\) is not in the hand-written netlist"),
    ((" afcml_tap u2 ();\n", ""), r"final\.v: no instance u2 \(hand-written at line 9\)"),
    (("afcml_bufd_4 u1", "afcml_bufd_1 u1"), r"final\.v:\d+: u1 is a afcml_bufd_1, hand-written a afcml_bufd_4"),
    (("    .Y(Y),", "    .Y(n1b),"), r"final\.v:\d+: pin Y of u1 is on n1b, hand-written on Y"),
    (("    .YB(yb));", ");"), r"final\.v:\d+: u1 has lost pin YB"),
])
def test_convert_refuses_a_final_netlist_that_changed_the_design(tmp_path, edit, expect):
    src, fin = write(tmp_path, GOOD), write(tmp_path, FINAL.replace(*edit), "final.v")
    with pytest.raises(vlog2cdl.VlogError, match=expect):
        vlog2cdl.convert(src, final=fin, added=["afcml_tap"])


def test_convert_cli_writes_nothing_on_error(tmp_path):
    src = write(tmp_path, GOOD.replace("afcml_bufd_4 u1", "afcml_nope u1"))
    out = tmp_path / "o.cdl"
    r = subprocess.run([sys.executable, "-m", "afcml.vlog2cdl", "--verilog", src, "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "blk.v:8: unknown cell afcml_nope" in r.stderr
    assert not out.exists() and not Path(str(out) + ".tmp").exists()


# ---- the block's comparator ---------------------------------------------------------------------
def cell_pins(cell):
    """(signal inputs, outputs, {output: function as a Python expression on 0/1 ints})."""
    d = yaml.safe_load((ROOT / "cells" / cell / "cell.yaml").read_text())
    ins = [p for p, v in d["pins"].items() if v["direction"] == "input" and v["use"] == "signal"]
    outs = [p for p, v in d["pins"].items() if v["direction"] == "output"]
    fn = d.get("function", {})                  # sequential, bias and sleep cells have none
    return ins, outs, {o: str(fn[o]).replace("!", "~") for o in outs if o in fn}


def cone(insts, outputs, sources):
    """The instances that drive `outputs`, back to the `sources` nets (or a cell without inputs)."""
    driver = {conns[o]: (cell, inst, conns) for _, cell, inst, conns in insts for o in cell_pins(cell)[1]}
    found, todo = {}, list(outputs)
    while todo:
        net = todo.pop()
        if net in sources:
            continue
        cell, inst, conns = driver[net]
        if inst not in found:
            found[inst] = (cell, conns)
            todo += [conns[p] for p in cell_pins(cell)[0]]
    return found


def evaluate(found, inputs):
    """Net values of the instances found by cone(), from the source values."""
    nets, pending = dict(inputs), dict(found)
    while pending:
        for inst, (cell, conns) in list(pending.items()):
            ins, outs, fn = cell_pins(cell)
            if all(conns[p] in nets for p in ins):
                env = {p: nets[conns[p]] for p in ins}
                nets.update({conns[o]: eval(fn[o], {}, env) & 1 for o in outs})
                del pending[inst]
    return nets


def test_block_comparator_truth_table():
    """GT, NE, GE of the one-output cells and the tie cells against A > B, A != B, A >= B, for
    every value of the operands (a1_b a0_l and b1_b b0_l), from the cells' functions."""
    _, ports, insts = vlog2cdl.parse(str(VERILOG))
    assert {"GT", "NE", "GE"} <= set(ports)
    ops = ("a1_b", "a0_l", "b1_b", "b0_l")
    found = cone(insts, ["GT", "NE", "GE"], set(ops))
    single = {f"afcml_{g}_{d}" for g in "buf inv and2 nand2 or2 nor2 xor2 xnor2".split() for d in (1, 4)}
    assert {cell for cell, _ in found.values()} == single | {"afcml_tiehi", "afcml_tielo"}
    for v in range(16):
        out = evaluate(found, dict(zip(ops, (v >> 3 & 1, v >> 2 & 1, v >> 1 & 1, v & 1))))
        a, b = v >> 2, v & 3
        assert (out["GT"], out["NE"], out["GE"]) == (int(a > b), int(a != b), int(a >= b)), (a, b)


# ---- routing abstract, parameters, stub Liberty -------------------------------------------------
def test_abstract_windows_long_signal_pins_and_blocks_low_metal():
    lef = (ROOT / "cells" / "afcml_fa_4" / "afcml_fa_4.lef").read_text()
    out = block.abstract(lef, 2.88)
    pin_a = re.search(r"PIN A\n.*?RECT (\S+) \S+ (\S+) \S+ ;", out, re.S)
    assert abs(float(pin_a.group(2)) - float(pin_a.group(1)) - 2.88) < 1e-6
    orig = re.search(r"PIN A\n.*?RECT (\S+) (\S+) (\S+) (\S+) ;", lef, re.S).groups()
    # the cut-off ends of pin A are OBS on Metal3, on the pin's own y
    assert f"RECT {orig[0]} {orig[1]} {pin_a.group(1)} {orig[3]} ;" in out.split("  OBS")[1]
    # the bias pins on the block's special nets (USE POWER in the LEF) keep their full-width tracks
    assert re.search(r"PIN VBN\n.*?RECT 0\.000 0\.530 352\.320 0\.730", out, re.S)
    obs = out.split("  OBS")[1]
    assert "LAYER Metal1 ;\n      RECT 0.000 0.000 352.320 11.340 ;\n    LAYER Metal2" in obs
    assert obs.count("RECT") < lef.split("  OBS")[1].count("RECT")


def pin_rect(lef, pin):
    return [float(v) for v in re.search(rf"PIN {pin}\n.*?RECT (\S+) (\S+) (\S+) (\S+) ;", lef, re.S).groups()]


def test_abstract_windows_routed_bias_pins_only():
    """The bias cell's VBP / VBN (USE SIGNAL: routed to the sleep driver) get a window; its VREF
    and the driver's VBP / VBN (USE POWER: the block's tracks) keep their full length."""
    for cell, windowed, full in (("afcml_bias", ("VBP", "VBN"), ("VREF",)),
                                 ("afcml_sleep_4", ("VBP_I", "VBN_I"), ("VBP", "VBN"))):
        lef = (ROOT / "cells" / cell / f"{cell}.lef").read_text()
        out = block.abstract(lef, 2.88)
        for pin in windowed:
            x0, _, x1, _ = pin_rect(out, pin)
            assert abs(x1 - x0 - 2.88) < 1e-6, (cell, pin, x0, x1)
        for pin in full:
            assert pin_rect(out, pin) == pin_rect(lef, pin), (cell, pin)


# the tap cell's plan as afcml/plan.py writes it (ties only): ptap1 and ntap1 Activ 0.78 um wide
TAP_PLAN = {"cell": "afcml_tap", "width": 3.84, "height": 11.34, "instances": [
    {"name": "RT1", "pcell": "ptap1", "params": {"w": "0.78u", "l": "0.78u"}, "x": 0.46, "y": 0.63, "rot": 0},
    {"name": "RT2", "pcell": "ntap1", "params": {"w": "0.78u", "l": "0.78u"}, "x": 1.42, "y": 9.57, "rot": 0}]}


def tap_files(tmp_path, lu_a=20.0, lu_b=20.0, plan=None, **more):
    rules, tap = tmp_path / "rules.json", tmp_path / "afcml_tap.json"
    table = {"Mn_a": 0.2, "LU_a": lu_a, "LU_b": lu_b, **more}
    rules.write_text(json.dumps({"rules": {k: v for k, v in table.items() if v is not None}}))
    tap.write_text(json.dumps(plan or TAP_PLAN))
    return str(rules), str(tap)


def test_params_from_template_and_rules(tmp_path):
    rules, tap = tap_files(tmp_path)
    text = block.params(rules, tap, ["afcml_bufd_1", "afcml_fa_4", "afcml_tielo", "afcml_tiehi"])
    assert "set afcml(row_h) 11.34" in text and "set afcml(track_w) 0.2" in text
    assert "set afcml(track,VBN) 0.63" in text and "set afcml(track,VBP) 8.19" in text
    assert "set afcml(tap_cell) afcml_tap" in text and "set afcml(tap_w) 3.84" in text
    # the tapless cells of those given, from their cell.yaml (tiehi carries its own ties)
    assert "set afcml(tapless) {afcml_bufd_1 afcml_tielo}" in text


def test_tap_run_from_the_rule_table(tmp_path):
    """The longest run between two taps: 2 x reach - tap width + tie width, down to the 0.48 um
    site grid, the least over LU_b (ptap1) and LU_a (ntap1)."""
    tap = block.tap_rule(*tap_files(tmp_path))
    assert {t["rule"]: (t["tie"], t["x0"], t["x1"]) for t in tap["ties"]} == {
        "LU_b": ("ptap1", 0.46, 1.24), "LU_a": ("ntap1", 1.42, 2.2)}
    assert tap["max_run_sites"] == 76 and tap["max_run_um"] == 36.48      # 36.94 um -> 76 sites
    assert block.tap_rule(*tap_files(tmp_path, lu_b=18.0))["max_run_um"] == 32.64   # 32.94
    assert block.tap_rule(*tap_files(tmp_path, lu_a=15.0))["max_run_um"] == 26.88   # 26.94


@pytest.mark.parametrize("kw, expect", [
    ({"lu_b": None}, r"no LU_b \(latch-up reach of ptap1\) in the rule table"),
    ({"lu_a": None}, r"no LU_a \(latch-up reach of ntap1\) in the rule table"),
    ({"plan": {**TAP_PLAN, "cell": "afcml_bufd_1"}}, r"the plan of afcml_bufd_1, not of the tap cell afcml_tap"),
    ({"plan": {**TAP_PLAN, "instances": TAP_PLAN["instances"][:1]}}, r"the tap cell has no ntap1"),
    ({"lu_b": 1.5}, r"a reach that leaves no site between two taps"),
])
def test_tap_rule_refuses_what_it_cannot_measure(tmp_path, kw, expect):
    with pytest.raises(block.BlockError, match=expect):
        block.tap_rule(*tap_files(tmp_path, **kw))


def test_params_refuse_a_tapless_cell_past_the_run(tmp_path):
    """afcml_bufd_1 (76 sites) fits the run at LU_b = 20 um; at 19.7 um the run is 75 sites
    (36.34 um) and the flow must refuse the cell rather than place it out of reach."""
    cells = ["afcml_bufd_1", "afcml_tap"]
    assert "afcml_bufd_1" in block.params(*tap_files(tmp_path, lu_b=20.0), cells)
    with pytest.raises(block.BlockError, match=r"afcml_bufd_1 is 36\.48 um wide: past the 36\.0 um"):
        block.params(*tap_files(tmp_path, lu_b=19.7), cells)


def test_params_cli_reports_a_refusal(tmp_path):
    rules, tap = tap_files(tmp_path, lu_a=19.7)
    out = tmp_path / "params.tcl"
    r = subprocess.run([sys.executable, "-m", "afcml.block", "params", "--rules", rules, "--tap-plan", tap,
                        "--cells", "afcml_buf_1 afcml_fa_1", "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "afcml_buf_1 is 36.48 um wide" in r.stderr and not out.exists()


# ---- tap reach ------------------------------------------------------------------------------------
def tap_of(tmp_path, **kw):
    return block.tap_rule(*tap_files(tmp_path, **kw))


def placed(name, master, x, y=0.0, orient="N"):
    return {"name": name, "master": master, "x": x, "y": y, "w": block.lef_width(master), "orient": orient}


def sandwich(x_right_tap, y=0.0, orient="N", cell="afcml_bufd_1"):
    return [placed("t_l", "afcml_tap", 0.0, y, orient), placed("u", cell, 3.84, y, orient),
            placed("t_r", "afcml_tap", x_right_tap, y, orient)]


def test_tap_reach_at_the_run_and_one_site_past_it(tmp_path):
    """bufd_1 between two abutting taps: its middle is (36.48 + 3.84 - 0.78) / 2 = 19.77 um from
    both ptaps and ntaps, within LU = 20 um. The right tap one site (0.48 um) further away puts
    the farthest point 20.01 um from the ties: past the reach, refused."""
    tap = tap_of(tmp_path)
    cells, problems = block.tap_reach(sandwich(40.32), {"afcml_bufd_1"}, tap)
    assert problems == [] and cells["u"]["farthest_um"] == {"LU_b": 19.77, "LU_a": 19.77}
    cells, problems = block.tap_reach(sandwich(40.80), {"afcml_bufd_1"}, tap)
    assert cells["u"]["farthest_um"] == {"LU_b": 20.01, "LU_a": 20.01}
    assert len(problems) == 2 and all("past LU_" in p and "20.010 um" in p for p in problems)


def test_tap_reach_counts_only_taps_of_the_same_row(tmp_path):
    tap = tap_of(tmp_path)
    layout = sandwich(40.32)[:2] + [placed("t_up", "afcml_tap", 40.32, 11.34)]
    cells, problems = block.tap_reach(layout, {"afcml_bufd_1"}, tap)
    # one tap, on the left: the cell's far end is 36.48 + 3.84 - 1.24 = 39.08 um from its ptap
    assert cells["u"]["farthest_um"]["LU_b"] == 39.08 and len(problems) == 2
    cells, problems = block.tap_reach([placed("u", "afcml_bufd_1", 10.0)], {"afcml_bufd_1"}, tap)
    assert cells["u"]["farthest_um"] == {"LU_b": None, "LU_a": None}
    assert problems == ["tapless u (afcml_bufd_1) at x 10.000 y 0.000: no ptap1 in its row (LU_b)",
                        "tapless u (afcml_bufd_1) at x 10.000 y 0.000: no ntap1 in its row (LU_a)"]


def test_tap_reach_mirrored_taps_and_self_tapped_cells(tmp_path):
    """Mirrored in x (FN), a tap's ties sit at width - x (both taps alike: the same distances).
    A self-tapped cell (fa_4) needs no taps."""
    tap = tap_of(tmp_path)
    cells, problems = block.tap_reach(sandwich(40.32, orient="FN"), {"afcml_bufd_1"}, tap)
    assert problems == [] and cells["u"]["farthest_um"] == {"LU_b": 19.77, "LU_a": 19.77}
    # a narrow tapless cell: the farthest point from the ptap1s is halfway between the two ties,
    # (23.52 + 0.46 - 1.24) / 2 = 11.37 um from each
    layout = [placed("t_l", "afcml_tap", 0.0), placed("u", "afcml_tielo", 3.84),
              placed("t_r", "afcml_tap", 23.52), placed("v", "afcml_fa_4", 40.0)]
    cells, problems = block.tap_reach(layout, {"afcml_tielo"}, tap)
    assert problems == [] and set(cells) == {"u"} and cells["u"]["farthest_um"]["LU_b"] == 11.37


DEF = """VERSION 5.8 ;
DESIGN t ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 100000 30000 ) ;
ROW ROW_0 EclSite3 0 0 N DO 200 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
    - t_l afcml_tap + FIXED ( 20160 22680 ) N ;
    - u afcml_bufd_1 + FIXED ( 24000 22680 ) N ;
    - t_r afcml_tap + SOURCE DIST + FIXED ( 60480 22680 ) N ;
    - v afcml_fa_4
      + PLACED ( 70000 34020 ) FS ;
    - w afcml_tielo ;
END COMPONENTS
END DESIGN
"""


def test_def_placement_and_taps_record(tmp_path):
    d = tmp_path / "t.def"
    d.write_text(DEF)
    got = block.def_placement(str(d))
    assert [(p["name"], p["x"], p["y"], p["w"], p["orient"]) for p in got] == [
        ("t_l", 20.16, 22.68, 3.84, "N"), ("u", 24.0, 22.68, 36.48, "N"),
        ("t_r", 60.48, 22.68, 3.84, "N"), ("v", 70.0, 34.02, 352.32, "FS")]
    rec = block.taps_record(str(d), tap_of(tmp_path))
    assert rec["count"] == 2 and rec["problems"] == [] and rec["max_run_um"] == 36.48
    assert rec["tapless"] == {"u": {"master": "afcml_bufd_1", "farthest_um": {"LU_b": 19.77, "LU_a": 19.77}}}
    d.write_text(DEF.replace("( 60480 22680 )", "( 60960 22680 )"))
    assert len(block.taps_record(str(d), tap_of(tmp_path))["problems"]) == 2


def test_wellfill_one_band_per_row(tmp_path):
    """The NWell band of each row from the template (8.55 um up to 0.31 um past the VDD edge),
    mirrored in FS rows, end to end over the row; an N row and the FS row above it overlap by
    twice the overhang, so the pair's NWell is one rectangle."""
    d = tmp_path / "t.def"
    d.write_text(DEF.replace("ROW ROW_0 EclSite3 0 0 N DO 200 BY 1 STEP 480 0 ;",
                             "ROW ROW_0 EclSite3 20160 22680 N DO 200 BY 1 STEP 480 0 ;\n"
                             "ROW ROW_1 EclSite3 20160 34020 FS DO 200 BY 1 STEP 480 0 ;"))
    rules, _ = tap_files(tmp_path)
    table = json.loads(Path(rules).read_text())
    table["layers"] = {"NWell.drawing": [31, 0]}
    Path(rules).write_text(json.dumps(table))
    layer, boxes = block.wellfill(str(d), rules)
    assert layer == (31, 0)
    assert boxes == [(20.16, 31.23, 116.16, 34.33), (20.16, 33.71, 116.16, 36.81)]
    table["layers"] = {}
    Path(rules).write_text(json.dumps(table))
    with pytest.raises(block.BlockError, match="no NWell.drawing layer"):
        block.wellfill(str(d), rules)


# ---- the flow's tap insertion (flow/taps.tcl, flow/pads.tcl) in OpenROAD --------------------------
TECH_LEF = Path("/opt/orfs/flow/platforms/ihp-sg13g2/lef/sg13g2_tech.lef")
TAPS_TCL = """read_lef {tech}
read_lef {root}/cells/afcml_site.lef
foreach c {{afcml_tap afcml_bufd_1 afcml_fa_1}} {{ read_lef {root}/cells/$c/$c.lef }}
read_verilog {verilog}
link_design t
initialize_floorplan -die_area {{0 0 600 40}} -core_area {{20.16 11.34 580.32 34.02}} -site EclSite3
set block [ord::get_db_block]
foreach net {{VDD VSS}} {{ odb::dbNet_create $block $net }}
foreach {{name x}} {{u0 100.32 u1 200.16}} {{
  set i [$block findInst $name]
  $i setLocation [expr {{round($x * 1000)}}] 11340
  $i setOrient R0
  $i setPlacementStatus PLACED
}}
source {root}/flow/taps.tcl
foreach i [$block getInsts] {{ puts "inst [$i getName] [[$i getMaster] getName] [lindex [$i getLocation] 0] [$i getPlacementStatus]" }}
"""
TAPS_V = """module t (A, Y);
  input A;
  output Y;
  wire n;
  afcml_bufd_1 u0 (.A(A), .Y(n));
  afcml_fa_1 u1 (.A(n), .B(n), .CI(n), .S(Y));
endmodule
"""


def run_taps_tcl(tmp_path, params_text):
    (tmp_path / "params.tcl").write_text(params_text)
    (tmp_path / "t.v").write_text(TAPS_V)
    (tmp_path / "t.tcl").write_text(TAPS_TCL.format(tech=TECH_LEF, root=ROOT, verilog=tmp_path / "t.v"))
    env = dict(kit_env(), AFCML_PARAMS=str(tmp_path / "params.tcl"), CELL_PAD_IN_SITES_DETAIL_PLACEMENT="2")
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tmp_path / "t.tcl")],
                          cwd=tmp_path, capture_output=True, text=True, env=env)


@need_tools("openroad")
@need_files(TECH_LEF, how="OpenROAD-flow-scripts on the machine")
def test_flow_puts_taps_against_a_tapless_cell(tmp_path):
    rules, tap = tap_files(tmp_path)
    r = run_taps_tcl(tmp_path, block.params(rules, tap, ["afcml_bufd_1", "afcml_fa_1", "afcml_tap"]))
    insts = {l.split()[1]: l.split()[2:] for l in r.stdout.splitlines() if l.startswith("inst ")}
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    # taps abut the tapless cell on both sides (x in DBU); the self-tapped fa_1 gets none
    assert insts["u0_tap_l"] == ["afcml_tap", "96480", "FIRM"]
    assert insts["u0_tap_r"] == ["afcml_tap", "136800", "FIRM"]
    assert insts["u0"][2] == "FIRM" and insts["u1"][2] == "PLACED" and len(insts) == 4
    assert "afcml taps.tcl: 2 taps for 1 tapless cells, 0 moved clear of an obstacle" in r.stdout


BLOCKED_TCL = """read_lef {tech}
read_lef {root}/cells/afcml_site.lef
foreach c {{afcml_tap afcml_bufd_1 afcml_fa_1 afcml_inv_1}} {{ read_lef {root}/cells/$c/$c.lef }}
read_verilog {verilog}
link_design t
initialize_floorplan -die_area {{0 0 400 40}} -core_area {{20.16 11.34 380.16 34.02}} -site EclSite3
set block [ord::get_db_block]
foreach net {{VDD VSS}} {{ odb::dbNet_create $block $net }}
odb::dbBlockage_create $block 20160 11340 60000 34020
foreach {{name x y}} {{u0 58000 11340 u2 100000 11340 u1 60000 22680}} {{
  set i [$block findInst $name]
  $i setLocation $x $y
  $i setPlacementStatus PLACED
}}
source {root}/flow/pads.tcl
set_placement_padding -global -left 2 -right 2
detailed_placement
source {root}/flow/taps.tcl
foreach i [$block getInsts] {{ puts "inst [$i getName] [[$i getMaster] getName] [lindex [$i getLocation] 0] [$i getPlacementStatus]" }}
"""
BLOCKED_V = """module t (A, Y);
  input A;
  output Y;
  wire n, m;
  afcml_bufd_1 u0 (.A(A), .Y(n));
  afcml_inv_1 u2 (.A(n), .Y(m));
  afcml_fa_1 u1 (.A(m), .B(n), .CI(n), .S(Y));
endmodule
"""


@need_tools("openroad")
@need_files(TECH_LEF, how="OpenROAD-flow-scripts on the machine")
def test_flow_moves_a_tapless_cell_clear_of_a_blockage(tmp_path):
    """The detailed placer pads a tapless cell but puts it against a placement blockage (a power
    channel): its group moves to the nearest sites where the left tap lies clear of the
    blockage, the next tapless cell's group keeps both paddings from it, and the placement
    check passes."""
    rules, tap = tap_files(tmp_path)
    (tmp_path / "params.tcl").write_text(block.params(rules, tap, ["afcml_bufd_1", "afcml_inv_1", "afcml_fa_1"]))
    (tmp_path / "t.v").write_text(BLOCKED_V)
    (tmp_path / "t.tcl").write_text(BLOCKED_TCL.format(tech=TECH_LEF, root=ROOT, verilog=tmp_path / "t.v"))
    env = dict(kit_env(), AFCML_PARAMS=str(tmp_path / "params.tcl"), CELL_PAD_IN_SITES_DETAIL_PLACEMENT="2")
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tmp_path / "t.tcl")],
                       cwd=tmp_path, capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-2000:]
    x = {l.split()[1]: int(l.split()[3]) for l in r.stdout.splitlines() if l.startswith("inst ")}
    assert x["u0_tap_l"] == 60000 and x["u0"] == 63840 and x["u0_tap_r"] == 63840 + 36480
    assert x["u2_tap_l"] - (x["u0_tap_r"] + 3840) >= 4 * 480
    assert x["u2"] == x["u2_tap_l"] + 3840 and x["u2_tap_r"] == x["u2"] + 34560
    assert "2 moved clear of an obstacle" in r.stdout and "FLW-0913" in r.stdout


@need_tools("openroad")
@need_files(TECH_LEF, how="OpenROAD-flow-scripts on the machine")
def test_flow_refuses_a_tapless_cell_past_the_run(tmp_path):
    """The Tcl checks the run itself: params of a run one site short of bufd_1 stop the flow."""
    rules, tap = tap_files(tmp_path)
    text = block.params(rules, tap, ["afcml_bufd_1", "afcml_tap"]).replace(
        "set afcml(tap_run_max) 36.48", "set afcml(tap_run_max) 36.0")
    r = run_taps_tcl(tmp_path, text)
    assert r.returncode != 0 and "FLW-0911" in r.stdout + r.stderr
    assert "afcml_bufd_1 is 36.48 um wide, past the run of 36.0 um" in r.stdout + r.stderr


def test_stublib_has_pins_and_clock():
    text = block.stublib(["afcml_div2_1", "afcml_sleep_4"])
    div = text.split("cell (afcml_div2_1)")[1].split("cell (")[0]
    assert "pin (CK)" in div and "clock : true;" in div and "pin (VDD)" not in div
    assert "pin (VBP_I)" in text and text.count("{") == text.count("}")


# ---- report parsers and the gate ------------------------------------------------------------------
def good_report():
    return {"problems": [], "drc_count": 0, "lvs": {"match": True}, "route_violations": 0,
            "taps": {"count": 8, "problems": []},
            "power_grid": {n: True for n in RULES["power_grid_nets"]},
            "masters": {c: 1 for c in RULES["cells_required"]},
            "sta": {"libraries": 2, "instances": 26, "unlinked": 0, "worst_slack_ns": 0.1}}


def test_gate_passes_a_good_report():
    assert block.gate(good_report(), RULES) == []


@pytest.mark.parametrize("damage, expect", [
    (lambda r: r.update(drc_count=3), "kit DRC count 3"),
    (lambda r: r.update(drc_count=None), "kit DRC count None"),
    (lambda r: r.update(lvs={"match": False, "status": "fail"}), "kit LVS does not match"),
    (lambda r: r.update(route_violations=None), "route violations None"),
    (lambda r: r.update(route_violations=2), "route violations 2"),
    (lambda r: r["power_grid"].update(VBP=False), "check_power_grid VBP: FAIL"),
    (lambda r: r["power_grid"].pop("VREF"), "check_power_grid VREF: not run"),
    (lambda r: r["masters"].pop("afcml_fa_4"), "cells not in the block: afcml_fa_4"),
    (lambda r: r["masters"].pop("afcml_xnor2_4"), "cells not in the block: afcml_xnor2_4"),
    (lambda r: r["masters"].pop("afcml_tielo"), "cells not in the block: afcml_tielo"),
    (lambda r: r["masters"].pop("afcml_tap"), "cells not in the block: afcml_tap"),
    (lambda r: r.pop("taps"), "taps: no record"),
    (lambda r: r["taps"]["problems"].append("tapless u (afcml_buf_1) ... past LU_b"), "taps: tapless u"),
    (lambda r: r["masters"].update(sg13g2_buf_16=1), "cells the flow added: sg13g2_buf_16"),
    (lambda r: r["sta"].update(worst_slack_ns=-0.02), "OpenSTA"),
    (lambda r: r["sta"].update(unlinked=1), "OpenSTA"),
    (lambda r: r.update(sta=None), "OpenSTA: no result"),
])
def test_gate_fails_a_damaged_report(damage, expect):
    rep = good_report()
    damage(rep)
    assert any(expect in b for b in block.gate(rep, RULES))


def test_rules_pin_every_row_cell_of_the_library():
    row = {f"afcml_{g}_{d}" for g in ("bufd or2d or3 and2d and3 xor2d mux2 fa latch dff div2 "
                                      "buf inv and2 nand2 or2 nor2 xor2 xnor2").split() for d in (1, 4)}
    row |= {"afcml_tiehi", "afcml_tielo", "afcml_tap", "afcml_bias"}
    assert row <= set(RULES["cells_required"])
    # and the block's netlist holds each of them once (the taps are the flow's)
    cells = [cell for _, cell, _, _ in vlog2cdl.parse(str(VERILOG))[2]]
    assert {c: cells.count(c) for c in row - {"afcml_tap"}} == {c: 1 for c in row - {"afcml_tap"}}
    assert RULES["drc_count_max"] == 0 and RULES["route_violations_max"] == 0


def test_log_parsers():
    log = "[INFO DRT-0199]   Number of violations = 4.\n...\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert block.route_violations(log) == 0 and block.route_violations("nothing") is None
    grid = "afcml check_power_grid VDD: ok 1\nafcml check_power_grid VBN: FAIL PSM-0069\n"
    assert block.power_grid(grid) == {"VDD": True, "VBN": False}
    sta = "afcml sta: libraries 2 instances 26 unlinked 0 worst_slack -0.0178\n"
    assert block.sta_result(sta) == {"libraries": 2, "instances": 26, "unlinked": 0,
                                     "worst_slack_ns": -0.0178}
    assert block.sta_result("Error: cannot read") is None


# ---- slow: mutations of the routed block ----------------------------------------------------------
def kit_env():
    import os
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    env["KLAYOUT_PATH"] = f"{env['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    return env


needs_block = need_files(RUN / "6_final.gds", SIGNED)


def metal4_wire(def_text):
    """(net, x1, y1, x2, y2) of the first routed Metal4 segment of a signal net in the DEF."""
    nets = def_text.split("\nNETS ")[1]
    for m in re.finditer(r"- (\w+) .*?;\n", nets, re.S):
        s = re.search(r"Metal4 \( (\d+) (\d+) \) \( (\d+|\*) (\d+|\*) \)", m.group(0))
        if s:
            x1, y1 = int(s.group(1)), int(s.group(2))
            x2 = x1 if s.group(3) == "*" else int(s.group(3))
            y2 = y1 if s.group(4) == "*" else int(s.group(4))
            if abs(y2 - y1) + abs(x2 - x1) > 4000:
                return m.group(1), x1 / 1000, y1 / 1000, x2 / 1000, y2 / 1000
    raise AssertionError("no Metal4 wire in the DEF")


@pytest.mark.slow
@needs_block
def test_routed_block_taps_every_tapless_cell_within_reach():
    """In the routed DEF every tapless cell has a tap against either side, within the reach of
    the rule table; a right tap moved to one site past the longest run is out of reach. The LVS
    reference lists every tap the flow put in."""
    tap = block.tap_rule(ROOT / "build" / "kit" / "rules.json", ROOT / "build" / "plan" / "afcml_tap.json")
    placed = block.def_placement(RUN / "6_final.def")
    tapless = set(block.tapless_cells({p["master"] for p in placed}))
    assert tapless == {"afcml_bufd_1", "afcml_buf_1", "afcml_inv_1", "afcml_tielo"}
    cells, problems = block.tap_reach(placed, tapless, tap)
    assert problems == [] and len(cells) == 4
    taps = {p["name"] for p in placed if p["master"] == tap["cell"]}
    assert taps == {f"{c}_tap_{s}" for c in cells for s in "lr"}
    by_name = {p["name"]: p for p in placed}
    for name in cells:
        cell, right = by_name[name], by_name[f"{name}_tap_r"]
        assert right["x"] == pytest.approx(cell["x"] + cell["w"]) and right["y"] == cell["y"]
        shift = tap["max_run_um"] - cell["w"] + tap["site_um"]
        moved = [dict(p, x=p["x"] + shift) if p is right else p for p in placed]
        _, problems = block.tap_reach(moved, tapless, tap)
        assert any(p.startswith(f"tapless {name} ") for p in problems), (name, shift)
    cdl = (ROOT / "build" / "block" / "afcml_block.cdl").read_text()
    assert {l.split()[0][1:] for l in cdl.splitlines() if l.endswith(" afcml_tap")} == taps


# a window of the routed block around one cell, optionally without some tap instances (by origin)
CLIP = """
import sys, klayout.db as db
src, out, drop = sys.argv[1], sys.argv[2], sys.argv[3]
x0, y0, x1, y1 = (round(float(v) * 1000) for v in sys.argv[4:8])
ly = db.Layout(); ly.read(src); top = ly.cell("afcml_block")
gone = {tuple(round(float(v) * 1000) for v in d.split(",")) for d in drop.split(";") if d}
n = 0
for inst in list(top.each_inst()):
    b = inst.bbox()
    if ly.cell(inst.cell_index).name == "afcml_tap" and any(
            b.left == x and b.bottom < y + 1000 < b.top for x, y in gone):
        inst.delete(); n += 1
ci = ly.clip(top.cell_index(), db.Box(x0, y0, x1, y1))
ly.cell(ci).name = "clip"
opts = db.SaveLayoutOptions(); opts.select_cell(ci)
ly.write(out, opts); print(n)
"""


def latchup_markers(lyrdb, cell):
    """LU.* markers of the kit DRC that lie in `cell` (or its devices). The kit writes one
    report database, or one per deck (afcml.drc lists them)."""
    import xml.etree.ElementTree as ET
    n = 0
    for path in [lyrdb] if isinstance(lyrdb, str) else lyrdb:
        for item in ET.parse(path).getroot().iter("item"):
            cat = (item.findtext("category") or "").strip("'\"")
            if cat.startswith("LU.") and (item.findtext("cell") or "").startswith(cell):
                n += 1
    return n


@pytest.mark.slow
@needs_block
def test_kit_drc_sees_a_tapless_cell_without_its_taps(tmp_path):
    """The kit's DRC agrees with the reach check: around the tapless u_buf_a1 of the routed block
    its latch-up rules find nothing in the cell; with the two taps the flow put beside it
    removed, they do."""
    placed = {p["name"]: p for p in block.def_placement(RUN / "6_final.def")}
    cell = placed["u_buf_a1"]
    taps = [placed["u_buf_a1_tap_l"], placed["u_buf_a1_tap_r"]]
    box = [cell["x"] - 30, cell["y"] - 5, cell["x"] + cell["w"] + 30, cell["y"] + 16]
    found = {}
    for label, drop in (("with", []), ("without", taps)):
        gds = tmp_path / f"{label}.gds"
        r = subprocess.run(["/opt/eda/bin/python", "-c", CLIP, str(SIGNED), str(gds),
                            ";".join(f"{t['x']},{t['y']}" for t in drop), *map(str, box)],
                           capture_output=True, text=True, env=kit_env())
        assert r.returncode == 0 and int(r.stdout.split()[-1]) == len(drop), r.stderr
        r = subprocess.run([sys.executable, "-m", "afcml.drc", "--gds", str(gds), "--top", "clip",
                            "--run-dir", str(tmp_path / label), "--report", str(tmp_path / f"{label}.json")],
                           cwd=ROOT, capture_output=True, text=True, env=kit_env())
        rep = json.loads((tmp_path / f"{label}.json").read_text())
        found[label] = latchup_markers(rep["lyrdb"], cell["master"])
    assert found["with"] == 0 and found["without"] >= 1, found


NWELL = """
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.cell("afcml_block")
r = db.Region(top.begin_shapes_rec(ly.layer(31, 0))); r.merge()
for p in r.each(): print(p.num_points(), p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
"""


@pytest.mark.slow
@needs_block
def test_signed_off_nwell_is_one_rectangle_per_row_pair():
    """The GDS the kit signs off has the NWell of every row pair (rows 0/1, 2/3, ...) as one
    rectangle over the rows' length: no steps at the cells' gaps for the kit's nBuLay to break
    at. The flow's own GDS has steps."""
    rows = re.findall(r"^ROW \S+ \S+ (\d+) (\d+) (\w+) DO (\d+) BY 1 STEP (\d+) 0 ;",
                      (RUN / "6_final.def").read_text(), re.M)
    out = {}
    for name, gds in (("signed", SIGNED), ("flow", RUN / "6_final.gds")):
        r = subprocess.run(["/opt/eda/bin/python", "-c", NWELL, str(gds)], capture_output=True,
                           text=True, env=kit_env())
        assert r.returncode == 0, r.stderr
        out[name] = [tuple(map(int, l.split())) for l in r.stdout.splitlines()]
    assert len(rows) % 2 == 0 and len(out["signed"]) == len(rows) // 2
    x0, x1 = int(rows[0][0]), int(rows[0][0]) + int(rows[0][3]) * int(rows[0][4])
    assert all(n == 4 and (a, c) == (x0, x1) for n, a, _, c, _ in out["signed"])
    assert any(n > 4 for n, *_ in out["flow"])


@pytest.mark.slow
@needs_block
def test_lvs_catches_an_open_route(tmp_path):
    net, x1, y1, x2, y2 = metal4_wire((RUN / "6_final.def").read_text())
    bad = tmp_path / "open.gds"
    box = [min(x1, x2) - 0.3, min(y1, y2) - 0.3, max(x1, x2) + 0.3, max(y1, y2) + 0.3]
    r = subprocess.run(["/opt/eda/bin/python", str(ROOT / "tests" / "cases" / "gds_edit.py"),
                        str(SIGNED), str(bad), "afcml_block", "remove", "50", "0",
                        *map(str, box)], capture_output=True, text=True, env=kit_env())
    assert r.returncode == 0 and int(r.stdout.split()[-1]) >= 1, r.stderr
    r, rep = run_block_lvs(bad, tmp_path)
    assert r.returncode == 1 and rep["match"] is False, f"{net} opened at {box}: {r.stderr}"


@pytest.mark.slow
@needs_block
def test_power_grid_check_catches_a_severed_bias_stripe(tmp_path):
    script = tmp_path / "cut.tcl"
    script.write_text(f"""read_db {RUN / '5_route.odb'}
set w [lsearch -inline -all [[lindex [[[ord::get_db_block] findNet VBP] getSWires] 0] getWires] *]
foreach s $w {{ if {{![$s isVia] && [[$s getTechLayer] getName] eq "Metal3"}} {{ odb::dbSBox_destroy $s; break }} }}
source {ROOT / 'flow' / 'check_grid.tcl'}
""")
    env = dict(kit_env(), REPORTS_DIR=str(tmp_path))
    r = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True,
                       text=True, env=env)
    grid = block.power_grid(r.stdout)
    assert grid["VBP"] is False and grid["VBN"] is True and grid["VDD"] is True, r.stdout[-2000:]


SWAP_LABELS = """
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.cell("afcml_block"); swap = {"A0": "B0", "B0": "A0"}
n = 0
for li in ly.layer_indexes():
    for s in top.shapes(li).each(db.Shapes.STexts):
        if s.text_string in swap:
            s.text_string = swap[s.text_string]; n += 1
ly.write(sys.argv[2]); print(n)
"""


def run_block_lvs(gds, tmp_path):
    cdl = ROOT / "build" / "block" / "afcml_block.cdl"
    r = subprocess.run([sys.executable, "-m", "afcml.lvs", "--gds", str(gds), "--cdl", str(cdl),
                        "--top", "afcml_block", "--run-dir", str(tmp_path / "lvs"),
                        "--report", str(tmp_path / "lvs.json"), "--run-mode", "flat",
                        "--implicit-nets", "VNW", "--port-labels"],
                       cwd=ROOT, capture_output=True, text=True, env=kit_env())
    return r, json.loads((tmp_path / "lvs.json").read_text())


@pytest.mark.slow
@needs_block
def test_lvs_port_labels_catch_swapped_pins(tmp_path):
    """Swapping the block pins A0 and B0 keeps the topology (both feed a latch) but not the
    ports: the port-label check must fail where the kit's by-name check is off."""
    bad = tmp_path / "swapped.gds"
    r = subprocess.run(["/opt/eda/bin/python", "-c", SWAP_LABELS, str(SIGNED), str(bad)],
                       capture_output=True, text=True, env=kit_env())
    assert r.returncode == 0 and int(r.stdout.split()[-1]) >= 2, r.stderr
    r, rep = run_block_lvs(bad, tmp_path)
    assert rep["match"] is False and rep["checks"]["port_labels"] is False, r.stderr
    assert {p["port"] for p in rep["ports"] if not p["ok"]} >= {"A0", "B0"}
