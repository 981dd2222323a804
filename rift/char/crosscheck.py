"""Our flops' clock-to-Q on the kit's combined (continuous) model set: a
cross-check of the model set the Liberty files are characterized on.

python3 -m rift.char.crosscheck [--mag build/mag] [--out lib/crosscheck] [--work build/char-combined]
                                [--jobs N]

The Liberty files (lib/) are characterized on the kit's standard models
(rift.checks.models), which the kit's own Liberty follows; the combined
models differ most at ss. This runs the clock-to-Q benches of rift.char
(flop_tables: the same stimulus, points and definitions) on each flop's
extraction with the combined set at tt and ss, and writes the arcs alone to
lib/crosscheck/rift12t_combined__<corner>.lib (no energy, constraints or
leakage: those are not what is cross-checked), which reports/compare.md
reads beside the Liberty's.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from rift.cells import SHORT_NAMES, UnknownCell, describe
from rift.char.kinds import classify
from rift.char.liberty import library_text
from rift.char.measure import Context, flop_tables
from rift.char.netlist import prepare
from rift.char.run import ROOT, characterize_all, jobs_default
from rift.char.settings import corners
from rift.checks.models import COMBINED
from rift.checks.pdk import CheckError, require_kit
from rift.rules.table import TEMPLATE
from rift.views.files import write_atomic

LIBRARY = f"{TEMPLATE['library']}_combined"
OUT = ROOT / "lib" / "crosscheck"
CORNER_KEYS = ("tt", "ss")


def lib_path(out, corner_name: str) -> Path:
    return Path(out) / f"{LIBRARY}__{corner_name}.lib"


def corner_names() -> list[str]:
    return [c for c in corners() if c.split("_")[0] in CORNER_KEYS]


def clock_to_q(cell, netlist, mode, corner_key, corner, workdir, kind):
    ctx = Context(cell, kind, netlist, mode, corner_key, corner, workdir, COMBINED)
    data = ctx.data()
    flop_tables(ctx, data)
    data.powers, data.caps = [], {}
    return data


def flop_names() -> list[str]:
    return [n for n in SHORT_NAMES if classify(describe(n)).kind == "flop"]


ORIGIN = ("rift.char.crosscheck (python -m rift.char.crosscheck) with ngspice on each",
          "flop's Magic extraction. Clock-to-Q arcs only: a cross-check, not for design.")


def run(mag_dir: Path, out: Path, work: Path, jobs: int, log=print) -> dict:
    cells = [describe(n) for n in flop_names()]
    work = work.resolve()
    names = corner_names()
    results = characterize_all(
        cells, classify, lambda c: prepare(mag_dir.resolve(), c.full_name, work / "netlists" / c.name),
        "extracted", work, jobs, names, log, measure=clock_to_q)
    written = {}
    for cn in names:
        ordered = sorted(cells, key=lambda c: c.full_name)
        text = library_text(cn, corners()[cn], [results[cn][c.name] for c in ordered], LIBRARY, ORIGIN,
                            COMBINED)
        write_atomic(text, lib_path(out, cn))
        written[cn] = lib_path(out, cn)
        log(f"wrote {written[cn]}", flush=True)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Our flops' clock-to-Q on the combined model set.")
    parser.add_argument("--mag", default=str(ROOT / "build" / "mag"), help="folder of Magic views")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--work", default=str(ROOT / "build" / "char-combined"), help="scratch folder")
    parser.add_argument("--jobs", type=int, default=jobs_default())
    args = parser.parse_args(argv)
    try:
        require_kit()
    except CheckError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    if args.jobs < 1:
        print(f"error: --jobs {args.jobs}: need at least 1", file=sys.stderr)
        return 2
    if not Path(args.mag).is_dir():
        print(f"error: {args.mag}: folder of Magic views missing (run make mag)", file=sys.stderr)
        return 2
    try:
        run(Path(args.mag), Path(args.out), Path(args.work), args.jobs)
    except (CheckError, UnknownCell) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
