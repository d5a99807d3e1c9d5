"""Liberty characterisation of the logic cells with ngspice on their extracted netlists (NLDM).

    python -m afcml.liberty char --cell CELL --netlist X.spice --bias BIAS.spice --corner typ --out X.json
    python -m afcml.liberty write --build build --cells "..." --corner typ --leak LEAK.json --out X.lib
    python -m afcml.liberty verify --build build --cells "..." --corner typ --lib X.lib --bias B.spice --report R.json

`char`: one ngspice process per cell and corner.  The bias cell's operating point is found alone
(as in afcml.sim); then the cell, its inputs on ideal sources (held ones at VDD or VDD - dV, the
measured one a linear ramp), each output on a capacitor, is run through every setting of the other
inputs that makes an output follow the measured one (each is a condition of the arc) x input slew
x load; an arc's table per output edge is the one of its slowest condition (largest mean delay;
the comment in the file names it), so a timer never sees a faster arc than the cell has.  Delays
are measured where input and output cross VREF (the single-ended ECL threshold), transitions
between 20 % and 80 % of the swing dV above VL, the input pin capacitance as the charge the input
source delivers over the swing.

`write`: one Liberty file per corner from the `char` results: NLDM delay and transition tables,
input capacitance, static power (a current-mode cell draws its tail current in every state:
cell_leakage_power carries that active power), area, functions, and the current-mode levels as
input_voltage / output_voltage groups with thresholds given in per cent of VDD; the sequential
cells (characterised by afcml.seqchar) with their ff / latch group, clock-to-output arcs and setup /
hold tables; every cell's sleep leakage (afcml.sleepsim leak) as a leakage_power group.

`verify`: one arc per cell (a sequential cell: clock-to-Q and the setup of both data edges)
re-simulated off the grid against the interpolated table.
"""
import argparse
import json
import os
import re
import sys
import textwrap
from pathlib import Path

from afcml import seqchar
from afcml.sim import (BIAS_PINS, BIAS_SET, NetlistError, SimError, bias_alone, cell_desc, eval_expr,
                       full_conn, get_subckt, header, instance, load_supply, logic_spec,
                       read_netlist, run_ngspice, subckt_text)

SLEWS_PS = [10.0, 40.0, 120.0]          # input transition 20-80 %
LOADS_FF = [2.0, 10.0, 40.0]            # output load
T_EDGE, T_HOLD, T_STOP = 50e-12, 450e-12, 950e-12


def sig(x: float, n: int = 3) -> float:
    return float(f"{x:.{n}g}")


def unateness(spec, x: str, o: str) -> str:
    pos = neg = False
    others = [i for i in spec.inputs if i != x]
    for k in range(2 ** len(others)):
        env = {i: (k >> j) & 1 for j, i in enumerate(others)}
        a, b = eval_expr(spec.funcs[o], {**env, x: 0}), eval_expr(spec.funcs[o], {**env, x: 1})
        pos |= b > a
        neg |= b < a
    return "non_unate" if pos and neg else ("positive_unate" if pos else "negative_unate")


def conditions(spec) -> list[tuple[str, dict[str, int], list[str]]]:
    """Every setting of the other inputs under which some output depends on input x: [(x, held,
    outputs that follow x)].  An arc can be slower in one setting than in another (the full adder's
    B reaches CO through another tree level when A != CI), so each is characterised."""
    segs = []
    for x in spec.inputs:
        others = [i for i in spec.inputs if i != x]
        for k in range(2 ** len(others)):
            held = {o: (k >> (len(others) - 1 - i)) & 1 for i, o in enumerate(others)}
            outs = [o for o in spec.outputs if spec.value(o, {**held, x: 0}) != spec.value(o, {**held, x: 1})]
            if outs:
                segs.append((x, held, outs))
    return segs


def dut_lines(cell, subs, sup, corner, spec) -> list[str]:
    """The circuit a logic bench sources: the cell on VDD, its bias from ideal sources (set to
    afcml_bias's operating point by BIAS_SET), inputs in_X and outputs out_Y."""
    vdd = sup["vdd"]
    conn = {"VBP": "vbp", "VBN": "vbn", "VREF": "vref", "VDD": "vdd", "VSS": "0",
            **{i: f"in_{i.lower()}" for i in spec.inputs}, **{o: f"out_{o.lower()}" for o in spec.outputs}}
    return [header(sup, corner), subckt_text(cell, subs),
            f"VDD vdd 0 {vdd}\nVBPS vbp 0 {vdd - 1.9:.3f}\nVBNS vbn 0 1.4\nVREFS vref 0 {sup['vref']}",
            instance("XDUT", cell, full_conn(cell, conn, "cell"))]


def char_deck(cell, bias, sup, corner, subs, spec, slews_ps, loads_ff, segs):
    vdd, dv, vref = sup["vdd"], sup["dv"], sup["vref"]
    lo, hi = vdd - dv, vdd
    lv = {0: lo, 1: hi}
    bdeck = bias_alone(bias, subs, sup, corner)[0]
    ch = dut_lines(cell, subs, sup, corner, spec)
    ch += [f"VI_{i} in_{i.lower()} 0 PULSE({lo} {lo} 0 1p 1p 1n 2n)" for i in spec.inputs]
    ch += [f"CL_{o} out_{o.lower()} 0 {loads_ff[0]}f" for o in spec.outputs]
    ch += [".end", ""]
    ctl = [*seqchar.BIAS_OP, 'echo "R bias $vbp0 $vbn0 $vref0"', "source char.cir", *BIAS_SET,
           "op", "let pstat = -i(vdd) * " + f"{vdd}", 'echo "R op static_power $&pstat"']
    l20, l80 = lo + 0.2 * dv, lo + 0.8 * dv
    runs = []
    for k, (x, held, outs) in enumerate(segs):
        for i in spec.inputs:
            if i != x:
                v = lv[held[i]]
                ctl.append(f"alter @VI_{i}[pulse] = [ {v} {v} 0 1p 1p 1n 2n ]")
        for si, s in enumerate(slews_ps):
            ramp = s / 0.6 * 1e-12
            ctl.append(f"alter @VI_{x}[pulse] = [ {lo} {hi} {T_EDGE:g} {ramp:g} {ramp:g} "
                       f"{T_HOLD - ramp:g} 10n ]")
            for li, c in enumerate(loads_ff):
                ctl += [f"alter CL_{o} = {c}f" for o in outs]
                ctl.append(f"tran 1p {T_STOP:g} 0 5p")
                tag = f"{k} {si} {li}"
                for o in outs:
                    up = spec.value(o, {**held, x: 1}) == 1
                    e_in = ("rise", "fall")
                    e_out = ("rise", "fall") if up else ("fall", "rise")
                    for ei, eo in zip(e_in, e_out):
                        # search from the input edge on: a hazard at the other edge (the full
                        # adder's B reaches CO by two paths) must not be taken for this one
                        td = f"td={T_EDGE if ei == 'rise' else T_EDGE + T_HOLD:g}"
                        n = f"d_{o}_{ei}"
                        ctl.append(f"meas tran {n} trig v(in_{x.lower()}) val={vref} {ei}=1 {td} "
                                   f"targ v(out_{o.lower()}) val={vref} {eo}=1 {td}")
                        a, b = (l20, l80) if eo == "rise" else (l80, l20)
                        m = f"t_{o}_{ei}"
                        ctl.append(f"meas tran {m} trig v(out_{o.lower()}) val={a} {eo}=1 {td} "
                                   f"targ v(out_{o.lower()}) val={b} {eo}=1 {td}")
                        ctl.append(f'echo "R {tag} {x} {o} {ei} {eo} $&{n} $&{m}"')
                if si == 0 and li == 0:
                    t1 = T_EDGE + ramp + 100e-12
                    ctl.append(f"meas tran q_{x} integ i(VI_{x}) from={T_EDGE:g} to={t1:g}")
                    ctl.append(f'echo "R cin {x} $&q_{x}"')
                runs.append(tag)
    ctl += [".endc", ".end", ""]
    return "\n".join(bdeck + ctl), {"char.cir": "\n".join(ch)}


def parse(log: str, spec, sup, slews, loads, segs) -> dict:
    """Tables per arc and output edge from the condition (segment) with the largest mean delay;
    its setting is recorded ("when"), with how many conditions sensitise the arc."""
    res = {"arcs": {}, "cin_pF": {}, "static_power_uW": None}
    per: dict[tuple, dict] = {}
    for line in log.splitlines():
        t = line.split()
        if not t or t[0] != "R":
            continue
        if t[1] == "op":
            res["static_power_uW"] = sig(float(t[3]) * 1e6, 4)
        elif t[1] == "bias":
            res["bias_V"] = {n: round(float(v), 4) for n, v in zip(("VBP", "VBN", "VREF"), t[2:5])}
        elif t[1] == "cin":
            res["cin_pF"][t[2]] = sig(abs(float(t[3])) / sup["dv"] * 1e12)
        else:
            k, si, li = int(t[1]), int(t[2]), int(t[3])
            x, o, ei, eo, d, tr = t[4], t[5], t[6], t[7], float(t[8]), float(t[9])
            rec = per.setdefault((x, o, eo, k), {key: [[None] * len(loads) for _ in slews]
                                                 for key in ("delay", "transition")})
            rec["delay"][si][li], rec["transition"][si][li] = sig(d * 1e9), sig(tr * 1e9)
    res["by_condition"] = [{"arc": f"{x}->{o}", "edge": eo, "held": segs[k][1], "delay": rec["delay"]}
                           for (x, o, eo, k), rec in sorted(per.items())]
    for (x, o, eo, k), rec in sorted(per.items()):
        n = len({kk for (xx, oo, _, kk) in per if (xx, oo) == (x, o)})
        arc = res["arcs"].setdefault(f"{x}->{o}", {"sense": unateness(spec, x, o), "delay": {},
                                                   "transition": {}, "when": {}, "conditions": n})
        vals = [v for row in rec["delay"] for v in row if v is not None]
        mean = sum(vals) / len(vals) if vals else float("inf")
        if eo not in arc["when"] or mean > arc["when"][eo]["mean_ns"]:
            arc["delay"][eo], arc["transition"][eo] = rec["delay"], rec["transition"]
            arc["when"][eo] = {"held": segs[k][1], "mean_ns": sig(mean, 4)}
    return res


def char(args) -> int:
    if (cell_desc(args.cell) or {}).get("kind") == "sequential":
        return seqchar.char(args)
    sup = load_supply(Path(args.supply)) if args.supply else load_supply()
    out = Path(args.out)
    try:
        subs = read_netlist(Path(args.netlist))
        spec = logic_spec(cell_desc(args.cell))
        cell = get_subckt(subs, args.cell, spec.inputs + spec.outputs + BIAS_PINS, args.netlist)
        spec = logic_spec(cell_desc(args.cell), cell)
        bsubs = read_netlist(Path(args.bias))
        bias = get_subckt(bsubs, Path(args.bias).stem, BIAS_PINS, args.bias)
        segs = conditions(spec)
        deck, extra = char_deck(cell, bias, sup, args.corner, {**bsubs, **subs}, spec, SLEWS_PS, LOADS_FF, segs)
        work = out.with_suffix("")
        log, dt = run_ngspice(deck, work, extra=extra)
    except (NetlistError, SimError) as e:
        print(f"afcml.liberty: {args.cell} {args.corner}: {e}", file=sys.stderr)
        return 2
    res = parse(log, spec, sup, SLEWS_PS, LOADS_FF, segs)
    res.update({"cell": args.cell, "corner": args.corner, "inputs": spec.inputs, "outputs": spec.outputs,
                "slews_ps": SLEWS_PS, "loads_fF": LOADS_FF, "ngspice_seconds": round(dt, 1),
                "netlist": str(args.netlist)})
    missing = [f"{a} {e}" for a, r in res["arcs"].items() for k in ("delay", "transition")
               for e, tab in r[k].items() for row in tab for v in row if v is None]
    bad = [f"{a}: {v}" for a, r in res["arcs"].items() for tab in r["delay"].values()
           for row in tab for v in row if v is not None and v <= 0]
    res["problems"] = missing + bad
    res["pass"] = not res["problems"] and bool(res["arcs"])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1))
    print(f"afcml.liberty: {args.cell} {args.corner}: {len(res['arcs'])} arcs, "
          f"{'ok' if res['pass'] else 'PROBLEMS ' + '; '.join(res['problems'][:3])} ({dt:.0f} s)")
    return 0 if res["pass"] else 1


def table(name: str, tab, template: str = "afcml_nldm_3x3") -> list[str]:
    rows = ", \\\n          ".join('"' + ", ".join(f"{v:g}" for v in row) + '"' for row in tab)
    return [f"        {name} ({template}) {{", f"          values ({rows});", "        }"]


# The bias pins are supplies of the cell, not logic: afcml_bias makes them (through a sleep driver)
# and no timing arc starts at them.  pg_type: VBP (the PMOS load gates, about 1.7 V below VDD) and
# VREF (VDD - dV/2) are held from VDD, VBN (the tail mirror gates) from VSS; a sleep driver switches
# VBP to VDD and VBN to VSS as a header / footer switch does an internal rail, hence internal_power /
# internal_ground.
PG_PINS = {"VDD": "primary_power", "VSS": "primary_ground", "VBP": "internal_power",
           "VBN": "internal_ground", "VREF": "internal_power"}
SLEEP_MODE = "afcml_sleep"


def power_lines(rec: dict, sleep_uW: float) -> list[str]:
    """Static power (every logic state: the tail currents) and the two power modes: awake, and
    asleep (the bias pins as a sleep driver holds them, VBP = VDD, VBN = VSS; the cell has no sleep
    pin of its own).  The awake group comes last: OpenSTA 3.1 ignores `mode` and takes the last
    unconditional leakage_power group, so its report_power sees the awake (static) power."""
    p = rec["static_power_uW"]
    return [f"    cell_leakage_power : {p:g};  /* static: the tail current, every state */",
            f"    mode_definition ({SLEEP_MODE}) {{",
            "      mode_value (asleep) { }  /* VBP = VDD, VBN = VSS (sleep driver) */",
            "      mode_value (awake) { }   /* VBP, VBN from afcml_bias */", "    }",
            f'    leakage_power () {{ mode ({SLEEP_MODE}, "asleep"); value : {sleep_uW:.4g}; }}',
            f'    leakage_power () {{ mode ({SLEEP_MODE}, "awake"); value : {p:g}; }}']


def pg_pin_lines(pins=None) -> list[str]:
    """The supply and bias pins the cell has (its cell.yaml; a tie cell lacks VREF, the high one VBN)."""
    return [f"    pg_pin ({n}) {{ voltage_name : {n}; pg_type : {t}; }}" for n, t in PG_PINS.items()
            if pins is None or n in pins]


SUPPLY_REL = ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]


def input_pins(rec: dict, clock: str | None = None) -> list[str]:
    """Logic inputs: capacitance, the largest characterised input transition as max_transition
    (the tables end there; a timer must not extrapolate past it), setup / hold, and on the clock
    its minimum pulse widths and period."""
    L = []
    for i in rec["inputs"]:
        L += [f"    pin ({i}) {{", "      direction : input;", *SUPPLY_REL, "      input_voltage : afcml_ecl;"]
        L += ["      clock : true;"] if i == clock else []
        L += [f"      capacitance : {rec['cin_pF'].get(i, 0):g};",
              f"      max_transition : {max_transition(rec, i):g};"]
        L += constraint_groups(rec, i) + (clock_limits(rec) if i == clock else []) + ["    }"]
    return L


def max_transition(rec: dict, pin: str) -> float:
    """ns: the largest transition up to which every table the pin indexes is characterised (the
    arcs from it, the setup / hold grid, the pulse widths)."""
    tops = []
    if pin != "D" or rec.get("type") in (None, "latch"):
        tops.append(max(rec["slews_ps"]))
    if rec.get("type") in ("dff", "latch") or (pin == "CK" and rec.get("pulse")):
        tops.append(max(rec["cons_slews_ps"]))
    return min(tops) / 1000


def min_period(rec: dict, fmax_GHz: float | None) -> float | None:
    """ns: the shortest period of a 50 % duty clock the cell follows: twice the longer of its
    shortest high and low pulses, at the worse of the characterised clock transitions, and for the
    divider not above its measured toggle rate either (a timer checks the pulse widths only on a
    clock pin with timing checks, which the divider lacks, so its period must carry them); None for
    the latch (no low-pulse limit, see afcml/seqchar.py)."""
    pulse = rec.get("pulse") or {}
    if "low" not in pulse:
        return None
    per = max(2 * max(pulse["high"][k], pulse["low"][k]) for k in pulse["high"])
    if fmax_GHz:
        per = max(per, 1 / fmax_GHz)
    return sig(per, 3)


def clock_limits(rec: dict) -> list[str]:
    """min_pulse_width (rise_constraint: the shortest high pulse, fall_constraint: the shortest
    low pulse, over the clock transition) and min_period of a sequential cell's clock pin."""
    pulse = rec.get("pulse") or {}
    L = []
    if pulse:
        L += ["      timing () {", '        related_pin : "CK";', "        timing_type : min_pulse_width;"]
        for e, key in (("rise", "high"), ("fall", "low")):
            if key in pulse:
                row = [pulse[key][str(float(s))] for s in rec["cons_slews_ps"]]
                L += table(f"{e}_constraint", [row], "afcml_mpw_2")
        L.append("      }")
    if rec.get("min_period_ns") is not None:
        L.append(f"      min_period : {rec['min_period_ns']:g};  /* {rec['min_period_why']} */")
    return L


def ecl_internal_power(rel: str, vdd: float, loads_ff) -> list[str]:
    """The energy a transition of the output takes from the supply beyond what a timer counts: a
    timer charges 0.5 C VDD^2 per output transition (switching power), but a current-mode cell
    draws its tail current whatever its outputs do (the load PMOS charges the output with current
    the tail would otherwise sink), so the cell's internal energy per transition is -0.5 C VDD^2
    and the two add up to zero (afcml.liberty verify re-simulates it)."""
    vals = [-0.5 * c / 1000 * vdd * vdd for c in loads_ff]
    row = ['"' + ", ".join(f"{v:.5g}" for v in vals) + '"']
    L = ["      internal_power () {", f'        related_pin : "{rel}";']
    for e in ("rise", "fall"):
        L += [f"        {e}_power (afcml_ecl_power) {{", f"          values ({row[0]});", "        }"]
    return L + ["      }"]


def output_pin_head(o: str, fn: str, rec: dict) -> list[str]:
    return [f"    pin ({o}) {{", "      direction : output;", *SUPPLY_REL, "      output_voltage : afcml_ecl;",
            f'      function : "{fn}";', f"      max_capacitance : {max(rec['loads_fF']) / 1000:g};"]


def constraint_groups(rec: dict, pin: str) -> list[str]:
    """Setup and hold of a sequential cell's data pin against the clock (rising edge: dff; the
    closing, falling edge: latch)."""
    if rec.get("type") not in ("dff", "latch") or pin != "D":
        return []
    edge = "rising" if rec["type"] == "dff" else "falling"
    L = []
    for test in ("setup", "hold"):
        L += ["      timing () {", '        related_pin : "CK";', f"        timing_type : {test}_{edge};"]
        for e in ("rise", "fall"):
            L += table(f"{e}_constraint", rec["constraints"][test][e], "afcml_cons_2x2")
        L.append("      }")
    return L


def arc_lines(arc: dict, rel: str, kind_line: str) -> list[str]:
    L = ["      timing () {", f'        related_pin : "{rel}";', f"        {kind_line};"]
    if arc.get("conditions", 0) > 1:
        worst = "; ".join(f"{eo} at " + " ".join(f"{i}={v}" for i, v in arc["when"][eo]["held"].items())
                          for eo in ("rise", "fall"))
        L.append(f"        /* the slowest of {arc['conditions']} sensitising settings: {worst} */")
    for eo in ("rise", "fall"):
        L += table(f"cell_{eo}", arc["delay"][eo])
    for eo in ("rise", "fall"):
        L += table(f"{eo}_transition", arc["transition"][eo])
    return L + ["      }"]


STORAGE = {"latch": 'latch (IQ, IQN) { data_in : "D"; enable : "CK"; }',
           "dff": 'ff (IQ, IQN) { next_state : "D"; clocked_on : "CK"; }',
           "div2": 'ff (IQ, IQN) { next_state : "IQN"; clocked_on : "CK"; }  /* Q toggles */'}


def seq_cell_text(rec: dict, area: float, sleep_uW: float, vdd: float) -> list[str]:
    """A sequential cell: its storage group, clock-to-output arcs (latch: also D-to-output while
    transparent), setup and hold of D, the clock's pulse widths and period."""
    L = [f"  cell ({rec['cell']}) {{", f"    area : {area:g};", *power_lines(rec, sleep_uW), *pg_pin_lines(),
         f"    {STORAGE[rec['type']]}", *input_pins(rec, clock="CK")]
    for o, fn in (("Q", "IQ"), ("QB", "IQN")):
        L += output_pin_head(o, fn, rec)
        rel = ["CK"] + (["D"] if rec["type"] == "latch" else [])
        for r in rel:
            L += ecl_internal_power(r, vdd, rec["loads_fF"])
        L += arc_lines(rec["arcs"][f"CK->{o}"], "CK", "timing_type : rising_edge")
        if rec["type"] == "latch":
            sense = "positive_unate" if o == "Q" else "negative_unate"
            L += arc_lines(rec["arcs"][f"D->{o}"], "D", f"timing_sense : {sense}")
        L.append("    }")
    return L + ["  }"]


def cell_text(rec: dict, desc: dict, area: float, sleep_uW: float, vdd: float) -> list[str]:
    fn = desc["function"]
    L = [f"  cell ({rec['cell']}) {{", f"    area : {area:g};"]
    if len(rec["outputs"]) > 1:
        L.append("    dont_use : true;  /* two outputs: ABC cannot map onto it; for hand-instantiated use */")
    L += [*power_lines(rec, sleep_uW), *pg_pin_lines(desc.get("pins")), *input_pins(rec)]
    for o in rec["outputs"]:
        L += output_pin_head(o, fn[o], rec)
        arcs = [(i, rec["arcs"][f"{i}->{o}"]) for i in rec["inputs"] if f"{i}->{o}" in rec["arcs"]]
        for i, _ in arcs:
            L += ecl_internal_power(i, vdd, rec["loads_fF"])
        for i, arc in arcs:
            L += arc_lines(arc, i, f"timing_sense : {arc['sense']}")
        L.append("    }")
    L.append("  }")
    return L


def tie_record(build: Path, cell: str, corner: str) -> dict:
    """What the Liberty takes of a tie cell: its operating point bench (afcml.sim) at the corner.
    Its static power is the supply current there (the low one's tail, the high one's fan-out base
    currents); it has no arc, so its output's max_capacitance is the logic cells' largest load."""
    rec = json.loads(Path(build, "sim", f"{cell}_{corner}.json").read_text())
    return {"cell": cell, "pass": rec.get("pass"), "inputs": [], "outputs": ["Y"], "loads_fF": LOADS_FF,
            "static_power_uW": sig(rec["power_uW"], 4), "level_V": rec.get("level_V")}


def tie_cell_text(rec: dict, desc: dict, area: float, sleep_uW: float) -> list[str]:
    fn = str(desc["function"]["Y"])
    L = [f"  cell ({rec['cell']}) {{", f"    area : {area:g};",
         f"    /* Y at the ECL {'high' if fn == '1' else 'low'} level ({rec['level_V']:g} V at this corner) */",
         *power_lines(rec, sleep_uW), *pg_pin_lines(desc.get("pins"))]
    L += output_pin_head("Y", fn, rec) + ["    }", "  }"]
    return L


def sleep_power(path: Path, corner: str, vdd: float) -> tuple[dict[str, float], str]:
    """({cell: sleep power uW}, netlist level) from an afcml.sleepsim leak result: the largest
    sleep current over the ways the driver's undriven nets were resolved, x VDD."""
    rec = json.loads(path.read_text())
    if not rec.get("pass"):
        raise ValueError("the sleep bench did not pass")
    res = rec["corners"][corner]["resolutions"]
    nets = list((rec.get("cell_netlists") or {}).values()) or [rec.get("bias", "")]
    level = "extracted" if all(str(n).endswith(".spice") for n in nets) else "schematic (CDL)"
    out: dict[str, float] = {}
    for r in res.values():
        for cell, rec in r["cells"].items():
            out[cell] = max(out.get(cell, 0.0), rec["i_sleep_nA"] * 1e-9 * vdd * 1e6)
    return out, level


def bias_voltages(build: Path, corner: str) -> dict[str, float]:
    """VBP, VBN, VREF of afcml_bias's operating point at the corner (afcml.sim on its extracted
    netlist), for the library's voltage_map."""
    path = Path(build, "sim", f"afcml_bias_{corner}.json")
    dc = json.loads(path.read_text())["dc"]
    return {n: round(dc[n.lower()], 4) for n in ("VBP", "VBN", "VREF")}


def toggle_rate(build: Path, cell: str, corner: str) -> float | None:
    """GHz: the divider's measured maximum toggle rate (afcml.seqsim), None for other cells."""
    path = Path(build, "sim", f"{cell}_{corner}.json")
    if (cell_desc(cell).get("sequential") or {}).get("type") != "div2":
        return None
    return json.loads(path.read_text())["fmax"]["max_toggle_GHz"]


def header_lines(corner: str, sup: dict, bias_v: dict, level: str, pulse_criterion: str) -> list[str]:
    vdd, dv, vref = sup["vdd"], sup["dv"], sup["vref"]
    lo = vdd - dv
    pct = lambda v: f"{100 * v / vdd:.2f}"                                       # noqa: E731
    c = sup["corners"][corner]
    cond = f"afcml_{corner}_{str(f'{vdd:.2f}').replace('.', 'p')}V_{c['temp']}C"
    lists = lambda xs: ", ".join(f"{x / 1000:g}" for x in xs)                   # noqa: E731
    return [f"/* afcml_synth, corner {corner} ({c['hbt']}, {c['mos']}, {c['res']}, {c['temp']} C):",
            "   generated by afcml/liberty.py from ngspice on the extracted netlists; do not edit.",
            f"   Single-ended ECL levels: low {lo:g} V, high {vdd:g} V; delays at the crossing with",
            f"   VREF = {vref:g} V ({pct(vref)} % of VDD); transitions 20-80 % of the swing.",
            "   Supplies: VDD, VSS and the bias tracks VBP, VBN, VREF are pg_pins (voltage_map: afcml_bias's",
            "   operating point at this corner); no timing arc starts at a bias pin.",
            "   Power: a current-mode cell draws its tail currents in every logic state, so",
            "   cell_leakage_power is that static power, and each output transition takes no energy from",
            "   the supply beyond it: internal_power is -0.5 C VDD^2 per transition, which cancels the",
            "   switching power a timer adds.  Two power modes (mode_definition afcml_sleep): awake, and",
            "   asleep (a sleep driver holds VBP = VDD, VBN = VSS; the cell has no sleep pin of its own),",
            "   whose leakage_power is the larger of the VDD and VSS currents (afcml.sleepsim leak) x VDD.",
            "   Synthesis: map onto the one-output cells and the tie cells (afcml_tiehi, afcml_tielo:",
            "   yosys hilomap); a two-output cell (Y and YB) carries dont_use, since ABC cannot map onto",
            "   it, and is for hand instantiation.",
            "   Limits: max_capacitance and max_transition are the largest characterised load and input",
            "   transition; past them a timer would extrapolate the tables.",
            "   Sequential cells (afcml/seqchar.py): clock-to-output from the clock's crossing; setup /",
            "   hold tables over data transition x clock transition, Q loaded with "
            f"{seqchar.CONS_LOAD_FF:g} fF; pass / fail of a",
            *textwrap.wrap(seqchar.CRITERION + ".", 92, initial_indent="   ", subsequent_indent="   "),
            *textwrap.wrap("   Clock pulse widths: " + pulse_criterion + "; min_period: twice the "
                           "longer of the shortest high and low pulses (a 50 % duty clock) at the worse "
                           "characterised clock transition (the divider: not above its measured toggle "
                           "rate either). */",
                           92, initial_indent="", subsequent_indent="   "),
            f"/* Sleep currents of this file: afcml.sleepsim leak on the {level} netlists. */",
            f"library (afcml_{corner}) {{", "  delay_model : table_lookup;",
            "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";", "  current_unit : \"1mA\";",
            "  capacitive_load_unit (1, pf);", "  leakage_power_unit : \"1uW\";",
            "  pulling_resistance_unit : \"1kohm\";",
            f"  nom_voltage : {vdd:g};", f"  nom_temperature : {c['temp']};", "  nom_process : 1;",
            f"  operating_conditions ({cond}) {{", "    process : 1;", f"    voltage : {vdd:g};",
            f"    temperature : {c['temp']};", "  }", f"  default_operating_conditions : {cond};",
            f"  voltage_map (VDD, {vdd:g});", "  voltage_map (VSS, 0);",
            *(f"  voltage_map ({n}, {v:g});" for n, v in bias_v.items()),
            f"  input_threshold_pct_rise : {pct(vref)};", f"  input_threshold_pct_fall : {pct(vref)};",
            f"  output_threshold_pct_rise : {pct(vref)};", f"  output_threshold_pct_fall : {pct(vref)};",
            f"  slew_lower_threshold_pct_rise : {pct(lo + 0.2 * dv)};",
            f"  slew_upper_threshold_pct_rise : {pct(lo + 0.8 * dv)};",
            f"  slew_lower_threshold_pct_fall : {pct(lo + 0.2 * dv)};",
            f"  slew_upper_threshold_pct_fall : {pct(lo + 0.8 * dv)};",
            "  slew_derate_from_library : 1;",
            f"  input_voltage (afcml_ecl) {{ vil : {lo:g}; vih : {vdd:g}; vimin : {lo:g}; vimax : {vdd:g}; }}",
            f"  output_voltage (afcml_ecl) {{ vol : {lo:g}; voh : {vdd:g}; vomin : {lo:g}; vomax : {vdd:g}; }}",
            "  lu_table_template (afcml_nldm_3x3) {", "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 (\"{lists(SLEWS_PS)}\");", f"    index_2 (\"{lists(LOADS_FF)}\");", "  }",
            "  lu_table_template (afcml_cons_2x2) {", "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            *(f"    index_{k} (\"{lists(seqchar.CONS_SLEWS_PS)}\");" for k in (1, 2)), "  }",
            "  lu_table_template (afcml_mpw_2) {", "    variable_1 : constrained_pin_transition;",
            f"    index_1 (\"{lists(seqchar.CONS_SLEWS_PS)}\");", "  }",
            "  power_lut_template (afcml_ecl_power) {", "    variable_1 : total_output_net_capacitance;",
            f"    index_1 (\"{lists(LOADS_FF)}\");", "  }"]


def write(args) -> int:
    sup = load_supply()
    try:
        sleep, level = sleep_power(Path(args.leak), args.corner, sup["vdd"])
    except (OSError, KeyError, ValueError) as e:
        print(f"afcml.liberty: {args.leak}: no sleep currents for {args.corner} ({e})", file=sys.stderr)
        return 1
    try:
        bias_v = bias_voltages(Path(args.build), args.corner)
    except (OSError, KeyError, ValueError) as e:
        print(f"afcml.liberty: no afcml_bias operating point at {args.corner} ({e})", file=sys.stderr)
        return 1
    L, crit = [], None
    for cell in args.cells.split():
        desc = cell_desc(cell)
        if desc.get("kind") not in ("logic", "sequential", "tie"):
            continue
        if desc["kind"] == "tie":
            rec = tie_record(Path(args.build), cell, args.corner)
        else:
            rec = json.loads(Path(args.build, "lib", f"{cell}_{args.corner}.json").read_text())
        crit = crit or rec.get("pulse_criterion")
        if not rec.get("pass"):
            print(f"afcml.liberty: {cell} {args.corner}: characterisation has problems", file=sys.stderr)
            return 1
        if cell not in sleep:
            print(f"afcml.liberty: {args.leak}: no sleep current of {cell} at {args.corner}", file=sys.stderr)
            return 1
        plan = json.loads(Path(args.build, "plan", f"{cell}.json").read_text())
        area = sig(plan["width"] * plan["height"], 6)
        if desc["kind"] == "logic":
            L += cell_text(rec, desc, area, sleep[cell], sup["vdd"])
            continue
        if desc["kind"] == "tie":
            L += tie_cell_text(rec, desc, area, sleep[cell])
            continue
        try:
            fmax = toggle_rate(Path(args.build), cell, args.corner)
        except (OSError, KeyError, ValueError) as e:
            print(f"afcml.liberty: {cell} {args.corner}: no toggle rate ({e})", file=sys.stderr)
            return 1
        rec["min_period_ns"] = min_period(rec, fmax)
        rec["min_period_why"] = ("twice the longer pulse" if not fmax or rec["min_period_ns"] > sig(1 / fmax, 3)
                                 else f"toggle rate {fmax:g} GHz")
        L += seq_cell_text(rec, area, sleep[cell], sup["vdd"])
    if crit is None:
        print(f"afcml.liberty: no sequential cell with measured clock pulse widths at {args.corner}",
              file=sys.stderr)
        return 1
    L = header_lines(args.corner, sup, bias_v, level, crit) + L + ["}", ""]
    tmp = Path(args.out).with_suffix(".tmp")
    tmp.write_text("\n".join(L))
    os.replace(tmp, args.out)
    return 0


def read_lib(text: str) -> dict:
    """{(cell, pin, related pin, table): [[values]]} of a Liberty file written by `write`; a
    constraint table is named TIMING_TYPE/rise_constraint (or fall_constraint)."""
    out, cell, pin, rel, name, buf, ttype = {}, None, None, None, None, None, None
    for line in text.splitlines():
        t = line.strip()
        if t == "timing () {":
            ttype = None
        m = re.match(r"timing_type : (\w+);", t)
        if m:
            ttype = m.group(1)
        m = re.match(r"(rise_constraint|fall_constraint) \(\w+\) \{", t)
        if m:
            name, buf = f"{ttype}/{m.group(1)}", ""
            continue
        m = re.match(r"cell \((\w+)\) \{", t)
        if m:
            cell = m.group(1)
        m = re.match(r"pin \((\w+)\) \{", t)
        if m:
            pin = m.group(1)
        m = re.match(r'related_pin : "(\w+)";', t)
        if m:
            rel = m.group(1)
        m = re.match(r"(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) \{", t)
        if m:
            name, buf = m.group(1), ""
            continue
        if buf is not None:
            if t == "}":
                rows = re.findall(r'"([^"]*)"', buf)
                out[(cell, pin, rel, name)] = [[float(v) for v in r.split(",")] for r in rows]
                buf = None
            else:
                buf += t
    return out


def lib_vs_char(lib: dict, build: Path, corner: str, tol: float) -> list[str]:
    """Every table entry of a Liberty file against the characterisation results: within tol."""
    bad = []
    for (cell, o, i, name), tab in lib.items():
        rec = json.loads((build / "lib" / f"{cell}_{corner}.json").read_text())
        ref = char_table(rec, o, i, name)
        if [len(r) for r in tab] != [len(r) for r in ref]:
            bad.append(f"{cell} {i}->{o} {name}: table shape differs from the characterisation")
        for r1, r2 in zip(tab, ref):
            for a, b in zip(r1, r2):
                if abs(a - b) > tol * abs(b):
                    bad.append(f"{cell} {i}->{o} {name}: Liberty {a:g} ns, characterised {b:g} ns")
    return bad


def char_table(rec: dict, pin: str, rel: str, name: str):
    """The characterisation's table behind a Liberty table (read_lib's key)."""
    if name.startswith("min_pulse_width/"):
        key = {"rise": "high", "fall": "low"}[name.split("/")[1].split("_")[0]]
        return [[rec["pulse"][key][str(float(s))] for s in rec["cons_slews_ps"]]]
    if "/" in name:
        ttype, which = name.split("/")
        return rec["constraints"][ttype.split("_")[0]][which.split("_")[0]]
    kind, edge = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
                  "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall")}[name]
    return rec["arcs"][f"{rel}->{pin}"][kind][edge]


def interp(tab, xs, ys, x, y) -> float:
    """Bilinear interpolation in a table over (slew, load) grid points."""
    i = max(0, min(len(xs) - 2, next((k for k in range(len(xs) - 1) if x <= xs[k + 1]), len(xs) - 2)))
    j = max(0, min(len(ys) - 2, next((k for k in range(len(ys) - 1) if y <= ys[k + 1]), len(ys) - 2)))
    u, v = (x - xs[i]) / (xs[i + 1] - xs[i]), (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * tab[i][j] + u * (1 - v) * tab[i + 1][j]
            + (1 - u) * v * tab[i][j + 1] + u * v * tab[i + 1][j + 1])


def verify_dir(args, cell) -> Path:
    return Path(args.work or Path(args.build, "lib", "verify"), f"{cell}_{args.corner}")


def pex_logic_cell(cell: str, desc: dict, build) -> tuple:
    """(subcircuits, the cell's subcircuit, its logic spec in the netlist's pin order) of a logic
    cell's extracted netlist build/pex/CELL.spice."""
    netlist = Path(build, "pex", f"{cell}.spice")
    subs = read_netlist(netlist)
    sc = get_subckt(subs, cell, logic_spec(desc).inputs + logic_spec(desc).outputs + BIAS_PINS, netlist)
    return subs, sc, logic_spec(desc, sc)


def resim_logic(cell, desc, args, sup, bias, bsubs) -> list[tuple]:
    """(arc, edge, re-simulated ns, Liberty key) of the arcs from the cell's first input, each output
    edge in the setting of the other inputs its table was taken from (build/lib/CELL_CORNER.json)."""
    subs, sc, spec = pex_logic_cell(cell, desc, args.build)
    rec = json.loads(Path(args.build, "lib", f"{cell}_{args.corner}.json").read_text())
    x = spec.inputs[0]
    arcs = {name: arc for name, arc in rec["arcs"].items() if name.split("->")[0] == x}
    segs = []
    for name, arc in arcs.items():
        for eo in ("rise", "fall"):
            seg = (x, arc["when"][eo]["held"], [name.split("->")[1]])
            same = next((s for s in segs if s[1] == seg[1]), None)
            if same is None:
                segs.append(seg)
            elif seg[2][0] not in same[2]:
                same[2].append(seg[2][0])
    deck, extra = char_deck(sc, bias, sup, args.corner, {**bsubs, **subs}, spec, [args.slew], [args.load], segs)
    log, _ = run_ngspice(deck, verify_dir(args, cell), extra=extra)
    got = parse(log, spec, sup, [args.slew], [args.load], segs)["by_condition"]
    return [(name, eo, next(g["delay"][0][0] for g in got if g["arc"] == name and g["edge"] == eo
                            and g["held"] == arc["when"][eo]["held"]), (cell, name.split("->")[1], x, f"cell_{eo}"))
            for name, arc in arcs.items() for eo in ("rise", "fall")]


def resim_seq(cell, args, sup) -> list[tuple]:
    """Clock-to-Q (both edges) at the off-grid slew and load, and (latch, dff) the setup of both
    data edges at data = clock transition = the off-grid slew."""
    c = seqchar.Cell(cell, Path(args.build, "pex", f"{cell}.spice"), Path(args.bias), args.corner, sup)
    c.tests = c.tests[:1]
    got = seqchar.characterise(c, [args.slew], [args.load], [(args.slew, args.slew)], verify_dir(args, cell))
    if got["problems"]:
        raise SimError(f"{cell}: " + "; ".join(got["problems"][:3]))
    out = [("CK->Q", eo, tab[0][0], (cell, "Q", "CK", f"cell_{eo}"))
           for eo, tab in got["arcs"]["CK->Q"]["delay"].items()]
    ttype = "setup_rising" if c.kind == "dff" else "setup_falling"
    for e, v in got["constraints"].get("setup", {}).items():
        out.append(("D setup", e, next(iter(v.values())), (cell, "D", "CK", f"{ttype}/{e}_constraint")))
    return out


POWER_F_GHZ, POWER_LOAD_FF, POWER_PERIODS = 1.0, 40.0, (4, 8)   # toggle rate, load, settle / measured periods
POWER_TOL = 0.02


def resim_power(cell, desc, args, sup, bias, bsubs) -> dict:
    """The supply power of the cell toggling: its first input a square wave at POWER_F_GHZ (the
    other inputs in the first setting that sensitises an output), every output on POWER_LOAD_FF;
    the mean of VDD x the VDD current over POWER_PERIODS[1] periods after POWER_PERIODS[0].  The
    Liberty file's prediction is what a timer adds up: cell_leakage_power + per output transition
    0.5 C VDD^2 (switching) + the internal_power table at C."""
    subs, sc, spec = pex_logic_cell(cell, desc, args.build)
    vdd, dv = sup["vdd"], sup["dv"]
    lo, hi = vdd - dv, vdd
    x, held, _ = conditions(spec)[0]
    per = 1e-9 / POWER_F_GHZ
    t0, t1 = POWER_PERIODS[0] * per, sum(POWER_PERIODS) * per
    ramp = 20e-12
    ch = dut_lines(sc, subs, sup, args.corner, spec)
    ch.append(f"VI_{x} in_{x.lower()} 0 PULSE({lo} {hi} {per / 4:g} {ramp:g} {ramp:g} {per / 2 - ramp:g} {per:g})")
    ch += [f"VI_{i} in_{i.lower()} 0 {(lo, hi)[held[i]]}" for i in spec.inputs if i != x]
    ch += [f"CL_{o} out_{o.lower()} 0 {POWER_LOAD_FF}f" for o in spec.outputs] + [".end", ""]
    ctl = [*seqchar.BIAS_OP, "source power.cir", *BIAS_SET,
           f"tran 1p {t1:g} 0 2p", f"meas tran iavg avg i(vdd) from={t0:g} to={t1:g}",
           'echo "R power $&iavg"', ".endc", ".end", ""]
    log, _ = run_ngspice("\n".join(bias_alone(bias, bsubs, sup, args.corner)[0] + ctl),
                         verify_dir(args, cell).with_name(f"{cell}_{args.corner}_power"),
                         extra={"power.cir": "\n".join(ch)})
    m = re.search(r"^R power (\S+)", log, re.M)
    if not m:
        raise SimError(f"{cell}: no mean supply current in the power re-simulation")
    return {"cell": cell, "f_GHz": POWER_F_GHZ, "load_fF": POWER_LOAD_FF, "outputs": spec.outputs,
            "sim_uW": sig(-float(m.group(1)) * vdd * 1e6, 5)}


def predicted_power(lib_text: str, cell: str, outputs, f_GHz: float, load_fF: float, vdd: float) -> dict:
    """uW a timer takes from the Liberty file for the toggling cell: leakage, and per output two
    transitions a period of 0.5 C VDD^2 (switching) and the internal_power table at C (mean of the
    rise and fall tables of every related pin)."""
    from afcml import libread
    lib = libread.parse(lib_text)
    c = libread.cells(lib)[cell]
    c_pf = load_fF / 1000
    e_sw = 0.5 * c_pf * vdd * vdd                                       # pJ per transition
    e_int = []
    for pin in c.sub("pin"):
        if pin.args[0] in outputs:
            vals = [libread.table_at(lib, t, c_pf) for ip in pin.sub("internal_power") for t in ip.groups]
            e_int.append(sum(vals) / len(vals) if vals else 0.0)
    trans = 2 * f_GHz * 1e9                                             # per output per second
    leak = float(c.attrs["cell_leakage_power"])
    return {"leakage_uW": leak, "switching_uW": sig(len(e_int) * trans * e_sw * 1e-6, 5),
            "internal_uW": sig(sum(trans * e * 1e-6 for e in e_int), 5),
            "total_uW": sig(leak + len(e_int) * trans * e_sw * 1e-6 + sum(trans * e * 1e-6 for e in e_int), 5)}


PULSE_FACTORS = (1.1, 0.8)      # a written pulse width re-simulated 10 % wider (passes) and 20 % narrower (fails)


def resim_pulse(cell: str, args, sup) -> dict:
    """The clock pulse widths a sequential cell's Liberty file states (its min_pulse_width tables)
    re-simulated (afcml.seqchar.pulse_check): at PULSE_FACTORS[0] x the width both captures of every
    (pulse, clock transition) must pass, at PULSE_FACTORS[1] x one of them must fail (a value too
    large by more than that, or high and low swapped where they differ, would pass there)."""
    from afcml import libread
    lib = libread.read(args.lib)
    ck = next(p for p in libread.cells(lib)[cell].sub("pin") if p.args[0] == "CK")
    t = next(t for t in ck.sub("timing") if t.attrs.get("timing_type") == "min_pulse_width")
    widths = {}
    for g in t.groups:
        key = {"rise_constraint": "high", "fall_constraint": "low"}[g.kind]
        tmpl = lib.sub("lu_table_template", g.args[0])[0]
        widths[key] = dict(zip(libread.floats(tmpl.attrs["index_1"]), libread.floats(g.attrs["values"])))
    c = seqchar.Cell(cell, Path(args.build, "pex", f"{cell}.spice"), Path(args.bias), args.corner, sup)
    out = {"cell": cell, "written_ns": {k: {f"{s * 1000:g}": w for s, w in v.items()} for k, v in widths.items()},
           "runs": {}, "problems": []}
    for f in PULSE_FACTORS:
        got = seqchar.pulse_check(c, {k: {s * 1000: w * f for s, w in v.items()} for k, v in widths.items()},
                                  verify_dir(args, cell).with_name(f"{cell}_{args.corner}_pulse_{f:g}"))
        out["runs"][f"{f:g}"] = got
        for test, v in widths.items():
            for s in v:
                caps = [g["pass"] for g in got if g["test"] == test and abs(g["slew_ps"] - s * 1000) < 1e-6]
                ok = bool(caps) and (all(caps) if f > 1 else not all(caps))
                if not ok:
                    out["problems"].append(f"{cell} {test} pulse at {s * 1000:g} ps clock transition: "
                                           f"{f:g} x the written {v[s] * 1000:g} ps "
                                           f"{'fails' if f > 1 else 'still passes'} when re-simulated")
    return out


def verify(args) -> int:
    """Re-simulate one arc per cell (and a setup value per sequential cell) at an off-grid slew and
    load; the Liberty table, interpolated there, must agree within --tol."""
    sup = load_supply()
    lib = read_lib(Path(args.lib).read_text())
    bsubs = read_netlist(Path(args.bias))
    bias = get_subckt(bsubs, Path(args.bias).stem, BIAS_PINS, args.bias)
    rep = {"corner": args.corner, "slew_ps": args.slew, "load_fF": args.load, "arcs": [], "setup": [],
           "problems": same_file(Path(args.lib), Path(args.written)) if args.written else []}
    for cell in args.cells.split():
        desc = cell_desc(cell)
        if desc.get("kind") == "logic":
            got = resim_logic(cell, desc, args, sup, bias, bsubs)
        elif desc.get("kind") == "sequential":
            got = resim_seq(cell, args, sup)
        else:
            continue
        for arc, eo, sim, key in got:
            compare(rep, lib, key, arc, eo, sim, args)
    if args.power_cell:
        pw = resim_power(args.power_cell, cell_desc(args.power_cell), args, sup, bias, bsubs)
        pw["liberty"] = predicted_power(Path(args.lib).read_text(), args.power_cell, pw["outputs"],
                                        pw["f_GHz"], pw["load_fF"], sup["vdd"])
        from afcml.libuse import power_verdict
        ok, err = power_verdict(pw["sim_uW"], pw["liberty"]["total_uW"], POWER_TOL)
        pw["error"], pw["tol"] = sig(err, 3), POWER_TOL
        rep["power"] = pw
        if not ok:
            rep["problems"].append(f"{args.power_cell} toggling at {pw['f_GHz']:g} GHz on {pw['load_fF']:g} fF: "
                                   f"simulated {pw['sim_uW']:g} uW, the Liberty file's power "
                                   f"{pw['liberty']['total_uW']:g} uW ({pw['error']:+.1%}, limit {POWER_TOL:.0%})")
    if args.pulse_cell:
        rep["pulse"] = resim_pulse(args.pulse_cell, args, sup)
        rep["problems"] += rep["pulse"]["problems"]
    rep["worst_error"] = max((abs(a["error"]) for a in rep["arcs"]), default=None)
    rep["pass"] = not rep["problems"] and bool(rep["arcs"])
    Path(args.report).write_text(json.dumps(rep, indent=1))
    print(f"afcml.liberty: verify {args.corner}: {len(rep['arcs'])} arcs, worst {rep['worst_error']:+.1%}, "
          f"{'pass' if rep['pass'] else 'FAIL'}")
    for p in rep["problems"][:10]:
        print(f"  {p}")
    return 0 if rep["pass"] else 1


def same_file(committed: Path, written: Path) -> list[str]:
    """The committed Liberty against the one written from this run's characterisation: equal byte
    for byte, or the first differing lines (regenerate with `make libs`)."""
    a, b = committed.read_text().splitlines(), written.read_text().splitlines()
    if a == b:
        return []
    diff = [f"line {k + 1}: committed {x.strip()!r}, written {y.strip()!r}"
            for k, (x, y) in enumerate(zip(a, b)) if x != y][:3]
    if len(a) != len(b):
        diff.append(f"{len(a)} lines committed, {len(b)} written")
    return [f"{committed} differs from {written} (make libs): " + "; ".join(diff)]


def compare(rep: dict, lib: dict, key: tuple, arc: str, eo: str, sim: float, args) -> None:
    """One re-simulated value against the Liberty table interpolated at the off-grid point."""
    cell = key[0]
    lt = lib.get(key)
    if lt is None:
        rep["problems"].append(f"{cell} {arc}: no {key[3]} table in {args.lib}")
        return
    cons = "/" in key[3]
    grid = [s / 1000 for s in (seqchar.CONS_SLEWS_PS if cons else SLEWS_PS)]
    y = args.slew / 1000 if cons else args.load / 1000
    want = interp(lt, grid, grid if cons else [c / 1000 for c in LOADS_FF], args.slew / 1000, y)
    err = (sim - want) / abs(want) if want else float("inf")
    tol_ns = args.tol * abs(want)
    rep["setup" if cons else "arcs"].append({"cell": cell, "arc": arc, "edge": eo, "sim_ns": sim,
                                             "lib_ns": sig(want, 4), "error": sig(err, 3), "tol_ns": sig(tol_ns, 3)})
    if abs(sim - want) > tol_ns:
        rep["problems"].append(f"{cell} {arc} {eo}: re-simulated {sim:g} ns, Liberty {want:.4g} ns ({err:+.1%})")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m afcml.liberty", description=__doc__.split("\n\n")[0])
    sp = ap.add_subparsers(dest="cmd", required=True)
    a = sp.add_parser("char")
    a.add_argument("--cell", required=True)
    a.add_argument("--netlist", required=True)
    a.add_argument("--bias", required=True)
    a.add_argument("--corner", required=True)
    a.add_argument("--supply")
    a.add_argument("--out", required=True)
    w = sp.add_parser("write")
    w.add_argument("--build", default="build")
    w.add_argument("--cells", required=True)
    w.add_argument("--corner", required=True)
    w.add_argument("--out", required=True)
    w.add_argument("--leak", required=True, help="afcml.sleepsim leak result (sleep currents per cell)")
    v = sp.add_parser("verify")
    v.add_argument("--build", default="build")
    v.add_argument("--cells", required=True)
    v.add_argument("--corner", required=True)
    v.add_argument("--lib", required=True, help="the committed Liberty file")
    v.add_argument("--written", default=None, help="the file written from this characterisation: "
                   "--lib must equal it byte for byte")
    v.add_argument("--bias", required=True)
    v.add_argument("--slew", type=float, default=25.0, help="input transition, ps (off the grid)")
    v.add_argument("--load", type=float, default=20.0, help="output load, fF (off the grid)")
    v.add_argument("--tol", type=float, default=0.10)
    v.add_argument("--work", default=None, help="ngspice run directories (default BUILD/lib/verify)")
    v.add_argument("--pulse-cell", default=None, help="a sequential cell whose written clock pulse widths "
                   "are re-simulated just wider (passes) and narrower (fails)")
    v.add_argument("--power-cell", default=None, help="a logic cell whose supply power is re-simulated "
                   "toggling against the Liberty file's leakage + switching + internal power")
    v.add_argument("--report", required=True)
    args = ap.parse_args(argv)
    return {"char": char, "write": write, "verify": verify}[args.cmd](args)


if __name__ == "__main__":
    sys.exit(main())
