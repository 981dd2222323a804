"""The committed generated views against a fresh generation of them.

`make` writes the LEF, the Verilog models, docs/template.md and the
datasheets into the tree, and they are committed: users receive those files,
not the generator. This command generates every one of them afresh into a
temporary folder, with the writers `make` runs, and compares each with the
file committed under a tree root:

    python3 -m rift.views.committed [--root DIR]

It prints one line per file that differs from its fresh generation (with
the first line that differs), is missing, or is there but not generated
(extra), each named relative to the root, and exits 1; it prints one line
and exits 0 when every file is equal, and exits 2 with one line on stderr
when no fresh generation can be made (no such folder, an input missing).

The writers are this package's. Every other file they read is the root's,
as `make` reads it in the tree (the writers run in the root): the Liberty
files, sign-off reports, schematics and docs/flops.md the datasheets quote.
The datasheets take the cells' sizes from the fresh LEF, which `make`
writes before them. So a copy of the tree is judged on its own committed
files, never regenerated first, and it uses this package's route cache
(rift.cells.tiered keeps it in the package's build folder; a copy without
one routes every slice again: 33 s measured, against 2 s for the LEF).
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from rift.checks.pdk import CheckError, require_kit
from rift.report.area import OUR_LEF
from rift.views.files import one_line_errors

PACKAGE_ROOT = Path(__file__).resolve().parents[2]
FRESH = "{fresh}"     # in a writer's arguments: the temporary tree the fresh views go to
SHOWN = 100           # characters of a differing line quoted


class ViewsError(Exception):
    pass


@dataclass(frozen=True)
class View:
    path: str           # relative to the tree root: a file, or a folder holding only generated files
    module: str         # the writer `make` runs for it, given the path to write as its first argument
    folder: bool = False
    arguments: tuple = ()


VIEWS = (
    View(OUR_LEF, "rift.views.lef"),
    View("verilog", "rift.views.verilog", folder=True),
    View(os.path.join("docs", "template.md"), "rift.views.template_doc"),
    # a datasheet's size is read from the fresh LEF, as `make` writes lef first
    View(os.path.join("docs", "cells"), "rift.report.datasheet", folder=True,
         arguments=("--lef", os.path.join(FRESH, OUR_LEF))),
)


def generate(root, fresh):
    """Write every view afresh under `fresh`, at its path relative to the
    root, by its writer run in `root`: the views that read no fresh view
    side by side, then the rest. A writer that fails raises ViewsError with
    its own one-line message."""
    root, fresh = Path(root), Path(fresh)
    if not root.is_dir():
        raise ViewsError(f"{root}: no such folder")
    # -P keeps the root (the working folder) off the import path: the
    # writers are this package's, whatever code the root holds
    paths = [str(PACKAGE_ROOT)] + [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep) if p]
    env = {**os.environ, "PYTHONPATH": os.pathsep.join(paths)}
    reads_fresh = [v for v in VIEWS if any(FRESH in a for a in v.arguments)]
    for stage in ([v for v in VIEWS if v not in reads_fresh], reads_fresh):
        running = [(view, subprocess.Popen(
            [sys.executable, "-P", "-m", view.module, str(fresh / view.path),
             *(a.replace(FRESH, str(fresh)) for a in view.arguments)],
            cwd=root, env=env, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True))
            for view in stage]
        said = {view: proc.communicate()[1] for view, proc in running}
        for view, proc in running:
            if proc.returncode != 0:
                lines = [line for line in said[view].splitlines() if line.strip()]
                reason = lines[-1].removeprefix("error: ") if lines else f"exit status {proc.returncode}"
                raise ViewsError(f"{root}: {view.path}: the fresh generation failed ({view.module}): {reason}")


def files_of(base, view):
    """{path relative to the root: file} of one view under `base`."""
    where = Path(base) / view.path
    if not view.folder:
        return {view.path: where} if where.is_file() else {}
    if not where.is_dir():
        return {}
    return {os.path.join(view.path, f.name): f for f in sorted(where.iterdir()) if f.is_file()}


# The lines that open a section of each kind of file, outermost first, so a
# difference is placed where a reader looks for it (the macro and pin of a LEF
# shape, the module of a Verilog line, the heading of a document's row).
SECTIONS = {".lef": (r"MACRO \S+", r"  (?:PIN \S+|OBS)$"), ".v": (r"module \S+",), ".md": (r"#{1,3} .*",)}


def section(lines, index, suffix):
    """The section lines enclosing lines[index], outermost first: each
    nearest above it, and below the one enclosing it."""
    found, floor = [], -1
    for pattern in SECTIONS.get(suffix, ()):
        at = next(((i, m) for i in range(index, floor, -1)
                   if (m := re.match(pattern, lines[i].decode("utf-8", "replace")))), None)
        if at is not None:
            found.append(at[1].group(0).strip())
            floor = at[0]
    return f" ({', '.join(found)})" if found else ""


def shown(line, other):
    """A line quoted; its line end only when that is where it differs."""
    if line.rstrip(b"\r\n") != other.rstrip(b"\r\n"):
        line = line.rstrip(b"\r\n")
    text = repr(line.decode("utf-8", "replace"))
    return text if len(text) <= SHOWN else text[:SHOWN - 3] + "..."


def first_difference(committed, fresh, suffix=""):
    """Where two texts part, in words, or None when they are equal."""
    if committed == fresh:
        return None
    ours, theirs = committed.splitlines(keepends=True), fresh.splitlines(keepends=True)
    for index, (a, b) in enumerate(zip(ours, theirs)):
        if a != b:
            return (f"line {index + 1}{section(theirs, index, suffix)}: "
                    f"committed {shown(a, b)}, fresh {shown(b, a)}")
    index = min(len(ours), len(theirs))
    if len(ours) < len(theirs):
        return f"line {index + 1}: the committed file ends, fresh {shown(theirs[index], b'')}"
    return f"line {index + 1}: committed {shown(ours[index], b'')}, the fresh file ends"


def compare(root, fresh):
    """One line per file of the views that is not as freshly generated."""
    lines = []
    for view in VIEWS:
        committed, made = files_of(root, view), files_of(fresh, view)
        for path in sorted(set(committed) | set(made)):
            if path not in committed:
                lines.append(f"{path}: missing (a fresh generation writes it)")
            elif path not in made:
                lines.append(f"{path}: extra (a fresh generation of {view.path} does not write it)")
            else:
                where = first_difference(committed[path].read_bytes(), made[path].read_bytes(),
                                         Path(path).suffix)
                if where:
                    lines.append(f"{path}: differs from a fresh generation at {where}")
    return lines


def check(root):
    """(lines naming every file not as freshly generated, number of files compared)."""
    with tempfile.TemporaryDirectory(prefix="rift-views-") as fresh:
        generate(root, fresh)
        count = sum(len(files_of(fresh, v)) for v in VIEWS)
        return compare(root, fresh), count


@one_line_errors(ViewsError, CheckError)
def main(argv=None):
    ap = argparse.ArgumentParser(description="Compare the committed generated views with a fresh generation")
    ap.add_argument("--root", default=str(PACKAGE_ROOT),
                    help=f"tree whose committed views are compared (default: this package's, {PACKAGE_ROOT})")
    args = ap.parse_args(argv)
    require_kit()      # the datasheets quote the kit's cells: a wrong kit is named first
    lines, count = check(Path(args.root))
    for line in lines:
        print(line)
    if lines:
        sys.exit(1)
    print(f"{count} committed views equal a fresh generation ({', '.join(v.path for v in VIEWS)})")


if __name__ == "__main__":
    main()
