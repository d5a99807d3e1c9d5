"""The CDL reader and the planner stop with the file and line on bad input."""

import pytest

from afcml import cdl, plan
from conftest import ROOT, PY, run

GOOD = """* test cell
.SUBCKT t A Y VDD VSS
QA Y A E sub! npn13G2 Nx=1 le=900n we=70n m=1
MN E A VSS sub! sg13_hv_nmos W=2u L=1u m=1
MP Y A VDD VDD sg13_hv_pmos W=2u L=0.5u ng=2 m=1
.ENDS
"""


def write(tmp_path, text, name="t.cdl"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_reads_devices_and_pins(tmp_path):
    c = cdl.read(write(tmp_path, GOOD))
    assert c.pins == ["A", "Y", "VDD", "VSS"]
    assert [d.model for d in c.devices] == ["npn13G2", "sg13_hv_nmos", "sg13_hv_pmos"]
    assert c.devices[2].params["ng"] == 2 and abs(c.devices[2].params["w"] - 2e-6) < 1e-12


def test_unknown_device_names_file_and_line(tmp_path):
    p = write(tmp_path, GOOD.replace("sg13_hv_nmos", "nfet_01v8"))
    with pytest.raises(cdl.CdlError, match=rf"{p}:4: .*unknown device 'nfet_01v8'"):
        cdl.read(p)


def test_wrong_terminal_count(tmp_path):
    p = write(tmp_path, GOOD.replace("QA Y A E sub!", "QA Y A E"))
    with pytest.raises(cdl.CdlError, match=rf"{p}:3: .*3 terminals, expected 4"):
        cdl.read(p)


def test_pin_connected_to_nothing(tmp_path):
    p = write(tmp_path, GOOD.replace(".SUBCKT t A Y VDD VSS", ".SUBCKT t A Y Z VDD VSS"))
    with pytest.raises(cdl.CdlError, match="pin Z of t is connected to no device"):
        cdl.read(p)


def test_missing_expected_pin(tmp_path):
    p = write(tmp_path, GOOD)
    with pytest.raises(cdl.CdlError, match="lacks pin VREF"):
        cdl.read(p, expect_pins=["VREF"])


def test_continuation_lines(tmp_path):
    c = cdl.read(write(tmp_path, GOOD.replace(" W=2u L=1u m=1", "\n+ W=2u L=1u m=1")))
    assert c.devices[1].params["l"] == pytest.approx(1e-6)


def test_plan_cli_leaves_no_output_on_error(tmp_path, built):
    bad = write(tmp_path, GOOD.replace("sg13_hv_nmos", "nfet_01v8"))
    out = tmp_path / "t.json"
    out.write_text("stale")
    r = run([PY, "-m", "afcml.plan", "--cdl", str(bad), "--rules", str(built / "kit/rules.json"),
             "--template", "tech/template.yaml", "--out", str(out)])
    assert r.returncode == 1
    assert f"{bad}:4" in r.stderr and "unknown device" in r.stderr
    assert not out.exists()


def test_rule_table_that_does_not_parse(tmp_path):
    bad = write(tmp_path, "{not json", "rules.json")
    with pytest.raises(plan.PlanError, match=rf"{bad}: rule table does not parse"):
        plan.Tech(str(bad), str(ROOT / "tech/template.yaml"))


def test_unroutable_net_names_file_and_line(tmp_path, built, monkeypatch):
    """With no free Metal3 track the planner stops naming the CDL line of a device on the net."""
    monkeypatch.setattr(plan.Router, "free_tracks", lambda self, net: [])
    src = ROOT / "cells/afcml_bufd_1/afcml_bufd_1.cdl"
    with pytest.raises(plan.PlanError, match=rf"{src}:\d+: net \w+ cannot be routed"):
        plan.plan(str(src), str(built / "kit/rules.json"), str(ROOT / "tech/template.yaml"),
                  str(tmp_path / "work"))
