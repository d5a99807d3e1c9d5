"""reports/power.md and the PNGs of the power model (afcml.power's result)."""
from __future__ import annotations

from pathlib import Path


def f3(x) -> str:
    return "–" if x is None else f"{x:.3g}"


def cell_table(res: dict) -> list[str]:
    cs = res["corners"]
    per_cell = {}
    for key, r in res["gating"].items():
        n, blk = key.split(" x ")[0], key.split(" x ")[1].split(" / ")[0]
        per_cell[blk] = (int(n), r)
    out = ["| cell | corner | P_active (uW) | VDD I_S (uW) | ratio | P_sleep (nW) | P_active/P_sleep | "
           "E_ON / cell (pJ) | E_OFF / cell (pJ) | eq. 9 = 10 / cell (pJ) | P_AV a=0.6 (uW) | eq. 11 (uW) | "
           "crossover vs kit CMOS (GHz) |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    cross = {}
    for fn, x in res["crossover"].items():
        cross.setdefault(x["ours"], []).append((fn, x))
    for n, r in res["cells"].items():
        for c in cs:
            x = r["corners"][c]
            e = ["–"] * 5
            pav = f3(res["alpha"] * x["p_active_uW"] + (1 - res["alpha"]) * x["p_sleep_nW"] * 1e-3)
            if n in per_cell:
                k, g = per_cell[n]
                gc = g[c]
                e = [f3(gc["e_on_pJ"] / k), f3(gc["e_off_pJ"] / k), f3(gc["eq9_pJ"] / k),
                     f3(gc["p_av_meas_mW"] * 1e3 / k), f3(gc["eq11_mW"] * 1e3 / k)]
                pav = e[3]
            else:
                e[3], e[4] = pav, pav + " (eq. 13)"
            xs = ", ".join(f"{fn} {f3(v['corners'][c]['f_cross_GHz'])}" +
                           ("*" if v["corners"][c]["extrapolated"] else "") for fn, v in cross.get(n, []))
            out.append(f"| {n} | {c} | {f3(x['p_active_uW'])} | {f3(x['vdd_is_uW'])} | {x['ratio']:.3f} "
                       f"({x['ratio_stated']:.3f}) | "
                       f"{f3(x['p_sleep_nW'])} | {f3(x['active_to_sleep'])} | {' | '.join(e)} | {xs or '–'} |")
    return out


def gating_table(res: dict) -> list[str]:
    out = ["| block | corner | C_G1 (fF) | C_G2 (fF) | C_G3 (fF) | V_BP / V_BN (V) | eq. 9 = 10 (pJ) | "
           "E_sc on / off (pJ) | E_ON (pJ) | eq. 9 + E_sc | E_OFF (pJ) | eq. 10 + E_sc | per cycle (pJ) | "
           "eq. 9 + 10 + E_sc | E_ON / E_OFF drawn from VDD (pJ) | E_ON,blk / E_OFF,blk (pJ) | "
           "P_AV (mW) | eq. 11 | eq. 11 gating only | eq. 13 |", "|" + "---|" * 20]
    for key, r in res["gating"].items():
        for c, x in r.items():
            out.append(f"| {key} | {c} | {f3(x['c_g1_fF'])} | {f3(x['c_g2_fF'])} | {f3(x['c_g3_fF'])} | "
                       f"{x['v_bp']:.3f} / {x['v_bn']:.3f} | {f3(x['eq9_pJ'])} | "
                       f"{f3(x['e_sc_on_pJ'])} / {f3(x['e_sc_off_pJ'])} | {f3(x['e_on_pJ'])} | {f3(x['eq9_sc_pJ'])} | "
                       f"{f3(x['e_off_pJ'])} | {f3(x['eq10_sc_pJ'])} | {f3(x['cycle_pJ'])} | {f3(x['eq9_10_sc_pJ'])} | "
                       f"{f3(x['e_on_vdd_pJ'])} / {f3(x['e_off_vdd_pJ'])} | "
                       f"{f3(x['e_on_block_pJ'])} / {f3(x['e_off_block_pJ'])} | {f3(x['p_av_meas_mW'])} | "
                       f"{f3(x['eq11_mW'])} | {f3(x['eq11_paper_mW'])} | {f3(x['eq13_mW'])} |")
    return out


def cmos_table(res: dict) -> list[str]:
    cm = res["cmos"]
    out = [f"| function | kit cell | ours | corner | kit P(f) = a + b f: a (uW), b (uW/GHz) | kit leakage (nW) | "
           f"our P_AV (uW) | crossover (GHz) |", "|---|---|---|---|---|---|---|---|"]
    for fn, x in res["crossover"].items():
        for c, v in x["corners"].items():
            out.append(f"| {fn} | {x['kit']} | {x['ours']} | {c} | {f3(v['cmos_a_uW'])}, {f3(v['cmos_b_uW_per_GHz'])} | "
                       f"{f3(v['cmos_leak_nW'])} | {f3(v['p_av_ours_uW'])} | {f3(v['f_cross_GHz'])}"
                       f"{' (extrapolated)' if v['extrapolated'] else ''} |")
    dev = max(abs(p / (k["fit_a_uW"] + k["fit_b_uW_per_GHz"] * f) - 1)
              for v in cm["corners"].values() for k in v.values() for f, p in zip(cm["f_ghz"], k["p_uW"]))
    out += ["", f"Kit cells simulated at {cm['vdd']} V, f = {', '.join(str(f) for f in cm['f_ghz'])} GHz "
            f"(one ngspice process, {cm['ngspice_seconds']} s); the simulated points lie within "
            f"{dev:.0%} of the fitted line. An extrapolated crossover lies beyond the simulated "
            f"frequencies (the kit cells are not shown to run there)."]
    return out


def markdown(res: dict) -> str:
    a = res["alpha"]
    p = res["paper"]
    out = ["# Power model (afcml.power)", "",
           f"Seed 000's use case 3 on our cells, from our ngspice runs on the extracted netlists at "
           f"{' and '.join(res['corners'])}; alpha = {a}. Every identity is checked within "
           f"{res['tol']:.0%}: **{'PASS' if res['pass'] else 'FAIL'}**.", ""]
    if res["failures"]:
        out += ["Failures:", ""] + [f"- {f}" for f in res["failures"]] + [""]
    out += ["## Per cell", "",
            "P_active: afcml.sim's DC supply power averaged over the truth table; I_S: the cell's tail "
            "current at the corner (its VSS current awake, afcml.sleepsim leak; only its tail resistors "
            "reach VSS), ratio = P_active / (VDD I_S); in brackets against the stated typical i_tail "
            "(tech/supply.yaml); P_sleep: VDD x the sleep current into VDD (afcml.sleepsim leak, the larger of the two "
            "input levels). E and P_AV per cell: the gated block's values / n (cells without a gating "
            "run: eq. 13). Crossover: where eq. 13 for our cell meets alpha P_kit(f) + (1 - alpha) "
            "P_kit,leak (* extrapolated beyond the simulated frequencies).", ""] + cell_table(res) + [""]
    out += ["## Gating (blocks behind a sleep driver, one schedule period)", "",
            "C_G1: the driver's control nets (SLEEP and SLEEPD inputs, their complements and the "
            "logic's inner nets), C_G2: VBP, C_G3: VBN (the block's gates, the driver's terminals "
            "and the wiring). Each net's C = extracted C (every Cext touching it, to ground) + the "
            "model's terminal capacitances (PSP cgg / cdd / css with overlap and junction parts) at "
            "each time point of the transient; C_G = its charge over its swing. E_ON / E_OFF: the "
            "energy the gating dissipates in the transition = the net energy of its sources (driver "
            "VDD, ideal VBP_I / VBN_I, control inputs as CMOS gates on VDD) minus the change of the "
            "energy stored in those capacitances. E_sc: the short-circuit current of the driver's "
            "gates (through its PMOS and NMOS at once, from the device currents), which eq. 9 / 10 "
            "leave out. Per cycle the stored energy returns: the sources' energy against eq. 9 + 10. "
            "E drawn from VDD (VDD x the charges) is shown for reference: it is not split evenly. "
            "P_AV: energy drawn from VDD by block and gating over the period / T; eq. 11 with the "
            "block terms E_ON,blk / E_OFF,blk (the staged wake ramps the block current up over the "
            "staging and the tails ramp off after SLEEP rises); the paper's form, gating only, beside.",
            ""] + gating_table(res) + [""]
    out += ["## Against the kit's CMOS cells", ""] + cmos_table(res) + [""]
    out += [f"The paper's 130 nm figures (drawn beside ours in the plots, not pass marks): I_S = "
            f"{p['i_s_uA']} uA, P_active / P_sleep = {p['active_to_sleep']}, crossover "
            + ", ".join(f"{k} {v} GHz" for k, v in p["crossover_ghz"].items()) + ".", "",
            "Plots: `power_cells.png` (P_active against VDD I_S, P_active / P_sleep), `power_gating.png` "
            "(E_ON / E_OFF against eq. 9 / 10, P_AV against alpha), `power_crossover.png`.", ""]
    return "\n".join(out)


# --------------------------------------------------------------------------------------------
def plots(res: dict, d: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d.mkdir(parents=True, exist_ok=True)
    for name, fn in (("power_cells.png", plot_cells), ("power_gating.png", plot_gating),
                     ("power_crossover.png", plot_crossover)):
        fig = fn(res, plt)
        tmp = d / f".{name}.tmp.png"
        fig.savefig(tmp, dpi=80)
        plt.close(fig)
        tmp.replace(d / name)


def plot_cells(res, plt):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(12, 4.5))
    names = list(res["cells"])
    x = range(len(names))
    vdd = res["vdd"]
    for k, c in enumerate(res["corners"]):
        a1.plot(x, [res["cells"][n]["corners"][c]["p_active_uW"] / vdd for n in names], "o",
                label=f"P_active / VDD, {c}", ms=5 - k)
        a2.semilogy(x, [res["cells"][n]["corners"][c]["active_to_sleep"] for n in names], "o", label=c)
    for k, c in enumerate(res["corners"]):
        a1.plot(x, [res["cells"][n]["corners"][c]["i_s_uA"] for n in names], "_", ms=14 - 4 * k,
                label=f"I_S (tails), {c}")
    a1.plot(x, [res["cells"][n]["i_s_stated_uA"] for n in names], "k.", ms=3, label="I_S stated (typ)")
    a1.axhline(res["paper"]["i_s_uA"], color="r", ls="--", label=f"paper: I_S = {res['paper']['i_s_uA']} uA")
    a1.set_ylabel("current (uA)")
    a1.set_title("eq. 4/6: P_active = VDD I_S")
    a2.axhline(res["paper"]["active_to_sleep"], color="r", ls="--",
               label=f"paper: {res['paper']['active_to_sleep']}x")
    a2.set_title("P_active / P_sleep")
    for a in (a1, a2):
        a.set_xticks(list(x))
        a.set_xticklabels([n.replace("afcml_", "") for n in names], rotation=70, fontsize=8)
        a.legend(fontsize=7)
    fig.tight_layout()
    return fig


def plot_gating(res, plt):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(12, 4.5))
    keys = (("e_on_pJ", "E_ON sim"), ("eq9_sc_pJ", "eq. 9 + E_sc"), ("e_off_pJ", "E_OFF sim"),
            ("eq10_sc_pJ", "eq. 10 + E_sc"), ("e_on_vdd_pJ", "E_ON drawn from VDD"),
            ("e_off_vdd_pJ", "E_OFF drawn from VDD"))
    labels, vals = [], {k: [] for k, _ in keys}
    for key, r in res["gating"].items():
        for c, x in r.items():
            labels.append(f"{key.split(' / ')[0]}\n{c}")
            for k in vals:
                vals[k].append(x[k])
    w = 0.13
    for j, (k, lab) in enumerate(keys):
        a1.bar([i + (j - 2.5) * w for i in range(len(labels))], vals[k], w, label=lab)
    a1.set_xticks(range(len(labels)))
    a1.set_xticklabels(labels, fontsize=7)
    a1.set_ylabel("pJ")
    a1.set_title("switching energy of the gating")
    a1.legend(fontsize=7)
    al = [i / 20 for i in range(21)]
    for key, r in res["gating"].items():
        for c, x in r.items():
            pa, ps = x["p_active_block_mW"], x["p_sleep_block_nW"] * 1e-6
            ln = a2.plot(al, [t * pa + (1 - t) * ps for t in al], lw=1, label=f"eq. 13, {key.split(' / ')[0]} {c}")
            a2.plot([res["alpha"]], [x["p_av_meas_mW"]], "o", color=ln[0].get_color())
            a2.plot([res["alpha"]], [x["eq11_mW"]], "x", color="k")
    a2.set_xlabel("alpha = T_active / (T_active + T_sleep)")
    a2.set_ylabel("P_AV (mW)")
    a2.set_title("P_AV: o simulated schedule, x eq. 11")
    a2.legend(fontsize=6)
    fig.tight_layout()
    return fig


def plot_crossover(res, plt):
    fig, ax = plt.subplots(figsize=(9, 5.5))
    cm = res["cmos"]
    c = res["corners"][0]
    a = res["alpha"]
    fmax = max([max(cm["f_ghz"])] + [v["corners"][c]["f_cross_GHz"] for v in res["crossover"].values()]) * 1.1
    fs = [fmax * i / 200 for i in range(1, 201)]
    for fn, x in res["crossover"].items():
        v = x["corners"][c]
        k = cm["corners"][c][fn]
        ln = ax.plot(cm["f_ghz"], [a * p + (1 - a) * k["p_leak_nW"] * 1e-3 for p in k["p_uW"]], "o")
        col = ln[0].get_color()
        ax.plot(fs, [a * (v["cmos_a_uW"] + v["cmos_b_uW_per_GHz"] * f) + (1 - a) * v["cmos_leak_nW"] * 1e-3
                     for f in fs], "--", color=col, lw=0.8)
        ax.axhline(v["p_av_ours_uW"], color=col, lw=1.2, label=f"{fn}: {x['ours']} vs {x['kit']}, "
                                                              f"cross {v['f_cross_GHz']:.3g} GHz")
    for k, f in res["paper"]["crossover_ghz"].items():
        ax.axvline(f, color="r", ls=":", lw=1)
        ax.text(f, ax.get_ylim()[1] * 0.5, f" paper {k}: {f} GHz", color="r", fontsize=7, rotation=90)
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("f (GHz)")
    ax.set_ylabel(f"P_AV at alpha {a} (uW)")
    ax.set_title(f"ours (lines, eq. 13) vs kit CMOS (o simulated, -- fit), {c}")
    ax.legend(fontsize=7)
    fig.tight_layout()
    return fig
