"""Is a cell a copy of a kit standard cell? XOR of Activ, GatPoly and Metal1 against every cell of
the kit's sg13g2_stdcell.gds.

    python -m afcml.originality --gds build/gds/CELL.gds --cell CELL --report OUT.json

Both cells are flattened. Each kit cell is compared at two (three) alignments: both at their
origin; our cell's bounding box moved onto theirs (lower-left corners, whole-cell bbox); and the
bbox of the three compared layers moved onto theirs. A kit cell is "equal" when, at some
alignment, the XOR is empty on all three layers. Exit 1 if any kit cell is equal, 0 if none.

klayout.db is needed: under a Python without it the module runs itself under the kit's Python.
"""
import argparse
import json
import os
import sys

from afcml.lef import rerun_under_kit_python

LAYERS = (("Activ", 1, 0), ("GatPoly", 5, 0), ("Metal1", 8, 0))


def kit_gds_default():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def layer_regions(db, ly, cell):
    out = {}
    for name, l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        r.merge()
        out[name] = r
    return out


def to_dbu(db, regions, from_dbu, to):
    """Regions scaled to another database unit (the kit's and ours are both 1 nm normally)."""
    if abs(from_dbu - to) < 1e-12:
        return regions
    t = db.ICplxTrans(from_dbu / to)
    return {k: r.transformed(t) for k, r in regions.items()}


def union_bbox(db, regions):
    b = db.Box()
    for r in regions.values():
        b += r.bbox()
    return b


def compare(db, ours, our_bbox, theirs, their_bbox, dbu):
    """{alignment: {layer: xor area um^2}}."""
    shifts = {"origin": db.Vector(0, 0)}
    if not our_bbox.empty() and not their_bbox.empty():
        shifts["cell_bbox"] = their_bbox.p1 - our_bbox.p1
    ob, tb = union_bbox(db, ours), union_bbox(db, theirs)
    if not ob.empty() and not tb.empty():
        shifts["layer_bbox"] = tb.p1 - ob.p1
    out = {}
    for align, v in shifts.items():
        t = db.Trans(v)
        out[align] = {name: round((ours[name].transformed(t) ^ theirs[name]).area() * dbu * dbu, 6)
                      for name, _, _ in LAYERS}
    return out


def run(gds, cell, kit_gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise SystemExit(f"originality: {gds}: no cell {cell}")
    kit = db.Layout()
    kit.read(kit_gds)
    dbu = kit.dbu
    ours = to_dbu(db, layer_regions(db, ly, top), ly.dbu, dbu)
    our_bbox = top.dbbox().to_itype(dbu)
    results, equal = {}, []
    for kc in sorted(kit.each_cell(), key=lambda c: c.name):
        if kc.is_empty():
            continue
        theirs = layer_regions(db, kit, kc)
        res = compare(db, ours, our_bbox, theirs, kc.bbox(), dbu)
        same = [a for a, xs in res.items() if all(v == 0 for v in xs.values())]
        results[kc.name] = {"equal": bool(same), "equal_at": same, "xor_area_um2": res}
        if same:
            equal.append(kc.name)
    return {"cell": cell, "gds": gds, "kit_gds": kit_gds,
            "layers": [f"{n} {l}/{d}" for n, l, d in LAYERS],
            "kit_cells_compared": len(results), "equal_to": equal,
            "original": not equal, "kit_cells": results}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--kit-gds", default=kit_gds_default())
    a = ap.parse_args(argv)
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        return rerun_under_kit_python("afcml.originality", argv)
    rep = run(a.gds, a.cell, a.kit_gds)
    os.makedirs(os.path.dirname(os.path.abspath(a.report)), exist_ok=True)
    with open(a.report, "w") as fh:
        json.dump(rep, fh, indent=1, sort_keys=True)
    if rep["equal_to"]:
        print(f"originality: {a.cell} equals kit cell(s) {', '.join(rep['equal_to'])} "
              f"on {', '.join(n for n, _, _ in LAYERS)}", file=sys.stderr)
        return 1
    print(f"originality: {a.cell}: equal to none of {rep['kit_cells_compared']} kit cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
