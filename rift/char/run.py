"""Characterize the cells and write one Liberty file per corner.

python3 -m rift.char.run --mag build/mag --out lib [--work build/char] [--jobs N]
                         [--corners tt_025C_1v80 ...] [--cells inv_1 ...]
                         [--reuse lib [--full]]

Each cell is extracted once with parasitics (rift.checks.pex) from the
Magic views, put in canonical order (rift.char.netlist), and simulated at
each corner; (cell, corner) jobs run side by side, the slowest first, and
each prints a line when done. The output is lib/<library>__<corner>.lib,
written only when every cell of the corner succeeded. Deterministic: the
same views, kit and tools give the same bytes.

Every cell group records the digests of its inputs (rift.char.inputs).
With --reuse DIR, a cell and corner whose inputs equal those recorded in
DIR's file, and whose text still matches its own digest, keeps that text;
every other is characterized (a line says which input moved). --full
characterizes every cell even with --reuse. Without --reuse every cell is
characterized.
"""
from __future__ import annotations

import argparse
import os
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from rift.cells import SHORT_NAMES, UnknownCell, describe
from rift.char.cell import CLOSE, assemble, characterize, frame, group_text, split, without_record
from rift.char.inputs import TEXT, changed, digest, inputs
from rift.char.kinds import classify
from rift.char.liberty import library_text
from rift.char.netlist import prepare
from rift.char.settings import CORNER_KEYS, corners
from rift.checks.models import model_lines
from rift.checks.pdk import CheckError, require_file, require_kit
from rift.rules.table import TEMPLATE
from rift.views.files import write_atomic

ROOT = Path(__file__).resolve().parents[2]
# characterize moved to rift.char.cell; its callers still find it here
__all__ = ["characterize", "characterize_all", "lib_path", "jobs_default", "run", "main"]


def lib_path(out: Path, corner_name: str) -> Path:
    return out / f"{TEMPLATE['library']}__{corner_name}.lib"


def jobs_default() -> int:
    # the cores this process may run on (taskset narrows them)
    return len(os.sched_getaffinity(0))


# Rough cost of a cell, so the slowest start first and the pool drains evenly.
def _cost(cell, kind) -> int:
    if kind.kind == "combinational":
        # every input under every side vector (rift.char.measure.combinational)
        n = sum(d == "input" for _, d in cell.pins)
        return n * 2 ** (n - 1)
    if kind.kind != "flop":
        return 1
    return 10 * (len(kind.bits) + 1) * (2 if kind.dual_edge else 1) * (2 if kind.reset else 1)


def committed_groups(reuse: Path | None, corner_names: list[str], log=print) -> dict:
    """{corner: {cell full name: group text}} of the files in `reuse`; a
    missing or unreadable file gives nothing to reuse at that corner."""
    found = {cn: {} for cn in corner_names}
    if reuse is None:
        return found
    for cn in corner_names:
        path = lib_path(reuse, cn)
        if not path.is_file():
            log(f"{path}: not there, nothing to reuse at {cn}", flush=True)
            continue
        try:
            found[cn] = split(path.read_text(), path)[1]
        except (CheckError, UnicodeDecodeError) as exc:
            log(f"{path}: cannot reuse ({exc}); characterizing every cell at {cn}", flush=True)
    return found


def reusable(group: str | None, current: dict) -> tuple[bool, str]:
    """(reuse?, why not) of a committed group against the current inputs."""
    if group is None:
        return False, "not in the file"
    record, plain = without_record(group)
    moved = changed(record, current)
    if moved:
        return False, ", ".join(moved) + (" changed" if record else "")
    if record[TEXT] != digest(plain):
        return False, "its text differs from its recorded digest (edited?)"
    return True, ""


def stale(path: Path, corner_name: str, current: dict) -> list[str]:
    """What keeps a Liberty file from being the one `make lib` would leave
    at `corner_name`, one line each: the frame, the set and order of cells,
    and each cell's recorded inputs and text digest against `current`
    ({cell full name: inputs}). Empty when it is current."""
    head, groups, tail = split(path.read_text(), path)
    problems = []
    want = frame(corner_name, corners()[corner_name])
    if head != want:
        at = next(i for i, (a, b) in enumerate(zip(head.splitlines() + [""], want.splitlines() + [""])) if a != b)
        problems.append(f"{path.name}:{at + 1}: the library header differs from the one rift.char.liberty writes")
    if tail != CLOSE:
        problems.append(f"{path.name}: text after the last cell group is {tail[:60]!r}, not the library's close")
    missing = sorted(set(current) - set(groups))
    extra = sorted(set(groups) - set(current))
    if missing or extra:
        problems.append(f"{path.name}: cells missing {missing}, not in the library {extra}")
    elif list(groups) != sorted(current):
        problems.append(f"{path.name}: cell groups out of their sorted order")
    for name in sorted(set(current) & set(groups)):
        ok, why = reusable(groups[name], current[name])
        if not ok:
            problems.append(f"{path.name}: {name}: {why}")
    return problems


def run(mag_dir: Path, out: Path, work: Path, jobs: int, corner_names: list[str], names: list[str],
        log=print, reuse: Path | None = None) -> dict:
    cells = [describe(n) for n in names]
    # the kit and every view are checked before any scratch folder is made
    require_kit()
    for cn in corner_names:
        if cn not in corners():
            raise CheckError(f"{cn}: unknown corner (known: {', '.join(corners())})")
        model_lines(next(k for k in CORNER_KEYS if cn.startswith(k + "_")))
    for cell in cells:
        require_file(mag_dir / f"{cell.full_name}.mag", "Magic view (make mag)")
    work = work.resolve()
    old = committed_groups(reuse, corner_names, log)
    kept, found = {cn: {} for cn in corner_names}, {cn: {} for cn in corner_names}

    def prepare_cell(cell):
        return prepare(mag_dir.resolve(), cell.full_name, work / "netlists" / cell.name)

    def plan(cell, netlist, mode):
        """The corners to characterize the cell at; the others keep their text."""
        todo = []
        for cn in corner_names:
            current = found[cn][cell.name] = inputs(cell, netlist, mode, cn)
            ok, why = reusable(old[cn].get(cell.full_name), current) if reuse else (False, "")
            if ok:
                kept[cn][cell.name] = old[cn][cell.full_name]
                log(f"      {cell.full_name} {cn}: inputs as recorded, text kept", flush=True)
            else:
                todo.append(cn)
                if reuse:
                    log(f"      {cell.full_name} {cn}: to characterize ({why})", flush=True)
        return todo

    results = characterize_all(cells, classify, prepare_cell, "extracted", work, jobs, corner_names, log,
                               plan=plan)
    # every corner's text is made before the first file is written
    ordered = sorted(cells, key=lambda c: c.full_name)
    texts = {}
    for cn in corner_names:
        groups = [kept[cn].get(c.name) or group_text(results[cn][c.name], found[cn][c.name]) for c in ordered]
        texts[cn] = assemble(cn, corners()[cn], groups)
        if not kept[cn]:
            # all of it fresh: the same bytes as the writer's own library, records aside
            plain = assemble(cn, corners()[cn], [without_record(g)[1] for g in groups])
            if plain != library_text(cn, corners()[cn], [results[cn][c.name] for c in ordered]):
                raise CheckError("rift/char/cell.py: groups spliced into the frame differ from "
                                 "rift.char.liberty.library_text; the writer's layout changed")
    written = {}
    for cn, text in texts.items():
        path = lib_path(out, cn)
        write_atomic(text, path)
        written[cn] = path
        fresh = len(cells) - len(kept[cn])
        log(f"wrote {path} ({fresh} cells characterized, {len(kept[cn])} kept)", flush=True)
    return written


def characterize_all(cells, kind_of, prepare_cell, verb: str, work: Path, jobs: int, corner_names: list[str],
                     log=print, measure=characterize, plan=None) -> dict:
    """{corner name: {cell name: CellData}}: each cell's netlist from
    prepare_cell(cell) -> (path, mode), once, then every (cell, corner) job
    (`measure`, with characterize's arguments) side by side, the slowest
    first, a line printed as each ends. `plan(cell, path, mode)`, when
    given, names the corners a cell is characterized at (default: all).
    Raises CheckError naming every cell and corner that failed."""
    all_corners = corners()
    unknown = [c for c in corner_names if c not in all_corners]
    if unknown:
        raise CheckError(f"{unknown[0]}: unknown corner (known: {', '.join(all_corners)})")
    lock = threading.Lock()
    # extractions count against the cells, simulations against the jobs planned
    done = {"cells": 0, "jobs": 0}
    total = {"cells": len(cells), "jobs": 0}
    start = time.monotonic()

    def progress(text, part="jobs"):
        with lock:
            done[part] += 1
            log(f"[{done[part]:3d}/{total[part]}] {text} ({time.monotonic() - start:.1f} s)", flush=True)

    def extract(cell):
        t0 = time.monotonic()
        path, mode = prepare_cell(cell)
        todo = list(corner_names) if plan is None else plan(cell, path, mode)
        progress(f"{cell.full_name}: {verb}, {mode} ({time.monotonic() - t0:.1f} s)", "cells")
        return path, mode, todo

    def one(cell, corner_name, netlist, mode):
        t0 = time.monotonic()
        key = next(k for k in CORNER_KEYS if corner_name.startswith(k + "_"))
        workdir = work / corner_name / cell.name
        # a fresh scratch folder, so no trace or log of an earlier run mixes in
        shutil.rmtree(workdir, ignore_errors=True)
        data = measure(cell, netlist, mode, key, all_corners[corner_name], workdir, kind_of(cell))
        progress(f"{cell.full_name} {corner_name}: done ({time.monotonic() - t0:.1f} s)")
        return data

    results = {c: {} for c in corner_names}
    with ThreadPoolExecutor(jobs) as pool:
        netlists = dict(zip([c.name for c in cells], pool.map(extract, cells)))
        total["jobs"] = sum(len(todo) for _, _, todo in netlists.values())
        order = sorted(cells, key=lambda c: -_cost(c, kind_of(c)))
        futures = {pool.submit(one, cell, cn, *netlists[cell.name][:2]): (cell, cn)
                   for cell in order for cn in corner_names if cn in netlists[cell.name][2]}
        failed = []
        for future in as_completed(futures):
            cell, cn = futures[future]
            try:
                results[cn][cell.name] = future.result()
            except CheckError as exc:
                failed.append(f"{cell.full_name} {cn}: {exc}")
                progress(f"{cell.full_name} {cn}: FAILED: {exc}")
    if failed:
        raise CheckError("; ".join(failed))
    return results


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Characterize the library into Liberty files.")
    parser.add_argument("--mag", default=str(ROOT / "build" / "mag"), help="folder of Magic views")
    parser.add_argument("--out", default=str(ROOT / "lib"), help="folder of the Liberty files")
    parser.add_argument("--work", default=str(ROOT / "build" / "char"), help="scratch folder")
    parser.add_argument("--jobs", type=int, default=jobs_default())
    parser.add_argument("--corners", nargs="+", default=list(corners()))
    parser.add_argument("--cells", nargs="+", default=SHORT_NAMES)
    parser.add_argument("--reuse", metavar="DIR",
                        help="keep each cell group of DIR's files whose recorded inputs are unchanged")
    parser.add_argument("--full", action="store_true", help="characterize every cell even with --reuse")
    args = parser.parse_args(argv)
    try:
        require_kit()
    except CheckError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    if args.jobs < 1:
        print(f"error: --jobs {args.jobs}: need at least 1", file=sys.stderr)
        return 2
    mag = Path(args.mag)
    if not mag.is_dir():
        print(f"error: {mag}: folder of Magic views missing (run make mag)", file=sys.stderr)
        return 2
    reuse = None if args.full or not args.reuse else Path(args.reuse)
    if reuse is not None and not reuse.is_dir():
        print(f"error: {reuse}: --reuse folder missing", file=sys.stderr)
        return 2
    try:
        names = [describe(n).name for n in args.cells]
        if args.cells != SHORT_NAMES and sorted(set(names)) != sorted(names):
            raise CheckError("--cells: a cell named twice")
        run(mag, Path(args.out), Path(args.work), args.jobs, args.corners, names, reuse=reuse)
    except (CheckError, UnknownCell) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
