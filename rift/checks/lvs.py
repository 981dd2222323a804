"""Layout-versus-schematic: Magic extraction, then netgen comparison.

netgen exits 0 whatever it finds, and it silently reorders permuted ports, so
the verdict is read from its report and the port order of both netlists is
compared separately.
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from rift.checks.magic_drc import tcl_path
from rift.checks.pdk import CheckError, MAGICRC, pdk_name, require_file, require_kit, run, tech_file

MARK = "RIFT_LVS"
MATCH = "Final result: Circuits match uniquely."
# Each of these, anywhere in the report, means the cell does not match even
# when the final line says it does (property errors, a pin only on one side).
FAILURE_TEXTS = ("Property errors were found", "failed pin matching", "do not match",
                 "(no matching pin)", "no pin, node is", "**Mismatch**")
# netgen's detail of a property error, e.g. " w circuit1: 0.65   circuit2: 0.5   (delta=26.1%, ...)".
PROPERTY_DETAIL = re.compile(r"circuit1: .* circuit2: ")


@dataclass
class LvsResult:
    passed: bool
    reasons: list[str] = field(default_factory=list)
    report: Path | None = None


def spice_lines(path: Path) -> list[str]:
    """Logical SPICE lines: comments dropped, '+' continuations joined."""
    logical: list[str] = []
    for raw in path.read_text(errors="replace").splitlines():
        # ngspice inline comments start with '$' or ';' after whitespace.
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and logical:
            logical[-1] += " " + line.lstrip()[1:]
        else:
            logical.append(line.strip())
    return logical


# A SPICE number: digits, an optional exponent, an optional scale and unit letters (0.65, 1e-6, 10k, 2.5fF).
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?[a-zA-Z]*$")
# Parameters given as expressions are the simulator's to evaluate, not ours.
EXPRESSION = re.compile(r"^[{'\"].*[}'\"]$")
DEVICE_LIST = re.compile(r"^\s*lappend\s+devices\s+(\S+)", re.M)


def numbered_lines(path: Path) -> list[tuple[int, str]]:
    """(first line number, logical line) as spice_lines reads them."""
    out: list[tuple[int, str]] = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line.lstrip()[1:])
        else:
            out.append((number, line.strip()))
    return out


def kit_devices(setup: Path) -> set[str]:
    """Device names the netgen setup knows (its 'lappend devices' lines)."""
    return set(DEVICE_LIST.findall(setup.read_text(errors="replace")))


def check_schematic(path, cell: str, devices: set[str]) -> None:
    """Read a hand-written schematic as netgen would and refuse what netgen
    would turn into a mismatch or a pass instead of an error: a .subckt
    without its .ends (or an .ends without one), an instance of a subcircuit
    that is neither in the file nor a kit device, a parameter that is not a
    number, and a file without the cell. Raises CheckError naming the line."""
    path = require_file(path, "schematic")
    lines = numbered_lines(path)
    defined = {ln.split()[1] for _, ln in lines
               if ln.split()[0].lower() == ".subckt" and len(ln.split()) > 1}
    open_at = None
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if len(words) < 2:
                raise CheckError(f"{where}: .subckt without a name")
            if open_at:
                raise CheckError(f"{where}: .subckt {words[1]} inside .subckt {open_at[1]} "
                                 f"(line {open_at[0]} has no .ends)")
            open_at = (number, words[1])
        elif head == ".ends":
            if not open_at:
                raise CheckError(f"{where}: .ends without a .subckt")
            open_at = None
        elif head[0] in "xm":
            plain = [w for w in words[1:] if "=" not in w]
            if len(plain) < 2:
                raise CheckError(f"{where}: {words[0]} has no nets or no model")
            model = plain[-1]
            if model not in defined and model not in devices:
                raise CheckError(f"{where}: {words[0]} is an instance of {model}, which is neither "
                                 "a .subckt of this file nor a device of the kit")
        elif head[0] in "rcl" and len(words) >= 4 and "=" not in words[3]:
            if not NUMBER.match(words[3]) and not EXPRESSION.match(words[3]) and words[3] not in devices:
                raise CheckError(f"{where}: {words[0]} value {words[3]!r} is not a number")
        if head[0] in "xmrcld":
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    if not NUMBER.match(value) and not EXPRESSION.match(value):
                        raise CheckError(f"{where}: {words[0]} {key}={value} is not a number")
    if open_at:
        raise CheckError(f"{path}:{open_at[0]}: .subckt {open_at[1]} has no .ends")
    if cell not in defined:
        raise CheckError(f"{path}: no .subckt {cell}")


def subckt_ports(spice_path, cell: str) -> list[str]:
    path = require_file(spice_path, "SPICE netlist")
    for line in spice_lines(path):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            return ports
    raise CheckError(f"{path}: no .subckt {cell}")


def extract_script(gds: Path, cell: str, schematic: Path, extract_dir: Path, out: Path,
                   short_resistor: bool) -> str:
    short = "ext2spice short resistor\n" if short_resistor else ""
    # Without readspice the port order is the layout's own: from a GDS it is
    # the order of the text records; from a folder of Magic views (the caller
    # has checked the .mag exists) it is the views' port indices. The
    # extracted netlist is then a view whose order is checked, not one forced
    # to agree with the schematic.
    readspice = f"readspice {tcl_path(schematic)}\n" if schematic else ""
    if gds.is_dir():
        source = f"addpath {tcl_path(gds)}"
    else:
        source = f"""gds read {tcl_path(gds)}
if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} {{
    puts "{MARK} NOCELL"
    quit -noprompt
}}"""
    return f"""\
{source}
load {{{cell}}}
{readspice}select top cell
extract path {tcl_path(extract_dir)}
extract all
ext2spice lvs
ext2spice cthresh infinite
{short}ext2spice -p {tcl_path(extract_dir)} -o {tcl_path(out)}
puts "{MARK} DONE"
quit -noprompt
"""


def extract_lvs(gds_path, cell: str, schematic_spice, workdir,
                short_resistor: bool = False) -> Path:
    """Extract an LVS netlist of cell into workdir/<cell>.spice.

    schematic_spice: when given, Magic's readspice imposes its port order;
    None keeps the layout's own order (what the port-order check reads).

    short_resistor: keep both names of nets shorted through taps (VPWR-VPB,
    VGND-VNB) as zero-ohm resistors; the schematic must carry the same resistors.
    """
    if Path(gds_path).is_dir():
        gds = Path(gds_path).resolve()
        require_file(gds / f"{cell}.mag", "Magic view")
    else:
        gds = require_file(gds_path, "GDS file")
    schematic = None
    if schematic_spice is not None:
        schematic = require_file(schematic_spice, "schematic")
        # readspice of a file without the cell would change nothing; of a malformed one, anything
        check_schematic(schematic, cell, kit_devices(tech_file("libs.tech/netgen/{pdk}_setup.tcl")))
    rcfile = tech_file(MAGICRC)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    final = workdir / f"{cell}.spice"
    final.unlink(missing_ok=True)
    # A fresh extract dir per run: a stale .ext from another layout was once read silently.
    with tempfile.TemporaryDirectory(prefix=f"extract-{cell}-", dir=workdir) as tmp:
        extract_dir = Path(tmp)
        out = extract_dir / f"{cell}.spice"
        script = workdir / f"{cell}.extract.tcl"
        script.write_text(extract_script(gds, cell, schematic, extract_dir, out, short_resistor))
        proc = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                   cwd=workdir, timeout=1800, log=workdir / f"{cell}.extract.log")
        marks = [ln for ln in proc.stdout.splitlines() if ln.startswith(MARK + " ")]
        if f"{MARK} NOCELL" in marks:
            raise CheckError(f"{gds}: cell {cell} not found in the GDS")
        if f"{MARK} DONE" not in marks or not out.is_file():
            raise CheckError(f"{proc.log}: Magic extraction of {cell} did not finish")
        subckt_ports(out, cell)
        shutil.move(out, final)
    return final


def read_verdict(report: Path) -> list[str]:
    """Report lines that make the comparison fail; empty means a strict pass."""
    if not report.is_file():
        raise CheckError(f"{report}: netgen report missing")
    lines = report.read_text(errors="replace").splitlines()
    reasons = [ln.rstrip() for ln in lines
               if any(t in ln for t in FAILURE_TEXTS) or PROPERTY_DETAIL.search(ln)]
    if not any(ln.strip() == MATCH for ln in lines):
        finals = [ln.rstrip() for ln in lines if ln.startswith("Final result")]
        reasons = (finals or [f"{report}: no 'Final result' line"]) + reasons
    return list(dict.fromkeys(reasons))


ZERO_OHM = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+0(\.0*)?$", re.I)


def fold_zero_ohm_shorts(src: Path, dst: Path) -> Path:
    """Write `src` to `dst` with every device terminal on a net that a
    zero-ohm resistor shorts to another moved onto the alphabetically least
    net of the group; the resistors stay, so each port keeps its own name.

    A cell with taps inside shorts VPWR to VPB and VGND to VNB; Magic then
    attaches each device to whichever of the two names it likes, and netgen
    will not merge nets across a zero-ohm device between two ports (netgen
    issue 80), so both netlists are put in this one form before comparing.
    A short missing on either side leaves no resistor to fold by, and the
    comparison fails as it should.
    """
    lines = spice_lines(src)
    # Net names are local to a .subckt: fold each one on its own, so a file
    # of many cells (a block's netlist) folds each tapped cell alone.
    scopes, scope = [], []
    for line in lines:
        if line.split()[:1] and line.split()[0].lower() == ".subckt" and scope:
            scopes.append(scope)
            scope = []
        scope.append(line)
    scopes.append(scope)
    out = []
    for scope in scopes:
        out += _fold_scope(scope)
    dst.write_text("\n".join(out) + "\n")
    return dst


def _fold_scope(lines: list[str]) -> list[str]:
    parent: dict[str, str] = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    for line in lines:
        m = ZERO_OHM.match(line.strip())
        if m:
            a, b = find(m.group(1)), find(m.group(2))
            parent[max(a, b)] = min(a, b)
    out = []
    for line in lines:
        words = line.split()
        if words and words[0][:1].upper() in "XMDCQ" and not ZERO_OHM.match(line.strip()):
            # nodes run up to the model name: the last word without '='
            model = max(i for i, w in enumerate(words) if "=" not in w)
            words = [words[0]] + [find(w) if w in parent else w for w in words[1:model]] + words[model:]
            line = " ".join(words)
        out.append(line)
    return out


def netgen_lvs(layout_spice, schematic_spice, cell: str, workdir, setup=None,
               check_port_order: bool = True, fold_shorts: bool = False) -> LvsResult:
    layout = require_file(layout_spice, "layout netlist").resolve()
    schematic = require_file(schematic_spice, "schematic").resolve()
    setup = require_file(setup, "netgen setup") if setup else tech_file("libs.tech/netgen/{pdk}_setup.tcl")
    # a malformed schematic is an error, not a mismatch (netgen reads past a missing .ends)
    check_schematic(schematic, cell, kit_devices(setup))
    if fold_shorts:
        Path(workdir).mkdir(parents=True, exist_ok=True)
        layout = fold_zero_ohm_shorts(layout, Path(workdir).resolve() / f"{cell}.layout.folded.spice")
        schematic = fold_zero_ohm_shorts(schematic, Path(workdir).resolve() / f"{cell}.schematic.folded.spice")
    layout_ports = subckt_ports(layout, cell)
    schematic_ports = subckt_ports(schematic, cell)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{cell}.lvs.out"
    report.unlink(missing_ok=True)
    proc = run(["netgen", "-batch", "lvs", f"{layout} {cell}", f"{schematic} {cell}",
                str(setup), str(report)], cwd=workdir, timeout=1800,
               log=workdir / f"{cell}.netgen.log")
    if not report.is_file():
        raise CheckError(f"{proc.log}: netgen wrote no report for {cell}")
    reasons = read_verdict(report)
    if check_port_order and layout_ports != schematic_ports:
        reasons.append(f"port order differs: layout {' '.join(layout_ports)}"
                       f" / schematic {' '.join(schematic_ports)}")
    return LvsResult(passed=not reasons, reasons=reasons, report=report)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=f"Extract and compare one {pdk_name()} cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("schematic")
    parser.add_argument("--workdir", default="build/lvs")
    parser.add_argument("--short-resistor", action="store_true",
                        help="keep tap-shorted nets as zero-ohm resistors")
    parser.add_argument("--setup", help="netgen setup file (default: the kit's)")
    args = parser.parse_args(argv)
    try:
        require_kit()
        layout = extract_lvs(args.gds, args.cell, args.schematic, args.workdir, args.short_resistor)
        result = netgen_lvs(layout, args.schematic, args.cell, args.workdir, args.setup)
    except CheckError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    for reason in result.reasons:
        print(f"  {reason}")
    print(f"{args.cell}: LVS {'passed' if result.passed else 'FAILED'} ({result.report})")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
