"""The unmet list (afcml/unmet.py, tech/spec.yaml): the committed table loads; a bad table stops
with its file and line; a record planted just past its limit puts its row in the list and one
just inside takes it out (E_ON, P_active, Vce, a datasheet column, a pytest verdict); `make
release` refuses while the list holds a row and cuts the tarball when it is empty; a pytest
session with a skipped or xfailed test fails (noskip's verdict)."""
import json
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from afcml import unmet  # noqa: E402

def run_unmet(tmp_path, table: str, build: Path, *extra):
    path = tmp_path / "spec.yaml"
    path.write_text(textwrap.dedent(table))
    out = tmp_path / "unmet.json"
    p = subprocess.run([sys.executable, "-m", "afcml.unmet", "--table", str(path), "--build", str(build),
                        "--out", str(out), *extra], cwd=REPO, capture_output=True, text=True)
    return p, (json.loads(out.read_text()) if out.exists() else None)


def put(build: Path, rel: str, rec: dict) -> None:
    p = build / rel
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(rec))


def row_of(res, rid):
    return next(r for r in res["rows"] if r["id"] == rid)


# ------------------------------------------------------------------------------ the table

def test_committed_table_loads_and_names_known_checks():
    rows = unmet.load_table(unmet.TABLE)
    ids = [r["id"] for r in rows]
    assert len(ids) == len(set(ids)) and len(rows) > 50
    assert all(r["check"] in unmet.CHECKS for r in rows)
    # the rows the specification's own sentences ask for, each present
    for rid in ("uc3.e_on", "ring.cml2cmos", "uc5.tile", "uc5.tile_drc_full", "ring.sleep_1",
                "uc4.ds_toggle", "uc1.magic", "dev.vce", "next.rload", "next.mc"):
        assert rid in ids, rid
    # every cell the flow builds is a row of its own
    cells = {r.get("cell") for r in rows if r["check"] == "cell"}
    assert set(unmet.default_cells(REPO)) <= cells


@pytest.mark.parametrize("table, line, words", [
    ("rows:\n- {id: a, asks: x, check: none, why: y}\n- {id: b, asks: x, check: nosuch}\n", 3, "unknown check `nosuch`"),
    ("rows:\n- {id: a, asks: x, check: none, why: y}\n- {id: a, asks: z, check: none, why: y}\n", 3, "already used at line 2"),
    ("rows:\n- {id: a, asks: x, check: cell}\n", 2, "needs cell"),
    ("rows:\n- {id: a, asks: x, check: array, cell: afcml_bufd_1}\n", 2, "takes no cell"),
    ("rows:\n- {id: a, asks: x, check: none}\n", 2, "states `why`"),
    ("rows:\n- {id: a, check: none, why: y}\n", 2, "no `asks`"),
    ("rows:\n- {id: a, asks: x, check: pytest, tests: [tests/cases/test_unmet.py::test_nosuch]}\n", 2, "no test"),
    ("rows:\n- {id: a, asks: x, check: power, identity: e_up}\n", 2, "not one of"),
    ("rows:\n- {id: a, asks: x, check: file_has, file: README.md, pattern: '(('}\n", 2, "pattern"),
    ("rows:\n- {id: a, asks: x, check: none, why: y}\n- {id: b, asks: [x\n", 3, "malformed YAML"),
    ("- {id: a, asks: x, check: none, why: y}\n", 1, "a mapping with a list `rows`"),
])
def test_bad_table_stops_with_file_and_line(tmp_path, table, line, words):
    p, res = run_unmet(tmp_path, table, tmp_path / "build")
    assert p.returncode == 2 and res is None, p.stdout + p.stderr
    assert f"spec.yaml:{line}: " in p.stderr and words in p.stderr, p.stderr


# ------------------------------------------------------------------------------ planted records

E_ON_ROW = """\
rows:
- {id: uc3.e_on, src: spec uc3, asks: "E_ON against equation (9)", check: power, identity: e_on}
- {id: uc3.p_active, src: spec uc3, asks: "P_active against VDD I_S", check: power, identity: p_active}
"""


def power_record(e_on_rel: float, ratio_stated: float) -> dict:
    blocks = yaml.safe_load((REPO / "tech" / "power.yaml").read_text())["gating"]["blocks"]
    gate = {"e_on_pJ": 1.0 * (1 + e_on_rel), "eq9_sc_pJ": 1.0}
    return {"run": "power", "tol": 0.05, "paper": {"i_s_uA": 16},
            "cells": {"afcml_bufd_1": {"i_s_stated_uA": 250.0, "corners": {
                "typ": {"p_active_uW": 825.0, "ratio_stated": 1.0},
                "slow": {"p_active_uW": 825.0 * ratio_stated, "ratio_stated": ratio_stated}}}},
            "gating": {f"{b['n']} x {b['cell']} / {b['driver']}": {"typ": dict(gate, e_on_pJ=1.0), "slow": gate}
                       for b in blocks}}


def test_e_on_just_past_the_limit_is_listed_and_just_inside_is_not(tmp_path):
    build = tmp_path / "build"
    put(build, "power/power.json", power_record(0.051, 1.0))
    p, res = run_unmet(tmp_path, E_ON_ROW, build)
    assert p.returncode == 0, p.stderr
    r = row_of(res, "uc3.e_on")
    assert not r["met"] and res["unmet"] == 1
    assert any("E_ON 16 x afcml_bufd_1 / afcml_sleep_1, slow: +5.1 % > 5 %" in x for x in r["problems"]), r
    assert "uc3.e_on" in p.stdout and "+5.1 % > 5 %" in p.stdout and "1 of 2 rows" in p.stdout
    put(build, "power/power.json", power_record(0.049, 1.0))
    p, res = run_unmet(tmp_path, E_ON_ROW, build)
    assert row_of(res, "uc3.e_on")["met"] and res["unmet"] == 0
    assert "uc3.e_on" not in p.stdout and "0 of 2 rows" in p.stdout


def test_p_active_below_the_stated_tail_current_is_listed(tmp_path):
    build = tmp_path / "build"
    put(build, "power/power.json", power_record(0.0, 0.949))
    _, res = run_unmet(tmp_path, E_ON_ROW, build)
    assert row_of(res, "uc3.p_active")["problems"] == [
        "P_active afcml_bufd_1, slow: 782.9 uW vs VDD x I_S stated 250 uA: -5.1 % > 5 %"]
    put(build, "power/power.json", power_record(0.0, 0.951))
    _, res = run_unmet(tmp_path, E_ON_ROW, build)
    assert row_of(res, "uc3.p_active")["met"]


def test_a_missing_or_failed_record_is_unmet(tmp_path):
    build = tmp_path / "build"
    _, res = run_unmet(tmp_path, E_ON_ROW, build)
    assert "power.json: missing (written by make power)" in row_of(res, "uc3.e_on")["problems"][0]
    put(build, "power/power.json", {"run": "power", "pass": False, "error": "no leak result"})
    _, res = run_unmet(tmp_path, E_ON_ROW, build)
    assert "the run failed (make power): no leak result" in row_of(res, "uc3.e_on")["problems"][0]


VCE_ROW = "rows:\n- {id: dev.vce, asks: no HBT above the kit's limit, check: vce}\n"


def vce_build(build: Path, vce: float, abrupt_warnings: int = 0) -> None:
    put(build, "sim/afcml_bufd_1_typ.json", {"pass": True, "vce_max": vce})
    soa = {"warnings": abrupt_warnings, "vce_max_warned": 1.655 if abrupt_warnings else None}
    put(build, "sleep/wake.json", {"pass": True, "corners": {"typ": {"staged": {"soa": {"warnings": 0}},
                                                                     "abrupt": {"soa": soa}}}})
    for rel in ("sleep/leak.json", "sleep/leak_afcml_sleep_4.json"):
        put(build, rel, {"pass": True, "soa_warnings": {}})


def test_vce_one_millivolt_above_the_kit_limit_is_listed(tmp_path):
    lim = unmet.kit_vce_max()
    build = tmp_path / "build"
    vce_build(build, lim + 0.001)
    _, res = run_unmet(tmp_path, VCE_ROW, build, "--cells", "afcml_bufd_1", "--corners", "typ")
    assert row_of(res, "dev.vce")["problems"] == [f"afcml_bufd_1 typ: Vce {lim + 0.001:.3f} V > {lim:g} V"]
    vce_build(build, lim - 0.001)
    _, res = run_unmet(tmp_path, VCE_ROW, build, "--cells", "afcml_bufd_1", "--corners", "typ")
    assert row_of(res, "dev.vce")["met"]
    vce_build(build, lim - 0.001, abrupt_warnings=3)
    _, res = run_unmet(tmp_path, VCE_ROW, build, "--cells", "afcml_bufd_1", "--corners", "typ")
    assert row_of(res, "dev.vce")["problems"] == [
        f"wake abrupt, typ: 3 ngspice SOA warnings, Vce up to 1.655 V > {lim:g} V"]
    # a bench on our HBTs that does not record ngspice's SOA warnings shows nothing about Vce
    vce_build(build, lim - 0.001)
    put(build, "lib/afcml_bufd_1_typ.json", {"pass": True})
    put(build, "power/gating_afcml_bufd_1.json", {"run": "gating", "soa_warnings": []})
    _, res = run_unmet(tmp_path, VCE_ROW, build, "--cells", "afcml_bufd_1", "--corners", "typ")
    assert row_of(res, "dev.vce")["problems"] == [
        "Liberty characterisation (afcml.liberty char): 1 of 1 runs record no Vce (the bench does not read "
        "ngspice's SOA warnings)"]


def test_a_datasheet_column_missing_for_one_cell_is_listed(tmp_path):
    table = "rows:\n- {id: uc4.ds_toggle, asks: toggle rate, check: datasheet, column: toggle}\n"
    build = tmp_path / "build"
    fig = {"cells": {c: {"kind": "sequential", "corners": {"typ": {"fmax_GHz": 4.5}, "slow": {"fmax_GHz": 6.7}}}
                     for c in ("afcml_div2_1", "afcml_dff_1")}}
    fig["cells"]["afcml_dff_1"]["corners"]["slow"]["fmax_GHz"] = None
    put(build, "datasheet/figures.json", fig)
    args = ("--cells", "afcml_div2_1 afcml_dff_1")
    _, res = run_unmet(tmp_path, table, build, *args)
    assert row_of(res, "uc4.ds_toggle")["problems"] == ["afcml_dff_1: no toggle at slow"]
    fig["cells"]["afcml_dff_1"]["corners"]["slow"]["fmax_GHz"] = 5.0
    put(build, "datasheet/figures.json", fig)
    _, res = run_unmet(tmp_path, table, build, *args)
    assert row_of(res, "uc4.ds_toggle")["met"]


def junit(path: Path, cases: dict) -> Path:
    body = ""
    for name, outcome in cases.items():
        inner = {"passed": "", "failed": "<failure message='x'/>",
                 "skipped": "<skipped type='pytest.skip' message='x'/>",
                 "xfailed": "<skipped type='pytest.xfail' message='x'/>"}[outcome]
        body += f"<testcase classname='tests.cases.test_unmet' name='{name}'>{inner}</testcase>"
    path.write_text(f"<?xml version='1.0'?><testsuites><testsuite name='pytest'>{body}</testsuite></testsuites>")
    return path


def test_pytest_rows_read_the_report(tmp_path):
    table = ("rows:\n- {id: t, asks: x, check: pytest, tests: [tests/cases/test_unmet.py::test_pytest_rows_read_the_report]}\n"
             "- {id: c, asks: nothing skipped, check: pytest_clean}\n")
    build = tmp_path / "build"
    rep = build / "reports" / "pytest.xml"
    rep.parent.mkdir(parents=True)
    _, res = run_unmet(tmp_path, table, build)
    assert "pytest.xml: missing (written by make test)" in row_of(res, "t")["problems"][0]
    junit(rep, {"test_pytest_rows_read_the_report[a]": "passed", "test_pytest_rows_read_the_report[b]": "failed"})
    _, res = run_unmet(tmp_path, table, build)
    assert row_of(res, "t")["problems"] == ["tests/cases/test_unmet.py::test_pytest_rows_read_the_report: failed"]
    junit(rep, {"test_pytest_rows_read_the_report": "passed", "test_other": "xfailed"})
    _, res = run_unmet(tmp_path, table, build)
    assert row_of(res, "t")["met"] and row_of(res, "c")["problems"] == ["1 xfailed"]
    junit(rep, {"test_pytest_rows_read_the_report": "passed", "test_other": "passed"})
    _, res = run_unmet(tmp_path, table, build)
    assert res["unmet"] == 0


LIBUSE_ROWS = """\
rows:
- {id: uc4.liberty_synth, src: project, asks: "the Liberty a block flow needs", check: libuse}
- {id: uc4.synth_logic, src: project, asks: "abc maps logic", check: synth_logic}
"""


def libuse_records(build: Path, power_error: float, abc: str, verdict: str = "proven") -> None:
    for k in ("typ", "slow"):
        put(build, f"reports/libuse_lint_{k}.json", {"problems": [], "pass": True})
        ok = abs(power_error) <= 0.01
        put(build, f"reports/libuse_sta_{k}.json", {
            "problems": [] if ok else [f"OpenSTA report_power: {power_error:+.2%} (limit 1%)"], "pass": ok,
            "sta_W": {"total": 0.09 * (1 + power_error)}, "static_W": 0.09, "power_error": power_error})
    # two designs as afcml.libuse synth records them; the counter carries the planted term
    bad = {"no_cells": ["abc -liberty mapped no cell: m"], "crash": ["abc -liberty crashed: m"]}.get(abc, [])
    if verdict != "proven":
        bad.append(f"equivalence with the RTL: {verdict} (1 unproven $equiv cell)")
    designs = {
        "counter4": {"top": "counter4", "abc": abc, "cells": {"afcml_dff_1": 8, "afcml_inv_1": 3},
                     "area": 25871.5, "equivalence": {"verdict": verdict}, "problems": bad, "pass": not bad},
        "parity16": {"top": "parity16", "abc": "mapped", "cells": {"afcml_xor2_1": 6, "afcml_xnor2_1": 10},
                     "area": 19160.0, "equivalence": {"verdict": "proven"}, "problems": [], "pass": True}}
    put(build, "reports/libuse_synth.json", {
        "design": "counter4.v parity16.v", "flops": {"afcml_dff_1": 8}, "abc": abc, "abc_message": "m",
        "designs": designs, "problems": [f"counter4: {p}" for p in bad], "pass": not bad})


@pytest.mark.parametrize("power_error, abc, verdict, unmet_ids", [
    (0.0101, "mapped", "proven", {"uc4.liberty_synth"}),                  # OpenSTA 1 % past the static power
    (-0.0099, "mapped", "proven", set()),                                 # just inside
    (0.0, "no_cells", "proven", {"uc4.liberty_synth", "uc4.synth_logic"}),  # abc maps no logic
    (0.0, "crash", "proven", {"uc4.liberty_synth", "uc4.synth_logic"}),
    (0.0, "mapped", "not proven", {"uc4.liberty_synth", "uc4.synth_logic"}),  # one design not equivalent
])
def test_liberty_rows_read_the_libuse_records(tmp_path, power_error, abc, verdict, unmet_ids):
    build = tmp_path / "build"
    libuse_records(build, power_error, abc, verdict)
    p, res = run_unmet(tmp_path, LIBUSE_ROWS, build, "--corners", "typ slow")
    assert p.returncode == 0, p.stderr
    assert {r["id"] for r in res["rows"] if not r["met"]} == unmet_ids, res
    logic = next(r for r in res["rows"] if r["id"] == "uc4.synth_logic")
    if verdict != "proven":                      # the failing design is named, the other is not
        assert logic["problems"] == ["counter4: equivalence with the RTL: not proven (1 unproven $equiv cell)"]


def test_a_specified_cell_not_built_is_listed(tmp_path):
    table = "rows:\n- {id: ring.cml2cmos, asks: CML-to-CMOS, check: cell, cell: afcml_cml2cmos}\n"
    p, res = run_unmet(tmp_path, table, tmp_path / "build")
    assert row_of(res, "ring.cml2cmos")["problems"] == ["afcml_cml2cmos: not built (no cells/afcml_cml2cmos/)"]


def test_a_cell_counts_when_it_routes_in_the_block(tmp_path):
    """A cell that passes every gate and abuts but is not in the routed block is listed."""
    table = "rows:\n- {id: ring.sleep_1, asks: sleep driver, check: cell, cell: afcml_sleep_1}\n"
    build = tmp_path / "build"
    put(build, "reports/afcml_sleep_1.json", {"pass": True, "gates": {"drc": {"verdict": "pass"}}})
    put(build, "reports/array.json", {"status": "pass", "errors_total": 0})
    put(build, "reports/block.json", {"pass": True, "masters": {"afcml_sleep_4": 1}})
    _, res = run_unmet(tmp_path, table, build)
    assert row_of(res, "ring.sleep_1")["problems"] == ["afcml_sleep_1: not in the routed block (flow/afcml_block.v)"]
    put(build, "reports/block.json", {"pass": True, "masters": {"afcml_sleep_4": 1, "afcml_sleep_1": 1}})
    put(build, "reports/afcml_sleep_1.json", {"pass": False, "gates": {"drc": {"verdict": "fail", "errors": 2}}})
    _, res = run_unmet(tmp_path, table, build)
    assert row_of(res, "ring.sleep_1")["problems"] == ["afcml_sleep_1: gate drc fail (2)"]
    put(build, "reports/afcml_sleep_1.json", {"pass": True, "gates": {"drc": {"verdict": "pass"}}})
    _, res = run_unmet(tmp_path, table, build)
    assert row_of(res, "ring.sleep_1")["met"]


@pytest.mark.parametrize("line", (Path(__file__).parent / "planted_limits.txt").read_text().splitlines())
def test_a_limit_in_seconds_is_listed(tmp_path, line):
    """The committed row dev.count_limits on a tree with one limit in seconds planted (the lines
    live in planted_limits.txt, which the row does not scan)."""
    row = next(r for r in unmet.load_table(unmet.TABLE) if r["id"] == "dev.count_limits")
    (tmp_path / "afcml").mkdir()
    bench = tmp_path / "afcml" / "bench.py"
    bench.write_text("def run(deck):\n    return run_ngspice(deck, work)\n")
    ctx = unmet.Ctx(repo=tmp_path, build=tmp_path / "build", cells=[], corners=["typ"],
                    junit=tmp_path / "none.xml", shared=tmp_path)
    assert unmet.check_file_lacks(ctx, row)[0] == []
    bench.write_text(f"def run(deck):\n{line}\n")
    assert unmet.check_file_lacks(ctx, row)[0] == [f"afcml/bench.py:2: {line.strip()}"]


def test_strict_refuses_while_a_row_is_unmet(tmp_path):
    p, _ = run_unmet(tmp_path, "rows:\n- {id: a, asks: x, check: none, why: not built}\n", tmp_path / "b", "--strict")
    assert p.returncode == 1 and "refused: the list holds 1 rows" in p.stderr
    assert "no check yet: not built" in p.stdout


# ------------------------------------------------------------------------------ make release

def make(*args, cwd=REPO):
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "-s", *args], cwd=cwd, env=env, capture_output=True, text=True)


def test_make_release_refuses_while_the_list_holds_a_row(tmp_path):
    build = tmp_path / "build"
    p = make("release", f"B={build}", "VERSION=t1")
    assert p.returncode != 0, p.stdout + p.stderr
    assert "The unmet list" in p.stdout and "refused" in p.stderr
    assert not (build / "release").exists()


def test_make_release_cuts_the_tarball_when_the_list_is_empty(tmp_path):
    table = tmp_path / "met.yaml"
    table.write_text("rows:\n- {id: uc2.template, asks: the template in one file, check: template}\n")
    build = tmp_path / "build"
    p = make("release", f"B={build}", f"TABLE={table}", "VERSION=t2")
    assert p.returncode == 0, p.stdout + p.stderr
    tar = build / "release" / "afcml-t2.tar.gz"
    names = subprocess.run(["tar", "tzf", str(tar)], capture_output=True, text=True).stdout.split()
    assert "views/afcml_typ.lib" in names and "cells/afcml_bufd_1/afcml_bufd_1.lef" in names


# ------------------------------------------------------------------------------ nothing skipped

@pytest.mark.parametrize("stats, fails", [
    ({"passed": [1, 2]}, False),
    ({"passed": [1], "skipped": [2]}, True),
    ({"passed": [1], "xfailed": [2]}, True),
    ({"passed": [1], "xpassed": [2]}, True),
])
def test_a_session_with_a_skip_or_xfail_fails(stats, fails):
    """noskip's verdict on the terminal reporter's counts (the plug-in sets the exit status from it)."""
    import noskip
    why = noskip.verdict(stats)
    assert (why is not None) == fails
    if fails:
        assert f"1 {next(k for k in stats if k != 'passed')}" in why


def test_this_session_loads_noskip():
    """conftest.py registers the plug-in's hook for every session over tests/cases."""
    import conftest
    import noskip
    assert conftest.pytest_sessionfinish is noskip.pytest_sessionfinish


# ------------------------------------------------------------------------------ no hidden failures

# Every stage that may fail and let make go on (`|| true`) writes a record that something reads:
# the table (afcml.records, which fails the build on a library cell's gate), the block gate, the
# Liberty writer, or a row of the unmet list. A new `|| true` needs its reader named here.
READERS = {
    ("Makefile", "afcml.sheet"): "afcml.records: gate drc",
    ("Makefile", "afcml.lvs"): "afcml.records: gate lvs",
    ("Makefile", "afcml.seqsim"): "afcml.records: gates sim_typ, sim_slow; unmet rows dev.headroom, dev.vce",
    ("Makefile", "afcml.drc"): "afcml.records: the abutment array",
    ("Makefile", "afcml.liberty char"): "afcml.liberty write (stops on a missing characterisation)",
    ("Makefile", "afcml.liberty verify"): "afcml.records: Liberty; unmet row uc4.liberty_offgrid",
    ("Makefile", "afcml.originality"): "afcml.records: gate orig",
    ("Makefile", "afcml.qa"): "afcml.records: gate qa",
    ("Makefile", "afcml.libuse"): "unmet rows uc4.liberty_synth, uc4.synth_logic",
    ("mk/seqlib.mk", "afcml.liberty char"): "afcml.liberty write (stops on a missing characterisation)",
    ("mk/block.mk", "afcml.drc"): "afcml.block report: the block gate",
    ("mk/block.mk", "afcml.lvs"): "afcml.block report: the block gate",
    ("mk/block.mk", "sta"): "afcml.block report: the block gate (OpenSTA)",
    ("mk/power.mk", "afcml.sleepsim leak"): "unmet rows dev.sleep, dev.vce",
    ("mk/power.mk", "afcml.sleepsim wake"): "afcml.sleepsim merge -> wake.json",
    ("mk/power.mk", "afcml.sleepsim merge"): "unmet rows dev.wake, dev.vce",
    ("mk/power.mk", "afcml.gating"): "afcml.power -> power.json",
    ("mk/power.mk", "afcml.cmospower"): "afcml.power -> power.json",
    ("mk/power.mk", "afcml.power"): "unmet rows uc3.*",
}


def or_true_stages() -> set:
    found = set()
    for f in [REPO / "Makefile", *sorted((REPO / "mk").glob("*.mk"))]:
        text = f.read_text().replace("\\\n", " ")
        for line in text.splitlines():
            if "|| true" not in line or line.lstrip().startswith("#"):
                continue
            m = re.search(r"(?:-m |,)(afcml\.\w+)\)?(?: (char|verify|leak|wake|merge)\b)?", line) or re.search(r"\b(sta) -no_init", line)
            found.add((str(f.relative_to(REPO)), " ".join(g for g in m.groups() if g) if m else line.strip()))
    return found


def test_every_stage_that_may_fail_writes_a_record_that_is_read():
    assert or_true_stages() == set(READERS)


PLACEABLE = "rows:\n- {id: ring.placeable, asks: a placer's buffer, check: placeable, cells: [afcml_buf_1, afcml_inv_1]}\n"


def placeable_block(build: Path, far: float, masters=("afcml_buf_1", "afcml_inv_1"), count: int = 4) -> None:
    """A routed block's record: the flow's taps around each tapless instance, one site `far` um
    from its nearest tie (both kinds), the others well inside the 20 um reach."""
    tapless = {f"u{k}": {"master": m, "farthest_um": {"LU_a": 12.0, "LU_b": 12.0}} for k, m in enumerate(masters)}
    if tapless:
        tapless["u0"]["farthest_um"] = {"LU_a": 12.0, "LU_b": far}
    put(build, "reports/block.json", {"pass": True, "gate": [], "masters": {}, "taps": {
        "cell": "afcml_tap", "count": count, "reach_um": {"LU_a": 20.0, "LU_b": 20.0},
        "tapless": tapless, "problems": []}})


@pytest.mark.parametrize("far, masters, count, problem", [
    (20.0, ("afcml_buf_1", "afcml_inv_1"), 4, None),                       # at the reach: met
    (20.01, ("afcml_buf_1", "afcml_inv_1"), 4, "u0 (afcml_buf_1): a site 20.01 um from its nearest tie, LU_b reach 20.0 um"),
    (12.0, ("afcml_buf_1",), 2, "afcml_inv_1: no instance placed with the flow's taps in the routed block"),
    (12.0, ("afcml_buf_1", "afcml_inv_1"), 0, "routed block: the flow inserted no tap cell"),
])
def test_placeable_row_reads_the_blocks_taps(tmp_path, far, masters, count, problem):
    build = tmp_path / "build"
    placeable_block(build, far, masters, count)
    _, res = run_unmet(tmp_path, PLACEABLE, build)
    row = row_of(res, "ring.placeable")
    assert row["problems"] == ([problem] if problem else []), row
    assert row["met"] is (problem is None)
