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
from rift.checks.arrays import ArrayBuilder, side_by_side
from rift.checks.klayout_drc import deck_reach, klayout_drc, klayout_drc_placements, placement_gap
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


def placement_file(build, short):
    """The GDS holding only `short`'s placement between taps (and the cells
    it places), for its Magic DRC."""
    return Path(build) / "signoff" / describe(short).full_name / f"between_taps__{short}.gds"


def sign_off_cell(short, gds, build, mag_dir, klayout):
    """Every check of one cell; `klayout` is the future of the one KLayout
    run over every placement ({placement: Violations}), submitted to the
    pool before this job, so it is done or running when this job asks."""
    cell = describe(short)
    name = cell.full_name
    work = Path(build) / "signoff" / name
    work.mkdir(parents=True, exist_ok=True)
    res = CellResult(name)
    top = f"between_taps__{short}"
    res.magic_drc = [f"{v.cell}: Magic {v.rule} at {v.box}" for v in magic_drc(placement_file(build, short), top, work)]
    extracted, res.lvs, res.lvs_mode = check_lvs(mag_dir, cell, work)
    views = view_orders(name, ROOT / "schematics" / f"{name}.spice", ROOT / "lef" / "rift12t.lef",
                        ROOT / "verilog" / f"{name}.v", Path(mag_dir) / f"{name}.mag", extracted)
    res.ports = compare(name, cell.pin_order(), views)
    res.labels = audit_labels(gds, name, cell.pin_order())
    outputs = magic_to_gds(mag_dir, [name], work)
    res.xor = [f"{c}: XOR {layer} differs at {box}" for c, layer, box in xor_cells(gds, outputs, [name])]
    res.lef_pins = [str(p) for p in lef_check(ROOT / "lef" / "rift12t.lef", gds, [name])]
    res.klayout_drc = [f"{v.cell}: KLayout {v.rule} at {v.box}" for v in klayout.result()[top]]
    status = "PASS" if not res.failures() else f"FAIL ({len(res.failures())})"
    print(f"[signoff] {name}: {status}", flush=True)
    return res


def array_messages(magic, klayout, parts):
    """One line per marker of the array's parts (lists of Violations per
    part, for each deck). Parts keep the whole array's coordinates, so a
    marker both parts report on their shared row is written once."""
    lines, seen = [], set()
    for tool, found in (("Magic", magic), ("KLayout", klayout)):
        for v in (v for part in found for v in part):
            key = (tool, v.rule, v.box, "" if v.cell in parts else v.cell)
            if key not in seen:
                seen.add(key)
                lines.append(f"{tool} {v.rule} at {v.box} in {v.cell}")
    return lines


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
    # The abutment array has files of its own: Magic's `drc catchup` checks
    # every cell read in, so a per-cell run on a file holding the array paid
    # for the whole array each time (measured: 69 s instead of 5 s per cell
    # with 32 cells, growing with the square of the cell count).
    placements = ArrayBuilder(args.cells)
    tops = [placements.between_taps(short) for short in args.cells]
    write_atomic(placements.layout, str(gds))
    # Magic checks each placement from a file of its own for the same
    # reason: on the file of all placements every run checked all of them
    # (measured: 3.0 s instead of 0.7 to 1.3 s per cell with 50 cells).
    for short, top in zip(args.cells, tops):
        write_atomic(placements.layout, str(placement_file(build, short)), top)
    # KLayout checks every placement in one run of the kit deck (its start-up,
    # most of a small cell's run, paid once), set apart farther than any of
    # its rules reaches; each marker goes back to its placement.
    side_gds = build / "signoff" / "placements_side_by_side.gds"
    side = side_by_side(placements.layout, tops, placement_gap(deck_reach()))
    write_atomic(placements.layout, str(side_gds))
    # The array in parts of whole rows, one per job, each overlapping the
    # next by a row, so both decks check the parts at once.
    arrays = ArrayBuilder(args.cells)
    parts = arrays.abutment_parts(args.cells, args.jobs)
    array_work = build / "signoff" / "abutment_array"
    array_work.mkdir(parents=True, exist_ok=True)
    for old in array_work.parent.glob("abutment_array*.gds"):
        old.unlink()
    part_files = []
    for top, first, last in parts:
        part_files.append((array_work.parent / f"{top.name}.gds", top.name))
        write_atomic(arrays.layout, str(part_files[-1][0]), top)
    with ThreadPoolExecutor(args.jobs) as pool:
        # the array parts are the longest jobs: start them first
        array_magic = [pool.submit(magic_drc, f, top, array_work) for f, top in part_files]
        side_klayout = pool.submit(klayout_drc_placements, side_gds, side.name, build / "signoff" / side.name)
        array_klayout = [pool.submit(klayout_drc, f, top, array_work) for f, top in part_files]
        jobs = [pool.submit(sign_off_cell, s, gds, build, mag_dir, side_klayout) for s in args.cells]
        results = [j.result() for j in jobs]
        array = array_messages([j.result() for j in array_magic], [j.result() for j in array_klayout],
                               {top for _, top in part_files})
    print(f"[signoff] abutment_array ({len(args.cells)} cells, N/FN/FS/S, {len(parts)} parts of rows "
          f"{', '.join(f'{a}-{b}' for _, a, b in parts)}): {'PASS' if not array else f'FAIL ({len(array)})'}",
          flush=True)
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
