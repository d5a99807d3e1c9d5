"""Power model of the library (the seed paper's use case 3), from our own ngspice runs, and its checks.

    python -m afcml.power --build build --corners typ,slow --out build/power/power.json \
        --md reports/power.md --png-dir reports

Reads: build/sim/<cell>_<corner>.json (afcml.sim on the extracted netlists: P_active = the DC
supply power averaged over the truth table), build/sleep/leak.json (afcml.sleepsim leak: the sleep
current into VDD), build/power/gating_<block>.json (afcml.gating: one schedule period of a block)
and build/power/cmos.json (afcml.cmospower: the kit's CMOS cells). Equations of seed 000:
  (4)/(6)  P_active = VDD I_S                       I_S = tech/supply.yaml cells.<cell>.i_tail
  (9)/(10) E_ON = E_OFF = 1/2 C_G1 VDD^2 + 1/2 C_G2 (VDD - V_rfp)^2   (+ 1/2 C_G3 V_BN^2: our
           driver also gates the tails' VBN, which the paper's does not)
  (11)     P_AV = alpha P_active + (1 - alpha) P_sleep + (E_ON + E_OFF) / T
  (13)     P_AV ~ alpha P_active + (1 - alpha) P_sleep          (the crossover with kit CMOS)
Effective capacitances (afcml.gating): C(t) of each net = extracted C + the model's terminal
capacitances at the operating points of the transient; Q = integral of C(V) dV while the net
rises; C_G1 = sum of Q_up over the driver's control nets per cycle / VDD, C_G2 = Q_down(VBP) /
(VDD - V_BP) at turn-on, C_G3 = Q_up(VBN) / V_BN at turn-on.
Measured energies:
  E_ON / E_OFF  energy drawn from VDD by the gating in the window after the SLEEP edge: VDD x the
                charge of the driver's VDD, of the control inputs (as a CMOS gate on VDD would
                deliver it: rising edges only) and of VBN_I (which the bias cell takes from VDD);
                its model (9') / (10') is VDD x the charges the nets take from those supplies.
  cycle         energy dissipated per cycle by the gating: the net energy of the driver's VDD,
                the control inputs (rising charge x VDD) and the ideal bias sources VBP_I, VBN_I
                (the charge VBP returns at V_BP comes back). Over a cycle this is what (9) + (10)
                state; per edge the paper's halves are a split of it, not a measurable quantity.
  P_AV          energy drawn from VDD by block and gating over one period / T; (11) with the
                staged wake's block term: the block ramps up over the staging and draws until its
                tails are off, E_ON,blk / E_OFF,blk = the block's energy above n P_active (after
                the SLEEP fall) / n P_sleep (after the SLEEP rise) in the windows.
Every identity must agree within tech/power.yaml tol (5 %). Exit status: 0 pass, 1 a check
failed, 2 missing or bad input (the file is named).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import yaml

from afcml.cmospower import POWER_YAML
from afcml.fileio import write_atomic
from afcml.sim import SUPPLY_YAML, r6

class InputError(Exception):
    pass


def load_json(p: Path, what: str) -> dict:
    try:
        d = json.loads(Path(p).read_text())
    except (OSError, ValueError) as e:
        raise InputError(f"{p}: cannot read the {what}: {e}") from e
    if "error" in d:
        raise InputError(f"{p}: the {what} run failed: {d['error']}")
    return d


def rel(a: float, b: float) -> float:
    return a / b - 1.0 if b else float("inf")


# --------------------------------------------------------------------------------------------
# per cell: P_active against VDD I_S, P_sleep
# --------------------------------------------------------------------------------------------
def cell_powers(build: Path, cells: list[str], corners: list[str], sup: dict, leak: dict) -> dict:
    vdd = sup["vdd"]
    out = {}
    for n in cells:
        i_s = float(sup["cells"][n]["i_tail"])
        out[n] = {"i_s_uA": r6(i_s * 1e6), "corners": {}}
        for c in corners:
            sim = load_json(build / "sim" / f"{n}_{c}.json", f"simulation of {n} at {c}")
            if "power_uW" not in sim:
                raise InputError(f"{build / 'sim' / f'{n}_{c}.json'}: no power_uW")
            p_act = sim["power_uW"] * 1e-6
            lk = leak["corners"][c]["resolutions"]
            rr = lk.get("none") or next(iter(lk.values()))
            if n not in rr["cells"]:
                raise InputError(f"leak result has no {n} at {c}")
            p_sl = vdd * max(rr["cells"][n]["i_vdd_nA"].values()) * 1e-9
            out[n]["corners"][c] = {"p_active_uW": r6(p_act * 1e6), "vdd_is_uW": r6(vdd * i_s * 1e6),
                                    "ratio": r6(p_act / (vdd * i_s)), "p_sleep_nW": r6(p_sl * 1e9),
                                    "active_to_sleep": r6(p_act / p_sl) if p_sl > 0 else None}
    return out


# --------------------------------------------------------------------------------------------
# gating: E_ON, E_OFF, the cycle, P_AV
# --------------------------------------------------------------------------------------------
def drawn(e: dict, w: str, vdd: float) -> float:
    """Energy drawn from VDD by the gating in window w (see the module text)."""
    q = e["vddd"][f"{w}_C"] + sum(max(0.0, e[s][f"{w}_C"]) for s in ("vsl", "vsld", "vbns"))
    return vdd * q


def drawn_model(q: dict, w: str, vdd: float) -> float:
    """(9') / (10'): VDD x the charge the nets take while rising (from the driver's VDD, the
    control gates or, for VBN, the bias cell's VDD). Falling nets draw nothing: VBP falls into
    VBP_I, the rest to VSS."""
    return vdd * sum(v[w]["q_up_fC"] for v in q.values()) * 1e-15


def cycle_dissipated(e: dict, vdd: float) -> float:
    """Net energy of the gating's sources over both windows; the control inputs as CMOS gates."""
    net = sum(e[s]["on_J"] + e[s]["off_J"] for s in ("vddd", "vbps", "vbns"))
    return net + vdd * sum(max(0.0, e[s][f"{w}_C"]) for s in ("vsl", "vsld") for w in ("on", "off"))


def effective_caps(q: dict, vdd: float) -> dict:
    """C_G1, C_G2, C_G3 from the charges (module text)."""
    ctl = [x for x in q if x not in ("vbp", "vbn")]
    cg1 = sum(q[x][w]["q_up_fC"] for x in ctl for w in ("on", "off")) * 1e-15 / vdd
    vbp_on, vbn_on = q["vbp"]["on"]["v1"], q["vbn"]["on"]["v1"]
    cg2 = q["vbp"]["on"]["q_down_fC"] * 1e-15 / (vdd - vbp_on)
    cg3 = q["vbn"]["on"]["q_up_fC"] * 1e-15 / vbn_on if vbn_on > 0 else 0.0
    return {"c_g1": cg1, "c_g2": cg2, "c_g3": cg3, "v_bp": vbp_on, "v_bn": vbn_on}


def eq9(cg: dict, vdd: float) -> float:
    return 0.5 * cg["c_g1"] * vdd ** 2 + 0.5 * cg["c_g2"] * (vdd - cg["v_bp"]) ** 2 + \
        0.5 * cg["c_g3"] * cg["v_bn"] ** 2


def gating_record(g: dict, c: str, cells: dict, alpha: float) -> dict:
    vdd, n, T = g["vdd"], g["n"], g["period_s"]
    d = g["corners"][c]
    e, q = d["energy"], d["charge"]
    cg = effective_caps(q, vdd)
    rec = {"e_on_pJ": drawn(e, "on", vdd) * 1e12, "e_off_pJ": drawn(e, "off", vdd) * 1e12,
           "eq9p_pJ": drawn_model(q, "on", vdd) * 1e12, "eq10p_pJ": drawn_model(q, "off", vdd) * 1e12,
           "eq9_pJ": eq9(cg, vdd) * 1e12, "cycle_pJ": cycle_dissipated(e, vdd) * 1e12,
           "c_g1_fF": cg["c_g1"] * 1e15, "c_g2_fF": cg["c_g2"] * 1e15, "c_g3_fF": cg["c_g3"] * 1e15,
           "v_bp": cg["v_bp"], "v_bn": cg["v_bn"]}
    rec["eq9_plus_10_pJ"] = 2 * rec["eq9_pJ"]
    cell = cells[g["block"]]["corners"][c]
    p_act, p_sl = n * cell["p_active_uW"] * 1e-6, n * cell["p_sleep_nW"] * 1e-9
    w_on, w_off = g["windows_s"]["on"], g["windows_s"]["off"]
    b = e["vddb"]
    e_on_blk = b["on_J"] - p_act * w_on
    e_off_blk = b["off_J"] - p_sl * w_off
    e_gate = (rec["e_on_pJ"] + rec["e_off_pJ"]) * 1e-12
    rest = sum(e[s]["period_J"] - e[s]["on_J"] - e[s]["off_J"] for s in ("vddd",))
    rec.update({"p_active_block_mW": p_act * 1e3, "p_active_block_run_mW": b["p_active_W"] * 1e3,
                "p_sleep_block_nW": p_sl * 1e9, "e_on_block_pJ": e_on_blk * 1e12,
                "e_off_block_pJ": e_off_blk * 1e12,
                "p_av_meas_mW": (b["period_J"] + e_gate + rest) / T * 1e3,
                "eq11_mW": (alpha * p_act + (1 - alpha) * p_sl + (e_gate + e_on_blk + e_off_blk) / T) * 1e3,
                "eq11_paper_mW": (alpha * p_act + (1 - alpha) * p_sl + e_gate / T) * 1e3,
                "eq13_mW": (alpha * p_act + (1 - alpha) * p_sl) * 1e3})
    return {k: r6(v) for k, v in rec.items()}


# --------------------------------------------------------------------------------------------
# crossover with the kit's CMOS cells
# --------------------------------------------------------------------------------------------
def crossover(cm: dict, cells: dict, funcs: dict, alpha: float, corners: list[str]) -> dict:
    out = {}
    for fn, d in funcs.items():
        ours = d["ours"]
        out[fn] = {"ours": ours, "kit": d["kit"], "corners": {}}
        for c in corners:
            k = cm["corners"][c][fn]
            oc = cells[ours]["corners"][c]
            p_ours = alpha * oc["p_active_uW"] + (1 - alpha) * oc["p_sleep_nW"] * 1e-3
            a, b, leak = k["fit_a_uW"], k["fit_b_uW_per_GHz"], k["p_leak_nW"] * 1e-3
            fx = (p_ours - alpha * a - (1 - alpha) * leak) / (alpha * b)
            out[fn]["corners"][c] = {"p_av_ours_uW": r6(p_ours), "cmos_a_uW": a, "cmos_b_uW_per_GHz": b,
                                     "cmos_leak_nW": k["p_leak_nW"], "f_cross_GHz": r6(fx),
                                     "extrapolated": fx > max(cm["f_ghz"])}
    return out


# --------------------------------------------------------------------------------------------
# checks
# --------------------------------------------------------------------------------------------
def checks(cells: dict, gates: dict, tol: float) -> list[str]:
    """Every identity within tol; returns the failures."""
    fails = []

    def chk(what, meas, model):
        if meas is None or model is None or abs(rel(meas, model)) > tol:
            fails.append(f"{what}: {meas:.4g} vs {model:.4g} ({rel(meas, model):+.1%}, tolerance {tol:.0%})"
                         if meas is not None and model is not None else f"{what}: missing")
    for n, r in cells.items():
        for c, x in r["corners"].items():
            chk(f"{n} {c}: P_active vs VDD I_S (eq. 4/6)", x["p_active_uW"], x["vdd_is_uW"])
    for key, r in gates.items():
        for c, x in r.items():
            chk(f"{key} {c}: E_ON drawn from VDD vs eq. 9'", x["e_on_pJ"], x["eq9p_pJ"])
            chk(f"{key} {c}: E_OFF drawn from VDD vs eq. 10'", x["e_off_pJ"], x["eq10p_pJ"])
            chk(f"{key} {c}: energy dissipated per cycle vs eq. 9 + eq. 10", x["cycle_pJ"], x["eq9_plus_10_pJ"])
            chk(f"{key} {c}: P_AV of the schedule vs eq. 11", x["p_av_meas_mW"], x["eq11_mW"])
    return fails


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m afcml.power", description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--cells", required=True, help="logic cells (space or comma separated)")
    ap.add_argument("--gating", nargs="+", required=True, help="afcml.gating JSON files")
    ap.add_argument("--leak", required=True)
    ap.add_argument("--cmos", required=True)
    ap.add_argument("--supply", default=str(SUPPLY_YAML))
    ap.add_argument("--power-yaml", default=str(POWER_YAML))
    ap.add_argument("--out", required=True)
    ap.add_argument("--md", default=None)
    ap.add_argument("--png-dir", default=None)
    args = ap.parse_args(argv)
    try:
        res = build_model(args)
    except InputError as e:
        print(f"afcml.power: {e}", file=sys.stderr)
        write_atomic(args.out, json.dumps({"run": "power", "pass": False, "error": str(e)}, indent=1))
        return 2
    write_atomic(args.out, json.dumps(res, indent=1))
    if args.md:
        from afcml.powerreport import markdown
        write_atomic(args.md, markdown(res))
    if args.png_dir:
        from afcml.powerreport import plots
        plots(res, Path(args.png_dir))
    print(f"afcml.power: {'PASS' if res['pass'] else 'FAIL'} -> {args.out}")
    for f in res["failures"]:
        print(f"  FAIL: {f}")
    return 0 if res["pass"] else 1


def build_model(args) -> dict:
    sup = yaml.safe_load(open(args.supply))
    pw = yaml.safe_load(open(args.power_yaml))
    corners = args.corners.split(",")
    names = args.cells.replace(",", " ").split()
    for n in names:
        if n not in sup.get("cells", {}):
            raise InputError(f"{args.supply}: no i_tail stated for {n}")
    leak = load_json(Path(args.leak), "leak run")
    cells = cell_powers(Path(args.build), names, corners, sup, leak)
    gates = {}
    for p in args.gating:
        g = load_json(Path(p), "gating run")
        if g["block"] not in cells:
            raise InputError(f"{p}: block {g['block']} is not among --cells")
        gates[f"{g['n']} x {g['block']} / {g['driver']}"] = \
            {c: gating_record(g, c, cells, pw["alpha"]) for c in corners}
    cm = load_json(Path(args.cmos), "CMOS run")
    cross = crossover(cm, cells, pw["cmos"]["functions"], pw["alpha"], corners)
    fails = checks(cells, gates, pw["tol"])
    return {"run": "power", "alpha": pw["alpha"], "tol": pw["tol"], "vdd": sup["vdd"],
            "corners": corners, "cells": cells, "gating": gates, "crossover": cross,
            "cmos": cm, "paper": pw["paper"], "failures": fails, "pass": not fails}


if __name__ == "__main__":
    sys.exit(main())
