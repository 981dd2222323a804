"""LEF against layout: every LEF pin shape lies on that pin's net in the GDS.

The LEF writer and the GDS both come from the cell description, so this
check reads neither the description nor the writer: it reads the LEF text
and the GDS, finds each pin's net in the GDS from the pin's label (the
li1/met1 polygons under the label, joined through mcon to the other layer
until nothing more joins), and requires every LEF PORT rectangle on li1 or
met1 to be covered by that net on the same layer. A router that trusts a
pin rectangle off the metal would connect to nothing.

    python3 -m rift.checks.lef_layout LEF GDS [CELL ...]
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from rift.checks.pdk import CheckError, require_file
from rift.rules.table import LAYERS

CONDUCTORS = ("li1", "met1")
CUT = "mcon"            # joins li1 and met1


@dataclass(frozen=True)
class PinProblem:
    cell: str
    pin: str
    layer: str
    rect: tuple          # um

    def __str__(self):
        x1, y1, x2, y2 = self.rect
        return (f"{self.cell} pin {self.pin}: LEF {self.layer} rect ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f}) "
                f"is not on the layout's {self.pin} net")


def read_lef_pins(path: Path) -> dict:
    """{cell: {pin: [(layer, (x1, y1, x2, y2) um)]}} for li1/met1 PORT rects."""
    text = require_file(path, "LEF").read_text()
    macros = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, re.M | re.S):
        pins = {}
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\s*$", m.group(2), re.M | re.S):
            rects, layer = [], None
            for line in p.group(2).splitlines():
                words = line.split()
                if words[:1] == ["LAYER"]:
                    layer = words[1]
                elif words[:1] == ["RECT"] and layer in CONDUCTORS:
                    try:
                        rects.append((layer, tuple(float(v) for v in words[1:5])))
                    except ValueError:
                        raise CheckError(f"{path}: MACRO {m.group(1)} PIN {p.group(1)}: bad RECT line: "
                                         f"{line.strip()}") from None
            pins[p.group(1)] = rects
        macros[m.group(1)] = pins
    if not macros:
        raise CheckError(f"{path}: no MACRO found; not a cell LEF")
    return macros


def net_regions(layout: kdb.Layout, cell: kdb.Cell, pin: str) -> dict:
    """{layer: Region} of the net the pin's labels sit on."""
    regions = {name: kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
               for name in CONDUCTORS + (CUT,)}
    net = {name: kdb.Region() for name in CONDUCTORS}
    for name in CONDUCTORS:
        for shape in cell.shapes(layout.layer(*LAYERS[f"{name}.label"])).each():
            if shape.is_text() and shape.text_string == pin:
                spot = kdb.Region(kdb.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
                net[name] += regions[name].interacting(spot)
    while True:
        cuts = regions[CUT].interacting(net["li1"]) + regions[CUT].interacting(net["met1"])
        grown = {name: (net[name] + regions[name].interacting(cuts)).merged() for name in CONDUCTORS}
        if all(grown[n].area() == net[n].area() for n in CONDUCTORS):
            return grown
        net = grown


def check_cell(layout: kdb.Layout, lef_pins: dict, cell_name: str) -> list[PinProblem]:
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"cell {cell_name} not in the GDS")
    if cell_name not in lef_pins:
        raise CheckError(f"cell {cell_name} not in the LEF")
    problems = []
    for pin, rects in lef_pins[cell_name].items():
        if not rects:
            continue        # VNB/VPB: well pins, no li1/met1 shape
        net = net_regions(layout, cell, pin)
        for layer, rect in rects:
            box = kdb.DBox(*rect).to_itype(layout.dbu)
            if not (kdb.Region(box) - net[layer]).is_empty():
                problems.append(PinProblem(cell_name, pin, layer, rect))
    return problems


def check(lef: Path, gds: Path, cells=None) -> list[PinProblem]:
    pins = read_lef_pins(Path(lef))
    layout = kdb.Layout()
    layout.read(str(require_file(gds, "GDS file")))
    problems = []
    for name in cells or sorted(pins):
        problems += check_cell(layout, pins, name)
    return problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("lef", type=Path)
    ap.add_argument("gds", type=Path)
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    try:
        problems = check(args.lef, args.gds, args.cells)
    except CheckError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    for p in problems:
        print(p)
    n = len(args.cells) or len(read_lef_pins(args.lef))
    print(f"lef_layout: {n} cells, {len(problems)} pin shapes off their net")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
