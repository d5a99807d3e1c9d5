"""The environment every kit tool runs in (klayout with SG13_dev PCells, run_drc.py, ...)."""
import os
import tempfile

KIT = "ihp-sg13g2"


def kit_env(scratch_dir=None):
    """PDK_ROOT (kept if set), PDK and KLAYOUT_PATH for ihp-sg13g2: the machine default PDK is
    sky130A, so they are never inherited. With scratch_dir, $TMPDIR is a fresh folder in it: the
    kit's PCell library writes scratch files there, and parallel jobs collided in /tmp."""
    env = dict(os.environ)
    root = env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = KIT
    env["KLAYOUT_PATH"] = os.path.join(root, KIT, "libs.tech", "klayout")
    if scratch_dir is not None:
        os.makedirs(scratch_dir, exist_ok=True)
        env["TMPDIR"] = tempfile.mkdtemp(prefix="kl", dir=scratch_dir)
    return env
