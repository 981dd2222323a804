"""KLayout DRC of one cell with the kit's sky130 deck (feol, beol and offgrid on).

The deck runs hierarchically: an error inside a subcell is reported once, in
that subcell's own coordinates, however often the subcell is placed.  Each
Violation therefore names the cell the lyrdb item belongs to.
"""
from __future__ import annotations

import argparse
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from rift.checks.magic_drc import Violation
from rift.checks.pdk import CheckError, pdk_name, require_file, require_kit, run, tech_file

NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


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
    deck = tech_file("libs.tech/klayout/drc/{pdk}_mr.drc")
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
