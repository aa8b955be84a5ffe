# ---------------------------------------------------------------------------------------------
# conftest.py: known misses and tests that cannot run
# ---------------------------------------------------------------------------------------------
# A failing case stays in: list it in tests/misses (node id, reason) or mark it xfail(strict=True, reason=...).
from pathlib import Path

import pytest

MISSES = Path(__file__).with_name("misses")


def misses():
    """{node id: reason} of tests/misses."""
    rows = {}
    for number, line in enumerate(MISSES.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        node, _, reason = line.strip().partition(" ")
        if len(reason.split()) < 3:
            raise pytest.UsageError(f"tests/misses line {number}: a miss needs a reason of three words or more")
        if node in rows:
            raise pytest.UsageError(f"tests/misses line {number}: {node} listed twice")
        rows[node] = reason.strip()
    return rows


def pytest_collection_modifyitems(config, items):
    listed = misses()
    for item in items:
        if item.nodeid in listed:
            item.add_marker(pytest.mark.xfail(strict=True, reason=listed[item.nodeid]))
    # a listed case must exist
    files = {item.nodeid.split("::")[0] for item in items}
    found = {item.nodeid for item in items}
    lost = sorted(node for node in listed if node.split("::")[0] in files and node not in found)
    lost += sorted(node for node in listed if not (config.rootpath / node.split("::")[0]).exists())
    if lost:
        raise pytest.UsageError("tests/misses names cases that do not exist: " + ", ".join(lost))


def _no_skip(report, what):
    """A skip is a failure: a check that cannot run never passes."""
    if report.skipped and not hasattr(report, "wasxfail"):
        reason = report.longrepr[-1] if isinstance(report.longrepr, tuple) else str(report.longrepr)
        report.outcome = "failed"
        report.longrepr = f"{what} skipped, which counts as a failure: {reason}"


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    _no_skip(outcome.get_result(), "test")


@pytest.hookimpl(hookwrapper=True)
def pytest_make_collect_report(collector):
    outcome = yield
    _no_skip(outcome.get_result(), "module")
