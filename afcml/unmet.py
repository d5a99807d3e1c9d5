"""The unmet list: every row of the specification table (tech/spec.yaml) that the flow's records do
not show met.

    python -m afcml.unmet [--table tech/spec.yaml] [--build build] [--cells "..."]
                          [--junit build/reports/pytest.xml] [--out build/reports/unmet.json] [--strict]

Each row of the table names a check (CHECKS below) with its arguments. A check reads what the flow
wrote (build/reports/..., build/power/power.json, build/sleep/..., build/datasheet/figures.json,
the pytest report, the committed tree) and gives the row's problems, each with its figure and its
limit where it has one; no problem means met. A record that is missing, failed or incomplete is a
problem; a row with check `none` is unmet by definition (its `why` says what is known).

Prints the unmet rows, headed with their count, and writes every row's verdict to --out. Exit
status: 0 whatever the list holds (CI may pass with rows in it), 1 with --strict while it holds a
row (`make release`), 2 on a bad table: malformed YAML, an unknown check or argument, a missing or
duplicate id, a named test that does not exist; the message names the file and line.
"""
from __future__ import annotations

import argparse
import fnmatch
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from afcml.fileio import write_atomic

REPO = Path(__file__).resolve().parent.parent
TABLE = REPO / "tech" / "spec.yaml"
MAX_SHOWN = 6          # problems printed per row (the JSON holds all)


class TableError(Exception):
    """A bad table: the message starts with file:line."""


class Unmet(Exception):
    """Raised inside a check when a record it needs is missing or failed: the row's one problem."""


# ----------------------------------------------------------------------------- the table

class _LineLoader(yaml.SafeLoader):
    pass


def _mapping_with_line(loader, node, deep=False):
    m = yaml.SafeLoader.construct_mapping(loader, node, deep=deep)
    m["__line__"] = node.start_mark.line + 1
    return m


_LineLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping_with_line)


def load_table(path: Path) -> list[dict]:
    """The rows of the table, each with its line; every row validated against CHECKS."""
    try:
        doc = yaml.load(path.read_text(), Loader=_LineLoader)
    except OSError as e:
        raise TableError(f"{path}: cannot read ({e.strerror})") from None
    except yaml.YAMLError as e:
        # where the broken construct starts (an unclosed bracket is found at the file's end)
        ctx, prob = getattr(e, "context_mark", None), getattr(e, "problem_mark", None)
        mark = ctx or prob
        raise TableError(f"{path}:{mark.line + 1 if mark else '?'}: malformed YAML: "
                         + " ".join(x for x in (getattr(e, "context", None), getattr(e, "problem", None)) if x)
                         + (f" (line {prob.line + 1})" if ctx and prob else "")) from None
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list):
        raise TableError(f"{path}:1: the table must be a mapping with a list `rows`")
    seen: dict[str, int] = {}
    for row in doc["rows"]:
        if not isinstance(row, dict):
            raise TableError(f"{path}: a row that is not a mapping: {row!r}")
        where = f"{path}:{row['__line__']}"
        for k in ("id", "asks", "check"):
            if not isinstance(row.get(k), str) or not row[k].strip():
                raise TableError(f"{where}: the row has no `{k}`")
        if row["id"] in seen:
            raise TableError(f"{where}: id {row['id']} already used at line {seen[row['id']]}")
        seen[row["id"]] = row["__line__"]
        if row["check"] not in CHECKS:
            raise TableError(f"{where}: unknown check `{row['check']}` (known: {', '.join(sorted(CHECKS))})")
        spec = CHECKS[row["check"]]
        args = {k for k in row if k not in ("id", "src", "asks", "check", "why", "__line__")}
        missing, unknown = spec.required - args, args - spec.required
        if missing:
            raise TableError(f"{where}: check `{row['check']}` needs {', '.join(sorted(missing))}")
        if unknown:
            raise TableError(f"{where}: check `{row['check']}` takes no {', '.join(sorted(unknown))}")
        if row["check"] == "none" and not isinstance(row.get("why"), str):
            raise TableError(f"{where}: a row without a check states `why`")
        if spec.validate:
            spec.validate(row, where)
    return doc["rows"]


# ----------------------------------------------------------------------------- context

@dataclass
class Ctx:
    repo: Path
    build: Path
    cells: list[str]
    corners: list[str]
    junit: Path
    shared: Path
    now: float = field(default_factory=time.time)

    def rel(self, p: Path) -> str:
        try:
            return str(Path(p).resolve().relative_to(self.repo))
        except ValueError:
            return str(p)

    def record(self, rel: str, what: str) -> dict:
        """A JSON record under build/: missing, unreadable or an error record is Unmet."""
        p = self.build / rel
        try:
            d = json.loads(p.read_text())
        except FileNotFoundError:
            raise Unmet(f"{self.rel(p)}: missing (written by {what})") from None
        except (OSError, ValueError) as e:
            raise Unmet(f"{self.rel(p)}: unreadable ({e})") from None
        if isinstance(d, dict) and d.get("error"):
            raise Unmet(f"{self.rel(p)}: the run failed ({what}): {d['error']}")
        return d

    def kind(self, cell: str) -> str | None:
        p = self.repo / "cells" / cell / "cell.yaml"
        return (yaml.safe_load(p.read_text()) or {}).get("kind") if p.exists() else None

    def sim_cells(self) -> list[str]:
        return [c for c in self.cells if self.kind(c) in ("logic", "sequential", "bias")]


def readable(ctx, bad: list, items):
    """(key, record) for each (key, rel, made by) whose record reads; the others' problems go to bad."""
    for key, rel, what in items:
        try:
            yield key, ctx.record(rel, what)
        except Unmet as e:
            bad.append(str(e))


def sim_records(ctx, bad: list):
    return readable(ctx, bad, [((c, k), f"sim/{c}_{k}.json", "make sim") for c in ctx.sim_cells() for k in ctx.corners])


def cell_records(ctx, bad: list):
    return readable(ctx, bad, [(c, f"reports/{c}.json", "make records") for c in ctx.cells])


def pct(x: float) -> str:
    return f"{x * 100:+.1f} %"


def listed(x) -> list:
    return x if isinstance(x, list) else [x]


# ----------------------------------------------------------------------------- checks
# Each takes (ctx, row) and returns (problems, note): no problems means met; the note is the
# figure shown for a met row in the JSON.

def check_none(ctx, row):
    return [f"no check yet: {row['why']}"], ""


def _gate_problems(rec: dict, gates=None) -> list[str]:
    out = []
    for g, v in rec.get("gates", {}).items():
        if (gates is None or g in gates) and v.get("verdict") != "pass":
            extra = v.get("errors") or v.get("by_rule") or v.get("failures") or ""
            out.append(f"{g} {v.get('verdict')}" + (f" ({str(extra)[:120]})" if extra else ""))
    return out


def check_cell(ctx, row):
    cell = row["cell"]
    if not (ctx.repo / "cells" / cell / "cell.yaml").exists():
        return [f"{cell}: not built (no cells/{cell}/)"], ""
    if cell not in ctx.cells:
        return [f"{cell}: not in the flow's cell list (Makefile CELLS)"], ""
    bad = []
    got = dict(readable(ctx, bad, [("rec", f"reports/{cell}.json", "make records"),
                                   ("array", "reports/array.json", "make array"),
                                   ("block", "reports/block.json", "make block")]))
    if "rec" in got:
        bad += [f"{cell}: gate {p}" for p in _gate_problems(got["rec"])]
        if got["rec"].get("pass") is not True and not bad:
            bad.append(f"{cell}: record does not pass")
    if "array" in got:
        bad += check_array(ctx, row, got["array"])[0]
    if "block" in got:
        if cell not in (got["block"].get("masters") or {}):
            bad.append(f"{cell}: not in the routed block (flow/afcml_block.v)")
        if got["block"].get("pass") is not True:
            bad.append("routed block: " + "; ".join(got["block"].get("gate") or ["does not pass"]))
    return bad, "every gate, abutment array, routed block"


def check_gate(ctx, row):
    gates = listed(row["gate"])
    bad, seen = [], {g: 0 for g in gates}
    for cell, rec in cell_records(ctx, bad):
        for g in gates:
            if g in rec.get("gates", {}):
                seen[g] += 1
        bad += [f"{cell}: {p}" for p in _gate_problems(rec, gates)]
    bad += [f"gate {g}: no cell has it" for g, n in seen.items() if n == 0]
    return bad, ", ".join(f"{g}: {n} cells pass" for g, n in seen.items())


def check_array(ctx, row, arr=None):
    arr = arr or ctx.record("reports/array.json", "make array")
    if arr.get("errors_total") == 0 and arr.get("status") == "pass":
        return [], "kit DRC 0"
    return [f"abutment array: kit DRC {arr.get('errors_total')} errors {arr.get('by_rule', {})}"], ""


def check_verilog(ctx, row):
    v = ctx.record("reports/verilog.json", "make verilog")
    if v.get("pass") is True:
        return [], "iverilog = ngspice truth tables, every corner"
    return [f"Verilog models against ngspice: {str(v.get('failures') or v.get('problems') or 'fail')[:200]}"], ""


def check_liberty(ctx, row):
    bad, worst = [], []
    for k, r in readable(ctx, bad, [(k, f"reports/liberty_{k}.json", "make liberty") for k in ctx.corners]):
        if r.get("pass") is not True:
            bad += [f"{k}: {p}" for p in (r.get("problems") or ["fail"])]
        if r.get("worst_error") is not None:
            worst.append(f"{k} worst {pct(r['worst_error'])}")
    return bad, ", ".join(worst)


def check_views_equal(ctx, row):
    bad = []
    for cell, rec in cell_records(ctx, bad):
        if rec.get("gates", {}).get("lef", {}).get("verdict") != "pass":
            bad.append(f"{cell}: committed LEF differs from the layout (make lef)")
    for k in ctx.corners:
        written, committed = ctx.build / "views" / f"afcml_{k}.lib", ctx.repo / "views" / f"afcml_{k}.lib"
        if not written.exists():
            bad.append(f"{ctx.rel(written)}: missing (written by make liberty)")
        else:
            from afcml.liberty import same_file      # the flow's own byte comparison
            bad += same_file(committed, written)
    return bad, f"{len(ctx.cells)} LEF, {len(ctx.corners)} Liberty files equal"


def check_liberty_offgrid(ctx, row):
    bad, n = [], 0
    for k in ctx.corners[:1]:
        r = ctx.record(f"reports/liberty_offgrid_{k}.json", "make liberty")
        entries = r.get("arcs", []) + r.get("setup", [])
        if not entries:
            bad.append(f"{k}: no arc re-simulated")
        for a in entries:
            n += 1
            lib = abs(a["lib_ns"]) or float("inf")
            if abs(a["sim_ns"] - a["lib_ns"]) > a["tol_ns"]:
                bad.append(f"{a['cell']} {a['arc']} {a['edge']} at {r['slew_ps']:g} ps / {r['load_fF']:g} fF, {k}: "
                           f"simulated {a['sim_ns'] * 1e3:.1f} ps, table {a['lib_ns'] * 1e3:.1f} ps "
                           f"({pct(a['error'])}, limit {a['tol_ns'] / lib * 100:.0f} %)")
        bad += [f"{k}: {p}" for p in r.get("problems", []) if "re-simulated" not in p]
    return bad, f"{n} entries within their limit"


def check_libuse(ctx, row):
    """The Liberty as a block flow reads it (afcml.libuse): lint and OpenSTA at every corner, and
    yosys's mapping of the flip-flops (abc may stop on the logic: row uc4.synth_logic)."""
    bad, figs = [], []
    items = [(("lint", k), f"reports/libuse_lint_{k}.json", "make libuse") for k in ctx.corners]
    items += [(("sta", k), f"reports/libuse_sta_{k}.json", "make libuse") for k in ctx.corners]
    items += [(("synth", ""), "reports/libuse_synth.json", "make libuse")]
    for (what, k), r in readable(ctx, bad, items):
        if r.get("pass") is not True:
            bad += [f"{what} {k}".strip() + f": {p}" for p in (r.get("problems") or ["fail"])]
        if what == "sta" and r.get("sta_W"):
            figs.append(f"OpenSTA {k} {r['sta_W']['total'] * 1e3:.4g} mW = static {r['static_W'] * 1e3:.4g} mW "
                        f"{r['power_error']:+.2%}")
        if what == "synth":
            figs.append(f"dfflibmap {r.get('flops')}")
    return bad, "; ".join(figs)


def check_synth_logic(ctx, row):
    """yosys maps every design of tests/cases/synth onto the library's one-output and tie cells
    only (no dont_use cell) and each mapped netlist is proven equivalent to its RTL."""
    r = ctx.record("reports/libuse_synth.json", "make libuse")
    designs = list((r.get("designs") or {}).values())      # {top: that design's record}
    bad = [] if designs else ["no design was mapped (reports/libuse_synth.json has no designs)"]
    for d in designs:
        bad += [f"{d.get('top')}: {p}" for p in d.get("problems") or []]
        if d.get("pass") is not True and not d.get("problems"):
            bad.append(f"{d.get('top')}: does not pass")
    figs = [f"{d.get('top')}: {sum((d.get('cells') or {}).values())} cells, {d.get('area')} um2, "
            f"{(d.get('equivalence') or {}).get('verdict')}" for d in designs]
    return bad, "; ".join(figs)


def _power(ctx) -> dict:
    return ctx.record("power/power.json", "make power")


def check_power(ctx, row):
    res = _power(ctx)
    tol = float(res["tol"])
    ident = row["identity"]
    bad, n = [], 0
    if ident == "p_active":
        if not res.get("cells"):
            return ["power.json: no cells"], ""
        for cell, r in res["cells"].items():
            for k, x in r["corners"].items():
                n += 1
                d = x["ratio_stated"] - 1
                if abs(d) > tol:
                    bad.append(f"P_active {cell}, {k}: {x['p_active_uW']:.1f} uW vs VDD x I_S stated "
                               f"{r['i_s_stated_uA']:g} uA: {pct(d)} > {tol * 100:g} %")
        return bad, f"{n} cells x corners within {tol * 100:g} %"
    meas, model, name = {"e_on": ("e_on_pJ", "eq9_sc_pJ", "E_ON"), "e_off": ("e_off_pJ", "eq10_sc_pJ", "E_OFF"),
                         "p_av": ("p_av_meas_mW", "eq11_paper_mW", "P_AV")}[ident]
    pw = yaml.safe_load((ctx.repo / "tech" / "power.yaml").read_text())
    want = {f"{b['n']} x {b['cell']} / {b['driver']}" for b in pw["gating"]["blocks"]}
    got = res.get("gating") or {}
    bad += [f"{name} {key}: not in power.json" for key in sorted(want - set(got))]
    for key, corners in got.items():
        for k in ctx.corners:
            x = corners.get(k)
            if x is None:
                bad.append(f"{name} {key}, {k}: not measured")
                continue
            n += 1
            d = x[meas] / x[model] - 1 if x[model] else float("inf")
            if abs(d) > tol:
                bad.append(f"{name} {key}, {k}: {pct(d)} > {tol * 100:g} % ({x[meas]:.4g} vs {x[model]:.4g})")
    return bad, f"{n} blocks x corners within {tol * 100:g} %"


def check_power_plots(ctx, row):
    res = _power(ctx)
    bad = [] if res.get("paper") else ["power.json: the paper's figures are not in it"]
    t0 = (ctx.build / "power" / "power.json").stat().st_mtime
    for name in ("power.md", "power_cells.png", "power_gating.png", "power_crossover.png"):
        p = ctx.repo / "reports" / name
        if not p.exists():
            bad.append(f"reports/{name}: missing")
        elif p.stat().st_mtime < t0:             # afcml.power writes them after power.json
            bad.append(f"reports/{name}: not written by the power run that wrote power.json")
    return bad, "plotted beside ours"


DS_KINDS = {"swing": ("logic", "sequential"), "current": ("logic", "sequential", "bias"),
            "delay": ("logic", "sequential"), "sleep": ("logic", "sequential", "sleep"),
            "toggle": ("logic", "sequential")}
DS_KEY = {"swing": "swing", "current": "i_uA", "delay": "worst_ps", "sleep": "sleep_nA", "toggle": "fmax_GHz"}


def check_datasheet(ctx, row):
    fig = ctx.record("datasheet/figures.json", "make datasheet")
    col = row["column"]
    bad = []
    if col == "kit":
        eq = yaml.safe_load((ctx.repo / "tech" / "kit_equiv.yaml").read_text())["equiv"]
        for fam in eq:
            cells = [c for c in ctx.cells if c.rpartition("_")[0] == fam]
            if not cells:
                bad.append(f"{fam}: no cell of this family in the library")
            for c in cells:
                if not fig.get("cells", {}).get(c, {}).get("kit_compare"):
                    bad.append(f"{c}: no comparison with the kit in the datasheet")
        return bad, f"{len(eq)} families beside the kit"
    n = 0
    for c in ctx.cells:
        if ctx.kind(c) not in DS_KINDS[col]:
            continue
        f = fig.get("cells", {}).get(c)
        if f is None:
            bad.append(f"{c}: not in the datasheet")
            continue
        missing = [k for k in ctx.corners if f.get("corners", {}).get(k, {}).get(DS_KEY[col]) is None]
        if missing:
            bad.append(f"{c}: no {col} at {', '.join(missing)}")
        else:
            n += 1
    return bad, f"{n} cells"


def check_block(ctx, row):
    blk = ctx.record("reports/block.json", "make block")
    bad = [f"routed block: {g}" for g in blk.get("gate") or []]
    if blk.get("pass") is not True and not bad:
        bad.append("routed block: does not pass")
    masters = blk.get("masters") or {}
    gone = [c for c in ctx.cells if c not in masters]
    if gone:
        bad.append(f"library cells not in the routed block: {' '.join(gone)}")
    return bad, (f"{blk.get('cells')} instances of {len(masters)} cells, route violations "
                 f"{blk.get('route_violations')}, kit DRC {blk.get('drc_count')}, LVS match")


def check_placeable(ctx, row):
    """Tapless cells a placer may put anywhere: in the routed block the flow, not the netlist,
    gives each tapless instance its taps (block.json `taps`), every one of them lies within the
    latch-up reach of both kinds of tie, and each of the row's cells is such an instance."""
    blk = ctx.record("reports/block.json", "make block")
    taps = blk.get("taps") or {}
    bad = [f"routed block: {g}" for g in blk.get("gate") or []]
    bad += [f"tap insertion: {p}" for p in taps.get("problems") or []]
    if not taps.get("count"):
        bad.append("routed block: the flow inserted no tap cell")
    reach = taps.get("reach_um") or {}
    tapless = taps.get("tapless") or {}
    for inst, t in sorted(tapless.items()):
        for rule, far in (t.get("farthest_um") or {}).items():
            if rule not in reach or far is None or far > reach[rule]:
                bad.append(f"{inst} ({t.get('master')}): a site {far} um from its nearest tie, {rule} reach "
                           f"{reach.get(rule)} um")
    placed = {t.get("master") for t in tapless.values()}
    bad += [f"{c}: no instance placed with the flow's taps in the routed block" for c in listed(row["cells"])
            if c not in placed]
    return bad, (f"{taps.get('count')} {taps.get('cell')} inserted for {len(tapless)} tapless instances, "
                 f"farthest site {max((f for t in tapless.values() for f in (t.get('farthest_um') or {}).values()), default=None)} um "
                 f"(reach {min(reach.values(), default=None)} um)")


def _junit(ctx) -> dict[str, list[str]]:
    """Test function name (file::function) -> the outcomes of its cases, from pytest's report."""
    try:
        root = ET.parse(ctx.junit).getroot()
    except FileNotFoundError:
        raise Unmet(f"{ctx.rel(ctx.junit)}: missing (written by make test)") from None
    except ET.ParseError as e:
        raise Unmet(f"{ctx.rel(ctx.junit)}: unreadable ({e})") from None
    out: dict[str, list[str]] = {}
    for tc in root.iter("testcase"):
        path = tc.get("classname", "").replace(".", "/") + ".py"
        name = tc.get("name", "").split("[")[0]
        res = "passed"
        for child in tc:
            if child.tag in ("failure", "error"):
                res = "failed"
            elif child.tag == "skipped":
                res = "xfailed" if "xfail" in (child.get("type") or "") else "skipped"
        out.setdefault(f"{path}::{name}", []).append(res)
    return out


def check_pytest(ctx, row):
    res = _junit(ctx)
    bad = []
    for t in row["tests"]:
        got = res.get(t)
        if not got:
            bad.append(f"{t}: not in the test report")
        elif any(r != "passed" for r in got):
            bad.append(f"{t}: " + ", ".join(sorted({r for r in got if r != 'passed'})))
    return bad, f"{len(row['tests'])} tests passed"


def _validate_tests(row, where):
    if not isinstance(row["tests"], list) or not row["tests"]:
        raise TableError(f"{where}: `tests` is a list of file::function")
    for t in row["tests"]:
        path, _, fn = str(t).partition("::")
        p = REPO / path
        if not fn or not p.exists() or not re.search(rf"^def {re.escape(fn)}\(", p.read_text(), re.M):
            raise TableError(f"{where}: no test {t}")


def check_pytest_clean(ctx, row):
    res = _junit(ctx)
    outcomes = [r for v in res.values() for r in v]
    bad = [f"{outcomes.count(k)} {k}" for k in ("skipped", "xfailed") if outcomes.count(k)]
    if not outcomes:
        bad.append("no test in the report")
    return bad, f"{len(outcomes)} test cases, none skipped or xfailed"


def _ci_run(ctx) -> dict:
    return ctx.record("reports/ci_run.json", "bash .ci/run")


def check_ci_fresh(ctx, row):
    start = float(_ci_run(ctx)["start"])
    bad = []
    for c in ctx.cells:
        p = ctx.build / "gds" / f"{c}.gds"
        if not p.exists():
            bad.append(f"{c}: no layout in this build")
        elif p.stat().st_mtime < start:
            bad.append(f"{c}: layout older than the CI run")
    return bad, f"{len(ctx.cells)} cells drawn in this run"


def check_ci_minutes(ctx, row):
    ci = _ci_run(ctx)
    mins = (ctx.now - float(ci["start"])) / 60
    msg = f"{mins:.0f} min on {ci.get('nproc', '?')} cores up to this list"
    return ([f"CI: {msg} > {row['limit_min']} min"] if mins > float(row["limit_min"]) else []), msg


def check_headroom(ctx, row):
    sup = yaml.safe_load((ctx.repo / "tech" / "supply.yaml").read_text())
    lim = sup["checks"]
    bad, n = [], 0
    for (c, k), r in sim_records(ctx, bad):
        if r.get("vce_min_dc") is None or r["vce_min_dc"] < lim["vce_min_dc"]:
            bad.append(f"{c} {k}: smallest conducting Vce {r.get('vce_min_dc')} < {lim['vce_min_dc']} V")
        if ctx.kind(c) == "bias":
            n += 1
            continue
        h = r.get("headroom")
        if not h:
            bad.append(f"{c} {k}: no headroom per series level in the record")
            continue
        n += 1
        if h["tail_node_min"] < lim["tail_node_min"]:
            bad.append(f"{c} {k}: tail node {h['tail_node_min']:.3f} V < {lim['tail_node_min']} V")
    return bad, f"{n} cells x corners within the budget of tech/supply.yaml"


def kit_vce_max() -> float:
    """npn13G2's vce_max from the kit's model card (sg13g2_hbt_mod.lib)."""
    p = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models",
             "sg13g2_hbt_mod.lib")
    text = p.read_text(encoding="latin-1")        # the kit's file has a latin-1 micro sign
    m = re.search(r"^\.subckt npn13G2 .*?^\+\s*vce_max\s*=\s*([0-9.eE+-]+)", text, re.M | re.S)
    if not m:
        raise Unmet(f"{p}: no vce_max in npn13G2's model card")
    return float(m.group(1))


def check_vce(ctx, row):
    lim = kit_vce_max()
    bad, worst = [], 0.0
    for (c, k), r in sim_records(ctx, bad):
        v = r.get("vce_max")
        if v is None:
            bad.append(f"{c} {k}: no vce_max in the record")
            continue
        worst = max(worst, v)
        if v > lim:
            bad.append(f"{c} {k}: Vce {v:.3f} V > {lim:g} V")
    benches = [("wake", "sleep/wake.json", "make sleep"), ("leak", "sleep/leak.json", "make sleep"),
               ("leak behind afcml_sleep_4", "sleep/leak_afcml_sleep_4.json", "make sleep")]
    for what, r in readable(ctx, bad, benches):
        for k, modes in (r.get("corners") or {}).items():
            for mode, x in (modes.items() if isinstance(modes, dict) else []):
                soa = x.get("soa") if isinstance(x, dict) else None
                if soa and soa.get("warnings"):
                    bad.append(f"{what} {mode}, {k}: {soa['warnings']} ngspice SOA warnings, Vce up to "
                               f"{soa.get('vce_max_warned', float('nan')):.3f} V > {lim:g} V")
        for circ, lines in (r.get("soa_warnings") or {}).items():
            if lines and what != "wake":
                bad.append(f"{what} {circ}: ngspice SOA warnings ({lines[0][:80]})")
    # the other benches on our HBTs: each must record ngspice's SOA warnings (none) to show it
    for what, glob in (("Liberty characterisation (afcml.liberty char)", "lib/*_*.json"),
                       ("gating schedule (afcml.gating)", "power/gating_*.json")):
        runs = sorted(ctx.build.glob(glob))
        silent = [p for p in runs if "soa_warnings" not in json.loads(p.read_text())]
        warned = [p for p in runs if json.loads(p.read_text()).get("soa_warnings")]
        if silent:
            bad.append(f"{what}: {len(silent)} of {len(runs)} runs record no Vce (the bench does not read "
                       f"ngspice's SOA warnings)")
        bad += [f"{what} {ctx.rel(p)}: ngspice SOA warnings" for p in warned]
    return bad, f"worst cell Vce {worst:.3f} V <= {lim:g} V (kit npn13G2 vce_max)"


def check_sleep_leak(ctx, row):
    bad = []
    rels = ("sleep/leak.json", "sleep/leak_afcml_sleep_4.json")
    for rel, r in readable(ctx, bad, [(rel, rel, "make sleep") for rel in rels]):
        if r.get("pass") is not True:
            bad += [f"{rel}: {f}" for f in r.get("failures") or ["fails"]]
        missing = [k for k in ctx.corners if k not in (r.get("corners") or {})]
        bad += [f"{rel}: no {k} run" for k in missing]
    return bad, "every cell asleep within its bound"


def check_wake(ctx, row):
    r = ctx.record("sleep/wake.json", "make sleep")
    bad = [] if r.get("pass") is True else [f"wake: {f}" for f in r.get("failures") or ["fails"]]
    for k in ctx.corners:
        st = (r.get("corners") or {}).get(k, {}).get("staged")
        if not st:
            bad.append(f"wake {k}: no staged run")
        elif not (st.get("awake") and st.get("asleep_at_end")):
            bad.append(f"wake {k}: staged block awake {st.get('awake')}, asleep at end {st.get('asleep_at_end')}")
    return bad, f"{r.get('n')} x {r.get('block', 'block')} staged, every corner"


def _grep(ctx, row) -> tuple[list[Path], list[str]]:
    """The files of row['file'] (a glob or a list of globs) and their lines matching row['pattern']."""
    files = sorted({f for g in listed(row["file"]) for f in ctx.repo.glob(g)})
    rx = re.compile(row["pattern"])
    hits = [f"{ctx.rel(f)}:{n}: {line.strip()[:100]}" for f in files
            for n, line in enumerate(f.read_text(errors="replace").splitlines(), 1) if rx.search(line)]
    return files, hits


def check_file_has(ctx, row):
    files, hits = _grep(ctx, row)
    if not files:
        return [f"{row['file']}: no such file"], ""
    return ([] if hits else [f"{row['file']}: no line matches /{row['pattern']}/"]), (hits[:1] or [""])[0]


def check_file_lacks(ctx, row):
    files, hits = _grep(ctx, row)
    if not files:
        return [f"{row['file']}: no such file"], ""
    return hits, f"{len(files)} files, no line matches /{row['pattern']}/"


def _validate_pattern(row, where):
    try:
        re.compile(row["pattern"])
    except re.error as e:
        raise TableError(f"{where}: pattern {row['pattern']!r}: {e}") from None


def _git(ctx, *args) -> subprocess.CompletedProcess:
    return subprocess.run(["git", "-C", str(ctx.repo), *args], capture_output=True, text=True)


def check_gitignore(ctx, row):
    bad = []
    for pat in row["patterns"]:
        sample = "x/y" + pat.lstrip("*")
        p = _git(ctx, "check-ignore", "-q", "--no-index", sample)
        if p.returncode != 0:
            bad.append(f".gitignore does not hide {pat} ({sample})")
    return bad, "hidden"


def _tracked(ctx, *paths) -> list[str]:
    p = _git(ctx, "ls-files", *paths)
    if p.returncode != 0:
        raise Unmet(f"git ls-files: {p.stderr.strip()}")
    return p.stdout.split()


def check_git_files(ctx, row):
    bad = [f for f in _tracked(ctx) if any(fnmatch.fnmatch(f, pat) for pat in row["forbidden"])]
    return [f"committed: {f}" for f in bad], "none committed"


def check_tests_dirs(ctx, row):
    bad = [f for f in _tracked(ctx, "tests") if not f.startswith(("tests/cases/", "tests/fixtures/"))]
    return [f"{f}: neither in tests/cases/ nor in tests/fixtures/" for f in bad], "every test file placed"


def check_template(ctx, row):
    t = yaml.safe_load((ctx.repo / "tech" / "template.yaml").read_text()) or {}

    def get(*keys):
        x = t
        for k in keys:
            x = x.get(k) if isinstance(x, dict) else None
        return x
    bad = []
    if get("site", "track_pitch_um") != 0.42 or not isinstance(get("site", "height_tracks"), int):
        bad.append("site: height not stated in 0.42 um tracks (track_pitch_um, height_tracks)")
    if get("site", "width_grid_um") != 0.48:
        bad.append("site: width grid not 0.48 um (width_grid_um)")
    if get("rails", "layer") != "Metal1" or not get("rails", "width_um"):
        bad.append("rails: no Metal1 rail width")
    uses = {v.get("use") for v in (get("tracks") or {}).values() if isinstance(v, dict)}
    if not {"bias", "sleep"} <= uses:
        bad.append(f"tracks: no bias and sleep tracks (uses {sorted(u for u in uses if u)})")
    if get("wells", "nwell_bottom_um") is None or get("wells", "well_overhang_um") is None:
        bad.append("wells: no NWell / ThickGateOx edges")
    if not get("taps", "cell"):
        bad.append("taps: no tap policy")
    return bad, "tech/template.yaml states every item"


def check_readme_commands(ctx, row):
    readme = (ctx.repo / "README.md").read_text()
    ci = (ctx.repo / ".ci" / "run").read_text()
    m = re.search(r"^## Set-up.*?```\n(.*?)```", readme, re.M | re.S)
    bad = []
    cmds = [ln.split("#")[0].strip() for ln in (m.group(1).splitlines() if m else [])]
    if "make" not in cmds or "make test" not in cmds:
        bad.append(f"README.md: the set-up block does not hold `make` and `make test` ({cmds})")
    if not re.search(r"^make test\b", ci, re.M):
        bad.append(".ci/run does not call the README's test command `make test`")
    return bad, "make; make test"


def check_shared_index(ctx, row):
    seeds = ctx.shared / "seeds"
    idx = seeds / "INDEX.md"
    if not idx.exists():
        return [f"{idx}: missing"], ""
    text = idx.read_text()
    docs = [p.name for p in seeds.iterdir() if p.name != "INDEX.md"]
    bad = [f"{idx}: does not name {d}" for d in docs if d not in text]
    return bad + ([] if docs else [f"{seeds}: no documents"]), f"{len(docs)} documents indexed"


def _one_of(key: str, values: tuple):
    def validate(row, where):
        if row[key] not in values:
            raise TableError(f"{where}: {key} {row[key]!r} is not one of {', '.join(values)}")
    return validate


@dataclass
class Check:
    fn: object
    required: set = field(default_factory=set)
    validate: object = None


CHECKS = {
    "none": Check(check_none),
    "cell": Check(check_cell, {"cell"}),
    "gate": Check(check_gate, {"gate"}),
    "array": Check(check_array),
    "verilog": Check(check_verilog),
    "liberty": Check(check_liberty),
    "views_equal": Check(check_views_equal),
    "liberty_offgrid": Check(check_liberty_offgrid),
    "libuse": Check(check_libuse),
    "synth_logic": Check(check_synth_logic),
    "power": Check(check_power, {"identity"}, validate=_one_of("identity", ("p_active", "e_on", "e_off", "p_av"))),
    "power_plots": Check(check_power_plots),
    "datasheet": Check(check_datasheet, {"column"}, validate=_one_of("column", (*DS_KINDS, "kit"))),
    "block": Check(check_block),
    "placeable": Check(check_placeable, {"cells"}),
    "pytest": Check(check_pytest, {"tests"}, validate=_validate_tests),
    "pytest_clean": Check(check_pytest_clean),
    "ci_fresh": Check(check_ci_fresh),
    "ci_minutes": Check(check_ci_minutes, {"limit_min"}),
    "headroom": Check(check_headroom),
    "vce": Check(check_vce),
    "sleep_leak": Check(check_sleep_leak),
    "wake": Check(check_wake),
    "file_has": Check(check_file_has, {"file", "pattern"}, validate=_validate_pattern),
    "file_lacks": Check(check_file_lacks, {"file", "pattern"}, validate=_validate_pattern),
    "gitignore": Check(check_gitignore, {"patterns"}),
    "git_files": Check(check_git_files, {"forbidden"}),
    "tests_dirs": Check(check_tests_dirs),
    "template": Check(check_template),
    "readme_commands": Check(check_readme_commands),
    "shared_index": Check(check_shared_index),
}


# ----------------------------------------------------------------------------- the list

def evaluate(rows: list[dict], ctx: Ctx) -> list[dict]:
    out = []
    for row in rows:
        try:
            problems, note = CHECKS[row["check"]].fn(ctx, row)
        except Unmet as e:
            problems, note = [str(e)], ""
        except (KeyError, TypeError, ValueError) as e:     # a record without the field the check reads
            problems, note = [f"a record lacks what the check reads: {type(e).__name__} {e}"], ""
        out.append({"id": row["id"], "src": row.get("src", ""), "asks": row["asks"], "check": row["check"],
                    "line": row["__line__"], "met": not problems, "problems": problems, "note": note})
    return out


def render(res: list[dict], table: str) -> str:
    unmet = [r for r in res if not r["met"]]
    lines = [f"==== The unmet list: {len(unmet)} of {len(res)} rows of {table} not met "
             f"(README: 'The unmet list') ===="]
    for r in unmet:
        lines.append(f"{r['id']}  [{r['src']}] {r['asks']}")
        for p in r["problems"][:MAX_SHOWN]:
            lines.append(f"    - {p}")
        if len(r["problems"]) > MAX_SHOWN:
            lines.append(f"    - ... and {len(r['problems']) - MAX_SHOWN} more (build/reports/unmet.json)")
    lines.append(f"==== {len(unmet)} unmet, {len(res) - len(unmet)} met ====")
    return "\n".join(lines)


def default_cells(repo: Path) -> list[str]:
    return sorted(p.parent.name for p in (repo / "cells").glob("*/cell.yaml"))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m afcml.unmet", description=__doc__.split("\n\n")[0])
    ap.add_argument("--table", default=str(TABLE))
    ap.add_argument("--build", default="build")
    ap.add_argument("--cells", default=None, help="the library's cells (default: every cells/*/cell.yaml)")
    ap.add_argument("--corners", default="typ slow")
    ap.add_argument("--junit", default=None, help="pytest's report (default BUILD/reports/pytest.xml)")
    ap.add_argument("--shared", default=str(REPO.parent / "shared"))
    ap.add_argument("--out", default=None, help="every row's verdict (default BUILD/reports/unmet.json)")
    ap.add_argument("--strict", action="store_true", help="exit 1 while the list holds a row (make release)")
    a = ap.parse_args(argv)
    try:
        rows = load_table(Path(a.table))
    except TableError as e:
        print(f"afcml.unmet: {e}", file=sys.stderr)
        return 2
    build = Path(a.build).resolve()
    ctx = Ctx(repo=REPO, build=build, cells=a.cells.split() if a.cells else default_cells(REPO),
              corners=a.corners.split(), junit=Path(a.junit) if a.junit else build / "reports" / "pytest.xml",
              shared=Path(a.shared))
    res = evaluate(rows, ctx)
    write_atomic(a.out or build / "reports" / "unmet.json",
                 json.dumps({"table": a.table, "unmet": sum(not r["met"] for r in res), "rows": res}, indent=1))
    print(render(res, os.path.relpath(a.table, REPO) if Path(a.table).is_absolute() else a.table))
    unmet = sum(not r["met"] for r in res)
    if a.strict and unmet:
        print(f"afcml.unmet: refused: the list holds {unmet} rows", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
