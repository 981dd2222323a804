"""rift12t cells beside their nearest kit cells, from both Liberty files.

Every figure is read at one operating point from the Liberty tables of both
libraries (ours in lib/, the kit's where it lies under $PDK_ROOT) and each
library's tables are interpolated at that same point; nothing is
extrapolated. Sizes come from the LEFs as in rift.report.area.

    python3 -m rift.report.compare reports/compare.md [--lib DIR] [--lef LEF] [--kit-lef LEF]
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from rift.cells import SHORT_NAMES, UnknownCell, describe
from rift.char.kinds import CLOCK, classify
from rift.char.run import lib_path
from rift.char.settings import SETTINGS, corners
from rift.checks.pdk import CheckError, tech_file
from rift.report.area import (KIT_FLOP, KIT_LIB, NEAREST_KIT, OUR_LEF, RESET_FAMILIES, AreaError,
                              bits, family, fmt, kit_lef_path, our_size, read_sizes, size_of)
from rift.report.liberty_read import Library, LibertyError
from rift.views.files import write_atomic

OUR_LIB_DIR = Path("lib")
KIT_LIB_REL = "libs.ref/{lib}/lib/{lib}__{corner}.lib"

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
    caps: dict = field(default_factory=dict)       # input pin -> pF
    pg: dict = field(default_factory=dict)         # pg pin -> pg_type
    arcs: list = field(default_factory=list)       # dicts: pin related type cell_rise cell_fall ...
    checks: list = field(default_factory=list)     # dicts: pin related type rise fall
    powers: list = field(default_factory=list)     # dicts: pin related rise fall


def check_units(lib: Library) -> None:
    for name, want in UNITS.items():
        got = lib.unit(name).replace(" ", "").lower()
        if got != want.lower():
            raise CompareError(f"{lib.path}: {name} is {got}, the reports read {want}")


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
    for pg in cell.all("pg_pin"):
        out.pg[pg.name] = pg.get("pg_type", "")
    for pin in cell.all("pin"):
        cap = number(pin, "capacitance")
        if cap is not None and pin.get("direction") == "input":
            out.caps[pin.name] = cap
        seen = set()
        for power in pin.all("internal_power"):
            related = power.get("related_pin", "").strip('"') or None
            if (related, power.get("when")) in seen or power.get("when") is not None:
                # several groups split by state: which one a comparison means is not ours to pick
                raise CompareError(f"{lib.path}:{power.line}: {cell_name} pin {pin.name} has "
                                   "state-dependent internal_power groups; not read")
            seen.add((related, power.get("when")))
            out.powers.append({"pin": pin.name, "related": related,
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


def our_libraries(lib_dir=OUR_LIB_DIR) -> dict:
    """{corner name: Library} of ours; a missing file fails with its name."""
    out = {}
    for corner in corners():
        path = lib_path(Path(lib_dir), corner)
        if not path.is_file():
            raise CompareError(f"{path}: Liberty file missing (characterize first: "
                               f"python3 -m rift.char.run --out {lib_dir})")
        out[corner] = Library(path)
        check_units(out[corner])
    return out


def kit_libraries() -> dict:
    out = {}
    for corner in corners():
        out[corner] = Library(tech_file(KIT_LIB_REL.format(lib=KIT_LIB, corner=corner)))
        check_units(out[corner])
    return out


def worst(items, key):
    values = [i[key] for i in items if i.get(key) is not None]
    return max(values) if values else None


def clock_arcs(f: Figures):
    return [a for a in f.arcs if a["related"] == CLOCK and a["type"] in ("rising_edge", "falling_edge")]


def checks_of(f: Figures, prefix, pin_test=lambda p: True):
    return [c for c in f.checks if c["type"].startswith(prefix) and pin_test(c["pin"])]


def pin_energy(f: Figures, pin, related=None):
    """(rise, fall) internal energy of a pin's group with that related pin."""
    for p in f.powers:
        if p["pin"] == pin and p["related"] == related:
            return p["rise"], p["fall"]
    return None, None


def is_data(pin):
    return pin.startswith("D") and pin[1:].isdigit() or pin == "D"


def flop_quantities(f: Figures, nbits: int) -> dict:
    """Per-bit flop figures at POINT: worst over bits and clock edges."""
    arcs = clock_arcs(f)
    clk_r, clk_f = pin_energy(f, CLOCK)
    q = [pin_energy(f, a["pin"], CLOCK) for a in arcs]
    d = [pin_energy(f, p) for p in f.caps if is_data(p)]
    mean = lambda pairs: (sum((r + fl) / 2 for r, fl in pairs) / len(pairs)  # noqa: E731
                          if pairs and all(None not in p for p in pairs) else None)
    out = {
        "clk_q_rise": worst(arcs, "cell_rise"), "clk_q_fall": worst(arcs, "cell_fall"),
        "setup_rise": worst(checks_of(f, "setup_", is_data), "rise"),
        "setup_fall": worst(checks_of(f, "setup_", is_data), "fall"),
        "hold_rise": worst(checks_of(f, "hold_", is_data), "rise"),
        "hold_fall": worst(checks_of(f, "hold_", is_data), "fall"),
        "clk_cap": f.caps.get(CLOCK),
        "clk_energy": (clk_r + clk_f) / nbits if None not in (clk_r, clk_f) else None,
        "q_energy": mean(q), "d_energy": mean(d),
        "leakage": f.leakage / nbits if f.leakage is not None else None,
    }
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


def ratio(ours, kit):
    # a ratio of two signed constraints says nothing
    if ours is None or kit is None or ours <= 0 or kit <= 0:
        return ""
    return fmt(ours / kit, 2)


# (key, label, scale, places): Liberty units to the units in the label.
FLOP_ROWS = (
    ("area_bit", "area per bit (um2, LEF)", 1, 2),
    ("clk_q_rise", "CLK to Q, Q rising (ps)", PS_PER_NS, 1),
    ("clk_q_fall", "CLK to Q, Q falling (ps)", PS_PER_NS, 1),
    ("setup_rise", "setup, D rising (ps)", PS_PER_NS, 1),
    ("setup_fall", "setup, D falling (ps)", PS_PER_NS, 1),
    ("hold_rise", "hold, D rising (ps)", PS_PER_NS, 1),
    ("hold_fall", "hold, D falling (ps)", PS_PER_NS, 1),
    ("clear_fall", "RESET_B to Q falling (ps)", PS_PER_NS, 1),
    ("recovery", "recovery, RESET_B rising (ps)", PS_PER_NS, 1),
    ("removal", "removal, RESET_B rising (ps)", PS_PER_NS, 1),
    ("clk_cap", "CLK pin capacitance (fF, whole cell)", FF_PER_PF, 2),
    ("clk_energy", "clock energy per cycle per bit, data steady (fJ)", FJ_PER_PJ, 2),
    ("q_energy", "Q switching energy per transition per bit (fJ)", FJ_PER_PJ, 2),
    ("d_energy", "D pin energy per transition (fJ)", FJ_PER_PJ, 2),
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


def side_by_side(rows, ours: dict, kit: dict, corner_names):
    """A table of quantity rows, ours and the kit's per corner; a row neither has is left out."""
    out = ["| quantity | " + " | ".join(f"ours {c} | kit {c} | ratio {c}" for c in corner_names) + " |",
           "|---|" + "---|---|---|" * len(corner_names)]
    for key, label, scale, places in rows:
        pairs = [(ours[c].get(key), kit[c].get(key)) for c in corner_names]
        if all(o is None and k is None for o, k in pairs):
            continue
        cells = [text for o, k in pairs for text in (show(o, scale, places), show(k, scale, places), ratio(o, k))]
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


def report_text(lib_dir=OUR_LIB_DIR, lef=OUR_LEF, kit_lef=None) -> str:
    kit_lef = kit_lef or kit_lef_path()
    ours_lib, kit_lib = our_libraries(lib_dir), kit_libraries()
    names = list(corners())
    ours_sizes, kit_sizes = read_sizes(lef), read_sizes(kit_lef)

    def kit_area(short):
        w, h = size_of(kit_sizes, kit_lef, f"{KIT_LIB}__{short}")
        return w * h

    out = ["# rift12t against the kit, from both Liberty files", "",
           "Generated by `python3 -m rift.report.compare`; do not edit. Ours: "
           + ", ".join(f"`{lib_path(Path(lib_dir), c)}`" for c in names) + "; the kit's: "
           + ", ".join(f"`$PDK_ROOT/$PDK/{KIT_LIB_REL.format(lib=KIT_LIB, corner=c)}`" for c in names)
           + f"; areas from `{OUR_LEF}` and the kit LEF as in `reports/area.md`.", "",
           f"Every figure is read at one point: input transition {fmt(POINT_SLEW, 3)} ns on every "
           f"input (clock, data, reset; for setup, hold, recovery and removal both the clock's and the "
           f"constrained pin's), output load {fmt(POINT_LOAD, 4)} pF on every output. That is the "
           "middle index of our tables; each library's own table is interpolated there "
           "(bilinearly in 2-D tables, linearly in 1-D), never extrapolated.", "",
           "Flops: delays are the worst over bits and clock edges, setup and hold the worst over "
           "bits and edges (a larger hold is worse). Clock energy per cycle per bit is the CLK "
           "pin's rise_power + fall_power (one cycle, no output change) over the bits. Q switching "
           "energy is the mean of the Q pin's rise_power and fall_power related to CLK, per bit. "
           "Our characterization defines that Q energy as the supply energy of the clock edge "
           "that switches Q, less the same clock edge's energy with Q unchanged (which the CLK "
           "group already holds) and less C_load x VDD^2 on a rise (`rift/char/measure.py`); the "
           "kit's Liberty does not say how it splits the energy of such an edge between its CLK "
           "and Q groups. Our D pin energy is that of a D transition while the clock holds the master "
           "latch transparent (CLK low; for dual-edge flops the latch that is open), so it "
           "includes the master's internal nodes switching; the kit's Liberty does not state its "
           "clock state for the D power group. A ratio is left out where either value is zero "
           "or negative.", ""]

    out += ["## Flops", ""]
    for short in SHORT_NAMES:
        if not family(short):
            continue
        cell = describe(short)
        n = bits(cell)
        ref = KIT_FLOP["reset" if family(short) in RESET_FAMILIES else "plain"]
        w, h = our_size(cell, ours_sizes, lef)
        ours_q, kit_q = {}, {}
        for c in names:
            ours_q[c] = flop_quantities(figures(ours_lib[c], cell.full_name), n)
            ours_q[c]["area_bit"] = float(w * h) / n
            kit_q[c] = flop_quantities(figures(kit_lib[c], f"{KIT_LIB}__{ref}"), 1)
            kit_q[c]["area_bit"] = float(kit_area(ref))
        out += [f"### {short} ({n} bit{'s' if n > 1 else ''}) vs {ref}", ""]
        out += side_by_side(FLOP_ROWS, ours_q, kit_q, names)
        out.append("")

    out += ["## Dual-edge flops: energy per captured bit at equal data rate", "",
            f"A dual-edge flop captures on both clock edges, so at the data rate of {KIT_FLOP['plain']} "
            "its clock runs at half the frequency: per captured bit it spends half a clock cycle's "
            "clock energy, where the kit flop spends a whole one. \"Data steady\" counts clock energy "
            "only; \"data changing\" adds, per capture, one Q transition (mean of rise and fall) and "
            "one D transition, as a Liberty power tool adds the groups.", "",
            "| cell | corner | ours, data steady (fJ) | "
            f"{KIT_FLOP['plain']}, data steady (fJ) | ratio | ours, data changing (fJ) | "
            f"{KIT_FLOP['plain']}, data changing (fJ) | ratio |",
            "|---|---|---|---|---|---|---|---|"]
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
            o_steady, o_change = per_capture(figures(ours_lib[c], cell.full_name), len(kind.edges), bits(cell))
            k_steady, k_change = per_capture(figures(kit_lib[c], f"{KIT_LIB}__{KIT_FLOP['plain']}"), 1, 1)
            out.append(f"| {short} | {c} | {show(o_steady, FJ_PER_PJ, 2)} | {show(k_steady, FJ_PER_PJ, 2)} | "
                       f"{ratio(o_steady, k_steady)} | {show(o_change, FJ_PER_PJ, 2)} | "
                       f"{show(k_change, FJ_PER_PJ, 2)} | {ratio(o_change, k_change)} |")
    if not any_dual:
        out.append("| no dual-edge cell in the library | | | | | | | |")

    out += ["", "## Row cells", ""]
    for short in SHORT_NAMES:
        if family(short):
            continue
        cell = describe(short)
        w, h = our_size(cell, ours_sizes, lef)
        ours_q = {}
        for c in names:
            ours_q[c] = row_quantities(figures(ours_lib[c], cell.full_name))
            ours_q[c]["area"] = float(w * h)
        ref = NEAREST_KIT.get(short)
        if ref is None:
            out += [f"### {short}: no kit counterpart chosen", ""]
            out += side_by_side(ROW_ROWS, ours_q, {c: {} for c in names}, names) + [""]
            continue
        kit_q = None
        kit_name = f"{KIT_LIB}__{ref}"
        if all(kit_lib[c].has(kit_name) for c in names):
            kit_q = {}
            for c in names:
                kit_q[c] = row_quantities(figures(kit_lib[c], kit_name))
                kit_q[c]["area"] = float(kit_area(ref))
        out += [f"### {short} vs {ref}" + ("" if kit_q else " (the kit Liberty has no such cell: LEF area only)"), ""]
        if kit_q is None:
            area = float(kit_area(ref))
            kit_q = {c: {"area": area} for c in names}
        out += side_by_side(ROW_ROWS, ours_q, kit_q, names) + [""]
    return "\n".join(out).rstrip("\n") + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write reports/compare.md (rift12t against the kit)")
    ap.add_argument("out", help="markdown file to write")
    ap.add_argument("--lib", default=str(OUR_LIB_DIR), help="folder of our Liberty files")
    ap.add_argument("--lef", default=OUR_LEF, help="our LEF")
    ap.add_argument("--kit-lef", help="kit LEF (default: the one under $PDK_ROOT)")
    args = ap.parse_args(argv)
    try:
        write_atomic(report_text(args.lib, args.lef, args.kit_lef), args.out)
    except (CompareError, LibertyError, AreaError, CheckError, UnknownCell) as err:
        sys.exit(f"error: {err}")
    except OSError as err:
        sys.exit(f"error: {args.out}: {err.strerror or err}")


if __name__ == "__main__":
    main()
