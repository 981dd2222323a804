"""KLayout DRC of one cell with the kit's sky130 deck (feol, beol and offgrid on).

The deck runs hierarchically: an error inside a subcell is reported once, in
that subcell's own coordinates, however often the subcell is placed.  Each
Violation therefore names the cell the lyrdb item belongs to.

klayout_drc_placements runs the deck once over many placements set side by
side farther apart than any rule of the deck reaches (deck_reach), and gives
each placement the markers a run of the deck on that placement alone names:
the deck's start-up, most of a small cell's run, is paid once.
"""
from __future__ import annotations

import argparse
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb

from rift.checks.magic_drc import Violation
from rift.checks.pdk import CheckError, pdk_name, require_file, require_kit, run, tech_file
from rift.rules.table import MANUFACTURING_GRID

NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
# A distance the deck measures (the number before a metric: space(0.27, euclidian),
# separation(x, 0.28, euclidian), enclosing(x, 0.06, projection)) or sizes a layer by.
RULE_DISTANCE = re.compile(r"(-?\d+(?:\.\d+)?)\s*,\s*(?:euclidian|projection|square)\b"
                           r"|\.sized\(\s*(-?\d+(?:\.\d+)?)\s*\)")
DECK = "libs.tech/klayout/drc/{pdk}_mr.drc"


def value_box(text: str) -> tuple[float, float, float, float] | None:
    """Bounding box of the first marker value ('box: (x1,y1;x2,y2)', 'polygon: (...)', 'edge-pair: ...')."""
    kind, _, coords = text.partition(":")
    if kind.strip() not in ("box", "polygon", "edge", "edge-pair", "path"):
        return None
    numbers = [float(n) for n in NUMBER.findall(coords)]
    xs, ys = numbers[0::2], numbers[1::2]
    if not xs or len(xs) != len(ys):
        return None
    return (min(xs), min(ys), max(xs), max(ys))


def parse_lyrdb(path: Path) -> list[Violation]:
    if not path.is_file():
        raise CheckError(f"{path}: KLayout report missing")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise CheckError(f"{path}: KLayout report not parseable ({exc})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise CheckError(f"{path}: not a KLayout report database (no <items>)")
    found = []
    for item in items.findall("item"):
        category = (item.findtext("category") or "").replace("'", "").strip()
        cell = (item.findtext("cell") or "").strip()
        values = [v.text or "" for v in item.iter("value")]
        box = next((b for b in map(value_box, values) if b is not None), None)
        found.append(Violation(cell, category or "uncategorised KLayout marker", box))
    return found


def klayout_drc(gds_path, cell: str, workdir, threads: int | None = None) -> list[Violation]:
    gds = require_file(gds_path, "GDS file").resolve()
    deck = tech_file(DECK)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    report = (workdir / f"{cell}.lyrdb").resolve()
    # A report left by an earlier run would otherwise be read as this run's.
    report.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={cell}",
           "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]
    if threads:
        cmd += ["-rd", f"thr={threads}"]
    proc = run(cmd, cwd=workdir, timeout=3600, log=workdir / f"{cell}.klayout_drc.log")
    if proc.returncode != 0:
        report.unlink(missing_ok=True)
        first_error = next((ln for ln in proc.stdout.splitlines() if ln.startswith("ERROR:")),
                           f"exit code {proc.returncode}")
        raise CheckError(f"{proc.log}: KLayout DRC failed: {first_error}")
    return parse_lyrdb(report)


def deck_reach(text: str | None = None) -> int:
    """The farthest, in nm, any rule of the deck measures or sizes a layer by
    (dnwell.2's 6.3 um in sky130A_mr.drc): shapes farther apart than this
    never meet in one check. Read from the deck's text (the kit's deck
    unless `text` is given); a deck in which no distance is found fails."""
    if text is None:
        text = tech_file(DECK).read_text()
    lines = [ln.split("#", 1)[0] for ln in text.splitlines()]
    found = [abs(float(a or b)) for ln in lines for a, b in RULE_DISTANCE.findall(ln)]
    if not found:
        raise CheckError("KLayout deck: no rule distance found (width/space/separation/enclosing or sized)")
    return round(max(found) * 1000)


def placement_gap(reach: int) -> int:
    """nm between the bounding boxes of placements checked in one run: a
    size by the reach on each side and a check of the reach between them
    still do not meet, rounded up to the manufacturing grid."""
    return -(-3 * reach // MANUFACTURING_GRID) * MANUFACTURING_GRID


def _placements(gds: Path, top: str):
    """{placement: (its translation, its bounding box in `top`)} of the
    instances of `top` (in dbu), {cell: [placements whose hierarchy holds
    it]} and the database unit in um."""
    layout = kdb.Layout()
    layout.read(str(gds))
    if not layout.has_cell(top):
        raise CheckError(f"{gds}: cell {top} not found")
    top_cell = layout.cell(top)
    if any(not top_cell.shapes(li).is_empty() for li in layout.layer_indexes()):
        raise CheckError(f"{gds}: {top} draws shapes of its own; it must only place the cells to check")
    placed, owners = {}, {}
    for inst in top_cell.each_inst():
        cell = layout.cell(inst.cell_index)
        trans = inst.cell_inst.trans
        if inst.is_regular_array() or inst.cplx_trans.is_mag() or trans.rot != 0 \
                or cell.name in placed:
            raise CheckError(f"{gds}: {top} must place each cell once, moved only ({cell.name} is not)")
        placed[cell.name] = (trans.disp, cell.bbox().transformed(trans))
        for index in [inst.cell_index, *cell.called_cells()]:
            owners.setdefault(layout.cell_name(index), []).append(cell.name)
    return placed, owners, layout.dbu


def _moved(box, disp, dbu):
    """A marker box in um from the top cell into the placement's own
    coordinates, in whole database units so it reads as the same numbers a
    run on the placement alone prints."""
    units = round(1 / dbu)
    x1, y1, x2, y2 = (round(v * units) for v in box)
    return ((x1 - disp.x) / units, (y1 - disp.y) / units, (x2 - disp.x) / units, (y2 - disp.y) / units)


def attribute(violations: list[Violation], placed, owners, dbu, top: str, reach: int) -> dict[str, list[Violation]]:
    """Each marker of one run over `top` to the placements a run of each
    placement alone would report it for, named as that run names it:
    - in a placement's own cell: that placement;
    - in a cell placed below (a shared cell as the tap: every placement
      holding it), in that cell's coordinates as before;
    - in `top`: the placement whose bounding box, grown by the deck's reach,
      holds the marker's box, moved into that placement's coordinates and
      named by its cell; a marker in no such box, or without a box, fails."""
    found = {name: [] for name in placed}
    units = round(1 / dbu)
    for v in violations:
        if v.cell == top:
            if v.box is None:
                raise CheckError(f"{top}: KLayout {v.rule} marker without a place, in no placement")
            box = kdb.Box(*(round(c * units) for c in v.box))
            holders = [n for n, (_, zone) in placed.items() if zone.enlarged(reach, reach).contains(box.p1)
                       and zone.enlarged(reach, reach).contains(box.p2)]
            if len(holders) != 1:
                raise CheckError(f"{top}: KLayout {v.rule} marker at {v.box} um lies in "
                                 f"{'no placement' if not holders else 'placements ' + ', '.join(holders)}")
            disp = placed[holders[0]][0]
            found[holders[0]].append(Violation(holders[0], v.rule, _moved(v.box, disp, dbu)))
        elif v.cell in owners:
            for name in owners[v.cell]:
                found[name].append(v)
        else:
            raise CheckError(f"{top}: KLayout {v.rule} marker in cell {v.cell!r}, which is not placed under {top}")
    return found


def klayout_drc_placements(gds_path, top: str, workdir, threads: int | None = None) -> dict[str, list[Violation]]:
    """One run of the deck over `top`, a cell that only places other cells,
    each once and only moved, set farther apart than the deck reaches
    (ArrayBuilder.side_by_side with placement_gap(deck_reach())): {placed
    cell: its Violations}, as klayout_drc(gds, placed cell) reports them."""
    gds = require_file(gds_path, "GDS file")
    placed, owners, dbu = _placements(gds, top)
    reach = deck_reach()
    gap = placement_gap(reach)
    names = list(placed)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            if placed[a][1].enlarged(gap, gap).overlaps(placed[b][1]):
                raise CheckError(f"{gds}: {a} and {b} are less than {gap} nm apart "
                                 f"(3 x {reach} nm, the deck's reach)")
    return attribute(klayout_drc(gds, top, workdir, threads), placed, owners, dbu, top, reach)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=f"KLayout {pdk_name()} DRC of one cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--workdir", default="build/klayout_drc")
    parser.add_argument("--threads", type=int)
    args = parser.parse_args(argv)
    try:
        require_kit()
        violations = klayout_drc(args.gds, args.cell, args.workdir, args.threads)
    except CheckError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    for v in violations:
        print(v)
    print(f"{args.cell}: {len(violations)} KLayout DRC violation(s)")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
