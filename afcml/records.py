"""Per-cell sign-off records (build/reports/CELL.json) and the table of cells x gates.

Reads the reports each gate wrote (DRC, LVS, simulation per corner), writes one record per
cell and prints the table. Exits non-zero if any gate of any cell failed or has no report.
"""
import argparse
import json
import os
import sys

import yaml


def load(path):
    try:
        with open(path) as fh:
            return json.load(fh)
    except (OSError, ValueError):
        return None


def drc_gate(r):
    if r is None:
        return {"verdict": "missing"}
    return {"verdict": "pass" if r.get("errors_total") == 0 and r.get("status") == "pass" else "fail",
            "errors": r.get("errors_total"), "by_rule": r.get("by_rule", {}),
            "checked_as": r.get("cell")}


def lvs_gate(r):
    if r is None:
        return {"verdict": "missing"}
    return {"verdict": "pass" if r.get("match") is True else "fail",
            "devices": r.get("devices"), "checked_as": r.get("cell")}


def sim_gate(r):
    if r is None:
        return {"verdict": "missing"}
    return {"verdict": "pass" if r.get("pass") is True else "fail", **{
        k: r.get(k) for k in ("swing", "delay_ps", "vce_max", "vce_max_dut", "i_tail_uA",
                              "tran_power_uW", "bias", "vce_min_dc", "headroom", "level_V", "failures") if k in r}}


def pex_gate(r):
    if r is None:
        return {"verdict": "missing"}
    return {"verdict": "pass" if r.get("status") == "pass" else "fail",
            **{k: r[k] for k in ("parasitics", "counts") if k in r}}


def record(build, cell, corners, root=".", candidate=False):
    desc = yaml.safe_load(open(os.path.join(root, "cells", cell, "cell.yaml")))
    plan = load(os.path.join(build, "plan", f"{cell}.json")) or {}
    rec = {"cell": cell, "kind": desc.get("kind"),
           "size_um": [plan.get("width"), plan.get("height")],
           "gates": {"drc": drc_gate(load(os.path.join(build, "reports", "drc", f"{cell}.json"))),
                     "lvs": lvs_gate(load(os.path.join(build, "reports", "lvs", f"{cell}.json")))}}
    qa = load(os.path.join(build, "reports", "qa", f"{cell}.json"))
    rec["gates"]["qa"] = {"verdict": "missing"} if qa is None else {
        "verdict": "pass" if qa.get("errors_total") == 0 else "fail", "by_check": qa.get("by_check")}
    lef = load(os.path.join(build, "reports", "lef", f"{cell}.json"))
    rec["gates"]["lef"] = {"verdict": "missing" if lef is None else
                           ("pass" if lef.get("match") is True else "fail")}
    orig = load(os.path.join(build, "reports", "orig", f"{cell}.json"))
    rec["gates"]["orig"] = {"verdict": "missing" if orig is None else
                            ("pass" if orig.get("original") is True else "fail")}
    rec["status"] = "candidate" if candidate else "library"
    if desc.get("kind") in ("logic", "sequential", "bias", "tie") and not candidate:
        rec["gates"]["pex"] = pex_gate(load(os.path.join(build, "pex", f"{cell}.json")))
        for k in corners:
            rec["gates"][f"sim_{k}"] = sim_gate(load(os.path.join(build, "sim", f"{cell}_{k}.json")))
    rec["pass"] = all(g["verdict"] == "pass" for g in rec["gates"].values())
    return rec


def figures(r, corner):
    g = r["gates"].get(f"sim_{corner}", {})
    if "level_V" in g:          # a tie cell: its output level and the loads' largest Vce
        return f"Y={g['level_V']:.3f}V/{g.get('vce_max', 0):.2f}V"
    if "delay_ps" not in g or not g.get("swing"):
        return ""
    return (f"{min(g['swing'].values()):.3f}V/{max(g['delay_ps'].values()):.1f}ps/"
            f"{g.get('vce_max', 0):.2f}V")


def headroom_table(recs, corners):
    """Markdown: the measured headroom budget per series level, per cell and corner."""
    out = ["| cell | corner | load drop max | " + " | ".join(
        f"{lv} Vce on min / max" for lv in ("L2", "L1", "F")) + " | tail node min |",
        "|---|---|---|---|---|---|---|"]
    for r in recs:
        for k in corners:
            h = r["gates"].get(f"sim_{k}", {}).get("headroom")
            if not h:
                continue
            lv = [f"{h[x]['vce_on_min']:.3f} / {h[x]['vce_max']:.3f}" if x in h else "-" for x in ("L2", "L1", "F")]
            out.append(f"| {r['cell']} | {k} | {h['load_drop_max']:.3f} | " + " | ".join(lv)
                       + f" | {h['tail_node_min']:.3f} |")
    return "\n".join(out) + "\n"


def table(recs):
    gates = []
    for r in recs:
        gates += [g for g in r["gates"] if g not in gates]
    head = ["cell", "status", "size um"] + gates + ["typ swing/delay/Vce", "slow swing/delay/Vce"]
    rows = [head]
    for r in recs:
        size = "x".join(f"{v:g}" for v in r["size_um"] if v is not None) or "-"
        rows.append([r["cell"], r["status"], size] + [r["gates"].get(g, {}).get("verdict", "") for g in gates]
                    + [figures(r, "typ"), figures(r, "slow")])
    w = [max(len(str(row[i])) for row in rows) for i in range(len(head))]
    return "\n".join("  ".join(str(c).ljust(w[i]) for i, c in enumerate(row)) for row in rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--build", default="build")
    ap.add_argument("--cells", required=True)
    ap.add_argument("--corners", default="typ slow")
    ap.add_argument("--candidates", default="", help="cells checked for layout only")
    a = ap.parse_args(argv)
    recs = []
    os.makedirs(os.path.join(a.build, "reports"), exist_ok=True)
    for cell in a.cells.split():
        rec = record(a.build, cell, a.corners.split(), candidate=cell in a.candidates.split())
        with open(os.path.join(a.build, "reports", f"{cell}.json"), "w") as fh:
            json.dump(rec, fh, indent=1)
        recs.append(rec)
    text = table(recs)
    arr = drc_gate(load(os.path.join(a.build, "reports", "array.json")))
    text += (f"\nabutment array (all cells, rows N/FS/N, mirrored in x, between taps): kit DRC "
             f"{arr['verdict']}" + (f", {arr.get('errors')} errors" if arr.get("errors") else ""))
    ver = load(os.path.join(a.build, "reports", "verilog.json")) or {}
    text += f"\nVerilog models against ngspice (iverilog, every input vector, both corners): " \
            f"{'pass' if ver.get('pass') is True else 'fail'}"
    libs_bad = []
    for k in a.corners.split():
        lib = load(os.path.join(a.build, "reports", f"liberty_{k}.json")) or {}
        ok = lib.get("pass") is True
        text += (f"\nLiberty {k}: committed file = this characterisation byte for byte, the first input's arcs re-simulated: "
                 f"{'pass' if ok else 'fail'}" + (f" (worst {lib['worst_error']:+.1%})" if lib.get("worst_error") is not None else ""))
        libs_bad += [] if ok else [f"liberty_{k}"]
    with open(os.path.join(a.build, "reports", "headroom.md"), "w") as fh:
        fh.write(headroom_table(recs, a.corners.split()))
    with open(os.path.join(a.build, "reports", "table.txt"), "w") as fh:
        fh.write(text + "\n")
    print(text)
    bad = [r["cell"] for r in recs if not r["pass"]] + ([] if arr["verdict"] == "pass" else ["array"]) + \
        ([] if ver.get("pass") is True else ["verilog"]) + libs_bad
    if bad:
        print(f"FAILED: {' '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
