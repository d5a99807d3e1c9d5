"""Liberty views (afcml/liberty.py): the committed files equal a fresh characterisation, one arc
per cell re-simulated off the grid lies within 10 % of the table, OpenSTA reads them, and a file
with one delay halved is caught.  Reads the build (`make` characterises every cell first)."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from afcml import liberty  # noqa: E402

from simtools import needs_ngspice  # noqa: E402

BUILD = REPO / "build"
CORNERS = ["typ", "slow"]
needs_build = pytest.mark.skipif(not (BUILD / "views" / "afcml_typ.lib").exists(), reason="run make first")


@needs_build
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_characterisation(corner):
    assert (REPO / "views" / f"afcml_{corner}.lib").read_text() == \
        (BUILD / "views" / f"afcml_{corner}.lib").read_text()


@needs_build
@pytest.mark.parametrize("corner", CORNERS)
def test_every_entry_matches_and_make_reverified(corner):
    lib = liberty.read_lib((REPO / "views" / f"afcml_{corner}.lib").read_text())
    cells = {k[0] for k in lib}
    assert len(cells) == 16 and len(lib) >= 4 * 32
    assert liberty.lib_vs_char(lib, BUILD, corner, 1e-9) == []
    rep = json.loads((BUILD / "reports" / f"liberty_{corner}.json").read_text())
    assert rep["pass"] and {a["cell"] for a in rep["arcs"]} == cells and rep["worst_error"] <= 0.10


@needs_build
def test_mutation_one_delay_halved_is_caught(tmp_path):
    text = (REPO / "views" / "afcml_typ.lib").read_text()
    m = re.search(r"cell_rise \(afcml_nldm_3x3\) \{\s*values \(\"([0-9.e-]+)", text)
    v = float(m.group(1))
    bad = text[:m.start(1)] + f"{v / 2:g}" + text[m.end(1):]
    errs = liberty.lib_vs_char(liberty.read_lib(bad), BUILD, "typ", 0.10)
    assert len(errs) == 1 and "cell_rise" in errs[0]
    assert bad != (BUILD / "views" / "afcml_typ.lib").read_text()


@needs_build
@needs_ngspice
def test_resimulated_arc_within_10_percent(tmp_path):
    rep = tmp_path / "v.json"
    rc = liberty.main(["verify", "--build", str(BUILD), "--cells", "afcml_or2_1", "--corner", "typ",
                       "--lib", str(REPO / "views" / "afcml_typ.lib"), "--slew", "70", "--load", "5",
                       "--bias", str(BUILD / "pex" / "afcml_bias.spice"), "--report", str(rep)])
    r = json.loads(rep.read_text())
    assert rc == 0 and r["pass"] and len(r["arcs"]) == 4 and r["worst_error"] <= 0.10


def test_interpolation_hits_grid_points_and_midpoints():
    tab = [[1.0, 2.0], [3.0, 5.0]]
    assert liberty.interp(tab, [0, 1], [0, 1], 0, 0) == 1.0
    assert liberty.interp(tab, [0, 1], [0, 1], 1, 1) == 5.0
    assert liberty.interp(tab, [0, 1], [0, 1], 0.5, 0.5) == pytest.approx(2.75)


@pytest.mark.skipif(not shutil.which("sta"), reason="OpenSTA missing")
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_the_liberty(corner, tmp_path):
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {REPO / 'views' / f'afcml_{corner}.lib'}\n"
                   "puts \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert "cells 16" in out, out
    assert "Error" not in out and "Warning" not in out, out
