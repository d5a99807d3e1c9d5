"""The Liberty files as a block flow reads them (afcml/libuse.py): the committed files pass the
lint against the characterisation records, and a file damaged in one item of one cell (a bias pin
turned back into a logic input, a `when` naming a bias pin, a limit or a voltage just past its
value) is named; OpenSTA reports a load just past max_capacitance, a transition just past
max_transition, a clock just shorter than a divider's min_period and a high phase just shorter than
a flip-flop's min_pulse_width, and nothing just inside them; OpenSTA's power of the block equals the
cells' static power (the verdict is tested just either side of 1 %); yosys reads both files
without a warning, maps the counter's flip-flops and a latch onto the library's, and abc stops
without crashing (a library whose two-output cells are offered to abc makes it crash, and the
record says so)."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from afcml import libread, liberty, libuse  # noqa: E402
from afcml.sim import load_supply  # noqa: E402

from need import need_files, need_tools, require  # noqa: E402

BUILD = REPO / "build"
CORNERS = ["typ", "slow"]
LIB = {k: REPO / "views" / f"afcml_{k}.lib" for k in CORNERS}
needs_records = need_files(BUILD / "lib" / "afcml_buf_1_typ.json", BUILD / "lib" / "afcml_dff_1_typ.json",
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
    """The damage of the issue that made bias pins pg_pins: VBP of afcml_buf_4 a logic input again."""
    text = LIB["typ"].read_text()
    bad = in_cell(text, "afcml_buf_4", "    pg_pin (VBP) { voltage_name : VBP; pg_type : internal_power; }\n",
                  "    pin (VBP) {\n      direction : input;\n      capacitance : 0;\n    }\n")
    errs = lint_text(bad)
    assert errs and all(e.startswith("afcml_buf_4: VBP") for e in errs), errs
    assert any("not a pg_pin" in e for e in errs) and any("logic pin" in e for e in errs)


@needs_records
@pytest.mark.parametrize("old, new, cell, what", [
    ('leakage_power () { mode (afcml_sleep, "asleep");', 'leakage_power () { when : "VBP & !VBN";',
     "afcml_or2_1", "names supply / bias pin"),
    ("pg_type : internal_ground;", "pg_type : primary_ground;", "afcml_and2_1", "pg_type"),
    ("      max_capacitance : 0.04;\n", "", "afcml_xor2_4", "no max_capacitance"),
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
    m = re.search(r'  cell \(afcml_buf_1\) \{.*?mode \(afcml_sleep, "awake"\); value : ([0-9.e+-]+);', text, re.S)
    v = float(m.group(1))
    for f, caught in ((1.002, True), (1.0005, False)):
        bad = text[:m.start(1)] + f"{v * f:.7g}" + text[m.end(1):]
        errs = lint_text(bad)
        assert bool(errs) == caught and all("afcml_buf_1: awake leakage_power" in e for e in errs), errs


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
    v = netlist(tmp_path, " input a; output y, yb;\n afcml_buf_1 u1 (.A(a), .Y(y), .YB(yb));", "a, y, yb")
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
    assert r["sta_W"]["switching"] > 0 and r["sta_W"]["internal"] == pytest.approx(-r["sta_W"]["switching"], rel=1e-4)
    assert sum(r["instances"].values()) == 22


# ---------------------------------------------------------------------------------- yosys
def test_yosys_stat_and_abc_outcomes_are_read():
    stat = "   18 cells\n     1   $_AND_\n     4   $_MUX_\n     8   afcml_dff_1\n   21 wires\n"
    assert libuse.stat_cells(stat) == {"$_AND_": 1, "$_MUX_": 4, "afcml_dff_1": 8}
    assert libuse.abc_outcome(1, "ERROR: ABC failed with status B\n")[0] == "crash"
    assert libuse.abc_outcome(-11, "")[0] == "crash"
    assert libuse.abc_outcome(1, "ABC: Error: Current library is not available.\nERROR: ABC script did not "
                                 "complete successfully\n")[0] == "no_cells"
    assert libuse.abc_outcome(1, "ERROR: Can't open input file.\n")[0] == "error"
    assert libuse.abc_outcome(0, "ABC RESULTS: ...\n")[0] == "mapped"


@need_tools("yosys")
def test_yosys_maps_the_counters_flip_flops_and_abc_does_not_crash():
    r = json.loads(require(BUILD / "reports" / "libuse_synth.json").read_text())
    assert r["read"] and r["flops"] == {"afcml_dff_1": 8} and r["unmapped_flops"] == {}, r
    assert r["abc"] != "crash" and r["pass"], r


@need_tools("yosys")
@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_the_liberty_without_a_warning(tmp_path, corner):
    (tmp_path / "r.ys").write_text(f"read_liberty -lib {LIB[corner]}\n")
    p = subprocess.run(["yosys", "-l", "r.log", "r.ys"], cwd=tmp_path, capture_output=True, text=True)
    log = (tmp_path / "r.log").read_text()
    assert p.returncode == 0 and "Imported 22 cell types from liberty file." in log, log[-2000:]
    assert not re.search(r"^(Warning|ERROR)", log, re.M), log[-2000:]


@need_tools("yosys")
def test_dfflibmap_maps_latches_onto_the_library_latch(tmp_path):
    rc = libuse.main(["synth", "--lib", str(LIB["typ"]), "--design", str(REPO / "tests/cases/synth/latch2.v"),
                      "--top", "latch2", "--work", str(tmp_path / "w"), "--report", str(tmp_path / "r.json")])
    r = json.loads((tmp_path / "r.json").read_text())
    assert rc == 0 and r["flops"] == {"afcml_latch_1": 2, "afcml_dff_1": 2} and r["unmapped_flops"] == {}, r


@need_tools("yosys")
def test_two_output_cells_offered_to_abc_make_it_crash_and_the_record_fails(tmp_path):
    """The committed file marks its two-output cells dont_use; without that, abc's mapper crashes
    on a library that has no single-output cell."""
    lib = tmp_path / "x.lib"
    lib.write_text("".join(ln for ln in LIB["typ"].read_text().splitlines(keepends=True) if "dont_use" not in ln))
    rc = libuse.main(["synth", "--lib", str(lib), "--design", str(REPO / "tests/cases/synth/counter4.v"),
                      "--top", "counter4", "--work", str(tmp_path / "w"), "--report", str(tmp_path / "r.json")])
    r = json.loads((tmp_path / "r.json").read_text())
    assert rc == 1 and r["abc"] == "crash" and not r["pass"] and r["flops"] == {"afcml_dff_1": 8}, r
