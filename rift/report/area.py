"""Area of the rift12t cells against the sky130_fd_sc_hd cells they replace.

Every size comes from a LEF: ours from the committed lef/rift12t.lef, the
kit's from its own LEF read in place under $PDK_ROOT, so the report can only
state what the views actually say. Our LEF size is cross-checked against the
cell description (sites x site width by row height): a stale LEF fails the
report instead of being reported.

    python3 -m rift.report.area reports/area.md [--lef LEF] [--kit-lef LEF]
"""
import argparse
import os
import re
import sys
from fractions import Fraction

from rift.cells import SHORT_NAMES, UnknownCell, describe
from rift.checks.pdk import CheckError, require_kit, tech_file
from rift.rules.table import TEMPLATE, row_height
from rift.views.files import write_atomic

OUR_LEF = os.path.join("lef", "rift12t.lef")
KIT_LIB = "sky130_fd_sc_hd"
KIT_LEF_REL = f"libs.ref/{KIT_LIB}/lef/{KIT_LIB}.lef"
NM_PER_UM = 1000

# Flop families by name prefix, longest first so "dffr" is not taken for "dff".
FLOP_FAMILIES = ("dedffr", "dedff", "edff", "dffr", "dff")
RESET_FAMILIES = ("dedffr", "dffr")
ENABLE_FAMILIES = ("edff",)
# The kit flop each of ours is measured against, per bit.
KIT_FLOP = {"plain": "dfxtp_1", "reset": "dfrtp_1", "enable": "edfxtp_1"}

# The targets, one row each: cell, what is limited, the limit, and the
# issue's own words. "sites" limits the width in sites; "per_bit" limits the
# area per bit as a multiple of the kit flop's area (KIT_FLOP above).
TARGETS = (
    ("dff_1", "sites", Fraction(11), "dff_1 at most 11 sites"),
    ("dff2_1", "per_bit", Fraction(90, 100), "2-bit bank at most 0.90 x the kit per bit"),
    ("dffr2_1", "per_bit", Fraction(90, 100), "2-bit bank at most 0.90 x the kit per bit"),
    ("dff4_1", "per_bit", Fraction(80, 100), "4-bit bank at most 0.80 x the kit per bit"),
    ("dffr4_1", "per_bit", Fraction(80, 100), "4-bit bank at most 0.80 x the kit per bit (against dfrtp_1)"),
    ("dff8_1", "per_bit", Fraction(75, 100), "8-bit bank at most 0.75 x the kit per bit"),
    ("dffr8_1", "per_bit", Fraction(75, 100), "8-bit bank at most 0.75 x the kit per bit (against dfrtp_1)"),
    ("dffr_1", "per_bit", Fraction(1), "dffr_1 at most dfrtp_1 area"),
    ("dedff_1", "per_bit", Fraction(3, 2), "dual-edge at most 1.5 x dfxtp_1"),
    ("dedffr_1", "per_bit", Fraction(3, 2), "dual-edge at most 1.5 x dfxtp_1 (reset: against dfrtp_1)"),
    ("edff_1", "per_bit", Fraction(6, 5), "enable flop at most 1.20 x edfxtp_1"),
    ("edff2_1", "per_bit", Fraction(1), "2-bit enable bank at most edfxtp_1 per bit"),
    ("edff4_1", "per_bit", Fraction(85, 100), "4-bit enable bank at most 0.85 x edfxtp_1 per bit"),
    ("edff8_1", "per_bit", Fraction(75, 100), "8-bit enable bank at most 0.75 x edfxtp_1 per bit"),
)

# The kit cell nearest in function to each row cell, compared by area.
NEAREST_KIT = {
    "inv_1": "inv_1", "inv_2": "inv_2", "buf_1": "buf_1", "buf_4": "buf_4",
    "tie_1": "conb_1", "tap_1": "tapvpwrvgnd_1", "fill_1": "fill_1", "fill_2": "fill_2",
    "decap_4": "decap_4", "decap_8": "decap_8", "diode_2": "diode_2",
    "nand2_1": "nand2_1", "nand2_2": "nand2_2", "nand3_1": "nand3_1",
    "nor2_1": "nor2_1", "nor2_2": "nor2_2", "nor3_1": "nor3_1",
    "and2_1": "and2_1", "or2_1": "or2_1", "aoi21_1": "a21oi_1", "oai21_1": "o21ai_1",
    "aoi22_1": "a22oi_1", "oai22_1": "o22ai_1",
    "inv_4": "inv_4", "inv_8": "inv_8", "buf_2": "buf_2", "buf_8": "buf_8",
    "clkbuf_2": "clkbuf_2", "clkbuf_4": "clkbuf_4", "clkbuf_8": "clkbuf_8", "dlygate_1": "dlygate4sd3_1",
    "xor2_1": "xor2_1", "xnor2_1": "xnor2_1", "mux2_1": "mux2_1", "ha_1": "ha_1", "fa_1": "fa_1",
}


class AreaError(Exception):
    """The sizes could not be read or do not agree."""


def read_sizes(path):
    """{macro name: (width, height)} in exact um from the SIZE line of every MACRO."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except FileNotFoundError:
        raise AreaError(f"{path}: LEF file missing") from None
    except (OSError, UnicodeDecodeError) as err:
        raise AreaError(f"{path}: cannot read LEF ({err})") from None
    sizes, macro = {}, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and words[:1] == ["END"] and words[1:] == [macro]:
            if macro not in sizes:
                raise AreaError(f"{path}:{number}: MACRO {macro} has no SIZE")
            macro = None
        elif macro and words[:1] == ["SIZE"] and macro not in sizes:
            m = re.fullmatch(r"SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;", line.strip())
            if not m:
                raise AreaError(f"{path}:{number}: malformed SIZE line {line.strip()!r}")
            sizes[macro] = (Fraction(m.group(1)), Fraction(m.group(2)))
    if macro is not None:
        raise AreaError(f"{path}: MACRO {macro} never ends (truncated LEF?)")
    if not sizes:
        raise AreaError(f"{path}: no MACRO with a SIZE found (not a cell LEF?)")
    return sizes


def size_of(sizes, path, macro):
    if macro not in sizes:
        raise AreaError(f"{path}: no MACRO {macro}")
    return sizes[macro]


def kit_lef_path():
    return str(tech_file(KIT_LEF_REL))


def family(name):
    return next((f for f in FLOP_FAMILIES if name.startswith(f)), None)


def kit_ref(name):
    """The kit flop a flop of ours is measured against (KIT_FLOP)."""
    fam = family(name)
    return KIT_FLOP["reset" if fam in RESET_FAMILIES else "enable" if fam in ENABLE_FAMILIES else "plain"]


def bits(cell):
    """Bits of a flop: its D pins. A bank size in the name (dff4_1) must agree."""
    count = sum(1 for pin, _ in cell.pins if re.fullmatch(r"D\d*", pin))
    m = re.fullmatch(rf"{family(cell.name)}(\d*)_\d+", cell.name)
    named = int(m.group(1) or 1) if m else None
    if count == 0 or (named is not None and named != count):
        raise AreaError(f"{cell.name}: {count} D pins, but the name says {named} bits")
    return count


def our_size(cell, sizes, lef):
    """Our LEF size of `cell`, failing when it disagrees with the cell description."""
    width, height = size_of(sizes, lef, cell.full_name)
    site = Fraction(TEMPLATE["site_width"], NM_PER_UM)
    want = (cell.sites * site, Fraction(row_height(), NM_PER_UM))
    if (width, height) != want:
        raise AreaError(f"{lef}: {cell.full_name} SIZE {fmt(width, 3)} BY {fmt(height, 3)} "
                        f"disagrees with its description ({cell.sites} sites = "
                        f"{fmt(want[0], 3)} BY {fmt(want[1], 3)}); regenerate the LEF")
    return width, height


def fmt(value, places):
    return f"{float(value):.{places}f}"


def verdict(kind, measured, limit):
    unit = " sites" if kind == "sites" else " x"
    shown = (lambda v: f"{int(v)}") if kind == "sites" else (lambda v: fmt(v, 2))
    if measured <= limit:
        return f"met: {shown(measured)}{unit} vs {shown(limit)}{unit} target"
    over = (measured / limit - 1) * 100
    return (f"missed: {shown(measured)}{unit} vs {shown(limit)}{unit} target, "
            f"{fmt(over, 0)}% over")


def report_text(lef=OUR_LEF, kit_lef=None):
    kit_lef = kit_lef or kit_lef_path()
    ours, kit = read_sizes(lef), read_sizes(kit_lef)
    kit_area = {}
    for short in KIT_FLOP.values():
        w, h = size_of(kit, kit_lef, f"{KIT_LIB}__{short}")
        kit_area[short] = (w, h, w * h)
    targets = {}
    for name, kind, limit, wording in TARGETS:
        targets.setdefault(name, []).append((kind, limit, wording))

    out = ["# rift12t area report", "",
           "Generated by `python3 -m rift.report.area`. Our sizes are the SIZE lines of "
           f"`{OUR_LEF}` (each checked against the cell's sites x {fmt(Fraction(TEMPLATE['site_width'], NM_PER_UM), 2)} um "
           f"by the {fmt(Fraction(row_height(), NM_PER_UM), 2)} um row); the kit's are read from "
           f"`$PDK_ROOT/$PDK/{KIT_LEF_REL}` (PDK defaults to sky130A).", "",
           "## Kit reference flops", "",
           "| kit cell | width um | height um | area um2 |", "|---|---|---|---|"]
    for short, (w, h, a) in kit_area.items():
        out.append(f"| {KIT_LIB}__{short} | {fmt(w, 3)} | {fmt(h, 3)} | {fmt(a, 2)} |")

    out += ["", "## Flops", "",
            "Ratio per bit: our area per bit over the kit flop's area "
            f"({KIT_FLOP['plain']} for flops without reset, {KIT_FLOP['reset']} for reset flops, "
            f"{KIT_FLOP['enable']} for enable flops).", "",
            "| cell | bits | sites | width um | area um2 | area/bit um2 | kit ref | ratio/bit | target | result |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    flops = [n for n in SHORT_NAMES if family(n)]
    for name in flops + [n for n in targets if n not in SHORT_NAMES]:
        ref = kit_ref(name)
        wanted = targets.get(name, [])
        if name not in SHORT_NAMES:
            for kind, limit, wording in wanted:
                out.append(f"| {name} | | | | | | {ref} | | {wording} | not built yet |")
            continue
        cell = describe(name)
        n = bits(cell)
        w, h = our_size(cell, ours, lef)
        per_bit = w * h / n
        ratio = per_bit / kit_area[ref][2]
        measured = {"sites": Fraction(cell.sites), "per_bit": ratio}
        rows = wanted or [(None, None, "none set")]
        for kind, limit, wording in rows:
            result = verdict(kind, measured[kind], limit) if kind else "no target"
            out.append(f"| {name} | {n} | {cell.sites} | {fmt(w, 3)} | {fmt(w * h, 2)} | "
                       f"{fmt(per_bit, 2)} | {ref} | {fmt(ratio, 2)} | {wording} | {result} |")

    out += ["", "## Row cells beside their nearest kit cells", "",
            f"Our row is {fmt(Fraction(row_height(), NM_PER_UM), 2)} um tall, the kit's "
            f"{fmt(kit_area[KIT_FLOP['plain']][1], 2)} um, so a cell of equal width is larger here.", "",
            "| cell | sites | area um2 | kit cell | kit area um2 | ratio |", "|---|---|---|---|---|---|"]
    for name in SHORT_NAMES:
        if family(name):
            continue
        cell = describe(name)
        w, h = our_size(cell, ours, lef)
        if name not in NEAREST_KIT:
            out.append(f"| {name} | {cell.sites} | {fmt(w * h, 2)} | no kit counterpart chosen yet | | |")
            continue
        kw, kh = size_of(kit, kit_lef, f"{KIT_LIB}__{NEAREST_KIT[name]}")
        out.append(f"| {name} | {cell.sites} | {fmt(w * h, 2)} | {NEAREST_KIT[name]} | "
                   f"{fmt(kw * kh, 2)} | {fmt(w * h / (kw * kh), 2)} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write the rift12t area report (markdown)")
    ap.add_argument("out", help="markdown file to write")
    ap.add_argument("--lef", default=OUR_LEF, help="our LEF (default: the committed one)")
    ap.add_argument("--kit-lef", help=f"kit LEF (default: $PDK_ROOT/$PDK/{KIT_LEF_REL})")
    args = ap.parse_args(argv)
    try:
        if not args.kit_lef:
            require_kit()
        # the whole text is built before the output path is touched
        write_atomic(report_text(args.lef, args.kit_lef), args.out)
    except (AreaError, CheckError, UnknownCell) as err:
        sys.exit(f"error: {err}")
    except OSError as err:
        sys.exit(f"error: {args.out}: {err.strerror or err}")


if __name__ == "__main__":
    main()
