"""One Markdown datasheet per cell, from the views the project already has.

Nothing in a datasheet is typed here: the function and truth table come
from the cell description and its Verilog model, the pins from the cell and
the Liberty files, the size from the LEF (checked against the description,
as in rift.report.area), the devices from the schematic, the timing and
energy from the Liberty files at the comparison point of
rift.report.compare, the checks from the cell's sign-off report, and the
reasons from the schematic's header and docs/flops.md. A picture of the
layout, rendered from the GDS with KLayout, goes to the build folder and is
linked, not committed.

    python3 -m rift.report.datasheet docs/cells [--lib DIR] [--lef LEF] [--reports DIR]
                                     [--pictures DIR --gds GDS] [--cells NAME ...]
"""
from __future__ import annotations

import argparse
import itertools
import re
from pathlib import Path

from rift.cells import SHORT_NAMES, UnknownCell, describe
from rift.char.kinds import CLOCK, classify
from rift.char.liberty import OUTPUT_CAPACITANCE
from rift.char.measure import evaluate
from rift.checks.models import describe_set
from rift.checks.pdk import CheckError, require_kit, tech_file
from rift.report.area import OUR_LEF, AreaError, bits, family, fmt, our_size, read_sizes
from rift.report.compare import (FF_PER_PF, FJ_PER_PJ, OUR_LIB_DIR, POINT_LOAD, POINT_SLEW, PS_PER_NS,
                                 CompareError, figures, our_libraries, show)
from rift.report.liberty_read import LibertyError
from rift.views.files import atomic_path, one_line_errors, staged_folder

SCHEMATICS = Path("schematics")
REPORTS = Path("reports")
FLOPS_DOC = Path("docs") / "flops.md"
WHY_SECTION = "## Circuits and why"
PICTURES_FROM_DOCS = "../../build/pictures"   # docs/cells -> build/pictures
LYP_REL = "libs.tech/klayout/tech/{pdk}.lyp"
PX_PER_UM = 100
MARGIN_UM = 0.3            # picture border around the cell
SCALE_BAR_UM = 1.0
SCALE_BAR_BELOW_UM = 0.35  # the scale bar sits this far under the cell
PS, FF, FJ = PS_PER_NS, FF_PER_PF, FJ_PER_PJ


class DatasheetError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: {what} missing") from None
    except (OSError, UnicodeDecodeError) as err:
        raise DatasheetError(f"{path}: cannot read {what} ({err})") from None


# ---------------------------------------------------------------- schematic

def schematic(path, subckt):
    """(header comment lines, devices) of one .subckt; a device is
    (name, [nets], model, {param: value})."""
    text = read_text(path, "schematic")
    lines, header, body, inside, found = [], [], [], False, False
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if not inside and words[0].lower() == ".subckt":
            if words[1:2] != [subckt]:
                raise DatasheetError(f"{path}: .subckt {words[1] if len(words) > 1 else '?'} is not {subckt}")
            inside = found = True
        elif not inside and line.startswith("*"):
            header.append(line[1:].rstrip())
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside and not line.startswith("*"):
            body.append((number, words))
    if inside or not found:
        raise DatasheetError(f"{path}: no complete .subckt {subckt}")
    devices = []
    for number, words in body:
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        if words[0][0].upper() == "X":
            if len(plain) < 2:
                raise DatasheetError(f"{path}:{number}: instance {words[0]} has no model")
            devices.append((words[0], plain[:-1], plain[-1], params))
        elif words[0][0].upper() == "R" and len(plain) == 3:
            devices.append((words[0], plain[:2], "resistor", {"value": plain[2]}))
        else:
            raise DatasheetError(f"{path}:{number}: cannot read device line {' '.join(words)!r}")
    return header, devices


def is_mos(device):
    return re.search(r"[np]fet", device[2]) is not None


def device_lines(devices, path):
    mos = [d for d in devices if is_mos(d)]
    other = [d for d in devices if d not in mos]
    out = []
    if not devices:
        return ["No devices."]
    counts = {}
    for _, _, model, params in mos:
        n, w = counts.get(model, (0, 0.0))
        counts[model] = (n + 1, w + float(params.get("w", "nan")))
    if mos:
        out += [f"{len(mos)} transistors: " + "; ".join(
                    f"{n} {model} (total W {fmt(w, 3)} um)" for model, (n, w) in sorted(counts.items())) + ".", "",
                "| device | model | drain | gate | source | body | W (um) | L (um) |",
                "|---|---|---|---|---|---|---|---|"]
        for name, nets, model, params in mos:
            if len(nets) != 4 or "w" not in params or "l" not in params:
                raise DatasheetError(f"{path}: transistor {name} needs 4 nets, w and l")
            out.append(f"| {name} | {model} | " + " | ".join(nets) + f" | {params['w']} | {params['l']} |")
    if other:
        out += ([""] if out else []) + ["| device | model | nets | parameters |", "|---|---|---|---|"]
        for name, nets, model, params in other:
            out.append(f"| {name} | {model} | {' '.join(nets)} | "
                       + " ".join(f"{k}={v}" for k, v in params.items()) + " |")
    return out


# ---------------------------------------------------------------- function

def truth_table(cell):
    kind = classify(cell)
    inputs = [p for p, d in cell.pins if d == "input"]
    if kind.kind == "physical":
        return [f"No logic function ({cell.function})."]
    if kind.kind in ("constant", "combinational"):
        outs = sorted(kind.functions)
        rows = ["| " + " | ".join(inputs + outs) + " |", "|" + "---|" * (len(inputs) + len(outs))]
        for levels in itertools.product((0, 1), repeat=len(inputs)):
            state = dict(zip(inputs, levels))
            rows.append("| " + " | ".join([str(v) for v in levels]
                                          + [str(evaluate(kind.functions[o], state)) for o in outs]) + " |")
        return [f"Liberty function: " + ", ".join(f"{o} = {kind.functions[o]}" for o in outs) + ".", ""] + rows
    # flops: the standard table, derived from the model's edges and reset
    d, q = ("D", "Q") if len(kind.bits) == 1 else ("Di", "Qi")
    capture = "rising or falling" if kind.dual_edge else "rising"
    edge = "↑ or ↓" if kind.dual_edge else "↑"
    other = "0 or 1 (no edge)" if kind.dual_edge else "0, 1 or ↓"
    head = ([kind.reset] if kind.reset else []) + [CLOCK, d, f"{q} next"]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lead = ["1"] if kind.reset else []
    if kind.reset:
        rows.append("| 0 | x | x | 0 (asynchronous clear) |")
    rows += [f"| {' | '.join(lead + [edge, '0'])} | 0 |",
             f"| {' | '.join(lead + [edge, '1'])} | 1 |",
             f"| {' | '.join(lead + [other, 'x'])} | {q} (holds) |"]
    pairs = ", ".join(f"{a} to {b}" for a, b in kind.bits)
    intro = f"{q} takes {d} at the {capture} edge of {CLOCK}"
    if len(kind.bits) > 1:
        intro += f", for every bit i ({pairs}), all on one {CLOCK}"
    if kind.reset:
        cleared = "every bit" if len(kind.bits) > 1 else q
        intro += f"; {kind.reset} low clears {cleared} whatever {CLOCK} does"
    return [intro + ".", ""] + rows


# ---------------------------------------------------------------- reasons

def why_lines(cell, header, devices):
    out = ["From the schematic's header (`" + str(SCHEMATICS / f"{cell.full_name}.spice") + "`):", ""]
    # a code block keeps the header's column layout
    out += ["```text"] + (header or ["(no header)"]) + ["```"]
    if not family(cell.name):
        return out
    text = read_text(FLOPS_DOC, "flop design notes")
    if WHY_SECTION not in text:
        raise DatasheetError(f"{FLOPS_DOC}: no section {WHY_SECTION!r}")
    section = text.split(WHY_SECTION, 1)[1].split("\n## ", 1)[0]
    blocks = [b.strip() for b in section.strip().split("\n\n") if b.strip()]
    table = next((b for b in blocks if b.startswith("|")), None)
    if table is None:
        raise DatasheetError(f"{FLOPS_DOC}: no table in {WHY_SECTION!r}")
    rows = table.splitlines()
    mine = [r for r in rows[2:] if cell.name in [n.strip() for n in r.strip("|").split("|")[0].split(",")]]
    if len(mine) != 1:
        raise DatasheetError(f"{FLOPS_DOC}: {len(mine)} rows for {cell.name} in {WHY_SECTION!r}, want 1")
    # the notes' device count must be the schematic's transistors (the zero-ohm tap
    # shorts are not devices), or the notes describe another circuit
    transistors = sum(1 for d in devices if is_mos(d))
    columns = [c.strip() for c in mine[0].strip().strip("|").split("|")]
    names = [n.strip() for n in columns[0].split(",")]
    counts = [c.strip() for c in columns[-1].split("/")]
    if len(counts) == len(names) and counts[names.index(cell.name)] != str(transistors):
        raise DatasheetError(f"{FLOPS_DOC}: {cell.name} has {counts[names.index(cell.name)]} devices there, "
                             f"{transistors} transistors in its schematic")
    dual = classify(cell).dual_edge
    # notes on the dual-edge flops belong to their datasheets only
    notes = [b for b in blocks if not b.startswith("|") and (dual or not ("dual-edge" in b or "dedff" in b))]
    out += ["", f"From `{FLOPS_DOC}` ({WHY_SECTION[3:]}):", ""] + rows[:2] + mine
    for note in notes:
        out += ["", " ".join(note.split())]
    return out


# ---------------------------------------------------------------- figures

def output_pins(cell, libs):
    """{corner: {output pin: (own capacitance pF, max_capacitance pF)}} from
    the Liberty files; an output without either fails (a stale Liberty),
    except that a constant output (a tie's) has no load characterized on it
    and so no max_capacitance (None)."""
    out = {}
    for c, lib in libs.items():
        out[c] = {}
        for pin in lib.cell(cell.full_name).all("pin"):
            if pin.get("direction") != "output":
                continue
            values = []
            for attr in (OUTPUT_CAPACITANCE, "max_capacitance"):
                value = pin.get(attr)
                if value is None and attr == "max_capacitance" and pin.get("function", "").strip('"') in ("0", "1"):
                    values.append(None)
                    continue
                try:
                    values.append(float(value))
                except (TypeError, ValueError):
                    raise DatasheetError(f"{lib.path}:{pin.line}: {cell.full_name} output {pin.name} has "
                                         f"{attr} {value!r}, not a number (stale Liberty?)") from None
            out[c][pin.name] = tuple(values)
    return out


def pin_table(cell, figs, outputs):
    names = list(figs)
    pg_types = {c: figs[c].pg for c in names}
    # the loads scale with drive, not corner: one column when the corners agree
    same = len({tuple(sorted((p, v[1]) for p, v in outputs[c].items())) for c in names}) == 1
    load_corners = names[:1] if same else names
    load_heads = ["max load (fF)"] if same else [f"max load {c} (fF)" for c in names]
    out = ["| pin | direction | " + " | ".join(f"capacitance {c} (fF)" for c in names) + " | "
           + " | ".join(load_heads) + " |",
           "|---|---|" + "---|" * (len(names) + len(load_heads))]
    for pin in cell.pin_order():
        direction = cell.direction(pin)
        if direction == "inout":
            types = {pg_types[c].get(pin) for c in names}
            if None in types or len(types) != 1:
                raise DatasheetError(f"{cell.full_name}: pg_pin {pin} missing or unlike across corners "
                                     "in the Liberty files")
            direction = f"supply ({types.pop()})"
        caps = [figs[c].caps.get(pin, outputs[c].get(pin, (None, None))[0]) for c in names]
        loads = [outputs[c].get(pin, (None, None))[1] for c in load_corners]
        out.append(f"| {pin} | {direction} | " + " | ".join(show(v, FF, 2) for v in caps) + " | "
                   + " | ".join(show(v, FF, 1) for v in loads) + " |")
    return out


def arc_label(a):
    return f"{a['related']} to {a['pin']} ({a['type']})"


def figure_table(figs):
    """Every arc, check and energy of the cell at the comparison point, per corner."""
    names = list(figs)
    first = figs[names[0]]
    for c in names[1:]:
        if ([(a["pin"], a["related"], a["type"]) for a in figs[c].arcs]
                != [(a["pin"], a["related"], a["type"]) for a in first.arcs]
                or [(k["pin"], k["related"], k["type"]) for k in figs[c].checks]
                != [(k["pin"], k["related"], k["type"]) for k in first.checks]):
            raise DatasheetError(f"{first.name}: the Liberty files of {names[0]} and {c} "
                                 "have different timing groups")
    rows = []

    def add(label, getter, scale, places):
        values = [getter(figs[c]) for c in names]
        if all(v is None for v in values):
            return
        rows.append(f"| {label} | " + " | ".join(show(v, scale, places) for v in values) + " |")

    for n, a in enumerate(first.arcs):
        for key, word in (("cell_rise", "delay, output rising"), ("cell_fall", "delay, output falling"),
                          ("rise_transition", "transition, output rising"),
                          ("fall_transition", "transition, output falling")):
            add(f"{arc_label(a)}: {word} (ps)", lambda f, n=n, key=key: f.arcs[n][key], PS, 1)
    for n, k in enumerate(first.checks):
        for key in ("rise", "fall"):
            add(f"{k['type']} of {k['pin']} to {k['related']}, {k['pin']} {key} (ps)",
                lambda f, n=n, key=key: f.checks[n][key], PS, 1)
    for n, p in enumerate(first.powers):
        for key in ("rise", "fall"):
            what = f"{p['pin']} {key}" + (f" from {p['related']}" if p["related"] else ", no output change")
            what += f", when {p['when']}" if p["when"] else ""
            add(f"internal energy, {what} (fJ)",
                lambda f, n=n, key=key: f.powers[n][key] if n < len(f.powers) else None, FJ, 2)
    add("leakage, mean over states (nW)", lambda f: f.leakage, 1, None)
    head = ["| quantity | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    return head + rows


# ---------------------------------------------------------------- the sheet

def datasheet_text(cell, libs, lef=OUR_LEF, reports=REPORTS, sizes=None):
    full = cell.full_name
    figs = {c: figures(lib, full) for c, lib in libs.items()}
    liberty_pins = {c: sorted(figs[c].pg) + sorted(p.name for p in lib.cell(full).all("pin"))
                    for c, lib in libs.items()}
    for c, pins in liberty_pins.items():
        if sorted(pins) != sorted(cell.pin_order()):
            raise DatasheetError(f"{libs[c].path}: {full} has pins {' '.join(sorted(pins))}, the cell "
                                 f"{' '.join(cell.pin_order())} (stale Liberty?)")
    sizes = sizes or read_sizes(lef)
    w, h = our_size(cell, sizes, lef)
    area = w * h
    for c, f in figs.items():
        if f.area is None or abs(f.area - float(area)) > 1e-6 * float(area):
            raise DatasheetError(f"{libs[c].path}: {full} area {f.area} disagrees with the LEF "
                                 f"{fmt(area, 4)} um2 (stale Liberty?)")
    models = describe_set()
    for c, lib in libs.items():
        if f"Models: {models}," not in lib.text:
            raise DatasheetError(f"{lib.path}: header names no 'Models: {models}' (stale Liberty?)")
    header, devices = schematic(SCHEMATICS / f"{full}.spice", full)
    report = Path(reports) / f"{full}.md"
    checks = read_text(report, "sign-off report (make report writes it)").splitlines()
    if not checks or checks[0].strip() != f"# {full}":
        raise DatasheetError(f"{report}: does not start with '# {full}'")
    size = [f"- {cell.sites} site{'s' if cell.sites > 1 else ''}, {fmt(w, 3)} x {fmt(h, 3)} um = {fmt(area, 4)} um2 (from `{OUR_LEF}`)"]
    if family(cell.name):
        n = bits(cell)
        size.append(f"- {n} bit{'s' if n > 1 else ''}: {fmt(area / n, 4)} um2 per bit")
    out = [f"# {full}", "",
           f"Generated by `python3 -m rift.report.datasheet`; do not edit. {cell.function[0].upper()}"
           f"{cell.function[1:]}.", "",
           f"Characterized on the kit's {models} (stated in each Liberty file's header).", "",
           f"![{full} layout]({PICTURES_FROM_DOCS}/{full}.png)", "",
           "(The picture is rendered from the GDS into `build/pictures/` by `make`, every pin named at "
           f"its label, with a {SCALE_BAR_UM:g} um scale bar under the cell; it is not committed.)", "",
           "## Function", ""] + truth_table(cell)
    out += ["", "## Pins", "", "In the one ASCII order every view carries, from the Liberty files. "
            "Capacitance: an input's pin capacitance (mean of rise and fall); an output's own "
            f"capacitance (`{OUTPUT_CAPACITANCE}`, mean of held high and held low), which its delays "
            "already include. Max load: an output's drive, its `max_capacitance`, the largest load "
            "it is characterized into (none on a tie's constant outputs, which no load is "
            "characterized on).", ""] + pin_table(cell, figs, output_pins(cell, libs))
    out += ["", "## Size", ""] + size
    out += ["", "## Devices", "", f"From `{SCHEMATICS / (full + '.spice')}`.", ""] + device_lines(devices, SCHEMATICS / f"{full}.spice")
    out += ["", "## Timing and energy", "",
            f"From the Liberty files (`{Path(next(iter(libs.values())).path).parent}/`) at input transition {fmt(POINT_SLEW, 3)} ns and "
            f"output load {fmt(POINT_LOAD, 4)} pF (the point of `reports/compare.md`), interpolated in "
            "each table. Constraints at that transition on both pins; the kit's counterparts are in "
            f"`reports/compare.md`. Characterized with ngspice on {describe_set()}, the kit's "
            "corner section of each column's process corner.", ""] + figure_table(figs)
    out += ["", "## Sign-off", "", f"From `{report}`:", ""] + [l for l in checks[1:] if l.strip()]
    out += ["", "## Circuit and why", ""] + why_lines(cell, header, devices)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- pictures

def read_gds(gds, cells):
    """The GDS as a klayout.db Layout, every cell of `cells` in it; checked
    before anything is written."""
    if not Path(gds).is_file():
        raise DatasheetError(f"{gds}: GDS missing (make gds)")
    import klayout.db as kdb
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise DatasheetError(f"{gds}: cannot read GDS ({str(err).splitlines()[0]})") from None
    for cell in cells:
        if layout.cell(cell.full_name) is None:
            raise DatasheetError(f"{gds}: no cell {cell.full_name}")
    return layout


def pin_texts(layout, top, pins):
    """(pin, x, y in um) of each text in `top` that names one of `pins`: the
    labels as the GDS holds them."""
    out = []
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each():
            if shape.is_text() and shape.text_string in pins:
                pos = shape.dtext.trans.disp
                out.append((shape.text_string, pos.x, pos.y))
    return sorted(set(out))


def qt_application():
    """The process's Qt application object, made if there is none. A layout
    view starts Qt timers (show_layout does), and Qt can run a timer only in
    a thread that has an event dispatcher, which the application object
    creates; the standalone klayout module makes none, so without one Qt
    prints 'QObject::startTimer: Timers can only be used with threads
    started with QThread'."""
    from klayout.QtCore import QCoreApplication
    global _QT_APP
    _QT_APP = QCoreApplication.instance() or QCoreApplication([])
    return _QT_APP


_QT_APP = None


def render_pictures(gds, cells, out_dir, layout=None):
    """One PNG per cell, drawn by KLayout with the kit's layer colours, every
    pin named where its label lies, and a scale bar below."""
    layout = layout or read_gds(gds, cells)
    lyp = tech_file(LYP_REL)
    qt_application()
    import klayout.db as kdb
    import klayout.lay as klay   # Qt behind it; loaded only when pictures are asked for
    view = klay.LayoutView()
    try:
        view.show_layout(layout, True)
        view.load_layer_props(str(lyp))
        view.set_config("grid-visible", "false")
        # the pins are named by marks of our own, in one light colour: the
        # layout's own texts take each layer's colour and vanish on li1 and met1
        view.set_config("text-visible", "false")
        view.set_config("ruler-color", "#ffffff")
        for cell in cells:
            target = layout.cell(cell.full_name)
            view.select_cell(target.cell_index(), 0)
            view.max_hier()
            view.clear_annotations()
            box = target.dbbox()
            for pin, x, y in pin_texts(layout, target, set(cell.pin_order())):
                mark = klay.Annotation()
                mark.p1 = mark.p2 = kdb.DPoint(x, y)
                mark.style = klay.Annotation.StyleCrossStart
                mark.fmt = pin
                view.insert_annotation(mark)
            bar = klay.Annotation()
            bar.p1 = kdb.DPoint(box.left, box.bottom - SCALE_BAR_BELOW_UM)
            bar.p2 = kdb.DPoint(box.left + SCALE_BAR_UM, box.bottom - SCALE_BAR_BELOW_UM)
            bar.style = klay.Annotation.StyleRuler
            bar.fmt = f"{SCALE_BAR_UM:g} um"
            view.insert_annotation(bar)
            frame = kdb.DBox(box.left - MARGIN_UM, box.bottom - 2 * SCALE_BAR_BELOW_UM,
                             box.right + MARGIN_UM, box.top + MARGIN_UM)
            view.zoom_box(frame)
            width, height = (round(v * PX_PER_UM) for v in (frame.width(), frame.height()))
            with atomic_path(Path(out_dir) / f"{cell.full_name}.png", suffix=".png") as tmp:
                view.save_image(tmp, width, height)
    finally:
        view._destroy()


@one_line_errors(DatasheetError, CompareError, LibertyError, AreaError, CheckError, UnknownCell)
def main(argv=None):
    ap = argparse.ArgumentParser(description="Write one Markdown datasheet per cell")
    ap.add_argument("out", help="folder of the datasheets (docs/cells)")
    ap.add_argument("--lib", default=str(OUR_LIB_DIR), help="folder of our Liberty files")
    ap.add_argument("--lef", default=OUR_LEF)
    ap.add_argument("--reports", default=str(REPORTS), help="folder of the per-cell sign-off reports")
    ap.add_argument("--pictures", help="also render layout PNGs into this folder")
    ap.add_argument("--gds", help="GDS the pictures are drawn from")
    ap.add_argument("--cells", nargs="+", default=SHORT_NAMES)
    args = ap.parse_args(argv)
    if bool(args.pictures) != bool(args.gds):
        ap.error("--pictures and --gds go together")
    # the Liberty headers name the kit's models and the pictures take its colours
    require_kit()
    cells = [describe(n) for n in args.cells]
    libs = our_libraries(args.lib)
    sizes = read_sizes(args.lef)
    # every input is read and every sheet built before any file is touched
    texts = {c.full_name: datasheet_text(c, libs, args.lef, args.reports, sizes) for c in cells}
    layout = read_gds(args.gds, cells) if args.pictures else None
    with staged_folder(args.out) as sheets:
        for name, text in texts.items():
            (sheets / f"{name}.md").write_text(text)
        if args.pictures:
            with staged_folder(args.pictures) as pictures:
                render_pictures(args.gds, cells, pictures, layout)
    if args.cells == SHORT_NAMES:
        for stale in sorted(Path(args.out).glob(f"{cells[0].full_name.split('__')[0]}__*.md")):
            if stale.stem not in texts:
                stale.unlink()
                print(f"removed {stale} (no such cell)")


if __name__ == "__main__":
    main()
