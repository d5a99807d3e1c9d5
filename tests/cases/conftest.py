import os
import subprocess
import sys
from pathlib import Path

import pytest

from noskip import pytest_sessionfinish  # noqa: F401  (a skipped or xfailed test fails the session)

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
PY = sys.executable
KIT_PY = "/opt/eda/bin/python"


def kit_env():
    env = dict(os.environ)
    env["PDK_ROOT"] = env.get("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    env["KLAYOUT_PATH"] = f"{env['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    return env


@pytest.fixture(scope="session", autouse=True)
def private_tmpdir(tmp_path_factory):
    """A TMPDIR per pytest-xdist worker: the kit's KLayout PCell library writes and deletes fixed
    names in the temp directory (bondpad_code_pre.py), and two KLayout runs sharing one lost it
    (make gives every recipe its own for the same reason)."""
    d = tmp_path_factory.mktemp("tmpdir")
    old = os.environ.get("TMPDIR")
    os.environ["TMPDIR"] = str(d)
    yield d
    if old is None:
        os.environ.pop("TMPDIR", None)
    else:
        os.environ["TMPDIR"] = old


def run(cmd, **kw):
    return subprocess.run(cmd, cwd=ROOT, env=kit_env(), capture_output=True, text=True, **kw)


@pytest.fixture(scope="session")
def built():
    """The flow's outputs the mutation tests start from (make brings them up to date)."""
    r = run(["make", "build/gds/afcml_bufd_1.gds", "build/gds/afcml_tap.gds",
             "build/kit/rules.json", "build/plan/afcml_bufd_1.json", "build/reports/drc/afcml_bufd_1.json"])
    assert r.returncode == 0, r.stdout + r.stderr
    return BUILD
