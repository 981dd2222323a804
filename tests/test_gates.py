"""The simple gates carry the kit's pin names and functions, so a mapper
that knows sky130_fd_sc_hd recognises them, and each fits in 1.5 x the
area of its kit counterpart (our row is 1.5 x taller than the kit's).

The kit's functions are read from its own tt Liberty where it lies; ours
from the Verilog `assign` the characterizer reads. Both are evaluated on
every input vector."""
import itertools
import re
from fractions import Fraction

import pytest

from rift.cells import describe, gates
from rift.char.kinds import ASSIGN, liberty_expr
from rift.checks.pdk import tech_file
from rift.report.area import NEAREST_KIT, kit_lef_path, read_sizes
from rift.report.liberty_read import Library
from rift.rules.table import TEMPLATE, row_height

KIT = "sky130_fd_sc_hd"
AREA_LIMIT = Fraction(3, 2)
GATES = sorted(gates.CELLS)


@pytest.fixture(scope="module")
def kit_lib():
    return Library(tech_file(f"libs.ref/{KIT}/lib/{KIT}__tt_025C_1v80.lib"))


def evaluate(expr, values):
    """A Liberty boolean expression (! & * | + and parentheses) at `values`;
    Python's not/and/or bind in Liberty's order."""
    py = re.sub(r"\w+", lambda m: str(values[m.group(0)]) if m.group(0) in values else m.group(0), expr)
    for op, word in (("!", " not "), ("&", " and "), ("*", " and "), ("|", " or "), ("+", " or ")):
        py = py.replace(op, word)
    return int(bool(eval(py, {"__builtins__": {}})))


def our_functions(cell):
    inputs = [p for p, d in cell.pins if d == "input"]
    out = {}
    for line in cell.verilog.splitlines():
        m = ASSIGN.match(line)
        if m:
            out[m.group(1)] = liberty_expr(m.group(2).strip(), inputs, cell.full_name)
    return out


def kit_functions(kit_lib, name):
    cell = kit_lib.cell(f"{KIT}__{name}")
    return {p.name: p.get("function").strip('"') for p in cell.all("pin") if p.get("function")}


def mismatches(ours, kit, inputs):
    """Input vectors on which two {output: function} maps disagree."""
    if sorted(ours) != sorted(kit):
        return [f"outputs {sorted(ours)} vs {sorted(kit)}"]
    bad = []
    for vec in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, vec))
        for pin in ours:
            if evaluate(ours[pin], values) != evaluate(kit[pin], values):
                bad.append(f"{pin} at {values}")
    return bad


@pytest.mark.parametrize("name", GATES)
def test_pins_and_function_match_kit(kit_lib, name):
    cell = describe(name)
    kit_cell = kit_lib.cell(f"{KIT}__{NEAREST_KIT[name]}")
    kit_pins = sorted(p.name for p in kit_cell.all("pin"))
    assert sorted(p for p, _ in cell.pins) == kit_pins
    inputs = [p for p, d in cell.pins if d == "input"]
    assert mismatches(our_functions(cell), kit_functions(kit_lib, NEAREST_KIT[name]), inputs) == []


def test_function_compare_catches_a_wrong_gate(kit_lib):
    """Damage: nand2_1's function where nor2_1's is expected, and an output renamed."""
    nand = our_functions(describe("nand2_1"))
    assert mismatches(nand, kit_functions(kit_lib, "nor2_1"), ["A", "B"])
    assert mismatches({"X": nand["Y"]}, kit_functions(kit_lib, "nand2_1"), ["A", "B"])


def fits_kit_area(ours, kit) -> bool:
    """Whether our area (um^2) is within AREA_LIMIT of the kit cell's."""
    return ours <= AREA_LIMIT * kit


@pytest.mark.parametrize("name", GATES)
def test_area_within_limit_of_kit(name):
    kit = read_sizes(kit_lef_path())
    kw, kh = kit[f"{KIT}__{NEAREST_KIT[name]}"]
    cell = describe(name)
    ours = Fraction(cell.sites * TEMPLATE["site_width"] * row_height(), 10 ** 6)
    assert fits_kit_area(ours, kw * kh), f"{name}: {float(ours):.2f} um2 vs kit {float(kw * kh):.2f} um2"


def test_area_limit_is_one_and_a_half():
    """Known answers at the limit (README: 1.5 x the kit's area): against a
    10 um^2 kit cell, 15 um^2 fits and one nm^2 more does not."""
    nm2 = Fraction(1, 10 ** 6)
    assert fits_kit_area(Fraction(15), Fraction(10)) and fits_kit_area(15 - nm2, Fraction(10))
    assert not fits_kit_area(15 + nm2, Fraction(10))


# --- the drawer's additions the gates rely on ----------------------------

def _one_gate(wn, wp, tight, pad_track=5):
    from rift.layout.describe import Cell, GateContact, Strip
    n = Strip("n", wn, (("VGND", 345), ("gate", "A", 560), ("Y", 775)), tight_ends=tight)
    p = Strip("p", wp, (("VPWR", 345), ("gate", "A", 560), ("Y", 775)), tight_ends=tight)
    return Cell("probe_1", 3, (("A", "input"), ("Y", "output")), "probe", strips=(n, p),
                gate_contacts=(GateContact("A", 560, pad_track, (560,)),))


def test_tight_ends_move_the_enclosure_across_the_strip():
    from rift.layout.geometry import build
    from rift.rules.table import TECH
    for tight, along, across in ((False, "licon.5c", "licon.5a"), (True, "licon.5a", "licon.5c")):
        geo = build(_one_gate(650, 1000, tight))
        diff = [s.box for s in geo.on("diff") if s.mag == "ndiff"][0]
        cuts = [s.box for s in geo.on("licon1") if s.net == "VGND"]
        assert min(c[0] for c in cuts) - diff[0] == TECH[along]
        assert min(c[1] for c in cuts) - diff[1] >= TECH[across]
        assert diff[3] - max(c[3] for c in cuts) >= TECH[across]


def test_widths_stop_at_the_wells_and_pads_keep_licon14():
    from rift.layout.geometry import LayoutError, build
    from rift.rules.table import widest_device
    build(_one_gate(widest_device("n"), 1000, True, pad_track=6))
    build(_one_gate(650, widest_device("p"), True, pad_track=5))
    with pytest.raises(LayoutError, match="outside"):
        build(_one_gate(widest_device("n") + 5, 1000, True, pad_track=6))
    with pytest.raises(LayoutError, match="outside"):
        build(_one_gate(650, widest_device("p") + 5, True, pad_track=5))
    with pytest.raises(LayoutError, match="licon.14"):
        build(_one_gate(widest_device("n"), 1000, True, pad_track=4))
