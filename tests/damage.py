"""Make damaged copies of good views in a temporary folder (never the sources)."""
import re
import shutil
from pathlib import Path

import klayout.db as kdb

from rift.rules.table import LAYERS


def relabel_gds(src, dst, cell, remove=(), add=None):
    """Copy `src` to `dst` with the texts named in `remove` (and their pin
    shapes) taken out of `cell` and, optionally, one text added."""
    layout = kdb.Layout()
    layout.read(str(src))
    top = layout.cell(cell)
    for name, (ln, dt) in LAYERS.items():
        if not name.endswith(".label"):
            continue
        shapes = top.shapes(layout.layer(ln, dt))
        doomed = [s for s in shapes.each() if s.is_text() and s.text_string in remove]
        for s in doomed:
            pin_ln, pin_dt = LAYERS[name.replace(".label", ".pin")]
            pins = top.shapes(layout.layer(pin_ln, pin_dt))
            for p in [p for p in pins.each() if p.bbox().contains(s.text_pos)]:
                pins.erase(p)
            shapes.erase(s)
    if add:
        ln, dt = LAYERS[add["layer"]]
        pos = kdb.DPoint(add["x"], add["y"]).to_itype(layout.dbu)
        top.shapes(layout.layer(ln, dt)).insert(kdb.Text(add["text"], kdb.Trans(pos)))
    layout.write(str(dst))


def swap_in_text(text, a, b):
    """Swap two whole-word pin names in a port list line."""
    return re.sub(rf"\b({re.escape(a)}|{re.escape(b)})\b", lambda m: b if m.group(1) == a else a, text)


def permute_view(view, paths, cell, a, b, tmp):
    """Copy the named view with pins a and b exchanged in its port order only."""
    src = paths[view]
    dst = tmp / src.name
    text = src.read_text()
    if view == "schematic":
        text = re.sub(rf"^(\.subckt {cell} .*)$", lambda m: swap_in_text(m.group(1), a, b), text, flags=re.M)
    elif view == "Verilog":
        text = re.sub(rf"(module\s+{cell}\s*\()(.*?)(\);)",
                      lambda m: m.group(1) + swap_in_text(m.group(2), a, b) + m.group(3), text, flags=re.S)
    elif view == "LEF":
        macro = re.search(rf"^MACRO {cell}\n.*?^END {cell}\n", text, re.M | re.S)
        body = macro.group(0)
        blocks = {p: re.search(rf"^  PIN {p}\n.*?^  END {p}\n", body, re.M | re.S).group(0) for p in (a, b)}
        body = body.replace(blocks[a], "\0A").replace(blocks[b], blocks[a]).replace("\0A", blocks[b])
        text = text[:macro.start()] + body + text[macro.end():]
    elif view == "Magic":
        index = {p: re.search(rf"^flabel .* {p}\nport (\d+) ", text, re.M).group(1) for p in (a, b)}
        text = re.sub(rf"^(flabel .* ({a}|{b})\nport )(\d+) ",
                      lambda m: m.group(1) + index[b if m.group(2) == a else a] + " ", text, flags=re.M)
    else:
        raise ValueError(view)
    dst.write_text(text)
    shutil.copymode(src, dst)
    return dst


def swap_labels(src, dst, cell, a, b):
    """Copy `src` to `dst` with the texts a and b of `cell` exchanged (the
    shapes stay). Returns where each text stood, in um."""
    layout = kdb.Layout()
    layout.read(str(src))
    top = layout.cell(cell)
    where = {}
    for name, (ln, dt) in LAYERS.items():
        if not name.endswith(".label"):
            continue
        for s in top.shapes(layout.layer(ln, dt)).each():
            if s.is_text() and s.text_string in (a, b):
                p = s.text_dpos
                where[s.text_string] = f"({p.x:.3f}, {p.y:.3f})"
                s.text_string = b if s.text_string == a else a
    if set(where) != {a, b}:
        raise ValueError(f"{cell}: labels {a} and {b} not both found")
    layout.write(str(dst))
    return where


def move_lef_pin(src, dst, name, pin, dx):
    """Copy the LEF `src` to `dst` with every RECT of one pin of one macro
    shifted by dx um in x; returns the first RECT as moved. A macro, pin or
    RECT that is not there is an error: a damage that changes nothing
    proves nothing."""
    text = Path(src).read_text()
    macro = re.search(rf"^MACRO {re.escape(name)}\n.*?^END {re.escape(name)}\n", text, re.M | re.S)
    if macro is None:
        raise ValueError(f"{src}: no MACRO {name}")
    block = re.search(rf"^  PIN {re.escape(pin)}\n.*?^  END {re.escape(pin)}\n", macro.group(0), re.M | re.S)
    if block is None:
        raise ValueError(f"{src}: MACRO {name} has no PIN {pin}")

    def shift(m):
        x1, y1, x2, y2 = (float(v) for v in m.groups())
        return f"RECT {x1 + dx:.3f} {y1:.3f} {x2 + dx:.3f} {y2:.3f} ;"
    moved, count = re.subn(r"RECT (\S+) (\S+) (\S+) (\S+) ;", shift, block.group(0))
    if count == 0:
        raise ValueError(f"{src}: PIN {pin} of MACRO {name} has no RECT")
    body = macro.group(0).replace(block.group(0), moved)
    Path(dst).write_text(text[:macro.start()] + body + text[macro.end():])
    return re.search(r"RECT .*;", moved).group(0)


def set_device_property(text, instance, key, value):
    """SPICE text with `key=` of the device `instance` (the first word of its
    line) set to `value`, nothing else changed. A device that is not there,
    is there twice, or has no such property is an error: a damage that
    changes nothing proves nothing."""
    lines = text.splitlines(keepends=True)
    at = [i for i, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(at) != 1:
        raise ValueError(f"device {instance}: {len(at)} lines, expected one")
    line, count = re.subn(rf"(?<=\s){re.escape(key)}=\S+", f"{key}={value}", lines[at[0]])
    if count != 1:
        raise ValueError(f"device {instance}: {count} '{key}=' properties, expected one")
    lines[at[0]] = line
    return "".join(lines)


def swap_subckt_ports(text, cell, a, b):
    """SPICE text with ports a and b exchanged in the .subckt line of `cell`
    only (its body, and every other line, unchanged)."""
    pattern = rf"^\.subckt {re.escape(cell)} .*$"
    heads = re.findall(pattern, text, flags=re.M | re.I)
    if len(heads) != 1 or not {a, b} <= set(heads[0].split()[2:]):
        raise ValueError(f".subckt {cell}: {len(heads)} lines, or {a} and {b} not both its ports")
    return re.sub(pattern, lambda m: swap_in_text(m.group(0), a, b), text, flags=re.M | re.I)


def spef_names(text):
    """{*index: name} of a SPEF's name map (the lines before its ports and nets)."""
    return dict(re.findall(r"^(\*\d+) (\S+)$", text.split("*PORTS")[0].split("*D_NET")[0], re.M))


def spef_nets(text):
    """{net name: (start, end) of its *D_NET ... *END block} of a SPEF with a name map."""
    names = spef_names(text)
    out = {}
    for m in re.finditer(r"^\*D_NET (\*\d+) .*?^\*END\n", text, re.M | re.S):
        out[names.get(m[1], m[1])] = (m.start(), m.end())
    return out


def without_net(text, net):
    """SPEF text without the *D_NET block of one net (a KeyError if it has none)."""
    start, end = spef_nets(text)[net]
    return text[:start] + text[end:]


def spef_driver(text, net):
    """The driver of one net, by the SPEF's own *CONN directions, as OpenSTA
    names it (inst/pin, or the port): the instance pin marked O or the port
    marked I. A net with no such connection, or two, is an error."""
    names = spef_names(text)
    start, end = spef_nets(text)[net]
    conn = text[start:end].split("*CONN\n", 1)[1].split("*CAP", 1)[0]
    drivers = []
    for kind, node, direction in re.findall(r"^\*([IP]) (\S+) ([IOB])\b", conn, re.M):
        if (kind, direction) in (("I", "O"), ("P", "I")):
            ref, _, pin = node.partition(":")
            name = names.get(ref, ref)
            drivers.append(f"{name}/{pin}" if kind == "I" else name)
    if len(drivers) != 1:
        raise ValueError(f"net {net}: drivers {drivers} in its *CONN, expected one")
    return drivers[0]
