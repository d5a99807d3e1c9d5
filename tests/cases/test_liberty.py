"""Liberty views (afcml/liberty.py): every value of the file equals the characterisation, one arc
per cell re-simulated off the grid lies within 10 % of the table (a sequential cell: clock-to-Q;
its setup is a row of the unmet list), OpenSTA reads them without warnings and times a flip-flop path with them, and
a file with one delay (one clock-to-Q, one setup value) halved is caught; every cell carries its
sleep leakage, and a sleep result missing a cell stops the writer.  Reads the build (`make`
characterises every cell first)."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from afcml import liberty  # noqa: E402

from need import need_files, need_tools, require  # noqa: E402

BUILD = REPO / "build"
CORNERS = ["typ", "slow"]
SEQ = [f"afcml_{b}_{d}" for b in ("latch", "dff", "div2") for d in (1, 4)]
needs_build = need_files(BUILD / "views" / "afcml_typ.lib")
KINDS = {p.parent.name: yaml.safe_load(p.read_text()).get("kind") for p in (REPO / "cells").glob("*/cell.yaml")}
# the cells of the Liberty files: every logic, sequential and tie cell (40: 32 logic, 6 sequential, 2 tie)
LIB_CELLS = sorted(c for c, k in KINDS.items() if k in ("logic", "sequential", "tie"))


@needs_build
@pytest.mark.parametrize("corner", CORNERS)
def test_every_entry_matches_and_make_reverified(corner):
    lib = liberty.read_lib((REPO / "views" / f"afcml_{corner}.lib").read_text())
    cells = {k[0] for k in lib}
    # every logic and sequential cell has tables (the tie cells have none)
    tabled = {c for c in LIB_CELLS if KINDS[c] != "tie"}
    assert cells == tabled and len(cells) == 38 and len(lib) >= 4 * 32 + 6 * 8 + 4 * 4 * 2
    for c in SEQ:
        for o in ("Q", "QB"):
            assert all((c, o, "CK", n) in lib for n in ("cell_rise", "cell_fall", "rise_transition",
                                                         "fall_transition"))
        edge = {"dff": "rising", "latch": "falling"}.get(c.split("_")[1])
        if edge:
            assert all((c, "D", "CK", f"{t}_{edge}/{e}_constraint") in lib
                       for t in ("setup", "hold") for e in ("rise", "fall"))
    assert liberty.lib_vs_char(lib, BUILD, corner, 1e-9) == []
    rep = json.loads((BUILD / "reports" / f"liberty_{corner}.json").read_text())
    assert rep["pass"] and {a["cell"] for a in rep["arcs"]} == cells and rep["worst_error"] <= 0.10
    assert {a["cell"] for a in rep["setup"]} == {c for c in SEQ if "div2" not in c}


@needs_build
@pytest.mark.parametrize("corner", CORNERS)
def test_regenerated_file_equals_the_committed_one(corner):
    """make wrote build/views/afcml_CORNER.lib from this run's characterisation; the committed file
    equals it byte for byte (make never rewrites views/: only `make libs` does)."""
    written = BUILD / "views" / f"afcml_{corner}.lib"
    committed = REPO / "views" / f"afcml_{corner}.lib"
    assert liberty.same_file(committed, written) == []
    assert committed.read_bytes() == written.read_bytes()


def test_mutation_one_digit_of_the_committed_file_is_caught(tmp_path):
    """same_file names a file whose sleep leakage differs in its last digit from the written one."""
    a, b = tmp_path / "a.lib", tmp_path / "b.lib"
    text = '  cell (x) {\n    leakage_power () { mode (afcml_sleep, "asleep"); value : 8.054e-05; }\n  }\n'
    a.write_text(text)
    b.write_text(text.replace("8.054e-05", "8.053e-05"))
    assert liberty.same_file(a, a) == []
    errs = liberty.same_file(a, b)
    assert len(errs) == 1 and "line 2" in errs[0] and "8.053e-05" in errs[0]
    b.write_text(text + "\n")
    assert "3 lines committed, 4 written" in liberty.same_file(a, b)[0]


@needs_build
def test_mutation_one_delay_halved_is_caught(tmp_path):
    text = (REPO / "views" / "afcml_typ.lib").read_text()
    m = re.search(r"cell_rise \(afcml_nldm_3x3\) \{\s*values \(\"([0-9.e-]+)", text)
    v = float(m.group(1))
    bad = text[:m.start(1)] + f"{v / 2:g}" + text[m.end(1):]
    errs = liberty.lib_vs_char(liberty.read_lib(bad), BUILD, "typ", 0.10)
    assert len(errs) == 1 and "cell_rise" in errs[0]
    assert bad != (BUILD / "views" / "afcml_typ.lib").read_text()


def halve(text: str, pattern: str) -> str:
    m = re.search(pattern, text, flags=re.S)
    v = float(m.group(1))
    return text[:m.start(1)] + f"{v / 2:g}" + text[m.end(1):]


@needs_build
def test_mutation_clock_to_q_and_setup_halved_are_caught():
    text = (REPO / "views" / "afcml_typ.lib").read_text()
    cell = r"cell \(afcml_dff_1\) \{.*?"
    for pat, name in ((cell + r"pin \(Q\).*?cell_rise \(afcml_nldm_3x3\) \{\s*values \(\"([0-9.e-]+)", "cell_rise"),
                      (cell + r"timing_type : setup_rising;\s*rise_constraint \(afcml_cons_2x2\) \{\s*"
                              r"values \(\"([0-9.e-]+)", "setup_rising/rise_constraint")):
        errs = liberty.lib_vs_char(liberty.read_lib(halve(text, pat)), BUILD, "typ", 0.10)
        assert len(errs) == 1 and "afcml_dff_1" in errs[0] and name in errs[0], errs


@needs_build
def test_sleep_leakage_in_every_cell_and_missing_cell_stops_the_writer(tmp_path):
    """Each cell has both power modes: awake (the static power, the last group: OpenSTA takes the
    last mode-less one) and asleep (six orders of magnitude below)."""
    text = (REPO / "views" / "afcml_typ.lib").read_text()
    modes = re.findall(r'leakage_power \(\) \{ mode \(afcml_sleep, "(\w+)"\); value : ([0-9.e+-]+); \}', text)
    assert [m for m, _ in modes] == ["asleep", "awake"] * len(LIB_CELLS)
    asleep, awake = [float(v) for m, v in modes if m == "asleep"], [float(v) for m, v in modes if m == "awake"]
    assert all(0 < s < 1e-6 * a for a, s in zip(awake, asleep))
    leak = json.loads((BUILD / "sleep" / "leak.json").read_text())
    for r in leak["corners"]["typ"]["resolutions"].values():
        r["cells"].pop("afcml_dff_4")
    bad = tmp_path / "leak.json"
    bad.write_text(json.dumps(leak))
    out = tmp_path / "x.lib"
    rc = liberty.main(["write", "--build", str(BUILD), "--cells", "afcml_bufd_1 afcml_dff_4", "--corner", "typ",
                       "--leak", str(bad), "--out", str(out)])
    assert rc == 1 and not out.exists()


@needs_build
@pytest.mark.parametrize("corner", CORNERS)
def test_supply_power_of_a_toggling_cell_is_what_the_liberty_says(corner):
    """make's re-simulation (build/reports/liberty_CORNER.json): afcml_bufd_1 toggling at 1 GHz on
    40 fF draws its static power; the file's leakage + switching + internal power says the same
    within 2 %, where the switching power alone is about as large as the static power (a missing
    or sign-swapped internal_power would be off by 100 % or 200 %)."""
    pw = json.loads((BUILD / "reports" / f"liberty_{corner}.json").read_text())["power"]
    lib = pw["liberty"]
    assert pw["cell"] == "afcml_bufd_1" and abs(pw["error"]) <= 0.02
    assert lib["switching_uW"] > 0.5 * lib["leakage_uW"] and lib["internal_uW"] == pytest.approx(-lib["switching_uW"])
    wrong = lib["leakage_uW"] + lib["switching_uW"] - lib["internal_uW"]          # internal power sign-swapped
    assert abs(pw["sim_uW"] - wrong) / wrong > 0.5


@needs_build
def test_pulse_widths_are_resimulated_and_a_halved_one_is_caught(tmp_path):
    """make's re-simulation of afcml_dff_1's written pulse widths (build/reports/liberty_typ.json):
    every capture passes 10 % wider and one fails 20 % narrower; in a copy of the file with the high
    pulse at 10 ps halved and the low pulse at 120 ps doubled, the same re-simulation names both
    (the halved one fails 10 % wider, the doubled one still passes 20 % narrower; 10 s of ngspice a
    run)."""
    from types import SimpleNamespace
    from afcml.sim import load_supply
    rep = json.loads((BUILD / "reports" / "liberty_typ.json").read_text())["pulse"]
    assert rep["cell"] == "afcml_dff_1" and rep["problems"] == [] and set(rep["written_ns"]) == {"high", "low"}
    assert all(g["pass"] for g in rep["runs"]["1.1"]) and len(rep["runs"]["1.1"]) == 8
    text = (REPO / "views" / "afcml_typ.lib").read_text()
    bad = halve(text, r"cell \(afcml_dff_1\) \{.*?timing_type : min_pulse_width;\s*rise_constraint \(afcml_mpw_2\) "
                      r"\{\s*values \(\"([0-9.e-]+)")
    m = re.search(r"cell \(afcml_dff_1\) \{.*?timing_type : min_pulse_width;.*?fall_constraint \(afcml_mpw_2\) "
                  r"\{\s*values \(\"[0-9.e-]+, ([0-9.e-]+)", bad, flags=re.S)
    bad = bad[:m.start(1)] + f"{2 * float(m.group(1)):g}" + bad[m.end(1):]
    (tmp_path / "x.lib").write_text(bad)
    args = SimpleNamespace(build=str(BUILD), corner="typ", work=str(tmp_path / "w"),
                           bias=str(BUILD / "pex" / "afcml_bias.spice"), lib=str(tmp_path / "x.lib"))
    got = liberty.resim_pulse("afcml_dff_1", args, load_supply())["problems"]
    assert len(got) == 2, got
    assert "high pulse at 10 ps clock transition: 1.1 x" in got[0] and "fails" in got[0], got
    assert "low pulse at 120 ps clock transition: 0.8 x" in got[1] and "still passes" in got[1], got


def test_predicted_power_adds_leakage_switching_and_internal_tables():
    text = """library (t) {
  power_lut_template (p) { variable_1 : total_output_net_capacitance; index_1 ("0.002, 0.04"); }
  cell (c) { cell_leakage_power : 100;
    pin (Y) { direction : output;
      internal_power () { related_pin : "A";
        rise_power (p) { values ("-0.01, -0.2"); } fall_power (p) { values ("-0.03, -0.4"); } } } }
}"""
    got = liberty.predicted_power(text, "c", ["Y"], 1.0, 40.0, 3.3)
    assert got["leakage_uW"] == 100 and got["switching_uW"] == pytest.approx(2e9 * 0.5 * 0.04 * 3.3 ** 2 * 1e-6, rel=1e-4)
    assert got["internal_uW"] == pytest.approx(2e9 * -0.3 * 1e-6)
    assert got["total_uW"] == pytest.approx(100 + got["switching_uW"] + got["internal_uW"], rel=1e-4)


@pytest.fixture(scope="module")
def offgrid():
    """make's re-simulation at 70 ps / 5 fF (off the grid, at the tables' far corner) of
    afcml_or2d_1's first input and afcml_dff_1's clock-to-Q and setup (build/reports/
    liberty_offgrid_typ.json; the unmet list reads its setup entries, row uc4.liberty_offgrid)."""
    rep = json.loads(require(BUILD / "reports" / "liberty_offgrid_typ.json").read_text())
    assert rep["slew_ps"] == 70 and rep["load_fF"] == 5
    return rep


@pytest.mark.parametrize("cell, n_arcs", [("afcml_or2d_1", 4), ("afcml_dff_1", 2)])
def test_resimulated_arc_within_10_percent(offgrid, cell, n_arcs):
    """Logic cell: its first sensitising segment; sequential cell: clock-to-Q (both edges)."""
    arcs = [a for a in offgrid["arcs"] if a["cell"] == cell]
    assert len(arcs) == n_arcs and all(abs(a["sim_ns"] - a["lib_ns"]) <= a["tol_ns"] for a in arcs), arcs
    assert max(abs(a["error"]) for a in arcs) <= 0.10
    assert not [p for p in offgrid["problems"] if "setup" not in p]


def test_offgrid_setup_is_re_simulated_and_read_by_the_unmet_list(offgrid, tmp_path):
    """Both data edges of afcml_dff_1's setup are in the record, and the unmet row reads them: met
    exactly when every entry lies within its limit (the setup is not bilinear in the transitions:
    at 70/70 ps the 2x2 table interpolated 35.6 ps where 28 ps was simulated)."""
    from afcml import unmet
    setup = [a for a in offgrid["setup"] if a["cell"] == "afcml_dff_1"]
    assert {a["edge"] for a in setup} == {"rise", "fall"}
    ctx = unmet.Ctx(repo=REPO, build=BUILD, cells=[], corners=["typ"], junit=tmp_path / "none.xml",
                    shared=tmp_path)
    bad, _ = unmet.check_liberty_offgrid(ctx, {})
    outside = [a for a in offgrid["arcs"] + setup if abs(a["sim_ns"] - a["lib_ns"]) > a["tol_ns"]]
    assert len([b for b in bad if "simulated" in b]) == len(outside)


def test_interpolation_hits_grid_points_and_midpoints():
    tab = [[1.0, 2.0], [3.0, 5.0]]
    assert liberty.interp(tab, [0, 1], [0, 1], 0, 0) == 1.0
    assert liberty.interp(tab, [0, 1], [0, 1], 1, 1) == 5.0
    assert liberty.interp(tab, [0, 1], [0, 1], 0.5, 0.5) == pytest.approx(2.75)


@need_tools("sta")
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_the_liberty(corner, tmp_path):
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {REPO / 'views' / f'afcml_{corner}.lib'}\n"
                   "puts \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert f"cells {len(LIB_CELLS)}" in out and len(LIB_CELLS) == 40, out
    assert "Error" not in out and "Warning" not in out, out


@need_tools("sta")
def test_opensta_times_a_flip_flop_path(tmp_path):
    """Two afcml_dff_1 through an afcml_bufd_1: OpenSTA finds the register-to-register path and
    takes the setup check and the clock-to-Q from the library."""
    v = tmp_path / "t.v"
    v.write_text("module t (ck, d, q);\n input ck, d; output q; wire a, b, nc1, nc2, nc3;\n"
                 " afcml_dff_1 r1 (.CK(ck), .D(d), .Q(a), .QB(nc1));\n"
                 " afcml_bufd_1 u1 (.A(a), .Y(b), .YB(nc2));\n"
                 " afcml_dff_1 r2 (.CK(ck), .D(b), .Q(q), .QB(nc3));\nendmodule\n")
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {REPO / 'views' / 'afcml_typ.lib'}\nread_verilog {v}\nlink_design t\n"
                   "create_clock -name ck -period 0.5 [get_ports ck]\n"
                   "report_checks -from [get_pins r1/CK] -to [get_pins r2/D] -format full\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert "library setup time" in out and "slack" in out, out
    assert "Error" not in out and "Warning" not in out, out


def test_sleep_power_reads_a_leak_result(tmp_path):
    """nA x VDD in uW, the worse of the resolutions, the netlist level named; a failed run is refused."""
    cells = lambda i: {"cells": {"afcml_x": {"i_sleep_nA": i}}}                        # noqa: E731
    rec = {"pass": True, "bias": "b.cdl", "cell_netlists": {"afcml_x": "build/pex/afcml_x.spice"},
           "corners": {"typ": {"resolutions": {"VSS": cells(1.0), "VDD": cells(3.0)}}}}
    p = tmp_path / "leak.json"
    p.write_text(json.dumps(rec))
    pw, level = liberty.sleep_power(p, "typ", 3.3)
    assert pw == {"afcml_x": pytest.approx(3.0e-9 * 3.3 * 1e6)} and level == "extracted"
    rec["cell_netlists"] = {"afcml_x": "cells/afcml_x/afcml_x.cdl"}
    p.write_text(json.dumps(rec))
    assert liberty.sleep_power(p, "typ", 3.3)[1] == "schematic (CDL)"
    rec["pass"] = False                                   # mutation: a failed sleep bench
    p.write_text(json.dumps(rec))
    with pytest.raises(ValueError):
        liberty.sleep_power(p, "typ", 3.3)


def test_each_arc_takes_its_slowest_condition():
    """Two settings sensitise A->Y (B = 0 and B = 1); the table is the slower one's, the faster one
    is kept in by_condition; taking the first setting instead would write 20 ps, not 35 ps."""
    from afcml.sim import LogicSpec, parse_expr
    spec = LogicSpec(["A", "B"], ["Y"], {"Y": parse_expr("A ^ B")})
    segs = liberty.conditions(spec)
    assert [(x, h) for x, h, _ in segs] == [("A", {"B": 0}), ("A", {"B": 1}), ("B", {"A": 0}), ("B", {"A": 1})]
    log = "\n".join(f"R {k} 0 0 A Y {ei} {eo} {d} 15e-12" for k, d in ((0, 20e-12), (1, 35e-12))
                    for ei, eo in (("rise", "rise"), ("fall", "fall")))
    res = liberty.parse(log, spec, {"dv": 0.35}, [10.0], [2.0], segs)
    arc = res["arcs"]["A->Y"]
    assert arc["delay"]["rise"] == [[0.035]] and arc["when"]["rise"]["held"] == {"B": 1}
    assert arc["conditions"] == 2 and sorted(g["delay"][0][0] for g in res["by_condition"]) == [0.02, 0.02, 0.035, 0.035]
    assert "slowest of 2 sensitising settings: rise at B=1; fall at B=1" in "\n".join(liberty.arc_lines(arc, "A", "x"))
