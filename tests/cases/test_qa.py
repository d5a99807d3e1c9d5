"""Template QA (klayout/template_qa.drc via afcml.qa): the real cells pass, and for each check a
copy of a cell damaged in one small way fails with that check alone.

The damaged copies are made in one run of the kit's Python (klayout.db) from the built GDS; each
edit touches only the cell's own top-level shapes (rails, tracks, wells, pins, labels), with
positions taken from the plan JSON and the template, never typed in.

Run: .venv/bin/python -m pytest tests/cases/test_qa.py   (about 1.5 s per QA run)
"""
import json

import pytest
import yaml

from conftest import BUILD, KIT_PY, PY, ROOT, run

pytestmark = pytest.mark.slow

CHECKS = ("cell_height", "cell_width", "rails", "tracks", "wells", "edges", "pins_on_grid")
REAL = ("afcml_bufd_1", "afcml_bias", "afcml_tap")
TPL = yaml.safe_load((ROOT / "tech/template.yaml").read_text())
PITCH = TPL["site"]["track_pitch_um"]

# The editor: ops on the top cell's own shapes (texts included), in um.
#   move:    layers, within box -> shift by (dx, dy)
#   box:     layers, within box -> replace the shape's box by `to`
#   stretch: layers, shapes whose right edge is at x -> right edge moved by d
#   add:     layer, box
#   drop:    layers, within box -> deleted
EDITOR = r'''
import json, sys
import klayout.db as db
spec = json.load(open(sys.argv[1]))
for m in spec:
    ly = db.Layout()
    ly.read(m["src"])
    top = ly.cell(m["top"])
    for op in m["ops"]:
        kind = op["op"]
        if kind == "add":
            top.shapes(ly.layer(*op["layer"])).insert(db.DBox(*op["box"]))
            continue
        for l, d in op["layers"]:
            shapes = top.shapes(ly.layer(l, d))
            for s in list(shapes.each()):
                b = s.dbbox()
                if kind == "stretch":
                    if abs(b.right - op["x"]) < 1e-4 and not s.is_text():
                        s.dbox = db.DBox(b.left, b.bottom, b.right + op["d"], b.top)
                    continue
                if not b.inside(db.DBox(*op["within"]).enlarged(0.001, 0.001)):
                    continue
                if kind == "move":
                    s.transform(db.DTrans(op["dx"], op["dy"]))
                elif kind == "box":
                    s.dbox = db.DBox(*op["to"])
                elif kind == "drop":
                    shapes.erase(s)
    ly.write(m["out"])
'''

M1, M1PIN, M1TXT = [8, 0], [8, 2], [8, 25]
M3, M3PIN, M3TXT = [30, 0], [30, 2], [30, 25]
NWELL, TGO = [31, 0], [44, 0]


def plan(cell):
    return json.loads((BUILD / f"plan/{cell}.json").read_text())


def pin(p, net, layer):
    return next(x["box"] for x in p["pins"] if x["net"] == net and x["layer"] == layer)


def mutants():
    """name -> (cell, ops, the one check that must fail)."""
    p = plan("afcml_bufd_1")
    w, h = p["width"], p["height"]
    vdd, vss = pin(p, "VDD", "Metal1"), pin(p, "VSS", "Metal1")
    vbp, a = pin(p, "VBP", "Metal3"), pin(p, "A", "Metal3")
    well = next(r["box"] for r in p["rects"] if r["layer"] == "NWell.drawing")
    d = 0.02
    return {
        # VDD rail, its pin and text one track pitch up: the cell is a pitch too tall
        "height_vdd_rail_up": ("afcml_bufd_1", [
            {"op": "move", "layers": [M1, M1PIN, M1TXT], "within": vdd, "dx": 0, "dy": PITCH}],
            "cell_height"),
        # every abutting shape 0.1 um longer at the right: width off the 0.48 um grid
        "width_off_grid": ("afcml_bufd_1", [
            {"op": "stretch", "layers": [M1, M1PIN, M3, M3PIN, NWELL, TGO], "x": w, "d": 0.1}],
            "cell_width"),
        # VSS rail drawn 2 x 0.02 um narrower, still centred on y = 0
        "rail_narrowed": ("afcml_bufd_1", [
            {"op": "box", "layers": [M1], "within": vss,
             "to": [vss[0], vss[1] + d, vss[2], vss[3] - d]}], "rails"),
        # VDD rail 1 um short of the right edge
        "rail_short": ("afcml_bufd_1", [
            {"op": "box", "layers": [M1], "within": vdd,
             "to": [vdd[0], vdd[1], vdd[2] - 1.0, vdd[3]]}], "rails"),
        # the VDD text gone from the rail
        "rail_unlabelled": ("afcml_bufd_1", [
            {"op": "drop", "layers": [M1TXT], "within": vdd}], "rails"),
        # VBP track (shape, pin, text) one pitch up
        "track_moved": ("afcml_bufd_1", [
            {"op": "move", "layers": [M3, M3PIN, M3TXT], "within": vbp, "dx": 0, "dy": PITCH}],
            "tracks"),
        # VBP track drawn wider than Mn_a (pin left as it was)
        "track_widened": ("afcml_bufd_1", [
            {"op": "box", "layers": [M3], "within": vbp,
             "to": [vbp[0], vbp[1] - d, vbp[2], vbp[3] + d]}], "tracks"),
        # NWell band ends at the VDD boundary instead of well_overhang_um above it
        "nwell_band_short": ("afcml_bufd_1", [
            {"op": "box", "layers": [NWELL], "within": well,
             "to": [well[0], well[1], well[2], h]}], "wells"),
        # a Metal1 bar across the right edge, mid-height
        "metal1_across_edge": ("afcml_bufd_1", [
            {"op": "add", "layer": M1, "box": [w - 0.5, h / 2, w + 0.5, h / 2 + 0.3]}], "edges"),
        # signal pin A (pin shape and text) 0.1 um off its track
        "pin_off_track": ("afcml_bufd_1", [
            {"op": "move", "layers": [M3PIN, M3TXT], "within": a, "dx": 0, "dy": 0.1}],
            "pins_on_grid"),
    }


@pytest.fixture(scope="session")
def qa_built():
    r = run(["make", "build/kit/rules.json"] + [f"build/gds/{c}.gds" for c in REAL])
    assert r.returncode == 0, r.stdout + r.stderr
    return BUILD


@pytest.fixture(scope="session")
def damaged(qa_built, tmp_path_factory):
    d = tmp_path_factory.mktemp("qa_mutants")
    spec = [{"src": str(BUILD / f"gds/{cell}.gds"), "top": cell, "ops": ops,
             "out": str(d / f"{name}.gds")} for name, (cell, ops, _) in mutants().items()]
    (d / "spec.json").write_text(json.dumps(spec))
    (d / "edit.py").write_text(EDITOR)
    r = run([KIT_PY, str(d / "edit.py"), str(d / "spec.json")])
    assert r.returncode == 0, r.stderr
    return d


def qa(gds, top, tmp_path):
    rep = tmp_path / f"{top}.json"
    r = run([PY, "-m", "afcml.qa", "--gds", str(gds), "--top", top, "--report", str(rep)])
    assert rep.exists(), r.stdout + r.stderr
    out = json.loads(rep.read_text())
    assert (tmp_path / f"{top}.lyrdb").exists()
    return r.returncode, out


@pytest.mark.parametrize("cell", REAL)
def test_real_cell_passes(cell, qa_built, tmp_path):
    rc, out = qa(BUILD / f"gds/{cell}.gds", cell, tmp_path)
    assert out["status"] == "pass" and out["errors_total"] == 0, out
    assert set(out["by_check"]) == set(CHECKS)
    assert rc == 0


EXPECT = {"height_vdd_rail_up": "cell_height", "width_off_grid": "cell_width",
          "rail_narrowed": "rails", "rail_short": "rails", "rail_unlabelled": "rails",
          "track_moved": "tracks", "track_widened": "tracks", "nwell_band_short": "wells",
          "metal1_across_edge": "edges", "pin_off_track": "pins_on_grid"}


def test_every_check_has_a_mutant(qa_built):
    assert set(EXPECT.values()) == set(CHECKS)
    assert {n: c for n, (_, _, c) in mutants().items()} == EXPECT


@pytest.mark.parametrize("name", sorted(EXPECT))
def test_damage_fails_its_check(name, damaged, tmp_path):
    cell, check = "afcml_bufd_1", EXPECT[name]
    rc, out = qa(damaged / f"{name}.gds", cell, tmp_path)
    assert rc == 1 and out["status"] == "fail", out
    assert out["by_check"][check] > 0, out
    others = {k: v for k, v in out["by_check"].items() if k != check and v}
    assert not others, f"{name}: expected only {check}, got {out['by_check']}"


def test_missing_cell_is_an_error(qa_built, tmp_path):
    """No lyrdb (the deck stops): exit 2, never a pass."""
    rep = tmp_path / "x.json"
    r = run([PY, "-m", "afcml.qa", "--gds", str(BUILD / "gds/afcml_tap.gds"), "--top",
             "no_such_cell", "--report", str(rep)])
    out = json.loads(rep.read_text())
    assert r.returncode == 2 and out["status"] == "error" and out["errors_total"] is None, out
