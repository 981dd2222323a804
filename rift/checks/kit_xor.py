"""No rift12t cell may be a copy of a sky130_fd_sc_hd cell.

Every rift12t cell, in each of the four orientations a placer may give it
(R0, MX, MY, R180), is XORed on diff, poly and met1 against every kit cell.
Both cells are first moved so the lower-left corner of their cell box sits on
the origin; the cell box is the areaid.standardc shape for both libraries
(every kit cell carries one, so one rule serves both sides, and it is the box
a placer abuts). A pair is equal when all three XORs are empty.

Prefilter (sound): if two aligned regions are the same point set, their
bounding boxes and their areas are the same. So each cell gets a key of
(aligned bbox, area) for the three merged layers, and only pairs whose keys
match are XORed. Polygon counts are left out of the key on purpose: they
depend on how touching corners are merged, not only on the point set.
The key does not compare cell boxes, so two cells with different boxes but
the same shapes relative to their lower-left corner are still XORed.
"""
from __future__ import annotations

import argparse
import fnmatch
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from rift.checks.pdk import CheckError, require_file, require_kit, tech_file
from rift.rules.table import LAYERS

COMPARED = ["diff", "poly", "met1"]
BOUNDARY = "areaid.standardc"
KIT_REL = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

# Placement orientations: each is its own inverse, so mirroring our cell
# covers a kit cell placed mirrored just as well.
ORIENTATIONS = {
    "R0": kdb.Trans.R0,
    "MX": kdb.Trans.M0,     # mirror about the x axis (y -> -y)
    "MY": kdb.Trans.M90,    # mirror about the y axis (x -> -x)
    "R180": kdb.Trans.R180,
}


@dataclass
class Result:
    our_cells: int = 0
    kit_cells: int = 0
    compared: int = 0          # (our cell, orientation, kit cell) triples
    xored: int = 0             # triples that passed the prefilter
    equal: list = field(default_factory=list)   # [(our cell, kit cell, orientation)]


def _read(path):
    path = require_file(path, "GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise CheckError(f"{path}: not a readable GDS ({str(exc).splitlines()[0]})") from None
    return layout


def _cells(layout, path, pattern, top_only):
    pool = layout.top_cells() if top_only else layout.each_cell()
    cells = sorted((c for c in pool if fnmatch.fnmatchcase(c.name, pattern)), key=lambda c: c.name)
    if not cells:
        raise CheckError(f"{path}: no {'top ' if top_only else ''}cell matches {pattern}")
    return cells


def _regions(layout, cell, path):
    """Merged diff/poly/met1 of the flattened cell, and its cell box."""
    box = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[BOUNDARY]))).bbox()
    if box.empty():
        raise CheckError(f"{path}: cell {cell.name} has no {BOUNDARY} box to align on")
    regions = [kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
               for name in COMPARED]
    return regions, box


def _aligned(regions, box, trans):
    moved_box = box.transformed(trans)
    shift = kdb.Trans(-moved_box.left, -moved_box.bottom)
    full = shift * trans
    return [r.transformed(full) for r in regions]


def _key(regions):
    parts = []
    for r in regions:
        b = r.bbox()
        parts.append((None if b.empty() else (b.left, b.bottom, b.right, b.top), r.area()))
    return tuple(parts)


def compare(our_gds, kit_gds, our_filter="rift12t__*", kit_filter="sky130_fd_sc_hd__*",
            orientations=tuple(ORIENTATIONS), prefilter=True):
    """Compare every matching top cell of our_gds with every matching kit cell."""
    ours, kit = _read(our_gds), _read(kit_gds)
    if abs(ours.dbu - kit.dbu) > 1e-12:
        raise CheckError(f"{our_gds}: database unit {ours.dbu} differs from {kit_gds} ({kit.dbu})")
    for name in orientations:
        if name not in ORIENTATIONS:
            raise CheckError(f"{name}: unknown orientation (use {', '.join(ORIENTATIONS)})")
    our_cells = _cells(ours, our_gds, our_filter, top_only=True)
    kit_cells = _cells(kit, kit_gds, kit_filter, top_only=False)

    kit_aligned, by_key = {}, {}
    for cell in kit_cells:
        regions, box = _regions(kit, cell, kit_gds)
        kit_aligned[cell.name] = _aligned(regions, box, kdb.Trans.R0)
        by_key.setdefault(_key(kit_aligned[cell.name]), []).append(cell.name)

    result = Result(our_cells=len(our_cells), kit_cells=len(kit_cells))
    for cell in our_cells:
        regions, box = _regions(ours, cell, our_gds)
        for orient in orientations:
            mine = _aligned(regions, box, kdb.Trans(ORIENTATIONS[orient], 0, 0))
            result.compared += len(kit_cells)
            candidates = by_key.get(_key(mine), []) if prefilter else list(kit_aligned)
            for kit_name in candidates:
                result.xored += 1
                if all((a ^ b).is_empty() for a, b in zip(mine, kit_aligned[kit_name])):
                    result.equal.append((cell.name, kit_name, orient))
    return result


def equal_pairs(our_gds, kit_gds, our_filter="rift12t__*", kit_filter="sky130_fd_sc_hd__*",
                **kwargs):
    """[(our cell, kit cell, orientation)] for every pair whose diff, poly and met1 match."""
    return compare(our_gds, kit_gds, our_filter, kit_filter, **kwargs).equal


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("our_gds")
    parser.add_argument("--kit", help=f"kit GDS (default $PDK_ROOT/$PDK/{KIT_REL})")
    parser.add_argument("--our-filter", default="rift12t__*")
    parser.add_argument("--kit-filter", default="sky130_fd_sc_hd__*")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if not args.kit:
            require_kit()
        kit = args.kit or tech_file(KIT_REL)
        res = compare(args.our_gds, kit, args.our_filter, args.kit_filter)
    except CheckError as exc:
        print(f"kit_xor: {exc}", file=sys.stderr)
        return 2
    for our, theirs, orient in res.equal:
        print(f"EQUAL: {our} ({orient}) == {theirs}")
    print(f"kit_xor: {res.our_cells} our cells x {res.kit_cells} kit cells x "
          f"{len(ORIENTATIONS)} orientations: {res.compared} pairs compared, "
          f"{res.xored} XORed, {len(res.equal)} equal ({time.monotonic() - start:.1f} s)")
    return 1 if res.equal else 0


if __name__ == "__main__":
    sys.exit(main())
