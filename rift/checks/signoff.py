"""Per-cell sign-off: DRC between taps (Magic full and the kit KLayout deck),
strict LVS against the hand schematic, one port order in every view, a clean
label set, the Magic-vs-GDS XOR and the LEF pins against the layout; plus
DRC of the abutment array.

python3 -m rift.checks.signoff --build build --reports reports [--cells ...]
"""
import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, asdict
from pathlib import Path

from rift.cells import SHORT_NAMES, UnknownCell, describe
from rift.checks.arrays import ArrayBuilder
from rift.checks.klayout_drc import klayout_drc
from rift.checks.lvs import extract_lvs, netgen_lvs, subckt_ports
from rift.checks.magic_drc import magic_drc
from rift.checks.pdk import CheckError, require_file, require_kit
from rift.checks.ports import audit_labels, compare, view_orders
from rift.checks.lef_layout import check as lef_check
from rift.checks.xor import magic_to_gds, xor_cells
from rift.layout.gds import write_atomic
from rift.views.files import concerning, one_line_errors, staged_folder, write_atomic as write_text_atomic

ROOT = Path(__file__).resolve().parents[2]
DEVICE_LINE = ("X", "M", "D", "C", "Q")


@dataclass
class CellResult:
    cell: str
    magic_drc: list = field(default_factory=list)
    klayout_drc: list = field(default_factory=list)
    lvs: list = field(default_factory=list)       # failure reasons; empty = strict pass
    lvs_mode: str = ""
    ports: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    xor: list = field(default_factory=list)
    lef_pins: list = field(default_factory=list)

    def failures(self):
        return self.magic_drc + self.klayout_drc + self.lvs + self.ports + self.labels + self.xor + self.lef_pins


def has_devices(spice, cell):
    lines = Path(spice).read_text().splitlines()
    inside = False
    for line in lines:
        word = line.strip().split(" ", 1)[0].lower()
        if word == ".subckt" and line.split()[1] == cell:
            inside = True
        elif word == ".ends":
            inside = False
        elif inside and line[:1].upper() in DEVICE_LINE:
            return True
    return False


def check_lvs(mag_dir, cell, work):
    """Strict netgen LVS; a cell with no devices (fill) is compared by its
    port list and by having no devices in the extraction, since netgen
    declines to compare empty circuits."""
    name = cell.full_name
    schematic = ROOT / "schematics" / f"{name}.spice"
    short = bool(cell.taps)   # taps tie VPWR-VPB and VGND-VNB: keep both names
    # Extracted from the Magic view, whose port indices give the layout's pin
    # order; the XOR check proves it is the same layout as the GDS.
    extracted = extract_lvs(mag_dir, name, None, work, short_resistor=short)
    if not has_devices(schematic, name):
        problems = []
        if has_devices(extracted, name):
            problems.append(f"{name}: extraction finds devices the schematic does not have")
        if subckt_ports(extracted, name) != subckt_ports(schematic, name):
            problems.append(f"{name}: extracted ports {subckt_ports(extracted, name)} differ from "
                            f"the schematic's {subckt_ports(schematic, name)}")
        return extracted, problems, "no devices: ports and empty extraction compared"
    result = netgen_lvs(extracted, schematic, name, work, fold_shorts=short)
    return extracted, [f"{name}: {r}" for r in result.reasons] if not result.passed else [], \
        "netgen strict" + (" (short resistor)" if short else "")


def sign_off_cell(short, gds, build, mag_dir):
    cell = describe(short)
    name = cell.full_name
    work = Path(build) / "signoff" / name
    work.mkdir(parents=True, exist_ok=True)
    res = CellResult(name)
    top = f"between_taps__{short}"
    res.magic_drc = [f"{v.cell}: Magic {v.rule} at {v.box}" for v in magic_drc(gds, top, work)]
    res.klayout_drc = [f"{v.cell}: KLayout {v.rule} at {v.box}" for v in klayout_drc(gds, top, work)]
    extracted, res.lvs, res.lvs_mode = check_lvs(mag_dir, cell, work)
    views = view_orders(name, ROOT / "schematics" / f"{name}.spice", ROOT / "lef" / "rift12t.lef",
                        ROOT / "verilog" / f"{name}.v", Path(mag_dir) / f"{name}.mag", extracted)
    res.ports = compare(name, cell.pin_order(), views)
    res.labels = audit_labels(gds, name, cell.pin_order())
    outputs = magic_to_gds(mag_dir, [name], work)
    res.xor = [f"{c}: XOR {layer} differs at {box}" for c, layer, box in xor_cells(gds, outputs, [name])]
    res.lef_pins = [str(p) for p in lef_check(ROOT / "lef" / "rift12t.lef", gds, [name])]
    status = "PASS" if not res.failures() else f"FAIL ({len(res.failures())})"
    print(f"[signoff] {name}: {status}", flush=True)
    return res


def write_report(res, reports):
    cell = describe(res.cell)
    lines = [f"# {res.cell}", "",
             f"- size: {cell.sites} sites",
             f"- pin order (every view): {' '.join(cell.pin_order())}",
             f"- Magic DRC drc(full), between taps: {len(res.magic_drc)} errors",
             f"- KLayout sky130A_mr.drc feol/beol/offgrid, between taps: {len(res.klayout_drc)} errors",
             f"- LVS ({res.lvs_mode}): {'pass' if not res.lvs else 'FAIL'}",
             f"- port order across schematic, extracted, Magic, LEF, Verilog: "
             f"{'one order' if not res.ports else 'DIFFERS'}",
             f"- labels: {'pins only' if not res.labels else 'STRAY'}",
             f"- Magic view vs GDS XOR: {len(res.xor)} differences",
             f"- LEF pin shapes off their layout net: {len(res.lef_pins)}", ""]
    lines += [f"    {f}" for f in res.failures()]
    (Path(reports) / f"{res.cell}.md").write_text("\n".join(lines).rstrip() + "\n")


def inputs(build, names):
    """Every file sign-off reads, checked before it starts: a bad cell name or
    a missing view fails here, in one line, with nothing written."""
    for short in names:
        describe(short)
    mag_dir = build / "mag"
    for short in names:
        name = describe(short).full_name
        require_file(mag_dir / f"{name}.mag", "Magic view (make mag)")
        require_file(ROOT / "schematics" / f"{name}.spice", "schematic")
        require_file(ROOT / "verilog" / f"{name}.v", "Verilog view (make verilog)")
    require_file(ROOT / "lef" / "rift12t.lef", "LEF (make lef)")
    return mag_dir


@one_line_errors(CheckError, UnknownCell)
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--build", default="build")
    ap.add_argument("--reports", default=None, help="write per-cell reports here")
    ap.add_argument("--cells", nargs="*", default=SHORT_NAMES)
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = ap.parse_args(argv)
    require_kit()
    if args.jobs < 1:
        raise CheckError(f"--jobs {args.jobs}: need at least 1")
    build = Path(args.build).resolve()
    with concerning("--cells", UnknownCell):
        mag_dir = inputs(build, args.cells)
    gds = build / "signoff" / "placements.gds"
    # The abutment array has a file of its own: Magic's `drc catchup` checks
    # every cell read in, so a per-cell run on a file holding the array paid
    # for the whole array each time (measured: 69 s instead of 5 s per cell
    # with 32 cells, growing with the square of the cell count).
    array_gds = build / "signoff" / "abutment_array.gds"
    placements = ArrayBuilder(args.cells)
    for short in args.cells:
        placements.between_taps(short)
    write_atomic(placements.layout, str(gds))
    arrays = ArrayBuilder(args.cells)
    arrays.abutment(args.cells)
    write_atomic(arrays.layout, str(array_gds))
    with ThreadPoolExecutor(args.jobs) as pool:
        array_work = build / "signoff" / "abutment_array"
        array_work.mkdir(parents=True, exist_ok=True)
        # the array is the longest job: start it first
        array_magic = pool.submit(magic_drc, array_gds, "abutment_array", array_work)
        array_klayout = pool.submit(klayout_drc, array_gds, "abutment_array", array_work)
        jobs = [pool.submit(sign_off_cell, s, gds, build, mag_dir) for s in args.cells]
        results = [j.result() for j in jobs]
        array = [f"Magic {v.rule} at {v.box} in {v.cell}" for v in array_magic.result()] + \
                [f"KLayout {v.rule} at {v.box} in {v.cell}" for v in array_klayout.result()]
    print(f"[signoff] abutment_array ({len(args.cells)} cells, N/FN/FS/S): "
          f"{'PASS' if not array else f'FAIL ({len(array)})'}", flush=True)
    summary = {"cells": [asdict(r) for r in results], "abutment_array": array}
    write_text_atomic(json.dumps(summary, indent=1), build / "signoff" / "results.json")
    if args.reports:
        with staged_folder(args.reports) as staged:
            for r in results:
                write_report(r, staged)
    failed = [r.cell for r in results if r.failures()] + (["abutment_array"] if array else [])
    for r in results:
        for f in r.failures():
            print(f"  {f}")
    for a in array:
        print(f"  abutment_array: {a}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
