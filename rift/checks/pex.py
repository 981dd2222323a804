"""Parasitic extraction: a Magic netlist with R and C, for simulation only.

python3 -m rift.checks.pex MAG_DIR CELL --workdir DIR [--no-resistance]

The cell is loaded from the folder of Magic views (build/mag), extracted with
every coupling and substrate capacitance (cthresh 0) and, when asked, with
extresist's resistor networks. Such a netlist fails LVS by design, so it is
judged here instead:

- extresist can crash Magic or write a netlist that is not the circuit (an
  open or a short in its resistor network). An RC netlist is kept only when
  its devices, once every resistor is collapsed, connect exactly as in the
  C-only netlist of the same layout. The modes are tried in turn: RC (every
  net), RC-signals (resistance on signal nets, supplies ideal), C. The mode,
  the alias ports (below) and the reason each better mode was refused are
  written into the netlist's header, where `read_parasitics` and every
  report show them.
- Alias ports. When two port labels sit on one net (a tap inside the cell
  ties VPWR to VPB and VGND to VNB), the .ext file names the net once
  (`node "VPWR"`, `substrate "VNB"`) and the other port only in an `equiv`
  line. Magic 8.3.629's extresist does not read `equiv` lines
  (resis/ResReadExt.c): the second name becomes a node of its own with a
  port record but no location, which stays at INFINITY, and ResExtractNet
  copies the net from a search box around (INFINITY, INFINITY), outside the
  tile plane: SIGSEGV in DBSrPaintArea under DBTreeCopyConnect. A metal wire
  with two port labels and nothing else crashes the same way. Such alias
  names are therefore told to `extresist ignore` after `extract all`; the
  net itself is still extracted under its first name, and the alias label
  stays a breakpoint of that network (the tap's VPWR-VPB resistance shows
  as a resistor between the two names). An RC netlist in which an alias
  is joined by no resistor path to another port is refused, so the ignore
  cannot hide a net of its own.
- `ext2spice extresist on` is reported to ignore port indices (magic issue
  187): the port order is recorded and may differ (simulation connects by
  name), but every pin of the cell must be a port.
- At least one capacitor, and in RC mode at least one non-zero resistor, so a
  plain LVS netlist cannot pass for a parasitic one.
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from rift.cells import UnknownCell, describe
from rift.checks.lvs import MARK, extract_script, subckt_ports
from rift.checks.magic_drc import tcl_path
from rift.checks.pdk import CheckError, MAGICRC, require_file, require_kit, run, tech_file
from rift.checks.sim_support import subckt_body
from rift.views.verilog import POWER_SUPPLY

RC, RC_SIGNALS, C_ONLY = "RC", "RC-signals", "C"
MODES = (RC, RC_SIGNALS, C_ONLY)
# extresist merges nodes whose resistance is under this fraction of the
# net's driver resistance (Magic's own unit); 10 is the toolchain note's value.
EXTRESIST_TOLERANCE = 10
HEADER = "* rift parasitic netlist:"
# The LVS options extract_script writes, which a parasitic run replaces.
LVS_OPTIONS = "ext2spice lvs\next2spice cthresh infinite\n"
# The marker line a parasitic run prints with the alias ports it left to their nets.
ALIASES_MARK = f"{MARK} ALIASES"
# extresist names the pieces of a net NET.tK (device terminals) and NET.nK
# (inner nodes); the C-only netlist names the same net NET or NET#.
PIECE = re.compile(r"^(.*)\.[tn]\d+$")


@dataclass
class Parasitics:
    cell: str
    path: Path
    mode: str              # one of MODES
    resistors: int         # non-zero R elements (zero-ohm tap shorts are not parasitics)
    capacitors: int
    devices: int
    ports: list
    fallback: str = ""     # why each better mode was refused, when resistance was asked for
    aliases: list = field(default_factory=list)  # ports extracted under another name of their net

    def line(self) -> str:
        text = (f"{self.cell}: {self.mode} ({self.resistors} R, {self.capacitors} C, "
                f"{self.devices} devices; ports {' '.join(self.ports)})")
        if self.aliases:
            text += f"; alias ports {' '.join(self.aliases)}"
        return text + (f"; refused: {self.fallback}" if self.fallback else "")


def _value(word: str) -> float:
    """A SPICE value as Magic writes it: a number with an optional f/p/n/u/m/k suffix."""
    m = re.match(r"^([+-]?[\d.]+(?:[eE][+-]?\d+)?)([a-zA-Z]*)$", word)
    if not m:
        return float("nan")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(m.group(1)) * scale.get(m.group(2).lower(), float("nan"))


def element_counts(netlist: Path, cell: str) -> tuple[int, int, int]:
    """(non-zero resistors, non-zero capacitors, devices) inside .subckt cell."""
    counts = Counter()
    for line in subckt_body(netlist, cell):
        words = line.split()
        kind = words[0][:1].upper()
        if kind in "RC" and len(words) >= 4:
            counts[kind] += _value(words[3]) != 0
        elif kind in "XM":
            counts["X"] += 1
    return counts["R"], counts["C"], counts["X"]


def _base(node: str) -> str:
    m = PIECE.match(node)
    return (m.group(1) if m else node).rstrip("#")


def collapsed_devices(netlist: Path, cell: str) -> Counter:
    """The devices with every resistor shorted, nets named as in an LVS
    netlist; a net that the resistors leave in two pieces raises CheckError."""
    body = subckt_body(netlist, cell)
    parent: dict[str, str] = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for line in body:
        words = line.split()
        if words[0][:1].upper() == "R" and len(words) >= 4:
            a, b = find(words[1]), find(words[2])
            parent[a] = b
    devices = []
    for line in body:
        words = line.split()
        if words[0][:1].upper() not in "XM":
            continue
        model = max(i for i, w in enumerate(words) if "=" not in w)
        devices.append((words[model], words[1:model], tuple(sorted(w for w in words[model + 1:]))))
        for node in words[1:model]:
            find(node)
    groups: dict[str, set] = {}
    pieces: dict[str, set] = {}
    for node in list(parent):
        root = find(node)
        groups.setdefault(root, set()).add(_base(node))
        pieces.setdefault(_base(node), set()).add(root)
    split = sorted(b for b, roots in pieces.items() if len(roots) > 1)
    if split:
        raise CheckError(f"{netlist}: net {split[0]} falls into {len(pieces[split[0]])} pieces "
                         f"not joined by its resistors")
    label = {root: "+".join(sorted(bases)) for root, bases in groups.items()}
    return Counter((model, tuple(label[find(n)] for n in nodes), params)
                   for model, nodes, params in devices)


def parasitic_script(mag_dir: Path, cell: str, extract_dir: Path, out: Path, mode: str,
                     short_resistor: bool) -> str:
    """lvs.extract_script with its LVS options swapped for the parasitic ones."""
    base = extract_script(mag_dir, cell, None, extract_dir, out, short_resistor)
    if base.count(LVS_OPTIONS) != 1:
        raise CheckError("rift.checks.lvs.extract_script no longer writes the ext2spice options "
                         "pex replaces; update LVS_OPTIONS in rift/checks/pex.py")
    # ext2spice lvs sets cthresh and rthresh to infinite; cthresh 0 after it
    # keeps every capacitance Magic extracted.
    options = "ext2spice lvs\next2spice cthresh 0\n"
    if mode != C_ONLY:
        ignore = "".join(f"extresist ignore {net}\n" for net in sorted(POWER_SUPPLY)) \
            if mode == RC_SIGNALS else ""
        options = (f"extresist tolerance {EXTRESIST_TOLERANCE}\n"
                   + alias_script(extract_dir / f"{cell}.ext") + ignore
                   + "extresist all\n" + options + "ext2spice extresist on\n")
    return base.replace(LVS_OPTIONS, options)


def alias_script(ext: Path) -> str:
    """Tcl, run after `extract all`: every port of the .ext file that no
    `node` or `substrate` record names is an alias of another port's net
    (module docstring); ignore it in extresist and print the list."""
    return f"""set rift_nets {{}}
set rift_ports {{}}
set rift_ext [open {tcl_path(ext)}]
foreach rift_line [split [read $rift_ext] "\\n"] {{
    switch -- [lindex $rift_line 0] {{
        port {{ lappend rift_ports [lindex $rift_line 1] }}
        node - substrate {{ lappend rift_nets [lindex $rift_line 1] }}
    }}
}}
close $rift_ext
set rift_aliases {{}}
foreach rift_port $rift_ports {{
    if {{[lsearch -exact $rift_nets $rift_port] < 0}} {{
        extresist ignore $rift_port
        lappend rift_aliases $rift_port
    }}
}}
puts "{ALIASES_MARK} [lsort $rift_aliases]"
"""


def _magic_extract(mag_dir: Path, cell: str, workdir: Path, mode: str,
                   short_resistor: bool) -> tuple[Path | None, str, list[str]]:
    """One extraction into workdir/<cell>.<mode>.spice: (path, "", alias
    ports) or (None, why not, [])."""
    final = workdir / f"{cell}.{mode}.spice"
    final.unlink(missing_ok=True)
    rcfile = tech_file(MAGICRC)
    # A fresh extract dir per run: a stale .ext from another layout was once read silently.
    with tempfile.TemporaryDirectory(prefix=f"pex-{cell}-{mode}-", dir=workdir) as tmp:
        extract_dir = Path(tmp)
        out = extract_dir / f"{cell}.spice"
        script = workdir / f"{cell}.{mode}.tcl"
        script.write_text(parasitic_script(mag_dir, cell, extract_dir, out, mode, short_resistor))
        log = workdir / f"{cell}.{mode}.log"
        proc = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                   cwd=workdir, timeout=1800, log=log)
        lines = proc.stdout.splitlines()
        if f"{MARK} DONE" not in lines or not out.is_file():
            return None, f"Magic stopped (exit {proc.returncode}) before writing it, see {log}", []
        aliases = [ln[len(ALIASES_MARK):].split() for ln in lines if ln.startswith(ALIASES_MARK)]
        if mode != C_ONLY and len(aliases) != 1:
            return None, f"{log}: no single '{ALIASES_MARK}' line", []
        shutil.move(out, final)
    return final, "", aliases[0] if aliases else []


def _judge(path: Path, cell: str, pins: list[str], mode: str) -> tuple[Parasitics | None, str]:
    try:
        ports = subckt_ports(path, cell)
    except CheckError as exc:
        return None, str(exc)
    missing = [p for p in pins if p not in ports]
    if missing:
        return None, f"{path}: ports {' '.join(ports)} lack {' '.join(missing)}"
    r, c, x = element_counts(path, cell)
    if c == 0 or (mode != C_ONLY and r == 0):
        return None, f"{path}: no parasitics ({r} R, {c} C)"
    return Parasitics(cell, path, mode, r, c, x, ports), ""


def _stamp(info: Parasitics, final: Path) -> None:
    """info's netlist at final, headed by its mode and the reason for any
    fallback, so they travel with it; written beside and renamed, never half."""
    head = (f"{HEADER} mode={info.mode}" + (f" aliases={','.join(info.aliases)}" if info.aliases else "")
            + (f" fallback={info.fallback}" if info.fallback else ""))
    tmp = final.with_name(final.name + ".tmp")
    tmp.write_text(head.replace("\n", " ") + "\n" + info.path.read_text())
    tmp.replace(final)
    info.path.unlink()
    info.path = final


def read_parasitics(path, cell: str) -> Parasitics:
    """The record of a netlist extract_parasitic wrote: mode, fallback, counts."""
    path = require_file(path, "parasitic netlist")
    first = path.read_text(errors="replace").split("\n", 1)[0]
    m = re.match(re.escape(HEADER) + r" mode=(\S+)(?: aliases=(\S+))?(?: fallback=(.*))?$", first)
    if not m or m.group(1) not in MODES:
        raise CheckError(f"{path}: no '{HEADER}' line: not written by extract_parasitic")
    r, c, x = element_counts(path, cell)
    aliases = m.group(2).split(",") if m.group(2) else []
    return Parasitics(cell, path, m.group(1), r, c, x, subckt_ports(path, cell), m.group(3) or "",
                      aliases)


def unjoined_aliases(netlist: Path, cell: str, aliases: list[str]) -> list[str]:
    """The alias ports that no resistor path joins to a port outside the
    aliases: an ignored name must be a second name of a net extracted under
    its first, never a net of its own left without resistance."""
    ports = subckt_ports(netlist, cell)
    parent: dict[str, str] = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for line in subckt_body(netlist, cell):
        words = line.split()
        if words[0][:1].upper() == "R" and len(words) >= 4:
            a, b = find(words[1]), find(words[2])
            if a != b:
                parent[a] = b
    named = {find(p) for p in ports if p not in aliases}
    return [a for a in aliases if find(a) not in named]


def _nets(devices: Counter) -> Counter:
    """collapsed_devices without the device parameters."""
    out = Counter()
    for (model, nodes, _), n in devices.items():
        out[(model, nodes)] += n
    return out


def _try_resistance(mag_dir, cell, workdir, mode, short, pins, c_path) -> tuple[Parasitics | None, str]:
    path, why, aliases = _magic_extract(mag_dir, cell, workdir, mode, short)
    if path is None:
        return None, why
    info, why = _judge(path, cell, pins, mode)
    if info is None:
        return None, why
    info.aliases = aliases
    alone = unjoined_aliases(path, cell, aliases)
    if alone:
        return None, (f"{path}: alias port {alone[0]} left out of extresist is joined to no "
                      f"other port by a resistor")
    try:
        reference, got = collapsed_devices(c_path, cell), collapsed_devices(path, cell)
    except CheckError as exc:
        return None, str(exc)
    if got != reference:
        diff = (got - reference) or (reference - got)
        what = ("devices connect as in the C-only netlist once its resistors are collapsed, "
                "but their parameters differ") if _nets(got) == _nets(reference) else \
            "devices connect differently from the C-only netlist once its resistors are collapsed"
        return None, f"{path}: {what} (e.g. {next(iter(diff))})"
    return info, ""


def extract_parasitic(mag_dir, cell: str, workdir, resistance: bool = True, pins=None) -> Path:
    """workdir/<cell>.pex.spice: the cell with parasitic C (and R when
    resistance and extresist gives a sound netlist). read_parasitics tells
    which mode it got and why. `pins` (every port, supplies included) names
    a cell that is not ours, the kit's (rift.char.kit), which has no taps inside."""
    mag_dir = Path(mag_dir).resolve()
    require_file(mag_dir / f"{cell}.mag", "Magic view")
    short = False
    if pins is None:
        try:
            layout = describe(cell)
        except UnknownCell as exc:
            raise CheckError(f"{mag_dir / (cell + '.mag')}: {exc}") from None
        pins = layout.pin_order()
        # Taps inside tie VPWR to VPB: keep both names, as sign-off's LVS does.
        short = bool(layout.taps)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    final = workdir / f"{cell}.pex.spice"
    final.unlink(missing_ok=True)

    # The C-only netlist is both the fallback and the reference the RC ones
    # must agree with, so it is always made and must itself be sound.
    c_path, why, _ = _magic_extract(mag_dir, cell, workdir, C_ONLY, short)
    c_info, why = _judge(c_path, cell, pins, C_ONLY) if c_path else (None, why)
    if c_info is None:
        raise CheckError(f"{mag_dir / (cell + '.mag')}: C-only extraction failed: {why}")
    chosen, refused = c_info, []
    for mode in (RC, RC_SIGNALS) if resistance else ():
        info, why = _try_resistance(mag_dir, cell, workdir, mode, short, pins, c_path)
        if info is not None:
            chosen = info
            break
        refused.append(f"{mode}: {why}")
    chosen.fallback = "; ".join(refused)
    for mode in MODES:
        scrap = workdir / f"{cell}.{mode}.spice"
        if scrap != chosen.path:
            scrap.unlink(missing_ok=True)
    _stamp(chosen, final)
    return final


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Extract one cell with parasitics (for simulation).")
    parser.add_argument("mag_dir", help="folder of Magic views (build/mag)")
    parser.add_argument("cell", help="full cell name, e.g. rift12t__dff_1")
    parser.add_argument("--workdir", default="build/pex")
    parser.add_argument("--no-resistance", action="store_true", help="capacitance only")
    args = parser.parse_args(argv)
    try:
        require_kit()
        path = extract_parasitic(args.mag_dir, args.cell, args.workdir, not args.no_resistance)
        print(read_parasitics(path, args.cell).line())
    except CheckError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
