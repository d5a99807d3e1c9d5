"""What the simulation tests share: the ngspice guard and a run of `python -m afcml.sim`."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from need import need

REPO = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HAVE_NGSPICE = shutil.which("ngspice") is not None and \
    (PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").exists()
needs_ngspice = need(lambda: HAVE_NGSPICE, "ngspice or the IHP ngspice models missing")


def run_sim(cell, netlist, corner, out, *extra):
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    p = subprocess.run([sys.executable, "-m", "afcml.sim", "--cell", cell, "--netlist", str(netlist),
                        "--corner", corner, "--out", str(out), *extra],
                       cwd=REPO, env=env, capture_output=True, text=True)
    res = json.loads(Path(out).read_text()) if Path(out).exists() else None
    return p, res
