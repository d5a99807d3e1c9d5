"""The routed block: Verilog -> CDL converter, routing abstracts, report parsers and the gate.

Fast tests check the converter (good netlist; unknown cell, missing pin, unknown pin and a
case-only net clash named by file and line), the routing abstract, the parameters and the gate
(a report with a DRC count > 0, an LVS mismatch, an unreported route, a failed power grid, a
missing or an added cell must fail it). Slow tests start from the routed block (`make block`):
a merged GDS with one routed Metal4 wire removed, or with two block pin labels swapped, must fail
the kit LVS, and a severed Metal3 bias stripe must fail check_power_grid.
"""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from afcml import block, vlog2cdl  # noqa: E402
from afcml.sandwich import subckt_pins  # noqa: E402

from need import need_files  # noqa: E402

VERILOG = ROOT / "flow" / "afcml_block.v"
RULES = json.loads((ROOT / "flow" / "rules.json").read_text())
RUN = ROOT / "build" / "block" / "orfs" / "results" / "ihp-sg13g2" / "afcml_block" / "base"


def write(tmp_path, body, name="blk.v"):
    p = tmp_path / name
    p.write_text(body)
    return str(p)


GOOD = """// two cells
module t (A, Y);
  input A;
  output Y;
  wire VBP, VBN, VREF, n1, n1b, yb;
  afcml_buf_1 u0 (.A(A), .Y(n1), .YB(n1b),
                  .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_buf_4 u1 (.A(n1), .Y(Y), .YB(yb), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_tap u2 ();
endmodule
"""


# ---- converter --------------------------------------------------------------------------------
def test_convert_block_every_instance_with_its_cell_pins():
    text = vlog2cdl.convert(str(VERILOG))
    insts = re.findall(r"^\s*(afcml_\w+)\s+(\w+)\s*\(", VERILOG.read_text(), re.M)
    calls = {l.split()[0][1:]: l.split() for l in text.splitlines() if l.startswith("X")}
    assert len(calls) == len(insts) == 26
    for cell, inst in insts:
        pins = subckt_pins(ROOT / "cells" / cell / f"{cell}.cdl")
        assert calls[inst][-1] == cell and len(calls[inst]) == len(pins) + 2
        assert f".SUBCKT {cell} " in text
    # the bias cell drives VBP_I / VBN_I, the driver turns them into the block's VBP / VBN
    assert calls["bias0"][1:4] == ["VBP_I", "VBN_I", "VREF"]
    assert calls["u_sleep"][3:7] == ["VBP_I", "VBN_I", "VBP", "VBN"]
    assert ".GLOBAL sub!" in text
    assert re.search(r"^\.SUBCKT afcml_block CK .* R VDD VSS$", text, re.M)


def test_convert_small_netlist_in_pin_order(tmp_path):
    text = vlog2cdl.convert(write(tmp_path, GOOD))
    assert "Xu0 A n1 n1b VBP VBN VREF VDD VSS VNW afcml_buf_1" in text
    assert "Xu2 VDD VSS VNW afcml_tap" in text


@pytest.mark.parametrize("edit, expect", [
    (("afcml_buf_4 u1", "afcml_buf_9 u1"), r"blk\.v:8: unknown cell afcml_buf_9"),
    ((".YB(yb), ", ""), r"blk\.v:8: pin YB of u1 \(afcml_buf_4\) is not connected"),
    ((".YB(yb)", ".YB(yb), .Z(yb)"), r"blk\.v:8: afcml_buf_4 has no pin Z"),
    ((".Y(n1), ", ".Y(N1), "), r"blk\.v:8: net n1 and N1 \(line 6\) differ only in case"),
    (("afcml_tap u2 ();", "assign x = y;"), r"blk\.v:9: cannot read 'assign x = y;'"),
    (("afcml_tap u2 ();", "afcml_tap u2 (VDD);"), r"blk\.v:9: connection 'VDD' is not \.PIN\(net\)"),
])
def test_convert_errors_name_file_and_line(tmp_path, edit, expect):
    src = write(tmp_path, GOOD.replace(*edit))
    with pytest.raises(vlog2cdl.VlogError, match=expect):
        vlog2cdl.convert(src)


def test_convert_cli_writes_nothing_on_error(tmp_path):
    src = write(tmp_path, GOOD.replace("afcml_buf_4 u1", "afcml_nope u1"))
    out = tmp_path / "o.cdl"
    r = subprocess.run([sys.executable, "-m", "afcml.vlog2cdl", "--verilog", src, "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "blk.v:8: unknown cell afcml_nope" in r.stderr
    assert not out.exists() and not Path(str(out) + ".tmp").exists()


# ---- routing abstract, parameters, stub Liberty -------------------------------------------------
def test_abstract_windows_long_signal_pins_and_blocks_low_metal():
    lef = (ROOT / "cells" / "afcml_fa_4" / "afcml_fa_4.lef").read_text()
    out = block.abstract(lef, 2.88)
    pin_a = re.search(r"PIN A\n.*?RECT (\S+) \S+ (\S+) \S+ ;", out, re.S)
    assert abs(float(pin_a.group(2)) - float(pin_a.group(1)) - 2.88) < 1e-6
    orig = re.search(r"PIN A\n.*?RECT (\S+) (\S+) (\S+) (\S+) ;", lef, re.S).groups()
    # the cut-off ends of pin A are OBS on Metal3, on the pin's own y
    assert f"RECT {orig[0]} {orig[1]} {pin_a.group(1)} {orig[3]} ;" in out.split("  OBS")[1]
    # the bias pins on the block's special nets (USE POWER in the LEF) keep their full-width tracks
    assert re.search(r"PIN VBN\n.*?RECT 0\.000 0\.530 352\.320 0\.730", out, re.S)
    obs = out.split("  OBS")[1]
    assert "LAYER Metal1 ;\n      RECT 0.000 0.000 352.320 11.340 ;\n    LAYER Metal2" in obs
    assert obs.count("RECT") < lef.split("  OBS")[1].count("RECT")


def pin_rect(lef, pin):
    return [float(v) for v in re.search(rf"PIN {pin}\n.*?RECT (\S+) (\S+) (\S+) (\S+) ;", lef, re.S).groups()]


def test_abstract_windows_routed_bias_pins_only():
    """The bias cell's VBP / VBN (USE SIGNAL: routed to the sleep driver) get a window; its VREF
    and the driver's VBP / VBN (USE POWER: the block's tracks) keep their full length."""
    for cell, windowed, full in (("afcml_bias", ("VBP", "VBN"), ("VREF",)),
                                 ("afcml_sleep_4", ("VBP_I", "VBN_I"), ("VBP", "VBN"))):
        lef = (ROOT / "cells" / cell / f"{cell}.lef").read_text()
        out = block.abstract(lef, 2.88)
        for pin in windowed:
            x0, _, x1, _ = pin_rect(out, pin)
            assert abs(x1 - x0 - 2.88) < 1e-6, (cell, pin, x0, x1)
        for pin in full:
            assert pin_rect(out, pin) == pin_rect(lef, pin), (cell, pin)


def test_params_from_template_and_rules(tmp_path):
    rules = tmp_path / "r.json"
    rules.write_text(json.dumps({"rules": {"Mn_a": 0.2}}))
    text = block.params(str(rules))
    assert "set afcml(row_h) 11.34" in text and "set afcml(track_w) 0.2" in text
    assert "set afcml(track,VBN) 0.63" in text and "set afcml(track,VBP) 8.19" in text


def test_stublib_has_pins_and_clock():
    text = block.stublib(["afcml_div2_1", "afcml_sleep_4"])
    div = text.split("cell (afcml_div2_1)")[1].split("cell (")[0]
    assert "pin (CK)" in div and "clock : true;" in div and "pin (VDD)" not in div
    assert "pin (VBP_I)" in text and text.count("{") == text.count("}")


# ---- report parsers and the gate ------------------------------------------------------------------
def good_report():
    return {"problems": [], "drc_count": 0, "lvs": {"match": True}, "route_violations": 0,
            "power_grid": {n: True for n in RULES["power_grid_nets"]},
            "masters": {c: 1 for c in RULES["cells_required"]},
            "sta": {"libraries": 2, "instances": 26, "unlinked": 0, "worst_slack_ns": 0.1}}


def test_gate_passes_a_good_report():
    assert block.gate(good_report(), RULES) == []


@pytest.mark.parametrize("damage, expect", [
    (lambda r: r.update(drc_count=3), "kit DRC count 3"),
    (lambda r: r.update(drc_count=None), "kit DRC count None"),
    (lambda r: r.update(lvs={"match": False, "status": "fail"}), "kit LVS does not match"),
    (lambda r: r.update(route_violations=None), "route violations None"),
    (lambda r: r.update(route_violations=2), "route violations 2"),
    (lambda r: r["power_grid"].update(VBP=False), "check_power_grid VBP: FAIL"),
    (lambda r: r["power_grid"].pop("VREF"), "check_power_grid VREF: not run"),
    (lambda r: r["masters"].pop("afcml_fa_4"), "cells not in the block: afcml_fa_4"),
    (lambda r: r["masters"].update(sg13g2_buf_16=1), "cells the flow added: sg13g2_buf_16"),
    (lambda r: r["sta"].update(worst_slack_ns=-0.02), "OpenSTA"),
    (lambda r: r["sta"].update(unlinked=1), "OpenSTA"),
    (lambda r: r.update(sta=None), "OpenSTA: no result"),
])
def test_gate_fails_a_damaged_report(damage, expect):
    rep = good_report()
    damage(rep)
    assert any(expect in b for b in block.gate(rep, RULES))


def test_rules_pin_every_row_cell_of_the_library():
    row = {f"afcml_{g}_{d}" for g in "buf or2 or3 and2 and3 xor2 mux2 fa latch dff div2".split()
           for d in (1, 4)}
    assert row <= set(RULES["cells_required"]) and "afcml_bias" in RULES["cells_required"]
    assert RULES["drc_count_max"] == 0 and RULES["route_violations_max"] == 0


def test_log_parsers():
    log = "[INFO DRT-0199]   Number of violations = 4.\n...\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert block.route_violations(log) == 0 and block.route_violations("nothing") is None
    grid = "afcml check_power_grid VDD: ok 1\nafcml check_power_grid VBN: FAIL PSM-0069\n"
    assert block.power_grid(grid) == {"VDD": True, "VBN": False}
    sta = "afcml sta: libraries 2 instances 26 unlinked 0 worst_slack -0.0178\n"
    assert block.sta_result(sta) == {"libraries": 2, "instances": 26, "unlinked": 0,
                                     "worst_slack_ns": -0.0178}
    assert block.sta_result("Error: cannot read") is None


# ---- slow: mutations of the routed block ----------------------------------------------------------
def kit_env():
    import os
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    env["KLAYOUT_PATH"] = f"{env['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    return env


needs_block = need_files(RUN / "6_final.gds")


def metal4_wire(def_text):
    """(net, x1, y1, x2, y2) of the first routed Metal4 segment of a signal net in the DEF."""
    nets = def_text.split("\nNETS ")[1]
    for m in re.finditer(r"- (\w+) .*?;\n", nets, re.S):
        s = re.search(r"Metal4 \( (\d+) (\d+) \) \( (\d+|\*) (\d+|\*) \)", m.group(0))
        if s:
            x1, y1 = int(s.group(1)), int(s.group(2))
            x2 = x1 if s.group(3) == "*" else int(s.group(3))
            y2 = y1 if s.group(4) == "*" else int(s.group(4))
            if abs(y2 - y1) + abs(x2 - x1) > 4000:
                return m.group(1), x1 / 1000, y1 / 1000, x2 / 1000, y2 / 1000
    raise AssertionError("no Metal4 wire in the DEF")


@pytest.mark.slow
@needs_block
def test_lvs_catches_an_open_route(tmp_path):
    net, x1, y1, x2, y2 = metal4_wire((RUN / "6_final.def").read_text())
    bad = tmp_path / "open.gds"
    box = [min(x1, x2) - 0.3, min(y1, y2) - 0.3, max(x1, x2) + 0.3, max(y1, y2) + 0.3]
    r = subprocess.run(["/opt/eda/bin/python", str(ROOT / "tests" / "cases" / "gds_edit.py"),
                        str(RUN / "6_final.gds"), str(bad), "afcml_block", "remove", "50", "0",
                        *map(str, box)], capture_output=True, text=True, env=kit_env())
    assert r.returncode == 0 and int(r.stdout.split()[-1]) >= 1, r.stderr
    r, rep = run_block_lvs(bad, tmp_path)
    assert r.returncode == 1 and rep["match"] is False, f"{net} opened at {box}: {r.stderr}"


@pytest.mark.slow
@needs_block
def test_power_grid_check_catches_a_severed_bias_stripe(tmp_path):
    script = tmp_path / "cut.tcl"
    script.write_text(f"""read_db {RUN / '5_route.odb'}
set w [lsearch -inline -all [[lindex [[[ord::get_db_block] findNet VBP] getSWires] 0] getWires] *]
foreach s $w {{ if {{![$s isVia] && [[$s getTechLayer] getName] eq "Metal3"}} {{ odb::dbSBox_destroy $s; break }} }}
source {ROOT / 'flow' / 'check_grid.tcl'}
""")
    env = dict(kit_env(), REPORTS_DIR=str(tmp_path))
    r = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True,
                       text=True, env=env)
    grid = block.power_grid(r.stdout)
    assert grid["VBP"] is False and grid["VBN"] is True and grid["VDD"] is True, r.stdout[-2000:]


SWAP_LABELS = """
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.cell("afcml_block"); swap = {"A0": "B0", "B0": "A0"}
n = 0
for li in ly.layer_indexes():
    for s in top.shapes(li).each(db.Shapes.STexts):
        if s.text_string in swap:
            s.text_string = swap[s.text_string]; n += 1
ly.write(sys.argv[2]); print(n)
"""


def run_block_lvs(gds, tmp_path):
    cdl = ROOT / "build" / "block" / "afcml_block.cdl"
    r = subprocess.run([sys.executable, "-m", "afcml.lvs", "--gds", str(gds), "--cdl", str(cdl),
                        "--top", "afcml_block", "--run-dir", str(tmp_path / "lvs"),
                        "--report", str(tmp_path / "lvs.json"), "--run-mode", "flat",
                        "--implicit-nets", "VNW", "--port-labels"],
                       cwd=ROOT, capture_output=True, text=True, env=kit_env())
    return r, json.loads((tmp_path / "lvs.json").read_text())


@pytest.mark.slow
@needs_block
def test_lvs_port_labels_catch_swapped_pins(tmp_path):
    """Swapping the block pins A0 and B0 keeps the topology (both feed a latch) but not the
    ports: the port-label check must fail where the kit's by-name check is off."""
    bad = tmp_path / "swapped.gds"
    r = subprocess.run(["/opt/eda/bin/python", "-c", SWAP_LABELS, str(RUN / "6_final.gds"), str(bad)],
                       capture_output=True, text=True, env=kit_env())
    assert r.returncode == 0 and int(r.stdout.split()[-1]) >= 2, r.stderr
    r, rep = run_block_lvs(bad, tmp_path)
    assert rep["match"] is False and rep["checks"]["port_labels"] is False, r.stderr
    assert {p["port"] for p in rep["ports"] if not p["ok"]} >= {"A0", "B0"}
