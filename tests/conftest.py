import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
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


# ---------------------------------------------------------------- head start
# The routed flows (ORFS on gcd and on rift_lanes, the demo block) keep one
# core busy for minutes while CI's other core waits (measured: 397 s of a
# 24-minute run in those three stages, 1.6 cores busy on average over the
# run). Their flows begin in one background thread when the session starts,
# beside the tests that use both cores, and their own tests run after the
# others, when the flows are done. Each such module names its flow in
# HEAD_START and its fixture takes the result through flow_result(); a
# flow's failure is its tests' failure, as when it ran in the fixture.
# Those modules' stage times are then what their tests waited and ran; the
# results section gives each flow's own time.
#
# A test that monkeypatches changes the process for every thread (os.environ,
# a module's globals such as rift.block.flow.BLOCK_DIR): the modules holding
# one run after the flows, and each such test first waits until no flow runs.
HEAD_START_MODULES = ("test_gcd.py", "test_orfs_lanes.py", "test_block.py")
_HEAD = {}
_FLOWS = []


def _order(modules_patching):
    def key(item):
        name = item.path.name
        if name in HEAD_START_MODULES:
            return 1, HEAD_START_MODULES.index(name)
        return (2, 0) if name in modules_patching else (0, 0)
    return key


def pytest_collection_modifyitems(session, config, items):
    # a stable sort: the tests of a module stay together and in their order
    patching = {item.path.name for item in items if "monkeypatch" in getattr(item, "fixturenames", ())}
    items.sort(key=_order(patching))


def _timed(name, flow, tmp_path_factory):
    start = time.monotonic()
    try:
        return flow(tmp_path_factory)
    finally:
        SUMMARY_LINES.append(f"head start: {name} flow {time.monotonic() - start:.0f} s in the background")


@pytest.fixture(scope="session", autouse=True)
def head_start(request, tmp_path_factory):
    modules = []
    for item in request.session.items:
        if item.path.name in HEAD_START_MODULES and item.module not in modules:
            modules.append(item.module)
    if modules:
        request.getfixturevalue("built")
        # pytest makes its base folder on first use, unguarded: asked first
        # by the flows' thread and a test at once, it made two (seen here:
        # pytest-0 and pytest-1 from one run), so it is made here, before
        # any thread starts
        tmp_path_factory.getbasetemp()
    pool = ThreadPoolExecutor(1, thread_name_prefix="head-start")
    for module in modules:
        _HEAD[module.__name__] = pool.submit(_timed, module.__name__, module.HEAD_START, tmp_path_factory)
        _FLOWS.append(_HEAD[module.__name__])
    yield
    pool.shutdown(wait=False, cancel_futures=True)


@pytest.fixture(autouse=True)
def no_patch_beside_a_flow(request):
    if "monkeypatch" in request.fixturenames:
        for future in _FLOWS:
            future.exception()      # waits; the flow's own tests report how it ended
    yield


def flow_result(module_name, flow, tmp_path_factory):
    """The result of a module's flow: begun at the session's start when its
    tests are in the run, else run here."""
    future = _HEAD.pop(module_name, None)
    if future is None:
        return flow(tmp_path_factory)
    waited = time.monotonic()
    try:
        return future.result()
    finally:
        SUMMARY_LINES.append(f"head start: {module_name} waited {time.monotonic() - waited:.0f} s for its flow")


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
