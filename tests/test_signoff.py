"""Every row cell signs off: both DRC decks between taps, strict LVS, one
port order in every view, pins-only labels, an empty Magic/GDS XOR, and LEF
pins on their layout nets."""
import pytest

from rift.cells import SHORT_NAMES, describe

CELLS = [describe(n).full_name for n in SHORT_NAMES]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("check", ["magic_drc", "klayout_drc", "lvs", "ports", "labels", "xor", "lef_pins"])
def test_cell_signoff(signoff, cell, check):
    cells, _ = signoff
    assert cell in cells, f"{cell} was not signed off"
    assert cells[cell][check] == [], "\n".join(cells[cell][check])


def test_abutment_array_drc_clean(signoff):
    _, array = signoff
    assert array == [], "\n".join(array[:20])
