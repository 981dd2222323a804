"""rift12t cells beside the kit's: the kit's cells on our own benches, and the
kit's Liberty.

Three libraries are read at every corner, each with the same reader:
- ours, lib/rift12t__<corner>.lib;
- the kit's cells characterized on our benches, models and points
  (rift.char.kit), lib/kit/sky130_fd_sc_hd_samebench__<corner>.lib: the
  "same bench" columns, which the ratios (and every target) are judged on;
- the kit's own Liberty where it lies under $PDK_ROOT, for reference.
Our flops' clock-to-Q on the kit's combined model set
(lib/crosscheck/rift12t_combined__<corner>.lib, rift.char.crosscheck) is a
cross-check of the model basis. Each file's library name and operating
point are checked against the corner it is read for, so a file read from the
wrong place fails instead of filling a column.

Every figure is read at one operating point and each library's tables are
interpolated at that same point; nothing is extrapolated. Sizes come from
the LEFs as in rift.report.area.

    python3 -m rift.report.compare reports/compare.md [--lib DIR] [--kit-bench DIR] [--crosscheck DIR]
                                   [--lef LEF] [--kit-lef LEF]
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from rift.cells import SHORT_NAMES, UnknownCell, describe
from rift.char import crosscheck, kit
from rift.char.kinds import CLOCK, classify
from rift.char.run import lib_path
from rift.char.settings import SETTINGS, corners
from rift.checks.lvs import spice_lines
from rift.checks.models import describe_set
from rift.checks.pdk import CheckError, require_kit, tech_file
from rift.report.area import (KIT_FLOP, KIT_LIB, NEAREST_KIT, OUR_LEF, AreaError, kit_ref,
                              bits, family, fmt, kit_lef_path, our_size, read_sizes, size_of)
from rift.report.liberty_read import Library, LibertyError
from rift.rules.table import TEMPLATE
from rift.views.files import write_atomic

OUR_LIB_DIR = Path("lib")
BENCH_DIR = Path("lib") / "kit"
CROSS_DIR = Path("lib") / "crosscheck"
KIT_LIB_REL = "libs.ref/{lib}/lib/{lib}__{corner}.lib"
SCHEMATICS = Path("schematics")

# The one point every figure is read at: the middle of our own table index
# (the load is per unit of drive there, so the kit's _4 cells see the same
# absolute load as ours). Both lie inside the kit's index ranges.
POINT_SLEW = SETTINGS["slews"][1]
POINT_LOAD = SETTINGS["loads"][1]
POINT = {"input_net_transition": POINT_SLEW, "input_transition_time": POINT_SLEW,
         "related_pin_transition": POINT_SLEW, "constrained_pin_transition": POINT_SLEW,
         "total_output_net_capacitance": POINT_LOAD}

# Units every figure below is converted from; a library in other units is refused.
UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1pf", "leakage_power_unit": "1nW",
         "voltage_unit": "1V"}
PS_PER_NS = FF_PER_PF = FJ_PER_PJ = 1000
PA_PER_NA = 1000
SIG_DIGITS = 4


class CompareError(Exception):
    pass


# ---------------------------------------------------------------- reading

@dataclass
class Figures:
    """One cell of one library at POINT, in Liberty units (ns, pF, pJ, nW)."""
    name: str
    area: float | None
    leakage: float | None
    clock: str = CLOCK                             # the input pin marked clock : true
    caps: dict = field(default_factory=dict)       # input pin -> pF
    pg: dict = field(default_factory=dict)         # pg pin -> pg_type
    arcs: list = field(default_factory=list)       # dicts: pin related type cell_rise cell_fall ...
    checks: list = field(default_factory=list)     # dicts: pin related type rise fall
    powers: list = field(default_factory=list)     # dicts: pin related when rise fall
    states: dict = field(default_factory=dict)     # leakage per `when` state, nW


def check_units(lib: Library) -> None:
    for name, want in UNITS.items():
        got = lib.unit(name).replace(" ", "").lower()
        if got != want.lower():
            raise CompareError(f"{lib.path}: {name} is {got}, the reports read {want}")


def check_library(lib: Library, library: str, corner_name: str) -> Library:
    """lib, once its name and operating point are those of `library` at that corner."""
    want = f"{library}__{corner_name}"
    if lib.name != want:
        raise CompareError(f"{lib.path}: library {lib.name}, expected {want} (wrong file?)")
    corner = corners()[corner_name]
    for attr, value in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp_c)):
        got = lib.header.get(attr)
        try:
            ok = got is not None and abs(float(got) - value) < 1e-6
        except ValueError:
            ok = False
        if not ok:
            raise CompareError(f"{lib.path}: {attr} {got}, the corner {corner_name} has {value:g}")
    check_units(lib)
    return lib


def figures(lib: Library, cell_name: str) -> Figures:
    cell = lib.cell(cell_name)

    def number(group, attr):
        value = group.get(attr)
        if value is None:
            return None
        try:
            return float(value)
        except ValueError:
            raise CompareError(f"{lib.path}:{group.line}: {attr} {value!r} is not a number") from None

    def at(group, kind):
        table = group.one(kind)
        return lib.table(table).at(**POINT) if table is not None else None

    out = Figures(cell_name, number(cell, "area"), number(cell, "cell_leakage_power"))
    for leak in cell.all("leakage_power"):
        if leak.get("when") is not None:
            out.states[leak.get("when")] = number(leak, "value")
    for pg in cell.all("pg_pin"):
        out.pg[pg.name] = pg.get("pg_type", "")
    for pin in cell.all("pin"):
        cap = number(pin, "capacitance")
        if pin.get("direction") == "input":
            if cap is not None:
                out.caps[pin.name] = cap
            if pin.get("clock") == "true":
                out.clock = pin.name
        seen = set()
        for power in pin.all("internal_power"):
            related = power.get("related_pin", "").strip('"') or None
            when = power.get("when")
            if (related, when) in seen:
                raise CompareError(f"{lib.path}:{power.line}: {cell_name} pin {pin.name} has two "
                                   f"internal_power groups related to {related} when {when}; not read")
            seen.add((related, when))
            out.powers.append({"pin": pin.name, "related": related, "when": when,
                               "rise": at(power, "rise_power"), "fall": at(power, "fall_power")})
        for timing in pin.all("timing"):
            kind = timing.get("timing_type", "combinational")
            related = timing.get("related_pin", "").strip('"')
            if kind in ("combinational", "rising_edge", "falling_edge", "clear", "preset"):
                out.arcs.append({"pin": pin.name, "related": related, "type": kind,
                                 **{k: at(timing, k) for k in
                                    ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}})
            else:
                out.checks.append({"pin": pin.name, "related": related, "type": kind,
                                   "rise": at(timing, "rise_constraint"),
                                   "fall": at(timing, "fall_constraint")})
    return out


def _libraries(folder, path_of, library: str, what: str, how: str, names=None) -> dict:
    """{corner name: Library} of one library; a missing file fails with its name."""
    out = {}
    for corner in names or corners():
        path = path_of(Path(folder), corner)
        if not path.is_file():
            raise CompareError(f"{path}: {what} missing ({how})")
        out[corner] = check_library(Library(path), library, corner)
    return out


def our_libraries(lib_dir=OUR_LIB_DIR) -> dict:
    return _libraries(lib_dir, lib_path, TEMPLATE["library"], "Liberty file",
                      f"characterize first: python3 -m rift.char.run --out {lib_dir}")


def bench_libraries(bench_dir=BENCH_DIR) -> dict:
    """The kit's cells on our benches (rift.char.kit)."""
    return _libraries(bench_dir, kit.lib_path, kit.SAMEBENCH, "same-bench kit Liberty file",
                      f"make kitlib: python3 -m rift.char.kit --out {bench_dir}")


def cross_libraries(cross_dir=CROSS_DIR) -> dict:
    """Our flops' clock-to-Q on the combined models (rift.char.crosscheck), tt and ss."""
    return _libraries(cross_dir, crosscheck.lib_path, crosscheck.LIBRARY, "combined-model cross-check",
                      f"make crosscheck: python3 -m rift.char.crosscheck --out {cross_dir}",
                      crosscheck.corner_names())


def kit_libraries() -> dict:
    return {c: check_library(Library(tech_file(KIT_LIB_REL.format(lib=KIT_LIB, corner=c))), KIT_LIB, c)
            for c in corners()}


def worst(items, key):
    values = [i[key] for i in items if i.get(key) is not None]
    return max(values) if values else None


def clock_arcs(f: Figures):
    return [a for a in f.arcs if a["related"] == f.clock and a["type"] in ("rising_edge", "falling_edge")]


def checks_of(f: Figures, prefix, pin_test=lambda p: True):
    return [c for c in f.checks if c["type"].startswith(prefix) and pin_test(c["pin"])]


def pin_energy(f: Figures, pin, related=None, when=None):
    """(rise, fall) internal energy of a pin's group with that related pin and state."""
    for p in f.powers:
        if p["pin"] == pin and p["related"] == related and p["when"] == when:
            return p["rise"], p["fall"]
    return None, None


def is_data(pin):
    return pin.startswith("D") and pin[1:].isdigit() or pin == "D"


def mean_energy(pairs):
    """Mean of (rise + fall) / 2 over pins, or None when a pin lacks the group."""
    if not pairs or any(None in p for p in pairs):
        return None
    return sum((r + fl) / 2 for r, fl in pairs) / len(pairs)


ENABLE = "DE"


def flop_quantities(f: Figures, nbits: int) -> dict:
    """Per-bit flop figures at POINT: worst over bits and clock edges. An
    enable flop's (a DE pin of ours) clock and D energies are its groups with
    DE high, and its DE constraints and disabled clock energy rows of their own."""
    clock = f.clock
    arcs = clock_arcs(f)
    enable = ENABLE if ENABLE in f.caps else None
    on = f"&{enable}" if enable else ""
    clk_r, clk_f = pin_energy(f, clock, None, enable)
    off_r, off_f = pin_energy(f, clock, None, f"!{enable}") if enable else (None, None)
    data = [p for p in f.caps if is_data(p)]
    de = (lambda p: p == enable) if enable else (lambda p: False)
    out = {
        "clk_q_rise": worst(arcs, "cell_rise"), "clk_q_fall": worst(arcs, "cell_fall"),
        "setup_rise": worst(checks_of(f, "setup_", is_data), "rise"),
        "setup_fall": worst(checks_of(f, "setup_", is_data), "fall"),
        "hold_rise": worst(checks_of(f, "hold_", is_data), "rise"),
        "hold_fall": worst(checks_of(f, "hold_", is_data), "fall"),
        "setup_de_rise": worst(checks_of(f, "setup_", de), "rise"),
        "setup_de_fall": worst(checks_of(f, "setup_", de), "fall"),
        "hold_de_rise": worst(checks_of(f, "hold_", de), "rise"),
        "hold_de_fall": worst(checks_of(f, "hold_", de), "fall"),
        "clk_cap": f.caps.get(clock),
        "de_cap": f.caps.get(enable) if enable else None,
        "clk_energy": (clk_r + clk_f) / nbits if None not in (clk_r, clk_f) else None,
        "clk_energy_off": (off_r + off_f) / nbits if None not in (off_r, off_f) else None,
        "q_energy": mean_energy([pin_energy(f, a["pin"], clock) for a in arcs]),
        # a D transition's energy with the clock low, high, and a group without a state
        "d_low": mean_energy([pin_energy(f, p, None, f"!{clock}{on}") for p in data]),
        "d_high": mean_energy([pin_energy(f, p, None, f"{clock}{on}") for p in data]),
        "d_any": mean_energy([pin_energy(f, p) for p in data]),
        "leakage": f.leakage / nbits if f.leakage is not None else None,
    }
    # per transition, the clock low half the time and high the other half (as a
    # power tool weighs `when` groups by the clock's duty), else the group without state
    states = [out[k] for k in ("d_low", "d_high") if out[k] is not None]
    out["d_energy"] = sum(states) / len(states) if len(states) == 2 else out["d_any"]
    clear = [a for a in f.arcs if a["type"] == "clear"]
    out["clear_fall"] = worst(clear, "cell_fall")
    for word in ("recovery_", "removal_"):
        out[word[:-1]] = worst(checks_of(f, word), "rise")
    return out


def row_quantities(f: Figures) -> dict:
    arcs = [a for a in f.arcs if a["type"] == "combinational"]
    # energy of outputs switched by an input; else (the antenna diode) the input pin's own
    groups = ([p for p in f.powers if p["related"] is not None]
              or [p for p in f.powers if p["pin"] in f.caps])
    return {
        "delay_rise": worst(arcs, "cell_rise"), "delay_fall": worst(arcs, "cell_fall"),
        "in_cap": max(f.caps.values(), default=None),
        "cycle_energy": max((p["rise"] + p["fall"] for p in groups
                             if None not in (p["rise"], p["fall"])), default=None),
        "leakage": f.leakage,
    }


# ---------------------------------------------------------------- writing

def show(value, scale, places):
    """Fixed decimals, or significant digits where places is None (leakage spans decades)."""
    if value is None:
        return ""
    text = f"{value * scale:.{SIG_DIGITS}g}" if places is None else f"{value * scale:.{places}f}"
    # a value that rounds to zero carries no sign worth printing
    return text[1:] if text.startswith("-") and not text.strip("-0.") else text


def ratio(ours, kit_value):
    # a ratio of two signed constraints says nothing
    if ours is None or kit_value is None or ours <= 0 or kit_value <= 0:
        return ""
    return fmt(ours / kit_value, 2)


# (key, label, scale, places): Liberty units to the units in the label.
FLOP_ROWS = (
    ("area_bit", "area per bit (um2, LEF)", 1, 2),
    ("clk_q_rise", "CLK to Q, Q rising (ps)", PS_PER_NS, 1),
    ("clk_q_fall", "CLK to Q, Q falling (ps)", PS_PER_NS, 1),
    ("setup_rise", "setup, D rising (ps)", PS_PER_NS, 1),
    ("setup_fall", "setup, D falling (ps)", PS_PER_NS, 1),
    ("hold_rise", "hold, D rising (ps)", PS_PER_NS, 1),
    ("hold_fall", "hold, D falling (ps)", PS_PER_NS, 1),
    ("setup_de_rise", "setup, DE rising (ps)", PS_PER_NS, 1),
    ("setup_de_fall", "setup, DE falling (ps)", PS_PER_NS, 1),
    ("hold_de_rise", "hold, DE rising (ps)", PS_PER_NS, 1),
    ("hold_de_fall", "hold, DE falling (ps)", PS_PER_NS, 1),
    ("clear_fall", "RESET_B to Q falling (ps)", PS_PER_NS, 1),
    ("recovery", "recovery, RESET_B rising (ps)", PS_PER_NS, 1),
    ("removal", "removal, RESET_B rising (ps)", PS_PER_NS, 1),
    ("clk_cap", "CLK pin capacitance (fF, whole cell)", FF_PER_PF, 2),
    ("de_cap", "DE pin capacitance (fF)", FF_PER_PF, 2),
    ("clk_energy", "clock energy per cycle per bit, data steady (fJ)", FJ_PER_PJ, 2),
    ("clk_energy_off", "clock energy per cycle per bit, DE low (fJ)", FJ_PER_PJ, 2),
    ("q_energy", "Q switching energy per transition per bit (fJ)", FJ_PER_PJ, 2),
    ("d_low", "D pin energy per transition, CLK low (fJ)", FJ_PER_PJ, 2),
    ("d_high", "D pin energy per transition, CLK high (fJ)", FJ_PER_PJ, 2),
    ("d_any", "D pin energy per transition, one group for every clock state (fJ)", FJ_PER_PJ, 2),
    ("leakage", "leakage per bit (nW)", 1, None),
)
ROW_ROWS = (
    ("area", "area (um2, LEF)", 1, 2),
    ("delay_rise", "input to output, output rising (ps)", PS_PER_NS, 1),
    ("delay_fall", "input to output, output falling (ps)", PS_PER_NS, 1),
    ("in_cap", "input pin capacitance (fF)", FF_PER_PF, 2),
    ("cycle_energy", "internal energy per input cycle, rise + fall (fJ)", FJ_PER_PJ, 2),
    ("leakage", "leakage (nW)", 1, None),
)


def side_by_side(rows, ours: dict, bench: dict, kit_q: dict | None, corner_names,
                 labels=("ours", "kit same bench")):
    """A table of quantity rows per corner: ours, the kit cell on our bench, their
    ratio, and (unless kit_q is None) the kit's Liberty; a row none has is left out."""
    a, b = labels
    last = "" if kit_q is None else " | kit Liberty {c}"
    out = ["| quantity | " + " | ".join(f"{a} {c} | {b} {c} | ratio {c}" + last.format(c=c)
                                         for c in corner_names) + " |",
           "|---|" + ("---|---|---|" + ("" if kit_q is None else "---|")) * len(corner_names)]
    for key, label, scale, places in rows:
        cols = [(ours[c].get(key), bench[c].get(key), None if kit_q is None else kit_q[c].get(key))
                for c in corner_names]
        if all(v is None for col in cols for v in col):
            continue
        cells = []
        for o, s, k in cols:
            cells += [show(o, scale, places), show(s, scale, places), ratio(o, s)]
            if kit_q is not None:
                cells.append(show(k, scale, places))
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    return out


def per_capture(f: Figures, captures_per_cycle: int, nbits: int):
    """Energy per captured bit at data that changes on every capture, as a
    Liberty power tool adds the groups: every CLK edge, one Q and one D
    transition per capture; and the same with the data steady."""
    q = flop_quantities(f, nbits)
    if None in (q["clk_energy"], q["q_energy"], q["d_energy"]):
        return None, None
    steady = q["clk_energy"] / captures_per_cycle
    return steady, steady + q["q_energy"] + q["d_energy"]


def device_models(lines, where) -> list[str]:
    """The device models of a netlist's element lines, pfets first."""
    models = sorted({next(w for w in reversed(ln.split()) if "=" not in w) for ln in lines
                     if ln.split()[0][0].upper() == "X"}, key=lambda m: ("pfet" not in m, m))
    if not models:
        raise CompareError(f"{where}: no device found")
    return models


def subckt_lines(path, cell):
    inside, body = False, []
    for line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    return body


class Sources:
    """Every library the report reads, by corner."""

    def __init__(self, lib_dir, bench_dir, cross_dir):
        self.lib_dir, self.bench_dir, self.cross_dir = Path(lib_dir), Path(bench_dir), Path(cross_dir)
        self.ours, self.bench = our_libraries(lib_dir), bench_libraries(bench_dir)
        self.kit, self.cross = kit_libraries(), cross_libraries(cross_dir)
        self.names = list(corners())

    def bench_has(self, short):
        full = f"{KIT_LIB}__{short}"
        return all(self.bench[c].has(full) for c in self.names)


def intro(src: Sources) -> list[str]:
    names = src.names
    files = lambda paths: ", ".join(f"`{p}`" for p in paths)  # noqa: E731
    return [
        "# rift12t against the kit: same bench and the kit's Liberty", "",
        "Generated by `python3 -m rift.report.compare`; do not edit. Three libraries per corner: ours ("
        + files(lib_path(src.lib_dir, c) for c in names) + "); the kit's cells characterized on our "
        "benches, models and points by `rift.char.kit` (" + files(kit.lib_path(src.bench_dir, c) for c in names)
        + "); and the kit's own Liberty (" + files(f"$PDK_ROOT/$PDK/{KIT_LIB_REL.format(lib=KIT_LIB, corner=c)}"
                                                  for c in names)
        + f"). Areas from `{OUR_LEF}` and the kit LEF as in `reports/area.md`.", "",
        f"Models: ours and the same-bench kit figures are ngspice on {describe_set()} (the kit's "
        f"corner sections {', '.join(sorted({corners()[c].name for c in names}))}), the set the kit's own "
        "Liberty follows. Our flops' clock-to-Q on the combined (continuous) set is a cross-check at "
        "the end (" + files(crosscheck.lib_path(src.cross_dir, c) for c in crosscheck.corner_names()) + ").", "",
        "Same bench: each kit cell's Magic view (`libs.ref/sky130_fd_sc_hd/mag`) is extracted with "
        "parasitics exactly as ours are and run through our characterizer unchanged: the same "
        "stimulus, thresholds, table points, constraint criterion, energy bookkeeping and leakage "
        "settling. **Ratios are ours over the kit's same-bench figure, and targets are judged on them**; "
        "the kit's Liberty columns are its own characterizer's, shown for reference. Scan and "
        "enable pins of kit cells are held at their functional levels (SCE and SCD 0, DE 1) and not "
        "characterized themselves; a latch's D-to-Q arc is not characterized.", "",
        f"Every figure is read at one point: input transition {fmt(POINT_SLEW, 3)} ns on every "
        f"input (clock, data, reset; for setup, hold, recovery and removal both the clock's and the "
        f"constrained pin's), output load {fmt(POINT_LOAD, 4)} pF per unit of drive on every output. "
        "That is the middle index of our tables; each library's own table is interpolated there "
        "(bilinearly in 2-D tables, linearly in 1-D), never extrapolated.", "",
        "Flops: delays are the worst over bits and clock edges, setup and hold the worst over "
        "bits and edges (a larger hold is worse). Clock energy per cycle per bit is the CLK "
        "pin's rise_power + fall_power (one cycle, no output change) over the bits. Q switching "
        "energy is the mean of the Q pin's rise_power and fall_power related to CLK, per bit: the "
        "supply energy of the clock edge that switches Q, less the same clock edge's energy with Q "
        "unchanged (which the CLK group already holds) and less C_load x VDD^2 on a rise "
        "(`rift/char/measure.py`). A D pin energy is the mean of its rise_power and fall_power. A "
        "ratio is left out where either value is zero or negative.", ""]


def d_energy_section(src: Sources) -> list[str]:
    """Why our D pin energy read 8x the kit's, with the numbers of every corner."""
    ref, ours = KIT_FLOP["plain"], describe(next(n for n in SHORT_NAMES if family(n) == "dff")).full_name
    out = ["## The D pin energy", "",
           f"Rise and fall energy (fJ) of one D transition, from each library's D internal_power groups "
           f"at the point above: {ours} and the kit's {ref} on our bench at both clock levels, and the "
           "single group of the kit's Liberty, which has no `when`.", "",
           "| corner | ours CLK low | ours CLK high | kit same bench CLK low | kit same bench CLK high | "
           "kit Liberty (no `when`) |", "|---|---|---|---|---|---|"]
    ratios = {"d_high": [], "d_low": []}
    for c in src.names:
        o = figures(src.ours[c], ours)
        b = figures(src.bench[c], f"{KIT_LIB}__{ref}")
        k = figures(src.kit[c], f"{KIT_LIB}__{ref}")
        oq, bq = flop_quantities(o, 1), flop_quantities(b, 1)
        for state in ratios:
            ratios[state].append(oq[state] / bq[state])
        pair = lambda p: "" if None in p else f"{p[0] * FJ_PER_PJ:.2f} / {p[1] * FJ_PER_PJ:.2f}"  # noqa: E731
        out.append(f"| {c} | {pair(pin_energy(o, 'D', None, '!CLK'))} | {pair(pin_energy(o, 'D', None, 'CLK'))} | "
                   f"{pair(pin_energy(b, 'D', None, '!CLK'))} | {pair(pin_energy(b, 'D', None, 'CLK'))} | "
                   f"{pair(pin_energy(k, 'D'))} |")
    out += ["", "With the clock low the master latch is open and a D transition drives its nodes; with "
            "the clock high only D's input stage switches. The kit's Liberty figure is its cell's "
            "clock-high figure (the rise even negative, as on our bench) and leaves the clock-low "
            "energy out: the earlier ratio of about 8 set our clock-low energy against it. Measured "
            "state against state on the same bench (the mean of rise and fall), our D energy is "
            f"{d_energy_range(ratios['d_high'])} the kit's with the clock high and "
            f"{d_energy_range(ratios['d_low'])} with the clock low, over the corners. Our Liberty gives "
            "the D pin one internal_power group per clock level (`when : \"!CLK\"` and `\"CLK\"`), "
            "which a power tool weighs by the clock's duty (OpenSTA does); the kit's single group "
            "is charged on every D transition whatever the clock does, so a design's D energy on the "
            "kit's Liberty is its clock-high energy.", ""]
    return out


def d_energy_range(ratios) -> str:
    """'1.19 to 1.27 x' (or '1.20 x' when every corner agrees to the shown digits)."""
    lo, hi = f"{min(ratios):.2f}", f"{max(ratios):.2f}"
    return f"{lo} x" if lo == hi else f"{lo} to {hi} x"


def spread(values) -> str:
    """'12 to 14': the least and the greatest of values, no decimals."""
    return f"{min(values):.0f} to {max(values):.0f}"


def leakage_section(src: Sources) -> list[str]:
    """inv_1's leakage per state: ours, the kit's netlist on our bench, the kit's Liberty."""
    short, ref = "inv_1", NEAREST_KIT["inv_1"]
    ours = describe(short)
    ours_models = device_models(subckt_lines(SCHEMATICS / f"{ours.full_name}.spice", ours.full_name),
                                SCHEMATICS / f"{ours.full_name}.spice")
    _, kit_body = kit.netlist_body(ref)
    kit_models = device_models(kit_body, tech_file(kit.SPICE_REL))
    out = ["## Leakage", "",
           f"{ours.full_name} against {KIT_LIB}__{ref}, per input state (nW; the pA column is our "
           "off-state current, leakage / VDD). Ours is built of "
           + " and ".join(f"`{m}`" for m in ours_models) + "; the kit's cell of "
           + " and ".join(f"`{m}`" for m in kit_models) + ".", "",
           "| corner | state | ours | ours (pA) | kit same bench | kit Liberty |", "|---|---|---|---|---|---|"]
    off_ratio, kit_over_bench = [], []
    for c in src.names:
        o = figures(src.ours[c], ours.full_name).states
        b = figures(src.bench[c], f"{KIT_LIB}__{ref}").states
        k = figures(src.kit[c], f"{KIT_LIB}__{ref}").states
        vdd = corners()[c].vdd
        for state in sorted(o):
            pa = o[state] / vdd * PA_PER_NA
            out.append(f"| {c} | {state} | {show(o[state], 1, None)} | {pa:.4g} | {show(b.get(state), 1, None)} | "
                       f"{show(k.get(state), 1, None)} |")
        # the state whose off device is the pfet: the output low
        pstate = next(st for st in o if not st.startswith("!"))
        off_ratio.append(o[pstate] / b[pstate])
        kit_over_bench.append((c, k[pstate] / b[pstate]))
    out += ["", "The 280 pA quoted in issue 10 is our own inverter's: with A high its off device is a standard-Vt "
            "`pfet_01v8`. The kit's inverter turns off a high-Vt `pfet_01v8_hvt` there, and on our bench, "
            f"on the same models, ours leaks {spread(off_ratio)} times as much in that state; with A low "
            "(the nfet off) the two cells agree. So the kit Liberty's small figure is the device "
            "choice, not its bench, and the same-bench leakage ratios above are the fair ones. The "
            "kit's Liberty itself does not match its cell on our bench with A high ("
            + ", ".join(f"{c}: {r:.3g} x" for c, r in kit_over_bench)
            + "; docs/flops.md: not reproduced on either model set either).", ""]
    return out


def report_text(lib_dir=OUR_LIB_DIR, lef=OUR_LEF, kit_lef=None, bench_dir=BENCH_DIR, cross_dir=CROSS_DIR) -> str:
    kit_lef = kit_lef or kit_lef_path()
    src = Sources(lib_dir, bench_dir, cross_dir)
    names = src.names
    ours_sizes, kit_sizes = read_sizes(lef), read_sizes(kit_lef)

    def kit_area(short):
        w, h = size_of(kit_sizes, kit_lef, f"{KIT_LIB}__{short}")
        return float(w * h)

    def kit_flop(libs, short, area):
        out = {}
        for c in names:
            out[c] = flop_quantities(figures(libs[c], f"{KIT_LIB}__{short}"), 1)
            out[c]["area_bit"] = area
        return out

    out = intro(src) + ["## Flops", ""]
    for short in SHORT_NAMES:
        if not family(short):
            continue
        cell = describe(short)
        n = bits(cell)
        ref = kit_ref(short)
        w, h = our_size(cell, ours_sizes, lef)
        ours_q = {}
        for c in names:
            ours_q[c] = flop_quantities(figures(src.ours[c], cell.full_name), n)
            ours_q[c]["area_bit"] = float(w * h) / n
        out += [f"### {short} ({n} bit{'s' if n > 1 else ''}) vs {ref}", ""]
        out += side_by_side(FLOP_ROWS, ours_q, kit_flop(src.bench, ref, kit_area(ref)),
                            kit_flop(src.kit, ref, kit_area(ref)), names)
        out.append("")

    out += d_energy_section(src)

    plain = KIT_FLOP["plain"]
    out += ["## Dual-edge flops: energy per captured bit at equal data rate", "",
            f"A dual-edge flop captures on both clock edges, so at the data rate of {plain} "
            "its clock runs at half the frequency: per captured bit it spends half a clock cycle's "
            "clock energy, where the kit flop spends a whole one. \"Data steady\" counts clock energy "
            "only; \"data changing\" adds, per capture, one Q transition (mean of rise and fall) and "
            "one D transition (the mean of the clock-low and clock-high groups where a library has "
            "both, as a power tool weighs them at a 50 % clock duty; the kit Liberty's one group).", "",
            f"| cell | corner | ours, data steady (fJ) | {plain} same bench | ratio | {plain} Liberty | "
            f"ours, data changing (fJ) | {plain} same bench | ratio | {plain} Liberty |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    any_dual = False
    for short in SHORT_NAMES:
        if not family(short):
            continue
        cell = describe(short)
        kind = classify(cell)
        if not kind.dual_edge:
            continue
        any_dual = True
        for c in names:
            o = per_capture(figures(src.ours[c], cell.full_name), len(kind.edges), bits(cell))
            b = per_capture(figures(src.bench[c], f"{KIT_LIB}__{plain}"), 1, 1)
            k = per_capture(figures(src.kit[c], f"{KIT_LIB}__{plain}"), 1, 1)
            cols = [text for i in (0, 1) for text in (show(o[i], FJ_PER_PJ, 2), show(b[i], FJ_PER_PJ, 2),
                                                      ratio(o[i], b[i]), show(k[i], FJ_PER_PJ, 2))]
            out.append(f"| {short} | {c} | " + " | ".join(cols) + " |")
    if not any_dual:
        out.append("| no dual-edge cell in the library |" + " |" * 9)

    out += ["", "## Row cells", ""]
    for short in SHORT_NAMES:
        if family(short):
            continue
        cell = describe(short)
        w, h = our_size(cell, ours_sizes, lef)
        ours_q = {}
        for c in names:
            ours_q[c] = row_quantities(figures(src.ours[c], cell.full_name))
            ours_q[c]["area"] = float(w * h)
        ref = NEAREST_KIT.get(short)
        empty = {c: {} for c in names}
        if ref is None:
            out += [f"### {short}: no kit counterpart chosen", ""]
            out += side_by_side(ROW_ROWS, ours_q, empty, empty, names) + [""]
            continue
        kit_name = f"{KIT_LIB}__{ref}"
        area = kit_area(ref)
        notes = []
        bench_q = {c: {"area": area} for c in names}
        if src.bench_has(ref):
            for c in names:
                bench_q[c].update(row_quantities(figures(src.bench[c], kit_name)))
        else:
            notes.append(f"not characterized on our bench: {kit.skipped(ref) or 'not in the same-bench files'}")
        kit_q = {c: {"area": area} for c in names}
        if all(src.kit[c].has(kit_name) for c in names):
            for c in names:
                kit_q[c].update(row_quantities(figures(src.kit[c], kit_name)))
        else:
            notes.append("the kit Liberty has no such cell")
        out += [f"### {short} vs {ref}" + (f" ({'; '.join(notes)}: LEF area only there)" if notes else ""), ""]
        out += side_by_side(ROW_ROWS, ours_q, bench_q, kit_q, names) + [""]

    out += leakage_section(src)

    shown = set(KIT_FLOP.values()) | set(NEAREST_KIT.values())
    out += ["## Kit reference cells: our bench against the kit's Liberty", "",
            "Kit cells no rift12t cell is measured against, on our bench beside the kit's own "
            "Liberty (the ratio is same bench over Liberty). The latch's clock row is its GATE "
            "(enable to Q on the opening edge; setup and hold to the closing edge).", ""]
    for short in kit.REFERENCES:
        if short in shown:
            continue
        if not src.bench_has(short):
            raise CompareError(f"{kit.lib_path(src.bench_dir, names[0])}: no cell {KIT_LIB}__{short} "
                               "(a kit reference cell; regenerate with make kitlib)")
        out += [f"### {short}", ""]
        out += side_by_side(FLOP_ROWS, kit_flop(src.bench, short, kit_area(short)),
                            kit_flop(src.kit, short, kit_area(short)), None, names,
                            ("same bench", "kit Liberty")) + [""]

    cross = crosscheck.corner_names()
    out += ["## Cross-check: our flops' CLK to Q on the combined model set", "",
            f"CLK to Q (ps) at the point above from our Liberty (standard models) and from the same "
            f"benches on {describe_set(crosscheck.COMBINED)}.", "",
            "| cell | " + " | ".join(f"standard {c} | combined {c} | combined / standard {c}" for c in cross)
            + " |", "|---|" + "---|---|---|" * len(cross)]
    for short in crosscheck.flop_names():
        cell = describe(short)
        for key, word in (("clk_q_rise", "Q rising"), ("clk_q_fall", "Q falling")):
            cols = []
            for c in cross:
                std = flop_quantities(figures(src.ours[c], cell.full_name), bits(cell))[key]
                comb = flop_quantities(figures(src.cross[c], cell.full_name), bits(cell))[key]
                cols += [show(std, PS_PER_NS, 1), show(comb, PS_PER_NS, 1), ratio(comb, std)]
            out.append(f"| {short}, {word} | " + " | ".join(cols) + " |")
    return "\n".join(out).rstrip("\n") + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write reports/compare.md (rift12t against the kit)")
    ap.add_argument("out", help="markdown file to write")
    ap.add_argument("--lib", default=str(OUR_LIB_DIR), help="folder of our Liberty files")
    ap.add_argument("--kit-bench", default=str(BENCH_DIR), help="folder of the same-bench kit Liberty files")
    ap.add_argument("--crosscheck", default=str(CROSS_DIR), help="folder of the combined-model cross-check")
    ap.add_argument("--lef", default=OUR_LEF, help="our LEF")
    ap.add_argument("--kit-lef", help="kit LEF (default: the one under $PDK_ROOT)")
    args = ap.parse_args(argv)
    try:
        require_kit()
        write_atomic(report_text(args.lib, args.lef, args.kit_lef, args.kit_bench, args.crosscheck), args.out)
    except (CompareError, LibertyError, AreaError, CheckError, UnknownCell) as err:
        sys.exit(f"error: {err}")
    except OSError as err:
        sys.exit(f"error: {args.out}: {err.strerror or err}")


if __name__ == "__main__":
    main()
