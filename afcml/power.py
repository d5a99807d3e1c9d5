"""Power model of the library (the seed paper's use case 3), from our own ngspice runs, and its checks.

    python -m afcml.power --build build --corners typ,slow --out build/power/power.json \
        --md reports/power.md --png-dir reports

Reads: build/sim/<cell>_<corner>.json (afcml.sim on the extracted netlists: P_active = the DC
supply power averaged over the truth table), build/sleep/leak.json (afcml.sleepsim leak: the sleep
current into VDD), build/power/gating_<block>.json (afcml.gating: one schedule period of a block)
and build/power/cmos.json (afcml.cmospower: the kit's CMOS cells). Equations of seed 000:
  (4)/(6)  P_active = VDD I_S    I_S: the cell's tail current at the corner, measured as its VSS
           current awake (afcml.sleepsim leak's awake state: only the tail resistors reach VSS);
           the stated tech/supply.yaml i_tail is the typical design value (the bias cell sets
           about 12 % less at the slow corner), its ratio is reported beside
  (9)/(10) E_ON = E_OFF = 1/2 C_G1 VDD^2 + 1/2 C_G2 (VDD - V_rfp)^2   (+ 1/2 C_G3 V_BN^2: our
           driver also gates the tails' VBN, which the paper's does not)
  (11)     P_AV = alpha P_active + (1 - alpha) P_sleep + (E_ON + E_OFF) / T
  (13)     P_AV ~ alpha P_active + (1 - alpha) P_sleep          (the crossover with kit CMOS)
Effective capacitances (afcml.gating): C(t) of each net = extracted C + the model's terminal
capacitances at the operating points of the transient; Q = integral of C(V) dV; C_G1 = the
control nets' charge per cycle / VDD, C_G2 = |dQ(VBP)| / (VDD - V_BP), C_G3 = dQ(VBN) / V_BN.
Measured (afcml.gating's transient of one schedule period):
  E_ON / E_OFF  energy dissipated by the gating in the window after the SLEEP edge: net energy of
                the driver's VDD, the ideal bias sources VBP_I / VBN_I and the control inputs (as
                CMOS gates on VDD: rising charge x VDD), minus the change of the energy stored in
                the nets' capacitances; against eq. 9 / 10 plus the short-circuit energy E_sc of
                the driver's gates (from the device currents), which the paper's equations omit.
  cycle         the sources' energy over both windows (the stored energy returns) against
                eq. 9 + eq. 10 + E_sc.
  P_AV          energy drawn from VDD by block and gating over one period / T against eq. 11 with
                the staged wake's block terms: the block ramps up over the staging and draws until
                its tails are off; E_ON,blk / E_OFF,blk = the block's energy above n P_active (after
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
        i_stated = float(sup["cells"][n]["i_tail"])
        out[n] = {"i_s_stated_uA": r6(i_stated * 1e6), "corners": {}}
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
            aw = leak["corners"][c].get("awake", {}).get(n)
            if aw is None or aw["vss_devices"] != ["rsil"]:
                raise InputError(f"leak result: no awake tail current of {n} at {c}, or devices other "
                                 f"than the tail resistors on its VSS ({aw and aw['vss_devices']})")
            i_s = aw["i_vss_uA"] * 1e-6
            out[n]["corners"][c] = {"p_active_uW": r6(p_act * 1e6), "i_s_uA": r6(i_s * 1e6),
                                    "vdd_is_uW": r6(vdd * i_s * 1e6), "ratio": r6(p_act / (vdd * i_s)),
                                    "ratio_stated": r6(p_act / (vdd * i_stated)), "p_sleep_nW": r6(p_sl * 1e9),
                                    "active_to_sleep": r6(p_act / p_sl) if p_sl > 0 else None}
    return out


# --------------------------------------------------------------------------------------------
# gating: E_ON, E_OFF, the cycle, P_AV
# --------------------------------------------------------------------------------------------
def drawn(e: dict, w: str, vdd: float) -> float:
    """Energy drawn from VDD by the gating in window w: VDD x the charge of the driver's VDD, of
    the control inputs (rising edges, as a CMOS gate on VDD delivers it) and of VBN_I (which the
    bias cell takes from VDD)."""
    q = e["vddd"][f"{w}_C"] + sum(max(0.0, e[s][f"{w}_C"]) for s in ("vsl", "vsld", "vbns"))
    return vdd * q


def delivered(e: dict, w: str, vdd: float) -> float:
    """Net energy into the gating in window w: the driver's VDD, the ideal bias sources (the charge
    VBP returns at V_BP comes back) and the control inputs as CMOS gates (rising charge x VDD)."""
    return sum(e[s][f"{w}_J"] for s in ("vddd", "vbps", "vbns")) + \
        vdd * sum(max(0.0, e[s][f"{w}_C"]) for s in ("vsl", "vsld"))


def dq(q: dict, x: str, w: str) -> float:
    return (q[x][w]["q_up_fC"] - q[x][w]["q_down_fC"]) * 1e-15


def effective_caps(q: dict, vdd: float) -> dict:
    """C_G1: the control nets' charge per cycle / VDD (C_G1 VDD^2 is what they dissipate per
    cycle, partial swings included); C_G2 = |dQ(VBP)| / (VDD - V_BP) and C_G3 = dQ(VBN) / V_BN
    at turn-on."""
    ctl = [x for x in q if x not in ("vbp", "vbn")]
    cg1 = sum(max(0.0, dq(q, x, "on")) + max(0.0, dq(q, x, "off")) for x in ctl) / vdd
    vbp_on, vbn_on = q["vbp"]["on"]["v1"], q["vbn"]["on"]["v1"]
    cg2 = abs(dq(q, "vbp", "on")) / (vdd - vbp_on)
    cg3 = dq(q, "vbn", "on") / vbn_on if vbn_on > 0 else 0.0
    return {"c_g1": cg1, "c_g2": cg2, "c_g3": cg3, "v_bp": vbp_on, "v_bn": vbn_on}


def eq9(cg: dict, vdd: float) -> float:
    return 0.5 * cg["c_g1"] * vdd ** 2 + 0.5 * cg["c_g2"] * (vdd - cg["v_bp"]) ** 2 + \
        0.5 * cg["c_g3"] * cg["v_bn"] ** 2


def gating_energies(g: dict, c: str) -> dict:
    """E_ON / E_OFF (dissipated per transition, and drawn from VDD) and their equations."""
    vdd = g["vdd"]
    d = g["corners"][c]
    e, q = d["energy"], d["charge"]
    cg = effective_caps(q, vdd)
    sc = {w: sum(v[w]["e_fJ"] for v in d["crowbar"].values()) * 1e-15 for w in ("on", "off")}
    stored = {w: sum(v[w]["w_fJ"] for v in q.values()) * 1e-15 for w in ("on", "off")}
    e9 = eq9(cg, vdd)
    rec = {"e_on_pJ": delivered(e, "on", vdd) - stored["on"], "e_off_pJ": delivered(e, "off", vdd) - stored["off"],
           "eq9_pJ": e9, "e_sc_on_pJ": sc["on"], "e_sc_off_pJ": sc["off"],
           "eq9_sc_pJ": e9 + sc["on"], "eq10_sc_pJ": e9 + sc["off"],
           "cycle_pJ": delivered(e, "on", vdd) + delivered(e, "off", vdd),
           "eq9_10_sc_pJ": 2 * e9 + sc["on"] + sc["off"],
           "e_on_vdd_pJ": drawn(e, "on", vdd), "e_off_vdd_pJ": drawn(e, "off", vdd),
           "stored_on_pJ": stored["on"], "stored_off_pJ": stored["off"]}
    rec = {k: v * 1e12 for k, v in rec.items()}
    rec.update({"c_g1_fF": cg["c_g1"] * 1e15, "c_g2_fF": cg["c_g2"] * 1e15, "c_g3_fF": cg["c_g3"] * 1e15,
                "v_bp": cg["v_bp"], "v_bn": cg["v_bn"]})
    return rec


def gating_record(g: dict, c: str, cells: dict, alpha: float) -> dict:
    rec = gating_energies(g, c)
    n, T = g["n"], g["period_s"]
    e = g["corners"][c]["energy"]
    cell = cells[g["block"]]["corners"][c]
    p_act, p_sl = n * cell["p_active_uW"] * 1e-6, n * cell["p_sleep_nW"] * 1e-9
    b = e["vddb"]
    e_on_blk = b["on_J"] - p_act * g["windows_s"]["on"]
    e_off_blk = b["off_J"] - p_sl * g["windows_s"]["off"]
    # drawn from VDD by the gating over the period: the windows plus the driver's static rest
    e_gate = (rec["e_on_vdd_pJ"] + rec["e_off_vdd_pJ"]) * 1e-12 + \
        e["vddd"]["period_J"] - e["vddd"]["on_J"] - e["vddd"]["off_J"]
    e_eq = (rec["eq9_sc_pJ"] + rec["eq10_sc_pJ"]) * 1e-12
    rec.update({"p_active_block_mW": p_act * 1e3, "p_active_block_run_mW": b["p_active_W"] * 1e3,
                "p_sleep_block_nW": p_sl * 1e9, "e_on_block_pJ": e_on_blk * 1e12,
                "e_off_block_pJ": e_off_blk * 1e12,
                "p_av_meas_mW": (b["period_J"] + e_gate) / T * 1e3,
                "eq11_mW": (alpha * p_act + (1 - alpha) * p_sl + (e_eq + e_on_blk + e_off_blk) / T) * 1e3,
                "eq11_paper_mW": (alpha * p_act + (1 - alpha) * p_sl + e_eq / T) * 1e3,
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
            chk(f"{key} {c}: E_ON vs eq. 9 (+ short-circuit)", x["e_on_pJ"], x["eq9_sc_pJ"])
            chk(f"{key} {c}: E_OFF vs eq. 10 (+ short-circuit)", x["e_off_pJ"], x["eq10_sc_pJ"])
            chk(f"{key} {c}: gating energy per cycle vs eq. 9 + eq. 10 (+ short-circuit)", x["cycle_pJ"], x["eq9_10_sc_pJ"])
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
