"""Committed views equal a fresh generation from the rule table and cells
(rift.views.committed), and a damaged committed view fails it, named."""
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import shared_case
from damage import move_lef_pin
from rift.views.committed import VIEWS

ROOT = Path(__file__).resolve().parents[1]
# judged in test_datasheets.py
DATASHEETS = next(v.path for v in VIEWS if v.module == "rift.report.datasheet") + "/"
DAMAGE_FILE = shared_case("c-views") / "damage.toml"
DAMAGES = tomllib.loads(DAMAGE_FILE.read_text())["damage"]


def committed_check(root):
    """python3 -m rift.views.committed on a tree: (exit status, files named, stdout, stderr)."""
    proc = subprocess.run([sys.executable, "-m", "rift.views.committed", "--root", str(root)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    named = {line.split(": ", 1)[0] for line in proc.stdout.splitlines()} if proc.returncode == 1 else set()
    return proc.returncode, named, proc.stdout, proc.stderr


def tree_copy(dst):
    """The committed files as they stand in the work tree (git ls-files),
    copied: nothing is regenerated first."""
    proc = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True)
    if proc.returncode != 0:
        pytest.fail(f"git ls-files in {ROOT}: {proc.stderr.decode().strip()}")
    for name in filter(None, proc.stdout.split(b"\0")):
        rel = os.fsdecode(name)
        if (ROOT / rel).is_file():      # a file deleted in the work tree stays missing
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / rel, dst / rel)
    return dst


def apply_damage(tree, damage):
    """Damage the committed file in the copy as damage.toml says: `replace`
    [old, new] (the first `old`), or every RECT of `pin` of `macro` moved
    `dx_um` in x. A damage that finds nothing to change fails here."""
    path = tree / damage["file"]
    if not path.is_file():
        pytest.fail(f"{DAMAGE_FILE}: {damage['file']}: no such committed file")
    before = path.read_text()
    if "replace" in damage:
        old, new = damage["replace"]
        if old not in before:
            pytest.fail(f"{DAMAGE_FILE}: {damage['file']}: {old!r} not found")
        path.write_text(before.replace(old, new, 1))
    elif {"macro", "pin", "dx_um"} <= damage.keys():
        try:
            move_lef_pin(path, path, damage["macro"], damage["pin"], float(damage["dx_um"]))
        except ValueError as err:
            pytest.fail(f"{DAMAGE_FILE}: {str(err).replace(str(path), damage['file'])}")
    else:
        pytest.fail(f"{DAMAGE_FILE}: {damage['file']}: no damage of a known kind in {sorted(damage)}")
    if path.read_text() == before:
        pytest.fail(f"{DAMAGE_FILE}: {damage['file']}: the damage changes nothing")


# ---------------------------------------------------------------- committed against fresh

def test_committed_views_regenerate_identically(committed_views):
    stale = [line for path, line in committed_views.items() if not path.startswith(DATASHEETS)]
    assert stale == [], "\n".join(stale) + "\n(run make and commit the views)"


def test_unchanged_copy_passes(tmp_path):
    """A copy of the tree is judged on its own files: unchanged, it passes."""
    status, named, stdout, stderr = committed_check(tree_copy(tmp_path / "tree"))
    assert (status, stderr) == (0, ""), stdout + stderr


@pytest.mark.parametrize("damage", DAMAGES, ids=[d["file"] for d in DAMAGES])
def test_damaged_committed_view_is_named(tmp_path, damage):
    """shared/cases/c-views: each damage to a committed view, in a copy of the
    tree that is not regenerated, fails the comparison naming that file alone."""
    tree = tree_copy(tmp_path / "tree")
    apply_damage(tree, damage)
    status, named, stdout, stderr = committed_check(tree)
    assert status == 1 and stderr == "", f"exit {status}: {damage['what']} not caught\n{stdout}{stderr}"
    assert named == {damage["file"]}, stdout


def test_comparison_covers_every_view_make_writes():
    """Every file `make` writes outside build/ is a view the comparison
    regenerates, by the same writer: a view added to the Makefile alone
    would go uncompared."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("MAKE")}
    proc = subprocess.run(["make", "-n", "all"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert proc.returncode == 0, proc.stderr
    written = {(m.group(1), os.path.normpath(m.group(2)))
               for m in re.finditer(r"-m (rift\.\S+) (\S+)", proc.stdout)
               if not Path(m.group(2)).is_relative_to("build")}
    assert written, f"make -n all ran no rift writer:\n{proc.stdout}"
    assert written == {(v.module, v.path) for v in VIEWS}


@pytest.mark.parametrize("define", [[], ["-DUSE_POWER_PINS"]])
def test_verilog_models_compile(tmp_path, define):
    proc = subprocess.run(["iverilog", "-g2012", *define, "-o", str(tmp_path / "a.out"),
                           str(ROOT / "verilog" / "rift12t.v")], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr


def test_rule_table_is_consistent():
    from rift.rules.table import check_template, max_tap_pitch, TECH
    assert check_template() == []
    assert max_tap_pitch() <= 2 * TECH["LU.2"]


def test_unknown_cell_fails_with_one_line_and_writes_nothing(tmp_path):
    out = tmp_path / "x.gds"
    proc = subprocess.run([sys.executable, "-m", "rift.layout.build", str(out), "--cells", "inv_1", "nand9"],
                          cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    assert "nand9" in proc.stderr and str(out) in proc.stderr and len(proc.stderr.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


def test_missing_pdk_fails_clearly(tmp_path):
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin", "PDK_ROOT": str(tmp_path / "nopdk"), "PDK": "sky130A"}
    proc = subprocess.run([sys.executable, "-m", "rift.views.magic", str(tmp_path / "mag"), "--cells", "inv_1"],
                          cwd=ROOT, capture_output=True, text=True, env=env)
    assert proc.returncode != 0
    assert "nopdk" in proc.stderr and len(proc.stderr.strip().splitlines()) == 1
    assert not list((tmp_path).glob("mag/*.mag"))


def test_tight_ends_take_licon5c_across():
    """A strip drawn with tight ends (diffusion licon.5a past its end contact
    along x) must enclose those end licons by licon.5c along y (Magic's
    directional licon.5c; a W=0.59 um copy of buf_2 drawn without it was seen
    flagged by Magic). The drawer stacks the end columns with licon.5c across,
    even on a narrow strip where the licon.5a stack would not leave it."""
    import dataclasses
    from rift.cells import describe
    from rift.layout.geometry import build, diff_reach
    from rift.rules.table import TECH
    cell = describe("buf_2")
    assert all(s.tight_ends for s in cell.strips)
    narrow = dataclasses.replace(cell, strips=tuple(dataclasses.replace(s, w=590) if s.kind == "n" else s
                                                   for s in cell.strips))
    for c in (cell, narrow):
        geo = build(c)
        for strip in c.strips:
            y0, y1 = next((s.box[1], s.box[3]) for s in geo.on("diff")
                          if s.box[0] <= strip.terminals()[0][1] <= s.box[2]
                          and (s.box[3] - s.box[1]) == strip.w)
            for _, x in (strip.terminals()[0], strip.terminals()[-1]):
                cuts = [s.box for s in geo.on("licon1") if s.box[0] < x < s.box[2] and y0 <= s.box[1] and s.box[3] <= y1]
                assert cuts, (c.name, strip.kind, x)
                assert min(b[1] for b in cuts) - y0 >= TECH["licon.5c"], (c.name, strip.kind, x)
                assert y1 - max(b[3] for b in cuts) >= TECH["licon.5c"], (c.name, strip.kind, x)
    first = min(s.terminals()[0][1] for s in cell.strips)
    left = min(s.box[0] for s in build(cell).on("diff"))
    assert first - left == TECH["licon.1"] // 2 + TECH["licon.5a"] == diff_reach(cell.strips[0])