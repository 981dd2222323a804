"""A wrong kit (issue 23): every command that reads the kit, run with
PDK=nokit (a name no machine has) or without PDK_ROOT, ends in one line on
stderr naming $PDK_ROOT/nokit (or PDK_ROOT), exits non-zero and leaves its
output and scratch folders empty; rift.checks.pdk.require_kit() at the top of
each main() does it, before any input is read or folder made.

The filed cases are shared_case("c-nokit")/cases.toml; ENTRY_POINTS holds
every other command, and test_every_kit_reader_is_listed scans rift/ so that a
new module with a main() reaching the kit cannot be left out.
"""
import ast
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import shared_case
from rift.checks import pdk

ROOT = Path(__file__).resolve().parents[1]
WRONG = "nokit"

# One command line per entry point that reads the kit; {tmp} is an empty
# folder every output and scratch path lies under, {gds} and {mag} what
# `make` built. Arguments name real inputs, so only the kit is wrong.
ENTRY_POINTS = {
    "rift.views.magic": ["{tmp}/mag", "--cells", "inv_1"],
    "rift.checks.signoff": ["--cells", "inv_1", "--build", "{tmp}/build", "--reports", "{tmp}/reports"],
    "rift.checks.lvs": ["{gds}", "rift12t__inv_1", "schematics/rift12t__inv_1.spice", "--workdir", "{tmp}/lvs"],
    "rift.checks.magic_drc": ["{gds}", "rift12t__inv_1", "--workdir", "{tmp}/drc"],
    "rift.checks.klayout_drc": ["{gds}", "rift12t__inv_1", "--workdir", "{tmp}/drc"],
    "rift.checks.xor": ["{gds}", "{mag}", "rift12t__inv_1"],
    "rift.checks.kit_xor": ["{gds}"],
    "rift.checks.pex": ["{mag}", "rift12t__inv_1", "--workdir", "{tmp}/pex"],
    "rift.checks.models": [],
    "rift.checks.liberty_sim": ["lib/rift12t__tt_025C_1v80.lib", "--cell", "inv_1", "--build", "{tmp}/build",
                                "--workdir", "{tmp}/ls"],
    "rift.checks.liberty_record": ["run", "--cells", "inv_1", "--record", "{tmp}/record.tsv", "--summary",
                                   "{tmp}/record.md", "--build", "{tmp}/build", "--workdir", "{tmp}/lr"],
    "rift.checks.pdk": [],
    "rift.checks.sim_support": ["{gds}", "--cells", "tie_1", "--workdir", "{tmp}/sim"],
    "rift.checks.sim_comb": ["schematics/rift12t__nand2_1.spice", "nand2_1", "--workdir", "{tmp}/sim"],
    "rift.checks.sim_flops": ["schematics/rift12t__dff_1.spice", "dff_1", "--workdir", "{tmp}/sim"],
    "rift.char.run": ["--cells", "inv_1", "--mag", "{mag}", "--out", "{tmp}/lib", "--work", "{tmp}/work"],
    "rift.char.kit": ["--cells", "inv_1", "--out", "{tmp}/lib", "--work", "{tmp}/work"],
    "rift.char.crosscheck": ["--mag", "{mag}", "--out", "{tmp}/lib", "--work", "{tmp}/work"],
    "rift.report.area": ["{tmp}/area.md"],
    "rift.report.compare": ["{tmp}/compare.md"],
    "rift.report.extraction": ["{tmp}/extraction.md", "--mag", "{mag}", "--work", "{tmp}/work"],
    "rift.views.committed": ["--root", "{tmp}"],
    "rift.report.datasheet": ["{tmp}/cells", "--cells", "inv_1", "--pictures", "{tmp}/pictures", "--gds", "{gds}"],
    "rift.block.flow": ["--build", "{tmp}/block"],
    "rift.block.gcd": ["--work", "{tmp}/gcd", "--platforms", "rift12t"],
    "rift.block.clusters": ["--work", "{tmp}/clusters", "--designs", "rift_lanes"],
}

# Modules with a main() that import a kit reader for something else: each is
# run with PDK=nokit here and must do its work.
KIT_FREE = {
    "rift.block.railfold": (["tests/cases/railfold/folded.spice", "top"],
                            "takes only spice_lines from rift.checks.lvs"),
    "rift.report.readme": (["--check", "README.md"], "counts flops with rift.char.kinds, reads no kit file"),
    "rift.checks.sample": ([], "names cells and corners with rift.cells and rift.char.kinds, reads no kit file"),
}

# What reads the kit: these names taken from rift.checks.pdk (its CheckError
# and require_file alone do not), and rift.checks.pdk's own main().
KIT_NAMES = {"pdk_root", "pdk_name", "tech_file", "require_kit", "MAGICRC", "KIT_MARKS"}


def run(argv, tmp, built, env):
    words = [w.format(tmp=tmp, gds=built / "gds" / "rift12t.gds", mag=built / "mag") for w in argv]
    return subprocess.run([sys.executable, "-m", *words], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def wrong_kit_env():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set for these tests (README, Needs)"
    assert not (Path(os.environ["PDK_ROOT"]) / WRONG).exists(), f"$PDK_ROOT/{WRONG} exists on this machine"
    return {**os.environ, "PDK": WRONG}


def assert_refused(proc, tmp, names):
    lines = proc.stderr.splitlines()
    assert proc.returncode != 0, f"exit 0; stderr {proc.stderr[-1000:]!r}"
    assert len(lines) == 1, f"{len(lines)} lines on stderr:\n{proc.stderr[-2000:]}"
    assert re.search(names, lines[0]), f"{lines[0]!r} does not name the kit"
    assert proc.stdout == "", f"stdout before the error:\n{proc.stdout[-1000:]}"
    left = sorted(p.relative_to(tmp).as_posix() for p in tmp.rglob("*"))
    assert left == [], f"left behind: {left[:10]}"


def filed_cases():
    return tomllib.loads((shared_case("c-nokit") / "cases.toml").read_text())["case"]


@pytest.mark.parametrize("case", filed_cases(), ids=lambda c: c["argv"][0])
def test_filed_case_names_the_wrong_kit(built, tmp_path, case):
    proc = run(case["argv"], tmp_path, built, wrong_kit_env())
    assert_refused(proc, tmp_path, rf"\b{WRONG}\b")


@pytest.mark.parametrize("module", sorted(ENTRY_POINTS))
def test_entry_point_names_the_wrong_kit(built, tmp_path, module):
    proc = run([module, *ENTRY_POINTS[module]], tmp_path, built, wrong_kit_env())
    assert_refused(proc, tmp_path, re.escape(str(Path(os.environ["PDK_ROOT"]) / WRONG)))


@pytest.mark.parametrize("module", sorted(ENTRY_POINTS))
def test_entry_point_without_pdk_root(built, tmp_path, module):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    proc = run([module, *ENTRY_POINTS[module]], tmp_path, built, env)
    assert_refused(proc, tmp_path, r"^(error|kit_xor): PDK_ROOT: PDK_ROOT not set")


@pytest.mark.parametrize("module", sorted(KIT_FREE))
def test_kit_free_entry_point_runs_with_a_wrong_kit(built, tmp_path, module):
    proc = run([module, *KIT_FREE[module][0]], tmp_path, built, wrong_kit_env())
    assert proc.returncode == 0 and proc.stderr == "", f"exit {proc.returncode}: {proc.stderr[-1000:]}"


def test_orfs_platform_names_the_wrong_kit(tmp_path):
    """The ORFS platform folder, run by `make orfs` or by hand, checks the kit
    in its config.mk before ORFS makes a folder."""
    from rift.block import flow
    home = flow.flow_home()
    assert (home / "Makefile").is_file(), f"FLOW_HOME={home}: no OpenROAD-flow-scripts Makefile there"
    proc = subprocess.run(["make", "-C", str(home), f"PLATFORM_DIR={ROOT}/block/orfs/rift12t",
                           f"DESIGN_CONFIG={ROOT}/block/orfs/designs/rift_shift/config.mk",
                           f"WORK_HOME={tmp_path}/orfs", "NUM_CORES=1"],
                          env=wrong_kit_env(), capture_output=True, text=True, timeout=120)
    lines = proc.stderr.splitlines()
    assert proc.returncode != 0 and len(lines) == 1, proc.stderr[-2000:]
    assert list(tmp_path.iterdir()) == [], f"left behind; {lines[0]}"
    said = re.escape(str(Path(os.environ["PDK_ROOT"]) / WRONG)) + ": PDK directory missing"
    assert re.search(said, lines[0]), f"{lines[0]!r} is not rift.checks.pdk's line"


def rift_modules():
    mods = {}
    for path in (ROOT / "rift").rglob("*.py"):
        parts = path.relative_to(ROOT).with_suffix("").parts
        mods[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    return mods


def imports_of(path, mods):
    """The rift modules a file imports (at any depth of the file) and the
    names it takes from rift.checks.pdk."""
    out, taken = set(), set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names if a.name in mods}
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("rift"):
            out.add(node.module)
            for a in node.names:
                if f"{node.module}.{a.name}" in mods:
                    out.add(f"{node.module}.{a.name}")
                    if f"{node.module}.{a.name}" == "rift.checks.pdk":
                        taken |= KIT_NAMES
                elif node.module == "rift.checks.pdk":
                    taken.add(a.name)
    for name in list(out):      # importing a.b.c runs a and a.b first
        parts = name.split(".")
        out |= {".".join(parts[:i]) for i in range(1, len(parts)) if ".".join(parts[:i]) in mods}
    return out, taken


def test_every_kit_reader_is_listed():
    mods = rift_modules()
    graph, readers = {}, set()
    for name, path in mods.items():
        graph[name], taken = imports_of(path, mods)
        if taken & KIT_NAMES:
            readers.add(name)
    def reaches_kit(name):
        if name == "rift.checks.pdk":        # the kit's own names live there
            return True
        seen, todo = {name}, [name]
        while todo:
            for dep in graph[todo.pop()] - seen:
                seen.add(dep)
                todo.append(dep)
        return bool(seen & readers)
    mains = {n for n, p in mods.items() if re.search(r"^(def main\(|if __name__ == .__main__.:)", p.read_text(), re.M)}
    kit_mains = {n for n in mains if reaches_kit(n)}
    assert kit_mains - set(ENTRY_POINTS) - set(KIT_FREE) == set(), "entry points reaching the kit, not tried"
    assert set(ENTRY_POINTS) | set(KIT_FREE) <= kit_mains, "listed but no main() reaching the kit"
    filed = {c["argv"][0] for c in filed_cases()}
    assert filed <= set(ENTRY_POINTS), f"filed cases of modules not listed: {filed - set(ENTRY_POINTS)}"


@pytest.mark.parametrize("value", [None, ""])
def test_pdk_unset_or_empty_is_sky130a(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", value)
    assert pdk.pdk_name() == pdk.DEFAULT_PDK == "sky130A"
    assert pdk.require_kit() == Path(os.environ["PDK_ROOT"]) / "sky130A"


@pytest.mark.parametrize("value", [None, ""])
def test_pdk_root_unset_or_empty_is_one_line(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(pdk.CheckError) as err:
        pdk.require_kit()
    assert str(err.value) == "PDK_ROOT: PDK_ROOT not set (export PDK_ROOT=/path/to/pdks)"


def test_a_folder_that_is_not_a_sky130_kit(tmp_path, monkeypatch):
    """A folder under PDK_ROOT that is not an open_pdks sky130 kit (another
    process's, or a library's checkout) is refused by name too, by the first
    mark it lacks; made here, so no other kit needs to be on the machine."""
    other = tmp_path / "otherkit"
    (other / "libs.tech" / "magic").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "otherkit")
    for rel in pdk.KIT_MARKS:
        with pytest.raises(pdk.CheckError) as err:
            pdk.require_kit()
        assert str(err.value).startswith(f"{other}: not a sky130 kit") and rel.format(pdk="otherkit") in str(err.value)
        mark = other / rel.format(pdk="otherkit")
        if mark.suffix:
            mark.write_text("")
        else:
            mark.mkdir(parents=True)
    assert pdk.require_kit() == other
