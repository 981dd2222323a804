"""The kit's own cells characterized on our benches, models and points.

python3 -m rift.char.kit [--out lib/kit] [--work build/char-kit] [--jobs N]
                         [--corners tt_025C_1v80 ...] [--cells dfxtp_1 ...]
                         [--source layout|netlist]

The kit's Liberty (sky130_fd_sc_hd) and ours differ in more than the cells:
another characterizer, its own benches, thresholds and energy bookkeeping.
To judge a cell against the kit on the same footing, the kit's cells go
through rift.char unchanged: the same stimulus, the same table points, the
same measurement definitions and the same model subset
(rift.checks.models). The result is written as a Liberty file per corner,
lib/kit/sky130_fd_sc_hd_samebench__<corner>.lib, which rift.report.compare
reads beside ours and the kit's own.

A kit cell is described from the kit's own files, read where they lie:
- the circuit simulated is its Magic view (libs.ref/sky130_fd_sc_hd/mag)
  extracted with parasitics exactly as ours are (rift.char.netlist.prepare,
  rift.checks.pex). The kit's SPICE netlist
  (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice) has the same
  devices but no wiring R or C: on it dfxtp_1's CLK to Q at tt is a third
  faster than on its extraction, which matches the kit's Liberty (docs/flops.md).
  `--source netlist` characterizes that netlist instead, for that comparison;
  the netlist also gives each cell's ports and device models;
- its pins, their directions and its function (ff or latch group, output
  functions) from the kit's tt Liberty;
- its area from the kit's LEF, as reports/area.md reads it.
What we add is which cells to compare (REFERENCES and the nearest kit cell
of each of ours, rift.report.area) and the level each extra control pin is
held at (HELD). A held pin is checked to make next_state the data pin alone,
so a wrong level fails instead of characterizing another function.

Characterized: delay, transition and energy tables, pin capacitance of the
clock, data and reset pins, setup, hold, recovery, removal and minimum
pulse width, leakage per state. Not characterized: the held pins
themselves (no capacitance, energy or constraints for SCD, SCE, DE), the
D-to-Q arc of an open latch, and cells whose netlist holds no transistor or
diode (fill, tap) or devices outside the model subset (conb_1's poly
resistors); those are listed by `skipped`.
"""
from __future__ import annotations

import argparse
import functools
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from rift.char.kinds import Kind
from rift.char.liberty import library_text
from rift.char.measure import evaluate
from rift.char.netlist import canonical_lines, prepare
from rift.char.run import characterize_all, jobs_default
from rift.char.settings import corners
from rift.checks.lvs import spice_lines
from rift.checks.pdk import CheckError, require_kit, tech_file
from rift.checks.sim_support import rescale_diodes
from rift.report.area import KIT_FLOP, KIT_LEF_REL, KIT_LIB, NEAREST_KIT, AreaError, read_sizes, size_of
from rift.report.liberty_read import Library, LibertyError
from rift.views.files import write_atomic

ROOT = Path(__file__).resolve().parents[2]
SPICE_REL = f"libs.ref/{KIT_LIB}/spice/{KIT_LIB}.spice"
MAG_REL = f"libs.ref/{KIT_LIB}/mag/{KIT_LIB}__{{cell}}.mag"
LIBERTY_REL = f"libs.ref/{KIT_LIB}/lib/{KIT_LIB}__tt_025C_1v80.lib"
SAMEBENCH = f"{KIT_LIB}_samebench"
OUT = ROOT / "lib" / "kit"
POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")

# The kit's flops and latch a designer compares a flop against, beside the
# nearest kit cell of each of ours.
REFERENCES = ("dfxtp_1", "dfrtp_1", "dlxtp_1", "edfxtp_1", "sdfxtp_1", "inv_1", "buf_1")
# Control pins held at their functional level: scan off, data enable on.
HELD = {"SCE": 0, "SCD": 0, "DE": 1}
# Device models the benches load (rift.checks.models); a netlist with others is skipped.
DEVICE = re.compile(r"^sky130_fd_pr__((special_)?nfet_01v8|pfet_01v8(_hvt)?|diode_p(w2nd|d2nw)_05v5)$")
SOURCES = ("layout", "netlist")
NETLIST_MODE = "kit netlist, no parasitics"


def kit_names() -> list[str]:
    """Every kit cell the comparison names, references first, each once."""
    names = list(REFERENCES) + list(KIT_FLOP.values()) + list(NEAREST_KIT.values())
    return list(dict.fromkeys(names))


@dataclass
class KitCell:
    """A kit cell as the characterizer sees one of ours (name, pins, area)."""
    name: str                      # short: dfxtp_1
    pins: tuple                    # signal pins with direction, from the kit's Liberty
    power: tuple                   # power pins of its netlist
    area: float                    # um^2, from the kit's LEF
    kind: Kind = field(default_factory=lambda: Kind("physical"))
    function: str = ""

    @property
    def full_name(self) -> str:
        return f"{KIT_LIB}__{self.name}"

    def pin_order(self) -> list[str]:
        return sorted([p for p, _ in self.pins] + list(self.power))

    def direction(self, pin):
        return dict(self.pins).get(pin, "inout")


def netlist_body(name: str) -> tuple[list[str], list[str]]:
    """(ports, element lines) of the kit cell's .subckt, read where it lies."""
    path = tech_file(SPICE_REL)
    full, inside, ports, body = f"{KIT_LIB}__{name}", False, None, []
    for line in spice_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == full:
            inside, ports = True, [w for w in words[2:] if "=" not in w]
        elif inside and head == ".ends":
            return ports, body
        elif inside:
            body.append(line)
    raise CheckError(f"{path}: no complete .subckt {full}")


def skipped(name: str) -> str | None:
    """Why a kit cell cannot be characterized here, or None."""
    _, body = netlist_body(name)
    models = [next(w for w in reversed(ln.split()) if "=" not in w) for ln in body]
    if not models:
        return "its netlist holds no device (nothing to measure but area)"
    other = sorted({m for m in models if not DEVICE.match(m)})
    if other:
        return f"its netlist holds {', '.join(other)}, outside the model subset the benches load"
    return None


def _kind(name: str, group, pins: dict, where: str) -> tuple[Kind, str]:
    """The Kind of a kit cell from its Liberty cell group, and a note on held pins."""
    outputs = {p.name: p.get("function") for p in group.all("pin") if p.get("direction") == "output"}
    inputs = sorted(p for p, d in pins.items() if d == "input")
    state = [g for g in group.groups if g.kind in ("ff", "latch")]
    if not state:
        if not outputs:
            return Kind("physical"), ""
        if not inputs or None in outputs.values():
            raise CheckError(f"{where}: {name}: logic with inputs and a function on every output is benched "
                             f"(inputs {inputs}, outputs {outputs})")
        for out, function in outputs.items():
            # every function must read as the benches read it, on every input vector
            for bits in itertools.product((0, 1), repeat=len(inputs)):
                try:
                    evaluate(function, dict(zip(inputs, bits)))
                except (IndexError, KeyError, ValueError) as exc:
                    raise CheckError(f"{where}: {name}: cannot read function {function!r} of {out} ({exc})") from None
        return Kind("combinational", dict(outputs)), ""
    (g,) = state
    variable = g.args[0]
    qs = [p for p, f in outputs.items() if f == variable]
    if len(qs) != 1 or len(outputs) != 1:
        raise CheckError(f"{where}: {name}: outputs {outputs}; one output of {variable} is benched")
    if g.kind == "latch":
        clock, data, next_state, latch = g.get("enable"), g.get("data_in"), None, True
    else:
        clock, next_state, latch = g.get("clocked_on"), g.get("next_state"), False
        data = "D"
    clear = g.get("clear")
    reset = clear[1:] if clear and clear.startswith("!") else None
    if clear and reset not in pins or g.get("preset"):
        raise CheckError(f"{where}: {name}: clear {clear!r} / preset: only an active-low clear is benched")
    if clock not in inputs or data not in inputs:
        raise CheckError(f"{where}: {name}: clock {clock!r} or data {data!r} is not an input")
    others = [p for p in inputs if p not in (clock, data, reset)]
    unheld = [p for p in others if p not in HELD]
    if unheld:
        raise CheckError(f"{where}: {name}: no functional level stated for {unheld} (rift/char/kit.py HELD)")
    held = {p: HELD[p] for p in others}
    if next_state and next_state != data:
        # held at those levels, the next state must be the data pin alone
        for d in (0, 1):
            for iq in (0, 1):
                if evaluate(next_state, {**held, data: d, variable: iq}) != d:
                    raise CheckError(f"{where}: {name}: next_state {next_state} with {held} "
                                     f"is not {data} alone")
    note = ", ".join(f"{p} held at {v}" for p, v in held.items())
    kind = Kind("flop", {qs[0]: variable}, [(data, qs[0])], False, reset, clock, held, latch,
                next_state if next_state != data else None)
    return kind, note


@functools.cache
def kit_liberty() -> Library:
    return Library(tech_file(LIBERTY_REL))


def describe_kit(name: str, liberty: Library | None = None, sizes=None) -> KitCell:
    """A kit cell from the kit's netlist, tt Liberty and LEF, read where they lie."""
    liberty = liberty or kit_liberty()
    full = f"{KIT_LIB}__{name}"
    ports, _ = netlist_body(name)
    if not liberty.has(full):
        raise CheckError(f"{liberty.path}: no cell {full}")
    group = liberty.cell(full)
    pins = {p.name: p.get("direction") for p in group.all("pin")}
    signal = [p for p in ports if p not in POWER_PINS]
    if sorted(signal) != sorted(pins):
        raise CheckError(f"{tech_file(SPICE_REL)}: {full} ports {signal} are not the Liberty's pins "
                         f"{sorted(pins)} ({liberty.path})")
    lef = tech_file(KIT_LEF_REL)
    w, h = size_of(sizes or read_sizes(lef), lef, full)
    kind, note = _kind(name, group, pins, str(liberty.path))
    function = f"the kit's {full} on rift12t's benches" + (f" ({note})" if note else "")
    return KitCell(name, tuple(sorted(pins.items())), tuple(p for p in ports if p in POWER_PINS),
                   float(w * h), kind, function)


def prepare_kit(cell: KitCell, workdir: Path, source: str = "layout") -> tuple[Path, str]:
    """(simulation netlist, mode) of one kit cell: its Magic view extracted
    with parasitics as ours are, or (source "netlist") the kit's SPICE
    netlist; diodes in model units, in canonical order."""
    if source == "layout":
        mag = tech_file(MAG_REL.format(cell=cell.name))
        path, mode = prepare(mag.parent, cell.full_name, workdir, pins=cell.pin_order())
        return path, f"kit layout, {mode}"
    ports, body = netlist_body(cell.name)
    lines = [f".subckt {cell.full_name} {' '.join(ports)}"] + [rescale_diodes(ln) for ln in body] + [".ends"]
    source = tech_file(SPICE_REL)
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / f"{cell.full_name}.kit.spice"
    out.write_text(f"* {cell.full_name} as read from {source}, for characterization\n"
                   + "\n".join(canonical_lines(lines, source)) + "\n")
    return out, NETLIST_MODE


def lib_path(out: Path, corner_name: str) -> Path:
    return Path(out) / f"{SAMEBENCH}__{corner_name}.lib"


ORIGIN = {
    "layout": ("rift.char.kit (python -m rift.char.kit) with ngspice on the Magic extraction",
               f"with parasitics of the kit's own cells ($PDK_ROOT/$PDK/{MAG_REL.format(cell='*')}) on "
               "rift12t's benches. For comparison, not for design."),
    "netlist": ("rift.char.kit (python -m rift.char.kit --source netlist) with ngspice on the kit's",
                f"own cell netlists ($PDK_ROOT/$PDK/{SPICE_REL}), no parasitics, on rift12t's benches. "
                "For comparison, not for design."),
}


def run(out: Path, work: Path, jobs: int, corner_names: list[str], names: list[str], source: str = "layout",
        log=print) -> dict:
    sizes = read_sizes(tech_file(KIT_LEF_REL))
    cells = [describe_kit(n, sizes=sizes) for n in names]
    work = work.resolve()
    results = characterize_all(cells, lambda c: c.kind,
                               lambda c: prepare_kit(c, work / "netlists" / c.name, source),
                               "extracted" if source == "layout" else "read", work, jobs, corner_names, log)
    written = {}
    for cn in corner_names:
        ordered = sorted(cells, key=lambda c: c.full_name)
        text = library_text(cn, corners()[cn], [results[cn][c.name] for c in ordered], SAMEBENCH,
                            ORIGIN[source])
        path = lib_path(out, cn)
        write_atomic(text, path)
        written[cn] = path
        log(f"wrote {path}", flush=True)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Characterize the kit's cells on rift12t's benches.")
    parser.add_argument("--out", default=str(OUT), help="folder of the same-bench Liberty files")
    parser.add_argument("--work", default=str(ROOT / "build" / "char-kit"), help="scratch folder")
    parser.add_argument("--jobs", type=int, default=jobs_default())
    parser.add_argument("--corners", nargs="+", default=list(corners()))
    parser.add_argument("--cells", nargs="+", help="kit cells by short name (default: every one compared)")
    parser.add_argument("--source", choices=SOURCES, default="layout",
                        help="the kit's Magic views extracted with parasitics (default) or its SPICE netlist")
    args = parser.parse_args(argv)
    try:
        require_kit()
        if args.jobs < 1:
            raise CheckError(f"--jobs {args.jobs}: need at least 1")
        names = args.cells or kit_names()
        if len(set(names)) != len(names):
            raise CheckError("--cells: a cell named twice")
        chosen = []
        for name in names:
            why = skipped(name)
            if why and args.cells:
                raise CheckError(f"{KIT_LIB}__{name}: not characterized: {why}")
            if why:
                print(f"{KIT_LIB}__{name}: skipped, {why}", flush=True)
            else:
                chosen.append(name)
        run(Path(args.out), Path(args.work), args.jobs, args.corners, chosen, args.source)
    except (CheckError, LibertyError, AreaError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
