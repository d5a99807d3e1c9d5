"""Plan a cell: place the CDL's devices on the template and wire them.

CDL + template + rule table + probed PCell geometry -> plan JSON (PCell instances,
rectangles, labels, pins) that klayout/draw_cell.rb turns into GDS.

Placement: P band (NWell/ThickGateOx strip under VDD) takes pmos and ntap; the Q band
takes npn13G2, nmos, resistors and ptap. Wiring: Metal1 straps to the rails, Metal2
vertical stubs from each terminal to one Metal3 horizontal trunk per net; the template's
bias/sleep nets use their fixed full-width Metal3 tracks. Every shape is checked against
the kit spacing rules before it is committed; a net that cannot be wired stops the plan
with the CDL file and line of a device on it.
"""
import argparse
import json
import math
import os
import subprocess
import sys
import tempfile

import networkx as nx
import numpy as np
import yaml

from afcml import cdl
from afcml.geom import Board, Rect, rect, span
from afcml.kitenv import kit_env

RAILS = ("VDD", "VSS")


class PlanError(Exception):
    pass


class Tech:
    def __init__(self, rules_path, template_path):
        try:
            self.r = json.load(open(rules_path))["rules"]
        except (OSError, ValueError, KeyError) as exc:
            raise PlanError(f"{rules_path}: rule table does not parse: {exc}")
        try:
            self.t = yaml.safe_load(open(template_path))
        except (OSError, yaml.YAMLError) as exc:
            raise PlanError(f"{template_path}: template does not parse: {exc}")
        s = self.t["site"]
        self.pitch = s["track_pitch_um"]
        self.height = round(s["height_tracks"] * self.pitch, 4)
        self.wgrid = s["width_grid_um"]
        self.grid = self.r["grid"]
        self.step = self.t["placement"]["search_step_um"]

    def __getitem__(self, key):
        return self.r[key]

    def track_y(self, k):
        return self.t["site"]["track_offset_um"] + k * self.pitch

    def snap(self, v):
        return round(round(v / self.grid) * self.grid, 4)

    @property
    def ntracks(self):
        return self.t["site"]["height_tracks"]


# ---------------------------------------------------------------- device geometry

def um(v):
    return f"{round(v * 1e6, 4):g}u"


def pcell_params(dev):
    p = dev.params
    if dev.model == "npn13G2":
        return {"Nx": int(p.get("nx", 1))}
    if dev.model in ("sg13_hv_pmos", "sg13_hv_nmos"):
        return {"w": um(p["w"]), "l": um(p["l"]), "ng": int(p.get("ng", 1))}
    if dev.model in ("rsil", "rppd"):
        return {"w": um(p["w"]), "l": um(p["l"])}
    if dev.model in ("ptap1", "ntap1"):
        if "w" in p:
            return {"w": um(p["w"]), "l": um(p["l"])}
        a, per = p["a"], p["p"]          # w + l = P/2, w*l = A
        s = per / 2
        d = math.sqrt(max(s * s - 4 * a, 0.0))
        return {"w": um((s + d) / 2), "l": um((s - d) / 2)}
    raise PlanError(f"{dev.model}: no PCell mapping")


def probe(specs, out, workdir):
    """Run klayout/probe_devices.rb on the device variants; returns their geometry."""
    spec_path = os.path.join(workdir, "probe_spec.json")
    json.dump(specs, open(spec_path, "w"))
    macro = os.path.join(os.path.dirname(__file__), "..", "klayout", "probe_devices.rb")
    cmd = ["klayout", "-zz", "-rd", f"spec={spec_path}", "-rd", f"out={out}", "-r", macro]
    if os.path.exists(out):
        os.remove(out)
    r = subprocess.run(cmd, env=kit_env(workdir), capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(out):
        raise PlanError(f"PCell probe failed: {' '.join(cmd)}\n{r.stdout}{r.stderr}")
    return json.load(open(out))




def base_terminals(dev, geo):
    """Terminal shapes in PCell coordinates: {term: [(layer, box), ...]}."""
    m1 = sorted(geo["shapes"].get("Metal1", []), key=lambda b: (b[0], b[1]))
    if dev.model == "npn13G2":
        by_y = sorted(m1, key=lambda b: b[1])
        return {"B": [("Metal1", by_y[0])], "C": [("Metal1", by_y[-1])],
                "E": [("Metal2", b) for b in geo["shapes"]["Metal2"]]}
    if dev.band and dev.model.startswith("sg13_hv"):
        t = {"S": [], "D": []}
        for i, b in enumerate(m1):
            t["S" if i % 2 == 0 else "D"].append(("Metal1", b))
        return t
    if dev.model in ("rsil", "rppd"):
        by_y = sorted(m1, key=lambda b: (b[1], b[0]))
        return {"MINUS": [("Metal1", by_y[0])], "PLUS": [("Metal1", by_y[-1])]}
    return {"T": [("Metal1", b) for b in m1]}


def terminals(dev, geo):
    """base_terminals plus one entry per strip of a multi-finger MOS ("S#0", "D#1", ...):
    every strip is wired on its own."""
    t = base_terminals(dev, geo)
    for base in ("S", "D"):
        for i, s in enumerate(t.get(base, [])):
            t[f"{base}#{i}"] = [s]
    return t


# ---------------------------------------------------------------- placement

def rotate90(geo):
    """The geometry of a PCell turned by 90 degrees (counter-clockwise) about its origin."""
    turn = lambda b: [-b[3], b[0], -b[1], b[2]]
    return {"bbox": turn(geo["bbox"]),
            "shapes": {k: [turn(b) for b in v] for k, v in geo["shapes"].items()}}


class Placed:
    def __init__(self, dev, geo, x, y, rot=0):
        self.dev, self.geo, self.x, self.y, self.rot = dev, geo, x, y, rot

    def box(self, b):
        return (b[0] + self.x, b[1] + self.y, b[2] + self.x, b[3] + self.y)

    @property
    def bbox(self):
        return self.box(self.geo["bbox"])

    @property
    def active(self):
        a = self.geo["shapes"]["Activ"]
        return self.box((min(b[0] for b in a), min(b[1] for b in a),
                         max(b[2] for b in a), max(b[3] for b in a)))


def order_devices(circuit, names, fixed_nets):
    """Linear order of devices that keeps shared-net devices close (spectral ordering)."""
    g = nx.Graph()
    g.add_nodes_from(names)
    for net, conns in circuit.nets().items():
        if net in fixed_nets or net in cdl.GLOBAL_NETS:
            continue
        devs = sorted({d for d, _ in conns if d in names})
        for i, a in enumerate(devs):
            for b in devs[i + 1:]:
                w = g[a][b]["weight"] + 1 if g.has_edge(a, b) else 1
                g.add_edge(a, b, weight=w)
    order = []
    for comp in sorted(nx.connected_components(g), key=lambda c: sorted(c)):
        nodes = sorted(comp)
        if len(nodes) <= 2:
            order += nodes
            continue
        lap = nx.laplacian_matrix(g, nodelist=nodes, weight="weight").toarray().astype(float)
        fiedler = np.linalg.eigh(lap)[1][:, 1]
        if fiedler[0] > 0:                 # the sign of an eigenvector is arbitrary: fix it
            fiedler = -fiedler
        order += [n for _, n in sorted(zip(np.round(fiedler, 9), nodes))]
    return order


def gate_below(dev, tech):
    """The gate bar goes on the side of the gate net's template track, else toward the
    middle of the cell (below a P-band device, above a Q-band one)."""
    spec = tech.t["tracks"].get(dev.nets.get("G"))
    nw = tech.t["wells"]["nwell_bottom_um"]
    if spec is not None:
        mid = (nw + tech.height) / 2 if dev.band == "P" else nw / 2
        return tech.track_y(spec["track"]) < mid
    return dev.band == "P"


def npn_clearance(prev, dev, geo, tech):
    """Extra x gap so N+ Activ stays npnG2.d.N_Activ from an npn13G2's TRANS."""
    def margin(model, g, side):   # from bbox edge inward to the TRANS or N+ Activ edge
        layer = "TRANS" if model == "npn13G2" else "Activ"
        if model not in ("npn13G2", "sg13_hv_nmos") or not g["shapes"].get(layer):
            return None
        edge = (max(b[2] for b in g["shapes"][layer]) if side == "right"
                else min(b[0] for b in g["shapes"][layer]))
        return abs(g["bbox"][2 if side == "right" else 0] - edge)
    a = margin(prev.dev.model, prev.geo, "right")
    b = margin(dev.model, geo, "left")
    if a is None or b is None or "npn13G2" not in (prev.dev.model, dev.model) \
            or prev.dev.model == dev.model:
        return 0.0
    gap = tech.t["placement"]["device_gap_um"]
    return max(0.0, tech["npnG2.d.N_Activ"] - a - b - gap)


class TieCover:
    """Where a tie must go so every device lies within `reach` (LU_a / LU_b) of one, walking
    left to right: a device is placed first if a tie right after it would still reach the
    leftmost part not yet covered, else the tie comes first."""

    def __init__(self, reach, gap):
        self.reach, self.gap = reach, gap
        self.covered_to = -math.inf       # right end of what the last tie reaches
        self.uncovered = None              # leftmost x no tie reaches yet

    def tie_first(self, s, e):
        if e <= self.covered_to:
            return False
        first = self.uncovered if self.uncovered is not None else max(s, self.covered_to)
        return e + self.gap - self.reach > first

    def device(self, s, e):
        if e > self.covered_to and self.uncovered is None:
            self.uncovered = max(s, self.covered_to)

    def tie(self, right):
        self.covered_to, self.uncovered = right + self.reach, None


def q_y(circuit, d, g, tech):
    """y of a Q-band device: npn13G2 on the template's emitter track, the rest from the band
    bottom (leaving room for a gate bar below); stops if the device does not fit the band."""
    t = tech.t
    q_bottom = t["placement"]["q_band_bottom_um"]
    q_top = t["wells"]["nwell_bottom_um"] - tech["TGO_e"]
    bb = g["bbox"]
    if d.model == "npn13G2":
        y = tech.track_y(t["placement"]["npn_emitter_track"])
        top = y + max(b[3] for b in g["shapes"]["TRANS"])
        limit = t["wells"]["nwell_bottom_um"] - tech["npnG2.d.NWell"]
    else:
        if d.model.startswith("sg13_hv") and gate_below(d, tech):
            act_bottom = min(b[1] for b in g["shapes"]["Activ"])
            y = q_bottom + tech["M1_b"] + t["placement"]["gate_pad_um"] - act_bottom
        else:
            y = q_bottom - bb[1]
        top, limit = y + bb[3], q_top
    if top > limit + 1e-6:
        raise PlanError(f"{circuit.path}:{d.line}: {d.name} ({d.model}) is "
                        f"{bb[3]-bb[1]:.2f} um tall; the Q band holds {q_top-q_bottom:.2f} um")
    return y


def place(circuit, geos, tech, pack_ties=True):
    t = tech.t
    fixed = set(t["tracks"]) | set(RAILS)
    by_name = {d.name: d for d in circuit.devices}
    gap = t["placement"]["device_gap_um"]
    margin = tech["TGO_e"] / 2
    q_room = t["wells"]["nwell_bottom_um"] - tech["TGO_e"] - t["placement"]["q_band_bottom_um"]
    qdev = [d.name for d in circuit.devices if d.band == "Q" and d.model != "ptap1"]
    order = order_devices(circuit, qdev, fixed)
    ptaps = [d.name for d in circuit.devices if d.model == "ptap1"]
    lying = {n for n in order if by_name[n].model in ("rsil", "rppd")
             and geos[n]["bbox"][3] - geos[n]["bbox"][1] > q_room}
    cover = TieCover(tech["LU_b"] - gap, gap)    # outlines, not Activ: keep a gap in hand
    if not order:
        order, ptaps = ptaps, []
    placed, x, prev = {}, margin, None
    while order:
        name = order.pop(0)
        d = by_name[name]
        shelf = [name] + [n for n in order if n in lying] if name in lying else None
        w = (max(geos[n]["bbox"][3] - geos[n]["bbox"][1] for n in shelf) + 2 * t["placement"]
             ["shelf_stagger_um"]) if shelf else geos[name]["bbox"][2] - geos[name]["bbox"][0]
        if ptaps and cover.tie_first(x, x + w):
            order.insert(0, name)          # a tie first, so nothing is left uncovered
            name, shelf = ptaps.pop(0), None
            d = by_name[name]
        if shelf:                          # long resistors lie along the row, stacked
            x0 = x
            x, prev = place_shelf(circuit, shelf, by_name, geos, tech, placed, x)
            cover.device(x0, x - gap)
            order = [n for n in order if n not in placed]
        else:
            g = geos[name]
            if prev is not None:
                x += npn_clearance(prev, d, g, tech)
            placed[name] = Placed(d, g, tech.snap(x - g["bbox"][0]),
                                  tech.snap(q_y(circuit, d, g, tech)))
            prev = placed[name]
            x = prev.bbox[2] + gap
            if d.model == "ptap1":
                cover.tie(prev.bbox[2])
            else:
                cover.device(prev.bbox[0], prev.bbox[2])
        if not order and ptaps:            # every tie in the CDL is placed
            order.append(ptaps.pop(0))
    place_p_band(circuit, geos, tech, placed, pack_ties)
    check_latchup(circuit, tech, placed)
    right = max(p.bbox[2] for p in placed.values()) + margin
    width = math.ceil(right / tech.wgrid - 1e-9) * tech.wgrid
    return placed, round(width, 4)


def place_shelf(circuit, names, by_name, geos, tech, placed, x):
    """Stack turned resistors from the band bottom up while they fit; ends staggered so
    their Metal2 stubs do not line up."""
    t = tech.t
    y = t["placement"]["q_band_bottom_um"]
    top = t["wells"]["nwell_bottom_um"] - tech["TGO_e"]
    right, last = x, None
    for i, name in enumerate(names):
        g = rotate90(geos[name])
        bb = g["bbox"]
        if y + bb[3] - bb[1] > top + 1e-6:
            break
        stagger = (i % 3) * t["placement"]["shelf_stagger_um"]
        last = placed[name] = Placed(by_name[name], g, tech.snap(x + stagger - bb[0]),
                                     tech.snap(y - bb[1]), 1)
        y = last.bbox[3] + max(tech["EXTB_b"], tech["pSD_b"], tech["Sal_b"])  # implant, EXTBlock, SalBlock
        right = max(right, last.bbox[2])
    return right + t["placement"]["device_gap_um"], last


def p_y(circuit, d, g, tech):
    """y of a P-band device: Activ top at the template's limit, pSD kept pSD_b/2 from the
    VDD edge (the row above is flipped); stops if its well would leave the band."""
    t = tech.t
    bb = g["bbox"]
    y = t["placement"]["p_active_top_um"] - max(b[3] for b in g["shapes"]["Activ"])
    if g["shapes"].get("pSD"):
        y = min(y, tech.height - tech["pSD_b"] / 2 - max(b[3] for b in g["shapes"]["pSD"]))
    if g["shapes"].get("nBuLay"):          # an ntap's buried layer: the flipped row's is as close
        y = min(y, tech.height - tech["NBL_b"] / 2 - max(b[3] for b in g["shapes"]["nBuLay"]))
    if y + bb[1] < t["wells"]["nwell_bottom_um"] - 1e-6 and d.model != "ntap1":
        raise PlanError(f"{circuit.path}:{d.line}: {d.name} is too tall for the P band "
                        f"(its well starts {t['wells']['nwell_bottom_um'] - y - bb[1]:.2f} um "
                        f"below the band); use more fingers (ng)")
    return y


def free_slot(placed, width, gap, x0, x_end):
    """Leftmost x >= x0 where [x, x + width] keeps `gap` from every P-band outline placed so far
    and ends before x_end - gap; x_end when there is none."""
    boxes = sorted(p.bbox for p in placed.values() if p.dev.band == "P")
    x = x0
    for b in boxes:
        if x + width + gap <= b[0]:
            break
        x = max(x, b[2] + gap)
    return x if x + width <= x_end - gap else x_end


def place_p_band(circuit, geos, tech, placed, pack_ties=True):
    """Left to right, each P-band device at or right of the mean x of the Q devices it shares
    a net with; an ntap goes in first wherever the next device would reach past LU_a from
    the last one. Returns the right end."""
    t = tech.t
    fixed = set(t["tracks"]) | set(RAILS)
    gap = t["placement"]["device_gap_um"]
    pdev = [d for d in circuit.devices if d.band == "P" and d.model != "ntap1"]
    taps = [d for d in circuit.devices if d.model == "ntap1"]
    want = {}
    for d in pdev:
        xs = [placed[o].x for net in d.nets.values() if net not in fixed
              for o, _ in circuit.nets()[net] if o in placed]
        want[d.name] = sum(xs) / len(xs) if xs else 0.0
    order = sorted(pdev, key=lambda d: (want[d.name], d.name))
    cover = TieCover(tech["LU_a"] - gap, gap)    # outlines, not Activ: keep a gap in hand
    x = tech["TGO_e"] / 2
    while order or taps:                   # every tie in the CDL is placed
        d = order[0] if order else None
        if d is not None:
            g = geos[d.name]
            start = max(x, want[d.name] + g["bbox"][0])
        if d is None or (taps and cover.tie_first(start, start + g["bbox"][2] - g["bbox"][0])):
            tap = taps.pop(0)
            tw = geos[tap.name]["bbox"][2] - geos[tap.name]["bbox"][0]
            if d is None and not pack_ties:
                start = x
            elif d is None:
                # a tie left over goes into the first free stretch of the band from the left, not
                # past the last device (that widens the cell); while a device is not yet
                # covered, no further left than still reaches the band's last device
                x0 = tech["TGO_e"] / 2
                if cover.uncovered is not None:
                    x0 = max(x0, x - gap - cover.reach - tw)
                start = free_slot(placed, tw, gap, x0, x)
                if cover.uncovered is not None and start > cover.uncovered + cover.reach - tw:
                    start = x
            else:
                start = start - tw - gap                          # right before the device,
                if cover.uncovered is not None:                   # unless that leaves the last
                    start = min(start, cover.uncovered + cover.reach - tw)   # one unreached
                start = max(x, start)
            d = tap
        else:
            order.pop(0)
        g = geos[d.name]
        placed[d.name] = Placed(d, g, tech.snap(start - g["bbox"][0]),
                                tech.snap(p_y(circuit, d, g, tech)))
        x = max(x, placed[d.name].bbox[2] + gap)      # a packed tie may lie left of x
        if d.model == "ntap1":
            cover.tie(placed[d.name].bbox[2])
        else:
            cover.device(placed[d.name].bbox[0], placed[d.name].bbox[2])
    return x


def check_latchup(circuit, tech, placed):
    """Self-tapped cells: every MOS Activ within LU_a/LU_b of a tap of its own (along x).
    Tapless cells are checked placed between tap cells by the kit DRC instead."""
    for tap, kind, rule in (("ntap1", "sg13_hv_pmos", "LU_a"), ("ptap1", "sg13_hv_nmos", "LU_b")):
        taps = [p.active for p in placed.values() if p.dev.model == tap]
        if not taps:
            continue
        for p in placed.values():
            if p.dev.model != kind:
                continue
            a = p.active
            xs = np.linspace(a[0], a[2], int((a[2] - a[0]) / tech.step) + 2)
            worst = max(min(max(t[0] - x, x - t[2], 0.0) for t in taps) for x in xs)
            if worst > tech[rule]:
                raise PlanError(f"{circuit.path}:{p.dev.line}: {p.dev.name} is more than "
                                f"{tech[rule]} um ({rule}) from a {tap}: add ties to the CDL")


# ---------------------------------------------------------------- wiring

class Router:
    def __init__(self, circuit, tech, placed, width):
        self.c, self.tech, self.placed, self.width = circuit, tech, placed, width
        r = tech
        self.board = Board({"Metal1.drawing": r["M1_b"], "Metal2.drawing": r["Mn_b"],
                            "Metal3.drawing": r["Mn_b"], "Via1.drawing": r["V1_b"],
                            "Via2.drawing": r["Vn_b"], "GatPoly.drawing": r["Gat_b"]},
                           {"Via1.drawing": r["V1_b"], "Via2.drawing": r["Vn_b"]},
                           {"Metal1.drawing": (r["M1_e_w"], r["M1_e"], r["M1_e_cr"]),
                            "Metal2.drawing": (r["Mn_e_w"], r["Mn_e"], r["Mn_e_cr"]),
                            "Metal3.drawing": (r["Mn_e_w"], r["Mn_e"], r["Mn_e_cr"])},
                           {"Metal1.drawing": r["M1_a"], "Metal2.drawing": r["Mn_a"],
                            "Metal3.drawing": r["Mn_a"]})
        self.extra = []          # poly bars, contacts: committed with their pads
        self.labels, self.pins = [], []
        self.deferred = []       # rail connections that need Metal2/Metal3
        self.wm = r["Mn_a"]
        self.v1, self.v2 = r["V1_a"], r["Vn_a"]

    # -- fixed shapes
    def device_shapes(self):
        for p in self.placed.values():
            terms = base_terminals(p.dev, p.geo)
            owned = set()
            for term, shapes in terms.items():
                net = p.dev.nets.get(term, p.dev.nets.get("T"))
                for layer, b in shapes:
                    self.board.add(Rect(layer + ".drawing", *p.box(b), net))
                    owned.add((layer, tuple(b)))
            for layer in ("Metal1", "Metal2"):
                for b in p.geo["shapes"].get(layer, []):
                    if (layer, tuple(b)) not in owned:
                        self.board.add(Rect(layer + ".drawing", *p.box(b), f"{p.dev.name}.int"))
            for b in p.geo["shapes"].get("GatPoly", []):
                self.board.add(Rect("GatPoly.drawing", *p.box(b),
                                    p.dev.nets.get("G", f"{p.dev.name}.poly")))

    def rails(self):
        hw = self.tech.t["rails"]["width_um"] / 2
        h = self.tech.height
        for net, y in (("VSS", 0.0), ("VDD", h)):
            r = Rect("Metal1.drawing", 0.0, y - hw, self.width, y + hw, net)
            self.board.add(r)
            self.pin(net, r, "Metal1")

    def tracks(self):
        used = set(self.c.nets())
        for net, spec in self.tech.t["tracks"].items():
            y = self.tech.track_y(spec["track"])
            r = Rect("Metal3.drawing", 0.0, y - self.wm / 2, self.width, y + self.wm / 2, net)
            self.board.add(r)
            if net in used:
                self.pin(net, r, "Metal3")

    def pin(self, net, r, layer):
        self.pins.append({"net": net, "layer": layer, "box": r.box()})
        self.labels.append({"layer": layer + ".text", "text": net,
                            "x": round((r.x1 + r.x2) / 2, 3), "y": round((r.y1 + r.y2) / 2, 3)})

    # -- access points
    def gate_access(self, p):
        """Poly bar joining the fingers on the side facing the Q band's middle, and candidate
        contact pads along it (x positions); the pad is drawn when chosen."""
        tech = self.tech
        fingers = [p.box(b) for b in p.geo["shapes"]["GatPoly"]]
        act = p.active
        pad = tech.t["placement"]["gate_pad_um"]
        below = gate_below(p.dev, tech)
        off = tech["M1_b"] + pad / 2
        yc = act[1] - off if below else act[3] + off
        half = tech["Cnt_a"] / 2 + tech["Cnt_d"]
        fx1, fx2 = min(f[0] for f in fingers), max(f[2] for f in fingers)
        cands = []
        step = tech.wgrid / 4
        n = int((fx2 - fx1) / step) + 1
        for i in range(-2, n + 3):
            cands.append(tech.snap(fx1 + i * step))
        return yc, half, (fx1, fx2), fingers, cands

    def term_access(self, p, term):
        """Candidate (x, y, layer) points for a via onto this terminal."""
        pts = []
        if term == "G":
            yc, _, _, _, xs = self.gate_access(p)
            return [(x, yc, "gate") for x in xs]
        for layer, b in terminals(p.dev, p.geo)[term]:
            x1, y1, x2, y2 = p.box(b)
            if layer == "Metal2":
                for k in range(self.tech.ntracks):
                    y = self.tech.track_y(k)
                    if y1 + self.v2 / 2 + self.tech["Vn_c1"] <= y <= y2 - self.v2 / 2 - self.tech["Vn_c1"]:
                        for x in (x1 + x2) / 2, x1 + 2 * self.tech.step, x2 - 2 * self.tech.step:
                            pts.append((self.tech.snap(x), y, "Metal2"))
                continue
            end = self.v1 / 2 + self.tech["V1_c1"]
            if x2 - x1 >= y2 - y1:           # horizontal bar: slide along x
                y = (y1 + y2) / 2
                n = max(int((x2 - x1 - 2 * end) / self.tech.step), 0)
                for i in range(n + 1):
                    pts.append((self.tech.snap(x1 + end + i * self.tech.step), self.tech.snap(y),
                                "Metal1"))
            else:                            # vertical strip: slide along y
                x = (x1 + x2) / 2
                n = max(int((y2 - y1 - 2 * end) / self.tech.step), 0)
                for i in range(n + 1):
                    pts.append((self.tech.snap(x), self.tech.snap(y1 + end + i * self.tech.step),
                                "Metal1"))
        return pts

    # -- shapes of one connection
    def via_stack(self, x, y, kind, net, p=None):
        """Shapes that bring an access point up to Metal2 at (x, y)."""
        t = self.tech
        out = []
        if kind == "Metal2":
            return out
        out.append(rect("Via1.drawing", x, y, self.v1, self.v1, net))
        out.append(rect("Metal2.drawing", x, y, self.wm, self.v1 + 2 * t["V1_c1"], net))
        if kind == "gate":
            pad = t.t["placement"]["gate_pad_um"]
            out.append(rect("Metal1.drawing", x, y, pad, pad, net))
        else:   # narrow PCell strips (0.16 um) do not enclose a Via1 by themselves
            out.append(rect("Metal1.drawing", x, y, self.v1 + 2 * t["V1_c"],
                            self.v1 + 2 * t["V1_c1"], net))
        return out

    def gate_extra(self, p, x, net):
        yc, half, (fx1, fx2), fingers, _ = self.gate_access(p)
        t = self.tech
        below = gate_below(p.dev, t)
        edge = min(f[1] for f in fingers) if below else max(f[3] for f in fingers)
        bx1, bx2 = min(fx1, x - half), max(fx2, x + half)
        if below:
            bar = Rect("GatPoly.drawing", bx1, yc - half, bx2, edge, net)
        else:
            bar = Rect("GatPoly.drawing", bx1, edge, bx2, yc + half, net)
        cont = rect("Cont.drawing", x, yc, t["Cnt_a"], t["Cnt_a"], net)
        return [bar], [cont]

    def stub(self, x, y1, y2, net):
        end = self.v1 / 2 + self.tech["Vn_c1"]
        lo, hi = min(y1, y2) - end, max(y1, y2) + end
        short = self.tech["Mn_d"] / self.wm - (hi - lo)
        if short > 0:                      # Mn_d: minimum Metal2 area
            lo, hi = lo - short / 2 - self.tech.grid, hi + short / 2 + self.tech.grid
        return Rect("Metal2.drawing", x - self.wm / 2, self.tech.snap(lo), x + self.wm / 2,
                    self.tech.snap(hi), net)

    def connect(self, p, term, net, ytrunk, layer_trunk):
        """Best access for one terminal to a trunk at ytrunk; returns shapes or None."""
        best = None
        for x, y, kind in self.term_access(p, term):
            shapes = self.via_stack(x, y, kind, net)
            poly = []
            if kind == "gate":
                bar, cont = self.gate_extra(p, x, net)
                poly = bar
                shapes += cont
            if layer_trunk == "Metal3":
                shapes.append(self.stub(x, y, ytrunk, net))
                shapes.append(rect("Via2.drawing", x, ytrunk, self.v2, self.v2, net))
            else:                              # the rail: Metal1, reached with a Via1
                shapes.append(self.stub(x, y, ytrunk, net))
                shapes.append(rect("Via1.drawing", x, ytrunk, self.v1, self.v1, net))
            cost = abs(ytrunk - y)
            if best is not None and cost >= best[0]:
                continue
            if self.board.all_clear(shapes + poly) and self.inside(shapes):
                best = (cost, shapes, poly, x)
        return best

    def inside(self, shapes):
        m = self.tech["Mn_b"] / 2
        return all(s.x1 >= m - 1e-6 and s.x2 <= self.width - m + 1e-6 for s in shapes
                   if s.layer.startswith(("Metal2", "Metal3")))

    def rail_strap(self, p, term, net):
        """Metal1 straight from a terminal to its rail, if nothing of another net is in the way."""
        y_rail = self.tech.height if net == "VDD" else 0.0
        for layer, b in terminals(p.dev, p.geo)[term]:
            x1, y1, x2, y2 = p.box(b)
            if layer != "Metal1":
                continue
            strap = span("Metal1.drawing", x1, y2 if net == "VDD" else y1, x2, y_rail, net)
            if self.board.clear(strap):
                self.board.add(strap)
            else:       # wired after the signal nets; its pad is kept free of their Metal2
                keep = Rect("Metal2.drawing", x1, y1, x2, y2, net)
                self.board.add(keep)
                self.deferred.append((p, term, net, keep))

    def rail_late(self, p, term, net, keep):
        self.board.shapes.remove(keep)
        y_rail = self.tech.height if net == "VDD" else 0.0
        r = self.connect(p, term, net, y_rail, "Metal1")
        if r is not None:
            self.commit(r)
        elif not self.rail_by_trunk(p, term, net, y_rail):
            raise PlanError(f"{self.c.path}:{p.dev.line}: {p.dev.name}.{term} cannot "
                            f"reach the {net} rail")

    def rail_by_trunk(self, p, term, net, y_rail):
        """Terminal -> Metal2 stub -> Metal3 trunk along a free track -> Metal2 stub -> rail."""
        t = self.tech
        y0 = self.term_access(p, term)[0][1]
        free = [k for k in range(1, t.ntracks - 1)
                if all(s["track"] != k for s in t.t["tracks"].values())]
        end = self.v2 / 2 + t["Vn_c1"]
        for k in sorted(free, key=lambda k: abs(t.track_y(k) - y0)):
            y = t.track_y(k)
            r = self.connect(p, term, net, y, "Metal3")
            if r is None:
                continue
            x0 = r[3]
            saved = len(self.board.shapes)
            self.commit(r)
            for i in range(1, int(self.width / t.step)):
                for x in (x0 + i * t.step, x0 - i * t.step):
                    x = t.snap(x)
                    drop = [self.stub(x, y, y_rail, net),
                            rect("Via2.drawing", x, y, self.v2, self.v2, net),
                            rect("Via1.drawing", x, y_rail, self.v1, self.v1, net),
                            Rect("Metal3.drawing", min(x, x0) - end, y - self.wm / 2,
                                 max(x, x0) + end, y + self.wm / 2, net)]
                    if self.board.all_clear(drop) and self.inside(drop):
                        self.board.add(*drop)
                        return True
            del self.board.shapes[saved:]
        return False

    def commit(self, r):
        _, shapes, poly, _ = r
        self.board.add(*shapes, *poly)

    def free_tracks(self, net):
        t = self.tech
        fixed = t.t["tracks"].get(net)
        if fixed:
            return [fixed["track"]]
        return [k for k in range(1, t.ntracks - 1)
                if all(s["track"] != k for s in t.t["tracks"].values())]

    def trunk(self, net, y, xs):
        t = self.tech
        end = self.v2 / 2 + t["Vn_c1"]
        x1, x2 = min(xs) - end, max(xs) + end
        if net in self.c.pins and x2 - x1 < 2 * t.wgrid:
            x2 = x1 + 2 * t.wgrid
        return Rect("Metal3.drawing", x1, y - self.wm / 2, x2, y + self.wm / 2, net)

    def on_tracks(self, net, conns, assign):
        """Commit stubs of each terminal to its track (assign: index -> track y) and one trunk
        per track; returns {y: [x...]} or None (board restored) if anything is blocked."""
        saved = len(self.board.shapes)
        xs = {}
        for i, (d, term) in enumerate(conns):
            r = self.connect(self.placed[d], term, net, assign[i], "Metal3")
            if r is None:
                del self.board.shapes[saved:]
                return None
            self.commit(r)
            xs.setdefault(assign[i], []).append(r[3])
        if not self.tech.t["tracks"].get(net):
            for y, x in xs.items():
                tr = self.trunk(net, y, x)
                if not (self.board.clear(tr) and self.inside([tr])):
                    del self.board.shapes[saved:]
                    return None
                self.board.add(tr)
        return xs

    def route_net(self, net, conns):
        t = self.tech
        tracks = self.free_tracks(net)
        ys = [self.term_access(self.placed[d], term)[0][1] for d, term in conns]
        ymid = sum(ys) / len(ys)
        tracks.sort(key=lambda k: abs(t.track_y(k) - ymid))
        for k in tracks:
            y = t.track_y(k)
            got = self.on_tracks(net, conns, [y] * len(conns))
            if got is not None:
                self.label_trunk(net, y, got[y])
                return
        if not t.t["tracks"].get(net) and self.route_split(net, conns, tracks):
            return
        d, _ = conns[0]
        raise PlanError(f"{self.c.path}:{self.placed[d].dev.line}: net {net} cannot be routed "
                        f"(no free Metal3 track with clear Metal2 stubs for "
                        f"{', '.join(f'{a}.{b}' for a, b in self.blocked(net, conns))})")

    def label_trunk(self, net, y, xs):
        if net in self.c.pins and not self.tech.t["tracks"].get(net):
            self.pin(net, self.trunk(net, y, xs), "Metal3")

    def route_split(self, net, conns, tracks):
        """Two trunks joined by a Metal2 riser, for nets whose terminals face opposite ways
        (an npn collector reaches up only, a base down only)."""
        t = self.tech
        reach = [{k for k in tracks if self.connect(self.placed[d], term, net, t.track_y(k),
                                                    "Metal3")} for d, term in conns]
        pairs = sorted(((a, b) for a in tracks for b in tracks if a < b),
                       key=lambda ab: abs(ab[0] - ab[1]))
        for a, b in pairs:
            if not all(a in r or b in r for r in reach):
                continue
            ya, yb = t.track_y(a), t.track_y(b)
            assign = [ya if (a in r and (b not in r or abs(self.term_access(self.placed[d], term)[0][1] - ya)
                                         <= abs(self.term_access(self.placed[d], term)[0][1] - yb)))
                      else yb for r, (d, term) in zip(reach, conns)]
            if len(set(assign)) < 2:
                continue
            saved = len(self.board.shapes)
            xs = self.on_tracks(net, conns, assign)
            if xs is None:
                continue
            if self.riser(net, ya, yb, xs):
                for y, x in xs.items():
                    self.label_trunk(net, y, x)
                    break
                return True
            del self.board.shapes[saved:]
        return False

    def riser(self, net, ya, yb, xs):
        """A Metal2 riser between two trunks at the x nearest their middles, trunks stretched."""
        t = self.tech
        mid = (sum(xs[ya]) / len(xs[ya]) + sum(xs[yb]) / len(xs[yb])) / 2
        step = t.step
        for i in range(int(self.width / step)):
            for x in (mid + i * step, mid - i * step):
                x = t.snap(x)
                shapes = [self.stub(x, ya, yb, net),
                          rect("Via2.drawing", x, ya, self.v2, self.v2, net),
                          rect("Via2.drawing", x, yb, self.v2, self.v2, net),
                          self.trunk(net, ya, xs[ya] + [x]), self.trunk(net, yb, xs[yb] + [x])]
                if self.board.all_clear(shapes) and self.inside(shapes):
                    self.board.add(*shapes)
                    return True
        return False

    def blocked(self, net, conns):
        """Terminals of a net that reach no track at all (for the error message)."""
        out = []
        for d, term in conns:
            if not any(self.connect(self.placed[d], term, net, self.tech.track_y(k), "Metal3")
                       for k in range(self.tech.ntracks)):
                out.append((d, term))
        return out or conns

    def well_label(self):
        """The P band's NWell is the net on the pmos bulks (and ntap wells): label it so LVS
        names it, at the middle of the band."""
        nets = {n for d in self.c.devices for term, n in d.nets.items() if term in ("BULK", "WELL")
                and d.band == "P"}
        t = self.tech.t["wells"]
        for net in sorted(nets - {"VDD"}):
            self.labels.append({"layer": "NWell.text", "text": net, "x": round(self.width / 2, 3),
                                "y": round((t["nwell_bottom_um"] + self.tech.height) / 2, 3)})

    def run(self):
        self.device_shapes()
        self.rails()
        self.tracks()
        self.well_label()
        nets = {}
        for d in self.c.devices:
            for term, net in d.nets.items():
                if net in cdl.GLOBAL_NETS or term in ("BULK", "BN", "WELL"):
                    continue
                nets.setdefault(net, []).append((d.name, term))
        for net in RAILS:
            for d, term in nets.pop(net, []):
                self.rail_strap(self.placed[d], term, net)
        for net in sorted(nets, key=lambda n: (n not in self.tech.t["tracks"], -len(nets[n]), n)):
            self.route_net(net, self.expand(nets[net]))
        for item in self.deferred:
            self.rail_late(*item)

    def expand(self, conns):
        """A multi-finger terminal has one access list per strip: route each strip."""
        out = []
        for d, term in conns:
            p = self.placed[d]
            if term in ("S", "D"):
                for i, _ in enumerate(terminals(p.dev, p.geo)[term]):
                    out.append((d, f"{term}#{i}"))
            else:
                out.append((d, term))
        return out


# ---------------------------------------------------------------- wells and output

def wells(tech, width, placed):
    t = tech.t
    y0 = t["wells"]["nwell_bottom_um"]
    y1 = tech.height + t["wells"]["well_overhang_um"]
    out = [Rect("NWell.drawing", 0.0, y0, width, y1, "VDD"),
           Rect("ThickGateOx.drawing", 0.0, y0, width, y1, "-")]
    return out


def keep_nbl_apart(geo, tech):
    """An ntap1 draws nBuLay (NBL_b apart from any other): its outline for placement is the
    nBuLay grown by NBL_b/2, so neighbours inside the cell and across its edges keep clear."""
    nbl = geo["shapes"].get("nBuLay")
    if not nbl:
        return geo
    m = tech["NBL_b"] / 2
    b = geo["bbox"]
    box = [min(b[0], min(n[0] for n in nbl) - m), b[1], max(b[2], max(n[2] for n in nbl) + m), b[3]]
    return dict(geo, bbox=box)


def plan(cdl_path, rules, template, workdir, expect_pins=None):
    tech = Tech(rules, template)
    circuit = cdl.read(cdl_path, expect_pins)
    specs, keyof = [], {}
    for d in circuit.devices:
        params = pcell_params(d)
        key = d.pcell + json.dumps(params, sort_keys=True)
        keyof[d.name] = key
        if key not in [s["key"] for s in specs]:
            specs.append({"key": key, "pcell": d.pcell, "params": params})
    os.makedirs(workdir, exist_ok=True)
    geo = probe(specs, os.path.join(workdir, "devices.json"), workdir)
    geos = {d.name: keep_nbl_apart(geo[keyof[d.name]], tech) for d in circuit.devices}
    # the ties left over after the last P-band device packed into free room on the left first;
    # where the router then finds no way, they go after the last device (a wider cell)
    for pack in (True, False):
        placed, width = place(circuit, geos, tech, pack)
        router = Router(circuit, tech, placed, width)
        try:
            router.run()
            break
        except PlanError:
            if os.environ.get("AFCML_DEBUG_PLAN"):      # what was wired so far, to look at
                json.dump(emit(circuit, cdl_path, tech, placed, width, router),
                          open(os.environ["AFCML_DEBUG_PLAN"], "w"), indent=1)
            if not pack:
                raise
    return emit(circuit, cdl_path, tech, placed, width, router)


def emit(circuit, cdl_path, tech, placed, width, router):
    shapes = [s for s in router.board.shapes if s.net and not s.net.endswith((".int", ".poly"))
              or s.layer.startswith(("Via", "Cont"))]
    drawn = set()
    for p in placed.values():   # device shapes are drawn by the PCells
        for layer in ("Metal1", "Metal2", "GatPoly"):
            for b in p.geo["shapes"].get(layer, []):
                drawn.add((layer + ".drawing", tuple(round(v, 4) for v in p.box(b))))
    rects = []
    for s in shapes + wells(tech, width, placed):
        if (s.layer, tuple(s.box())) in drawn:
            continue
        rects.append({"layer": s.layer, "box": s.box(), "net": s.net})
    return {
        "cell": circuit.name, "cdl": cdl_path, "width": width, "height": tech.height,
        "instances": [{"name": p.dev.name, "pcell": p.dev.pcell, "params": pcell_params(p.dev),
                       "x": p.x, "y": p.y, "rot": p.rot} for p in placed.values()],
        "rects": rects, "labels": router.labels, "pins": router.pins,
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--rules", required=True)
    ap.add_argument("--template", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    workdir = os.path.join(os.path.dirname(os.path.abspath(a.out)), "work_" +
                           os.path.basename(a.out).rsplit(".", 1)[0])
    try:
        result = plan(a.cdl, a.rules, a.template, workdir)
    except (PlanError, cdl.CdlError) as exc:
        print(f"plan: {exc}", file=sys.stderr)
        if os.path.exists(a.out):
            os.remove(a.out)
        return 1
    fd, tmp = tempfile.mkstemp(dir=os.path.dirname(os.path.abspath(a.out)))
    with os.fdopen(fd, "w") as fh:
        json.dump(result, fh, indent=1)
    os.replace(tmp, a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
