"""The netlist a cell is characterized on: Magic's extraction with parasitics,
put in one canonical order.

Magic writes the parasitic capacitors of one layout in a different order,
and under different element names, from run to run (the toolchain note);
ngspice sums matrix entries in netlist order, so the last digits of a result
would follow. Every element line is therefore keyed by its nodes (sorted for
the two-terminal R and C, whose terminals are interchangeable) and value,
sorted, and renamed by its place in that order.
"""
from __future__ import annotations

from pathlib import Path

from rift.checks.lvs import spice_lines
from rift.checks.pdk import CheckError
from rift.checks.pex import extract_parasitic, read_parasitics
from rift.checks.sim_support import rescale_diodes

SYMMETRIC = "RC"


def canonical_lines(lines: list[str], source) -> list[str]:
    out, body, inside = [], [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise CheckError(f"{source}: .subckt inside .subckt")
            inside = True
            out.append(" ".join(words))
        elif head == ".ends":
            if not inside:
                raise CheckError(f"{source}: .ends without .subckt")
            out += _renamed(body, source)
            out.append(".ends")
            body, inside = [], False
        elif inside:
            body.append(words)
        else:
            out.append(" ".join(words))
    if inside:
        raise CheckError(f"{source}: .subckt without .ends")
    return out


def _renamed(body: list[list[str]], source) -> list[str]:
    keyed = []
    for words in body:
        kind = words[0][0].upper()
        if kind in SYMMETRIC:
            if len(words) < 4:
                raise CheckError(f"{source}: element {' '.join(words)!r} has no value")
            rest = sorted(words[1:3]) + words[3:]
        else:
            rest = words[1:]
        keyed.append((kind, rest))
    keyed.sort()
    count: dict[str, int] = {}
    lines = []
    for kind, rest in keyed:
        n = count.get(kind, 0)
        count[kind] = n + 1
        lines.append(f"{kind}{n} " + " ".join(rest))
    return lines


def prepare(mag_dir, cell: str, workdir) -> tuple[Path, str]:
    """(path of the canonical simulation netlist, extraction mode) of `cell`.

    Diode area and perimeter are rescaled to model units as the support-cell
    checks do (rift.checks.sim_support)."""
    workdir = Path(workdir)
    raw = extract_parasitic(mag_dir, cell, workdir / "pex")
    mode = read_parasitics(raw, cell).mode
    lines = canonical_lines([rescale_diodes(ln) for ln in spice_lines(raw)], raw)
    out = workdir / f"{cell}.char.spice"
    out.write_text("* canonical order of the parasitic extraction, for characterization\n"
                   + "\n".join(lines) + "\n")
    return out, mode
