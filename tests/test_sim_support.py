"""Support cells work after extraction (tt, 1.80 V, 25 C), and each check
fails on the damaged netlists in tests/cases/sim/."""
import re
from pathlib import Path

import pytest

from rift.checks.sim_support import KINDS, check_cell

ROOT = Path(__file__).resolve().parents[1]
DAMAGED = sorted((ROOT / "tests" / "cases" / "sim").glob("*.spice"))


def cell_of(case):
    """The cell a damaged netlist stands for: the name of its .subckt."""
    return re.search(r"^\.subckt rift12t__(\S+)", case.read_text(), re.M).group(1)


@pytest.mark.parametrize("cell", sorted(KINDS))
def test_support_cell_after_extraction(built, tmp_path, cell):
    result = check_cell(built / "gds" / "rift12t.gds", cell, tmp_path)
    assert result.passed, result


@pytest.mark.parametrize("case", DAMAGED, ids=[c.stem for c in DAMAGED])
def test_damaged_netlist_fails(built, tmp_path, case):
    result = check_cell(built / "gds" / "rift12t.gds", cell_of(case), tmp_path, netlist=case)
    assert not result.passed, result


def test_tie_without_its_pfet_fails(built, tmp_path):
    good = check_cell(built / "gds" / "rift12t.gds", "tie_1", tmp_path / "good")
    assert good.passed, good
    extracted = next((tmp_path / "good").rglob("rift12t__tie_1.spice"))
    damaged = tmp_path / "tie_no_pfet.spice"
    damaged.write_text("".join(l for l in extracted.read_text().splitlines(True) if "pfet" not in l))
    result = check_cell(built / "gds" / "rift12t.gds", "tie_1", tmp_path / "bad", netlist=damaged)
    assert not result.passed, result
