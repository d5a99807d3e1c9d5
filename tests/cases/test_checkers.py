"""Each checker of the flow is shown to catch a damaged input before it is trusted."""
import json
import shutil

import pytest

from conftest import BUILD, KIT_PY, PY, ROOT, run

pytestmark = pytest.mark.slow
EDIT = str(ROOT / "tests/cases/gds_edit.py")


def drc(gds, top, tmp_path, name):
    rep = tmp_path / f"{name}.json"
    r = run([PY, "-m", "afcml.drc", "--gds", str(gds), "--top", top, "--run-dir",
             str(tmp_path / name), "--report", str(rep)])
    assert rep.exists(), r.stdout + r.stderr
    return json.loads(rep.read_text())


def lvs(gds, cdl, top, tmp_path, name):
    rep = tmp_path / f"{name}.json"
    run([PY, "-m", "afcml.lvs", "--gds", str(gds), "--cdl", str(cdl), "--top", top,
         "--run-dir", str(tmp_path / name), "--report", str(rep)])
    return json.loads(rep.read_text())


def test_rule_table_entry_lowered_is_caught_by_kit_drc(tmp_path, built):
    """M1_b lowered in the generated table: the generator draws to it, the kit DRC objects. The
    same cell drawn from the kit's table is the flow's own (its DRC record, between taps: clean)."""
    rules = tmp_path / "rules.json"
    assert run([PY, "-m", "kit.rules", "--out", str(rules), "--override", "M1_b=0.12"]).returncode == 0
    assert json.loads(rules.read_text())["rules"]["M1_b"] == 0.12
    good = json.loads((BUILD / "reports/drc/afcml_bufd_1.json").read_text())
    assert good["status"] == "pass" and "M1.b" not in good["by_rule"]
    plan, gds = tmp_path / "low.json", tmp_path / "low.gds"
    r = run([PY, "-m", "afcml.plan", "--cdl", "cells/afcml_bufd_1/afcml_bufd_1.cdl",
             "--rules", str(rules), "--template", "tech/template.yaml", "--out", str(plan)])
    assert r.returncode == 0, r.stderr
    r = run(["klayout", "-zz", "-rd", f"plan={plan}", "-rd", f"rules={rules}", "-rd",
             f"out={gds}", "-r", "klayout/draw_cell.rb"])
    assert r.returncode == 0, r.stderr
    assert drc(gds, "afcml_bufd_1", tmp_path, "drc_low")["by_rule"].get("M1.b", 0) > 0


def m1_space_cut(tmp_path):
    """afcml_bufd_1 between taps, and a copy with a Metal1 shape 0.10 um above the VSS rail (rule
    M1_b 0.18). -> (good GDS, bad GDS, top cell)"""
    gds = tmp_path / "row.gds"
    r = run([PY, "-m", "afcml.sandwich", "--cell", "afcml_bufd_1", "--build", str(BUILD),
             "--gds", str(gds)])
    assert r.returncode == 0, r.stderr
    top = r.stdout.strip()
    rails = json.loads((BUILD / "plan/afcml_bufd_1.json").read_text())["pins"]
    vss_top = next(p["box"][3] for p in rails if p["net"] == "VSS" and p["layer"] == "Metal1")
    y = vss_top + 0.10
    x = run([KIT_PY, EDIT, str(gds), "-", top, "free", "8", "0", "1.0", "0.3", str(y), "0.3",
              str(vss_top + 0.001)])
    assert x.returncode == 0, x.stderr
    x0 = float(x.stdout)
    bad = tmp_path / "bad.gds"
    r = run([KIT_PY, EDIT, str(gds), str(bad), top, "add", "8", "0", str(x0), str(y),
             str(x0 + 1.0), str(y + 0.3)])
    assert r.returncode == 0, r.stderr
    return gds, bad, top


def test_sheet_gives_the_violation_to_the_damaged_cell_only(tmp_path, built):
    """The one-run DRC sheet (afcml.sheet) with the damaged afcml_bufd_1 between two clean cells:
    the M1.b markers fall to afcml_bufd_1, the neighbours stay clean, the exit status says so."""
    _, bad, top = m1_space_cut(tmp_path)
    b = tmp_path / "b"
    (b / "dut").mkdir(parents=True)
    cells = ["afcml_or2d_1", "afcml_bufd_1", "afcml_tap"]
    for c in cells:
        shutil.copy(BUILD / "dut" / f"{c}.gds", b / "dut" / f"{c}.gds")
        shutil.copy(BUILD / "dut" / f"{c}.top", b / "dut" / f"{c}.top")
    shutil.copy(bad, b / "dut" / "afcml_bufd_1.gds")
    r = run([PY, "-m", "afcml.sheet", "--build", str(b), "--cells", " ".join(cells), "--rules",
             str(BUILD / "kit/rules.json"), "--out", str(b / "sheet/drc.json"), "--report-dir", str(b / "rep")])
    assert r.returncode == 1 and "not clean: afcml_bufd_1" in r.stdout, r.stdout + r.stderr
    rep = {c: json.loads((b / "rep" / f"{c}.json").read_text()) for c in cells}
    assert rep["afcml_bufd_1"]["status"] == "fail" and rep["afcml_bufd_1"]["by_rule"].get("M1.b", 0) > 0
    assert rep["afcml_bufd_1"]["cell"] == top
    assert all(rep[c]["status"] == "pass" and rep[c]["errors_total"] == 0 for c in ("afcml_or2d_1", "afcml_tap"))


def test_tail_contact_removed_fails_lvs(tmp_path, built):
    """The Via1 landings that join the tail mirror's drain to the TAIL net taken out."""
    gds, cdl = tmp_path / "row.gds", tmp_path / "row.cdl"
    r = run([PY, "-m", "afcml.sandwich", "--cell", "afcml_bufd_1", "--build", str(BUILD),
             "--gds", str(gds), "--flat", "--cdl", str(cdl)])
    assert r.returncode == 0, r.stderr
    top = r.stdout.strip()
    plan = json.loads((BUILD / "plan/afcml_bufd_1.json").read_text())
    tap_w = json.loads((BUILD / "plan/afcml_tap.json").read_text())["width"]
    mnt = next(i for i in plan["instances"] if i["name"] == "MNT")
    vias = [r["box"] for r in plan["rects"] if r["layer"] == "Via1.drawing" and r["net"] == "TAIL"
            and r["box"][1] < mnt["y"] + 4]     # the ones on the nmos strips, not the stubs' tops
    assert vias, "no Via1 on the tail node in the plan"
    bad = tmp_path / "bad.gds"
    shutil.copy(gds, bad)
    for b in vias:
        r = run([KIT_PY, EDIT, str(bad), str(bad), top, "remove", "19", "0",
                 str(b[0] + tap_w - 0.01), str(b[1] - 0.01), str(b[2] + tap_w + 0.01), str(b[3] + 0.01)])
        assert r.returncode == 0 and int(r.stdout) == 1, r.stdout + r.stderr
    assert lvs(gds, cdl, top, tmp_path, "good")["match"] is True
    assert lvs(bad, cdl, top, tmp_path, "bad")["match"] is False
