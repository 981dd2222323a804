"""Electrical checks of the row support cells, simulated from their extraction.

python3 -m rift.checks.sim_support GDS --workdir DIR [--cells tie_1 decap_4 ...]

Every check simulates the Magic LVS extraction of the cell in the GDS (never
the hand schematic) with ngspice in batch mode at the tt corner, 1.80 V, 25 C.
Each cell kind has its own function returning a SimResult; main() prints one
line per cell and exits 0 (all pass), 1 (a cell failed) or 2 (could not run).
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from rift.checks.lvs import extract_lvs, spice_lines, subckt_ports
from rift.checks.models import DEFAULT_SET, MODEL_SETS, model_lines
from rift.checks.pdk import CheckError, require_file, require_kit, run
from rift.rules.table import TEMPLATE

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = TEMPLATE["library"]

SUPPLY_V = 1.80
TEMP_C = 25
CORNER = "tt"
MARK = "RIFT"

# ngspice evaluates BSIM4 devices on OpenMP threads (two by default); cells
# and checks already run side by side, and one thread was faster per run as well.
THREADS = "set num_threads=1"

# The kit's spinit asks for this mode (BSIM 'nf' versus W); written as the
# work directory's .spiceinit, which ngspice reads from its cwd. One BSIM4
# thread (THREADS): the checks run one ngspice per core, and
# OpenMP workers spinning beside another run made a flop check several times
# slower.
SPICEINIT = f"set ngbehavior=hsa\nset ng_nomodcheck\n{THREADS}\n"

# tie_1: each output fights a 100 kohm load to the opposite rail (18 uA at
# 1.8 V); a tie that holds 95 % / 5 % of VDD against it keeps a gate input
# (picoamps) at the rail with a wide margin and shows both devices conduct.
TIE_LOAD_OHM = 100e3
TIE_HI_MIN = 0.95 * SUPPLY_V
TIE_LO_MAX = 0.05 * SUPPLY_V
# Power-up: VDD ramps in 10 ns and the outputs must be in band 50 ns later,
# with the loads attached, so the cell reaches its state by itself.
TIE_RAMP_S = 10e-9
TIE_SETTLE_S = 50e-9

# tap_1: 1 mA through each tap short must drop under 1 mV (below 1 ohm): only
# a real short (Magic's zero-ohm resistor) meets it, an open never does.
TAP_CURRENT_A = 1e-3
TAP_MAX_DROP_V = 1e-3
# Ties VPB and VNB to ground through 1 Mohm so a netlist that lost its short
# still solves (1 mA then lifts the node by about 1 kV) instead of leaving a
# floating node that stops ngspice.
TAP_LEAK_OHM = 1e6

# fill: no devices, so any current at all means something was extracted
# between the rails; 1 pA is above ngspice's numerical floor and far below
# one off transistor (tens of pA).
FILL_MAX_LEAK_A = 1e-12

# decap: at least 80 % of the ideal oxide capacitance W*L*Cox of the
# schematic's devices, since poly depletion and inversion-layer depth take
# 10-15 % off the ideal; a missing device or a gate on the wrong rail falls
# well below.  Cox = epsrox*eps0/toxe is read from the model ngspice binned
# for each device (toxe 4.148 nm nfet, 4.23 nm pfet at tt: 8.3 / 8.2 fF/um^2).
DECAP_MIN_FRACTION = 0.80
DECAP_FREQ_HZ = 1e6
# 1 nA bounds channel and junction leakage; gate tunnelling is not in these
# models (igcmod=0), so this cannot see oxide leakage.
DECAP_MAX_LEAK_A = 1e-9
EPS0 = 8.8541878128e-12

# diode_2: reverse leakage at 1.8 V under 1 nA (an antenna diode must not
# load the net it protects) and over 1 uA forward at 0.7 V, which a real
# n+/p-well junction of this size gives and a missing or reversed one cannot.
DIODE_REVERSE_V = SUPPLY_V
DIODE_MAX_REVERSE_A = 1e-9
DIODE_FORWARD_V = 0.7
DIODE_MIN_FORWARD_A = 1e-6

# Magic's sky130 tech file writes diode area*1E12 and perim*1E6 on the
# assumption that it measures in metres; in LVS mode it measures in microns,
# so the numbers come out 1e12 (1e6) times the um^2 (um) the kit's diode
# models take under '.option scale=1.0u' (0.2795 um^2 is written 2.795e+11).
# The kit's older netlists said the same with SPICE suffixes: area=...e+11p.
DIODE_AREA_FACTOR = 1e-12
DIODE_PERIM_FACTOR = 1e-6
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


@dataclass
class SimResult:
    cell: str
    values: dict = field(default_factory=dict)   # measured quantities, SI units
    figure: str = ""                              # the pass figure, in words
    passed: bool = False
    message: str = ""

    def line(self) -> str:
        return f"{self.cell}: {'pass' if self.passed else 'FAIL'}  {self.message}  [pass: {self.figure}]"


# ---------------------------------------------------------------- the limits
# Each check's pass figure, judged here and nowhere else, so a test can hold
# each limit to known answers just inside and just past it.

def tie_holds(hi: float, lo: float) -> bool:
    return hi >= TIE_HI_MIN and lo <= TIE_LO_MAX


def tap_shorts(drop: float) -> bool:
    return abs(drop) < TAP_MAX_DROP_V


def fill_leak_ok(current: float) -> bool:
    return abs(current) < FILL_MAX_LEAK_A


def decap_enough(cap: float, estimate: float) -> bool:
    return cap >= DECAP_MIN_FRACTION * estimate


def decap_leak_ok(current: float) -> bool:
    return abs(current) < DECAP_MAX_LEAK_A


def diode_blocks(reverse: float) -> bool:
    return abs(reverse) < DIODE_MAX_REVERSE_A


def diode_conducts(forward: float) -> bool:
    return forward > DIODE_MIN_FORWARD_A


# ---------------------------------------------------------------- netlist

def subckt_body(netlist: Path, cell: str) -> list[str]:
    """Element lines inside .subckt cell ... .ends."""
    body, inside = [], False
    for line in spice_lines(netlist):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and not head.startswith("."):
            body.append(line)
    return body


def element_params(words: list[str]) -> dict:
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def rescale_diodes(line: str) -> str:
    words = line.split()
    if words[0][:1].upper() != "X" or not any(w.startswith("sky130_fd_pr__diode_") for w in words):
        return line
    out = []
    for word in words:
        key, _, value = word.partition("=")
        factor = {"area": DIODE_AREA_FACTOR, "perim": DIODE_PERIM_FACTOR,
                  "pj": DIODE_PERIM_FACTOR}.get(key.lower())
        # A value with a SPICE suffix (4.347e+11p) is already in model units.
        if factor and NUMBER.match(value):
            word = f"{key}={float(value) * factor:.6g}"
        out.append(word)
    return " ".join(out)


def sim_netlist(netlist: Path, workdir: Path, tag: str) -> Path:
    """The extracted netlist with diode area and perimeter in model units."""
    out = workdir / f"{tag}.sim.spice"
    lines = [rescale_diodes(line) for line in spice_lines(netlist)]
    out.write_text("* simulation copy of " + str(netlist) + "\n" + "\n".join(lines) + "\n")
    return out


def instance(netlist: Path, cell: str, conn: dict, name: str = "XDUT") -> str:
    """An instance line connecting the cell's ports by name, whatever their order."""
    ports = subckt_ports(netlist, cell)
    if sorted(ports) != sorted(conn):
        raise PortMismatch(f"ports {' '.join(ports)}, expected {' '.join(sorted(conn))}")
    return f"{name} {' '.join(conn[p] for p in ports)} {cell}"


class PortMismatch(Exception):
    pass


# ---------------------------------------------------------------- ngspice

def deck(title: str, netlist: Path, body: list[str], control: list[str], models: str) -> str:
    for path in (netlist,):
        if re.search(r"\s", str(path)):
            raise CheckError(f"{path}: path with white space cannot be included by ngspice")
    lines = [f"* {title}", *model_lines(CORNER, models), f".include {netlist}", f".temp {TEMP_C}",
             *body, ".control", *control, f"echo \"{MARK} END\"", ".endc", ".end", ""]
    return "\n".join(lines)


def ngspice(text: str, name: str, workdir: Path) -> dict:
    """Run one deck in batch mode; the values it echoed as 'RIFT key=value'."""
    init = workdir / ".spiceinit"
    if not init.is_file() or init.read_text() != SPICEINIT:
        # runs may share a folder: replaced whole, never seen half-written
        part = workdir / f".spiceinit.{name}"
        part.write_text(SPICEINIT)
        part.replace(init)
    cir = workdir / f"{name}.cir"
    cir.write_text(text)
    proc = run(["ngspice", "-b", cir.name], cwd=workdir, timeout=600, log=workdir / f"{name}.log")
    values, done = {}, False
    for line in proc.stdout.splitlines():
        if not line.startswith(MARK + " "):
            continue
        if line.strip() == f"{MARK} END":
            done = True
        for word in line.split()[1:]:
            key, sep, value = word.partition("=")
            if sep:
                try:
                    values[key] = float(value)
                except ValueError:
                    raise CheckError(f"{proc.log}: ngspice gave {word!r}, not a number") from None
    errors = [ln for ln in proc.stdout.splitlines() if re.match(r"\s*(Error|ERROR|error)\b", ln)]
    if not done or errors or proc.returncode != 0:
        why = errors[0].strip() if errors else f"exit {proc.returncode}, no '{MARK} END'"
        raise CheckError(f"{proc.log}: ngspice run failed ({why})")
    return values


def run_model_check(check) -> int:
    """A model-against-netlist check's command line: its tools present, its
    result's line printed, exit 0 on a pass, 1 on a mismatch, 2 on an error."""
    try:
        require_kit()
        for tool in ("iverilog", "vvp", "ngspice"):
            if shutil.which(tool) is None:
                raise CheckError(f"{tool}: program not found on PATH")
        result = check()
    except CheckError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print(result.line())
    return 0 if result.passed else 1


def echo(*names: str) -> str:
    return f"echo \"{MARK} " + " ".join(f"{n}=$&{n}" for n in names) + "\""


def fmt(value: float, unit: str) -> str:
    if value == 0:
        return f"0 {unit}"
    for scale, prefix in ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value / 1e-18:.4g} a{unit}"


def _prepare(netlist, cell: str, workdir) -> tuple[Path, Path]:
    netlist = require_file(netlist, "extracted netlist")
    subckt_ports(netlist, cell)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    return sim_netlist(netlist, workdir, cell), workdir


# ---------------------------------------------------------------- checks

def check_tie(netlist, cell: str, workdir, models: str = DEFAULT_SET) -> SimResult:
    """HI and LO against opposite-rail loads, from three starting points."""
    figure = (f"HI >= {TIE_HI_MIN:.3f} V and LO <= {TIE_LO_MAX:.3f} V with {TIE_LOAD_OHM / 1e3:g} kohm "
              f"to the opposite rail, from a free DC op, from both opposite starts, and "
              f"{TIE_SETTLE_S * 1e9:g} ns after a {TIE_RAMP_S * 1e9:g} ns power-up")
    sim, workdir = _prepare(netlist, cell, workdir)
    try:
        dut = instance(sim, cell, {"HI": "hi", "LO": "lo", "VGND": "0", "VNB": "0",
                                   "VPB": "vpwr", "VPWR": "vpwr"})
    except PortMismatch as exc:
        return SimResult(cell, {}, figure, False, str(exc))
    loads = [dut, f"Rhi hi 0 {TIE_LOAD_OHM:g}", f"Rlo lo vpwr {TIE_LOAD_OHM:g}"]
    op = ["op", "let hi = v(hi)", "let lo = v(lo)", echo("hi", "lo")]
    states = {}
    # The loop could hold two states; a DC solution from either side and a
    # power-up that all land in band show the loaded cell has only the one.
    starts = {"op": [], "from_high": [f".nodeset v(hi)={SUPPLY_V} v(lo)=0"],
              "from_low": [f".nodeset v(hi)=0 v(lo)={SUPPLY_V}"]}
    for tag, nodeset in starts.items():
        text = deck(f"{cell} DC {tag}", sim, [*loads, f"Vdd vpwr 0 {SUPPLY_V}", *nodeset], op, models)
        got = ngspice(text, f"{cell}.{tag}", workdir)
        states[tag] = (got["hi"], got["lo"])
    end = TIE_RAMP_S + TIE_SETTLE_S
    tran = [f"tran 10p {end:g}", f"meas tran hi find v(hi) at={end:g}",
            f"meas tran lo find v(lo) at={end:g}", echo("hi", "lo")]
    text = deck(f"{cell} power-up", sim, [*loads, f"Vdd vpwr 0 pwl(0 0 {TIE_RAMP_S:g} {SUPPLY_V})"],
                tran, models)
    got = ngspice(text, f"{cell}.powerup", workdir)
    states["powerup"] = (got["hi"], got["lo"])
    bad = [tag for tag, (hi, lo) in states.items() if not tie_holds(hi, lo)]
    values = {f"{tag}_{io}": v for tag, pair in states.items() for io, v in zip(("hi", "lo"), pair)}
    message = "; ".join(f"{tag} HI={hi:.4f} V LO={lo:.4f} V" for tag, (hi, lo) in states.items())
    if bad:
        message += f"; out of band: {', '.join(bad)}"
    return SimResult(cell, values, figure, not bad, message)


def tap_resistors(netlist: Path, cell: str) -> dict:
    """Which rail/body pairs the netlist joins by a resistor element."""
    found = {}
    for line in subckt_body(netlist, cell):
        words = line.split()
        if words[0][:1].upper() == "R" and len(words) >= 4:
            pair = frozenset(words[1:3])
            for want in (("VPWR", "VPB"), ("VGND", "VNB")):
                if pair == frozenset(want):
                    found[want] = line
    return found


def check_tap(netlist, cell: str, workdir, models: str = DEFAULT_SET) -> SimResult:
    figure = (f"resistor elements VPWR-VPB and VGND-VNB in the netlist, and "
              f"|dV| < {TAP_MAX_DROP_V * 1e3:g} mV with {TAP_CURRENT_A * 1e3:g} mA forced into VPB and VNB")
    sim, workdir = _prepare(netlist, cell, workdir)
    try:
        dut = instance(sim, cell, {"VGND": "0", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"})
    except PortMismatch as exc:
        return SimResult(cell, {}, figure, False, str(exc))
    body = [dut, f"Vdd vpwr 0 {SUPPLY_V}",
            f"Ipb 0 vpb {TAP_CURRENT_A:g}", f"Inb 0 vnb {TAP_CURRENT_A:g}",
            f"Rkpb vpb 0 {TAP_LEAK_OHM:g}", f"Rknb vnb 0 {TAP_LEAK_OHM:g}"]
    control = ["op", "let dpb = v(vpb) - v(vpwr)", "let dnb = v(vnb)", echo("dpb", "dnb")]
    got = ngspice(deck(f"{cell} tap shorts", sim, body, control, models), f"{cell}.dc", workdir)
    shorts = tap_resistors(sim, cell)
    missing = [f"{a}-{b}" for a, b in (("VPWR", "VPB"), ("VGND", "VNB")) if (a, b) not in shorts]
    drops = {"dV(VPB-VPWR)": got["dpb"], "dV(VNB-VGND)": got["dnb"]}
    high = [k for k, v in drops.items() if not tap_shorts(v)]
    message = " ".join(f"{k}={fmt(v, 'V')}" for k, v in drops.items())
    if missing:
        message += f"; no resistor {', '.join(missing)}"
    if high:
        message += f"; too high: {', '.join(high)}"
    return SimResult(cell, {"dpb": got["dpb"], "dnb": got["dnb"], "resistors": len(shorts)},
                     figure, not (missing or high), message)


def check_fill(netlist, cell: str, workdir, models: str = DEFAULT_SET) -> SimResult:
    figure = f"no elements in the netlist and |I(VPWR)| < {fmt(FILL_MAX_LEAK_A, 'A')} at {SUPPLY_V} V"
    sim, workdir = _prepare(netlist, cell, workdir)
    try:
        dut = instance(sim, cell, {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"})
    except PortMismatch as exc:
        return SimResult(cell, {}, figure, False, str(exc))
    control = ["op", "let ileak = -i(vdd)", echo("ileak")]
    got = ngspice(deck(f"{cell} leakage", sim, [dut, f"Vdd vpwr 0 {SUPPLY_V}"], control, models),
                  f"{cell}.dc", workdir)
    found = subckt_body(sim, cell)
    leak_ok = fill_leak_ok(got["ileak"])
    message = f"I(VPWR)={fmt(got['ileak'], 'A')} elements={len(found)}"
    if found:
        message += f" (first: {found[0]})"
    return SimResult(cell, {"ileak": got["ileak"], "elements": len(found)}, figure,
                     leak_ok and not found, message)


def schematic_fets(schematic: Path, cell: str) -> list[tuple[str, float, float]]:
    """(model, w um, l um) of each fet in the hand schematic: the design's intent."""
    fets = []
    for line in subckt_body(schematic, cell):
        words = line.split()
        model = next((w for w in words if re.match(r"sky130_fd_pr__[np]fet_", w)), None)
        params = element_params(words)
        if model and "w" in params and "l" in params:
            mult = float(params.get("m", params.get("mult", 1)))
            fets.append((model, float(params["w"]) * mult, float(params["l"])))
    return fets


def check_decap(netlist, cell: str, workdir, schematic=None, models: str = DEFAULT_SET) -> SimResult:
    schematic = require_file(schematic or ROOT / "schematics" / f"{cell}.spice", "schematic")
    fets = schematic_fets(schematic, cell)
    if not fets:
        raise CheckError(f"{schematic}: no fets with w and l in .subckt {cell}")
    figure = (f"C(VPWR-VGND) at {DECAP_FREQ_HZ / 1e6:g} MHz >= {DECAP_MIN_FRACTION:.0%} of sum W*L*Cox "
              f"of the schematic's fets, and |I(VPWR)| < {fmt(DECAP_MAX_LEAK_A, 'A')}")
    sim, workdir = _prepare(netlist, cell, workdir)
    try:
        dut = instance(sim, cell, {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"})
    except PortMismatch as exc:
        return SimResult(cell, {}, figure, False, str(exc))
    # Unconnected copies of the schematic's fets, all nodes at ground, so
    # ngspice picks the same model bin and reports its oxide thickness.
    refs = [f"XREF{i} 0 0 0 0 {model} w={w:g} l={l:g}" for i, (model, w, l) in enumerate(fets)]
    shows = []
    for i, (model, _, _) in enumerate(fets):
        shows += [f"echo \"{MARK}_SHOWMOD {i}\"", f"showmod m.xref{i}.m{model} : toxe epsrox"]
    control = ["op", "let ileak = -i(vdd)", echo("ileak"), *shows,
               f"ac lin 1 {DECAP_FREQ_HZ:g} {DECAP_FREQ_HZ:g}",
               f"let cap = imag(-i(vdd)) / (2 * pi * {DECAP_FREQ_HZ:g})", echo("cap")]
    text = deck(f"{cell} capacitance", sim, [dut, *refs, f"Vdd vpwr 0 dc {SUPPLY_V} ac 1"], control, models)
    got = ngspice(text, f"{cell}.ac", workdir)
    oxide = read_showmod(workdir / f"{cell}.ac.log", len(fets))
    estimate = sum(w * l * 1e-12 * epsr * EPS0 / tox for (_, w, l), (tox, epsr) in zip(fets, oxide))
    cap, leak = got["cap"], got["ileak"]
    passed = decap_enough(cap, estimate) and decap_leak_ok(leak)
    cox = " ".join(f"{m.split('__')[1][:4]} toxe={t * 1e9:.4g} nm Cox={e * EPS0 / t * 1e3:.3f} fF/um^2"
                   for (m, _, _), (t, e) in zip(fets, oxide))
    message = (f"C={cap * 1e15:.2f} fF of W*L*Cox={estimate * 1e15:.2f} fF ({cap / estimate:.1%}); "
               f"I(VPWR)={fmt(leak, 'A')}; {cox}")
    return SimResult(cell, {"cap": cap, "estimate": estimate, "ileak": leak}, figure, passed, message)


def read_showmod(log: Path, count: int) -> list[tuple[float, float]]:
    """(toxe, epsrox) after each RIFT_SHOWMOD marker in the ngspice log."""
    found, current = {}, None
    for line in log.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:1] == [f"{MARK}_SHOWMOD"]:
            current = int(words[1])
            found[current] = {}
        elif current is not None and len(words) == 2 and words[0] in ("toxe", "epsrox"):
            found[current][words[0]] = float(words[1])
    try:
        return [(found[i]["toxe"], found[i]["epsrox"]) for i in range(count)]
    except KeyError:
        raise CheckError(f"{log}: showmod gave no toxe/epsrox for every reference fet") from None


def check_diode(netlist, cell: str, workdir, models: str = DEFAULT_SET) -> SimResult:
    figure = (f"reverse |I| < {fmt(DIODE_MAX_REVERSE_A, 'A')} at DIODE=+{DIODE_REVERSE_V} V, "
              f"forward I > {fmt(DIODE_MIN_FORWARD_A, 'A')} at DIODE=-{DIODE_FORWARD_V} V (VNB=0)")
    sim, workdir = _prepare(netlist, cell, workdir)
    try:
        dut = instance(sim, cell, {"DIODE": "diode", "VGND": "0", "VNB": "0",
                                   "VPB": "vpwr", "VPWR": "vpwr"})
    except PortMismatch as exc:
        return SimResult(cell, {}, figure, False, str(exc))
    # i(vd) is the current into the source's + node, i.e. out of the cell's
    # DIODE pin: forward (p-well to n+) conduction makes it positive.
    control = ["op", "let irev = -i(vd)", echo("irev"),
               f"alter vd dc=-{DIODE_FORWARD_V}", "op", "let ifwd = i(vd)", echo("ifwd")]
    body = [dut, f"Vdd vpwr 0 {SUPPLY_V}", f"Vd diode 0 {DIODE_REVERSE_V}"]
    got = ngspice(deck(f"{cell} diode", sim, body, control, models), f"{cell}.dc", workdir)
    irev, ifwd = got["irev"], got["ifwd"]
    passed = diode_blocks(irev) and diode_conducts(ifwd)
    geometry = [line for line in subckt_body(sim, cell) if "diode" in line]
    message = f"reverse I={fmt(irev, 'A')} forward I={fmt(ifwd, 'A')}"
    if geometry:
        p = element_params(geometry[0].split())
        message += f" (area={p.get('area')} um^2 perim={p.get('perim', p.get('pj'))} um)"
    return SimResult(cell, {"irev": irev, "ifwd": ifwd}, figure, passed, message)


KINDS = {"tie_1": check_tie, "tap_1": check_tap, "fill_1": check_fill, "fill_2": check_fill,
         "decap_4": check_decap, "decap_8": check_decap, "diode_2": check_diode}


def full_name(name: str) -> str:
    return name if name.startswith(LIBRARY + "__") else f"{LIBRARY}__{name}"


def known_short_name(name: str, known, missing: str) -> str:
    """The short name of `name` (full or short), which must be one of `known`."""
    short = name.split("__", 1)[1] if name.startswith(LIBRARY + "__") else name
    if short not in known:
        raise CheckError(f"{name}: {missing} (known: {', '.join(known)})")
    return short


def short_name(name: str) -> str:
    return known_short_name(name, KINDS, "no simulation check for this cell")


def check_cell(gds, name: str, workdir, netlist=None, schematics=None,
               models: str = DEFAULT_SET) -> SimResult:
    """Extract the cell from gds (unless netlist is given) and run its check."""
    short, cell = short_name(name), full_name(name)
    workdir = Path(workdir).resolve() / short
    if netlist is None:
        # The tap keeps both names of each shorted net as a zero-ohm resistor,
        # which is what its check looks for.
        netlist = extract_lvs(gds, cell, None, workdir / "extract", short_resistor=(short == "tap_1"))
    func = KINDS[short]
    if func is check_decap:
        schematic = Path(schematics or ROOT / "schematics") / f"{cell}.spice"
        return func(netlist, cell, workdir, schematic=schematic, models=models)
    return func(netlist, cell, workdir, models=models)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Simulate the extracted support cells (tt, 1.8 V, 25 C).")
    parser.add_argument("gds")
    parser.add_argument("--workdir", default="build/sim")
    parser.add_argument("--cells", nargs="+", default=list(KINDS))
    parser.add_argument("--netlist", help="simulate this netlist instead of extracting (one cell; "
                        "for testing the check itself)")
    parser.add_argument("--schematics", help="directory of hand schematics (decap estimate)")
    parser.add_argument("--models", choices=sorted(MODEL_SETS), default=DEFAULT_SET,
                        help="the kit's model set (rift.checks.models)")
    args = parser.parse_args(argv)
    failed = 0
    try:
        require_kit()
        if args.netlist and len(args.cells) != 1:
            raise CheckError("--netlist needs exactly one cell in --cells")
        if shutil.which("ngspice") is None:
            raise CheckError("ngspice: program not found on PATH")
        if not args.netlist:
            require_file(args.gds, "GDS file")
        for name in args.cells:
            start = time.monotonic()
            result = check_cell(args.gds, name, args.workdir, args.netlist, args.schematics, args.models)
            print(f"{result.line()}  ({time.monotonic() - start:.1f} s)", flush=True)
            failed += not result.passed
    except CheckError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
