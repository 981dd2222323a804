"""The sign-off's two shortcuts check what the runs they replace checked
(issue 29).

(a) KLayout DRC of the cells: one run of the kit deck over every cell's
    between-taps placement, set side by side farther apart than the deck
    reaches, must give each cell the markers a run on its placement alone
    gives, named and placed as that run names and places them: a poly
    spacing cut in one cell is that cell's alone, a marker in the tap cell
    (which every placement holds) is every cell's, one drawn in a
    placement's own cell is that placement's; a marker at the new top goes
    to the placement whose box holds it, in that placement's coordinates,
    and one in none fails.
(b) The abutment array in parts: together the parts draw every pair of
    cells that abut in a row (with both orientations) and every pair of
    placements that abut across rows (with their offset) that the whole
    array draws, each part starting on an N row. The pairs are read from
    the placements of the layout cells, not from the rows' recipe.
"""
import klayout.db as kdb
import pytest

from rift.cells import SHORT_NAMES, describe
from rift.checks.arrays import ArrayBuilder, side_by_side, split_rows
from rift.checks.klayout_drc import attribute, deck_reach, klayout_drc, klayout_drc_placements, placement_gap
from rift.checks.magic_drc import Violation
from rift.checks.pdk import CheckError
from rift.layout.gds import write_atomic
from rift.rules.table import LAYERS, TECH, row_height
from test_fault_suite import cut_poly_spacing, overlaps

H = row_height()
# KLayout's orientation code of an instance -> the placer's name for it
ORIENTATION = {0: "N", 6: "FN", 4: "FS", 2: "S"}


# ---------------------------------------------------------------- (b) the array in parts

def placed(builder, top):
    """[(row, x0, x1, cell, orientation)] of every instance of `top`: its
    cell box (width x row height) moved where the instance puts it."""
    widths = {cell.cell_index(): (cell.name, width) for cell, width in builder.cells.values()}
    found = []
    for inst in top.each_inst():
        name, width = widths[inst.cell_index]
        box = kdb.Box(0, 0, width, H).transformed(inst.cell_inst.trans)
        assert box.bottom % H == 0 and box.height() == H, (name, box)
        found.append((box.bottom // H, box.left, box.right, name, ORIENTATION[inst.cell_inst.trans.rot]))
    return found


def abutments(instances):
    """({(left, its orientation, right, its orientation)} of the cells that
    touch in a row, {(below, orientation, above, orientation, x offset)} of
    the placements of adjacent rows whose x ranges overlap)."""
    rows = {}
    for inst in instances:
        rows.setdefault(inst[0], []).append(inst)
    across, up = set(), set()
    for r, row in rows.items():
        row = sorted(row, key=lambda i: i[1])
        across |= {(a[3], a[4], b[3], b[4]) for a, b in zip(row, row[1:]) if a[2] == b[1]}
        above = sorted(rows.get(r + 1, []), key=lambda i: i[1])
        j = 0
        for a in row:
            while j < len(above) and above[j][2] <= a[1]:
                j += 1
            k = j
            while k < len(above) and above[k][1] < a[2]:
                up.add((a[3], a[4], above[k][3], above[k][4], above[k][1] - a[1]))
                k += 1
    return across, up


@pytest.fixture(scope="module")
def whole_and_builder():
    builder = ArrayBuilder(SHORT_NAMES)
    whole = builder.abutment(SHORT_NAMES)
    return builder, placed(builder, whole)


@pytest.mark.parametrize("parts", [2, 3])
def test_array_parts_hold_every_abutment_of_the_whole(whole_and_builder, parts):
    builder, whole = whole_and_builder
    across, up = abutments(whole)
    # the pairs are read as the whole array draws them: every ordered pair
    # side by side, (FN, FN) and (S, S) only as mirror images of the
    # swapped pair (ArrayBuilder.abutment_rows), and N rows under and over
    # FS rows
    short = {describe(n).full_name for n in SHORT_NAMES}
    assert {(a, b) for a, _, b, _ in across} >= {(a, b) for a in short for b in short}
    assert {(oa, ob) for _, oa, _, ob in across} == {("N", "N"), ("N", "FN"), ("FN", "N"),
                                                   ("FS", "FS"), ("FS", "S"), ("S", "FS")}
    n_row = {"N", "FN"}
    assert all((ob in n_row) != (oa in n_row) for _, ob, _, oa, _ in up)
    assert {ob in n_row for _, ob, _, _, _ in up} == {True, False}
    split = builder.abutment_parts(SHORT_NAMES, parts)
    assert len(split) == parts
    got_across, got_up, got_instances = set(), set(), []
    for top, first, last in split:
        mine = placed(builder, top)
        rows = {i[0] for i in mine}
        assert rows == set(range(first, last + 1)), (top.name, sorted(rows))
        # starts on an N row: orientations are those of the whole array
        assert first % 2 == 0 and {i[4] for i in mine if i[0] == first} <= {"N", "FN"}, top.name
        assert set(mine) <= set(whole), f"{top.name} places cells the whole array does not"
        a, u = abutments(mine)
        got_across |= a
        got_up |= u
        got_instances += mine
    assert set(got_instances) == set(whole)
    assert not across - got_across, sorted(across - got_across)[:5]
    assert not up - got_up, sorted(up - got_up)[:5]


def test_parts_overlap_by_one_row_and_start_on_n_rows():
    """split_rows on small and odd counts: every row in a part, each part
    from an even row to the first row of the next, fewer parts when the
    rows are too few."""
    assert split_rows(49, 2) == [(0, 24), (24, 48)]
    assert split_rows(49, 3) == [(0, 16), (16, 32), (32, 48)]
    assert split_rows(1, 2) == [(0, 0)]
    assert split_rows(2, 4) == [(0, 1)]
    assert split_rows(5, 4) == [(0, 2), (2, 4)]
    assert split_rows(9, 1) == [(0, 8)]
    for count in range(1, 30):
        for parts in range(1, 6):
            got = split_rows(count, parts)
            assert got[0][0] == 0 and got[-1][1] == count - 1 and len(got) <= parts
            assert all(a % 2 == 0 and a < b or count == 1 for a, b in got)
            assert all(b == c for (_, b), (c, _) in zip(got, got[1:]))
    with pytest.raises(ValueError):
        split_rows(9, 0)


# ---------------------------------------------------------------- (a) one KLayout run

CELLS = ("inv_1", "nand2_1", "dff_1")
SQUARE = 100     # nm: narrower than poly.1a and li.1, so a square of it fails both widths


def square_at(layout, cell, layer, x, y):
    box = kdb.Box(x - SQUARE // 2, y - SQUARE // 2, x + SQUARE // 2, y + SQUARE // 2)
    layout.cell(cell).shapes(layout.layer(*LAYERS[layer])).insert(box)
    return box.to_dtype(layout.dbu)


def test_marker_rule_widths_are_what_the_squares_break():
    assert SQUARE < TECH["poly.1a"] and SQUARE < TECH["li.1"]


@pytest.fixture(scope="module")
def one_run(tmp_path_factory):
    """Placements of CELLS with three damages: dff_1's closest poly pair cut
    one grid step below poly.2 (in the cell), a poly square in the middle
    of the tap cell (every placement holds it) and an li1 square drawn in
    inv_1's placement cell itself, over its left tap; then the deck on each
    placement alone and once over all of them side by side."""
    tmp = tmp_path_factory.mktemp("one_klayout_run")
    builder = ArrayBuilder(CELLS)
    tops = [builder.between_taps(s).name for s in CELLS]
    good, damaged = tmp / "placements.gds", tmp / "damaged.gds"
    write_atomic(builder.layout, str(good))
    dff, tap = describe("dff_1").full_name, describe("tap_1").full_name
    sliver = cut_poly_spacing(good, damaged, dff)
    layout = kdb.Layout()
    layout.read(str(damaged))
    tap_width = builder.cells["tap_1"][1]
    in_tap = square_at(layout, tap, "poly", tap_width // 2, H // 2)
    in_placement = square_at(layout, "between_taps__inv_1", "li1", tap_width // 2, H // 2)
    layout.write(str(damaged))
    side = side_by_side(layout, [layout.cell(t) for t in tops], placement_gap(deck_reach()))
    layout.write(str(tmp / "side.gds"))
    together = klayout_drc_placements(tmp / "side.gds", side.name, tmp / "side")
    alone = {t: klayout_drc(damaged, t, tmp / t) for t in tops}
    return dict(together=together, alone=alone, tops=tops, dff=dff, tap=tap, sliver=sliver,
                in_tap=in_tap, in_placement=in_placement)


def test_one_run_reports_each_cell_as_its_own_run(one_run):
    together, alone = one_run["together"], one_run["alone"]
    assert set(together) == set(one_run["tops"])
    for top in one_run["tops"]:
        assert alone[top], f"{top}: the damage made no marker in a run of its own"
        assert sorted(map(str, together[top])) == sorted(map(str, alone[top])), top


def test_poly_cut_in_one_cell_is_that_cells_alone(one_run):
    together, dff, sliver = one_run["together"], one_run["dff"], one_run["sliver"]
    s = one_run["sliver"]
    near = (s[0] - 0.3, s[1] - 0.3, s[2] + 0.3, s[3] + 0.3)
    cut = {top: [v for v in found if "poly.2" in v.rule] for top, found in together.items()}
    assert cut.pop("between_taps__dff_1"), f"poly.2 at {sliver} not reported for dff_1"
    assert all(v.cell == dff and v.box and overlaps(v.box, near) for v in
               together["between_taps__dff_1"] if "poly.2" in v.rule)
    assert cut == {t: [] for t in cut}, cut


def test_marker_in_the_tap_cell_is_every_cells(one_run):
    b = one_run["in_tap"]
    want = (b.left, b.bottom, b.right, b.top)
    for top, found in one_run["together"].items():
        hits = [v for v in found if v.cell == one_run["tap"] and "poly.1a" in v.rule]
        # (the deck marks the square's width in x and in y)
        assert hits and {v.box for v in hits} == {want}, (top, found)


def test_marker_in_a_placement_cell_is_that_placements(one_run):
    b = one_run["in_placement"]
    want = (b.left, b.bottom, b.right, b.top)
    for top, found in one_run["together"].items():
        hits = {(v.cell, v.box) for v in found if "li.1" in v.rule}
        assert hits == ({(top, want)} if top == "between_taps__inv_1" else set()), (top, found)


PLACED = {"between_taps__a": (kdb.Vector(0, 0), kdb.Box(0, 0, 5000, 8160)),
          "between_taps__b": (kdb.Vector(30000, -190), kdb.Box(30000, -190, 36000, 8000))}
OWNERS = {"between_taps__a": ["between_taps__a"], "between_taps__b": ["between_taps__b"],
          "cell_a": ["between_taps__a"], "tap": ["between_taps__a", "between_taps__b"]}


def test_a_marker_at_the_top_goes_to_the_placement_it_lies_in():
    """A made-up report of one run: markers at the top level of the run are
    moved into the coordinates of the placement whose box holds them, so
    they read as that placement's own run prints them; the others keep their
    cell and place."""
    at_top = Violation("signoff_placements", "li.1 : min. li width", (30.105, 1.0, 30.4, 1.2))
    in_tap = Violation("tap", "poly.1a", (0.18, 1.99, 0.28, 2.09))
    in_a = Violation("cell_a", "poly.2", (1.0, 1.0, 1.2, 2.0))
    a_own = Violation("between_taps__a", "li.1", (0.18, 1.99, 0.28, 2.09))
    got = attribute([at_top, in_tap, in_a, a_own], PLACED, OWNERS, 0.001, "signoff_placements", 6300)
    assert got == {"between_taps__a": [in_tap, in_a, a_own],
                   "between_taps__b": [Violation("between_taps__b", "li.1 : min. li width", (0.105, 1.19, 0.4, 1.39)),
                                       in_tap]}


@pytest.mark.parametrize("marker, words", [
    (Violation("signoff_placements", "li.1", (15.0, 1.0, 16.0, 2.0)), "li.1 marker at (15.0, 1.0, 16.0, 2.0) um lies "
                                                                      "in no placement"),
    (Violation("signoff_placements", "li.1", (4.0, 1.0, 31.0, 2.0)), "lies in no placement"),
    (Violation("signoff_placements", "x.1b", None), "x.1b marker without a place"),
    (Violation("cell_z", "poly.2", (0.0, 0.0, 1.0, 1.0)), "marker in cell 'cell_z', which is not placed"),
])
def test_a_marker_in_no_placement_fails_naming_where(marker, words):
    with pytest.raises(CheckError) as err:
        attribute([marker], PLACED, OWNERS, 0.001, "signoff_placements", 6300)
    assert words in str(err.value)


def test_placements_closer_than_the_gap_are_refused(tmp_path):
    """The one run refuses a top whose placements are nearer than three
    times the deck's reach, or that places a cell twice."""
    builder = ArrayBuilder(["inv_1"])
    tops = [builder.between_taps("inv_1"), builder.between_taps("tap_1")]
    gap = placement_gap(deck_reach())
    side_by_side(builder.layout, tops, gap - 5, "too_close")
    twice = side_by_side(builder.layout, tops[:1] * 2, gap, "twice")
    write_atomic(builder.layout, str(tmp_path / "p.gds"))
    with pytest.raises(CheckError, match=f"less than {gap} nm apart"):
        klayout_drc_placements(tmp_path / "p.gds", "too_close", tmp_path)
    with pytest.raises(CheckError, match="must place each cell once"):
        klayout_drc_placements(tmp_path / "p.gds", twice.name, tmp_path)



FAR_CHECK = "dnwell.width(6.3, projection)"
FAR_SIZING = "huge = m1.sized(-1.5).sized(1.5)"
NEAR = "m1.space(0.14, euclidian)"
IN_A_COMMENT = "# nwell.space(99.0, euclidian) is not a rule"


@pytest.mark.parametrize("lines, want", [
    ([NEAR, FAR_CHECK, FAR_SIZING, IN_A_COMMENT], 6300),
    ([IN_A_COMMENT, FAR_SIZING, FAR_CHECK, NEAR], 6300),
    ([NEAR, FAR_SIZING], 1500),
    ([FAR_SIZING, NEAR], 1500),
])
def test_deck_reach_is_the_farthest_distance_in_either_order(lines, want):
    """The gap between placements follows the deck's farthest rule, wherever
    it stands among the others and whether it checks or sizes; a distance in
    a comment is not a rule, and a deck without one fails."""
    assert deck_reach("\n".join(lines)) == want


def test_a_deck_without_a_rule_distance_fails():
    with pytest.raises(CheckError, match="no rule distance"):
        deck_reach(IN_A_COMMENT + "\nx = 1")


def test_the_kit_deck_reaches_dnwell_2():
    """sky130A_mr.drc's farthest rule is dnwell.2, dnwell spacing 6.3 um."""
    assert deck_reach() == 6300
