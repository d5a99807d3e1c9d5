"""afcml.datasheet on a small fixture set of records (tests/cases/datasheet/records: three cells,
two corners, a sleep-current file), and the Liberty reader it uses. The kit's sg13g2_stdcell LEF
and Liberty come from the installed kit. Each damaged input must stop the run with the file named
and leave the previous output in place."""
import json
import shutil
import struct
import zlib
from pathlib import Path

import pytest

from afcml import libread
from afcml.datasheet import kit_power_uW
from conftest import PY, ROOT, run

FIX = Path(__file__).parent / "datasheet" / "records"
CELLS = ["afcml_bufd_1", "afcml_dff_1", "afcml_div2_1"]


def tiny_png(path):
    def chunk(t, d):
        return struct.pack(">I", len(d)) + t + d + struct.pack(">I", zlib.crc32(t + d) & 0xffffffff)
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 2, 0, 0, 0))
                     + chunk(b"IDAT", zlib.compress(b"\x00\xff\x00\x00")) + chunk(b"IEND", b""))


@pytest.fixture
def env(tmp_path):
    """A writable copy of the fixture records, the cells' descriptions and LEFs, and images."""
    rec = tmp_path / "records"
    shutil.copytree(FIX, rec)
    cells = tmp_path / "cells"
    for c in CELLS:
        shutil.copytree(ROOT / "cells" / c, cells / c)
    img = tmp_path / "img"
    img.mkdir()
    for c in CELLS:
        tiny_png(img / f"{c}.png")
    return {"rec": rec, "cells": cells, "img": img, "out": tmp_path / "ds"}


def without_cell(text: str, cell: str) -> str:
    """Liberty text with the group of one cell cut out (braces matched)."""
    i = text.index(f"cell ({cell})")
    depth, j = 0, text.index("{", i)
    for j in range(j, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            break
    return text[:i] + text[j + 1:]


def gen(e, cells=CELLS):
    # our Liberty without afcml_dff_1: its comparison then takes the bench's delay (marked *),
    # the path the fixture records pin
    libs = e["out"].parent / "libs"
    if not libs.exists():
        libs.mkdir()
        for c in ("typ", "slow"):
            text = (ROOT / "views" / f"afcml_{c}.lib").read_text()
            (libs / f"afcml_{c}.lib").write_text(without_cell(text, "afcml_dff_1"))
    return run([PY, "-m", "afcml.datasheet", "--build", str(e["rec"]), "--cells", " ".join(cells),
                "--cells-dir", str(e["cells"]), "--img-dir", str(e["img"]), "--out", str(e["out"]),
                "--lib-dir", str(libs)])


def edit_json(path, fn):
    d = json.loads(path.read_text())
    fn(d)
    path.write_text(json.dumps(d))


def test_pages_carry_the_records_figures(env):
    r = gen(env)
    assert r.returncode == 0, r.stderr
    assert sorted(p.name for p in env["out"].glob("*.md")) == ["README.md", "afcml_bufd.md", "afcml_dff.md",
                                                                "afcml_div2.md"]
    buf = (env["out"] / "afcml_bufd.md").read_text()
    assert "| swing, worst eye (V) | 0.356 | 0.353 |" in buf            # min over Y, YB per corner
    assert "| A -> Y fall | 24.6 | 32.0 |" in buf
    assert "| sleep current (nA) | 0.0059 | 0.201 |" in buf
    assert "36.48 x 11.34 = 413.7 um2" in buf
    # the kit's buf_1 and inv_1 areas from its LEF (1.92 x 3.78, 1.44 x 3.78)
    assert "| afcml_bufd_1 | Y | typ | sg13g2_buf_1 | 413.7 / 7.26 |" in buf
    assert "| afcml_bufd_1 | YB | typ | sg13g2_inv_1 | 413.7 / 5.44 |" in buf
    div2 = (env["out"] / "afcml_div2.md").read_text()
    assert "| max toggle rate (GHz) | 14.2 | 10.9 |" in div2
    assert "Beside the kit" not in div2                                   # no kit divider
    dff = (env["out"] / "afcml_dff.md").read_text()
    # ours: the worst arc into Q (44.5), not the slower CK -> QB (47.3)
    assert "sg13g2_dfrbp_1 | 2161.0 / 52.62 | 44.5* /" in dff
    assert "| sleep current (nA) | not measured | not measured |" in dff   # not in the leak file
    assert (env["out"] / "img" / "afcml_bufd_1.png").read_bytes()[:4] == b"\x89PNG"
    # figures.json (read by the unmet list) holds what the pages show, null where they show none
    fig = json.loads((env["out"] / "figures.json").read_text())["cells"]
    assert fig["afcml_bufd_1"]["corners"]["typ"]["swing"] == pytest.approx(0.356, abs=5e-4)
    assert fig["afcml_bufd_1"]["corners"]["slow"]["sleep_nA"] == pytest.approx(0.201, rel=1e-2)
    assert fig["afcml_bufd_1"]["corners"]["typ"]["fmax_GHz"] is None and fig["afcml_bufd_1"]["kit_compare"]
    assert fig["afcml_div2_1"]["corners"]["typ"]["fmax_GHz"] == pytest.approx(14.2, rel=1e-2)
    assert fig["afcml_dff_1"]["corners"]["typ"]["sleep_nA"] is None and not fig["afcml_div2_1"]["kit_compare"]


def test_no_leak_file_says_not_measured(env):
    (env["rec"] / "sleep" / "leak.json").unlink()
    r = gen(env)
    assert r.returncode == 0, r.stderr
    assert "| sleep current (nA) | not measured | not measured |" in (env["out"] / "afcml_bufd.md").read_text()


def failing(e, *words):
    """Run on a damaged input: must fail, name what is wrong, and keep the previous output."""
    e["out"].mkdir(exist_ok=True)
    (e["out"] / "keep.md").write_text("previous")
    r = gen(e)
    assert r.returncode != 0
    for w in words:
        assert w in r.stderr, r.stderr
    assert (e["out"] / "keep.md").read_text() == "previous"
    return r


def test_missing_record(env):
    (env["rec"] / "sim" / "afcml_bufd_1_slow.json").unlink()
    failing(env, "afcml_bufd_1_slow.json", "cannot read")


def test_malformed_record(env):
    p = env["rec"] / "sim" / "afcml_dff_1_typ.json"
    p.write_text(p.read_text()[:200])
    failing(env, "afcml_dff_1_typ.json:", "not valid JSON")


def test_missing_field(env):
    edit_json(env["rec"] / "sim" / "afcml_bufd_1_typ.json", lambda d: d.pop("swing"))
    failing(env, "afcml_bufd_1_typ.json", "missing field(s) swing")


def test_missing_nested_field(env):
    edit_json(env["rec"] / "sim" / "afcml_div2_1_slow.json", lambda d: d.pop("fmax"))
    failing(env, "afcml_div2_1_slow.json", "fmax.max_toggle_GHz")


def test_mutation_eye_below_floor(env):
    edit_json(env["rec"] / "sim" / "afcml_bufd_1_typ.json", lambda d: d["swing"].update(YB=0.30))
    failing(env, "afcml_bufd_1 typ", "below the floor")


def test_mutation_area_not_the_plan(env):
    edit_json(env["rec"] / "plan" / "afcml_dff_1.json", lambda d: d.update(width=204.96))
    failing(env, "afcml_dff_1: LEF area", "plan")


def test_mutation_lef_size_not_our_liberty(env):
    lef = env["cells"] / "afcml_bufd_1" / "afcml_bufd_1.lef"
    lef.write_text(lef.read_text().replace("SIZE 36.480 BY", "SIZE 36.960 BY"))
    edit_json(env["rec"] / "plan" / "afcml_bufd_1.json", lambda d: d.update(width=36.96))
    failing(env, "afcml_bufd_1: LEF area", "Liberty")


def test_mutation_negative_delay(env):
    edit_json(env["rec"] / "sim" / "afcml_dff_1_slow.json", lambda d: d["delay_ps"].update(CK_to_Q_rise=-3.0))
    failing(env, "CK_to_Q_rise", "not positive")


def test_missing_image(env):
    (env["img"] / "afcml_div2_1.png").unlink()
    failing(env, "afcml_div2_1.png", "no layout image")


# ---------------------------------------------------------------- the Liberty reader

TINY = """library (t) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  lu_table_template (T2) { index_1 ("0.01, 0.05"); index_2 ("0.001, 0.021"); }
  power_lut_template (P1) { index_1 ("0.01, 0.05"); }
  cell (c) {
    area : 2.5;
    cell_leakage_power : 1000;
    pin (CK) { direction : input;
      internal_power () { rise_power (P1) { values ("0.001, 0.003"); } fall_power (scalar) { values ("0.002"); } } }
    pin (Q) { direction : output;
      timing () { related_pin : "CK"; timing_type : rising_edge;
        cell_rise (T2) { values ("0.010, 0.030", \\
                                 "0.020, 0.040"); } }
      internal_power () { related_pin : "CK";
        rise_power (T2) { index_1 ("0.01, 0.05"); index_2 ("0.001, 0.021"); values ("0.002, 0.002", "0.002, 0.002"); }
        fall_power (T2) { values ("0.003, 0.003", "0.003, 0.003"); } } }
  }
}
"""


def test_table_interpolation():
    lib = libread.parse(TINY)
    t = libread.cells(lib)["c"].sub("pin", "Q")[0].sub("timing")[0].sub("cell_rise")[0]
    assert libread.table_at(lib, t, 0.01, 0.001) == pytest.approx(0.010)
    assert libread.table_at(lib, t, 0.03, 0.011) == pytest.approx(0.025)     # centre of the 2x2
    assert libread.table_at(lib, t, 0.05, 0.031) == pytest.approx(0.050)     # extrapolated in load


def test_kit_power_units():
    """leakage 1000 pW; energy per period: output 0.002 + 0.003 pJ, clock 0.002 + 0.002 pJ at
    30 ps, load 10 fF x 1.2 V^2 = 0.0144 pJ; at 1 GHz 23.4 uW + 0.001 uW."""
    lib = libread.parse(TINY)
    leak, e, p = kit_power_uW(lib, libread.cells(lib)["c"], "Q", {"slew_ps": 30, "load_fF": 10, "f_GHz": 1})
    assert leak == pytest.approx(0.001)
    assert e == pytest.approx(0.0234)
    assert p == pytest.approx(23.401)


@pytest.mark.parametrize("damage, where", [
    (lambda s: s.replace("  }\n}\n", "  }\n"), "not closed"),
    (lambda s: s.replace("area : 2.5;", "area 2.5;"), ":8:"),
])
def test_liberty_errors_name_the_line(damage, where):
    with pytest.raises(libread.LibertyError) as e:
        libread.parse(damage(TINY), "tiny.lib")
    assert "tiny.lib" in str(e.value) and where in str(e.value)


def test_failed_run_is_shown_not_invented(env):
    """A bench that stopped (ngspice gave up) writes pass false and its error: the sheet says so."""
    (env["rec"] / "sim" / "afcml_div2_1_slow.json").write_text(json.dumps(
        {"cell": "afcml_div2_1", "corner": "slow", "pass": False, "error": "ngspice failed (rc 1): timestep too small"}))
    r = gen(env)
    assert r.returncode == 0, r.stderr
    div2 = (env["out"] / "afcml_div2.md").read_text()
    assert "| simulation verdict | pass | FAIL: ngspice failed (rc 1): timestep too small |" in div2
    assert "| max toggle rate (GHz) | 14.2 | not measured (run failed) |" in div2
    assert "| [afcml_div2_1](afcml_div2.md) | 2161.0 | 0.344 | 1262 | 47.3 | run failed" \
        in (env["out"] / "README.md").read_text()


def test_failed_run_without_error_is_a_missing_field(env):
    edit_json(env["rec"] / "sim" / "afcml_div2_1_slow.json", lambda d: (d.update(**{"pass": False}), d.pop("static")))
    failing(env, "afcml_div2_1_slow.json", "missing field(s) static")
