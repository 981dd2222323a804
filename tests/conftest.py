import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))


@pytest.fixture(scope="session")
def built():
    """The library as `make` built it; the check target depends on it."""
    gds = BUILD / "gds" / "rift12t.gds"
    if not gds.is_file():
        pytest.fail(f"{gds}: missing; run make first")
    return BUILD


@pytest.fixture(scope="session")
def signoff(built):
    """One sign-off run over every cell, shared by the per-cell tests."""
    proc = subprocess.run([sys.executable, "-m", "rift.checks.signoff", "--build", str(built)],
                          cwd=ROOT, capture_output=True, text=True)
    print(proc.stdout)
    results = built / "signoff" / "results.json"
    if not results.is_file():
        pytest.fail(f"sign-off wrote no results: {proc.stderr.strip()[-500:]}")
    data = json.loads(results.read_text())
    return {c["cell"]: c for c in data["cells"]}, data["abutment_array"]


def pytest_addoption(parser):
    parser.addoption("--faults-report", default=None,
                     help="write the fault table here when every damage of the suite ran")


def pytest_sessionfinish(session, exitstatus):
    import fault_log
    if not fault_log.RECORDS:
        return
    text, complete = fault_log.report()
    BUILD.mkdir(exist_ok=True)
    (BUILD / "faults.md").write_text(text)
    target = session.config.getoption("--faults-report")
    if target and complete and exitstatus == 0:
        Path(target).write_text(text)


# Wall time per stage (test file), printed at the end of every run so CI
# shows where its minutes go. Session fixtures count toward the file that
# first needs them.
_STAGE_SECONDS = {}
# Lines a test wants in every run's closing summary (the block's figures).
SUMMARY_LINES = []


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::", 1)[0]
    _STAGE_SECONDS[stage] = _STAGE_SECONDS.get(stage, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    if SUMMARY_LINES:
        terminalreporter.section("results")
        for line in SUMMARY_LINES:
            terminalreporter.write_line(line)
    if not _STAGE_SECONDS:
        return
    terminalreporter.section("wall time per stage")
    for stage, seconds in sorted(_STAGE_SECONDS.items()):
        terminalreporter.write_line(f"{seconds:8.1f} s  {stage}")
    terminalreporter.write_line(f"{sum(_STAGE_SECONDS.values()):8.1f} s  total of all stages")
