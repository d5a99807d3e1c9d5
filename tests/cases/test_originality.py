"""Originality: none of our cells equals a kit standard cell on Activ, GatPoly and Metal1; and the
check can fail: a kit cell, and a kit cell copied under another name and moved, are found equal.

Run: .venv/bin/python -m pytest tests/cases/test_originality.py
"""
import json
import os

import pytest

from conftest import BUILD, KIT_PY, PY, run

CELLS = ["afcml_tap", "afcml_bufd_1", "afcml_bufd_4", "afcml_bias"]
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


@pytest.fixture(scope="module")
def layouts():
    r = run(["make", *(f"build/gds/{c}.gds" for c in CELLS)])
    assert r.returncode == 0, r.stdout + r.stderr
    return {c: BUILD / "gds" / f"{c}.gds" for c in CELLS}


def originality(gds, cell, report):
    r = run([PY, "-m", "afcml.originality", "--gds", str(gds), "--cell", cell, "--report", str(report)])
    return r, json.loads(report.read_text())


@pytest.mark.parametrize("cell", CELLS)
def test_our_cells_equal_no_kit_cell(cell, layouts, tmp_path):
    r, rep = originality(layouts[cell], cell, tmp_path / "rep.json")
    assert r.returncode == 0, r.stderr
    assert rep["equal_to"] == [] and rep["kit_cells_compared"] > 50
    assert "sg13g2_inv_1" in rep["kit_cells"]


def test_kit_cell_is_found_equal_to_itself(tmp_path):
    r, rep = originality(KIT_GDS, "sg13g2_inv_1", tmp_path / "rep.json")
    assert r.returncode == 1
    assert "sg13g2_inv_1" in rep["equal_to"]
    assert rep["kit_cells"]["sg13g2_inv_1"]["equal_at"] == ["origin", "cell_bbox", "layer_bbox"]


COPY = """
import sys, klayout.db as db
kit = db.Layout(); kit.read(sys.argv[1])
src = kit.cell("sg13g2_buf_1"); src.flatten(-1, True)
ly = db.Layout(); ly.dbu = kit.dbu
top = ly.create_cell("afcml_copy")
for li in kit.layer_indexes():
    info = kit.get_info(li)
    top.shapes(ly.layer(info)).insert(src.shapes(li), db.ICplxTrans(db.Vector(5000, 3000)))
ly.write(sys.argv[2])
"""


def test_moved_copy_of_kit_cell_is_found_equal(tmp_path):
    """sg13g2_buf_1 flattened, renamed and moved by (5, 3) um: not equal at the origin, caught
    with the bounding boxes aligned."""
    gds = tmp_path / "copy.gds"
    r = run([KIT_PY, "-c", COPY, KIT_GDS, str(gds)])
    assert r.returncode == 0, r.stderr
    r, rep = originality(gds, "afcml_copy", tmp_path / "rep.json")
    assert r.returncode == 1, r.stdout
    assert rep["equal_to"] == ["sg13g2_buf_1"]
    assert set(rep["kit_cells"]["sg13g2_buf_1"]["equal_at"]) == {"cell_bbox", "layer_bbox"}
