"""The one-run DRC sheet (afcml/sheet.py): markers go to the cell they lie on, none is lost, and bad
input stops it with the file named.  The run on a damaged cell is in test_checkers.py."""
import json
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from afcml import sheet  # noqa: E402

SPANS = {"a_row": [0.0, 40.0], "b": [80.0, 100.0]}
LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database><top-cell>afcml_sheet</top-cell><items>
 <item><category>'M1.b'</category><values><value>edge-pair: (85.1,2;86,2)/(85.1,2.1;86,2.1)</value>
   <value>float: 3.0e2</value></values></item>
 <item><category>'LU.a'</category><multiplicity>2</multiplicity><values><value>polygon: (41,0;43,0;43,1;41,1)</value></values></item>
 <item><category>'M2.a'</category><values><value>box: (10,0;12,1)</value></values></item>
</items></report-database>
"""


def test_markers_fall_to_their_cell_and_none_is_lost(tmp_path):
    p = tmp_path / "s.lyrdb"
    p.write_text(LYRDB)
    m = sheet.markers(p)
    assert sorted(m) == sorted([("M1.b", 85.55), ("LU.a", 42.0), ("LU.a", 42.0), ("M2.a", 11.0)])
    rep = {"status": "fail", "lyrdb": str(p), "gds": "s.gds"}
    per = sheet.split(rep, SPANS, ["a", "b"], {"a": "a_row", "b": "b"})
    # the marker in the gap (x = 42) is nearest to a_row's span
    assert per["a"]["by_rule"] == {"LU.a": 2, "M2.a": 1} and per["a"]["status"] == "fail"
    assert per["b"]["by_rule"] == {"M1.b": 1} and per["b"]["cell"] == "b"
    assert sum(r["errors_total"] for r in per.values()) == 4


def test_markers_of_several_lyrdbs_are_all_given_out(tmp_path):
    """afcml.drc reports a list of lyrdbs when the kit's run left several: each is read (a list
    taken for one path had stopped the sheet run with a traceback and no per-cell reports)."""
    p, q = tmp_path / "s.lyrdb", tmp_path / "t.lyrdb"
    p.write_text(LYRDB)
    q.write_text(LYRDB.replace("'M2.a'", "'M3.a'"))
    per = sheet.split({"status": "fail", "lyrdb": [str(p), str(q)]}, SPANS, ["a", "b"], {"a": "a_row", "b": "b"})
    assert per["a"]["by_rule"] == {"LU.a": 4, "M2.a": 1, "M3.a": 1} and per["b"]["by_rule"] == {"M1.b": 2}


def test_a_failed_run_marks_every_cell(tmp_path):
    per = sheet.split({"status": "error", "message": "no lyrdb produced"}, SPANS, ["a", "b"],
                      {"a": "a_row", "b": "b"})
    assert all(r["status"] == "error" and r["errors_total"] is None for r in per.values())
    # the kit's exit code said violations, its lyrdb holds none: no cell is called clean
    p = tmp_path / "empty.lyrdb"
    p.write_text('<?xml version="1.0"?><report-database><items/></report-database>')
    per = sheet.split({"status": "inconsistent", "lyrdb": str(p)}, SPANS, ["a", "b"], {"a": "a_row", "b": "b"})
    assert all(r["status"] == "inconsistent" for r in per.values())


def test_rule_table_without_lu_a_is_named(tmp_path):
    p = tmp_path / "rules.json"
    p.write_text(json.dumps({"rules": {"M1_b": 0.18}}))
    with pytest.raises(sheet.SheetError, match=str(p)):
        sheet.gap_um(p)
    p.write_text("{not json")
    with pytest.raises(sheet.SheetError, match="cannot read"):
        sheet.gap_um(p)


def test_missing_dut_stops_with_its_path(tmp_path, capsys):
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps({"rules": {"LU_a": 20.0}}))
    code = sheet.main(["--build", str(tmp_path), "--cells", "afcml_bufd_1", "--rules", str(rules),
                       "--out", str(tmp_path / "sheet" / "drc.json"), "--report-dir", str(tmp_path / "rep")])
    assert code == 2
    assert str(tmp_path / "dut" / "afcml_bufd_1.gds") in capsys.readouterr().err
    assert not (tmp_path / "rep").exists() and not (tmp_path / "sheet" / "drc.json").exists()


def test_records_pass_only_a_clean_consistent_run():
    from afcml.records import drc_gate
    assert drc_gate({"status": "pass", "errors_total": 0})["verdict"] == "pass"
    # the kit said violations but its report holds none: not clean
    assert drc_gate({"status": "inconsistent", "errors_total": 0})["verdict"] == "fail"
    assert drc_gate({"status": "error", "errors_total": None})["verdict"] == "fail"
    assert drc_gate(None)["verdict"] == "missing"


def test_marker_in_a_placed_cell_is_moved_to_the_top(tmp_path):
    """The deep-mode deck reports a marker in its own cell's coordinates; the lyrdb's <cells> give
    the placement (here b at x = 80, and its sub-cell t mirrored at x = 10 inside it)."""
    p = tmp_path / "s.lyrdb"
    p.write_text("""<?xml version="1.0" encoding="utf-8"?>
<report-database><top-cell>afcml_sheet</top-cell><cells>
 <cell><name>afcml_sheet</name><references/></cell>
 <cell><name>b</name><references><ref><parent>afcml_sheet</parent><trans>r0 *1 80,0</trans></ref></references></cell>
 <cell><name>t</name><references><ref><parent>b</parent><trans>m90 *1 10,0</trans></ref></references></cell>
</cells><items>
 <item><category>'M1.b'</category><cell>b</cell><values><value>edge-pair: (1.25,0.22;2.55,0.22)|(2.4,0.32;1.4,0.32)</value></values></item>
 <item><category>'NW.b'</category><cell>t</cell><values><value>box: (1,0;3,1)</value></values></item>
</items></report-database>
""")
    m = dict(sheet.markers(p))
    assert m["M1.b"] == pytest.approx(81.9) and m["NW.b"] == pytest.approx(88.0)
    per = sheet.split({"status": "fail", "lyrdb": str(p)}, SPANS, ["a", "b"], {"a": "a_row", "b": "b"})
    assert per["b"]["by_rule"] == {"M1.b": 1, "NW.b": 1} and per["a"]["errors_total"] == 0
