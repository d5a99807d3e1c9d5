"""LEF abstracts: regenerated from a fresh layout they equal the committed cells/CELL/CELL.lef; the
LEF checker (afcml.lef --check) passes the real LEF and catches a damaged copy (a pin off its shape,
a missing pin, a wrong SIZE, a bias pin's USE turned back); the bias pins that the block joins to
its special nets are USE POWER and those it routes as nets USE SIGNAL, as flow/afcml_block.v wires
them; OpenROAD reads the LEFs with the kit's tech LEF without an error.

Run: .venv/bin/python -m pytest tests/cases/test_lef.py
"""
import re
import shutil

import pytest

from conftest import BUILD, PY, ROOT, run

from afcml.lef import parse_lef

CELLS = ["afcml_tap", "afcml_bufd_1", "afcml_bufd_4", "afcml_bias"]
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


@pytest.fixture(scope="module")
def layouts():
    r = run(["make", *(f"build/gds/{c}.gds" for c in CELLS)])
    assert r.returncode == 0, r.stdout + r.stderr
    return {c: BUILD / "gds" / f"{c}.gds" for c in CELLS}


def lef_cmd(gds, cell, *rest):
    return [PY, "-m", "afcml.lef", "--gds", str(gds), "--cell", cell, *rest]


@pytest.mark.parametrize("cell", CELLS)
def test_regenerated_lef_equals_committed(cell, layouts, tmp_path):
    out = tmp_path / f"{cell}.lef"
    r = run(lef_cmd(layouts[cell], cell, "--out", str(out)))
    assert r.returncode == 0, r.stderr
    committed = ROOT / "cells" / cell / f"{cell}.lef"
    assert out.read_text() == committed.read_text(), \
        f"{committed} is stale: regenerate it with python -m afcml.lef --out"


def test_site_lef_equals_committed(tmp_path):
    out = tmp_path / "site.lef"
    assert run([PY, "-m", "afcml.lef", "--site-out", str(out)]).returncode == 0
    text = out.read_text()
    assert "SITE EclSite3" in text and "SIZE 0.480 BY 11.340 ;" in text
    assert text == (ROOT / "cells/afcml_site.lef").read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_checker_passes_real_lef(cell, layouts):
    r = run(lef_cmd(layouts[cell], cell, "--check", f"cells/{cell}/{cell}.lef"))
    assert r.returncode == 0, r.stderr


def pin_block(text, pin):
    m = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", text, re.S)
    assert m, f"no PIN {pin}"
    return m


def test_checker_catches_pin_rect_moved_off_its_shape(layouts, tmp_path):
    """Y's Metal3 RECT moved 0.48 um right: it no longer coincides with the labelled shape."""
    text = (ROOT / "cells/afcml_bufd_1/afcml_bufd_1.lef").read_text()
    m = pin_block(text, "Y")
    rect = re.search(r"RECT (\S+) (\S+) (\S+) (\S+) ;", m.group(0))
    x1, y1, x2, y2 = (float(v) for v in rect.groups())
    moved = m.group(0).replace(rect.group(0), f"RECT {x1 + 0.48:.3f} {y1:.3f} {x2 + 0.48:.3f} {y2:.3f} ;")
    bad = tmp_path / "moved.lef"
    bad.write_text(text[:m.start()] + moved + text[m.end():])
    r = run(lef_cmd(layouts["afcml_bufd_1"], "afcml_bufd_1", "--check", str(bad)))
    assert r.returncode == 1, r.stdout + r.stderr
    assert "pin Y: RECT Metal3" in r.stderr and "on no shape labelled Y" in r.stderr


def test_checker_catches_missing_pin_and_wrong_size(layouts, tmp_path):
    text = (ROOT / "cells/afcml_bufd_1/afcml_bufd_1.lef").read_text()
    m = pin_block(text, "A")
    bad = tmp_path / "nopin.lef"
    bad.write_text(text[:m.start()] + text[m.end():])
    r = run(lef_cmd(layouts["afcml_bufd_1"], "afcml_bufd_1", "--check", str(bad)))
    assert r.returncode == 1 and "labelled pin A is not in the LEF" in r.stderr, r.stderr
    bad = tmp_path / "size.lef"
    bad.write_text(re.sub(r"SIZE (\S+) BY", lambda s: f"SIZE {float(s.group(1)) + 0.48:.3f} BY", text))
    r = run(lef_cmd(layouts["afcml_bufd_1"], "afcml_bufd_1", "--check", str(bad)))
    assert r.returncode == 1 and "SIZE" in r.stderr, r.stderr


def lef_uses(cell):
    return parse_lef((ROOT / "cells" / cell / f"{cell}.lef").read_text())["use"]


def test_logic_cell_bias_pins_are_power_and_signals_signal():
    use = lef_uses("afcml_bufd_1")
    assert {p: use[p] for p in ("VBP", "VBN", "VREF")} == dict.fromkeys(("VBP", "VBN", "VREF"), "POWER")
    assert use["A"] == use["Y"] == use["YB"] == "SIGNAL"
    assert use["VDD"] == "POWER" and use["VSS"] == "GROUND"


def test_bias_cell_and_sleep_driver_routed_bias_pins_stay_signal():
    bias, drv = lef_uses("afcml_bias"), lef_uses("afcml_sleep_4")
    assert bias["VBP"] == bias["VBN"] == "SIGNAL" and bias["VREF"] == "POWER"
    assert drv["VBP"] == drv["VBN"] == "POWER" and drv["VBP_I"] == drv["VBN_I"] == "SIGNAL"


def test_bias_pin_use_follows_the_block_wiring():
    """Every pin that flow/afcml_block.v connects to a net flow/pdn.tcl lays as a special bias net
    is USE POWER in its cell's LEF; every other bias pin (on VBP_I / VBN_I) is USE SIGNAL."""
    special = {"VBN", "VBP", "VREF"}
    text = (ROOT / "flow" / "afcml_block.v").read_text()
    seen = set()
    for cell, body in re.findall(r"^\s*(afcml_\w+) \w+ \((.*?)\);", text, re.M | re.S):
        use = lef_uses(cell)
        for pin, net in re.findall(r"\.(\w+)\((\w+)\)", body):
            if net in special:
                assert use[pin] == "POWER", f"{cell}.{pin} on {net} is USE {use[pin]}"
                seen.add((cell, pin))
            elif net in ("VBP_I", "VBN_I"):
                assert use[pin] == "SIGNAL", f"{cell}.{pin} on {net} is USE {use[pin]}"
                seen.add((cell, pin))
    assert ("afcml_bias", "VREF") in seen and ("afcml_bias", "VBP") in seen
    assert ("afcml_sleep_4", "VBN") in seen and ("afcml_sleep_4", "VBN_I") in seen


@pytest.mark.parametrize("cell, pin, was, planted", [
    ("afcml_bufd_1", "VBN", "POWER", "SIGNAL"),     # a block bias pin turned back to SIGNAL
    ("afcml_bias", "VBP", "SIGNAL", "POWER"),      # a routed bias output made a supply
])
def test_checker_catches_a_bias_pin_use_mismatch(layouts, tmp_path, cell, pin, was, planted):
    text = (ROOT / "cells" / cell / f"{cell}.lef").read_text()
    m = pin_block(text, pin)
    assert f"    USE {was} ;" in m.group(0)
    bad = tmp_path / "use.lef"
    bad.write_text(text[:m.start()] + m.group(0).replace(f"USE {was} ;", f"USE {planted} ;") + text[m.end():])
    r = run(lef_cmd(layouts[cell], cell, "--check", str(bad)))
    assert r.returncode == 1, r.stdout + r.stderr
    assert f"pin {pin}: USE {planted}, cell.yaml says use" in r.stderr and f"(USE {was})" in r.stderr, r.stderr


def test_checker_catches_a_direction_mismatch(layouts, tmp_path):
    text = (ROOT / "cells/afcml_bufd_1/afcml_bufd_1.lef").read_text()
    m = pin_block(text, "Y")
    bad = tmp_path / "dir.lef"
    bad.write_text(text[:m.start()] + m.group(0).replace("DIRECTION OUTPUT ;", "DIRECTION INPUT ;")
                   + text[m.end():])
    r = run(lef_cmd(layouts["afcml_bufd_1"], "afcml_bufd_1", "--check", str(bad)))
    assert r.returncode == 1 and "pin Y: DIRECTION INPUT, cell.yaml says direction output" in r.stderr, r.stderr


def test_openroad_reads_tech_site_and_cell_lefs(tmp_path):
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("cannot run: openroad is not on PATH", pytrace=False)
    import os
    tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), TECH_LEF)
    lines = [f"read_lef {tech}", f"read_lef {ROOT}/cells/afcml_site.lef"]
    for c in CELLS:
        lines.append(f"read_lef {ROOT}/cells/{c}/{c}.lef")
    for c in CELLS:
        lines.append(f"set m [[ord::get_db] findMaster {c}]")
        lines.append(f'puts "MASTER {c} [$m getWidth] [$m getHeight] [[$m getSite] getName] '
                     f'[llength [$m getMTerms]]"')
    tcl = tmp_path / "read.tcl"
    tcl.write_text("\n".join(lines) + "\n")
    r = run([openroad, "-no_init", "-exit", str(tcl)])
    log = r.stdout + r.stderr
    assert r.returncode == 0, log
    assert "[ERROR" not in log and "[WARNING" not in log, log
    masters = dict((l.split()[1], l.split()[2:]) for l in log.splitlines() if l.startswith("MASTER "))
    assert set(masters) == set(CELLS), log
    for c in CELLS:
        assert masters[c][1] == "11340" and masters[c][2] == "EclSite3", log
