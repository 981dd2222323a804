"""Rail-fold proof: every rail node, at any depth, is the top-level rail by metal.

After "! considered harmful" (shared/references/002): rails that merge
higher up are named VGND, VGND_1, ...; a simulator may fold them by name,
but a whole block must not need to. This script reads a block's extracted
hierarchical SPICE netlist (Magic ext2spice, made with every well and
substrate tap erased so nets join through li1, metal and contacts alone:
block/magic_block.tcl), follows every instance down the hierarchy, and
proves that each node whose name is a global base name or base_N (at any
depth, port or not) lands on the top-level port of that base name. Any node
that does not, and so would only fold by name, is reported by its full
hierarchical path with the node it really landed on, and the check fails.

    python3 -m rift.block.railfold NETLIST TOP [--globals VGND VPWR]
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from rift.checks.lvs import spice_lines

GLOBALS = ("VGND", "VPWR")


class RailFoldError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)   # (instance name, [nodes], subckt name)
    nodes: set = field(default_factory=set)          # every node named inside


@dataclass(frozen=True)
class Unfolded:
    path: str        # hierarchical path of the node, e.g. bank_c/VGND
    landed_on: str   # the top-level node it really belongs to
    base: str

    def __str__(self):
        return f"{self.path}: lands on top-level node '{self.landed_on}', not on {self.base} (folds only by name)"


def unescape(name: str) -> str:
    """Magic escapes bus brackets (count\\[0\\]); compare names without it."""
    return name.replace("\\[", "[").replace("\\]", "]")


def read_netlist(path: Path) -> dict:
    try:
        lines = spice_lines(path)
    except OSError as err:
        raise RailFoldError(f"{path}: cannot read netlist ({err.strerror})") from None
    subckts, current = {}, None
    for number, line in enumerate(lines, 1):
        words = [unescape(w) for w in line.split()]
        key = words[0].lower()
        if key == ".subckt":
            if current is not None or len(words) < 2:
                raise RailFoldError(f"{path}: malformed .subckt (logical line {number}): {line[:60]}")
            current = Subckt(words[1], words[2:], nodes=set(words[2:]))
        elif key == ".ends":
            if current is None:
                raise RailFoldError(f"{path}: .ends without .subckt (logical line {number})")
            subckts[current.name] = current
            current = None
        elif current is not None and key[0] in "xmrcdq":
            nodes = [w for w in words[1:] if "=" not in w]
            if key[0] == "x":
                model = nodes[-1]
                current.instances.append((words[0][1:], nodes[:-1], model))
                current.nodes.update(nodes[:-1])
            else:
                # device terminals: everything up to the model or value
                terminals = {"m": 4, "q": 3}.get(key[0], 2)
                current.nodes.update(nodes[:terminals])
    if current is not None:
        raise RailFoldError(f"{path}: .subckt {current.name} has no .ends")
    return subckts


def prove(netlist: Path, top: str, bases=GLOBALS):
    """(unfolded nodes, number of rail nodes checked)."""
    subckts = read_netlist(netlist)
    if top not in subckts:
        raise RailFoldError(f"{netlist}: no .subckt {top}")
    pattern = re.compile(r"^(%s)(_\d+)?$" % "|".join(re.escape(b) for b in bases))
    top_ports = set(subckts[top].ports)
    missing = [b for b in bases if b not in top_ports]
    if missing:
        raise RailFoldError(f"{netlist}: top cell {top} has no port {', '.join(missing)}")
    unfolded, checked = [], 0

    def walk(cell: Subckt, path: str, binding: dict):
        nonlocal checked
        for node in sorted(cell.nodes):
            leaf = node.rsplit("/", 1)[-1]
            m = pattern.match(leaf)
            if not m:
                continue
            checked += 1
            landed = binding.get(node, f"{path}{node}")
            if landed != m.group(1):
                unfolded.append(Unfolded(f"{path}{node}", landed, m.group(1)))
        for name, nodes, model in cell.instances:
            sub = subckts.get(model)
            if sub is None:
                continue    # a device model, not a cell
            if len(nodes) != len(sub.ports):
                raise RailFoldError(f"{netlist}: instance {path}{name} of {model} has {len(nodes)} "
                                    f"nodes for {len(sub.ports)} ports")
            walk(sub, f"{path}{name}/",
                 {port: binding.get(n, f"{path}{n}") for port, n in zip(sub.ports, nodes)})

    walk(subckts[top], "", {p: p for p in subckts[top].ports})
    if checked == 0:
        raise RailFoldError(f"{netlist}: no node named {' or '.join(bases)} anywhere: nothing was proved")
    return unfolded, checked


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("netlist", type=Path)
    ap.add_argument("top")
    ap.add_argument("--globals", nargs="+", default=list(GLOBALS))
    args = ap.parse_args(argv)
    try:
        unfolded, checked = prove(args.netlist, args.top, args.globals)
    except RailFoldError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    for u in unfolded:
        print(f"UNFOLDED {u}")
    verdict = "FAIL" if unfolded else "PASS"
    print(f"railfold {verdict}: {checked} rail nodes checked in {args.top}, {len(unfolded)} fold only by name")
    return 1 if unfolded else 0


if __name__ == "__main__":
    sys.exit(main())
