"""Every Liberty entry type of a cell against a simulation of its own.

python3 -m rift.checks.liberty_sim LIB_OR_GROUP --cell dff_1 [--corner tt_025C_1v80]
        [--build build] [--workdir DIR] [--jobs N]

The characterizer (rift.char) writes the Liberty; this module re-measures
its entries with decks written here and nothing of rift.char: its own PWL
sources and .meas lines, the kit's models through rift.checks.models, the
cell's Magic RC extraction through rift.checks.pex. Everything that defines
a number is read from the Liberty header (thresholds, supply, temperature,
units, the constraint push-out of its comment) or from the cell's own
description (pins, the Verilog giving its function and its clocking); the
index points are the table's own.

What is compared, per cell (tolerances in TOLERANCE below):
- flops: every Q's cell_rise, cell_fall, rise_transition, fall_transition
  of each clock edge and of the clear arc, at every point of the table
  (every_point); setup and hold rise_constraint and fall_constraint,
  recovery and removal, and an enable flop's DE setup and hold (DE moving
  with D the complement of Q: Q must take D where DE counts as 1 at the
  edge and stay where it counts as 0; the worse of Q = 0 and 1), at every
  point, each found by
  bisection on the push-out criterion to RESOLUTION, from a bracket of the
  table's value and its tolerance when that holds the root (seeded); min_pulse_width of the
  clock (high and low) and of RESET_B at both index points, by bisection;
  rise and fall capacitance of every input; leakage of every state and the
  cell total; the internal power of the Q arcs (each clock edge's and the
  clear arc's) and of the clock pin (middle point), and every input pin's
  own power groups (each `when`) at the first slew.
- logic: every timing group's four tables (the worst over the side-input
  vectors of its sense, each edge after a long rest and after a toggle:
  logic_edges) at every point, every input's
  capacitance and own power (first slew), leakage of every input vector
  and the total, the internal power of every arc at the middle point; a
  cell with no arc (diode, tie, tap, fill, decap) its inputs' capacitance
  and own power and its leakage (the total alone where it lists no state).
- both: a pin's plain `capacitance` against the span of its simulated rise
  and fall ones.
Where the library leaves a state open that moves a number (the value a flop
holds while an input moves, floating stack nodes, the clock's level under
RESET_B, whether the clock ran while RESET_B was low), a capacitance or
energy is the Span of the states and a delay or constraint the worst of them.
Not compared: rift_output_capacitance (tests/test_liberty.py holds it to
an AC bench), and the internal power tables at other points than the one
named above.

A constraint trial follows the header: the constrained pin moves x from the
related edge (50 % to 50 %), and it passes when Q reaches the value the edge
should leave no later than (1 + p) times the settled clock-to-Q delay after
the edge, and stays there to the end of the cycle (removal: Q never leaves
its reset level). Each trial is its own deck and its own copy of the cell,
initialized by its own clock edges.

Exit status: 0 every entry agrees, 1 an entry disagrees, 2 the check could
not run (each with one line naming the file and the problem).
"""
from __future__ import annotations

import argparse
import itertools
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from rift.cells import SHORT_NAMES, describe
from rift.checks.models import model_lines
from rift.checks.pdk import CheckError, require_kit
from rift.checks.sim_support import SPICEINIT, instance
from rift.report.liberty_read import Library, LibertyError, Table

ROOT = Path(__file__).resolve().parents[2]
LIB_DIR = ROOT / "lib"

# Bisection of a constraint stops when the passing and failing offsets are
# this close (ns); the midpoint is the result.
RESOLUTION = 0.005
# ngspice's own step control, with steps no longer than this (ps): the dff_1
# clock-to-Q at tt moved 0.3 % between 20 ps and a fixed 1 ps step.
MAX_STEP_PS = 10
# Decks that measure delays and transitions take steps no longer than this:
# an output edge of 10 ps spans one or two 10 ps steps (and2_1 ff, A to X
# [0,0]: fall_transition 0.01339 ns with 10 ps, 0.01105 with 5, 0.01071
# with 2; 1.2 and 1.9 times the time of 10 ps).
TIMING_STEP_PS = 5
# Decks that integrate a charge (pin capacitance, internal energy) take
# steps no longer than this: dff_1's D capacitance at tt read 1.3 % high
# with 10 ps steps, within 0.1 % of a 0.5 ps run with 1 ps.
CHARGE_STEP_PS = 1
# The input pins' decks (long: every edge of every pin, in two states) run
# the gear method with steps up to this: dff_1 tt, every capacitance within
# 0.1 % and every pin energy within 0.01 fJ of 1 ps steps, in half the time
# (22.6 s against 41.6 s).
PIN_STEP_PS = 2
# Settle after an edge: this many of the slowest clock-to-Q (or output)
# delays the cell shows, and never less than SETTLE_MIN_NS.
SETTLE_DELAYS = 4
SETTLE_MIN_NS = 1.0
# Every transient runs this long past the last time it measures at (ns).
TAIL_NS = 0.01
# A level the decks set up must be within this fraction of VDD of its rail.
LEVEL_BAND = 0.1
# Leakage at the operating point: ngspice's default gmin (1e-12 S on every
# junction) adds picoamps, as much as the cell's own leakage; lowered here.
LEAK_OPTIONS = ".option gmin=1e-18 abstol=1e-16"
# A flop's state is held this long before its leakage is averaged over the
# last LEAK_WINDOW_NS: nodes between two off devices settle over tens of us.
LEAK_HOLD_NS = 50000.0
LEAK_WINDOW_NS = 10000.0
LEAK_MAX_STEP_NS = 1000.0
# A zero-ohm resistor of the extraction is simulated as this (ohm): 1e3 S
# beside a supply node's other conductances keeps ten of double's sixteen
# digits, and is a short beside any wire's resistance.
SHORT_OHM = 1e-3
ZERO_OHM = re.compile(r"^(R\S*\s+\S+\s+\S+\s+)0(?:\.0*)?(?=\s*$)", re.I | re.M)

# Tolerance per entry type: |table - simulated| <= absolute + relative * |simulated|.
# Each must sit well inside what a factor of 2 (or 1/2), a rise/fall swap or
# a best-for-worst exchange moves an entry; test_liberty_types shows which
# damages each catches.
TOLERANCE = {
    "delay": (0.002, 0.04),          # ns: delays of two decks agree to 0.5 %
    "transition": (0.002, 0.05),
    "constraint": (0.010, 0.05),     # 5 ps resolution each side, and the criterion's own edge
    "pulse": (0.010, 0.05),
    "capacitance": (0.0, 0.05),      # pF: the pin's charge moves 4 % with the state it is measured in
    # nW: a DC operating point against a long transient. Below about 1e-5 nW
    # (10 fW: a few fA) neither resolves a state: the record's first run found
    # nand2_2 ff !A&!B at -6.8e-6 nW here against 1.4e-5 from the
    # characterizer, and 18 such states of 1e-6 to 7e-5 nW apart; 1e-4 nW is
    # four times the widest, and 0.4 % of the smallest total of a cell with
    # a transistor (dff_1 ss, 0.026 nW)
    "leakage": (1e-4, 0.10),
    "power": (0.001, 0.10),          # pJ: a difference of two energies (dff_1 tt: within 14 %)
    "pin_power": (0.0002, 0.10),     # pJ: an input's own edge, Q unchanged (often near 0, or below)
}


class Disagreement(Exception):
    pass


class StepFailure(CheckError):
    """ngspice gave up on a time step."""


# ---------------------------------------------------------------- the Liberty

CORNER_NAME = re.compile(r"\b((tt|ss|ff)_n?\d+C_\d+v\d+)\b")


def corner_of(text: str, path) -> str:
    m = CORNER_NAME.search(text)
    if not m:
        raise CheckError(f"{path}: names no corner (tt_025C_1v80 ...); give --corner")
    return m.group(1)


def library_file(corner: str) -> Path:
    found = sorted(LIB_DIR.glob(f"*__{corner}.lib"))
    if len(found) != 1:
        raise CheckError(f"{LIB_DIR}: no single Liberty file for corner {corner} ({len(found)} found)")
    return found[0]


def open_liberty(path: Path, corner: str | None, workdir: Path) -> tuple[Library, str]:
    """The Liberty to judge, and its corner. A file holding one cell group
    only is read under the header of the committed library of its corner."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise CheckError(f"{path}: cannot read ({exc.strerror})") from None
    corner = corner or corner_of(text, path)
    if re.search(r"\blibrary\s*\(", text):
        lib = Library(path)
    else:
        if not re.search(r"\bcell\s*\(", text):
            raise CheckError(f"{path}: neither a library nor a cell group")
        frame = library_file(corner).read_text()
        first = re.search(r'^\s*cell\s*\(', frame, re.M)
        workdir.mkdir(parents=True, exist_ok=True)
        whole = workdir / f"{path.stem}.framed.lib"
        whole.write_text(frame[:first.start()] + text + "\n}\n")
        lib = Library(whole)
        lib.path = f"{path} (in the header of {library_file(corner).name})"
    if corner not in lib.name and lib.header.get("default_operating_conditions", "").strip('"') != corner:
        raise CheckError(f"{path}: its library is {lib.name}, not corner {corner}")
    return lib, corner


@dataclass
class Conditions:
    """What the Liberty header defines, in ns, pF, V."""
    corner: str
    process: str
    vdd: float
    temp: float
    in_th: dict          # {rising: fraction} of the input threshold
    out_th: dict
    slew_lo: dict
    slew_hi: dict
    pushout: float
    time_ns: float       # one time unit in ns
    cap_pf: float
    leak_nw: float
    energy_pj: float

    def ramp(self, slew: float, rising: bool) -> float:
        """Rail-to-rail time (ns) of a linear ramp whose table slew is `slew` (units)."""
        return slew * self.time_ns / (self.slew_hi[rising] - self.slew_lo[rising])


UNIT = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
CAP = {"pf": 1.0, "ff": 1e-3, "nf": 1e3}
POWER = {"w": 1e9, "mw": 1e6, "uw": 1e3, "nw": 1.0, "pw": 1e-3}
VOLT = {"v": 1.0, "mv": 1e-3}


def _scaled(text: str, units: dict, what: str, path) -> float:
    m = re.fullmatch(r"\s*([\d.]+)\s*([a-zA-Z]+)\s*", text.strip('"'))
    if not m or m.group(2).lower() not in units:
        raise CheckError(f"{path}: {what} {text!r} not understood")
    return float(m.group(1)) * units[m.group(2).lower()]


def conditions(lib: Library, corner: str) -> Conditions:
    h, path = lib.header, lib.path

    def number(name):
        v = h.get(name)
        if v is None:
            raise CheckError(f"{path}: header has no {name}")
        return float(v)
    comment = re.search(r"/\*(.*?)\*/", lib.text, re.S)
    m = comment and re.search(r"grows by ([\d.]+) %", comment.group(1))
    if not m:
        raise CheckError(f"{path}: the header comment does not define the constraint push-out "
                         "('grows by N %')")
    volt = _scaled(lib.unit("voltage_unit"), VOLT, "voltage_unit", path)
    cap = _scaled(lib.unit("capacitive_load_unit"), CAP, "capacitive_load_unit", path)
    return Conditions(
        corner=corner, process=corner.split("_")[0], vdd=number("nom_voltage") * volt,
        temp=number("nom_temperature"),
        in_th={r: number(f"input_threshold_pct_{w}") / 100 for r, w in ((True, "rise"), (False, "fall"))},
        out_th={r: number(f"output_threshold_pct_{w}") / 100 for r, w in ((True, "rise"), (False, "fall"))},
        slew_lo={r: number(f"slew_lower_threshold_pct_{w}") / 100 for r, w in ((True, "rise"), (False, "fall"))},
        slew_hi={r: number(f"slew_upper_threshold_pct_{w}") / 100 for r, w in ((True, "rise"), (False, "fall"))},
        pushout=float(m.group(1)) / 100,
        time_ns=_scaled(lib.unit("time_unit"), UNIT, "time_unit", path),
        cap_pf=cap,
        leak_nw=_scaled(lib.unit("leakage_power_unit"), POWER, "leakage_power_unit", path),
        # Liberty's internal energy unit is voltage_unit times capacitive_load_unit
        energy_pj=volt * volt * cap)


def pins_of(group) -> dict:
    """{pin name: pin group}, at any depth (bank pins sit beside their bundles)."""
    out = {}
    for g in group.groups:
        if g.kind == "pin":
            out[g.name] = g
        out.update(pins_of(g))
    return out


# ---------------------------------------------------------------- the cell

def verilog_function(cell) -> dict:
    """{output: Python expression} of the cell's `assign` lines."""
    out = {}
    for line in cell.verilog.splitlines():
        m = re.match(r"\s*assign\s+(\w+)\s*=\s*([^;]+);", line)
        if m:
            expr = re.sub(r"^(.+?)\?(.+):(.+)$", r"((\2) if (\1) else (\3))", m.group(2))
            # a Verilog constant (a tie cell's 1'b1) as the number it is
            expr = re.sub(r"\b\d+'[bB]([01]+)\b", lambda c: str(int(c.group(1), 2)), expr)
            out[m.group(1)] = expr
    return out


def evaluate(expr: str, levels: dict) -> int:
    return eval(expr, {}, dict(levels)) & 1


@dataclass
class Flop:
    clock: str
    edges: tuple          # capturing clock edges: ("rise",) or ("rise", "fall")
    bits: list            # [(D, Q)]
    reset: str | None     # active-low clear
    enable: str | None    # held at 1


def flop_of(cell) -> Flop | None:
    v = cell.verilog
    m = re.search(r"always\s*@\s*\(([^)]*)\)", v)
    if not m:
        return None
    events = re.findall(r"(posedge|negedge)\s+(\w+)", m.group(1))
    pins = dict(cell.pins)
    clocks = [(e, p) for e, p in events if "!" + p not in v]
    resets = [p for e, p in events if e == "negedge" and f"!{p}" in v]
    clock = clocks[0][1]
    edges = tuple(sorted({"rise" if e == "posedge" else "fall" for e, p in clocks if p == clock}, reverse=True))
    enable = re.search(r"if\s*\(\s*(\w+)\s*\)", v)
    ds = sorted((p for p, d in pins.items() if d == "input" and re.fullmatch(r"D\d*", p)),
                key=lambda p: int(p[1:] or 0))
    qs = sorted((p for p, d in pins.items() if d == "output"), key=lambda p: int(p[1:] or 0))
    if len(ds) != len(qs):
        raise CheckError(f"{cell.full_name}: {len(ds)} data pins for {len(qs)} outputs")
    return Flop(clock, edges, list(zip(ds, qs)), resets[0] if resets else None,
                enable.group(1) if enable and enable.group(1) in pins else None)


@dataclass
class Subject:
    """One cell at one corner, with its netlist and a place for decks."""
    cell: object
    cond: Conditions
    netlist: Path
    workdir: Path
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    flop: Flop | None = None
    functions: dict = field(default_factory=dict)
    settle: float = SETTLE_MIN_NS
    _count: int = 0
    _lock: threading.Lock = field(default_factory=threading.Lock)
    _refs: dict = field(default_factory=dict)

    @classmethod
    def of(cls, short: str, cond: Conditions, netlist: Path, workdir: Path) -> "Subject":
        cell = describe(short)
        s = cls(cell, cond, finite_shorts(Path(netlist), Path(workdir)), Path(workdir))
        s.inputs = [p for p, d in cell.pins if d == "input"]
        s.outputs = [p for p, d in cell.pins if d == "output"]
        s.flop = flop_of(cell)
        if not s.flop:
            s.functions = verilog_function(cell)
        s.workdir.mkdir(parents=True, exist_ok=True)
        (s.workdir / ".spiceinit").write_text(SPICEINIT)
        return s

    def name(self, tag: str) -> str:
        with self._lock:
            self._count += 1
            return f"{tag}_{self._count}"


def finite_shorts(netlist: Path, workdir: Path) -> Path:
    """The netlist with every zero-ohm resistor (Magic's tap shorts, VPWR to
    VPB and VNB to VGND) written as SHORT_OHM. ngspice makes a zero 1e-12
    ohm, and its 1e12 S stamps, on a node both ends share, cancel to a
    rounding error of everything else there: dffr8_1 at ff read 82 uA
    flowing back into its supply in every state it held."""
    text = netlist.read_text()
    fixed = ZERO_OHM.sub(lambda m: f"{m.group(1)}{SHORT_OHM:g}", text)
    if fixed == text:
        return netlist
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / f"{netlist.stem}.shorts.spice"
    part = out.with_suffix(f".{threading.get_ident()}.part")
    part.write_text(fixed)
    part.replace(out)
    return out


# ---------------------------------------------------------------- decks

class Wave:
    """A pin's PWL: linear ramps placed by their threshold crossing."""

    def __init__(self, level: int, subject: Subject):
        self.s, self.level = subject, level
        self.points = [(0.0, level)]

    def to(self, t_cross: float, level: int, slew: float) -> float:
        """Move to `level`, crossing the input threshold at t_cross (ns). A
        ramp that starts before the one before it ended (a pulse narrower
        than its ramps) turns where the two ramps meet."""
        if level == self.level:
            return t_cross
        rising = level == 1
        full = self.s.cond.ramp(slew, rising)
        th = self.s.cond.in_th[rising] if rising else 1 - self.s.cond.in_th[rising]
        start = t_cross - th * full
        (t0, v0), (t1, v1) = self.points[-2] if len(self.points) > 1 else self.points[-1], self.points[-1]
        if start < t1 and len(self.points) > 1:
            a, b, b0 = (v1 - v0) / (t1 - t0), (2 * level - 1) / full, 1 - level
            meet = (b0 - v0 + a * t0 - b * start) / (a - b)
            if meet <= t0:
                raise CheckError(f"{self.s.cell.full_name}: deck edges overlap at {start:.4f} ns")
            self.points[-1] = (meet, v0 + a * (meet - t0))
        else:
            if start <= t1:
                raise CheckError(f"{self.s.cell.full_name}: deck edges overlap at {start:.4f} ns")
            self.points.append((start, self.level))
        self.points.append((start + full, level))
        self.level = level
        return t_cross

    def source(self, name: str, node: str, vdd: float) -> str:
        if len(self.points) == 1:
            return f"{name} {node} 0 {self.level * vdd}"
        pts = " ".join(f"{t:.6f}n {v * vdd}" for t, v in self.points)
        return f"{name} {node} 0 PWL({pts})"


class Deck:
    def __init__(self, s: Subject, tag: str, max_step: float = 0.0, gear: bool = False):
        self.s, self.tag, self.max_step = s, s.name(tag), max_step or MAX_STEP_PS
        self.gear = gear
        self.lines, self.meas, self.copies, self.times = [], [], 0, set()

    def node(self, pin: str, k: int) -> str:
        return f"{pin.lower()}_{k}"

    def source(self, pin: str, k: int) -> str:
        """The name of the source driving input `pin` of copy k (the
        supply is vp_k)."""
        return f"vi{pin.lower()}_{k}"

    def copy(self, waves: dict, load: float, nodeset: dict | None = None) -> int:
        """A copy of the cell: inputs from `waves` ({pin: Wave or level}),
        every output loaded with `load` pF; its VPWR and VPB share one
        source of their own, as a row's taps join them (and as the
        characterizer's benches do). Two sources would close a loop through
        a cell's own well tap (`R0 VPWR VPB 0` in dffr8_1's extraction)."""
        s, k = self.s, self.copies
        self.copies += 1
        conn = {}
        for pin in s.cell.pin_order():
            conn[pin] = (f"vp_{k}" if pin in ("VPWR", "VPB") else
                         "0" if pin in ("VGND", "VNB") else self.node(pin, k))
        self.lines.append(instance(s.netlist, s.cell.full_name, conn, f"X{k}"))
        self.lines.append(f"VP_{k} vp_{k} 0 {s.cond.vdd}")
        for pin in s.inputs:
            w = waves[pin]
            if isinstance(w, Wave):
                self.lines.append(w.source(self.source(pin, k), self.node(pin, k), s.cond.vdd))
            else:
                self.lines.append(f"{self.source(pin, k)} {self.node(pin, k)} 0 {w * s.cond.vdd}")
        for out in s.outputs:
            self.lines.append(f"C{out}_{k} {self.node(out, k)} 0 {load}p")
        for out, level in (nodeset or {}).items():
            self.lines.append(f".nodeset v({self.node(out, k)})={level * s.cond.vdd}")
        return k

    def _m(self, line: str) -> str:
        name = f"m{len(self.meas)}"
        self.meas.append(f".meas tran {name} {line}")
        return name

    def cross(self, pin, k, frac, rising, after) -> str:
        """The time (ns) `pin` of copy k first crosses frac * VDD after `after`."""
        return self._time(self._m(f"WHEN v({self.node(pin, k)})={frac * self.s.cond.vdd:.6g} "
                       f"{'RISE' if rising else 'FALL'}=1 TD={after:.6f}n"))

    def _time(self, name: str) -> str:
        self.times.add(name)
        return name

    def extreme(self, pin, k, kind, start, stop) -> str:
        return self._m(f"{kind.upper()} v({self.node(pin, k)}) FROM={start:.6f}n TO={stop:.6f}n")

    def at(self, pin, k, t) -> str:
        return self._m(f"FIND v({self.node(pin, k)}) AT={t:.6f}n")

    def charge(self, source: str, start, stop) -> str:
        """Charge (C) delivered by a source (into the cell) from start to stop."""
        return self._m(f"INTEG i({source}) FROM={start:.6f}n TO={stop:.6f}n")

    def supply_charge(self, k, start, stop) -> tuple:
        """Measures of the charge the cell's supply (VPWR with VPB) delivers
        to copy k. The n-well carries the pfets' drain junctions: without
        it mux2_1 ss, X related S at [1,1], moved 2.3 fJ between X's rising
        and falling edges."""
        return (self.charge(f"vp_{k}", start, stop),)

    def _run(self, text: str) -> str:
        cir = self.s.workdir / f"{self.tag}.cir"
        cir.write_text(text)
        proc = subprocess.run(["ngspice", "-b", cir.name], cwd=self.s.workdir, capture_output=True,
                              text=True, timeout=900)
        (self.s.workdir / f"{self.tag}.log").write_text(proc.stdout + proc.stderr)
        if "Timestep too small" in proc.stdout + proc.stderr:
            raise StepFailure(f"{cir}: ngspice stopped (timestep too small)")
        if proc.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", proc.stdout, re.M):
            err = re.search(r"^\s*(?:Error|ERROR)\b.*$", proc.stdout + proc.stderr, re.M)
            raise CheckError(f"{cir}: ngspice failed ({err.group(0).strip() if err else 'exit ' + str(proc.returncode)})")
        return proc.stdout

    def head(self) -> list:
        s = self.s
        return [f"* liberty_sim {s.cell.full_name} {s.cond.corner} {self.tag}", *model_lines(s.cond.process),
                f".include {s.netlist}", f".temp {s.cond.temp}", f"VDD vdd 0 {s.cond.vdd}"]

    def transient(self, stop: float) -> dict:
        """Run to `stop` (ns) and a little past it: ngspice's last time point
        may fall a rounding short of `stop`, and a FIND AT `stop` then fails
        ("out of interval": edff4_1 ss, whose last edge ends its deck)."""
        stop += TAIL_NS
        tail = self.lines + [f".tran 1p {stop:.6f}n 0 {self.max_step}p", *self.meas, ".end", ""]
        try:
            out = self._run("\n".join(self.head() + ([".option method=gear"] if self.gear else []) + tail))
        except StepFailure:
            # the trapezoidal rule can stall at an edge (dffr_1 tt caps, a
            # clock edge at 14.2 ns with 1 ps steps); gear passes it, and the
            # deck stays where it is (its log keeps the retry)
            self.tag += "_gear"
            out = self._run("\n".join(self.head() + [".option method=gear"] + tail))
        got = {}
        for m in re.finditer(r"^(m\d+)\s*=\s*([-+0-9.eE]+)", out, re.M):
            got[m.group(1)] = float(m.group(2)) * (1e9 if m.group(1) in self.times else 1)
        return got

    def sources(self, k: int) -> list:
        """(source name, node) of every source of copy k."""
        return [(f"vp_{k}", f"vp_{k}")] + \
            [(self.source(p, k), self.node(p, k)) for p in self.s.inputs]

    def hold(self, stop: float, window: float) -> dict:
        """A long transient in large steps: {p<k>: mean power (W) of copy k's
        sources over the last `window` ns, v(<output node>): its level at the end}."""
        s = self.s
        meas = []
        for k in range(self.copies):
            for src, node in self.sources(k):
                meas.append(f".meas tran i_{src} AVG i({src}) FROM={stop - window}n TO={stop}n")
                meas.append(f".meas tran v_{src} AVG v({node}) FROM={stop - window}n TO={stop}n")
            for o in s.outputs:
                meas.append(f".meas tran o_{self.node(o, k)} FIND v({self.node(o, k)}) AT={stop}n")
        text = "\n".join(self.head() + [LEAK_OPTIONS, ".option method=gear"] + self.lines +
                         [f".tran 1p {stop}n 0 {LEAK_MAX_STEP_NS}n", *meas, ".end", ""])
        out = self._run(text)
        raw = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
        got = {}
        for k in range(self.copies):
            try:
                got[f"p{k}"] = -sum(raw[f"v_{src}"] * raw[f"i_{src}"] for src, _ in self.sources(k))
            except KeyError as missing:
                raise CheckError(f"{s.workdir / (self.tag + '.log')}: {missing} not measured") from None
            for o in s.outputs:
                if f"o_{self.node(o, k)}" in raw:
                    got[f"v({self.node(o, k)})"] = raw[f"o_{self.node(o, k)}"]
        return got

    def operating_point(self) -> dict:
        """{copy: power (W) all its sources deliver, outputs' voltages} at the operating point."""
        s = self.s
        prints = []
        for k in range(self.copies):
            terms = [f"{s.cond.vdd}*i(vp_{k})"] + [f"v({self.node(p, k)})*i({self.source(p, k)})" for p in s.inputs]
            prints.append(f"let p{k} = -({' + '.join(terms)})")
            prints.append(f"print p{k}")
            for out in s.outputs:
                prints.append(f"print v({self.node(out, k)})")
        text = "\n".join(self.head() + [LEAK_OPTIONS] + self.lines + [".control", "op", *prints, ".endc",
                                                                      ".end", ""])
        out = self._run(text)
        got = {}
        for m in re.finditer(r"^(p\d+|v\([\w.]+\))\s*=\s*([-+0-9.eE]+)", out, re.M):
            got[m.group(1)] = float(m.group(2))
        return got


def need(got: dict, name: str, deck: Deck, what: str) -> float:
    if name not in got:
        raise CheckError(f"{deck.s.workdir / (deck.tag + '.log')}: {deck.s.cell.full_name}: {what} not measured")
    return got[name]


# ---------------------------------------------------------------- entries

@dataclass(frozen=True)
class Entry:
    """One table entry: where it is in the Liberty and what it is."""
    pin: str
    related: str
    group: str            # timing_type, internal_power, leakage, capacitance
    table: str
    index: tuple
    kind: str             # TOLERANCE key
    when: str = ""
    sense: str = ""

    def label(self) -> str:
        where = f"pin {self.pin}" + (f" related {self.related}" if self.related else "")
        extra = f" ({self.sense})" if self.sense else ""
        extra += f" when {self.when}" if self.when else ""
        idx = f" [{','.join(map(str, self.index))}]" if self.index else ""
        return f"{where} {self.group}{extra} {self.table}{idx}"


def every_point(n: int, m: int) -> list:
    """Every (slew, load) or (related, constrained slew) point of an n x m
    table: a writer fault may land on any one (a table written transposed
    differs only off its diagonal)."""
    return [(i, j) for i in range(n) for j in range(m)]


def timing_tables(lib: Library, cell_group):
    """(pin, timing group, table name, Table) of every timing table."""
    for pname, pin in pins_of(cell_group).items():
        for t in pin.all("timing"):
            for g in t.groups:
                yield pname, t, g.kind, lib.table(g)


# ---------------------------------------------------------------- flop measurements

def flop_levels(s: Subject) -> dict:
    f = s.flop
    levels = {p: 0 for p in s.inputs}
    if f.reset:
        levels[f.reset] = 1
    if f.enable:
        levels[f.enable] = 1
    return levels


class FlopSeq:
    """A flop's input waves built event by event, tracking CLK, D and Q:
    set() starts a ramp now, wait() moves past the ramps and one settle."""

    def __init__(self, s: Subject, fast: float):
        self.s, self.f, self.fast = s, s.flop, fast
        self.waves = {p: Wave(v, s) for p, v in flop_levels(s).items()}
        self.t, self.q, self.pending = 0.0, None, 0.0

    def set(self, pin, level, slew=None) -> float:
        """Ramp `pin` to `level` starting now; the time it crosses its threshold."""
        slew = slew or self.fast
        rising = level == 1
        full = self.s.cond.ramp(slew, rising)
        th = self.s.cond.in_th[rising] if rising else 1 - self.s.cond.in_th[rising]
        t = self.t + 0.001 + th * full
        if self.waves[pin].level != level:
            self.waves[pin].to(t, level, slew)
            self.pending = max(self.pending, full + 0.001)
        return t

    def data(self, level, slew=None):
        for d, _ in self.f.bits:
            self.set(d, level, slew)

    def wait(self, settle=None):
        self.t += self.pending + (self.s.settle if settle is None else settle)
        self.pending = 0.0

    def clock(self) -> int:
        return self.waves[self.f.clock].level

    def load(self, q: int):
        """Q = q by the data pins and a capturing edge (fast)."""
        self.data(q)
        self.wait()
        if "fall" not in self.f.edges and self.clock() == 1:
            self.set(self.f.clock, 0)
            self.wait()
        self.set(self.f.clock, 1 - self.clock())
        self.wait()
        self.q = q

    def pre_edge(self, edge: str):
        """CLK at the level before `edge`, capturing nothing new."""
        pre = 0 if edge == "rise" else 1
        if self.clock() != pre:
            if any(self.waves[d].level != self.q for d, _ in self.f.bits):
                self.data(self.q)
                self.wait()
            self.set(self.f.clock, pre)
            self.wait()


def fast_slew(s: Subject, lib_cell, lib: Library) -> float:
    return min(t.indices[0][0] for *_, t in timing_tables(lib, lib_cell) if t.indices)


def flop_delays(s: Subject, slew: float, load: float, fast: float, power: bool = False) -> dict:
    """{(edge, q rising, Q pin): (delay, transition)} in time units of every
    capture edge at `slew` and `load`, and ("clear", False, Q) for a reset
    flop; with `power`, {("arc", edge, q rising): energy per bit} of the Q
    arcs (less the clock edge's own and C_load VDD^2 when Q rises) and
    {("pin", edge): energy} of the clock's edges that leave Q alone."""
    c, f = s.cond, s.flop
    seq = FlopSeq(s, fast)
    seq.wait()
    seq.load(0)
    events = []      # (label, t_cross, edge, q rising or None, window start, window end)

    def edge_at(pin, level, label, edge, rising):
        start = seq.t
        t = seq.set(pin, level, slew)
        seq.wait()
        events.append((label, t, edge, rising, start, seq.t))

    for edge in f.edges:
        level = 1 if edge == "rise" else 0
        for target in (1, 0):
            seq.pre_edge(edge)
            seq.data(target)
            seq.wait()
            edge_at(f.clock, level, "q", edge, target == 1)
            seq.q = target
    if power:
        # the clock's own edges, Q unchanged: rising with D = Q = 0, falling
        # with D = Q = 1 (as a capture leaves them)
        for edge, q in (("rise", 0), ("fall", 1)):
            seq.load(q)
            seq.pre_edge(edge)
            edge_at(f.clock, 1 if edge == "rise" else 0, "still", edge, None)
    if f.reset:
        # the clear arc has no `when`, and the clock's level moves it (dffr8_1
        # ff, [2,2]: 0.55 ns with CLK high, 0.63 low): both, the worse kept
        for clk in (1, 0):
            seq.load(1)
            if seq.clock() != clk:
                seq.set(f.clock, clk)      # D = Q = 1: an edge leaves Q alone
                seq.wait()
            edge_at(f.reset, 0, "clear", f"clear@{clk}", False)
            seq.set(f.reset, 1)
            seq.wait()
            if power:
                # RESET_B's own falling edge, Q already 0: the part of the
                # clear's energy that is the pin's, not the arc's
                edge_at(f.reset, 0, "reset still", f"clear@{clk}", None)
                seq.set(f.reset, 1)
                seq.wait()
    deck = Deck(s, "delays", max_step=CHARGE_STEP_PS if power else TIMING_STEP_PS)
    k = deck.copy(seq.waves, load)
    names = []
    for label, t, edge, rising, start, stop in events:
        row = {}
        if rising is not None:
            for _, q in f.bits:
                lo, hi = (c.slew_lo[rising], c.slew_hi[rising]) if rising else (c.slew_hi[rising], c.slew_lo[rising])
                row[q] = (deck.cross(q, k, c.out_th[rising], rising, start), deck.cross(q, k, lo, rising, start),
                          deck.cross(q, k, hi, rising, start), deck.at(q, k, stop))
        if power and label in ("q", "still", "clear", "reset still"):
            row["energy"] = deck.supply_charge(k, start, stop)
        names.append(row)
    got = deck.transient(seq.t)
    out = {}
    for (label, t, edge, rising, start, stop), row in zip(events, names):
        for _, q in f.bits:
            if q not in row:
                continue
            end = need(got, row[q][3], deck, f"{q} after the {edge} edge")
            if abs(end - rising * c.vdd) > LEVEL_BAND * c.vdd:
                raise CheckError(f"{deck.s.workdir / (deck.tag + '.log')}: {q} at {end:.3f} V after the "
                                 f"{edge} edge, not {int(rising)}")
            d = need(got, row[q][0], deck, f"{q} crossing") - t
            tr = abs(need(got, row[q][2], deck, f"{q} crossing") - need(got, row[q][1], deck, f"{q} crossing"))
            out[(edge, rising, q)] = (d / c.time_ns, tr / c.time_ns)
            if edge.startswith("clear@"):
                worse = out.get(("clear", rising, q), (0.0, 0.0))
                out[("clear", rising, q)] = (max(worse[0], d / c.time_ns), max(worse[1], tr / c.time_ns))
        if "energy" in row:
            e = -sum(need(got, n, deck, "supply charge") for n in row["energy"]) * c.vdd * 1e12 / c.energy_pj
            out[{"q": ("energy", edge, rising), "still": ("pin", edge),
                 "clear": ("clear energy", edge), "reset still": ("reset pin", edge)}[label]] = e
    if power:
        bits = len(f.bits)
        for edge in f.edges:
            for rising in (True, False):
                raised = load * c.cap_pf * c.vdd ** 2 / c.energy_pj * bits if rising else 0.0
                out[("arc", edge, rising)] = (out[("energy", edge, rising)] - out[("pin", edge)] - raised) / bits
        if f.reset:
            # the clear arc, per bit, in either clock level the library leaves open
            out[("arc", "clear", False)] = Span(*sorted(
                (out[("clear energy", f"clear@{clk}")] - out[("reset pin", f"clear@{clk}")]) / bits
                for clk in (1, 0)))
    return out


def references(s: Subject, slew: float, load: float, fast: float) -> dict:
    """The settled delays (ns) a constraint trial is held to, once per slew."""
    with s._lock:
        lock = s._refs.setdefault(("lock", slew), threading.Lock())
    with lock:
        if (slew, load) not in s._refs:
            got = flop_delays(s, slew, load, fast)
            s._refs[(slew, load)] = {key: v[0] * s.cond.time_ns for key, v in got.items()}
        return s._refs[(slew, load)]


@dataclass
class Probe:
    kind: str        # setup hold recovery removal mpw_high mpw_low mpw_reset enable_setup enable_hold
    edge: str        # the capturing clock edge (mpw: unused)
    level: int       # setup, hold: the level D moves to (1: rise_constraint)
    rel: float       # related pin slew
    con: float       # constrained pin slew
    variant: int | None = None   # the state a probe with several is tried in


def trial(s: Subject, p: Probe, x: float, load: float, fast: float) -> float:
    """The margin (V) of one trial at offset (or pulse width) x ns: >= 0 passes.
    A probe whose state the library leaves open (RESET_B's pulse: the clock
    at either level; recovery and removal: the clock still or running under
    RESET_B; DE: Q at either level) is tried in each, and the worse margin
    kept."""
    c, f = s.cond, s.flop
    if p.kind in ("mpw_reset", "enable_setup", "enable_hold", "recovery", "removal") and p.variant is None:
        return min(trial(s, replace(p, variant=v), x, load, fast) for v in (1, 0))
    refs = references(s, p.rel, load, fast)
    qs = [q for _, q in f.bits]
    seq = FlopSeq(s, fast)
    seq.wait()
    lead = abs(x) + c.ramp(p.rel, True) + c.ramp(p.con, True) + s.settle
    clk_level = 1 if p.edge == "rise" else 0
    if p.kind in ("setup", "hold"):
        start_q = 1 - p.level if p.kind == "setup" else p.level
        target = 1 - start_q
        seq.load(start_q)
        seq.pre_edge(p.edge)
        if p.kind == "hold":
            seq.data(target)         # captured long before; moves away x after the edge
            seq.wait()
        te = seq.t + lead
        for d, _ in f.bits:
            seq.waves[d].to(te - x if p.kind == "setup" else te + x, p.level, p.con)
        seq.waves[f.clock].to(te, clk_level, p.rel)
        begin = te + (1 + c.pushout) * max(refs[(p.edge, target == 1, q)] for q in qs)
    elif p.kind in ("enable_setup", "enable_hold"):
        # Q holds p.variant and D is its complement; DE stands at the other
        # level and moves to p.level x before (setup) or after (hold) the
        # edge. Passing means DE counts as the level it has on the passing
        # side at the edge: 1, Q takes D within the push-out; 0, Q stays
        # on its side of the threshold from the edge on (`if (DE) Q <= D`)
        q0 = p.variant
        seq.load(q0)
        seq.pre_edge(p.edge)
        seq.set(f.enable, 1 - p.level)
        seq.wait()
        seq.data(1 - q0)
        seq.wait()
        te = seq.t + lead
        seq.waves[f.enable].to(te - x if p.kind == "enable_setup" else te + x, p.level, p.con)
        seq.waves[f.clock].to(te, clk_level, p.rel)
        enabled = p.level if p.kind == "enable_setup" else 1 - p.level
        target = 1 - q0 if enabled else q0
        begin = te + (1 + c.pushout) * max(refs[(p.edge, target == 1, q)] for q in qs) if enabled else te
    elif p.kind in ("recovery", "removal"):
        # the library leaves open whether the clock ran while RESET_B was
        # low, and it moves the number (dedffr_1 tt, recovery_falling [1,1]:
        # -0.110 ns with RESET_B falling after the last clock edge, -0.090
        # with that edge under RESET_B): variant 0 the first, 1 the second
        seq.load(0)
        if p.variant:
            seq.set(f.reset, 0)
            seq.wait()
            seq.data(1)
            seq.wait()
            # a whole clock cycle under RESET_B, ending at the level before the edge
            pre = 0 if p.edge == "rise" else 1
            for level in ((1 - pre, pre) if seq.clock() == pre else (pre, 1 - pre, pre)):
                seq.set(f.clock, level)
                seq.wait()
        else:
            seq.pre_edge(p.edge)
            seq.set(f.reset, 0)
            seq.wait()
            seq.data(1)
            seq.wait()
        te = seq.t + lead
        seq.waves[f.reset].to(te - x if p.kind == "recovery" else te + x, 1, p.con)
        seq.waves[f.clock].to(te, clk_level, p.rel)
        target = 1 if p.kind == "recovery" else 0
        begin = te + (1 + c.pushout) * max(refs[(p.edge, True, q)] for q in qs) if target else te
    elif p.kind in ("mpw_high", "mpw_low"):
        first = 1 if p.kind == "mpw_high" else 0      # the level the pulse goes to
        seq.load(0)
        if seq.clock() == first:
            seq.set(f.clock, 1 - first)
            seq.wait()
        seq.data(1)
        seq.wait()
        t1 = seq.set(f.clock, first, p.rel)
        seq.waves[f.clock].to(t1 + x, 1 - first, p.rel)
        # the capturing edge: the pulse's first one if it captures, else its second
        first_edge = "rise" if first else "fall"
        te, edge = (t1, first_edge) if first_edge in f.edges else (t1 + x, "rise")
        target = 1
        begin = te + (1 + c.pushout) * max(refs[(edge, True, q)] for q in qs)
        te = t1 + x
    elif p.kind == "mpw_reset":
        seq.load(1)
        if seq.clock() != p.variant:
            seq.set(f.clock, p.variant)    # D = Q = 1: an edge leaves Q alone
            seq.wait()
        t1 = seq.set(f.reset, 0, p.rel)
        seq.waves[f.reset].to(t1 + x, 1, p.rel)
        target = 0
        begin = t1 + (1 + c.pushout) * max(refs[(f"clear@{p.variant}", False, q)] for q in qs)
        te = t1 + x
    else:
        raise CheckError(f"unknown probe {p.kind}")
    end = max(begin, te + abs(x)) + c.ramp(p.rel, True) + c.ramp(p.con, True) + s.settle
    deck = Deck(s, f"{p.kind}_{p.edge}_{p.level}")
    k = deck.copy(seq.waves, load)
    names = [deck.extreme(q, k, "min" if target else "max", begin, end) for q in qs]
    got = deck.transient(end)
    th = c.out_th[bool(target)] * c.vdd
    return min((need(got, n, deck, "Q") - th) if target else (th - need(got, n, deck, "Q")) for n in names)


def search(s: Subject, p: Probe, load: float, fast: float) -> float:
    """The constraint (time units): the boundary between failing and passing
    offsets, by bisection to RESOLUTION, from a bracket of a few delays
    widened while every trial falls on one side."""
    c = s.cond
    d = max(references(s, p.rel, load, fast).values())
    # a bracket of about one delay and half the ramps each side holds every
    # constraint of the library; one that does not is widened below
    width = d + 0.5 * (c.ramp(p.rel, True) + c.ramp(p.con, True))
    pulse = p.kind.startswith("mpw")
    lo, hi = (0.0, width) if pulse else (-width, width)
    for _ in range(4):
        a, b, passed, failed = lo, hi, False, False
        while b - a > RESOLUTION:
            x = (a + b) / 2
            if trial(s, p, x, load, fast) >= 0:
                b, passed = x, True
            else:
                a, failed = x, True
        if passed and failed:
            return (a + b) / 2 / c.time_ns
        if passed:          # every trial passed: the boundary lies below lo
            if pulse and lo <= 0:
                raise CheckError(f"{s.cell.full_name}: {p.kind} at slew {p.rel} passes at zero width")
            lo, hi = (max(0.0, lo - (hi - lo)) if pulse else lo - (hi - lo)), lo + RESOLUTION
        else:
            lo, hi = hi - RESOLUTION, hi + (hi - lo)
    raise CheckError(f"{s.cell.full_name}: {p} found no boundary between failing and passing trials")


# ---------------------------------------------------------------- plans

@dataclass
class Job:
    """One independent piece of simulation: run() -> {Entry: value}."""
    label: str
    part: str             # a FLOP_PARTS or LOGIC_PARTS name (constraints: by index corner, 0 or 1)
    run: object
    weight: float = 1.0


# The parts a cell's check splits into (a rotation may take them one by one).
FLOP_PARTS = ("timing", "setup0", "setup1", "hold0", "hold1", "reset0", "reset1", "pulse0", "pulse1")
LOGIC_PARTS = ("logic",)


def parts_of(short: str) -> tuple:
    cell = describe(short)
    f = flop_of(cell)
    if not f:
        return LOGIC_PARTS
    return tuple(p for p in FLOP_PARTS if not p.startswith("reset") or f.reset)


def settled(s: Subject, slews, loads, fast) -> float:
    """The settle of every flop deck, from the slowest clock-to-Q at the
    last slew and middle load of a first deck run with a generous one."""
    with s._lock:
        lock = s._refs.setdefault("settle lock", threading.Lock())
    with lock:
        if "settle" not in s._refs:
            s.settle = 4 * SETTLE_MIN_NS + s.cond.ramp(slews[-1], True)
            got = flop_delays(s, slews[-1], loads[(len(loads) - 1) // 2], fast)
            s.settle = max(SETTLE_MIN_NS, SETTLE_DELAYS * max(v[0] for v in got.values()) * s.cond.time_ns)
            s._refs["settle"] = s.settle
        return s._refs["settle"]


def seeded(s: Subject, p: Probe, load: float, fast: float, value: float, tol: float) -> float:
    """The constraint (time units), searched first between the table's
    value less and plus its tolerance: when a trial at the lower end fails
    and one at the upper end passes, bisection between them to RESOLUTION
    gives the root, a value the simulation finds; otherwise (the table is
    off by more than its tolerance) the wide search finds it. Where the
    criterion's margin is flat, a latch near its balance point, it crosses
    zero more than once within tens of ps and its crossings move with the
    time step (dffr8_1 ss setup: trial margins scattered by 25 mV between
    runs at 5, 10 and 20 ps, over a zone about 50 ps wide); this finds the
    crossing nearest the table's value, so a value anywhere on such a zone
    agrees, and one off it fails (docs/liberty_check.md)."""
    c = s.cond
    lo, hi = (value - tol) * c.time_ns, (value + tol) * c.time_ns
    # a pulse of no width is no pulse: it fails
    fails_low = (p.kind.startswith("mpw") and lo <= 0) or trial(s, p, lo, load, fast) < 0
    if fails_low and trial(s, p, hi, load, fast) >= 0:
        while hi - lo > RESOLUTION:
            x = (lo + hi) / 2
            if trial(s, p, x, load, fast) >= 0:
                hi = x
            else:
                lo = x
        return (lo + hi) / 2 / c.time_ns
    return search(s, p, load, fast)


def flop_jobs(s: Subject, lib: Library, group) -> list[Job]:
    """The jobs of a flop: each constraint searched from its table value
    (seeded), or from scratch where the table has none."""
    f, c = s.flop, s.cond
    pins = pins_of(group)
    jobs = []
    fast = fast_slew(s, group, lib)
    q0 = f.bits[0][1]
    delay_t = next(lib.table(g) for t in pins[q0].all("timing") for g in t.groups if g.kind == "cell_rise")
    slews, loads = delay_t.indices
    mid = (len(loads) - 1) // 2

    def delays(i, j):
        def run():
            settled(s, slews, loads, fast)
            power = (i, j) == ((len(slews) - 1) // 2, mid)
            got = flop_delays(s, slews[i], loads[j], fast, power=power)
            out = {}
            for _, q in f.bits:
                for edge in f.edges + (("clear",) if f.reset else ()):
                    ttype = {"rise": "rising_edge", "fall": "falling_edge", "clear": "clear"}[edge]
                    related = f.reset if edge == "clear" else f.clock
                    for rising in ((False,) if edge == "clear" else (True, False)):
                        d, tr = got[(edge, rising, q)]
                        w = "rise" if rising else "fall"
                        out[Entry(q, related, ttype, f"cell_{w}", (i, j), "delay")] = d
                        out[Entry(q, related, ttype, f"{w}_transition", (i, j), "transition")] = tr
            if power:
                for _, q in f.bits:
                    for rising in (True, False):
                        w = "rise" if rising else "fall"
                        # a dual-edge flop's arc keeps the larger of its two edges
                        out[Entry(q, f.clock, "internal_power", f"{w}_power", (i, j), "power")] = \
                            max(got[("arc", e, rising)] for e in f.edges)
                for e in ("rise", "fall"):
                    out[Entry(f.clock, "", "internal_power", f"{e}_power", (i,), "power",
                              when=f.enable or "")] = got[("pin", e)]
                if f.reset:
                    for _, q in f.bits:
                        out[Entry(q, f.reset, "internal_power", "fall_power", (i, j), "power")] = \
                            got[("arc", "clear", False)]
            return out
        return run
    for i, j in every_point(len(slews), len(loads)):
        jobs.append(Job(f"delays [{i},{j}]", "timing", delays(i, j), 2))
    load = loads[mid]
    setup = next(g for t in pins[f.bits[0][0]].all("timing") for g in t.groups)
    rel_slews, con_slews = lib.table(setup).indices
    corners = every_point(len(rel_slews), len(con_slews))

    def constraint(p, entries):
        def run():
            settled(s, slews, loads, fast)
            value = committed_value(lib, group, entries[0])
            if value is None:
                v = search(s, p, load, fast)
            else:
                v = seeded(s, p, load, fast, value, tolerance(entries[0].kind, value))
            return {e: v for e in entries}
        return run
    d_pins = [d for d, _ in f.bits]
    for edge in f.edges:
        word = "rising" if edge == "rise" else "falling"
        for kind in ("setup", "hold"):
            for level, table in ((1, "rise_constraint"), (0, "fall_constraint")):
                for i, j in corners:
                    entries = [Entry(d, f.clock, f"{kind}_{word}", table, (i, j), "constraint") for d in d_pins]
                    jobs.append(Job(f"{kind}_{word} {table} [{i},{j}]", f"{kind}{min(i, 1)}",
                                    constraint(Probe(kind, edge, level, rel_slews[i], con_slews[j]), entries), 10))
        if f.enable:
            de = next(t for t in pins[f.enable].all("timing") if t.get("timing_type") == f"setup_{word}")
            de_rel, de_con = lib.table(de.groups[0]).indices
            for kind in ("setup", "hold"):
                for level, table in ((1, "rise_constraint"), (0, "fall_constraint")):
                    for i, j in every_point(len(de_rel), len(de_con)):
                        entries = [Entry(f.enable, f.clock, f"{kind}_{word}", table, (i, j), "constraint")]
                        jobs.append(Job(f"{kind}_{word} {f.enable} {table} [{i},{j}]", f"{kind}{min(i, 1)}",
                                        constraint(Probe(f"enable_{kind}", edge, level, de_rel[i], de_con[j]),
                                                   entries), 10))
        if f.reset:
            for kind in ("recovery", "removal"):
                for i, j in corners:
                    entries = [Entry(f.reset, f.clock, f"{kind}_{word}", "rise_constraint", (i, j), "constraint")]
                    jobs.append(Job(f"{kind}_{word} [{i},{j}]", f"reset{min(i, 1)}",
                                    constraint(Probe(kind, edge, 1, rel_slews[i], con_slews[j]), entries), 10))
    for i in (0, len(rel_slews) - 1):
        jobs.append(Job(f"min_pulse_width high [{i}]", f"pulse{min(i, 1)}", constraint(
            Probe("mpw_high", "rise", 1, rel_slews[i], rel_slews[i]),
            [Entry(f.clock, f.clock, "min_pulse_width", "rise_constraint", (i,), "pulse")]), 8))
        jobs.append(Job(f"min_pulse_width low [{i}]", f"pulse{min(i, 1)}", constraint(
            Probe("mpw_low", "fall", 1, rel_slews[i], rel_slews[i]),
            [Entry(f.clock, f.clock, "min_pulse_width", "fall_constraint", (i,), "pulse")]), 8))
        if f.reset:
            jobs.append(Job(f"min_pulse_width {f.reset} [{i}]", f"pulse{min(i, 1)}", constraint(
                Probe("mpw_reset", "-", 0, rel_slews[i], rel_slews[i]),
                [Entry(f.reset, f.reset, "min_pulse_width", "fall_constraint", (i,), "pulse")]), 8))

    def caps():
        settled(s, slews, loads, fast)
        return flop_caps(s, fast, loads[0])

    def leak():
        settled(s, slews, loads, fast)
        return leakage(s, group)
    jobs.append(Job("pin capacitance", "timing", caps, 1))
    jobs.append(Job("leakage", "timing", leak, 1))
    return jobs


def flop_caps(s: Subject, slew: float, load: float) -> dict:
    """Each input's own edges, Q unchanged (the header: an input pin's energy
    is for a transition that leaves the outputs unchanged): the charge into
    the pin over VDD, and the energy the supply delivers (a bank's D pins
    move together and each carries an equal share), at `slew`, the first
    index of the pins' power tables.

    D and DE move at both clock levels (the Liberty's `when` CLK and !CLK),
    the capacitance from the clock-low edges, before the capturing edge;
    with DE, D and the clock also move with DE low (`when` !DE); RESET_B
    moves with Q = 0 (falling with Q = 1 would clear it). The library does
    not say which value the flop holds meanwhile, and it matters (dedff_1
    tt, CLK falling: 4.28 fF with D = Q = 1, 4.56 with D = Q = 0): every
    edge is measured holding 0 and holding 1 (RESET_B: with D at 0 and at
    1), and each entry is the span of the two (a Span)."""
    f, c = s.flop, s.cond
    seq = FlopSeq(s, slew)
    seq.wait()
    d_pins = [d for d, _ in f.bits]
    en = f.enable
    windows = []        # (pins, rising, share, when, capacitance too, Q level, start, stop)

    def clock_to(level):
        """CLK to `level` with Q unchanged (D = Q first: an edge captures Q itself)."""
        if seq.clock() != level:
            if any(seq.waves[d].level != seq.q for d in d_pins):
                seq.data(seq.q)
                seq.wait()
            seq.set(f.clock, level)
            seq.wait()

    def edge(pins, level, share, when, cap):
        for p in pins:
            if seq.waves[p].level == level:        # the pin must be at the other level first
                seq.set(p, 1 - level)
                seq.wait()
        start = seq.t
        for p in pins:
            seq.set(p, level)
        seq.wait()
        windows.append((tuple(pins), level == 1, share, when, cap, seq.q, start, seq.t))

    def join(*terms):
        return "&".join(t for t in terms if t)

    for held in (0, 1):
        for level in (1, 0):
            seq.load(held)
            clock_to(1 - level)
            edge([f.clock], level, 1, en or "", True)
            for clk in (0, 1):
                seq.load(held)
                clock_to(clk)
                edge(d_pins, level, len(d_pins), join("CLK" if clk else "!CLK", en), clk == 0)
                seq.data(held)
                seq.wait()
                if en:
                    edge([en], level, 1, "CLK" if clk else "!CLK", clk == 0)
                    seq.set(en, 1)
                    seq.wait()
            if en:
                seq.load(held)
                clock_to(0)
                seq.set(en, 0)                         # latched while CLK is low
                seq.wait()
                edge(d_pins, level, len(d_pins), "!" + en, False)
                seq.data(held)
                seq.wait()
                edge([f.clock], level, 1, "!" + en, False)
                clock_to(0)
                seq.set(en, 1)
                seq.wait()
            if f.reset:
                seq.load(0)
                clock_to(0)
                seq.data(held)
                seq.wait()
                edge([f.reset], level, 1, "", True)
                seq.set(f.reset, 1)
                seq.wait()
                seq.data(0)
                seq.wait()
    # gear: the trapezoidal rule stalled on these long 1 ps decks (dffr_1 tt
    # stopped at a clock edge, "timestep too small"; ff crawled for 12 min)
    deck = Deck(s, "caps", max_step=PIN_STEP_PS, gear=True)
    k = deck.copy(seq.waves, load)
    names = []
    for pins, rising, share, when, cap, q, a, b in windows:
        names.append(([deck.charge(deck.source(p, k), a, b) for p in pins] if cap else None,
                      deck.supply_charge(k, a, b), [deck.at(o, k, b) for _, o in f.bits]))
    got = deck.transient(seq.t)
    spans = {}
    for (pins, rising, share, when, cap, q, a, b), (charges, supply, ends) in zip(windows, names):
        for o, n in zip((o for _, o in f.bits), ends):
            v = need(got, n, deck, f"{o} level")
            if abs(v - q * c.vdd) > LEVEL_BAND * c.vdd:
                raise CheckError(f"{deck.s.workdir / (deck.tag + '.log')}: {o} at {v:.3f} V after "
                                 f"{pins[0]} {'rose' if rising else 'fell'} ({when or 'always'}), not {q}")
        w = "rise" if rising else "fall"
        for p, n in zip(pins, charges or ()):
            charge = -need(got, n, deck, f"{p} charge")
            spans.setdefault(Entry(p, "", "capacitance", f"{w}_capacitance", (), "capacitance"), []).append(
                (charge if rising else -charge) / c.vdd * 1e12 / c.cap_pf)
        if pins[0] == f.clock and not when.startswith("!"):
            continue            # the clock's own energy is compared at the middle slew (flop_delays)
        energy = -sum(need(got, n, deck, "supply charge") for n in supply) * c.vdd * 1e12 / c.energy_pj
        for p in pins:
            spans.setdefault(Entry(p, "", "internal_power", f"{w}_power", (0,), "pin_power", when=when),
                             []).append(energy / share)
    return with_plain_capacitance({e: Span(min(v), max(v)) for e, v in spans.items()})


def with_plain_capacitance(measured: dict) -> dict:
    """`measured` and, per pin with a rise and a fall capacitance, the plain
    `capacitance` (which a tool reads where it takes no rise or fall one):
    the span of the two, since the library defines it as neither."""
    out = dict(measured)
    for e, v in measured.items():
        if e.group == "capacitance" and e.table == "rise_capacitance":
            fall = measured.get(replace(e, table="fall_capacitance"))
            if fall is not None:
                ends = [x for val in (v, fall) for x in (val if isinstance(val, Span) else (val,))]
                out[replace(e, table="capacitance")] = Span(min(ends), max(ends))
    return out


def parse_when(when: str) -> dict:
    levels = {}
    for lit in when.strip('"').split("&"):
        lit = lit.strip()
        levels[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
    return levels


def leakage(s: Subject, group) -> dict:
    """Leakage of every state the Liberty lists (one copy per state) and
    the total (their mean). Logic: at the operating point. A flop holds two
    states at DC, so each copy is put in its state by a few fast edges and
    held LEAK_HOLD_NS; the power is the mean over the last LEAK_WINDOW_NS."""
    c = s.cond
    states = [(g, parse_when(g.get("when", ""))) for g in group.all("leakage_power")]
    # a cell with no state to list (a tap, a fill, a decap) has its total alone
    stateless = not states
    if stateless:
        states = [(None, {})]
    deck = Deck(s, "leakage")
    if s.flop:
        f = s.flop
        fast = min(0.02, s.settle)
        for _, levels in states:
            seq = FlopSeq(s, fast)
            seq.wait()
            q = levels.get(f.bits[0][1], 0)
            seq.load(q)
            seq.set(f.clock, levels.get(f.clock, 0))
            seq.wait()
            if f.reset:
                seq.set(f.reset, levels.get(f.reset, 1))
                seq.wait()
            seq.data(levels.get(f.bits[0][0], 0))
            seq.wait()
            deck.copy(seq.waves, 0)
        got = deck.hold(LEAK_HOLD_NS, LEAK_WINDOW_NS)
    else:
        for _, levels in states:
            deck.copy({p: levels.get(p, 0) for p in s.inputs}, 0)
        got = deck.operating_point()
    out, total = {}, []
    for k, (g, levels) in enumerate(states):
        for o in s.outputs:
            v = got.get(f"v({deck.node(o, k)})")
            want = levels.get(o, evaluate(s.functions[o], levels) if o in s.functions else None)
            if v is None or (want is not None and abs(v - want * c.vdd) > LEVEL_BAND * c.vdd):
                raise CheckError(f"{deck.s.workdir / (deck.tag + '.log')}: {o} at {v} V in state "
                                 f"{g.get('when') if g else 'of rest'}, not {want}")
        nw = need(got, f"p{k}", deck, "leakage power") * 1e9 / c.leak_nw
        if not stateless:
            out[Entry("", "", "leakage_power", "value", (), "leakage", when=g.get("when", "").strip('"'))] = nw
        total.append(nw)
    out[Entry("", "", "cell", "cell_leakage_power", (), "leakage")] = sum(total) / len(total)
    return out


# ---------------------------------------------------------------- logic

def side_vectors(s: Subject, pin: str) -> list:
    others = [p for p in s.inputs if p != pin]
    return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]


def logic_edges(s: Subject, pin: str, slew: float, load: float, settle: float, power: bool = False):
    """Two copies per side vector: `pin` rises then falls, from the DC
    solution with it low; and falls then rises, from the DC solution with
    it high. Each edge is thus seen once after a long rest and once one
    settle after the pin's previous edge: stack nodes between two off
    devices float, their level before an edge is history the library does
    not state, and it moves the edge (nand3_1 ss, A rising [2,0]: cell_fall
    0.2754 ns from rest, 0.2620 four ns after A fell; fall_transition 0.1303
    and 0.1406), so each table takes the worse. Returns [(side, {rising
    input: {out: (delay, transition, rising out)}, energy per edge},
    primary)]: the energies of the first copy only (primary), the arcs'
    internal power being for a toggling input."""
    c = s.cond
    deck = Deck(s, f"arc_{pin.lower()}", max_step=CHARGE_STEP_PS if power else TIMING_STEP_PS)
    rows = []
    stop = 0
    for side in side_vectors(s, pin):
        for first in (1, 0):
            w = Wave(1 - first, s)
            t1 = settle + c.ramp(slew, bool(first))
            t2 = t1 + c.ramp(slew, bool(first)) + settle + c.ramp(slew, not first)
            w.to(t1, first, slew)
            w.to(t2, 1 - first, slew)
            end2 = t2 + c.ramp(slew, not first) + settle
            stop = max(stop, end2)
            k = deck.copy({**side, pin: w}, load)
            edges = {}
            for rising_in, t, end in ((bool(first), t1, t2 - c.ramp(slew, not first)), (not first, t2, end2)):
                before = {o: evaluate(e, {**side, pin: 0 if rising_in else 1}) for o, e in s.functions.items()}
                after = {o: evaluate(e, {**side, pin: 1 if rising_in else 0}) for o, e in s.functions.items()}
                outs = {}
                for o in s.outputs:
                    if before[o] != after[o]:
                        r = bool(after[o])
                        lo, hi = (c.slew_lo[r], c.slew_hi[r]) if r else (c.slew_hi[r], c.slew_lo[r])
                        start = t - c.ramp(slew, rising_in)
                        outs[o] = (deck.cross(o, k, c.out_th[r], r, start), deck.cross(o, k, lo, r, start),
                                   deck.cross(o, k, hi, r, start), r, deck.at(o, k, end))
                e = deck.supply_charge(k, t - c.ramp(slew, rising_in), end) if power and first else None
                edges[rising_in] = (t, outs, e)
            rows.append((side, k, edges, bool(first)))
    got = deck.transient(stop)
    out = []
    for side, k, edges, primary in rows:
        res = {}
        for rising_in, (t, outs, e) in edges.items():
            vals = {}
            for o, (d, lo, hi, r, end) in outs.items():
                v = need(got, end, deck, f"{o} level")
                if abs(v - r * c.vdd) > LEVEL_BAND * c.vdd:
                    raise CheckError(f"{deck.s.workdir / (deck.tag + '.log')}: {o} at {v:.3f} V after {pin} "
                                     f"{'rose' if rising_in else 'fell'} under {side}, not {int(r)}")
                vals[o] = ((need(got, d, deck, o) - t) / c.time_ns,
                           (need(got, hi, deck, o) - need(got, lo, deck, o)) / c.time_ns, r)
            energy = -sum(need(got, n, deck, "supply charge") for n in e) * c.vdd * 1e12 / c.energy_pj if e else None
            res[rising_in] = (vals, energy)
        out.append((side, res, primary))
    return out


def logic_jobs(s: Subject, lib: Library, group) -> list[Job]:
    c = s.cond
    pins = pins_of(group)
    groups = []       # (out, related, sense, {table: Table})
    for o in s.outputs:
        for t in pins[o].all("timing"):
            groups.append((o, t.get("related_pin", "").strip('"'), t.get("timing_sense", ""),
                           {g.kind: lib.table(g) for g in t.groups}))
    if not groups:
        # no arc (an antenna diode, a tie, a tap): its inputs' own capacitance
        # and energy at their power tables' first slew, and its leakage
        jobs = [Job("leakage", "logic", lambda: leakage(s, group), 1)]
        power = [lib.table(g) for p in s.inputs for ip in pins[p].all("internal_power") for g in ip.groups]
        if power:
            jobs.append(Job("pin capacitance", "logic", lambda: logic_caps(s, power[0].indices[0][0], 0.0), 1))
        return jobs
    slews, loads = next(iter(groups[0][3].values())).indices
    # settle: a generous first guess, checked by every deck's end levels
    s.settle = max(SETTLE_MIN_NS, 2 * c.ramp(slews[-1], True))
    jobs = []
    mid = ((len(slews) - 1) // 2, (len(loads) - 1) // 2)

    def arcs(pin, i, j):
        def run():
            power = (i, j) == mid
            got = logic_edges(s, pin, slews[i], loads[j], s.settle, power)
            out = {}
            for o, rel, sense, _ in groups:
                if rel != pin:
                    continue
                for rising_out in (True, False):
                    w = "rise" if rising_out else "fall"
                    cand = [vals[o] for side, res, _ in got for rising_in, (vals, _) in res.items()
                            if o in vals and vals[o][2] == rising_out
                            and (rising_in == rising_out) == (sense == "positive_unate")]
                    if cand:
                        out[Entry(o, pin, "combinational", f"cell_{w}", (i, j), "delay", sense=sense)] = \
                            max(v[0] for v in cand)
                        out[Entry(o, pin, "combinational", f"{w}_transition", (i, j), "transition",
                                  sense=sense)] = max(v[1] for v in cand)
            if power:
                for o in s.outputs:
                    for rising_out in (True, False):
                        shares = []
                        for side, res, primary in got:
                            for rising_in, (vals, energy) in res.items():
                                if primary and o in vals and vals[o][2] == rising_out:
                                    raised = sum(loads[j] * c.cap_pf * 1e-12 * c.vdd ** 2 * 1e12 / c.energy_pj
                                                 for v in vals.values() if v[2])
                                    shares.append((energy - raised) / len(vals))
                        if shares:
                            w = "rise" if rising_out else "fall"
                            out[Entry(o, pin, "internal_power", f"{w}_power", (i, j), "power")] = \
                                sum(shares) / len(shares)
            return out
        return run
    for pin in s.inputs:
        for i, j in every_point(len(slews), len(loads)):
            jobs.append(Job(f"{pin} arcs [{i},{j}]", "logic", arcs(pin, i, j), len(s.inputs)))
    jobs.append(Job("pin capacitance", "logic", lambda: logic_caps(s, slews[0], loads[0]), 1))
    jobs.append(Job("leakage", "logic", lambda: leakage(s, group), 1))
    return jobs


def logic_caps(s: Subject, slew: float, load: float) -> dict:
    """Charge into each input over its edges that switch no output (over
    those that do, where every edge does), mean over side vectors, / VDD;
    and, where some edges switch no output, the energy the supply delivers
    over them (the pin's own internal power at `slew`, its first index).

    Stack nodes between two off devices float, and the library does not say
    where they start: a pin's first edge after a long rest (from the DC
    solution, where leakage leaves them) and an edge of the pin toggling
    (after one rise and fall) both follow its definition, and differ (mux2_1
    ss, A1 rising: -2.02 and -2.37 fJ). Each entry is the span of the two
    (a Span); a value within tolerance of it agrees."""
    c = s.cond
    out = {}
    settle = s.settle
    for pin in s.inputs:
        vectors = side_vectors(s, pin)
        quiet = [v for v in vectors if all(evaluate(e, {**v, pin: 0}) == evaluate(e, {**v, pin: 1})
                                           for e in s.functions.values())]
        chosen = quiet or vectors
        deck = Deck(s, f"cap_{pin.lower()}", max_step=PIN_STEP_PS, gear=True)
        names = {False: [], True: []}
        t_end = 0
        for side in chosen:
            for toggled in (False, True):
                w = Wave(0, s)
                t_r = settle + c.ramp(slew, True)
                if toggled:
                    w.to(t_r, 1, slew)
                    t_r += settle + c.ramp(slew, True)
                    w.to(t_r, 0, slew)
                    t_r += settle + c.ramp(slew, False)
                w.to(t_r, 1, slew)
                t_f = t_r + settle + c.ramp(slew, True)
                w.to(t_f, 0, slew)
                stop = t_f + c.ramp(slew, False) + settle
                t_end = max(t_end, stop)
                k = deck.copy({**side, pin: w}, load)
                rise, fall = (t_r - c.ramp(slew, True), t_f - c.ramp(slew, False)), (t_f - c.ramp(slew, False), stop)
                names[toggled].append([(deck.charge(deck.source(pin, k), *window),
                                        deck.supply_charge(k, *window) if quiet else ())
                                       for window in (rise, fall)])
        got = deck.transient(t_end)
        for n, (rising, sign) in enumerate(((True, -1), (False, 1))):
            w = "rise" if rising else "fall"
            caps, energies = [], []
            for rows in names.values():
                q = sum(sign * need(got, row[n][0], deck, f"{pin} charge") for row in rows) / len(rows)
                caps.append(q / c.vdd * 1e12 / c.cap_pf)
                if quiet:
                    e = sum(-sum(need(got, m, deck, "supply charge") for m in row[n][1]) for row in rows) / len(rows)
                    energies.append(e * c.vdd * 1e12 / c.energy_pj)
            out[Entry(pin, "", "capacitance", f"{w}_capacitance", (), "capacitance")] = Span(*caps)
            if quiet:
                out[Entry(pin, "", "internal_power", f"{w}_power", (0,), "pin_power")] = Span(*energies)
    return with_plain_capacitance(out)


def plan(s: Subject, lib: Library, parts=None) -> list[Job]:
    """The cell's jobs (of `parts` only, when given)."""
    group = lib.cell(s.cell.full_name)
    jobs = flop_jobs(s, lib, group) if s.flop else logic_jobs(s, lib, group)
    return [j for j in jobs if parts is None or j.part in parts]


# ---------------------------------------------------------------- comparison

def locate(lib: Library, group, e: Entry):
    """Where an entry lives: (the group holding it, the simple attribute
    name) for a scalar, (the table group, None) for a table entry, or None."""
    if e.group == "cell":
        return (group, e.table) if group.get(e.table) is not None else None
    if e.group == "leakage_power":
        g = next((g for g in group.all("leakage_power") if g.get("when", "").strip('"') == e.when), None)
        return (g, "value") if g is not None else None
    pin = pins_of(group).get(e.pin)
    if pin is None:
        return None
    if e.group == "capacitance":
        return (pin, e.table) if pin.get(e.table) is not None else None
    if e.group == "internal_power":
        for g in pin.all("internal_power"):
            if g.get("related_pin", "").strip('"') == e.related and \
                    (e.related or g.get("when", "").strip('"') == e.when) and g.one(e.table) is not None:
                return g.one(e.table), None
        return None
    for t in pin.all("timing"):
        if t.get("related_pin", "").strip('"') != e.related or t.get("timing_type") != e.group:
            continue
        if e.sense and t.get("timing_sense") != e.sense:
            continue
        if t.one(e.table) is not None:
            return t.one(e.table), None
    return None


def committed_value(lib: Library, group, e: Entry):
    """The Liberty's value at an entry, or None when it has no such entry."""
    found = locate(lib, group, e)
    if found is None:
        return None
    holder, attr = found
    return float(holder.get(attr)) if attr else _at(lib.table(holder), e.index)


def _at(table: Table, index: tuple) -> float:
    if len(index) == 1:
        return table.values[0][index[0]]
    return table.values[index[0]][index[1]]


class Span(tuple):
    """A simulated value the library's definition leaves between two ends."""

    def __new__(cls, a: float, b: float):
        return super().__new__(cls, (min(a, b), max(a, b)))

    def __getnewargs__(self):
        return tuple(self)

    def __format__(self, spec):
        return f"{format(self[0], spec)}..{format(self[1], spec)}"


def nearest(value, simulated) -> float:
    """The simulated value a committed one is held to: a Span's nearer end
    (or the value itself, inside it)."""
    if isinstance(simulated, Span):
        return min(max(value, simulated[0]), simulated[1]) if value is not None else sum(simulated) / 2
    return simulated


def middle(simulated) -> float:
    return sum(simulated) / 2 if isinstance(simulated, Span) else simulated


def tolerance(kind: str, simulated: float) -> float:
    a, r = TOLERANCE[kind]
    return a + r * abs(simulated)


def compare(lib: Library, cell_name: str, measured: dict) -> tuple[list, list]:
    """(rows, problems): one row per measured entry (entry, committed,
    simulated, tolerance), problems naming each that disagrees or is missing."""
    group = lib.cell(cell_name)
    rows, problems = [], []
    for e, sim in sorted(measured.items(), key=lambda kv: kv[0].label()):
        value = committed_value(lib, group, e)
        ref = nearest(value, sim)
        tol = tolerance(e.kind, ref)
        rows.append((e, value, sim, tol))
        if value is None:
            problems.append(f"{lib.path}: {cell_name} {e.label()}: no such entry (simulated {sim:.4g})")
        elif abs(value - ref) > tol:
            problems.append(f"{lib.path}: {cell_name} {e.label()}: committed {value:.4g}, simulated "
                            f"{sim:.4g}, off by {abs(value - ref):.3g} > tolerance {tol:.3g} ({e.kind})")
    return rows, problems


def run_jobs(jobs: list[Job], workers: int, log=None) -> dict:
    measured = {}
    order = sorted(jobs, key=lambda j: -j.weight)
    with ThreadPoolExecutor(max(1, workers)) as pool:
        for job, result in zip(order, pool.map(lambda j: j.run(), order)):
            measured.update(result)
            if log:
                log(job.label)
    return measured


def short_name(name: str) -> str:
    for short in SHORT_NAMES:
        if name in (short, describe(short).full_name):
            return short
    raise CheckError(f"{name}: no such cell")


def main(argv=None) -> int:
    from rift.checks.pex import extract_parasitic
    from rift.checks.sim_support import sim_netlist
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("liberty")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner")
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--workdir", default=str(ROOT / "build" / "liberty_sim"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--parts", help="comma-separated parts to run (timing,setup,hold,reset,pulse,logic)")
    a = ap.parse_args(argv)
    try:
        require_kit()       # before any work folder: a wrong kit is named first
        short = short_name(a.cell)
        full = describe(short).full_name
        work = Path(a.workdir) / short
        lib, corner = open_liberty(Path(a.liberty), a.corner, work)
        if not lib.has(full):
            raise CheckError(f"{a.liberty}: no cell {full}")
        cond = conditions(lib, corner)
        raw = extract_parasitic(Path(a.build) / "mag", full, work / "pex")
        s = Subject.of(short, cond, sim_netlist(raw, work / "pex", full), work / corner)
        measured = run_jobs(plan(s, lib, a.parts.split(',') if a.parts else None), a.jobs, log=lambda text: print(f"{short} {corner}: {text}", flush=True))
        rows, problems = compare(lib, full, measured)
    except (CheckError, LibertyError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    for e, value, sim, tol in rows:
        print(f"{e.label():70s} committed {value!s:>10}  simulated {sim:.4g}  tol {tol:.3g}")
    for p in problems:
        print(p)
    print(f"{full} {corner}: {len(rows) - len(problems)} of {len(rows)} entries agree")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
