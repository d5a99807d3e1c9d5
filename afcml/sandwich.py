"""Put a tapless cell between two tap cells, as the tap policy places it in a row.

Writes the row GDS (hierarchical for DRC, flat for LVS, since the NWell and substrate of
a tapless cell are tied only through its neighbours) and, for LVS, a wrapper CDL that
instantiates the tap and cell subcircuits as hand-written.
"""
import argparse
import json
import os
import shutil
import subprocess
import sys

import yaml

from afcml import cdl

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TAP = "afcml_tap"


def describe(cell):
    with open(os.path.join(ROOT, "cells", cell, "cell.yaml")) as fh:
        return yaml.safe_load(fh)


def subckt_pins(cdl_path):
    with open(cdl_path) as fh:
        for line in fh:
            if line.upper().startswith(".SUBCKT"):
                return line.split()[2:]
    raise SystemExit(f"{cdl_path}: no .SUBCKT line")


def build(cell, build_dir, out_gds, flat, out_cdl=None):
    """Returns the top cell name of the device under test written to out_gds."""
    if not describe(cell).get("tapless"):     # a tap (or self-tapped) cell is checked alone
        shutil.copyfile(os.path.join(build_dir, "gds", f"{cell}.gds"), out_gds)
        if out_cdl:
            shutil.copyfile(os.path.join(ROOT, "cells", cell, f"{cell}.cdl"), out_cdl)
        return cell
    plan = json.load(open(os.path.join(build_dir, "plan", f"{cell}.json")))
    tap = json.load(open(os.path.join(build_dir, "plan", f"{TAP}.json")))
    gds = lambda c: os.path.join(build_dir, "gds", f"{c}.gds")
    top = f"{cell}_row"
    items = [f"{gds(TAP)}:{TAP}:{tap['width']}", f"{gds(cell)}:{cell}:{plan['width']}",
             f"{gds(TAP)}:{TAP}:{tap['width']}"]
    tmp = out_gds[:-4] + ".tmp.gds"
    cmd = ["klayout", "-zz", "-rd", f"cells={','.join(items)}", "-rd", f"top={top}",
           "-rd", f"out={tmp}", "-rd", f"flat={'1' if flat else '0'}",
           "-r", os.path.join(ROOT, "klayout", "row.rb")]
    subprocess.run(cmd, check=True)
    os.replace(tmp, out_gds)
    if out_cdl:
        write_cdl(cell, top, out_cdl)
    return top


def flat_lines(cdl_path, prefix, pins):
    """Device lines of a hand-written CDL with device and internal net names prefixed, so
    several copies share one flat subcircuit (sub! stays one net, as in silicon)."""
    c = cdl.read(cdl_path)
    rename = lambda n: n if n in pins or n in cdl.GLOBAL_NETS else f"{prefix}_{n}"
    out = []
    for _, line in cdl.logical_lines(cdl_path):
        tok = line.split()
        if tok[0].startswith("."):
            continue
        dev = next(d for d in c.devices if d.name == tok[0])
        nets = [rename(dev.nets[t]) for t in cdl.MODELS[dev.model][0]]
        rest = tok[1 + len(nets):]
        out.append(" ".join([f"{tok[0][0]}{prefix}{tok[0][1:]}"] + nets + rest))
    return out


def write_cdl(cell, top, out_cdl):
    cell_cdl = os.path.join(ROOT, "cells", cell, f"{cell}.cdl")
    tap_cdl = os.path.join(ROOT, "cells", TAP, f"{TAP}.cdl")
    pins = subckt_pins(cell_cdl)
    text = [f"* {cell} between two {TAP} cells, expanded from their hand-written CDL",
            f".SUBCKT {top} {' '.join(pins)}"]
    text += flat_lines(tap_cdl, "T0", pins) + flat_lines(cell_cdl, "C", pins)
    text += flat_lines(tap_cdl, "T1", pins) + [".ENDS", ""]
    with open(out_cdl, "w") as fh:
        fh.write("\n".join(text))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--build", default="build")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--flat", action="store_true")
    ap.add_argument("--cdl")
    a = ap.parse_args(argv)
    print(build(a.cell, a.build, a.gds, a.flat, a.cdl))


if __name__ == "__main__":
    sys.exit(main())
