"""Simulation stage: schematic (CDL) or extracted (klayout-pex) cell netlist -> ngspice checks.

    python -m afcml.sim --cell afcml_bufd_1 --netlist cells/afcml_bufd_1/afcml_bufd_1.cdl
        --corner typ --out build/sim/afcml_bufd_1_typ.json

One ngspice process per cell x corner.  Every bench includes the replica bias cell
(cells/afcml_bias/afcml_bias.cdl by default) driving VBP/VBN/VREF, so the bias loop is part of
every check.

Buffer cells (pins A Y YB VBP VBN VREF VDD VSS) get
  * a DC bench: ideal A = VDD-dV and A = VDD, each output loaded by a copy of the cell;
  * a transient bench: a copy of the cell drives A (from an ideal PWL), the DUT drives one copy of
    the cell on Y and one on YB.
and the checks: truth table, swing per output vs dV (tolerance from tech/supply.yaml), delay
A->Y and A->YB (rise and fall, at the mid level of each waveform), largest Vce of every HBT of
the deck in every DC state and over the transient, ngspice SOA warnings, power from VDD.

Logic cells (cell.yaml kind: logic with a function other than the plain buffer's; the function is
read from cells/CELL/cell.yaml or --cell-yaml: boolean expressions in the input pins with ! & ^ |)
get, in one ngspice run of three circuits (see logic_deck):
  * the bias cell alone (its operating point sets VBP/VBN/VREF of both benches);
  * a DC bench: a sweep over every input combination (ideal inputs), each output loaded by a
    copy of the cell set up as a buffer from its first input;
  * a transient bench: a copy of the cell (set up as a buffer) drives each input; per segment the
    other inputs are held at a sensitising setting and one input pulses, so every input -> output
    path it controls is measured (rise and fall, at the mid level of each waveform).
and the checks: every output of every state against VDD / VDD-dV, worst eye per output over the
truth table, transient swing, delays, the stated supply current (tail + follower sinks), largest
Vce of every HBT per state and over the transient, smallest Vce of a conducting DUT HBT, ngspice
SOA warnings, power.

Tie cells (cell.yaml kind: tie, function Y: "1" or "0") get an operating point with the tie cell
driving TIE_FANOUT buffer inputs: Y at its level, the buffers reading it, the supply current.

The bias cell itself (--cell afcml_bias) gets a start-up / stability bench: three copies with
different VBP line capacitances, a VDD ramp, a current kick on VBP, and DC checks of its outputs.

Exit status: 0 all checks pass, 1 a check failed, 2 netlist / usage / simulator error.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parent.parent
SUPPLY_YAML = REPO / "tech" / "supply.yaml"
BIAS_CDL = REPO / "cells" / "afcml_bias" / "afcml_bias.cdl"

BUFFER_PINS = ["A", "Y", "YB", "VBP", "VBN", "VREF", "VDD", "VSS"]
BIAS_PINS = ["VBP", "VBN", "VREF", "VDD", "VSS"]
HBT_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RES_MODELS = {"rsil", "rppd", "rhigh"}
TAP_MODELS = {"ptap1", "ntap1"}
# nets that mean "substrate": mapped to the global ground node 0 (VSS is 0 in every bench)
SUBSTRATE_NETS = {"sub!", "vsubs", "vsub", "gnd!"}


class NetlistError(Exception):
    """The netlist cannot be used (missing subckt or pin, unknown device line)."""


class SimError(Exception):
    """ngspice failed or produced no usable result."""


# --------------------------------------------------------------------------------------------
# netlist handling
# --------------------------------------------------------------------------------------------
@dataclass
class Subckt:
    name: str
    pins: list[str]
    body: list[str] = field(default_factory=list)   # ngspice lines
    hbts: list[tuple[str, str, str, str]] = field(default_factory=list)  # (inst, c, b, e)
    children: list[tuple[str, str, list[str]]] = field(default_factory=list)  # (inst, subckt, nodes)


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:].strip()
            continue
        # inline comments ($ in CDL/ngspice, ; in ngspice)
        s = re.split(r"\s[$;]", s, maxsplit=1)[0]
        out.append(s)
    return out


def _map_node(n: str) -> str:
    # KLayout names unlabelled nets "\$8"; in ngspice's control language "$8" is a variable
    # reference, so an extracted internal node such as that becomes "nd8"
    if "$" in n:
        return "nd" + n.replace("\\", "").replace("$", "")
    return "0" if n.lower() in SUBSTRATE_NETS else n


def _split_params(tokens: list[str]) -> tuple[list[str], list[str]]:
    """Split tokens into positional part and key=value part (tokens may be 'k', '=', 'v')."""
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    toks = joined.split()
    pos = [t for t in toks if "=" not in t]
    par = [t for t in toks if "=" in t]
    return pos, par


def _fmt_params(par: list[str]) -> str:
    out = []
    for p in par:
        k, v = p.split("=", 1)
        out.append(f"{k.lower()}={v}")
    return " ".join(out)


def _convert_line(line: str, lineno_hint: str) -> tuple[str | None, tuple | None]:
    """Convert one CDL / ngspice device line to ngspice.  Returns (line, info) where info is
    ('hbt', inst, c, b, e) or ('x', inst, subckt, nodes) or None."""
    toks = line.split()
    name = toks[0]
    kind = name[0].upper()
    pos, par = _split_params(toks[1:])
    low = [p.lower() for p in pos]
    if kind == "Q":
        idx = next((i for i, t in enumerate(low) if t in HBT_MODELS), None)
        if idx is None:
            raise NetlistError(f"{lineno_hint}: bipolar line without a known HBT model: {line}")
        nodes = [_map_node(n) for n in pos[:idx]]
        if len(nodes) == 3:
            nodes.append("0")
        if len(nodes) != 4:
            raise NetlistError(f"{lineno_hint}: bipolar line needs C B E [S]: {line}")
        inst = "X" + name
        return (f"{inst} {' '.join(nodes)} {low[idx]} {_fmt_params(par)}",
                ("hbt", inst.lower(), nodes[0], nodes[1], nodes[2]))
    if kind == "M":
        if len(pos) < 5:
            raise NetlistError(f"{lineno_hint}: MOS line needs D G S B MODEL: {line}")
        nodes = [_map_node(n) for n in pos[:4]]
        return f"X{name} {' '.join(nodes)} {low[4]} {_fmt_params(par)}", None
    if kind == "R" and len(pos) >= 4 and low[3] in RES_MODELS:
        nodes = [_map_node(n) for n in pos[:3]]
        return f"X{name} {' '.join(nodes)} {low[3]} {_fmt_params(par)}", None
    if kind == "R" and len(pos) >= 3 and any(t in TAP_MODELS for t in low):
        # substrate / well tap: an ideal connection
        a, b = _map_node(pos[0]), _map_node(pos[1])
        return f"R{name}_tap {a} {b} 1m", None
    if kind == "X":
        # ngspice subckt instance (extracted netlists): last positional is the subckt/model name
        sub = low[-1]
        nodes = [_map_node(n) for n in pos[:-1]]
        if sub in TAP_MODELS and len(nodes) == 2:
            # extracted substrate / well tap: an ideal connection, as for the CDL form
            return f"R{name[1:].replace('$', '_')}_tap {nodes[0]} {nodes[1]} 1m", None
        if sub in HBT_MODELS:
            if len(nodes) == 3:
                nodes.append("0")
            return (f"{name} {' '.join(nodes)} {sub} {_fmt_params(par)}",
                    ("hbt", name.lower(), nodes[0], nodes[1], nodes[2]))
        return f"{name} {' '.join(nodes)} {pos[-1]} {_fmt_params(par)}", ("x", name.lower(), sub, nodes)
    if kind in "RCLDVI":
        toks2 = [toks[0]] + [_map_node(t) if "=" not in t else t for t in toks[1:]]
        return " ".join(toks2), None
    raise NetlistError(f"{lineno_hint}: unsupported device line: {line}")


def read_netlist(path: Path) -> dict[str, Subckt]:
    """Read a CDL or ngspice netlist and return its subckts (keys lower case), converted."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise NetlistError(f"cannot read netlist {path}: {e}") from e
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for i, line in enumerate(_logical_lines(text)):
        hint = f"{path}"
        low = line.lower()
        if low.startswith(".subckt"):
            toks = line.split()
            if len(toks) < 2:
                raise NetlistError(f"{hint}: bad .SUBCKT line: {line}")
            pins = [t for t in toks[2:] if "=" not in t]
            cur = Subckt(toks[1], pins)
            continue
        if low.startswith(".ends"):
            if cur is not None:
                subs[cur.name.lower()] = cur
            cur = None
            continue
        if low.startswith("."):
            continue  # .global, .param, .end ...
        if cur is None:
            continue  # top-level device lines are ignored
        conv, info = _convert_line(line, hint)
        cur.body.append(conv)
        if info and info[0] == "hbt":
            cur.hbts.append(info[1:])
        elif info and info[0] == "x":
            cur.children.append(info[1:])
    return subs


def get_subckt(subs: dict[str, Subckt], name: str, pins_needed: list[str], path) -> Subckt:
    sc = subs.get(name.lower())
    if sc is None:
        raise NetlistError(f"{path}: no .SUBCKT {name} (found: {', '.join(s.name for s in subs.values()) or 'none'})")
    have = {p.upper() for p in sc.pins}
    missing = [p for p in pins_needed if p not in have]
    if missing:
        raise NetlistError(f"{path}: subckt {sc.name} lacks pin(s) {', '.join(missing)} "
                           f"(has {' '.join(sc.pins)}; needs {' '.join(pins_needed)})")
    return sc


# pins a cell may have beyond the required ones, and the pin whose net they take in a bench
# (the NWell net VNW is tied to VDD by the tap cells, the substrate to VSS)
OPTIONAL_PINS = {"VNW": "VDD", "VSUB": "VSS", "VSUBS": "VSS", "SUB": "VSS", "SUB!": "VSS", "GND!": "VSS"}


def full_conn(sc: Subckt, conn: dict[str, str], where) -> dict[str, str]:
    """conn completed with the optional pins; an unknown extra pin is an error, not a floating net."""
    out = dict(conn)
    for p in sc.pins:
        P = p.upper()
        if P in out:
            continue
        if P in OPTIONAL_PINS and OPTIONAL_PINS[P] in conn:
            out[P] = conn[OPTIONAL_PINS[P]]
        else:
            raise NetlistError(f"{where}: subckt {sc.name} has pin {p} that the bench does not know "
                               f"(known: {', '.join(list(conn) + list(OPTIONAL_PINS))})")
    return out


def instance(inst: str, sc: Subckt, conn: dict[str, str]) -> str:
    """X line connecting sc's pins by name (conn must come from full_conn)."""
    return f"{inst} {' '.join(conn[p.upper()] for p in sc.pins)} {sc.name}"


def hbt_paths(inst: str, sc: Subckt, conn: dict[str, str], subs: dict[str, Subckt],
              prefix: str = "") -> list[tuple[str, str, str, str]]:
    """(hbt path, c-net, b-net, e-net) with nets as they appear in the ngspice raw file."""
    path = (prefix + "." if prefix else "") + inst.lower()
    pinmap = {p.lower(): conn[p.upper()] for p in sc.pins}

    def net(n: str) -> str:
        n = n.lower()
        if n == "0":
            return "0"
        if n in pinmap:
            return pinmap[n].lower()
        return f"{path}.{n}"

    out = [(f"{path}.{h[0]}", net(h[1]), net(h[2]), net(h[3])) for h in sc.hbts]
    for cinst, csub, cnodes in sc.children:
        child = subs.get(csub)
        if child is None:
            continue
        cconn = {p.upper(): net(n) for p, n in zip(child.pins, cnodes)}
        out += hbt_paths(cinst, child, cconn, subs, path)
    return out


def subckt_text(sc: Subckt, subs: dict[str, Subckt], done: set[str] | None = None) -> str:
    done = done if done is not None else set()
    parts = []
    for _, csub, _ in sc.children:
        if csub in subs and csub not in done:
            done.add(csub)
            parts.append(subckt_text(subs[csub], subs, done))
    parts.append(f".subckt {sc.name} {' '.join(sc.pins)}\n" + "\n".join(sc.body) + f"\n.ends {sc.name}")
    return "\n".join(parts)


# --------------------------------------------------------------------------------------------
# ngspice raw (ascii) reader
# --------------------------------------------------------------------------------------------
def read_raw(path: Path) -> dict[str, list[float]]:
    lines = Path(path).read_text().splitlines()
    nvar = npts = 0
    names: list[str] = []
    i = 0
    while i < len(lines):
        l = lines[i]
        if l.startswith("No. Variables:"):
            nvar = int(l.split(":")[1])
        elif l.startswith("No. Points:"):
            npts = int(l.split(":")[1])
        elif l.startswith("Variables:"):
            for j in range(nvar):
                names.append(lines[i + 1 + j].split()[1])
            i += nvar
        elif l.startswith("Values:"):
            i += 1
            break
        i += 1
    vals = " ".join(lines[i:]).split()
    data = {n: [] for n in names}
    k = 0
    for _ in range(npts):
        k += 1  # point index
        for n in names:
            data[n].append(float(vals[k].split(",")[0]))
            k += 1
    out = {}
    for n, v in data.items():
        key = n.lower()
        m = re.fullmatch(r"v\((.*)\)", key)
        if m:
            key = m.group(1)
        out[key] = v
    return out


def nv(data: dict[str, list[float]], net: str) -> list[float] | float:
    if net == "0":
        n = len(next(iter(data.values())))
        return [0.0] * n
    if net not in data:
        raise SimError(f"node {net} missing from simulator output")
    return data[net]


# --------------------------------------------------------------------------------------------
# waveforms
# --------------------------------------------------------------------------------------------
def crossing(t: list[float], v: list[float], level: float, rising: bool, t0: float, t1: float):
    for i in range(1, len(t)):
        if t[i] < t0 or t[i - 1] > t1:
            continue
        a, b = v[i - 1], v[i]
        if rising and a < level <= b or (not rising) and a > level >= b:
            return t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
    return None


def value_at(t: list[float], v: list[float], tx: float) -> float:
    for i in range(1, len(t)):
        if t[i] >= tx:
            a = (tx - t[i - 1]) / (t[i] - t[i - 1]) if t[i] > t[i - 1] else 1.0
            return v[i - 1] + a * (v[i] - v[i - 1])
    return v[-1]


def window(t, v, t0, t1):
    return [x for tt, x in zip(t, v) if t0 <= tt <= t1]


def integrate(t, v, t0, t1):
    s = 0.0
    for i in range(1, len(t)):
        if t[i - 1] >= t0 and t[i] <= t1:
            s += 0.5 * (v[i] + v[i - 1]) * (t[i] - t[i - 1])
    return s


# --------------------------------------------------------------------------------------------
# deck building
# --------------------------------------------------------------------------------------------
def load_supply(path: Path = SUPPLY_YAML) -> dict:
    with open(path) as f:
        return yaml.safe_load(f)


def header(sup: dict, corner: str) -> str:
    c = sup["corners"][corner]
    return (f"* afcml.sim deck, corner {corner}\n"
            f".lib cornerHBT.lib {c['hbt']}\n.lib cornerMOShv.lib {c['mos']}\n"
            f".lib cornerRES.lib {c['res']}\n.temp {c['temp']}\n"
            f".option warn=1 maxwarns=400\n"
            # extracted cells carry metal that touches no device (a pass-through track such
            # as SLEEP): 10 Gohm to ground (0.33 nA per node at VDD) keeps those capacitor-only
            # nodes from making the DC matrix singular; with gmin 1e-11 the extracted bias cell
            # finds its operating point at the slow corner (1e12 alone did not)
            f".option rshunt=1e10 gmin=1e-11\n")



# operating-point hints for the bias cell's internal nets (used only where the net exists);
# offsets from VDD (positive numbers are below VDD) or absolute (key with "abs")
BIAS_NODESET = {"vl": ("vdd", 1.0), "cr": ("vdd", 1.0), "ta": ("vdd", 1.0, -0.82), "te": ("vdd", 0.0, -0.85),
                "tr": ("vdd", 0.0, -1.65),
                "n1": ("vdd", 0.0, -0.5), "n2": ("vdd", 0.0, -0.5), "m1": ("abs", 1.3)}


def bias_nodesets(inst: str, bias: Subckt, vdd: float, dv: float, pins: dict[str, str]) -> list[str]:
    """.nodeset lines for the bias cell outputs and its known internal nets."""
    out = [f".nodeset v({pins['VBP']})={vdd - 1.9:.3f} v({pins['VBN']})=1.4 v({pins['VREF']})={vdd - dv / 2:.3f}"]
    nets = set()
    for line in bias.body:
        nets.update(t.lower() for t in line.split()[1:] if "=" not in t)
    pinset = {p.lower() for p in bias.pins}
    for n, spec in BIAS_NODESET.items():
        if n not in nets or n in pinset:
            continue
        if spec[0] == "abs":
            v = spec[1]
        else:
            v = vdd - spec[1] * dv + (spec[2] if len(spec) > 2 else 0.0)
        out.append(f".nodeset v({inst.lower()}.{n})={v:.3f}")
    return out


# A bench's bias outputs are ideal sources (VBPS, VBNS, VREFS) set to the bias cell's own operating
# point: after an `op` of the bias cell alone (bias_alone), BIAS_FROM_OP keeps its outputs and
# BIAS_SET, after the bench circuit is sourced, sets the sources to them.
BIAS_FROM_OP = ["let vbp0 = v(vbp)", "let vbn0 = v(vbn)", "let vref0 = v(vref)",
                'set vbp0 = "$&vbp0"', 'set vbn0 = "$&vbn0"', 'set vref0 = "$&vref0"']
BIAS_SET = ["alter VBPS dc = $vbp0", "alter VBNS dc = $vbn0", "alter VREFS dc = $vref0"]


def bias_alone(bias: Subckt, subs: dict, sup: dict, corner: str) -> tuple[list[str], dict[str, str]]:
    """The bias cell alone on its own supply (outputs vbp, vbn, vref) with its operating-point
    hints, and its connections: the circuit whose `op` sets a bench's bias sources."""
    vdd, dv = sup["vdd"], sup["dv"]
    bconn = full_conn(bias, {"VBP": "vbp", "VBN": "vbn", "VREF": "vref", "VDD": "vddb", "VSS": "0"}, "bias")
    return [header(sup, corner), subckt_text(bias, subs), f"VDDB vddb 0 {vdd}",
            instance("XBIAS", bias, bconn)] + bias_nodesets("XBIAS", bias, vdd, dv, bconn), bconn


BIAS_CLINES = [0.0, 2e-12, 20e-12]
B_RAMP, B_KICK, B_STOP = 50e-9, 1500e-9, 2500e-9


def bias_deck(bias: Subckt, sup: dict, corner: str, subs_all: dict) -> tuple[str, list]:
    vdd = sup["vdd"]
    b = [header(sup, corner), subckt_text(bias, subs_all)]
    b.append(f"VDD vdd 0 DC {vdd} PWL(0 0 {B_RAMP} {vdd})")
    hbts = []
    for k, cl in enumerate(BIAS_CLINES):
        cn = full_conn(bias, {"VBP": f"vbp{k}", "VBN": f"vbn{k}", "VREF": f"vref{k}", "VDD": "vdd",
                              "VSS": "0"}, "bias")
        b.append(instance(f"XB{k}", bias, cn))
        b += bias_nodesets(f"XB{k}", bias, vdd, sup["dv"], cn)
        if cl > 0:
            b.append(f"CL{k} vbp{k} vdd {cl}")
        # a 20 uA, 2 ns current kick into VBP to look at the loop's settling
        b.append(f"IK{k} vbp{k} 0 PULSE(0 20u {B_KICK} 100p 100p 2n 1)")
        hbts += hbt_paths(f"XB{k}", bias, cn, subs_all)
    # start-up: VDD ramps from 0 V, so the transient's own t=0 operating point is the all-off
    # state; `uic` (every capacitor at 0 V) stalled ngspice at 1 ps on the extracted netlist
    b.append(f".control\nset filetype=ascii\nop\nwrite dc.raw all\n"
             f"tran 0.1n {B_STOP} 0 0.5n\nwrite tran.raw all\n.endc\n.end\n")
    return "\n".join(b), hbts


# --------------------------------------------------------------------------------------------
# running
# --------------------------------------------------------------------------------------------
def run_ngspice(deck: str, work: Path, extra: dict[str, str] | None = None) -> tuple[str, float]:
    """Run DECK in WORK; (log, seconds). No wall-clock limit: a run is bounded by ngspice's own
    counts, the iteration limits itl1 (DC) and itl4 (per transient time point) and the smallest
    time step, past which it stops with 'timestep too small' (a failure here, as is any error)."""
    work.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = "ihp-sg13g2"      # the machine default PDK is sky130A: never inherit it
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.exists():
        raise SimError(f"missing {spiceinit} (set PDK_ROOT)")
    shutil.copy(spiceinit, work / ".spiceinit")
    for f in work.glob("*.raw"):
        f.unlink()
    (work / "deck.sp").write_text(deck)
    for name, text in (extra or {}).items():
        (work / name).write_text(text)
    # make runs one ngspice per core. The kit's OSDI models (psp103, r3_cmc) are evaluated in an
    # OpenMP loop whose idle threads spin by default: measured on or2_1 typ, 56 s CPU with spinning
    # against 4.2 s with passive waiting (same iterations, same result).
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK=pdk, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    t0 = time.time()
    try:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env, capture_output=True,
                           text=True)
    except FileNotFoundError as e:
        raise SimError("ngspice not found on PATH") from e
    dt = time.time() - t0
    log = p.stdout + "\n" + p.stderr
    (work / "ngspice.log").write_text(log)
    fatal = [l for l in log.splitlines()
             if re.search(r"(?i)\berror\b|timestep too small|aborted|unknown subckt|could not find|"
                          r"cannot open", l)
             and "exceeded" not in l]
    if p.returncode != 0 or fatal:
        raise SimError(f"ngspice failed (rc {p.returncode}) in {work}: " + "; ".join(fatal[:5]))
    return log, dt


def raw(work: Path, name: str) -> dict[str, list[float]]:
    p = work / name
    if not p.exists():
        raise SimError(f"ngspice wrote no {name} in {work} (analysis failed; see ngspice.log)")
    return read_raw(p)


def soa_lines(log: str) -> list[str]:
    return [l.strip() for l in log.splitlines() if "exceeded" in l or re.search(r"\bSOA\b", l)]


def verdict(res: dict, fails: list[str], log: str, ignore=lambda line: False) -> dict:
    """The bench's record closed: ngspice's SOA warnings (but those `ignore` names) are failures too."""
    soa = [line for line in soa_lines(log) if not ignore(line)]
    res["soa_warnings"] = soa[:50]
    if soa:
        fails.append(f"ngspice SOA warnings: {len(soa)} (first: {soa[0]})")
    res["failures"] = fails
    res["pass"] = not fails
    return res


def vce_report(hbts, states: dict[str, dict]) -> dict:
    per = {}
    for path, c, b, e in hbts:
        rec = {}
        for sname, data in states.items():
            vc, ve, vb = nv(data, c), nv(data, e), nv(data, b)
            vce = [x - y for x, y in zip(vc, ve)]
            vbe = [x - y for x, y in zip(vb, ve)]
            rec[sname] = {"vce_max": max(vce), "vce_min": min(vce), "vbe_max": max(vbe)}
        per[path] = rec
    return per


def r6(x):
    return None if x is None else float(f"{x:.6g}")


# --------------------------------------------------------------------------------------------
# logic cells: bench driven by the cell.yaml function
# --------------------------------------------------------------------------------------------
class FunctionError(NetlistError):
    """A cell.yaml function expression cannot be parsed."""


def parse_expr(text: str):
    """Boolean expression with ! & ^ | (that precedence, as in C) and parentheses -> AST.
    AST: ('var', name) | ('not', a) | (op, a, b) with op in '&^|'."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\S", text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take(t=None):
        nonlocal pos
        tok = peek()
        if tok is None or (t is not None and tok != t):
            raise FunctionError(f"function '{text}': expected {t or 'a term'} at token {pos} ({tok})")
        pos += 1
        return tok

    def unary():
        tok = peek()
        if tok == "!":
            take()
            return ("not", unary())
        if tok == "(":
            take()
            e = binary(0)
            take(")")
            return e
        if tok is not None and re.fullmatch(r"[A-Za-z_]\w*", tok):
            take()
            return ("var", tok)
        raise FunctionError(f"function '{text}': unexpected token {tok!r}")

    ops = ["|", "^", "&"]

    def binary(level):
        if level == len(ops):
            return unary()
        e = binary(level + 1)
        while peek() == ops[level]:
            take()
            e = (ops[level], e, binary(level + 1))
        return e

    ast = binary(0)
    if pos != len(toks):
        raise FunctionError(f"function '{text}': trailing tokens {toks[pos:]}")
    return ast


def expr_vars(ast) -> set[str]:
    if ast[0] == "var":
        return {ast[1]}
    return set().union(*(expr_vars(a) for a in ast[1:]))


def eval_expr(ast, env: dict[str, int]) -> int:
    k = ast[0]
    if k == "var":
        return env[ast[1]]
    if k == "not":
        return 1 - eval_expr(ast[1], env)
    a, b = eval_expr(ast[1], env), eval_expr(ast[2], env)
    return {"&": a & b, "|": a | b, "^": a ^ b}[k]


@dataclass
class LogicSpec:
    inputs: list[str]          # in pin order of the subckt
    outputs: list[str]
    funcs: dict[str, tuple]    # output -> AST

    def value(self, out: str, env: dict[str, int]) -> int:
        return eval_expr(self.funcs[out], env)

    def states(self) -> list[dict[str, int]]:
        n = len(self.inputs)
        return [{x: (k >> (n - 1 - i)) & 1 for i, x in enumerate(self.inputs)} for k in range(2 ** n)]


def state_name(env: dict[str, int]) -> str:
    return "_".join(f"{x}{v}" for x, v in env.items())


def cell_desc(cell: str, path: Path | None = None) -> dict | None:
    p = Path(path) if path else REPO / "cells" / cell / "cell.yaml"
    if not p.exists():
        return None
    with open(p) as f:
        return yaml.safe_load(f)


def logic_spec(desc: dict, sc: Subckt | None = None) -> LogicSpec:
    fn = desc.get("function") or {}
    if not fn:
        raise FunctionError("cell.yaml has no function")
    funcs = {o: parse_expr(str(e)) for o, e in fn.items()}
    ins = sorted(set().union(*(expr_vars(a) for a in funcs.values())))
    pins = desc.get("pins") or {}
    order = [p for p in pins if p in ins] + [p for p in ins if p not in pins]
    if sc is not None:
        sp = [p.upper() for p in sc.pins]
        order = sorted(ins, key=lambda p: sp.index(p.upper()) if p.upper() in sp else 99)
    return LogicSpec(order, list(fn), funcs)


def driver_setting(spec: LogicSpec, x: str) -> tuple[dict[str, int], str, bool]:
    """Other inputs held so that some output follows input x: (held, output, inverted).
    A copy of the cell in that setting is a buffer from x (a driver or a load of the bench)."""
    others = [i for i in spec.inputs if i != x]
    for k in range(2 ** len(others)):
        held = {o: (k >> i) & 1 for i, o in enumerate(others)}
        for out in spec.outputs:
            v0 = spec.value(out, {**held, x: 0})
            v1 = spec.value(out, {**held, x: 1})
            if v0 != v1:
                return held, out, v1 == 0
    raise FunctionError(f"no output depends on input {x}")


def sensitising_segments(spec: LogicSpec) -> list[tuple[str, dict[str, int], list[str]]]:
    """For every input x, settings of the other inputs that make outputs depend on x; greedy cover
    of all outputs that depend on x at all.  -> [(x, held, outputs measured)]"""
    segs = []
    for x in spec.inputs:
        others = [i for i in spec.inputs if i != x]
        cands = []
        for k in range(2 ** len(others)):
            held = {o: (k >> (len(others) - 1 - i)) & 1 for i, o in enumerate(others)}
            sens = [o for o in spec.outputs
                    if spec.value(o, {**held, x: 0}) != spec.value(o, {**held, x: 1})]
            cands.append((held, sens))
        todo = set().union(*(set(s) for _, s in cands))
        while todo:
            held, sens = max(cands, key=lambda c: len(todo & set(c[1])))
            segs.append((x, held, [o for o in spec.outputs if o in sens and o in todo]))
            todo -= set(sens)
    return segs


# transient schedule of a logic bench: per segment the held inputs change at its start,
# the measured input rises at +L_RISE and falls at +L_FALL
L_SEG, L_RISE, L_FALL, L_TMAX = 1.35e-9, 0.45e-9, 0.9e-9, 4e-12
# input edges of the ideal source (a copy of the cell shapes them further)
T_SLEW = 20e-12
# first segment starts at L_T0 (the transient starts from its operating point)
L_T0 = 0.0


def _pwl(points: list[tuple[float, float]], t_stop: float) -> str:
    """PWL from (t, level) steps: each step ramps over T_SLEW starting at t."""
    t0, v0 = points[0]
    out = [(0.0, v0)]
    cur = v0
    for t, v in points[1:]:
        if v == cur:
            continue
        out.append((t, cur))
        out.append((t + T_SLEW, v))
        cur = v
    out.append((t_stop, cur))
    return "PWL(" + " ".join(f"{t:.4g} {v:.6g}" for t, v in out) + ")"


def logic_deck(cell: Subckt, bias: Subckt, sup: dict, corner: str, subs_all: dict,
               spec: LogicSpec, drv: Subckt | None = None) -> tuple[str, dict[str, str], list, dict]:
    """One ngspice run, three circuits: deck.sp (the bias cell alone, and the .control section),
    dc.cir (the DC bench) and tran.cir (the transient bench), loaded in turn by `source`.

    The bias cell's operating point is found first, alone; the benches then take VBP, VBN and VREF
    from ideal sources set (`alter`) to exactly those values.  With the bias cell in the same
    circuit as the bench's copies the operating point failed (gmin and source stepping; also with
    the copies behind one-way buffers, and with the tails brought up by continuation) at the slow
    corner for afcml_and2d_1 and at typ for afcml_fa_1, while the copies on ideal bias sources and
    the bias cell alone always converged.  So the bias loop sets every level of the checks, but
    its line loading and transient kick-back are the bias cell's own bench's business.

    `drv` (a buffer with pins A, Y, YB) drives the inputs and loads the outputs; without it a copy
    of the cell itself does, set up as a buffer from its first input."""
    vdd, dv = sup["vdd"], sup["dv"]
    lo, hi = vdd - dv, vdd
    lv = {0: lo, 1: hi}
    bdeck, bconn = bias_alone(bias, subs_all, sup, corner)      # the bias cell alone
    hb_bias = hbt_paths("XBIAS", bias, bconn, subs_all)

    def top() -> list[str]:
        b = [header(sup, corner)]
        if cell.name.lower() != bias.name.lower():
            b.append(subckt_text(cell, subs_all))
        if drv is not None and drv.name.lower() != cell.name.lower():
            b.append(subckt_text(drv, subs_all))
        b.append(f"VDD vdd 0 {vdd}\nVDDD vddd 0 {vdd}\nVDDT vddt 0 {vdd}\n"
                 f"VKHI khi 0 {hi}\nVKLO klo 0 {lo}\n"
                 f"VBPS vbp 0 {vdd - 1.9:.3f}\nVBNS vbn 0 1.4\nVREFS vref 0 {vdd - dv / 2:.4f}")
        return b

    common = {"VBP": "vbp", "VBN": "vbn", "VREF": "vref", "VSS": "0"}
    x0 = spec.inputs[0]
    held0, _, _ = driver_setting(spec, x0)

    def as_buffer(inp_net: str, prefix: str, held: dict[str, int]) -> dict[str, str]:
        if drv is not None:
            return {**common, "VDD": "vdd", "A": inp_net, "Y": f"{prefix}_y", "YB": f"{prefix}_yb"}
        cn = {**common, "VDD": "vdd", x0: inp_net}
        cn.update({i: ("khi" if v else "klo") for i, v in held.items()})
        cn.update({o: f"{prefix}_{o.lower()}" for o in spec.outputs})
        return cn

    # ---- DC bench: ideal inputs, DUT on its own supply, each output loaded by a copy of the cell
    # (its first input; the others held so that the copy is active)
    dci: dict[str, dict[str, str]] = {}
    dci["XDUT"] = {**common, "VDD": "vddd", **{i: f"in_{i.lower()}" for i in spec.inputs},
                   **{o: f"o_{o.lower()}" for o in spec.outputs}}
    for o in spec.outputs:
        dci[f"XL{o}"] = as_buffer(f"o_{o.lower()}", f"l{o.lower()}", held0)
    sub = {n: (cell if n == "XDUT" or drv is None else drv) for n in dci}
    dci = {n: full_conn(sub[n], cn, "cell") for n, cn in dci.items()}
    # ---- transient bench: a copy of the cell drives each input (ideal PWL into its first input,
    # the copy set up as a buffer), the DUT drives a copy of the cell on each output
    segs = sensitising_segments(spec)
    t_stop = L_T0 + L_SEG * len(segs)
    steps: dict[str, list[tuple[float, int]]] = {i: [] for i in spec.inputs}
    for k, (x, held, _) in enumerate(segs):
        t0 = L_T0 + k * L_SEG
        for i in spec.inputs:
            if i == x:
                steps[i] += [(t0, 0), (t0 + L_RISE, 1), (t0 + L_FALL, 0)]
            else:
                steps[i].append((t0, held[i]))
    for i in spec.inputs:
        steps[i][0] = (0.0, steps[i][0][1])
    tri: dict[str, dict[str, str]] = {}
    pwls = []
    dheld, dout, dinv = driver_setting(spec, x0) if drv is None else ({}, "Y", False)
    for i in spec.inputs:
        cn = as_buffer(f"p_{i.lower()}", f"d{i.lower()}", dheld)
        cn[dout] = f"t_{i.lower()}"
        tri[f"XDRV{i}"] = cn
        pts = [(t, lv[(1 - v) if dinv else v]) for t, v in steps[i]]
        pwls.append(f"VP{i} p_{i.lower()} 0 {_pwl(pts, t_stop)}")
    tri["XTDUT"] = {**common, "VDD": "vddt", **{i: f"t_{i.lower()}" for i in spec.inputs},
                    **{o: f"to_{o.lower()}" for o in spec.outputs}}
    for o in spec.outputs:
        tri[f"XTL{o}"] = as_buffer(f"to_{o.lower()}", f"tl{o.lower()}", held0)
    sub.update({n: (cell if n == "XTDUT" or drv is None else drv) for n in tri})
    tri = {n: full_conn(sub[n], cn, "cell") for n, cn in tri.items()}

    hb_dc, hb_tr = [], []
    for n, cn in dci.items():
        hb_dc += hbt_paths(n, sub[n], cn, subs_all)
    for n, cn in tri.items():
        hb_tr += hbt_paths(n, sub[n], cn, subs_all)

    # DC states: one sweep of a state index (continuation from one state to the next instead of
    # a fresh operating point per state); input k follows bit k of the index, MSB first
    nin = len(spec.inputs)
    dc = top() + [instance(n, sub[n], cn) for n, cn in dci.items()]
    dc.append("VSIDX sidx 0 0")
    for k, i in enumerate(spec.inputs):
        w = 2 ** (nin - 1 - k)
        pts = []
        for j in range(2 ** nin):
            v = lv[(j // w) % 2]
            pts += [f"{j - 0.3:g},{v:g}", f"{j + 0.3:g},{v:g}"]
        dc.append(f"BI{i} in_{i.lower()} 0 V = pwl(v(sidx), {', '.join(pts)})")
    dc += [".end", ""]
    tr = top() + [instance(n, sub[n], cn) for n, cn in tri.items()] + pwls + [".end", ""]
    # the transient writes only what the checks read: bench nets, supply current, HBT terminals
    keep = {f"t_{i.lower()}" for i in spec.inputs} | {f"to_{o.lower()}" for o in spec.outputs}
    for _, c, b_, e in hb_tr:
        keep |= {c, b_, e}
    keep.discard("0")
    vecs = " ".join(["i(vddt)"] + [f"v({x})" for x in sorted(keep)])
    bdeck.append("\n".join([
        ".control", "set filetype=ascii", "op", "write bias.raw all", *BIAS_FROM_OP,
        "source dc.cir", *BIAS_SET, f"dc VSIDX 0 {2 ** nin - 1} 1", "write dc.raw all",
        "source tran.cir", *BIAS_SET, f"tran 0.5p {t_stop} 0 {L_TMAX}", f"write tran.raw {vecs}",
        ".endc", ".end", ""]))
    names = [state_name(st) for st in spec.states()]
    meta = {"segments": segs, "t_stop": t_stop, "states": names, "hbt_dc": hb_dc, "hbt_tran": hb_tr,
            "hbt_bias": hb_bias}
    return "\n".join(bdeck), {"dc.cir": "\n".join(dc), "tran.cir": "\n".join(tr)}, \
        hb_dc + hb_tr + hb_bias, meta


def conducting_vce_min(hbts, states: dict[str, dict], vbe_on: float) -> tuple[float, str]:
    """Smallest Vce among HBTs that conduct (Vbe within 0.1 V of a conducting one) in DC states."""
    best, where = 1e9, ""
    for path, c, b_, e in hbts:
        for s, data in states.items():
            vce = nv(data, c)[0] - nv(data, e)[0]
            vbe = nv(data, b_)[0] - nv(data, e)[0]
            if vbe >= vbe_on - 0.1 and vce < best:
                best, where = vce, f"{path} in {s}"
    return best, where


def series_levels(hbts, vdd_net: str) -> dict[str, str]:
    """Series level of each HBT, counted from its tail: L1 sits on a tail (its emitter is no other
    HBT's collector), L(k+1) on the collector of an L(k) device; an HBT with its collector on VDD
    and its emitter on no HBT's collector is an emitter follower ("F")."""
    by_c: dict[str, list[str]] = {}
    for path, c, _, _ in hbts:
        by_c.setdefault(c, []).append(path)
    emitter = {path: e for path, _, _, e in hbts}
    coll = {path: c for path, c, _, _ in hbts}
    level: dict[str, str] = {}

    def depth(path: str, seen: frozenset) -> int:
        below = [q for q in by_c.get(emitter[path], []) if q not in seen]
        return 1 + max((depth(q, seen | {q}) for q in below), default=0)

    for path in emitter:
        if coll[path] == vdd_net and not by_c.get(emitter[path]):
            level[path] = "F"
        else:
            level[path] = f"L{depth(path, frozenset({path}))}"
    return level


def headroom(hbts, dc: dict[str, dict], vdd: float, vdd_net: str, vbe_on: float) -> dict:
    """Measured headroom budget per series level over the DC states: the smallest Vce of a
    conducting device and the largest Vce at each level, the lowest tail node (emitters of L1)
    and the largest load drop (VDD minus the lowest collector of the top level)."""
    lv = series_levels(hbts, vdd_net)
    out: dict = {}
    top = max((v for v in lv.values() if v != "F"), default=None, key=lambda v: int(v[1:]))
    tails, drop = [], 0.0
    for path, c, b_, e in hbts:
        rec = out.setdefault(lv[path], {"devices": 0, "vce_on_min": 1e9, "vce_max": -1e9})
        rec["devices"] += 1
        for data in dc.values():
            vc, vb, ve = nv(data, c)[0], nv(data, b_)[0], nv(data, e)[0]
            rec["vce_max"] = max(rec["vce_max"], vc - ve)
            if vb - ve >= vbe_on - 0.1:
                rec["vce_on_min"] = min(rec["vce_on_min"], vc - ve)
            if lv[path] == "L1":
                tails.append(ve)
            if lv[path] == top and c != vdd_net:
                drop = max(drop, vdd - vc)
    budget = {k: {kk: (r6(vv) if isinstance(vv, float) else vv) for kk, vv in v.items()}
              for k, v in sorted(out.items())}
    budget["tail_node_min"] = r6(min(tails)) if tails else None
    budget["load_drop_max"] = r6(drop)
    return budget


def check_logic(args, sup, cell, bias, subs_all, spec: LogicSpec, drv: Subckt | None = None) -> dict:
    corner = args.corner
    vdd, dv = sup["vdd"], sup["dv"]
    chk = sup["checks"]
    tol = chk["swing_tol"] * dv
    deck, extra, hbts, meta = logic_deck(cell, bias, sup, corner, subs_all, spec, drv)
    work = Path(args.work) if args.work else Path(args.out).with_suffix("")
    log, dt = run_ngspice(deck, work, extra=extra)
    bop = raw(work, "bias.raw")
    dcall = raw(work, "dc.raw")
    npts = len(next(iter(dcall.values())))
    if npts != len(meta["states"]):
        raise SimError(f"DC sweep gave {npts} points for {len(meta['states'])} states (see ngspice.log)")
    dc = {s: {k: [v[j]] for k, v in dcall.items()} for j, s in enumerate(meta["states"])}
    tr = raw(work, "tran.raw")
    fails: list[str] = []
    res: dict = {"cell": cell.name, "corner": corner, "corner_def": sup["corners"][corner],
                 "netlist": str(args.netlist), "bias_netlist": str(args.bias),
                 "ngspice_seconds": round(dt, 2), "work_dir": str(work),
                 "inputs": spec.inputs, "outputs": spec.outputs}
    envs = dict(zip(meta["states"], spec.states()))

    # ---- DC truth table, levels, swing (worst eye per output), power
    res["dc"] = {}
    highs: dict[str, list[float]] = {o: [] for o in spec.outputs}
    lows: dict[str, list[float]] = {o: [] for o in spec.outputs}
    pw = {}
    for s, env in envs.items():
        d = dc[s]
        rec = {i: (vdd if env[i] else vdd - dv) for i in spec.inputs}
        for o in spec.outputs:
            v = d[f"o_{o.lower()}"][0]
            want = spec.value(o, env)
            (highs if want else lows)[o].append(v)
            rec[o] = r6(v)
            exp = vdd if want else vdd - dv
            if abs(v - exp) > tol:
                fails.append(f"DC {s}: {o} = {v:.4f} V, expected {exp:.4f} +- {tol:.4f} V")
        pw[s] = -d["i(vddd)"][0] * vdd
        rec["power_uW"] = r6(pw[s] * 1e6)
        res["dc"][s] = rec
    swing = {o: (min(highs[o]) - max(lows[o])) if highs[o] and lows[o] else None for o in spec.outputs}
    res["swing"] = {o: r6(v) for o, v in swing.items()}
    res["swing_target"] = dv
    res["swing_tol"] = tol
    for o, v in swing.items():
        if v is None:
            fails.append(f"swing {o}: output is constant over the truth table")
        elif abs(v - dv) > tol:
            fails.append(f"swing {o} = {v:.4f} V (worst eye over the truth table), expected {dv} +- {tol:.4f} V")
    i_meas = sum(pw.values()) / len(pw) / vdd
    i_stated = (sup.get("cells", {}).get(cell.name, {}) or {}).get("i_tail")
    res["i_tail_uA"] = r6(i_meas * 1e6)
    res["power_uW"] = r6(i_meas * vdd * 1e6)
    if i_stated:
        res["i_tail_stated_uA"] = r6(float(i_stated) * 1e6)
        ttol = chk.get("i_tail_tol", 0.25)
        if abs(i_meas / float(i_stated) - 1) > ttol:
            fails.append(f"supply current {i_meas * 1e6:.1f} uA vs stated {float(i_stated) * 1e6:.1f} uA "
                         f"(more than {ttol:.0%} off)")
    res["bias"] = {k: r6(bop[k][0]) for k in ("vbp", "vbn", "vref")}
    res["bias"]["bench"] = {k: r6(dc[meta["states"][0]][k][0]) for k in ("vbp", "vbn", "vref")}
    res["bias"]["internal"] = {k.split(".", 1)[1]: r6(v[0]) for k, v in bop.items()
                               if k.startswith("xbias.") and k.count(".") == 1}
    res["bias"]["power_uW"] = r6(-bop["i(vddb)"][0] * vdd * 1e6)
    res["dut_internal"] = {s: {k.split(".", 1)[1]: r6(v[0]) for k, v in dc[s].items()
                               if k.startswith("xdut.") and k.count(".") == 1 and "#" not in k} for s in dc}

    # ---- transient: every input to every output it controls, rise and fall
    t = tr["time"]
    delays: dict[str, float | None] = {}
    res["tran_levels"] = {}
    res["swing_tran"] = {}
    tol_tr = chk.get("swing_tol_tran", 2 * chk["swing_tol"]) * dv
    res["swing_tol_tran"] = tol_tr

    def d(t_out, t_in):
        return None if t_out is None or t_in is None else (t_out - t_in) * 1e12

    res["segments"] = []
    for k, (x, held, outs) in enumerate(meta["segments"]):
        t0 = L_T0 + k * L_SEG
        tr_, tf_, te = t0 + L_RISE, t0 + L_FALL, t0 + L_SEG
        m1, m2 = tr_ - 20e-12, tf_ - 20e-12
        vin = tr[f"t_{x.lower()}"]
        min_ = 0.5 * (value_at(t, vin, m1) + value_at(t, vin, m2))
        tin_r = crossing(t, vin, min_, True, tr_, tf_)
        tin_f = crossing(t, vin, min_, False, tf_, te)
        res["segments"].append({"input": x, "held": held, "outputs": outs, "t0_ns": r6(t0 * 1e9)})
        for o in outs:
            v = tr[f"to_{o.lower()}"]
            up = spec.value(o, {**held, x: 1}) == 1       # output follows the input
            mo = 0.5 * (value_at(t, v, m1) + value_at(t, v, m2))
            to1 = crossing(t, v, mo, up, tr_, tf_)
            to2 = crossing(t, v, mo, not up, tf_, te)
            e1, e2 = ("rise", "fall") if up else ("fall", "rise")
            for nm, val in ((f"{x}_to_{o}_{e1}", d(to1, tin_r)), (f"{x}_to_{o}_{e2}", d(to2, tin_f))):
                if nm not in delays or (val is None) or (delays[nm] is not None and val > delays[nm]):
                    delays[nm] = val
            sw = abs(value_at(t, v, m2) - value_at(t, v, m1))
            key = f"{o}@{x}"
            res["swing_tran"][key] = r6(sw)
            res["tran_levels"][key] = [r6(value_at(t, v, m1)), r6(value_at(t, v, m2)), r6(mo)]
            if abs(sw - dv) > tol_tr:
                fails.append(f"transient: swing of {o} ({x} toggling, held {held}) = {sw:.4f} V, "
                             f"expected {dv} +- {tol_tr:.4f} V")
    # only measured delays (afcml/records.py takes their max); a missing one is a failure
    res["delay_ps"] = {k: r6(v) for k, v in delays.items() if v is not None}
    for k, v in delays.items():
        if v is None:
            fails.append(f"transient: {k}: no output transition found")
        elif v <= 0 or v > chk["delay_max_ps"]:
            fails.append(f"transient: {k} = {v:.1f} ps outside (0, {chk['delay_max_ps']}] ps")
    ptr = [-i * vdd for i in tr["i(vddt)"]]
    res["tran_power_uW"] = r6(integrate(t, ptr, L_T0, t[-1]) / (t[-1] - L_T0) * 1e6)

    # ---- HBT Vce in every state
    j0 = next(j for j, tt in enumerate(t) if tt >= L_T0)
    tr_meas = {k: v[j0:] for k, v in tr.items()}
    per = vce_report(meta["hbt_dc"], dc)
    per.update(vce_report(meta["hbt_bias"], {"bias_op": bop}))
    for k, v in vce_report(meta["hbt_tran"], {"tran": tr_meas}).items():
        per.setdefault(k, {}).update(v)
    res["hbt"] = {k: {s: {kk: r6(vv) for kk, vv in r.items()} for s, r in v.items()}
                  for k, v in per.items() if k.startswith("xdut.") or k.startswith("xtdut.")}
    vmax = max(r["vce_max"] for v in per.values() for r in v.values())
    worst = max(per, key=lambda k: max(r["vce_max"] for r in per[k].values()))
    res["vce_max"] = r6(vmax)
    res["vce_max_device"] = worst
    res["vce_max_dut"] = r6(max(r["vce_max"] for k, v in per.items()
                                if k.startswith("xdut.") or k.startswith("xtdut.") for r in v.values()))
    vbe_on = max(r["vbe_max"] for k, v in per.items() if k.startswith("xdut.")
                 for s, r in v.items() if s != "tran")
    vmin_dc, vmin_where = conducting_vce_min([h for h in hbts if h[0].startswith("xdut.")], dc, vbe_on)
    res["vce_min_dc"] = r6(vmin_dc)
    res["vce_min_dc_device"] = vmin_where
    res["headroom"] = headroom([h for h in hbts if h[0].startswith("xdut.")], dc, vdd, "vddd", vbe_on)
    tmin = res["headroom"]["tail_node_min"]
    if tmin is not None and tmin < chk["tail_node_min"]:
        fails.append(f"tail node {tmin:.3f} V < {chk['tail_node_min']} V: the tail mirror leaves saturation")
    if vmax > chk["vce_max"]:
        fails.append(f"HBT Vce max {vmax:.3f} V ({worst}) > {chk['vce_max']} V")
    if vmin_dc < chk["vce_min_dc"]:
        fails.append(f"HBT Vce min (DC, conducting) {vmin_dc:.3f} V at {vmin_where} < {chk['vce_min_dc']} V "
                     f"(saturation)")
    return verdict(res, fails, log)


TIE_VALUES = {"1": 1, "0": 0}   # a tie cell's function of Y
# a tie cell drives this many input HBTs (copies of the drive buffer) in its bench
TIE_FANOUT = 4


def check_tie(args, sup, cell, bias, subs_all, value: int, drv: Subckt | None) -> dict:
    """A tie cell's bench: the bias cell's operating point (alone, as in logic_deck), then the tie
    cell on its own supply driving TIE_FANOUT buffer inputs on ideal bias sources at that point.
    Checks: Y within the swing tolerance of its level (VDD for 1, VDD - dV for 0), every buffer it
    drives reads that level (its Y at the level, YB at the other), the supply current against the
    stated one, and the buffers' largest HBT Vce."""
    corner = args.corner
    vdd, dv = sup["vdd"], sup["dv"]
    chk = sup["checks"]
    tol = chk["swing_tol"] * dv
    if drv is None:
        raise NetlistError(f"{cell.name}: a tie cell's bench needs --drive (the buffer it drives)")
    bdeck, _ = bias_alone(bias, subs_all, sup, corner)
    common = {"VBP": "vbp", "VBN": "vbn", "VREF": "vref", "VSS": "0"}
    dut = full_conn(cell, {**{k: v for k, v in common.items() if k in {p.upper() for p in cell.pins}},
                           "VSS": "0", "VDD": "vddd", "Y": "o_y"}, "cell")
    loads = {f"XL{k}": full_conn(drv, {**common, "VDD": "vdd", "A": "o_y", "Y": f"l{k}_y",
                                       "YB": f"l{k}_yb"}, "buffer") for k in range(TIE_FANOUT)}
    hbts = []
    for n, cn in loads.items():
        hbts += hbt_paths(n, drv, cn, subs_all)
    tie = [header(sup, corner), subckt_text(cell, subs_all), subckt_text(drv, subs_all),
           f"VDD vdd 0 {vdd}\nVDDD vddd 0 {vdd}",
           f"VBPS vbp 0 {vdd - 1.9:.3f}\nVBNS vbn 0 1.4\nVREFS vref 0 {vdd - dv / 2:.4f}",
           instance("XDUT", cell, dut)] + [instance(n, drv, cn) for n, cn in loads.items()] + [".end", ""]
    bdeck.append("\n".join([
        ".control", "set filetype=ascii", "op", "write bias.raw all", *BIAS_FROM_OP,
        "source tie.cir", *BIAS_SET, "op", "write tie.raw all", ".endc", ".end", ""]))
    work = Path(args.work) if args.work else Path(args.out).with_suffix("")
    log, dt = run_ngspice("\n".join(bdeck), work, extra={"tie.cir": "\n".join(tie)})
    bop = raw(work, "bias.raw")
    op = raw(work, "tie.raw")
    fails: list[str] = []
    level = {1: vdd, 0: vdd - dv}
    y = op["o_y"][0]
    res = {"cell": cell.name, "corner": corner, "corner_def": sup["corners"][corner],
           "netlist": str(args.netlist), "bias_netlist": str(args.bias), "ngspice_seconds": round(dt, 2),
           "work_dir": str(work), "inputs": [], "outputs": ["Y"], "value": value, "fanout": TIE_FANOUT,
           "level_V": r6(y), "expected_V": level[value], "tol_V": r6(tol),
           "vref_margin_V": r6((y - sup["vref"]) if value else (sup["vref"] - y))}
    if abs(y - level[value]) > tol:
        fails.append(f"Y = {y:.4f} V, expected {level[value]:.4f} +- {tol:.4f} V")
    res["loads"] = {}
    for k in range(TIE_FANOUT):
        ly, lyb = op[f"l{k}_y"][0], op[f"l{k}_yb"][0]
        res["loads"][f"XL{k}"] = {"Y": r6(ly), "YB": r6(lyb)}
        for o, v, want in (("Y", ly, value), ("YB", lyb, 1 - value)):
            if abs(v - level[want]) > tol:
                fails.append(f"load XL{k}: {o} = {v:.4f} V, expected {level[want]:.4f} +- {tol:.4f} V "
                             f"(the level Y gives is read wrong)")
    i_meas = -op["i(vddd)"][0]
    res["i_tail_uA"] = r6(i_meas * 1e6)
    res["power_uW"] = r6(i_meas * vdd * 1e6)
    i_stated = float((sup.get("cells", {}).get(cell.name, {}) or {}).get("i_tail", 0.0))
    res["i_tail_stated_uA"] = r6(i_stated * 1e6)
    # relative to the stated current, or to a unit tail where none flows (a leak, not a tail)
    ttol = chk.get("i_tail_tol", 0.25) * (i_stated or sup["i_tail_1"])
    if abs(i_meas - i_stated) > ttol:
        fails.append(f"supply current {i_meas * 1e6:.2f} uA vs stated {i_stated * 1e6:.1f} uA "
                     f"(+- {ttol * 1e6:.1f} uA)")
    res["bias"] = {k: r6(bop[k][0]) for k in ("vbp", "vbn", "vref")}
    per = vce_report(hbts, {"op": op})
    vmax = max(r["vce_max"] for v in per.values() for r in v.values())
    res["vce_max"] = r6(vmax)
    res["vce_max_device"] = max(per, key=lambda k: max(r["vce_max"] for r in per[k].values()))
    if vmax > chk["vce_max"]:
        fails.append(f"HBT Vce max {vmax:.3f} V ({res['vce_max_device']}) > {chk['vce_max']} V")
    return verdict(res, fails, log)


def check_bias(args, sup, bias, subs_all) -> dict:
    corner = args.corner
    vdd, dv = sup["vdd"], sup["dv"]
    chk = sup["checks"]
    tol = chk["swing_tol"] * dv
    deck, hbts = bias_deck(bias, sup, corner, subs_all)
    work = Path(args.work) if args.work else Path(args.out).with_suffix("")
    log, dt = run_ngspice(deck, work)
    dc = raw(work, "dc.raw")
    tr = raw(work, "tran.raw")
    fails = []
    res = {"cell": bias.name, "corner": corner, "corner_def": sup["corners"][corner],
           "netlist": str(args.netlist), "ngspice_seconds": round(dt, 2), "work_dir": str(work)}
    res["dc"] = {k.split(".", 1)[1]: r6(v[0]) for k, v in dc.items()
                 if k.startswith("xb0.") and k.count(".") == 1 and "#" not in k}
    for k in ("vbp0", "vbn0", "vref0"):
        res["dc"][k[:-1]] = r6(dc[k][0])
    res["dc"]["power_uW"] = r6(-dc["i(vdd)"][0] * vdd / len(BIAS_CLINES) * 1e6)
    if abs(dc["vref0"][0] - sup["vref"]) > tol / 2:
        fails.append(f"DC VREF {dc['vref0'][0]:.4f} V, expected {sup['vref']} +- {tol / 2:.4f}")
    if "xb0.vl" in dc and "xb0.cr" in dc:
        err = dc["xb0.cr"][0] - dc["xb0.vl"][0]
        res["dc"]["replica_error_mV"] = r6(err * 1e3)
        if abs(err) > tol / 2:
            fails.append(f"DC replica collector misses VL by {err * 1e3:.1f} mV")
    t = tr["time"]
    res["tran"] = {}
    for k, cl in enumerate(BIAS_CLINES):
        v = tr[f"vbp{k}"]
        fin = value_at(t, v, B_KICK - 1e-9)
        # settle: last time before the kick that VBP is outside +-2 mV of its pre-kick value
        ts = None
        for tt, x in zip(t, v):
            if tt > B_KICK - 1e-9:
                break
            if abs(x - fin) > 2e-3:
                ts = tt
        # after the kick: peak deviation and residual ringing in the last 100 ns
        after = window(t, v, B_KICK, B_STOP)
        late = window(t, v, B_STOP - 100e-9, B_STOP)
        pp_late = max(late) - min(late)
        t_back = None
        for tt, x in zip(t, v):
            if tt > B_KICK + 2e-9 and abs(x - fin) > 2e-3:
                t_back = tt
        rec = {"c_line_pF": cl * 1e12, "vbp_final": r6(fin), "dc_vbp": r6(dc[f"vbp{k}"][0]),
               "startup_settle_ns": r6(None if ts is None else (ts) * 1e9),
               "kick_peak_mV": r6(max(abs(x - fin) for x in after) * 1e3),
               "kick_settle_ns": r6(None if t_back is None else (t_back - B_KICK) * 1e9),
               "late_pp_mV": r6(pp_late * 1e3)}
        res["tran"][f"XB{k}"] = rec
        if abs(fin - dc[f"vbp{k}"][0]) > 5e-3:
            fails.append(f"XB{k} (Cline {cl * 1e12:g} pF): start-up ends at VBP {fin:.4f}, DC op says "
                         f"{dc[f'vbp{k}'][0]:.4f} (did not start up / settle)")
        if pp_late > 1e-3:
            fails.append(f"XB{k} (Cline {cl * 1e12:g} pF): VBP still moving {pp_late * 1e3:.2f} mV p-p "
                         f"after the kick (unstable or too slow)")
    per = vce_report(hbts, {"dc": dc})
    vmax = max(r["vce_max"] for v in per.values() for r in v.values())
    vmin = min(r["vce_min"] for v in per.values() for r in v.values())
    res["hbt"] = {k: {s: {kk: r6(vv) for kk, vv in r.items()} for s, r in v.items()}
                  for k, v in per.items() if k.startswith("xb0.")}
    res["vce_max"], res["vce_min_dc"] = r6(vmax), r6(vmin)
    if vmax > chk["vce_max"]:
        fails.append(f"HBT Vce max {vmax:.3f} V > {chk['vce_max']} V")
    if vmin < chk["vce_min_dc"]:
        fails.append(f"HBT Vce min {vmin:.3f} V < {chk['vce_min_dc']} V (saturation)")
    # SOA warnings during the VDD ramp (t < ramp) are the ramp itself, not the circuit
    return verdict(res, fails, log, ignore=_soa_in_ramp)


def _soa_in_ramp(line: str) -> bool:
    m = re.search(r"Time:\s*([0-9.eE+-]+)", line)
    return bool(m) and float(m.group(1)) <= B_RAMP * 1.5


def bench_args(ap: argparse.ArgumentParser, drive_help: str) -> None:
    """The command line every cell bench (afcml.sim, afcml.seqsim) shares."""
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True, help="CDL (kit form) or extracted ngspice netlist")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True, help="JSON result file")
    ap.add_argument("--bias", default=str(BIAS_CDL), help="bias cell netlist (default %(default)s)")
    ap.add_argument("--supply", default=str(SUPPLY_YAML))
    ap.add_argument("--cell-yaml", default=None, help="cell description (default cells/CELL/cell.yaml)")
    ap.add_argument("--drive", default=None, help=drive_help)
    ap.add_argument("--work", default=None, help="run directory (default: --out without .json)")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m afcml.sim", description=__doc__.split("\n\n")[0])
    bench_args(ap, "buffer netlist (pins A Y YB, subckt named as the file) that drives the inputs and "
                   "loads the outputs (default: copies of the cell itself)")
    args = ap.parse_args(argv)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        sup = load_supply(Path(args.supply))
        if args.corner not in sup["corners"]:
            raise NetlistError(f"unknown corner {args.corner} (supply file has {', '.join(sup['corners'])})")
        subs = read_netlist(Path(args.netlist))
        is_bias = args.cell.lower() == Path(args.bias).stem.lower()
        if is_bias:
            bias = get_subckt(subs, args.cell, BIAS_PINS, args.netlist)
            res = check_bias(args, sup, bias, subs)
        else:
            desc = cell_desc(args.cell, args.cell_yaml)
            tie = TIE_VALUES.get(str((desc or {}).get("function", {}).get("Y"))) \
                if (desc or {}).get("kind") == "tie" else None
            if tie is None and not (desc and desc.get("kind") == "logic" and desc.get("function")):
                raise NetlistError(f"{args.cell}: no logic function (nor a tie's Y: \"1\" / \"0\") in its cell.yaml")
            if tie is None:
                spec = logic_spec(desc)
                cell = get_subckt(subs, args.cell, spec.inputs + spec.outputs + BIAS_PINS, args.netlist)
                spec = logic_spec(desc, cell)
            else:
                cell = get_subckt(subs, args.cell, list(desc["pins"]), args.netlist)
            bsubs = read_netlist(Path(args.bias))
            bname = Path(args.bias).stem
            bias = get_subckt(bsubs, bname if bname.lower() in bsubs else next(iter(bsubs)), BIAS_PINS, args.bias)
            clash = set(bsubs) & set(subs)
            if clash:
                raise NetlistError(f"subckt name clash between cell and bias netlists: {sorted(clash)}")
            drv, dsubs = None, {}
            if args.drive and Path(args.drive).stem.lower() != args.cell.lower():
                dsubs = read_netlist(Path(args.drive))
                drv = get_subckt(dsubs, Path(args.drive).stem, BUFFER_PINS, args.drive)
                dsubs = {k: v for k, v in dsubs.items() if k not in subs}
            if tie is None:
                res = check_logic(args, sup, cell, bias, {**bsubs, **dsubs, **subs}, spec, drv)
            else:
                res = check_tie(args, sup, cell, bias, {**bsubs, **dsubs, **subs}, tie, drv)
            res["drive"] = drv.name if drv else cell.name
    except NetlistError as e:
        print(f"afcml.sim: netlist error: {e}", file=sys.stderr)
        out.write_text(json.dumps({"cell": args.cell, "corner": args.corner, "pass": False,
                                   "error": str(e)}, indent=1))
        return 2
    except SimError as e:
        print(f"afcml.sim: simulation error: {e}", file=sys.stderr)
        out.write_text(json.dumps({"cell": args.cell, "corner": args.corner, "pass": False,
                                   "error": str(e)}, indent=1))
        return 2
    out.write_text(json.dumps(res, indent=1))
    verdict = "PASS" if res["pass"] else "FAIL"
    print(f"afcml.sim: {res['cell']} {args.corner}: {verdict} ({res['ngspice_seconds']} s ngspice) -> {out}")
    for f in res["failures"]:
        print(f"  FAIL: {f}")
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
