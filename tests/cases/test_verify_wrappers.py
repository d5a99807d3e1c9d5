"""Mutation tests for the verification wrappers afcml.drc, afcml.lvs and afcml.pex.

Each wrapper must pass a clean layout and catch a damaged copy:
  DRC: an nmosHV cell with drawn Metal1 wiring and a ptap1 passes; the same cell with a Metal1 stub
       0.12 um from the drain finger (M1.b = 0.18 um) fails with M1.b reported.
  LVS: the same clean cell matches its CDL; with the gate contact removed it does not; a wrong W in
       the CDL does not match; a mismatch run after a pass in the same run directory is still a
       mismatch (the kit's KLayout log is appended to, so its own summary can report a stale PASS).
  PEX: one labelled npn13G2 gives a netlist with C/B/E/sub! on distinct pins; without the emitter
       label the emitter is an internal net touching nothing but capacitors, which is flagged.

Tests marked `slow` run the kit tools (each about 3-10 s). Fast tests check the parsers alone.
Run: .venv/bin/python -m pytest tests/cases/test_verify_wrappers.py  (-m "not slow" for parsers only)
"""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from afcml import drc as adrc  # noqa: E402
from afcml import lvs as alvs  # noqa: E402
from afcml import pex as apex  # noqa: E402

from need import need, need_files  # noqa: E402

KIT_PY = Path("/opt/eda/bin/python")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"
HAVE_KIT = KIT_PY.exists() and shutil.which("klayout") is not None and \
    (KLAYOUT_PATH / "tech" / "drc" / "run_drc.py").exists()
KPEX = REPO / "build" / "venv-pex" / "bin" / "kpex"

needs_kit = need(lambda: HAVE_KIT, "kit klayout / run_drc.py / /opt/eda/bin/python missing")

NMOS_RB = r"""# encoding: utf-8
# klayout -zz -rd out=X.gds -rd variant=clean|m1cut|nocont -r this.rb
$variant ||= "clean"
ly = RBA::Layout.new
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("TNMOS")
def box(ly, c, l, d, x1, y1, x2, y2); c.shapes(ly.layer(l, d)).insert(RBA::DBox.new(x1, y1, x2, y2)); end
def lab(ly, c, l, t, x, y); c.shapes(ly.layer(l, 25)).insert(RBA::DText.new(t, RBA::DTrans.new(RBA::DVector.new(x, y)))); end
m = ly.create_cell("nmosHV", "SG13_dev", {"w"=>"2u","l"=>"0.45u","ng"=>"2"})
raise "nmosHV PCell missing (KLAYOUT_PATH?)" if m.nil? || m.dbbox.width > 100
top.insert(RBA::DCellInstArray.new(m.cell_index, RBA::DTrans.new))
t = ly.create_cell("ptap1", "SG13_dev", {})
raise "ptap1 PCell missing" if t.nil? || t.dbbox.width > 100
top.insert(RBA::DCellInstArray.new(t.cell_index, RBA::DTrans.new(RBA::DVector.new(-1.8, -0.5))))
box(ly, top, 5, 0, 0.34, 1.18, 1.62, 1.58)                                   # poly strap over both gates
box(ly, top, 6, 0, 0.905, 1.30, 1.065, 1.46) unless $variant == "nocont"     # gate contact
box(ly, top, 8, 0, 0.835, 1.23, 1.135, 1.53)                                 # gate Metal1 pad
box(ly, top, 8, 0, 0.07, -0.74, 0.23, 0.0)                                   # source strap
box(ly, top, 8, 0, 1.73, -0.74, 1.89, 0.0)
box(ly, top, 8, 0, 0.07, -0.74, 1.89, -0.44)
box(ly, top, 8, 0, 1.18, 0.3, 1.5, 0.7) if $variant == "m1cut"                # 0.12 um from drain
lab(ly, top, 8, "G", 0.985, 1.38)
lab(ly, top, 8, "D", 0.98, 0.5)
lab(ly, top, 8, "S", 1.0, -0.6)
lab(ly, top, 8, "VSS", -1.41, -0.11)
ly.write($out)
"""

NMOS_CDL = """.SUBCKT TNMOS D G S VSS
MN1 D G S sub! sg13_hv_nmos W=2u L=0.45u ng=2 m=1
RT1 VSS sub! ptap1 A=0.6084p P=3.12u
.ENDS
"""

NPN_RB = r"""# encoding: utf-8
$variant ||= "clean"
ly = RBA::Layout.new
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("TNPN")
def lab(ly, c, l, t, x, y); c.shapes(ly.layer(l, 25)).insert(RBA::DText.new(t, RBA::DTrans.new(RBA::DVector.new(x, y)))); end
q = ly.create_cell("npn13G2", "SG13_dev", {"Nx"=>1})
raise "npn13G2 PCell missing" if q.nil? || q.dbbox.width > 100
top.insert(RBA::DCellInstArray.new(q.cell_index, RBA::DTrans.new))
lab(ly, top, 8, "C", 0.0, 1.13)
lab(ly, top, 8, "B", 0.0, -1.14)
lab(ly, top, 10, "E", 0.0, 0.0) unless $variant == "noe"
ly.write($out)
"""


def kit_env():
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", KLAYOUT_PATH=str(KLAYOUT_PATH))
    return env


def make_gds(tmp, script_text, name, variant):
    rb = tmp / f"{name}.rb"
    rb.write_text(script_text)
    out = tmp / f"{name}_{variant}.gds"
    subprocess.run(["klayout", "-zz", "-rd", f"out={out}", "-rd", f"variant={variant}", "-r", str(rb)],
                   check=True, env=kit_env())
    assert out.is_file()
    return out


def run_module(mod, *args):
    p = subprocess.run([sys.executable, "-m", mod, *map(str, args)], cwd=REPO, env=kit_env(),
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    return p.returncode, p.stderr


@pytest.fixture(scope="module")
def nmos(tmp_path_factory):
    if not HAVE_KIT:
        pytest.fail("cannot run: kit klayout / run_drc.py / /opt/eda/bin/python missing", pytrace=False)
    tmp = tmp_path_factory.mktemp("nmos")
    cdl = tmp / "TNMOS.cdl"
    cdl.write_text(NMOS_CDL)
    return {"dir": tmp, "cdl": cdl,
            **{v: make_gds(tmp, NMOS_RB, "nmos", v) for v in ("clean", "m1cut", "nocont")}}


# ------------------------------------------------------------------ DRC
@pytest.mark.slow
@needs_kit
def test_drc_clean_cell_passes(nmos):
    rep = nmos["dir"] / "drc_clean.json"
    rc, err = run_module("afcml.drc", "--gds", nmos["clean"], "--top", "TNMOS",
                         "--run-dir", nmos["dir"] / "drc_clean", "--report", rep)
    r = json.loads(rep.read_text())
    assert rc == 0, err
    assert r["errors_total"] == 0 and r["by_rule"] == {} and r["status"] == "pass"
    assert Path(r["lyrdb"]).is_file()


@pytest.mark.slow
@needs_kit
def test_drc_metal1_space_cut_fails_with_M1b(nmos):
    rep = nmos["dir"] / "drc_m1cut.json"
    rc, err = run_module("afcml.drc", "--gds", nmos["m1cut"], "--top", "TNMOS",
                         "--run-dir", nmos["dir"] / "drc_m1cut", "--report", rep)
    r = json.loads(rep.read_text())
    assert rc == 1, err
    assert r["by_rule"].get("M1.b", 0) >= 1, r["by_rule"]
    assert set(r["by_rule"]) == {"M1.b"}, r["by_rule"]


@pytest.mark.slow
@needs_kit
def test_drc_no_lyrdb_is_an_error(nmos):
    rep = nmos["dir"] / "drc_wrongtop.json"
    rc, _ = run_module("afcml.drc", "--gds", nmos["clean"], "--top", "NO_SUCH_CELL",
                       "--run-dir", nmos["dir"] / "drc_wrongtop", "--report", rep)
    assert rc == 2
    assert json.loads(rep.read_text())["errors_total"] is None


# ------------------------------------------------------------------ LVS
def _lvs(nmos, gds, cdl, run_dir, name):
    rep = nmos["dir"] / f"{name}.json"
    rc, err = run_module("afcml.lvs", "--gds", gds, "--cdl", cdl, "--top", "TNMOS",
                         "--run-dir", run_dir, "--report", rep)
    return rc, json.loads(rep.read_text()), err


@pytest.mark.slow
@needs_kit
def test_lvs_clean_cell_matches(nmos):
    rc, r, err = _lvs(nmos, nmos["clean"], nmos["cdl"], nmos["dir"] / "lvs_clean", "lvs_clean")
    assert rc == 0, err
    assert r["match"] is True
    assert r["devices"]["layout"]["sg13_hv_nmos"]["count"] == 1
    assert r["devices"]["layout"]["sg13_hv_nmos"]["W_total_um"] == pytest.approx(2.0)
    assert r["devices"]["schematic"]["sg13_hv_nmos"]["W_total_um"] == pytest.approx(2.0)


@pytest.mark.slow
@needs_kit
def test_lvs_contact_removed_mismatches(nmos):
    rc, r, err = _lvs(nmos, nmos["nocont"], nmos["cdl"], nmos["dir"] / "lvs_nocont", "lvs_nocont")
    assert rc == 1, err
    assert r["match"] is False
    # the gate net loses its labelled pin: caught by the kit's strict port check
    assert any(p["schematic"] == "G" and p["layout"] is None for p in r["unmatched"]["pins"])


@pytest.mark.slow
@needs_kit
def test_lvs_wrong_width_mismatches_even_after_a_pass_in_same_dir(nmos):
    run_dir = nmos["dir"] / "lvs_reuse"
    rc, r, err = _lvs(nmos, nmos["clean"], nmos["cdl"], run_dir, "lvs_reuse1")
    assert rc == 0 and r["match"], err
    bad = nmos["dir"] / "wide.cdl"
    bad.write_text(NMOS_CDL.replace("W=2u", "W=4u"))
    rc, r, err = _lvs(nmos, nmos["clean"], bad, run_dir, "lvs_reuse2")
    assert rc == 1 and r["match"] is False, err
    assert r["devices"]["schematic"]["sg13_hv_nmos"]["W_total_um"] == pytest.approx(4.0)


# ------------------------------------------------------------------ PEX
@pytest.mark.slow
@needs_kit
@need_files(KPEX, how="make builds it: mk/pex_venv.sh")
def test_pex_npn_terminals_and_pins(tmp_path):
    good = make_gds(tmp_path, NPN_RB, "npn", "clean")
    rc, err = run_module("afcml.pex", "--gds", good, "--top", "TNPN", "--out-dir", tmp_path / "pex",
                         "--netlist", tmp_path / "TNPN.spice", "--report", tmp_path / "TNPN.json")
    r = json.loads((tmp_path / "TNPN.json").read_text())
    assert rc == 0, err
    assert r["npn"][0]["nets"] == {"C": "C", "B": "B", "E": "E", "BN": "sub!"}
    assert r["parasitics"]["parasitic_resistors"] == 0 and r["parasitics"]["coupling_capacitors"] > 0
    assert (tmp_path / "TNPN.spice").read_text().count("npn13G2") >= 1

    noe = make_gds(tmp_path, NPN_RB, "npn", "noe")
    rc, err = run_module("afcml.pex", "--gds", noe, "--top", "TNPN", "--out-dir", tmp_path / "pex2",
                         "--netlist", tmp_path / "TNPN2.spice", "--report", tmp_path / "TNPN2.json")
    assert rc == 1
    assert any("floating" in p for p in json.loads((tmp_path / "TNPN2.json").read_text())["problems"])


# ------------------------------------------------------------------ parsers (fast)
LYRDB = """<?xml version='1.0' encoding='utf-8'?>
<report-database><top-cell>T</top-cell>
<categories><category><name>M1.b</name></category><category><name>Cnt.a</name></category></categories>
<items>
<item><category>'M1.b'</category><cell>T</cell><multiplicity>3</multiplicity><values><value>a</value></values></item>
<item><category>'M1.b'</category><cell>X</cell><multiplicity>1</multiplicity><values><value>a</value></values></item>
<item><category>Cnt.a</category><cell>T</cell><values><value>b</value></values></item>
</items></report-database>
"""


def test_count_lyrdb_uses_multiplicity(tmp_path):
    p = tmp_path / "x.lyrdb"
    p.write_text(LYRDB)
    uniq = set()
    by_rule, total, top, _ = adrc.count_lyrdb(p, uniq)
    assert by_rule == {"Cnt.a": 1, "M1.b": 4} and total == 5 and top == "T" and len(uniq) == 2


def test_lvsdb_log_entries_parsed():
    text = "L(\n M(E B('Port mismatch \\'$6\\' vs. \\'G\\''))\n M(W B('x'))\n)"
    e = alvs.lvsdb_log_entries(text)
    assert e[0] == {"severity": "error", "message": "Port mismatch '$6' vs. 'G'"}
    assert e[1]["severity"] == "warning"


PEX_OK = """.SUBCKT T C B E sub!
X$1 C B E sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
Cext_1 B C 0.008f
Cext_2 E sub! 0.4f
.ENDS T
"""


def test_pex_check_flags_shorted_and_floating_terminals():
    labels = [["C", 8, 25], ["B", 8, 25], ["E", 10, 25]]
    assert apex.check_netlist(PEX_OK, "T", labels)["ok"]
    shorted = PEX_OK.replace("X$1 C B E", "X$1 C B B")
    assert not apex.check_netlist(shorted, "T", labels)["ok"]
    # a diode (C = B) passes only where the schematic has one
    diode = PEX_OK.replace("X$1 C B E", "X$1 B B E")
    assert not apex.check_netlist(diode, "T", labels)["ok"]
    assert apex.check_netlist(diode, "T", labels, diodes=1)["ok"]
    assert apex.schematic_diodes("afcml_bias") == 1 and apex.schematic_diodes("afcml_bufd_1") == 0
    floating = PEX_OK.replace(".SUBCKT T C B E sub!", ".SUBCKT T C B sub!").replace("X$1 C B E", "X$1 C B \\$I1")
    r = apex.check_netlist(floating, "T", labels)
    assert not r["ok"] and any("floating" in p for p in r["problems"])
    r = apex.check_netlist(PEX_OK, "T", labels + [["OUT", 8, 25]])
    assert not r["ok"] and any("OUT" in p for p in r["problems"])


KPEX_TEXT = """*** Date: 2026-12-16 18:21:40
.SUBCKT t VSS A Y VDD sub!
X$1 Y A \\$3 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$2 VDD VREF \\$3 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$3 \\$3 VBN \\$4 sub! sg13_hv_nmos w=2e-06 l=1e-06 as=6.8e-13 ad=3.8e-13
+ ps=4.68e-06 pd=2.38e-06
X$4 \\$4 VSS sub! rsil w=5e-07 l=1e-05 m=1
Cext_1 \\$3 \\$4 0.765117f
Cext_2 \\$3 A 0.313612f
Cext_3 \\$4 sub! 0.0838265f
.ENDS t
"""


def test_canonical_netlist_ignores_kpex_numbering_only():
    """The same circuit with internal nets renumbered, devices and capacitors reordered, pins
    permuted and another date gives the same text; a changed capacitor or a swapped terminal does
    not."""
    ref, ties = apex.canonical(KPEX_TEXT, "t")
    assert ties == [] and "Date" not in ref
    lines = KPEX_TEXT.replace("18:21:40", "09:00:00").replace(".SUBCKT t VSS A Y VDD", ".SUBCKT t A VDD VSS Y")
    lines = lines.replace("\\$3", "\\$9").replace("\\$4", "\\$3").replace("\\$9", "\\$4").splitlines()
    moved = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:7] + [lines[8], lines[7]] + lines[9:]) + "\n"
    assert moved != KPEX_TEXT and apex.canonical(moved, "t")[0] == ref
    assert apex.canonical(KPEX_TEXT.replace("0.313612f", "0.313613f"), "t")[0] != ref
    assert apex.canonical(KPEX_TEXT.replace("X$1 Y A", "X$1 A Y"), "t")[0] != ref
