"""The Liberty files as a block flow reads them (afcml/libuse.py): the committed files pass the
lint against the characterisation records, and a file damaged in one item of one cell (a bias pin
turned back into a logic input, a `when` naming a bias pin, a limit or a voltage just past its
value) is named; OpenSTA reports a load just past max_capacitance, a transition just past
max_transition, a clock just shorter than a divider's min_period and a high phase just shorter than
a flip-flop's min_pulse_width, and nothing just inside them; OpenSTA's power of the block equals the
cells' static power (the verdict is tested just either side of 1 %); yosys reads both files
without a warning, and the plain flow (synth, dfflibmap, abc -liberty) maps the counter, an 8-bit
adder and a 16-bit parity tree onto library cells only, each proven equal to its RTL with the
cells' functional models; a planted wrong cell function or clock edge is caught, constants come
from the tie cells, a flip-flop kind the library lacks and a design that does not read are named
in the record, and a library of two-output cells only makes abc crash, which the record says."""
import json
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from afcml import libread, liberty, libuse  # noqa: E402
from afcml.sim import load_supply  # noqa: E402

from need import need_files, need_tools, require  # noqa: E402

BUILD = REPO / "build"
CORNERS = ["typ", "slow"]
LIB = {k: REPO / "views" / f"afcml_{k}.lib" for k in CORNERS}
needs_records = need_files(BUILD / "lib" / "afcml_bufd_1_typ.json", BUILD / "lib" / "afcml_dff_1_typ.json",
                           BUILD / "sleep" / "leak.json")


def lint_text(text: str, corner: str = "typ") -> list[str]:
    sup = load_supply()
    lib = libread.parse(text, "x.lib")
    recs = libuse.records(BUILD, corner, libread.cells(lib))
    sleep = liberty.sleep_power(BUILD / "sleep" / "leak.json", corner, sup["vdd"])[0]
    return libuse.lint(lib, recs, corner, sup, sleep)


def in_cell(text: str, cell: str, old: str, new: str) -> str:
    """text with the first `old` inside cell's group replaced by `new` (the test fails if the cell
    does not hold it)."""
    a = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", a + 1)
    b = text.find(old, a, end if end > 0 else len(text))
    assert b >= 0, f"{cell} has no {old!r}"
    return text[:b] + new + text[b + len(old):]


@needs_records
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_passes_the_lint(corner):
    assert lint_text(LIB[corner].read_text(), corner) == []


@needs_records
def test_bias_pin_turned_back_into_a_logic_input_is_caught():
    """A bias pin back as a logic pin: VBP of afcml_bufd_4 a logic input again."""
    text = LIB["typ"].read_text()
    bad = in_cell(text, "afcml_bufd_4", "    pg_pin (VBP) { voltage_name : VBP; pg_type : internal_power; }\n",
                  "    pin (VBP) {\n      direction : input;\n      capacitance : 0;\n    }\n")
    errs = lint_text(bad)
    assert errs and all(e.startswith("afcml_bufd_4: VBP") for e in errs), errs
    assert any("not a pg_pin" in e for e in errs) and any("logic pin" in e for e in errs)


@needs_records
@pytest.mark.parametrize("old, new, cell, what", [
    ('leakage_power () { mode (afcml_sleep, "asleep");', 'leakage_power () { when : "VBP & !VBN";',
     "afcml_or2d_1", "names supply / bias pin"),
    ("pg_type : internal_ground;", "pg_type : primary_ground;", "afcml_and2d_1", "pg_type"),
    ("      max_capacitance : 0.04;\n", "", "afcml_xor2d_4", "no max_capacitance"),
    ("      max_capacitance : 0.04;", "      max_capacitance : 0.0401;", "afcml_mux2_1", "max_capacitance 0.0401"),
    ("      max_transition : 0.12;", "      max_transition : 0.1202;", "afcml_fa_4", "max_transition 0.1202"),
    ('        timing_type : min_pulse_width;', '        timing_type : min_pulse_width_x;', "afcml_dff_4",
     "no min_pulse_width"),
    ("      min_period : ", "      min_perio : ", "afcml_div2_1", "no min_period"),
])
def test_one_damaged_item_in_one_cell_is_named(old, new, cell, what):
    errs = lint_text(in_cell(LIB["typ"].read_text(), cell, old, new))
    assert errs and all(e.startswith(f"{cell}:") for e in errs) and any(what in e for e in errs), errs


@needs_records
def test_a_written_value_just_past_its_record_fails_and_just_inside_passes():
    """REL = 1e-3 on the awake leakage (the static power): x 1.002 is named, x 1.0005 is not."""
    text = LIB["typ"].read_text()
    m = re.search(r'  cell \(afcml_bufd_1\) \{.*?mode \(afcml_sleep, "awake"\); value : ([0-9.e+-]+);', text, re.S)
    v = float(m.group(1))
    for f, caught in ((1.002, True), (1.0005, False)):
        bad = text[:m.start(1)] + f"{v * f:.7g}" + text[m.end(1):]
        errs = lint_text(bad)
        assert bool(errs) == caught and all("afcml_bufd_1: awake leakage_power" in e for e in errs), errs


@needs_records
def test_library_groups_just_past_their_values_are_named():
    text = LIB["typ"].read_text()
    vbp = float(re.search(r"voltage_map \(VBP, ([0-9.]+)\);", text).group(1))
    for shift, caught in ((0.0015, True), (0.0005, False)):              # the limit is 1 mV
        bad = text.replace(f"voltage_map (VBP, {vbp:g});", f"voltage_map (VBP, {vbp + shift:.5g});")
        errs = lint_text(bad)
        assert bad != text and len(errs) == caught and all(e.startswith("voltage_map VBP") for e in errs), errs
    bad = re.sub(r"(operating_conditions \(\w+\) \{\s*process : 1;\s*voltage : )3.3;", r"\g<1>3.31;", text)
    assert lint_text(bad) == ["operating_conditions afcml_typ_3p30V_27C: voltage 3.31, characterised at 3.3"]
    assert any("no voltage_map (VREF" in e for e in lint_text(re.sub(r"  voltage_map \(VREF, .*\n", "", text)))


# ---------------------------------------------------------------------------------- OpenSTA
def sta(tcl: str, tmp_path: Path, corner: str = "typ") -> str:
    f = tmp_path / "t.tcl"
    f.write_text(f"read_liberty {LIB[corner]}\n" + tcl + "\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(f)], capture_output=True, text=True)
    return p.stdout + p.stderr


def netlist(tmp_path: Path, body: str, ports: str) -> Path:
    v = tmp_path / "t.v"
    v.write_text(f"module t ({ports});\n{body}\nendmodule\n")
    return v


@need_tools("sta")
@pytest.mark.parametrize("setting, check, pin, violated", [
    ("set_load 0.0401 [get_ports y]", "max_capacitance", "u1/Y", True),
    ("set_load 0.0399 [get_ports y]", "max_capacitance", "u1/Y", False),
    ("set_input_transition 0.1201 [get_ports a]", "max_slew", "u1/A", True),
    ("set_input_transition 0.1199 [get_ports a]", "max_slew", "u1/A", False),
])
def test_opensta_reports_a_load_or_transition_past_its_limit(tmp_path, setting, check, pin, violated):
    """max_capacitance (40 fF) and max_transition (120 ps), 0.1 fF / 0.1 ps either side (-verbose:
    -violators leaves out slacks within OpenSTA's 1 fF comparison tolerance)."""
    v = netlist(tmp_path, " input a; output y, yb;\n afcml_bufd_1 u1 (.A(a), .Y(y), .YB(yb));", "a, y, yb")
    out = sta(f"read_verilog {v}\nlink_design t\n{setting}\nreport_check_types -{check} -verbose -digits 4", tmp_path)
    assert f"Pin {pin}" in out and ("(VIOLATED)" in out) == violated and ("(MET)" in out) != violated, out
    assert "Warning" not in out and "Error" not in out, out


def clock_pin(cell: str, corner: str = "typ") -> libread.Group:
    lib = libread.read(LIB[corner])
    return next(p for p in libread.cells(lib)[cell].sub("pin") if p.args[0] == "CK")


@need_tools("sta")
@pytest.mark.parametrize("factor, violated", [(0.99, True), (1.01, False)])
def test_opensta_refuses_a_clock_faster_than_the_dividers_min_period(tmp_path, factor, violated):
    """afcml_div2_1 mis-divides above its toggle rate: a timer must refuse such a clock."""
    per = float(clock_pin("afcml_div2_1").attrs["min_period"])
    v = netlist(tmp_path, " input ck; output q, qb;\n afcml_div2_1 u1 (.CK(ck), .Q(q), .QB(qb));", "ck, q, qb")
    out = sta(f"read_verilog {v}\nlink_design t\ncreate_clock -name ck -period {per * factor:.5f} [get_ports ck]\n"
              "report_check_types -min_period -violators -digits 4", tmp_path)
    assert ("u1/CK" in out and "VIOLATED" in out) == violated, out


@need_tools("sta")
@pytest.mark.parametrize("factor, violated", [(0.98, True), (1.02, False)])
def test_opensta_refuses_a_high_phase_shorter_than_the_flip_flops_min_pulse_width(tmp_path, factor, violated):
    """An ideal clock (transition 0): the table's value extrapolated to 0 from its two grid points."""
    ck = clock_pin("afcml_dff_1")
    lib = libread.read(LIB["typ"])
    t = next(t for t in ck.sub("timing") if t.attrs.get("timing_type") == "min_pulse_width")
    w = libread.table_at(lib, next(g for g in t.groups if g.kind == "rise_constraint"), 0.0)
    v = netlist(tmp_path, " input ck, d; output q, qb;\n afcml_dff_1 u1 (.D(d), .CK(ck), .Q(q), .QB(qb));",
                "ck, d, q, qb")
    out = sta(f"read_verilog {v}\nlink_design t\n"
              f"create_clock -name ck -period 2 -waveform {{0 {w * factor:.5f}}} [get_ports ck]\n"
              "report_check_types -min_pulse_width -violators -digits 4", tmp_path)
    assert ("u1/CK (high)" in out and "VIOLATED" in out) == violated, out


@pytest.mark.parametrize("got, tol, ok", [(1.0101, 0.01, False), (0.9899, 0.01, False), (1.0099, 0.01, True),
                                         (0.9901, 0.01, True), (1.0201, 0.02, False), (0.9799, 0.02, False),
                                         (1.0199, 0.02, True), (0.9801, 0.02, True)])
def test_power_verdict_just_either_side_of_its_limit(got, tol, ok):
    """1 %: OpenSTA's power of the block against the static power; 2 %: the toggling cell's
    simulated supply power against the Liberty file's (afcml.liberty verify)."""
    assert libuse.power_verdict(got, 1.0, tol)[0] == ok


@needs_records
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_power_of_the_block_equals_its_static_power(corner):
    """make's record (build/reports/libuse_sta_CORNER.json): the switching power OpenSTA adds is
    cancelled by the cells' internal power, and the leakage is the static power."""
    r = json.loads(require(BUILD / "reports" / f"libuse_sta_{corner}.json").read_text())
    assert r["pass"] and r["read_messages"] == [] and abs(r["power_error"]) <= 0.01, r
    # every output's switching power is cancelled by the cell's internal power, except on the tie
    # cells' constant nets, to which OpenSTA gives an activity too (recorded apart, a few uW)
    assert r["sta_W"]["switching"] > 0 and 0 < r["tie_switching_W"] < 1e-3 * r["sta_W"]["total"]
    assert r["sta_W"]["internal"] == pytest.approx(-(r["sta_W"]["switching"] - r["tie_switching_W"]), rel=1e-4)
    # every instance of the hand-written block netlist whose master is a Liberty cell (logic,
    # sequential, tie; the bias cell and the sleep driver are the stub's), counted here by its own pattern
    netlist = (REPO / "flow" / "afcml_block.v").read_text()
    masters = re.findall(r"^\s*(afcml_\w+)\s+\w+\s*\(", netlist, re.M)
    kind = {m: yaml.safe_load((REPO / "cells" / m / "cell.yaml").read_text())["kind"] for m in set(masters)}
    assert sum(r["instances"].values()) == sum(kind[m] in ("logic", "sequential", "tie") for m in masters)


# ---------------------------------------------------------------------------------- yosys
SYNTH = REPO / "tests" / "cases" / "synth"
MODELS = REPO / "views" / "afcml.v"
DESIGNS = ["counter4", "adder8", "parity16"]
ASYNC_RESET = ("module arst (input clk, input rn, input d, output reg q);\n"
               "  always @(posedge clk or negedge rn) if (!rn) q <= 1'b0; else q <= d;\nendmodule\n")
CONSTANTS = ("module constd (input a, input b, output y, output one, output zero, output [1:0] w);\n"
             "  assign y = a & b;\n  assign one = 1'b1;\n  assign zero = 1'b0;\n  assign w = {a, 1'b0};\nendmodule\n")


def synth(tmp_path: Path, designs, lib: Path = LIB["typ"], models: Path = MODELS, name: str = "r"):
    """afcml.libuse synth on [(file, top)] -> (exit code, record)."""
    rc = libuse.main(["synth", "--lib", str(lib), "--models", str(models),
                      "--design", *(str(f) for f, _ in designs), "--top", *(t for _, t in designs),
                      "--work", str(tmp_path / name), "--report", str(tmp_path / f"{name}.json")])
    return rc, json.loads((tmp_path / f"{name}.json").read_text())


def design_file(tmp_path: Path, text: str) -> Path:
    f = tmp_path / "d.v"
    f.write_text(text)
    return f


def without_cells(text: str, names) -> str:
    """The Liberty text without the cell groups of names (those it has)."""
    for n in names:
        a = text.find(f"  cell ({n}) {{")
        if a < 0:
            continue
        end = text.find("\n  cell (", a + 1)
        text = text[:a] + text[(end + 1 if end > 0 else text.rindex("\n}") + 1):]
    return text


def one_output_cells() -> list[str]:
    return [c.parent.name for c in sorted((REPO / "cells").glob("*/cell.yaml"))
            if yaml.safe_load(c.read_text()).get("synthesis")]


def mapped_cells(rec: dict, tmp_path: Path, name: str = "r") -> Counter:
    """The cell types of yosys's own netlist of the design (write_json), not the record's."""
    top = rec["top"]
    mod = json.loads((tmp_path / name / top / "mapped.json").read_text())["modules"][top]
    return Counter(c["type"] for c in mod["cells"].values())


def wrong_function(models: str, cell: str) -> str:
    """The models with cell's functional view (no USE_POWER_PINS) given the complement of its
    function (nand2 -> and2, xor2 -> xnor2, ...), a flip-flop capturing at the falling edge."""
    a = models.index(f"module {cell} ")
    b = models.index("endmodule", a)
    body = models[a:b]
    func = body[body.index("`else\n"):]
    if "always @(posedge CK)" in func:
        bad = func.replace("always @(posedge CK)", "always @(negedge CK)")
    else:
        bad = re.sub(r"^  assign (\w+) = (.*);$", r"  assign \1 = ~(\2);", func, count=1, flags=re.M)
    assert bad != func, f"{cell}: no functional assign or clock edge to damage"
    return models[:a] + body.replace(func, bad) + models[b:]


def test_yosys_stat_and_abc_outcomes_are_read():
    stat = "   18 cells\n     1   $_AND_\n     4   $_MUX_\n     8   afcml_dff_1\n   21 wires\n"
    assert libuse.stat_cells(stat) == {"$_AND_": 1, "$_MUX_": 4, "afcml_dff_1": 8}
    assert libuse.stat_cells("       20 2.73E+04 cells\n        8 1.86E+04   afcml_dff_1\n"
                             "        3 1.24E+03   afcml_inv_1\n") == {"afcml_dff_1": 8, "afcml_inv_1": 3}
    assert libuse.abc_outcome(1, "ERROR: ABC failed with status B\n")[0] == "crash"
    assert libuse.abc_outcome(-11, "")[0] == "crash"
    assert libuse.abc_outcome(1, "ABC: Error: Current library is not available.\nERROR: ABC script did not "
                                 "complete successfully\n")[0] == "no_cells"
    assert libuse.abc_outcome(1, "ERROR: Can't open input file.\n")[0] == "error"
    assert libuse.abc_outcome(0, "ABC RESULTS: ...\n")[0] == "mapped"
    assert libuse.stopped_at("3. Executing SYNTH pass.\n4. Executing DFFLIBMAP pass (mapping DFF/DLATCH).\n"
                             "ERROR: FF x cannot be legalized\n") == "DFFLIBMAP"
    assert libuse.stopped_at("4. Executing DFFLIBMAP pass.\n5. Executing ABC pass.\n") is None


def test_equivalence_verdict_is_read_from_equiv_status():
    ok = ("Found 8 $equiv cells in equiv:\n  Of those cells 8 are proven and 0 are unproven.\n"
          "  Equivalence successfully proven!\n")
    assert libuse.equiv_verdict(0, "", ok) == {"verdict": "proven", "equiv_cells": 8, "unproven": 0,
                                               "unproven_signals": [], "message": "Equivalence successfully proven!"}
    bad = ("Found 2 $equiv cells in equiv:\n  Of those cells 1 are proven and 1 are unproven.\n"
           "  Unproven $equiv $auto$equiv_make.cc:258:find_same_wires$182: \\q_gold [3] \\q_gate [3]\n"
           "Found a total of 1 unproven $equiv cells.\n")
    r = libuse.equiv_verdict(0, "", bad)
    assert r["verdict"] == "not proven" and r["unproven"] == 1 and r["unproven_signals"] == ["\\q [3]"], r
    r = libuse.equiv_verdict(1, "ERROR: Module `afcml_x' referenced in module `t' is not part of the design.\n", "")
    assert r["verdict"] == "error" and "afcml_x" in r["message"], r
    assert libuse.equiv_verdict(0, "", "Found 0 $equiv cells in equiv:\n")["verdict"] == "not proven"


@need_tools("yosys")
def test_make_record_maps_every_design_onto_library_cells_proven_equivalent():
    """make's record (build/reports/libuse_synth.json): the counter's flip-flops, the adder's and
    the parity tree's gates on library cells only, each netlist proven equal to its RTL."""
    r = json.loads(require(BUILD / "reports" / "libuse_synth.json").read_text())
    assert r["pass"] and r["problems"] == [] and sorted(r["designs"]) == sorted(DESIGNS), r
    assert r["read"] and r["flops"] == {"afcml_dff_1": 8} and r["unmapped_flops"] == {} and r["abc"] == "mapped", r
    for top, d in r["designs"].items():
        assert d["library_only"] and d["equivalence"]["verdict"] == "proven" and d["area"] > 0, (top, d)


@need_tools("yosys")
@pytest.mark.parametrize("top", DESIGNS)
def test_design_maps_onto_library_cells_only_and_is_proven_equivalent(tmp_path, top):
    """The plain flow (synth; dfflibmap; abc -liberty) on views/afcml_typ.lib: yosys's netlist has
    no internal $_ cell, no cell outside the file and no dont_use cell; the area is the Liberty's
    sum; equiv_status says the netlist equals the RTL with the cells' functional models."""
    rc, r = synth(tmp_path, [(SYNTH / f"{top}.v", top)])
    d = r["designs"][top]
    assert rc == 0 and r["pass"] and d["pass"] and d["abc"] == "mapped" and d["tie"] is None, d
    cells = libread.cells(libread.read(LIB["typ"]))
    got = mapped_cells(d, tmp_path)
    assert got and got == Counter(d["cells"]), (got, d["cells"])
    assert all(c in cells and c.startswith("afcml_") for c in got), got
    assert not [c for c in got if "dont_use" in cells[c].attrs], got
    assert d["library_only"] and d["foreign"] == {} and d["dont_use"] == {}
    assert d["area"] == pytest.approx(sum(n * float(cells[c].attrs["area"]) for c, n in got.items()), rel=1e-6)
    if top == "counter4":
        assert d["flops"] == {"afcml_dff_1": 8} and sum(d["logic"].values()) > 0, d
    else:
        assert d["flops"] == {} and d["logic"] == d["cells"], d
    eq = d["equivalence"]
    assert eq["verdict"] == "proven" and eq["unproven"] == 0 and eq["equiv_cells"] >= {"counter4": 4, "adder8": 9,
                                                                                       "parity16": 2}[top], eq
    log = Path(eq["log"]).read_text()
    assert "Equivalence successfully proven!" in log and "Found a total of" not in log, log[-2000:]
    assert re.search(rf"Of those cells {eq['equiv_cells']} are proven and 0 are unproven", log), log[-2000:]


@need_tools("yosys", "iverilog")
@pytest.mark.parametrize("top, bench", [
    ("adder8", "for (k = 0; k < 131072; k = k + 1) begin {ci, a, b} = k; #1 "
               "if ({co, s} !== a + b + ci) begin $display(\"BAD %d %d %d %b%b\", a, b, ci, co, s); n = n + 1; end end"),
    ("parity16", "for (k = 0; k < 65536; k = k + 1) begin d = k; #1 "
                 "if (p !== ^d || pn !== ~^d) begin $display(\"BAD %b %b%b\", d, p, pn); n = n + 1; end end"),
])
def test_mapped_netlist_simulates_its_function_with_the_functional_models(tmp_path, top, bench):
    """Every input vector through iverilog on the mapped netlist and views/afcml.v without
    USE_POWER_PINS (no bias pin is connected): the arithmetic, with no x."""
    rc, r = synth(tmp_path, [(SYNTH / f"{top}.v", top)])
    assert rc == 0, r["problems"]
    decl = {"adder8": "reg [7:0] a, b; reg ci; wire [7:0] s; wire co;\n  adder8 u (.a(a), .b(b), .ci(ci), .s(s), .co(co));",
            "parity16": "reg [15:0] d; wire p, pn;\n  parity16 u (.d(d), .p(p), .pn(pn));"}[top]
    (tmp_path / "tb.v").write_text(f"module tb;\n  {decl}\n  integer k, n;\n  initial begin n = 0;\n    {bench}\n"
                                   "    $display(\"DONE %0d\", n);\n  end\nendmodule\n")
    cp = subprocess.run(["iverilog", "-o", "tb.vvp", str(MODELS), str(tmp_path / "r" / top / "mapped.v"), "tb.v"],
                        cwd=tmp_path, capture_output=True, text=True)
    assert cp.returncode == 0, cp.stderr
    out = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True).stdout
    assert out.strip().splitlines()[-1] == "DONE 0", out[-2000:]


@need_tools("yosys")
@pytest.mark.parametrize("top", DESIGNS)
def test_a_planted_wrong_cell_function_is_caught(tmp_path, top):
    """views/afcml.v copied with the design's most used logic cell given the complement of its
    function (a nand2 an and2, an xnor2 an xor2): same netlist, equiv_status finds unproven cells."""
    rc, good = synth(tmp_path, [(SYNTH / f"{top}.v", top)], name="good")
    logic = good["designs"][top]["logic"]
    assert rc == 0 and logic, good["problems"]
    cell = max(sorted(logic), key=logic.get)
    bad = tmp_path / "afcml.v"
    bad.write_text(wrong_function(MODELS.read_text(), cell))
    rc, r = synth(tmp_path, [(SYNTH / f"{top}.v", top)], models=bad, name="bad")
    d = r["designs"][top]
    assert rc == 1 and not r["pass"] and d["cells"] == good["designs"][top]["cells"] and d["library_only"], d
    eq = d["equivalence"]
    assert eq["verdict"] == "not proven" and eq["unproven"] > 0 and eq["unproven_signals"], eq
    log = Path(eq["log"]).read_text()
    assert re.search(r"^Found a total of [1-9]\d* unproven \$equiv cells", log, re.M), log[-2000:]
    assert "successfully proven" not in log
    assert r["problems"] == [f"{top}: {d['problems'][0]}"] and "not proven" in d["problems"][0], r["problems"]


@need_tools("yosys")
def test_a_flip_flop_capturing_at_the_wrong_edge_is_caught(tmp_path):
    """clk2fflogic makes the edge part of the proof: afcml_dff_1 planted to capture at the
    falling edge is not equal to the counter's RTL."""
    bad = tmp_path / "afcml.v"
    bad.write_text(wrong_function(MODELS.read_text(), "afcml_dff_1"))
    assert "always @(negedge CK) state <= D;" in bad.read_text()
    rc, r = synth(tmp_path, [(SYNTH / "counter4.v", "counter4")], models=bad)
    eq = r["designs"]["counter4"]["equivalence"]
    assert rc == 1 and r["designs"]["counter4"]["flops"] == {"afcml_dff_1": 8}, r
    assert eq["verdict"] == "not proven" and eq["unproven"] > 0, eq


@need_tools("yosys")
def test_a_flip_flop_kind_the_library_lacks_and_a_yosys_failure_are_named(tmp_path):
    """An asynchronous reset (no such flip-flop in the library): dfflibmap stops yosys and the
    record names the pass and the reason; beside it a good design keeps its verdict; a design
    that does not read stops in the Verilog frontend."""
    rc, r = synth(tmp_path, [(SYNTH / "parity16.v", "parity16"), (design_file(tmp_path, ASYNC_RESET), "arst")])
    a, p = r["designs"]["arst"], r["designs"]["parity16"]
    assert rc == 1 and not r["pass"] and p["pass"] and p["equivalence"]["verdict"] == "proven", r
    assert not a["pass"] and a["stopped_at"] == "DFFLIBMAP" and a["equivalence"]["verdict"] == "not run", a
    assert len(a["problems"]) == 1 and "yosys stopped in DFFLIBMAP" in a["problems"][0], a["problems"]
    assert "asynchronous set / reset" in a["problems"][0] and "$_DFF_PN0_" in a["problems"][0]
    assert r["problems"] == [f"arst: {a['problems'][0]}"] and r["abc"] == "error", r
    assert r["equivalence"] == {"parity16": "proven", "arst": "not run"}
    rc, r = synth(tmp_path, [(design_file(tmp_path, "module broken (input a, output y);\n  assign y = a &;\n"
                                                    "endmodule\n"), "broken")], name="s")
    b = r["designs"]["broken"]
    assert rc == 1 and b["cells"] == {} and b["area"] is None and not b["library_only"], b
    assert any(p.startswith("yosys stopped in Verilog") and "syntax error" in p for p in b["problems"]), b["problems"]


@need_tools("yosys")
def test_constants_come_from_the_tie_cells(tmp_path):
    """A design with constant outputs: the mapped netlist has constant bits, so it is mapped again
    with hilomap onto afcml_tiehi / afcml_tielo (an ECL 0 is no supply rail) and proven equal."""
    rc, r = synth(tmp_path, [(design_file(tmp_path, CONSTANTS), "constd")])
    d = r["designs"]["constd"]
    assert rc == 0 and d["pass"] and d["constants"] == 3 and "hilomap" in d["tie"], d
    assert d["cells"].get("afcml_tiehi") == 1 and d["cells"].get("afcml_tielo") == 2, d["cells"]
    assert d["equivalence"]["verdict"] == "proven" and d["library_only"], d


@need_tools("yosys")
def test_constants_without_tie_cells_are_a_problem(tmp_path):
    lib = tmp_path / "notie.lib"
    lib.write_text(without_cells(LIB["typ"].read_text(), ["afcml_tiehi", "afcml_tielo"]))
    rc, r = synth(tmp_path, [(design_file(tmp_path, CONSTANTS), "constd")], lib=lib)
    d = r["designs"]["constd"]
    assert rc == 1 and d["tie"] is None and d["constants"] == 3, d
    assert any("no tie cell" in p for p in d["problems"]), d["problems"]


@need_tools("yosys")
@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_the_liberty_without_a_warning(tmp_path, corner):
    n = len(libread.cells(libread.read(LIB[corner])))
    (tmp_path / "r.ys").write_text(f"read_liberty -lib {LIB[corner]}\n")
    p = subprocess.run(["yosys", "-l", "r.log", "r.ys"], cwd=tmp_path, capture_output=True, text=True)
    log = (tmp_path / "r.log").read_text()
    assert p.returncode == 0 and f"Imported {n} cell types from liberty file." in log, log[-2000:]
    assert not re.search(r"^(Warning|ERROR)", log, re.M), log[-2000:]


@need_tools("yosys")
def test_dfflibmap_maps_latches_onto_the_library_latch(tmp_path):
    rc, r = synth(tmp_path, [(SYNTH / "latch2.v", "latch2")])
    assert rc == 0 and r["flops"] == {"afcml_latch_1": 2, "afcml_dff_1": 2} and r["unmapped_flops"] == {}, r
    assert r["equivalence"] == {"latch2": "proven"}, r


@need_tools("yosys")
def test_two_output_cells_offered_to_abc_make_it_crash_and_the_record_fails(tmp_path):
    """The committed file marks its two-output cells dont_use and gives abc one-output cells; a
    library of two-output logic cells only, none dont_use, makes abc's mapper crash."""
    lib = tmp_path / "x.lib"
    text = without_cells(LIB["typ"].read_text(), one_output_cells())
    lib.write_text("".join(ln for ln in text.splitlines(keepends=True) if "dont_use" not in ln))
    rc, r = synth(tmp_path, [(SYNTH / "counter4.v", "counter4")], lib=lib)
    assert rc == 1 and r["abc"] == "crash" and not r["pass"] and r["flops"] == {"afcml_dff_1": 8}, r
    assert r["designs"]["counter4"]["equivalence"]["verdict"] == "not run"
