"""LEF abstract of a cell, read from its layout (the GDS), and a checker of a LEF against it.

    python -m afcml.lef --gds build/gds/CELL.gds --cell CELL --out cells/CELL/CELL.lef
    python -m afcml.lef --gds build/gds/CELL.gds --cell CELL --check cells/CELL/CELL.lef
    python -m afcml.lef --site-out cells/afcml_site.lef

Pins: one PIN per net labelled on a metal text layer (8/25, 10/25, 30/25); its shapes are the
pin-purpose shapes (8/2, 10/2, 30/2) under the label's text. DIRECTION and USE come from
cells/CELL/cell.yaml (power/ground: USE POWER/GROUND, SHAPE ABUTMENT; bias: USE POWER; bias_signal
and sleep: USE SIGNAL; see USES). OBS: the other Metal1..Metal3 drawing shapes, merged. SIZE: the
rails' x extent by the template height. Coordinates in um, 3 decimals; everything sorted, so the
output is deterministic. The checker (--check) also compares each pin's DIRECTION and USE with
cell.yaml.

klayout.db is needed: under a Python without it (the project's venv) the module runs itself
again under the kit's Python (/opt/eda/bin/python, or $AFCML_KIT_PY).
"""
import argparse
import os
import subprocess
import sys

import yaml

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_PY = os.environ.get("AFCML_KIT_PY", "/opt/eda/bin/python")
METALS = (("Metal1", 8), ("Metal2", 10), ("Metal3", 30))   # LEF name, GDS layer
DRAWING, PIN, TEXT = 0, 2, 25
# LEF has no bias use. `bias`: a pin on a Metal3 track that a block joins to its special bias net
# of the same name (VBN, VBP, VREF: laid as stripes on the abutting tracks, like a supply), so it
# is USE POWER and OpenROAD's global connections and pdngen take it as a supply pin as read.
# `bias_signal`: a bias voltage the block routes as an ordinary net (the bias cell's VBP / VBN
# into the sleep driver's VBP_I / VBN_I), USE SIGNAL so the router connects it.
USES = {"power": "POWER", "ground": "GROUND", "signal": "SIGNAL", "bias": "POWER",
        "bias_signal": "SIGNAL", "sleep": "SIGNAL", "clock": "CLOCK", "analog": "ANALOG"}
DIRS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


class LefError(Exception):
    pass


def rerun_under_kit_python(module, argv):
    """Run `python -m module argv` under the kit's Python (klayout.db); returns its exit code."""
    env = dict(os.environ)
    env["PYTHONPATH"] = ROOT + (os.pathsep + env["PYTHONPATH"] if env.get("PYTHONPATH") else "")
    if not os.path.exists(KIT_PY):
        print(f"{module}: klayout.db is not importable and {KIT_PY} does not exist", file=sys.stderr)
        return 2
    return subprocess.run([KIT_PY, "-m", module, *argv], env=env).returncode


def fmt(v):
    return f"{v:.3f}"


def template_height(path):
    s = yaml.safe_load(open(path))["site"]
    h = round(s["height_tracks"] * s["track_pitch_um"], 4)
    if abs(h - s["kit_rows"] * s["kit_row_um"]) > 1e-6:
        raise LefError(f"{path}: height {h} != kit_rows x kit_row_um")
    return h, s


def read_pins_yaml(cell, cells_dir):
    path = os.path.join(cells_dir, cell, "cell.yaml")
    try:
        pins = yaml.safe_load(open(path))["pins"]
    except (OSError, KeyError, TypeError, yaml.YAMLError) as exc:
        raise LefError(f"{path}: no pins: {exc}")
    for name, p in pins.items():
        if p.get("direction") not in DIRS or p.get("use") not in USES:
            raise LefError(f"{path}: pin {name}: direction {p.get('direction')!r} / "
                           f"use {p.get('use')!r} not known")
    return pins, path


# ---------------------------------------------------------------- layout side (klayout.db)

class Layout:
    """What the LEF is made from: labelled pin shapes, metal regions and the size."""

    def __init__(self, gds, cell):
        import klayout.db as db
        self.db = db
        self.ly = db.Layout()
        self.ly.read(gds)
        self.top = self.ly.cell(cell)
        if self.top is None:
            raise LefError(f"{gds}: no cell {cell} (GDS top names must equal LEF MACRO names)")
        self.dbu = self.ly.dbu
        self.name = cell

    def region(self, layer, dt):
        li = self.ly.find_layer(layer, dt)
        if li is None:
            return self.db.Region()
        return self.db.Region(self.top.begin_shapes_rec(li))

    def shapes(self, layer, dt):
        """Flat boxes/polygons (unmerged) of a layer, in dbu."""
        li = self.ly.find_layer(layer, dt)
        out = []
        if li is None:
            return out
        it = self.top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_box() or s.is_polygon() or s.is_path():
                out.append(s.polygon.transformed(it.trans()))
            it.next()
        return out

    def labels(self, layer, dt):
        li = self.ly.find_layer(layer, dt)
        out = []
        if li is None:
            return out
        it = self.top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, self.db.Point(t.x, t.y)))
            it.next()
        return out

    def pins(self):
        """{net: [(lef_layer, polygon_dbu), ...]} from labels on metal text layers."""
        pins, problems = {}, []
        for lef_layer, gl in METALS:
            pin_shapes = self.shapes(gl, PIN)
            drawn = self.region(gl, DRAWING)
            for net, pt in sorted(self.labels(gl, TEXT), key=lambda l: (l[0], l[1].x, l[1].y)):
                under = [p for p in pin_shapes if p.inside(pt)]
                if not under:
                    problems.append(f"label {net} on {lef_layer} at ({pt.x * self.dbu:.3f}, "
                                    f"{pt.y * self.dbu:.3f}) is on no {gl}/{PIN} pin shape")
                    continue
                for p in under:
                    if not (self.db.Region(p) - drawn).is_empty():
                        problems.append(f"pin {net}: {gl}/{PIN} shape {p} is not covered by "
                                        f"{lef_layer} drawing ({gl}/{DRAWING})")
                    entry = (lef_layer, p)
                    if entry not in pins.setdefault(net, []):
                        pins[net].append(entry)
        return pins, problems

    def size(self, height, power_nets):
        """Width from the rails' (power/ground pin shapes') x extent; height from the template."""
        pins, _ = self.pins()
        boxes = [p.bbox() for n in power_nets for _, p in pins.get(n, [])]
        if not boxes:
            raise LefError(f"{self.name}: no labelled power/ground rail to take the width from")
        x0, x1 = min(b.left for b in boxes), max(b.right for b in boxes)
        if x0 != 0:
            raise LefError(f"{self.name}: rails start at x={x0 * self.dbu:.3f}, not 0")
        return round(x1 * self.dbu, 4), height

    def obs(self, pins):
        """{lef_layer: [polygon_dbu, ...]}: merged metal drawing minus every pin shape."""
        out = {}
        for lef_layer, gl in METALS:
            r = self.region(gl, DRAWING)
            r.merge()
            pin = self.db.Region()
            for shapes in pins.values():
                for lay, p in shapes:
                    if lay == lef_layer:
                        pin.insert(p)
            rest = (r - pin)
            rest.merge()
            polys = []
            for p in rest.each():
                polys += p.decompose_convex() if p.holes() else [p]
            out[lef_layer] = sorted(polys, key=poly_key)
        return out


def poly_key(p):
    b = p.bbox()
    return (b.bottom, b.left, b.top, b.right, str(p))


def geom_lines(p, dbu, indent):
    if p.is_box():
        b = p.bbox()
        return [f"{indent}RECT {fmt(b.left * dbu)} {fmt(b.bottom * dbu)} "
                f"{fmt(b.right * dbu)} {fmt(b.top * dbu)} ;"]
    pts = " ".join(f"{fmt(pt.x * dbu)} {fmt(pt.y * dbu)}" for pt in p.each_point_hull())
    return [f"{indent}POLYGON {pts} ;"]


# ---------------------------------------------------------------- writing

HEADER = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


def site_lef(template):
    _, s = template_height(template)
    h = round(s["height_tracks"] * s["track_pitch_um"], 4)
    return "\n".join([
        "# afcml site: generated by afcml/lef.py from tech/template.yaml (site).",
        *HEADER,
        f"SITE {s['name']}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {fmt(s['width_grid_um'])} BY {fmt(h)} ;",
        f"END {s['name']}",
        "",
        "END LIBRARY",
        ""])


def bias_pins(names):
    return f"Bias pin{'s' if len(names) > 1 else ''} {', '.join(names)}"


def cell_lef(gds, cell, template, cells_dir):
    height, s = template_height(template)
    spec, spec_path = read_pins_yaml(cell, cells_dir)
    lay = Layout(gds, cell)
    pins, problems = lay.pins()
    if problems:
        raise LefError(f"{gds}: " + "; ".join(problems))
    missing = sorted(set(spec) - set(pins))
    extra = sorted(set(pins) - set(spec))
    if missing or extra:
        raise LefError(f"{gds} vs {spec_path}: pins in cell.yaml without a label: {missing}; "
                       f"labelled nets not in cell.yaml: {extra}")
    power = [n for n, p in spec.items() if p["use"] in ("power", "ground")]
    w, h = lay.size(height, power)
    dbu = lay.dbu
    supply = sorted(n for n, p in spec.items() if p["use"] == "bias")
    routed = sorted(n for n, p in spec.items() if p["use"] == "bias_signal")
    out = [f"# {cell}: LEF abstract generated by afcml/lef.py from the cell's GDS (not the plan).",
           "# Pins: the pin-purpose metal under each label; OBS: the rest of Metal1..Metal3, merged."]
    if supply:
        out.append(f"# {bias_pins(supply)}: USE {USES['bias']} (LEF has no bias use). Each is a Metal3 track")
        out.append("# that abuts cell to cell, and a block joins it to its special net of the same name")
        out.append("# (stripes laid on the tracks).")
    if routed:
        out.append(f"# {bias_pins(routed)}: USE {USES['bias_signal']}, routed as ordinary nets.")
    out += HEADER
    out += [f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
            f"  SIZE {fmt(w)} BY {fmt(h)} ;", "  SYMMETRY X ;", f"  SITE {s['name']} ;"]
    for net in sorted(pins):
        p = spec[net]
        out += [f"  PIN {net}", f"    DIRECTION {DIRS[p['direction']]} ;",
                f"    USE {USES[p['use']]} ;"]
        if p["use"] in ("power", "ground"):
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for lef_layer, _ in METALS:
            polys = sorted((q for l, q in pins[net] if l == lef_layer), key=poly_key)
            if polys:
                out.append(f"      LAYER {lef_layer} ;")
                for q in polys:
                    out += geom_lines(q, dbu, "        ")
        out += ["    END", f"  END {net}"]
    obs = lay.obs(pins)
    if any(obs.values()):
        out.append("  OBS")
        for lef_layer, _ in METALS:
            if obs[lef_layer]:
                out.append(f"    LAYER {lef_layer} ;")
                for q in obs[lef_layer]:
                    out += geom_lines(q, dbu, "      ")
        out.append("  END")
    out += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(out)


# ---------------------------------------------------------------- checking

def parse_lef(text):
    """The parts the checker needs: {macro, size (w, h), pins {name: [(layer, (x1,y1,x2,y2))]},
    pin_polygons {name: count}, direction {name: DIRECTION}, use {name: USE}}. Comments (#) are
    dropped."""
    lines = [l.split("#", 1)[0].strip() for l in text.splitlines()]
    macro, size, pins, polys, dirs, uses = None, None, {}, {}, {}, {}
    pin, layer, in_obs = None, None, False
    for l in lines:
        if not l:
            continue
        tok = l.rstrip(";").split()
        if tok[0] == "MACRO":
            macro = tok[1]
        elif tok[0] == "SIZE" and macro:
            size = (float(tok[1]), float(tok[3]))
        elif tok[0] == "PIN":
            pin, layer = tok[1], None
            pins.setdefault(pin, [])
        elif tok[0] == "OBS":
            in_obs, pin = True, None
        elif tok[0] == "DIRECTION" and pin:
            dirs[pin] = tok[1]
        elif tok[0] == "USE" and pin:
            uses[pin] = tok[1]
        elif tok[0] == "LAYER":
            layer = tok[1]
        elif tok[0] == "RECT" and pin and not in_obs:
            pins[pin].append((layer, tuple(float(v) for v in tok[1:5])))
        elif tok[0] == "POLYGON" and pin and not in_obs:
            polys[pin] = polys.get(pin, 0) + 1
        elif tok[0] == "END" and len(tok) > 1 and tok[1] == pin:
            pin = None
        elif tok[0] == "END" and len(tok) == 1 and in_obs:
            in_obs = False
    return {"macro": macro, "size": size, "pins": pins, "pin_polygons": polys,
            "direction": dirs, "use": uses}


def check(lef_path, gds, cell, template, cells_dir):
    """Problems (list of strings) of a LEF against the layout: every PIN RECT coincides with a
    pin shape under that net's label, every labelled net is a PIN, SIZE equals the layout; and
    against cell.yaml: each pin's DIRECTION and USE are the ones its direction and use map to
    (a bias pin written USE SIGNAL is not connected by a flow that takes supplies by USE)."""
    height, _ = template_height(template)
    spec, _ = read_pins_yaml(cell, cells_dir)
    got = parse_lef(open(lef_path).read())
    lay = Layout(gds, cell)
    pins, problems = lay.pins()
    dbu = lay.dbu
    if got["macro"] != cell:
        problems.append(f"MACRO {got['macro']} is not the GDS cell {cell}")
    power = [n for n, p in spec.items() if p["use"] in ("power", "ground")]
    w, h = lay.size(height, power)
    if got["size"] is None or abs(got["size"][0] - w) > 5e-4 or abs(got["size"][1] - h) > 5e-4:
        problems.append(f"SIZE {got['size']} is not the layout's {w} BY {h}")
    for net in sorted(set(pins) - set(got["pins"])):
        problems.append(f"labelled pin {net} is not in the LEF")
    for net in sorted(set(got["pins"]) - set(pins)):
        problems.append(f"LEF pin {net} has no label in the layout")
    for net in sorted(set(got["pins"]) & set(spec)):
        for key, table in (("direction", DIRS), ("use", USES)):
            want = table[spec[net][key]]
            if got[key].get(net) != want:
                problems.append(f"pin {net}: {key.upper()} {got[key].get(net) or '(none)'}, "
                                f"cell.yaml says {key} {spec[net][key]} ({key.upper()} {want})")
    for net, poly_count in sorted(got["pin_polygons"].items()):
        problems.append(f"pin {net}: {poly_count} POLYGON(s); the checker expects RECTs")
    for net in sorted(set(got["pins"]) & set(pins)):
        have = {(l, (round(p.bbox().left * dbu, 3), round(p.bbox().bottom * dbu, 3),
                     round(p.bbox().right * dbu, 3), round(p.bbox().top * dbu, 3)))
                for l, p in pins[net] if p.is_box()}
        if not got["pins"][net]:
            problems.append(f"pin {net} has no RECT")
        for layer, box in got["pins"][net]:
            key = (layer, tuple(round(v, 3) for v in box))
            if key not in have:
                problems.append(f"pin {net}: RECT {layer} {' '.join(fmt(v) for v in box)} is on no "
                                f"shape labelled {net}")
        for layer, box in sorted(have - {(l, tuple(round(v, 3) for v in b))
                                         for l, b in got["pins"][net]}):
            problems.append(f"pin {net}: layout shape {layer} {box} is missing from the LEF")
    return problems


# ---------------------------------------------------------------- CLI

def write(path, text):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    tmp = path + ".tmp"
    with open(tmp, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds")
    ap.add_argument("--cell")
    ap.add_argument("--out", help="write the cell's LEF here")
    ap.add_argument("--check", metavar="LEF", help="check this LEF against the GDS")
    ap.add_argument("--site-out", help="write the SITE definition here")
    ap.add_argument("--template", default=os.path.join(ROOT, "tech", "template.yaml"))
    ap.add_argument("--cells-dir", default=os.path.join(ROOT, "cells"))
    a = ap.parse_args(argv)
    if not (a.out or a.check or a.site_out):
        ap.error("one of --out, --check, --site-out")
    if (a.out or a.check) and not (a.gds and a.cell):
        ap.error("--out and --check need --gds and --cell")
    try:
        if a.site_out:
            write(a.site_out, site_lef(a.template))
        if a.out or a.check:
            try:
                import klayout.db  # noqa: F401
            except ImportError:
                return rerun_under_kit_python("afcml.lef", argv)
        if a.out:
            write(a.out, cell_lef(a.gds, a.cell, a.template, a.cells_dir))
        if a.check:
            problems = check(a.check, a.gds, a.cell, a.template, a.cells_dir)
            for p in problems:
                print(f"lef check: {a.check}: {p}", file=sys.stderr)
            if problems:
                return 1
            print(f"lef check: {a.check}: OK against {a.gds}")
    except (LefError, OSError) as exc:
        print(f"lef: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
