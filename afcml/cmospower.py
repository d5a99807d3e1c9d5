"""Power versus frequency of the kit's CMOS cells of our functions (the paper's comparison).

    python -m afcml.cmospower --corners typ,slow --out build/power/cmos.json

The kit's sg13g2_stdcell spice netlists (sg13_lv_* devices, tech/power.yaml cmos.vdd) are
instantiated as they are (`.include` of the kit file, nothing copied); the kit has no full adder,
so kit_fa is built here from kit cells: S = xor2(xor2(A, B), CI), CO = or2(and2(A, B),
and2(xor2(A, B), CI)). Per function and frequency one instance on its own VDD source, its
toggling input an ideal square wave at f (20 ps edges), the held inputs at their levels, every
output loaded by one copy of the same cell (on a shared supply that is not counted). Two more
instances per function with the toggling input held low / high give the static (leakage) power.
All instances of all corners in one ngspice process.

Measured per function: P(f) = VDD x the mean supply current over a whole number of periods, a
straight-line fit P = a + b f, and P_leak (mean of the two static states).
Exit status: 0 done, 2 netlist / simulator error.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import yaml

from afcml.fileio import run_to_json
from afcml.sim import REPO, NetlistError, SimError, integrate, r6, raw, run_ngspice

POWER_YAML = REPO / "tech" / "power.yaml"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_FA = """.subckt kit_fa S CO A B CI VDD VSS
X1 P A B VDD VSS sg13g2_xor2_1
X2 S P CI VDD VSS sg13g2_xor2_1
X3 G A B VDD VSS sg13g2_and2_1
X4 T P CI VDD VSS sg13g2_and2_1
X5 CO G T VDD VSS sg13g2_or2_1
.ends kit_fa"""


def kit_spice() -> Path:
    p = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICE
    if not p.exists():
        raise NetlistError(f"missing kit cell netlist {p} (set PDK_ROOT)")
    return p


def check_functions(funcs: dict, kit_text: str, where: str) -> None:
    """Every kit cell named exists with the stated pin order; toggle/held are pins."""
    for fn, d in funcs.items():
        if d["kit"] != "kit_fa":
            line = next((l for l in kit_text.splitlines()
                         if l.lower().startswith(f".subckt {d['kit'].lower()} ")), None)
            if line is None:
                raise NetlistError(f"{where}: {fn}: no .subckt {d['kit']} in the kit netlist")
            if line.split()[2:] != d["pins"] + ["VDD", "VSS"]:
                raise NetlistError(f"{where}: {fn}: {d['kit']} pins are {line.split()[2:]}, "
                                   f"stated {d['pins']} + VDD VSS")
        ins = [d["toggle"], *d["held"]]
        bad = [p for p in ins if p not in d["pins"]]
        if bad:
            raise NetlistError(f"{where}: {fn}: input(s) {bad} not among the pins {d['pins']}")


def outputs(d: dict) -> list[str]:
    return [p for p in d["pins"] if p != d["toggle"] and p not in d["held"]]


def inst(name: str, d: dict, nets: dict[str, str], vdd: str) -> str:
    return f"{name} {' '.join(nets[p] for p in d['pins'])} {vdd} 0 {d['kit']}"


def circuit(cm: dict, corner: str, kit: Path) -> tuple[str, list]:
    """The circuit of one corner; returns it and the list of (function, tag, source) measured."""
    c = cm["corners"][corner]
    vdd, te = cm["vdd"], cm["t_edge"]
    b = [f"* afcml.cmospower: kit CMOS cells, corner {corner}",
         f".lib cornerMOSlv.lib {c['mos']}", f".temp {c['temp']}", f".include {kit}", KIT_FA,
         f"VDDL vddl 0 {vdd}", f"VHI hi 0 {vdd}"]
    meas = []
    for fn, d in cm["functions"].items():
        held = {p: ("hi" if v else "0") for p, v in d["held"].items()}
        points = [(f"f{k}", f) for k, f in enumerate(cm["f_ghz"])] + [("s0", None), ("s1", None)]
        for tag, f in points:
            x = f"{fn}_{tag}"
            if f is None:
                b.append(f"VIN_{x} in_{x} 0 {vdd if tag == 's1' else 0}")
            else:
                per = 1e-9 / f
                b.append(f"VIN_{x} in_{x} 0 PULSE(0 {vdd} 0 {te:g} {te:g} {per / 2 - te:.6g} {per:.6g})")
            nets = {d["toggle"]: f"in_{x}", **held, **{o: f"{o.lower()}_{x}" for o in outputs(d)}}
            b += [f"VD_{x} vd_{x} 0 {vdd}", inst(f"XD_{x}", d, nets, f"vd_{x}")]
            for o in outputs(d):        # the load: one copy of the cell on each output
                ln = {**nets, d["toggle"]: f"{o.lower()}_{x}",
                      **{p: f"l{o.lower()}{p.lower()}_{x}" for p in outputs(d)}}
                b.append(inst(f"XL{o}_{x}", d, ln, "vddl"))
            meas.append((fn, tag, f"vd_{x}"))
    b.append(".end\n")
    return "\n".join(b), meas


def fit_line(xs: list[float], ys: list[float]) -> tuple[float, float]:
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - b * mx, b


def run(args) -> dict:
    cm = yaml.safe_load(open(args.power_yaml))["cmos"]
    kit = kit_spice()
    check_functions(cm["functions"], kit.read_text(), str(args.power_yaml))
    t0, tw = cm["t_settle"], cm["t_window"]
    for f in cm["f_ghz"]:
        if abs(tw * f * 1e9 - round(tw * f * 1e9)) > 1e-6:
            raise NetlistError(f"{args.power_yaml}: t_window is not a whole number of periods at {f} GHz")
    corners = args.corners.split(",")
    extra, ctl, metas = {}, [".control", "set filetype=ascii"], {}
    for c in corners:
        if c not in cm["corners"]:
            raise NetlistError(f"{args.power_yaml}: unknown corner {c}")
        extra[f"cmos_{c}.cir"], metas[c] = circuit(cm, c, kit)
        ctl += [f"source cmos_{c}.cir", f"tran {cm['tmax']:g} {t0 + tw:g} 0 {cm['tmax']:g}",
                f"write cmos_{c}.raw " + " ".join(f"i({s})" for _, _, s in metas[c])]
    deck = "* afcml.cmospower: the circuits are sourced in turn\nV0 n0 0 0\nR0 n0 0 1\n" + \
        "\n".join(ctl + [".endc"]) + "\n.end\n"
    work = Path(args.work) if args.work else Path(args.out).with_suffix("")
    _, dt = run_ngspice(deck, work, extra=extra)
    res = {"run": "cmos", "kit_netlist": str(kit), "vdd": cm["vdd"], "f_ghz": cm["f_ghz"],
           "window_ns": [r6(t0 * 1e9), r6((t0 + tw) * 1e9)], "ngspice_seconds": round(dt, 2),
           "corners": {}}
    for c in corners:
        tr = raw(work, f"cmos_{c}.raw")
        t = tr["time"]
        per: dict = {}
        for fn, tag, src in metas[c]:
            i = tr.get(f"i({src})") or tr.get(f"{src}#branch")
            if i is None:
                raise SimError(f"no current of {src} in cmos_{c}.raw")
            p = -integrate(t, i, t0, t0 + tw) / tw * cm["vdd"]
            per.setdefault(fn, {})[tag] = p
        out = {}
        for fn, v in per.items():
            ps = [v[f"f{k}"] for k in range(len(cm["f_ghz"]))]
            a, b = fit_line(cm["f_ghz"], ps)
            out[fn] = {"kit": cm["functions"][fn]["kit"], "p_uW": [r6(p * 1e6) for p in ps],
                       "fit_a_uW": r6(a * 1e6), "fit_b_uW_per_GHz": r6(b * 1e6),
                       "p_leak_nW": r6(0.5 * (v["s0"] + v["s1"]) * 1e9)}
        res["corners"][c] = out
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m afcml.cmospower", description=__doc__.split("\n\n")[0])
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--out", required=True)
    ap.add_argument("--power-yaml", default=str(POWER_YAML))
    ap.add_argument("--work", default=None)
    args = ap.parse_args(argv)
    return run_to_json("cmospower", run, args, (NetlistError, SimError, KeyError),
                       lambda r: f"{len(r['corners'])} corner(s), {r['ngspice_seconds']} s ngspice")


if __name__ == "__main__":
    sys.exit(main())
