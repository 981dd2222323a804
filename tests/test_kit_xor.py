"""No rift12t cell is a sky130_fd_sc_hd cell, and the check that says so can fail."""
import re
import subprocess
import sys
import time

import klayout.db as kdb
import pytest

from conftest import ROOT
from rift.checks.kit_xor import KIT_REL, compare, equal_pairs
from rift.checks.pdk import CheckError, tech_file
from rift.rules.table import LAYERS

SAMPLE = "sky130_fd_sc_hd__inv_1"   # not mirror-symmetric in x, so MY really matters


@pytest.fixture(scope="module")
def kit():
    return tech_file(KIT_REL)


def _copy(kit_gds, path, name, trans, nudge_poly=0):
    """Write `name`: the flattened SAMPLE placed with trans, every layer kept."""
    src = kdb.Layout()
    src.read(str(kit_gds))
    cell = src.cell(SAMPLE)
    out = kdb.Layout()
    out.dbu = src.dbu
    top = out.create_cell(name)
    for index in src.layer_indexes():
        info = src.get_info(index)
        region = kdb.Region(cell.begin_shapes_rec(index)).transformed(trans)
        if nudge_poly and (info.layer, info.datatype) == LAYERS["poly"]:
            first = next(iter(region.each()))
            region = (region - kdb.Region(first)) + kdb.Region(first.moved(nudge_poly, 0))
        top.shapes(out.layer(info)).insert(region)
    out.write(str(path))
    return path


def test_no_rift12t_cell_equals_a_kit_cell(built, kit):
    start = time.monotonic()
    res = compare(built / "gds" / "rift12t.gds", kit)
    elapsed = time.monotonic() - start
    print(f"{res} in {elapsed:.2f} s")
    assert res.our_cells >= 1 and res.kit_cells >= 400
    assert res.compared == res.our_cells * res.kit_cells * 4
    assert res.equal == [], f"rift12t cells equal to kit cells: {res.equal}"
    # The prefilter must not hide a match: XORing every pair gives the same answer.
    brute = compare(built / "gds" / "rift12t.gds", kit, prefilter=False)
    assert brute.xored == brute.compared and brute.equal == res.equal
    assert elapsed < 60


def test_kit_cell_equals_itself(kit):
    res = compare(kit, kit, our_filter=SAMPLE)
    assert res.our_cells == 1
    assert (SAMPLE, SAMPLE, "R0") in res.equal
    # The prefilter let it through and agrees with XORing everything.
    brute = compare(kit, kit, our_filter=SAMPLE, prefilter=False)
    assert sorted(brute.equal) == sorted(res.equal)
    assert res.xored < brute.xored


def test_prefilter_keeps_every_kit_duplicate(kit):
    # fill/tap cells are equal to each other in several orientations: a case
    # with many true matches, so a lossy prefilter would show here.
    pattern = "sky130_fd_sc_hd__[ft]*"
    fast = compare(kit, kit, our_filter=pattern)
    brute = compare(kit, kit, our_filter=pattern, prefilter=False)
    assert len(fast.equal) > fast.our_cells
    assert sorted(fast.equal) == sorted(brute.equal)


def test_mirrored_copy_is_caught(kit, tmp_path):
    placed = kdb.Trans(kdb.Trans.M90, 12345, -6789)   # mirrored and moved off the origin
    gds = _copy(kit, tmp_path / "copied.gds", "rift12t__copied", placed)
    assert ("rift12t__copied", SAMPLE, "MY") in equal_pairs(gds, kit)
    # Only because orientations are tried: R0 alone does not see it.
    assert equal_pairs(gds, kit, orientations=("R0",)) == []


def test_five_nm_poly_change_is_not_equal(kit, tmp_path):
    gds = _copy(kit, tmp_path / "nudged.gds", "rift12t__nudged", kdb.Trans(), nudge_poly=5)
    assert equal_pairs(gds, kit, kit_filter=SAMPLE, prefilter=False) == []
    gds = _copy(kit, tmp_path / "same.gds", "rift12t__same", kdb.Trans())
    assert equal_pairs(gds, kit, kit_filter=SAMPLE) == [("rift12t__same", SAMPLE, "R0")]


def test_command_line_exit_codes(built, kit, tmp_path):
    cmd = [sys.executable, "-m", "rift.checks.kit_xor"]
    ok = subprocess.run(cmd + [str(built / "gds" / "rift12t.gds"), "--kit", str(kit)],
                        cwd=ROOT, capture_output=True, text=True)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    assert "0 equal" in ok.stdout
    gds = _copy(kit, tmp_path / "copied.gds", "rift12t__copied", kdb.Trans(kdb.Trans.M0, 0, 0))
    bad = subprocess.run(cmd + [str(gds), "--kit", str(kit)], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert f"EQUAL: rift12t__copied (MX) == {SAMPLE}" in bad.stdout


def test_bad_input_names_file(kit, tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_text("not a gds\n")
    with pytest.raises(CheckError, match="junk.gds: not a readable GDS"):
        equal_pairs(junk, kit)
    with pytest.raises(CheckError, match="missing.gds: GDS missing"):
        equal_pairs(tmp_path / "missing.gds", kit)
    with pytest.raises(CheckError, match=re.escape(f"{kit}: no top cell matches rift12t__*")):
        equal_pairs(kit, kit)
    layout = kdb.Layout()
    layout.create_cell("rift12t__bare").shapes(layout.layer(*LAYERS["poly"])).insert(kdb.Box(0, 0, 150, 500))
    bare = tmp_path / "bare.gds"
    layout.write(str(bare))
    with pytest.raises(CheckError, match="bare.gds: cell rift12t__bare has no areaid.standardc"):
        equal_pairs(bare, kit)
