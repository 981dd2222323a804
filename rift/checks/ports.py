"""One pin order everywhere: the ASCII sort of the pin names.

netgen reorders ports silently, so each view's order is read here on its own
and compared with the sorted list; a difference names the view. The label
audit rejects any text that is not one of the cell's pins (a stray 'gnd' on
the substrate, a '!' global) even where extraction would hide it.
"""
import re
from pathlib import Path

import klayout.db as kdb

from rift.checks.lvs import subckt_ports
from rift.checks.pdk import CheckError, require_file
from rift.rules.table import LAYERS

LABEL_LAYERS = {name: LAYERS[name] for name in LAYERS if name.endswith(".label")}


def mag_ports(path):
    """Port names of a .mag in port-index order."""
    text = require_file(path, "Magic view").read_text()
    found = re.findall(r"^flabel \S+ (?:\S+ ){10}(\S+)\nport (\d+) ", text, re.M)
    if not found:
        raise CheckError(f"{path}: no ports")
    by_index = {}
    for name, index in found:
        by_index.setdefault(int(index), name)
    return [by_index[i] for i in sorted(by_index)]


def lef_ports(path, cell):
    text = require_file(path, "LEF").read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}", text, re.M | re.S)
    if not m:
        raise CheckError(f"{path}: no MACRO {cell}")
    return re.findall(r"^\s*PIN (\S+)", m.group(1), re.M)


def verilog_ports(path, cell):
    """Ports of the module with USE_POWER_PINS defined (the full list)."""
    text = require_file(path, "Verilog model").read_text()
    m = re.search(rf"module\s+{re.escape(cell)}\s*\((.*?)\);", text, re.S)
    if not m:
        raise CheckError(f"{path}: no module {cell}")
    body = re.sub(r"//.*", "", m.group(1))
    body = re.sub(r"`(ifdef|ifndef|else|endif)\b\s*\w*", "", body)
    return [re.sub(r"^(input|output|inout)\s+(wire\s+)?", "", p.strip()).split()[-1]
            for p in body.split(",") if p.strip()]


def compare(cell, expected, views):
    """[message] for each view whose order differs from `expected`."""
    problems = []
    for view, ports in views.items():
        if ports != expected:
            problems.append(f"{cell}: port order of the {view} view is {' '.join(ports)}, "
                            f"expected {' '.join(expected)}")
    return problems


def audit_labels(gds, cell, pins):
    """[message] for every text in the cell that is not one of its pins."""
    layout = kdb.Layout()
    layout.read(str(require_file(gds, "GDS")))
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"{gds}: no cell {cell}")
    problems = []
    for name, (ln, dt) in LABEL_LAYERS.items():
        for shape in top.shapes(layout.layer(ln, dt)).each():
            if not shape.is_text():
                continue
            text = shape.text_string
            if "!" in text:
                problems.append(f"{cell}: label '{text}' on {name} uses the '!' global form")
            elif text not in pins:
                p = shape.text_pos
                problems.append(f"{cell}: label '{text}' on {name} at ({p.x / 1000:.3f}, {p.y / 1000:.3f}) "
                                f"is not a pin of the cell")
    return problems


def view_orders(cell, schematic, lef, verilog, mag, extracted=None):
    views = {"schematic": subckt_ports(schematic, cell), "LEF": lef_ports(lef, cell),
             "Verilog": verilog_ports(verilog, cell), "Magic": mag_ports(mag)}
    if extracted is not None:
        views["extracted"] = subckt_ports(extracted, cell)
    return views
