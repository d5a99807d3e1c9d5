"""pytest plug-in: a session with a skipped, xfailed or xpassed test fails. Nothing may turn a
failed or missing check into a pass; an unmet figure is a row of the unmet list (tech/spec.yaml),
never an xfail. Loaded by conftest.py."""
import pytest

OUTCOMES = ("skipped", "xfailed", "xpassed")


def verdict(stats: dict) -> str | None:
    """The reason a session with these terminal-reporter stats fails, or None."""
    n = {k: len(stats.get(k, [])) for k in OUTCOMES}
    if not any(n.values()):
        return None
    return ("noskip: " + ", ".join(f"{v} {k}" for k, v in n.items() if v)
            + ": no test may be skipped or xfailed (README: 'The unmet list')")


@pytest.hookimpl(trylast=True)
def pytest_sessionfinish(session, exitstatus):
    if hasattr(session.config, "workerinput"):          # a pytest-xdist worker: the controller counts
        return
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    why = verdict(tr.stats) if tr is not None else None
    if why:
        tr.write_line(why, red=True)
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
