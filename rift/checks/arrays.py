"""Test placements for sign-off: each cell between tap cells, and an
abutment array in which every cell meets every other cell in every legal
orientation (N/FN in a row, FS/S in the flipped row above it).
"""
import itertools

import klayout.db as kdb

from rift.cells import describe
from rift.layout.gds import add_cell, new_layout
from rift.layout.geometry import build
from rift.rules.table import TEMPLATE, row_height, max_tap_pitch

H = row_height()
TAP = "tap_1"
# In-row orientations: a placer may mirror any cell in x; a row is N or FS.
ROW_ORIENTATIONS = {False: ("N", "FN"), True: ("FS", "S")}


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

    def place_rows(self, top, rows):
        """rows: list of [(name, orient), ...]; row r is flipped when r is odd."""
        for r, row in enumerate(rows):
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

    def abutment(self, names):
        """Segments 'tap X Y' for every ordered pair and every pair of in-row
        orientations, packed into rows no wider than the tap pitch allows;
        odd rows are flipped, so every cell also meets the row above it."""
        top = self.layout.create_cell("abutment_array")
        pitch = max_tap_pitch()
        rows = []
        for flipped in (False, True):
            orients = ROW_ORIENTATIONS[flipped]
            segments = [[(TAP, orients[0]), (a, oa), (b, ob)]
                        for a, b in itertools.product(names, repeat=2)
                        for oa, ob in itertools.product(orients, repeat=2)]
            row, width = [], 0
            for seg in segments:
                seg_w = sum(self.cells[n][1] for n, _ in seg)
                # the tap at the start of the next segment bounds the reach of this one
                if row and width + seg_w > pitch:
                    rows.append((flipped, row + [(TAP, orients[0])]))
                    row, width = [], 0
                row += seg
                width += seg_w
            rows.append((flipped, row + [(TAP, orients[0])]))
        # interleave so that flipped and unflipped rows alternate
        plain = [r for f, r in rows if not f]
        flip = [r for f, r in rows if f]
        ordered = []
        for i in range(max(len(plain), len(flip))):
            ordered.append(plain[i] if i < len(plain) else [(TAP, "N")])
            ordered.append(flip[i] if i < len(flip) else [(TAP, "FS")])
        return self.place_rows(top, ordered)
