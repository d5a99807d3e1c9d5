"""pytest plug-in: a session with a skipped, xfailed or xpassed test fails. Nothing may turn a
failed or missing check into a pass; an unmet figure is a row of the unmet list (tech/brief.yaml),
never an xfail. Loaded by conftest.py; `-p noskip` loads it elsewhere (tests/cases/test_unmet.py)."""
import pytest


@pytest.hookimpl(trylast=True)
def pytest_sessionfinish(session, exitstatus):
    if hasattr(session.config, "workerinput"):          # a pytest-xdist worker: the controller counts
        return
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    if tr is None:
        return
    n = {k: len(tr.stats.get(k, [])) for k in ("skipped", "xfailed", "xpassed")}
    if any(n.values()):
        tr.write_line("noskip: " + ", ".join(f"{v} {k}" for k, v in n.items() if v)
                      + ": no test may be skipped or xfailed (README: 'The unmet list')", red=True)
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
