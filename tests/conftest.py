import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

# Cases filed with the issues: the steering folder's own copy when there is
# one (CI: .ci/run sets RIFT_SHARED_CASES), else the copy in tests/fixtures.
SHARED_CASES = Path(os.environ.get("RIFT_SHARED_CASES") or ROOT.parent / "shared" / "cases")
FIXTURE_CASES = ROOT / "tests" / "fixtures" / "shared"


def shared_case(name: str) -> Path:
    """The folder of one filed case (c-views, c-nokit, ...)."""
    for base in (SHARED_CASES, FIXTURE_CASES):
        if (base / name).is_dir():
            return base / name
    pytest.fail(f"{SHARED_CASES / name}: case folder missing (and no copy in {FIXTURE_CASES})")


@pytest.fixture(scope="session")
def built():
    """The library as `make` built it; the check target depends on it."""
    gds = BUILD / "gds" / "rift12t.gds"
    if not gds.is_file():
        pytest.fail(f"{gds}: missing; run make first")
    return BUILD


@pytest.fixture(scope="session")
def committed_views():
    """The committed views against a fresh generation (python3 -m
    rift.views.committed on this tree, run once): {path relative to the
    tree: its line} of every generated file that is not as a fresh
    generation writes it. test_views.py and test_datasheets.py each judge
    their own files."""
    proc = subprocess.run([sys.executable, "-m", "rift.views.committed", "--root", str(ROOT)], cwd=ROOT,
                          capture_output=True, text=True)
    lines = proc.stdout.splitlines() if proc.returncode == 1 else []
    if proc.returncode not in (0, 1) or proc.stderr or (proc.returncode == 1) != bool(lines):
        pytest.fail(f"rift.views.committed: exit {proc.returncode}, {proc.stderr.strip() or proc.stdout.strip()}")
    return {line.split(": ", 1)[0]: line for line in lines}


@pytest.fixture(scope="session")
def signoff(built):
    """One sign-off run over every cell, shared by the per-cell tests."""
    proc = run_live([sys.executable, "-m", "rift.checks.signoff", "--build", str(built)], cwd=ROOT)
    results = built / "signoff" / "results.json"
    if not results.is_file():
        pytest.fail(f"sign-off wrote no results: {proc.stderr.strip()[-500:]}")
    data = json.loads(results.read_text())
    return {c["cell"]: c for c in data["cells"]}, data["abutment_array"]


@pytest.fixture(scope="session")
def parasitics(built, tmp_path_factory):
    """get(short) -> the cell's parasitic extraction, ready to simulate;
    extracted once per cell and session, safe to ask from several threads."""
    import threading
    from rift.cells import describe
    from rift.checks.pex import extract_parasitic
    from rift.checks.sim_support import sim_netlist
    work = tmp_path_factory.mktemp("parasitics")
    cache, locks, guard = {}, {}, threading.Lock()

    def get(short):
        with guard:
            lock = locks.setdefault(short, threading.Lock())
        with lock:
            if short not in cache:
                full = describe(short).full_name
                raw = extract_parasitic(built / "mag", full, work / short)
                cache[short] = sim_netlist(raw, work / short, full)
            return cache[short]
    return get


# ---------------------------------------------------------------- batches
# ngspice runs on one core; CI has two. A stage of independent simulations
# (one per cell and corner) runs them all at once on a pool as wide as the
# cores this process may use, when its first test asks; each test then judges
# its own result, so a failure still names its cell and corner.


@pytest.fixture(scope="session")
def batch(tmp_path_factory):
    """batch(stage, keys, run)[key] -> run(key, workdir)'s result, or the
    exception it raised, re-raised for the test that asks for that key."""
    from concurrent.futures import ThreadPoolExecutor, as_completed
    done = {}

    def results(stage, keys, run):
        if stage not in done:
            workdirs = {key: tmp_path_factory.mktemp(f"{stage}_" + "_".join(map(str, key))) for key in keys}
            outcome = {}
            with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
                futures = {pool.submit(run, key, workdirs[key]): key for key in keys}
                for future in as_completed(futures):
                    key = futures[future]
                    try:
                        outcome[key] = (future.result(), None)
                    except Exception as error:   # handed to the key's own test
                        outcome[key] = (None, error)
            done[stage] = outcome
        return done[stage]

    def get(stage, keys, run, key):
        result, error = results(stage, list(keys), run)[key]
        if error is not None:
            raise error
        return result

    def cached(stage, key):
        """The key's result if its stage already ran in this session and it
        succeeded, else None: a later test reuses it without running the
        whole stage when it runs alone."""
        result, error = done.get(stage, {}).get(key, (None, None))
        return None if error is not None else result
    get.cached = cached
    return get


# ---------------------------------------------------------------- progress
# pytest captures what tests print; a long stage's progress goes to the
# terminal through the terminal reporter with capture suspended, so a person
# watching `make check` sees one line per cell and corner as it finishes.
_CONFIG = None


def progress(line):
    """Print one line to the terminal now, whatever pytest captures."""
    config = _CONFIG
    reporter = config and config.pluginmanager.get_plugin("terminalreporter")
    if reporter is None:
        print(line, flush=True)
        return
    with config.pluginmanager.get_plugin("capturemanager").global_and_fixture_disabled():
        # after pytest's progress dots, start a line of our own
        if reporter._tw.width_of_current_line:
            reporter.write("\n")
        reporter.write_line(f"  {line}")


def run_live(cmd, cwd, prefix="", **kwargs):
    """subprocess.run with stdout captured as usual, and each line shown
    through progress() as it is written. stderr is kept for the caller."""
    with subprocess.Popen(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          text=True, bufsize=1, **kwargs) as proc:
        lines = []
        for line in proc.stdout:
            lines.append(line)
            progress(prefix + line.rstrip())
        err = proc.stderr.read()
    return subprocess.CompletedProcess(cmd, proc.returncode, "".join(lines), err)


def pytest_configure(config):
    global _CONFIG
    _CONFIG = config


def pytest_addoption(parser):
    parser.addoption("--faults-report", default=None,
                     help="write the fault table here when every damage of the suite ran")


def pytest_sessionfinish(session, exitstatus):
    if _SKIPPED and exitstatus == 0:
        session.exitstatus = exitstatus = 1
    import fault_log
    if not fault_log.RECORDS:
        return
    text, complete = fault_log.report()
    BUILD.mkdir(exist_ok=True)
    (BUILD / "faults.md").write_text(text)
    target = session.config.getoption("--faults-report")
    if target and complete and exitstatus == 0:
        Path(target).write_text(text)


# Wall time per stage (test file), printed when the stage ends and again at
# the end of every run so CI shows where its minutes go. Session fixtures
# count toward the file that first needs them.
_STAGE_SECONDS = {}
_STAGE = {"name": None, "start": 0.0}
# Tests that skipped: none may (the tools are part of this machine), so a
# skip fails the run like a failure does.
_SKIPPED = []
# Lines a test wants in every run's closing summary (the block's figures).
SUMMARY_LINES = []


def _close_stage():
    if _STAGE["name"] is not None:
        progress(f"stage {_STAGE['name']}: {time.monotonic() - _STAGE['start']:.1f} s")


def pytest_runtest_logstart(nodeid, location):
    stage = nodeid.split("::", 1)[0]
    if stage != _STAGE["name"]:
        _close_stage()
        _STAGE.update(name=stage, start=time.monotonic())


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::", 1)[0]
    _STAGE_SECONDS[stage] = _STAGE_SECONDS.get(stage, 0.0) + report.duration
    if report.skipped:
        _SKIPPED.append(f"{report.nodeid}: {report.longrepr[-1] if isinstance(report.longrepr, tuple) else report.longrepr}")


def pytest_terminal_summary(terminalreporter):
    _close_stage()
    _STAGE["name"] = None
    if SUMMARY_LINES:
        terminalreporter.section("results")
        for line in SUMMARY_LINES:
            terminalreporter.write_line(line)
    if _SKIPPED:
        terminalreporter.section("skipped tests fail the run")
        for line in _SKIPPED:
            terminalreporter.write_line(line)
    if not _STAGE_SECONDS:
        return
    terminalreporter.section("wall time per stage")
    for stage, seconds in sorted(_STAGE_SECONDS.items()):
        terminalreporter.write_line(f"{seconds:8.1f} s  {stage}")
    terminalreporter.write_line(f"{sum(_STAGE_SECONDS.values()):8.1f} s  total of all stages")
