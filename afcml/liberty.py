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
from afcml.sim import (BIAS_PINS, NetlistError, SimError, bias_nodesets, cell_desc, eval_expr,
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


def char_deck(cell, bias, sup, corner, subs, spec, slews_ps, loads_ff, segs):
    vdd, dv, vref = sup["vdd"], sup["dv"], sup["vref"]
    lo, hi = vdd - dv, vdd
    lv = {0: lo, 1: hi}
    bconn = full_conn(bias, {"VBP": "vbp", "VBN": "vbn", "VREF": "vref", "VDD": "vddb", "VSS": "0"}, "bias")
    bdeck = [header(sup, corner), subckt_text(bias, subs), f"VDDB vddb 0 {vdd}",
             instance("XBIAS", bias, bconn)] + bias_nodesets("XBIAS", bias, vdd, dv, bconn)
    conn = {"VBP": "vbp", "VBN": "vbn", "VREF": "vref", "VDD": "vdd", "VSS": "0",
            **{i: f"in_{i.lower()}" for i in spec.inputs}, **{o: f"out_{o.lower()}" for o in spec.outputs}}
    ch = [header(sup, corner), subckt_text(cell, subs),
          f"VDD vdd 0 {vdd}\nVBPS vbp 0 {vdd - 1.9:.3f}\nVBNS vbn 0 1.4\nVREFS vref 0 {vref}",
          instance("XDUT", cell, full_conn(cell, conn, "cell"))]
    ch += [f"VI_{i} in_{i.lower()} 0 PULSE({lo} {lo} 0 1p 1p 1n 2n)" for i in spec.inputs]
    ch += [f"CL_{o} out_{o.lower()} 0 {loads_ff[0]}f" for o in spec.outputs]
    ch += [".end", ""]
    ctl = [".control", "set filetype=ascii", "op",
           "let vbp0 = v(vbp)", "let vbn0 = v(vbn)", "let vref0 = v(vref)",
           'set vbp0 = "$&vbp0"', 'set vbn0 = "$&vbn0"', 'set vref0 = "$&vref0"',
           "source char.cir", "alter VBPS dc = $vbp0", "alter VBNS dc = $vbn0", "alter VREFS dc = $vref0",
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


def power_lines(rec: dict, sleep_uW: float) -> list[str]:
    """Static power awake (every state: the tail currents) and asleep (bias pins as a sleep driver
    holds them, VBP = VDD, VBN = VSS; the cell has no sleep pin of its own)."""
    p = rec["static_power_uW"]
    return [f"    cell_leakage_power : {p:g};  /* static: the tail current, every state */",
            f'    leakage_power () {{ when : "!VBP & VBN"; value : {p:g}; }}  /* awake */',
            f'    leakage_power () {{ when : "VBP & !VBN"; value : {sleep_uW:.4g}; }}  /* asleep */']


def input_pins(rec: dict, clock: str | None = None) -> list[str]:
    L = []
    for i in rec["inputs"]:
        L += [f"    pin ({i}) {{", "      direction : input;", "      input_voltage : afcml_ecl;"]
        L += ["      clock : true;"] if i == clock else []
        L += [f"      capacitance : {rec['cin_pF'].get(i, 0):g};"]
        L += constraint_groups(rec, i) + ["    }"]
    for p in ("VBP", "VBN", "VREF"):
        L += [f"    pin ({p}) {{", "      direction : input;  /* bias track (Metal3), from afcml_bias */",
              "      capacitance : 0;", "    }"]
    return L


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


def seq_cell_text(rec: dict, area: float, sleep_uW: float) -> list[str]:
    """A sequential cell: its storage group, clock-to-output arcs (latch: also D-to-output while
    transparent), setup and hold of D."""
    L = [f"  cell ({rec['cell']}) {{", f"    area : {area:g};", *power_lines(rec, sleep_uW),
         f"    {STORAGE[rec['type']]}", *input_pins(rec, clock="CK")]
    for o, fn in (("Q", "IQ"), ("QB", "IQN")):
        L += [f"    pin ({o}) {{", "      direction : output;", "      output_voltage : afcml_ecl;",
              f'      function : "{fn}";']
        L += arc_lines(rec["arcs"][f"CK->{o}"], "CK", "timing_type : rising_edge")
        if rec["type"] == "latch":
            sense = "positive_unate" if o == "Q" else "negative_unate"
            L += arc_lines(rec["arcs"][f"D->{o}"], "D", f"timing_sense : {sense}")
        L.append("    }")
    return L + ["  }"]


def cell_text(rec: dict, desc: dict, area: float, sleep_uW: float) -> list[str]:
    fn = desc["function"]
    L = [f"  cell ({rec['cell']}) {{", f"    area : {area:g};", *power_lines(rec, sleep_uW), *input_pins(rec)]
    for o in rec["outputs"]:
        L += [f"    pin ({o}) {{", "      direction : output;", "      output_voltage : afcml_ecl;",
              f'      function : "{fn[o]}";']
        for i in rec["inputs"]:
            arc = rec["arcs"].get(f"{i}->{o}")
            if arc:
                L += arc_lines(arc, i, f"timing_sense : {arc['sense']}")
        L.append("    }")
    L.append("  }")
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


def write(args) -> int:
    sup = load_supply()
    vdd, dv, vref = sup["vdd"], sup["dv"], sup["vref"]
    lo = vdd - dv
    pct = lambda v: f"{100 * v / vdd:.2f}"                                       # noqa: E731
    c = sup["corners"][args.corner]
    L = [f"/* afcml_synth, corner {args.corner} ({c['hbt']}, {c['mos']}, {c['res']}, {c['temp']} C):",
         "   generated by afcml/liberty.py from ngspice on the extracted netlists; do not edit.",
         f"   Single-ended ECL levels: low {lo:g} V, high {vdd:g} V; delays at the crossing with",
         f"   VREF = {vref:g} V ({pct(vref)} % of VDD); transitions 20-80 % of the swing.",
         "   Power: a current-mode cell draws its tail currents in every logic state, so",
         "   cell_leakage_power (and leakage_power when awake) is that static power.  Sleep has no",
         "   pin of its own: a sleep driver holds the block's bias tracks at VBP = VDD (loads off) and",
         "   VBN = VSS (tails off), i.e. when \"VBP & !VBN\" with the bias pins read as logic levels;",
         "   awake, afcml_bias drives them to VBP = 0, VBN = 1 in that reading (as the Verilog models",
         "   do).  Sleep leakage: the larger of the VDD and VSS currents (afcml.sleepsim leak) x VDD.",
         "   Sequential cells (afcml/seqchar.py): clock-to-output from the clock's crossing; setup /",
         "   hold tables over data transition x clock transition, Q loaded with "
         f"{seqchar.CONS_LOAD_FF:g} fF; pass / fail of a",
         *textwrap.wrap(seqchar.CRITERION + ". */", 92, initial_indent="   ", subsequent_indent="   "),
         f"library (afcml_{args.corner}) {{", "  delay_model : table_lookup;",
         "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";", "  current_unit : \"1mA\";",
         "  capacitive_load_unit (1, pf);", "  leakage_power_unit : \"1uW\";",
         "  pulling_resistance_unit : \"1kohm\";",
         f"  nom_voltage : {vdd:g};", f"  nom_temperature : {c['temp']};", "  nom_process : 1;",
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
         "    index_1 (\"" + ", ".join(f"{s / 1000:g}" for s in SLEWS_PS) + "\");",
         "    index_2 (\"" + ", ".join(f"{x / 1000:g}" for x in LOADS_FF) + "\");", "  }",
         "  lu_table_template (afcml_cons_2x2) {", "    variable_1 : constrained_pin_transition;",
         "    variable_2 : related_pin_transition;",
         *(f"    index_{k} (\"" + ", ".join(f"{x / 1000:g}" for x in seqchar.CONS_SLEWS_PS) + "\");" for k in (1, 2)),
         "  }"]
    try:
        sleep, level = sleep_power(Path(args.leak), args.corner, vdd)
    except (OSError, KeyError, ValueError) as e:
        print(f"afcml.liberty: {args.leak}: no sleep currents for {args.corner} ({e})", file=sys.stderr)
        return 1
    lib = L.index(f"library (afcml_{args.corner}) {{")
    L[lib:lib] = [f"/* Sleep currents of this file: afcml.sleepsim leak on the {level} netlists. */"]
    for cell in args.cells.split():
        desc = cell_desc(cell)
        if desc.get("kind") not in ("logic", "sequential"):
            continue
        rec = json.loads(Path(args.build, "lib", f"{cell}_{args.corner}.json").read_text())
        if not rec.get("pass"):
            print(f"afcml.liberty: {cell} {args.corner}: characterisation has problems", file=sys.stderr)
            return 1
        if cell not in sleep:
            print(f"afcml.liberty: {args.leak}: no sleep current of {cell} at {args.corner}", file=sys.stderr)
            return 1
        plan = json.loads(Path(args.build, "plan", f"{cell}.json").read_text())
        area = sig(plan["width"] * plan["height"], 6)
        L += (cell_text(rec, desc, area, sleep[cell]) if desc["kind"] == "logic"
              else seq_cell_text(rec, area, sleep[cell]))
    L += ["}", ""]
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


def resim_logic(cell, desc, args, sup, bias, bsubs) -> list[tuple]:
    """(arc, edge, re-simulated ns, Liberty key) of the arcs from the cell's first input, each output
    edge in the setting of the other inputs its table was taken from (build/lib/CELL_CORNER.json)."""
    netlist = Path(args.build, "pex", f"{cell}.spice")
    subs = read_netlist(netlist)
    sc = get_subckt(subs, cell, logic_spec(desc).inputs + logic_spec(desc).outputs + BIAS_PINS, netlist)
    spec = logic_spec(desc, sc)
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
    v.add_argument("--report", required=True)
    args = ap.parse_args(argv)
    return {"char": char, "write": write, "verify": verify}[args.cmd](args)


if __name__ == "__main__":
    sys.exit(main())
