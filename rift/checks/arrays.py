"""Test placements for sign-off: each cell between tap cells, and an
abutment array in which every cell meets every other cell in every legal
orientation (N/FN in a row, FS/S in the flipped row above it).
"""
import itertools

import klayout.db as kdb

from rift.cells import describe
from rift.layout.gds import add_cell, new_layout
from rift.layout.geometry import build
from rift.rules.table import row_height

H = row_height()
TAP = "tap_1"
# In-row orientations: a placer may mirror any cell in x; a row is N or FS.
ROW_ORIENTATIONS = {False: ("N", "FN"), True: ("FS", "S")}
ARRAY_ROW_WIDTH = 100_000   # nm: rows of about this length keep the array near square


def _trans(orient, x, y_row, width):
    """Place a cell of `width` so its box lands on [x, x+width] x [y_row, y_row+H]."""
    return {"N": kdb.Trans(kdb.Trans.R0, x, y_row),
            "FN": kdb.Trans(kdb.Trans.M90, x + width, y_row),
            "FS": kdb.Trans(kdb.Trans.M0, x, y_row + H),
            "S": kdb.Trans(kdb.Trans.R180, x + width, y_row + H)}[orient]


class ArrayBuilder:
    def __init__(self, names):
        self.layout = new_layout()
        self.cells = {}
        for name in set(names) | {TAP}:
            geo = build(describe(name))
            self.cells[name] = (self.layout.cell(add_cell(self.layout, geo).cell_index()), geo.width)

    def place_rows(self, top, rows, first_row=0):
        """rows: list of [(name, orient), ...], the first at row `first_row`
        (row r at y = r * H; a row's orientations come with its entries)."""
        for r, row in enumerate(rows, first_row):
            x = 0
            for name, orient in row:
                cell, width = self.cells[name]
                top.insert(kdb.CellInstArray(cell.cell_index(), _trans(orient, x, r * H, width)))
                x += width
        return top

    def between_taps(self, name):
        """tap | cell | tap in an N row with its FS mirror stacked on top, so the
        rails, wells and implants are shared as in a block."""
        top = self.layout.create_cell(f"between_taps__{name}")
        rows = [[(TAP, o), (name, o), (TAP, o)] for o in ("N", "FS")]
        return self.place_rows(top, rows)

    def abutment_rows(self, names):
        """The rows of the abutment array: segments 'tap X Y' for every
        ordered pair (X, Y), once with both in their row's own orientation
        and once with Y mirrored: (FN, FN) and (N, FN) are mirror images of
        (N, N) and (FN, N) of the swapped pair, so every in-row orientation
        pair is drawn. Segments alternate between N and FS rows (an FS row
        is the N row mirrored in y), so every cell also meets cells of the
        rows above and below, as rows do in a block."""
        segments = [(a, b, mirrored) for a, b in itertools.product(names, repeat=2) for mirrored in (False, True)]
        rows, row, width = [], [], 0
        for i, (a, b, mirrored) in enumerate(segments):
            flipped = len(rows) % 2 == 1
            own, other = ROW_ORIENTATIONS[flipped]
            seg = [(TAP, own), (a, own), (b, other if mirrored else own)]
            row += seg
            width += sum(self.cells[n][1] for n, _ in seg)
            if width >= ARRAY_ROW_WIDTH or i == len(segments) - 1:
                rows.append(row + [(TAP, own)])
                row, width = [], 0
        return rows

    def abutment(self, names):
        """The whole abutment array in one top cell."""
        top = self.layout.create_cell("abutment_array")
        return self.place_rows(top, self.abutment_rows(names))

    def abutment_parts(self, names, parts):
        """The abutment array cut into `parts` top cells of whole rows (fewer
        when it has too few rows), each drawn where its rows lie in the whole
        array, so a marker's place reads the same as in the whole. Each part
        starts on an N row, so every row keeps its orientation, and holds the
        last row of the part below it: every cell pair that abuts in a row,
        and every pair of rows that abut, is drawn whole in at least one part.
        Returns [(cell, first row, last row)]."""
        rows = self.abutment_rows(names)
        found = []
        for first, last in split_rows(len(rows), parts):
            top = self.layout.create_cell(f"abutment_array_rows_{first}_{last}")
            self.place_rows(top, rows[first:last + 1], first_row=first)
            found.append((top, first, last))
        return found


def side_by_side(layout, tops, gap, name="signoff_placements"):
    """A new top cell of `layout` holding each cell of `tops` once, only
    moved, left to right with `gap` nm between their bounding boxes, so a
    check whose reach is below `gap` sees each of them alone. Returns it."""
    top = layout.create_cell(name)
    x = 0
    for cell in tops:
        box = cell.bbox()
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x - box.left, -box.bottom)))
        x += box.width() + gap
    return top


def split_rows(count, parts):
    """[(first, last)] row ranges of at most `parts` parts of `count` rows:
    every part starts on an even (N) row and ends on the row the next part
    starts on, the last ends on the last row; parts get about as many rows
    each, and a part of one row is only made when the array has one row."""
    if parts < 1:
        raise ValueError(f"{parts} parts: need at least 1")
    starts = []
    for i in range(parts):
        start = 2 * round(i * (count - 1) / parts / 2)
        if start < count - 1 and start not in starts:
            starts.append(start)
    starts = starts or [0]
    return list(zip(starts, starts[1:] + [count - 1]))
