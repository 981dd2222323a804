"""Magic full DRC of one cell of a GDS file, subcells included.

The error tiles of the top cell (`drc find N`, N up to `drc list count total`)
hold the errors of every instance, propagated up in top coordinates and judged
in context.  For each tile, `drc listall why` with the box on that tile gives
the rule texts and exact boxes.  `drc listall why` over the whole cell is not
enough on its own: in Magic 8.3.629 it dropped one of two far-apart instances
of a bad cell.  Its whole-cell answer is still merged in, so nothing it finds
is lost, and a positive count with nothing listed is itself reported.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from rift.checks.pdk import CheckError, MAGICRC, pdk_name, require_file, require_kit, run, tech_file

MARK = "RIFT_MAGIC"


@dataclass(frozen=True)
class Violation:
    cell: str
    rule: str
    box: tuple[float, float, float, float] | None  # microns x1, y1, x2, y2

    def __str__(self) -> str:
        where = "" if self.box is None else " at (%.3f, %.3f; %.3f, %.3f)" % self.box
        return f"{self.cell}: {self.rule}{where}"


def tcl_path(path: Path) -> str:
    text = str(path.resolve())
    if any(ch in text for ch in "{}\\"):
        raise CheckError(f"{path}: path contains characters Magic's Tcl cannot take in braces")
    return "{" + text + "}"


def drc_script(gds: Path, cell: str) -> str:
    # Every result line starts with MARK so log noise never parses as data.
    # `cif scale out` gives microns per internal unit (5 nm with the kit's
    # magicrc) and is printed rather than assumed.
    return f"""\
gds read {tcl_path(gds)}
if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} {{
    puts "{MARK} NOCELL"
    quit -noprompt
}}
load {{{cell}}}
select top cell
drc style drc(full)
drc check
drc catchup
puts "{MARK} SCALE [cif scale out]"
set total [drc list count total]
if {{$total eq ""}} {{ set total 0 }}
puts "{MARK} TOTAL $total"
for {{set i 1}} {{$i <= $total}} {{incr i}} {{
    drc find $i
    set b [box values]
    set exact [drc listall why]
    foreach {{w boxes}} $exact {{
        foreach eb $boxes {{ puts "{MARK} WHY $eb|$w" }}
    }}
    if {{[llength $exact] == 0}} {{
        set whys [drc list why]
        if {{[llength $whys] == 0}} {{ puts "{MARK} TILE $b|" }}
        foreach w $whys {{ puts "{MARK} TILE $b|$w" }}
    }}
}}
select top cell
foreach {{w boxes}} [drc listall why] {{
    foreach b $boxes {{ puts "{MARK} WHY $b|$w" }}
}}
puts "{MARK} DONE"
quit -noprompt
"""


def merged_boxes(boxes: list[str]) -> list[tuple[int, int, int, int]]:
    """Join the per-tile fragments Magic reports for one rule into whole areas."""
    region = kdb.Region()
    region.merged_semantics = True
    for text in boxes:
        region.insert(kdb.Box(*(int(v) for v in text.split())))
    found = [p.bbox() for p in region.merged().each()]
    return sorted((b.left, b.bottom, b.right, b.top) for b in found)


def parse_output(text: str, cell: str, log: Path) -> list[Violation]:
    lines = [ln[len(MARK) + 1:] for ln in text.splitlines() if ln.startswith(MARK + " ")]
    if "NOCELL" in lines:
        raise CheckError(f"{log}: cell {cell} not found in the GDS")
    if "DONE" not in lines:
        raise CheckError(f"{log}: Magic stopped before the end of the DRC script")
    scale = next(float(ln.split()[1]) for ln in lines if ln.startswith("SCALE "))
    total = next(int(ln.split()[1]) for ln in lines if ln.startswith("TOTAL "))
    exact: dict[str, list[str]] = {}
    coarse: dict[str, list[str]] = {}
    for ln in lines:
        kind, _, rest = ln.partition(" ")
        if kind in ("WHY", "TILE"):
            box_text, _, rule = rest.partition("|")
            rule = rule.strip() or "Magic error tile with no rule text"
            (exact if kind == "WHY" else coarse).setdefault(rule, []).append(box_text)
    for rule, boxes in coarse.items():
        exact.setdefault(rule, boxes)
    found = [Violation(cell, rule, tuple(round(v * scale, 4) for v in box))
             for rule, boxes in exact.items() for box in merged_boxes(boxes)]
    if total > 0 and not found:
        found.append(Violation(cell, f"Magic counted {total} DRC errors but listed no boxes", None))
    return found


def magic_drc(gds_path, cell: str, workdir) -> list[Violation]:
    gds = require_file(gds_path, "GDS file")
    rcfile = tech_file(MAGICRC)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{cell}.magic_drc.tcl"
    script.write_text(drc_script(gds, cell))
    proc = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.resolve())],
               cwd=workdir, timeout=1800, log=workdir / f"{cell}.magic_drc.log")
    return parse_output(proc.stdout, cell, proc.log)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=f"Magic drc(full) of one cell ({pdk_name()}).")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--workdir", default="build/magic_drc")
    args = parser.parse_args(argv)
    try:
        require_kit()
        violations = magic_drc(args.gds, args.cell, args.workdir)
    except CheckError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    for v in violations:
        print(v)
    print(f"{args.cell}: {len(violations)} Magic DRC violation(s)")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
