"""Extract a cell's parasitic capacitances with klayout-pex (2.5D engine, CC mode) and sanity-check it.

    python -m afcml.pex --gds X.gds --top CELL --out-dir DIR --netlist OUT.spice [--report OUT.json]

Makes sure build/venv-pex exists (mk/pex_venv.sh), runs
    kpex --pdk ihp-sg13g2 --gds X.gds --cell CELL --2.5D --mode CC --out-dir DIR --tool-version-checks warn
finds the ngspice netlist it wrote (DIR/<gds>__<CELL>/<CELL>_k25d_pex_netlist.spice), checks it and
copies it to OUT.spice. Checks:
  - the netlist has a .SUBCKT CELL and at least one device;
  - every npn13G2 has 4 terminals on 4 distinct nets; C, B and E are not the substrate net and are
    each either a subcircuit pin or connected to another non-capacitor element (no floating emitter,
    the Magic failure); the 4th terminal is the substrate;
  - every text label in the GDS top cell on a pin-text layer (Metal1..TopMetal2 /25, NWell 31/25) is
    a pin of the subcircuit (case-insensitive).
CC mode gives capacitances only: coupling C between signal nets and C from each net to the
substrate (kpex's VSUBS folded into the substrate net); no parasitic R, no inductance.
kpex's own LVS against a generated dummy schematic logs "Netlists don't match"; that is expected
and not used here.

Exit status: 0 checks pass, 1 a check failed, 2 kpex or its netlist missing.
"""
import argparse
import hashlib
from collections import Counter
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from afcml import cdl
from afcml.kitenv import kit_env

REPO = Path(__file__).resolve().parent.parent
PEX_VENV = Path(os.environ.get("PEX_VENV", REPO / "build" / "venv-pex"))
SUBSTRATE_NAMES = {"sub!", "vsubs", "sub", "0", "gnd!"}
PIN_TEXT_LAYERS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25), (31, 25)]
# terminal counts of kit devices as they appear in kpex netlists (X... lines, model last before params)
DEVICE_PINS = {"npn13g2": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "sg13_lv_nmos": 4,
               "sg13_lv_pmos": 4, "rsil": 3, "rppd": 3, "rhigh": 3, "ptap1": 2, "ntap1": 2}


def ensure_kpex():
    kpex = PEX_VENV / "bin" / "kpex"
    if kpex.exists():
        return kpex
    r = subprocess.run(["bash", str(REPO / "mk" / "pex_venv.sh")], stdout=subprocess.PIPE,
                       stderr=subprocess.PIPE, text=True, env=dict(os.environ, PEX_VENV=str(PEX_VENV)))
    if r.returncode != 0 or not kpex.exists():
        raise RuntimeError(f"mk/pex_venv.sh failed: {r.stderr.strip()[-500:]}")
    return kpex




_LABEL_SCRIPT = r"""
import json, sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.cell(sys.argv[2])
out = []
if top is not None:
    for (l, d) in json.loads(sys.argv[3]):
        li = ly.find_layer(l, d)
        if li is None:
            continue
        for s in top.shapes(li).each():
            if s.is_text():
                out.append([s.text_string, l, d])
print(json.dumps({"found": top is not None, "labels": out}))
"""


def gds_labels(gds, top):
    """Pin labels drawn in the top cell itself (text on */25 layers)."""
    py = PEX_VENV / "bin" / "python"
    r = subprocess.run([str(py), "-c", _LABEL_SCRIPT, str(gds), top, json.dumps(PIN_TEXT_LAYERS)],
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"reading labels failed: {r.stderr.strip()[-300:]}")
    return json.loads(r.stdout)


def read_spice(text):
    """Return {subckt: {"pins": [...], "elements": [(name, [tokens])]}} with '+' lines joined."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    subs, cur = {}, None
    for s in lines:
        tok = s.split()
        key = tok[0].lower()
        if key == ".subckt":
            cur = tok[1]
            subs[cur] = {"pins": [t for t in tok[2:] if "=" not in t], "elements": []}
        elif key == ".ends":
            cur = None
        elif cur is not None and not key.startswith("."):
            subs[cur]["elements"].append((tok[0], tok[1:]))
    return subs


def _element_model(name, toks):
    """(model, nets) for an X/Q/M/R/C line; model None for plain C/R values."""
    pos = [t for t in toks if "=" not in t]
    kind = name[0].upper()
    if kind in "XQM":
        return pos[-1], pos[:-1]
    if kind in "CR":
        if len(pos) >= 3 and not re.match(r"^[-+]?[0-9.]", pos[-1]):
            return pos[-1], pos[:-1]
        return None, pos[:2]
    return None, pos


def check_netlist(text, top, labels, diodes=0):
    """`diodes`: how many npn13G2 the schematic connects as diodes (C = B); exactly that many
    may show C = B in the extraction, every other terminal pair must be distinct."""
    subs = read_spice(text)
    res = {"ok": True, "problems": [], "devices": {}, "parasitics": {}, "npn": []}

    def bad(msg):
        res["ok"] = False
        res["problems"].append(msg)

    sub = subs.get(top)
    if sub is None:
        bad(f"no .SUBCKT {top} in netlist")
        return res
    pins = sub["pins"]
    res["pins"] = pins
    pins_l = {p.lower() for p in pins}
    subst = [p for p in pins if p.lower() in SUBSTRATE_NAMES]
    res["substrate_net"] = subst[0] if subst else None

    # connectivity by non-capacitor elements
    degree = {}
    devs = []
    n_cc = n_cg = n_r = n_l = 0
    c_total = 0.0
    for name, toks in sub["elements"]:
        model, nets = _element_model(name, toks)
        kind = name[0].upper()
        if kind == "C" and model is None:
            a, b = [n.lower() for n in nets[:2]]
            val = _num(toks[2]) if len(toks) > 2 else None
            if a in SUBSTRATE_NAMES or b in SUBSTRATE_NAMES:
                n_cg += 1
            else:
                n_cc += 1
            c_total += val or 0.0
            continue
        if kind == "R" and model is None:
            n_r += 1
        if kind == "L":
            n_l += 1
        devs.append((name, model, nets))
        for n in nets:
            degree[n.lower()] = degree.get(n.lower(), 0) + 1
        if model:
            res["devices"][model] = res["devices"].get(model, 0) + 1
    res["parasitics"] = {"engine": "kpex 2.5D", "mode": "CC", "coupling_capacitors": n_cc,
                         "ground_capacitors": n_cg, "total_capacitance_fF": round(c_total * 1e15, 4),
                         "parasitic_resistors": n_r, "inductors": n_l,
                         "included": ["coupling C between nets", "C to substrate"],
                         "not_included": ["parasitic R (CC mode has none)", "inductance"]}
    if not devs:
        bad("no devices in the extracted subcircuit")
    for name, model, nets in devs:
        if model and model.lower() in DEVICE_PINS and len(nets) != DEVICE_PINS[model.lower()]:
            bad(f"{name} {model}: {len(nets)} terminals, expected {DEVICE_PINS[model.lower()]}")
        if not model or model.lower() != "npn13g2":
            continue
        entry = {"name": name, "nets": dict(zip(("C", "B", "E", "BN"), nets))}
        res["npn"].append(entry)
        if len(nets) != 4:
            continue
        distinct = len({n.lower() for n in nets})
        if distinct == 3 and nets[0].lower() == nets[1].lower():
            diodes -= 1
            if diodes < 0:
                bad(f"{name}: C and B on one net {nets[0]}, more diodes than the schematic has")
        elif distinct != 4:
            bad(f"{name}: terminals not on 4 distinct nets {nets}")
        for t, n in zip(("C", "B", "E"), nets[:3]):
            nl = n.lower()
            if nl in SUBSTRATE_NAMES:
                bad(f"{name}: {t} on substrate net {n}")
            elif nl not in pins_l and degree.get(nl, 0) < 2:
                bad(f"{name}: {t} on net {n}, which is no pin and touches no other device (floating)")
        if nets[3].lower() not in SUBSTRATE_NAMES:
            bad(f"{name}: substrate terminal on {nets[3]}, not on the substrate")
    missing = sorted({lab for lab, _, _ in labels if lab.lower() not in pins_l})
    res["labels"] = sorted({lab for lab, _, _ in labels})
    if missing:
        bad(f"labelled pins not in .SUBCKT {top}: {missing}")
    return res


def schematic_diodes(top):
    """Diode-connected npn13G2 (C = B) in the cell's hand-written CDL (cells/TOP/TOP.cdl), if any."""
    path = REPO / "cells" / top / f"{top}.cdl"
    if not path.exists():
        return 0
    return sum(1 for d in cdl.read(path).devices
               if d.model == "npn13G2" and d.nets["C"].lower() == d.nets["B"].lower())


def canonical(text, top):
    """The extracted netlist in a form that depends on its circuit only: kpex numbers internal nets
    and devices in an order that changed between runs on one GDS (afcml_mux2_1: the tail net $12
    or $13, three npn13G2 in another order), and the simulator's matrix follows the text.  Internal
    nets are named by colour refinement of the circuit graph (each round a net takes the sorted
    list of its elements: model, parameters, terminal, the names or colours of the other terminals,
    capacitor values), numbered in the order of their colours; pins sorted; devices and capacitors
    sorted.  Returns (text, tied nets): nets whose colours stay equal keep kpex's relative order."""
    sub = read_spice(text).get(top)
    if sub is None:
        return text, []
    elems = []
    for name, toks in sub["elements"]:
        model, nets = _element_model(name, toks)
        rest = [t for t in toks if t not in nets and t != model]
        elems.append((name[0].upper(), model or "", nets, " ".join(rest)))
    inner = list(dict.fromkeys(n for e in elems for n in e[2] if n.replace("\\", "").startswith("$")))
    colour = {n: "" for n in inner}

    def name_of(n):
        return colour[n] if n in colour else "=" + n
    for _ in range(len(inner)):
        sig = {n: [] for n in inner}
        for kind, model, nets, rest in elems:
            for k, n in enumerate(nets):
                if n in sig:
                    others = [name_of(m) for j, m in enumerate(nets) if j != k]
                    sig[n].append((kind, model, rest, k if kind != "C" else 0,
                                   tuple(sorted(others) if kind == "C" else others)))
        new = {n: hashlib.sha1(repr(sorted(sig[n])).encode()).hexdigest() for n in inner}
        settled = len(set(new.values())) == len(set(colour.values()))
        colour = new
        if settled:
            break
    order = sorted(inner, key=lambda n: colour[n])
    shared = Counter(colour.values())
    ties = [n for n in order if shared[colour[n]] > 1]
    rename = {n: f"\\${k + 1}" for k, n in enumerate(order)}

    def line(kind, model, nets, rest):
        nets = [rename.get(n, n) for n in nets]
        return kind, " ".join(x for x in (" ".join(sorted(nets) if kind == "C" else nets), model, rest) if x)
    body = sorted(line(*e) for e in elems)
    count: dict[str, int] = {}
    out = [f"* {top}: klayout-pex netlist in canonical order (afcml.pex)",
           f".SUBCKT {top} " + " ".join(sorted(sub["pins"], key=str.lower))]
    for kind, txt in body:
        count[kind] = count.get(kind, 0) + 1
        out.append(f"{'Cext_' if kind == 'C' else kind + '$'}{count[kind]} {txt}")
    out.append(f".ENDS {top}")
    return "\n".join(out) + "\n", ties


def _num(s):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(meg|[fpnumkgaFPNUMKGA])?", s.strip())
    if not m:
        return None
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "a": 1e-18}
    return float(m.group(1)) * scale.get((m.group(2) or "").lower(), 1.0)


def run_pex(gds, top, out_dir, netlist):
    gds, out_dir, netlist = Path(gds).resolve(), Path(out_dir).resolve(), Path(netlist).resolve()
    rep = {"cell": top, "gds": str(gds), "status": "error", "netlist": None, "runtime": None}
    if not gds.is_file():
        rep["message"] = f"GDS not found: {gds}"
        return rep, 2
    try:
        kpex = ensure_kpex()
    except RuntimeError as e:
        rep["message"] = str(e)
        return rep, 2
    out_dir.mkdir(parents=True, exist_ok=True)
    work = out_dir / f"{gds.stem}__{top}"
    produced = work / f"{top}_k25d_pex_netlist.spice"
    if produced.exists():
        produced.unlink()
    cmd = [str(kpex), "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", top, "--2.5D",
           "--mode", "CC", "--out-dir", str(out_dir), "--tool-version-checks", "warn"]
    rep["command"] = " ".join(cmd)
    t0 = time.time()
    p = subprocess.run(cmd, env=kit_env(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    rc, out = p.returncode, p.stdout
    rep["runtime"] = round(time.time() - t0, 2)
    rep["kpex_exit_code"] = rc
    (out_dir / "afcml_kpex_stdout.log").write_text(out or "")
    if not produced.is_file():
        cands = [c for c in out_dir.rglob("*_k25d_pex_netlist.spice") if c.stat().st_mtime >= t0 - 1]
        if len(cands) != 1:
            rep["message"] = f"kpex netlist not found (exit {rc}); see afcml_kpex_stdout.log"
            return rep, 2
        produced = cands[0]
    rep["kpex_netlist"] = str(produced)
    try:
        lab = gds_labels(gds, top)
    except RuntimeError as e:
        rep["message"] = str(e)
        return rep, 2
    chk = check_netlist(produced.read_text(), top, lab["labels"], schematic_diodes(top))
    rep.update({k: chk[k] for k in chk if k != "ok"})
    if rc != 0:
        chk["ok"] = False
        rep["problems"].append(f"kpex exit code {rc}")
    netlist.parent.mkdir(parents=True, exist_ok=True)
    text, ties = canonical(produced.read_text(), top)
    rep["tied_nets"] = ties
    netlist.write_text(text)
    rep["netlist"] = str(netlist)
    rep["status"] = "pass" if chk["ok"] else "fail"
    return rep, 0 if chk["ok"] else 1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--report", help="JSON report (default: OUT.spice with .json suffix)")
    a = ap.parse_args(argv)
    rep, code = run_pex(a.gds, a.top, a.out_dir, a.netlist)
    report = Path(a.report) if a.report else Path(a.netlist).with_suffix(".json")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps(rep, indent=2) + "\n")
    msg = f"PEX {a.top}: {rep['status']}"
    if rep.get("parasitics"):
        p = rep["parasitics"]
        msg += f" Cc={p['coupling_capacitors']} Cg={p['ground_capacitors']} R={p['parasitic_resistors']}"
    if rep.get("problems"):
        msg += " | " + "; ".join(rep["problems"])
    if rep.get("message"):
        msg += f" ({rep['message']})"
    print(msg, f"[{rep['runtime']} s]", file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main())
