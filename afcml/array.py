"""An abutment array: every cell, in rows N / FS / N, some mirrored in x, tapless cells
between tap cells (tap policy), written as one GDS for the kit DRC.

    python -m afcml.array --build build --cells "a b c" --out build/array/array.gds
"""
import argparse
import json
import os
import subprocess
import sys

import yaml

from afcml.kitenv import kit_env
from afcml.sandwich import TAP, describe

HERE = os.path.dirname(os.path.abspath(__file__))


def row_items(cells, mirror_every):
    """Cells in order with a tap cell before and after every tapless one."""
    items, i = [], 0
    for cell in cells:
        if describe(cell).get("tapless"):
            if not items or items[-1][0] != TAP:
                items.append((TAP, False))
            items.append((cell, i % mirror_every == 1))
            items.append((TAP, False))
        else:
            items.append((cell, i % mirror_every == 1))
        i += 1
    return items


def arrangement(cells):
    """Three rows: as given, reversed, rotated by one; mirroring differs per row."""
    logic = [c for c in cells if c != TAP]
    rows = [logic, logic[::-1], logic[1:] + logic[:1]]
    return [row_items(r, m) for r, m in zip(rows, (2, 3, 2))]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--build", default="build")
    ap.add_argument("--cells", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--template", default=os.path.join(HERE, "..", "tech", "template.yaml"))
    a = ap.parse_args(argv)
    t = yaml.safe_load(open(a.template))["site"]
    height = round(t["height_tracks"] * t["track_pitch_um"], 4)
    rows = []
    for items in arrangement(a.cells.split()):
        spec = []
        for cell, mirror in items:
            w = json.load(open(os.path.join(a.build, "plan", f"{cell}.json")))["width"]
            spec.append(f"{os.path.join(a.build, 'gds', cell + '.gds')}:{cell}:{w}:{int(mirror)}")
        rows.append(",".join(spec))
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    tmp = a.out[:-4] + ".tmp.gds"
    subprocess.run(["klayout", "-zz", "-rd", f"rows={';'.join(rows)}", "-rd", "top=afcml_array",
                    "-rd", f"height={height}", "-rd", f"out={tmp}", "-r",
                    os.path.join(HERE, "..", "klayout", "array.rb")],
                   check=True, env=kit_env(os.path.dirname(os.path.abspath(a.out))))
    os.replace(tmp, a.out)
    print("afcml_array")


if __name__ == "__main__":
    sys.exit(main())
