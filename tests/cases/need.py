"""What a test needs, as a failure when it is missing, never a skip: a test that cannot run has not
passed (README: 'The unmet list'). `make test` builds first, so a missing build output is a fault
of the build, and a missing tool a fault of the machine's set-up (.ci/run)."""
import functools
import shutil
from pathlib import Path

import pytest


def need(ok, why: str):
    """Decorator: the test fails with `why` when ok() is false when it runs."""
    def deco(fn):
        @functools.wraps(fn)
        def wrapper(*args, **kwargs):
            if not ok():
                pytest.fail(f"cannot run: {why}", pytrace=False)
            return fn(*args, **kwargs)
        return wrapper
    return deco


def need_files(*paths, how: str = "make test builds it first"):
    return need(lambda: all(Path(p).exists() for p in paths),
                f"missing {', '.join(str(p) for p in paths if not Path(p).exists()) or paths} ({how})")


def need_tools(*names):
    return need(lambda: all(shutil.which(n) for n in names),
                f"{', '.join(n for n in names if not shutil.which(n)) or names} not on PATH (.ci/run installs it)")


def require(path, how: str = "make test builds it first") -> Path:
    """The path, or the test fails naming it."""
    p = Path(path)
    if not p.exists():
        pytest.fail(f"cannot run: missing {p} ({how})", pytrace=False)
    return p
