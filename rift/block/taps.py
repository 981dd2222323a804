"""Tap cells for a placed rift12t block, by latch-up reach rather than by a fixed grid.

The flops that are wider than half the tap pitch carry taps inside
(rift.cells.flops); dffr4_1 and dffr8_1 are wider than the tap pitch itself,
so no fixed column of tap cells (OpenROAD's tapcell) leaves room for them. This
script reads a placed DEF, finds every stretch of diffusion (and every free
site, which a decap may fill later) that no tap (inside a cell or a tap
cell) reaches within half the tap pitch, and puts
rift12t__tap_1 cells in free sites to cover them, as few as a greedy cover
of each row needs. It writes the Tcl that creates them (sourced by
block/pnr.tcl) and fails, naming the row and x, where no free site lies in
reach.

    python3 -m rift.block.taps PLACED.def OUT.tcl
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from rift.cells import UnknownCell, describe
from rift.layout.geometry import build
from rift.rules.table import TEMPLATE, max_tap_pitch
from rift.views.files import write_atomic

TAP_CELL = f"{TEMPLATE['library']}__tap_1"
REACH = max_tap_pitch() // 2          # nm: diffusion to tap licon, as the cells are drawn to
MIRRORED = {"FN", "S"}                # orientations that flip x


class TapError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    x: int
    y: int
    orient: str
    sites: int
    step: int


@dataclass(frozen=True)
class Placed:
    name: str
    master: str
    x: int
    y: int
    orient: str


def reaches(tap: int, span) -> bool:
    """Whether a tap at x `tap` reaches the whole stretch `span` (a, b) of
    diffusion: both ends within REACH of it, an end exactly REACH away included."""
    a, b = span
    return b - REACH <= tap <= a + REACH


def _subtract(span, covers):
    """Parts of span (a, b) outside every (c, d) in covers."""
    parts = [span]
    for c, d in covers:
        parts = [p for a, b in parts for p in ((a, min(b, c)), (max(a, d), b)) if p[1] > p[0]]
    return parts


@lru_cache(maxsize=None)
def cell_reach(master: str):
    """(width, taps, needs) of a cell in its own x: the x of its tap columns
    and the diffusion spans that its own taps leave farther than REACH."""
    try:
        cell = describe(master)
    except UnknownCell as err:
        raise TapError(f"{master}: not a rift12t cell ({err})") from None
    geometry = build(cell)
    taps = sorted({(s.box[0] + s.box[2]) // 2 for s in geometry.on("tap")})
    covers = [(t - REACH, t + REACH) for t in taps]
    needs = [p for s in geometry.on("diff") for p in _subtract((s.box[0], s.box[2]), covers)]
    return geometry.width, tuple(taps), tuple(needs)


def read_def(path: Path):
    """Rows, placed components and DEF units of a DEF file."""
    try:
        text = path.read_text()
    except OSError as err:
        raise TapError(f"{path}: cannot read DEF ({err.strerror})") from None
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not units:
        raise TapError(f"{path}: no UNITS DISTANCE MICRONS line; not a DEF file")
    rows = [Row(m[1], int(m[3]), int(m[4]), m[5], int(m[6]), int(m[8]))
            for m in re.finditer(r"^ROW (\S+) (\S+) (-?\d+) (-?\d+) (\S+) DO (\d+) BY (\d+) STEP (\d+) \d+",
                                 text, re.M)]
    comps = [Placed(m[1], m[2], int(m[4]), int(m[5]), m[6])
             for m in re.finditer(r"^\s*- (\S+) (\S+)\s+(?:\+ SOURCE \S+ )?\+ (PLACED|FIXED|FIRM) "
                                  r"\( (-?\d+) (-?\d+) \) (\S+)", text, re.M)]
    if not rows:
        raise TapError(f"{path}: no ROW statements")
    return rows, comps, int(units[1])


def to_nm(value: int, units: int) -> int:
    return value * 1000 // units


def placed_spans(comp: Placed, units: int):
    """Absolute (taps, needs) of one placed component, in nm."""
    width, taps, needs = cell_reach(comp.master)
    x0 = to_nm(comp.x, units)
    if comp.orient in MIRRORED:
        return ([x0 + width - t for t in taps], [(x0 + width - b, x0 + width - a) for a, b in needs])
    return [x0 + t for t in taps], [(x0 + a, x0 + b) for a, b in needs]


def plan_row(row: Row, comps, units: int):
    """Tap sites (x in DEF units) for one row: a greedy cover of every
    diffusion span no existing tap reaches."""
    step = row.step
    occupied = set()
    taps, needs = [], []
    for c in comps:
        width = cell_reach(c.master)[0] * units // 1000
        first = (c.x - row.x) // step
        occupied.update(range(first, first + -(-width // step)))
        t, n = placed_spans(c, units)
        taps += t
        needs += n
    tap_w = cell_reach(TAP_CELL)[0]
    free = [i for i in range(row.sites) if i not in occupied]
    centre = {i: to_nm(row.x + i * step, units) + tap_w // 2 for i in free}
    # Free sites get filled after this step, with decap cells too: every
    # free site is diffusion to cover, so empty stretches get taps at the
    # pitch a full row would need.
    needs += [(to_nm(row.x + i * step, units), to_nm(row.x + (i + 1) * step, units)) for i in free]
    open_needs = [span for span in needs if not any(reaches(t, span) for t in taps)]
    chosen = []
    # Stabbing windows [b - REACH, a + REACH]: take them by right end and put
    # each tap as far right as its window allows, so it covers the most after it.
    for a, b in sorted(open_needs, key=lambda s: s[0]):
        if any(reaches(t, (a, b)) for t in taps):
            continue
        fits = [i for i in free if reaches(centre[i], (a, b)) and i not in chosen]
        if not fits:
            raise TapError(f"row {row.name}: no free site for a tap within {REACH / 1000:g} um of "
                           f"diffusion at x {a / 1000:.3f}..{b / 1000:.3f} um; lower the placement density")
        best = max(fits, key=lambda i: centre[i])
        chosen.append(best)
        taps.append(centre[best])
    return [row.x + i * step for i in sorted(chosen)]


def plan(def_path: Path):
    rows, comps, units = read_def(def_path)
    by_y = {}
    for c in comps:
        by_y.setdefault(c.y, []).append(c)
    return [(row, plan_row(row, by_y.get(row.y, []), units)) for row in rows]


def tcl(planned) -> str:
    lines = ["# Written by python3 -m rift.block.taps: tap cells placed by latch-up reach.",
             f"set tap_master [[ord::get_db] findMaster {TAP_CELL}]",
             "set block [ord::get_db_block]"]
    orient = {"N": "R0", "FS": "MX", "FN": "MY", "S": "R180"}
    for row, xs in planned:
        for x in xs:
            name = f"TAP_{row.name}_{x}"
            lines += [f"set inst [odb::dbInst_create $block $tap_master {name}]",
                      f"$inst setOrient {orient[row.orient]}",
                      f"$inst setLocation {x} {row.y}",
                      "$inst setPlacementStatus FIRM"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("placed_def", type=Path)
    ap.add_argument("out_tcl", type=Path)
    args = ap.parse_args(argv)
    try:
        planned = plan(args.placed_def)
    except TapError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    write_atomic(tcl(planned), args.out_tcl)
    count = sum(len(xs) for _, xs in planned)
    print(f"taps: {count} tap cells in {len(planned)} rows (reach {REACH / 1000:g} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
