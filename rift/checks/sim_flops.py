"""A flip-flop netlist against its Verilog model, cycle by cycle.

python3 -m rift.checks.sim_flops NETLIST CELL --corner tt|ss --workdir DIR [--stim FILE]

The stimulus (tests/cases/stim/<cell>.json) drives both sides: iverilog runs
a testbench around the cell's behavioural model (rift.cells.flop_models, in
the module the Verilog view writer makes) and ngspice runs the netlist (the
hand schematic, or later the extraction) with the same events as PWL
sources. At every sample instant each output must read as the same logic
value: above 90 % of VDD is 1, below 10 % is 0, anything between fails. The
DUT is connected by pin name, so a netlist may order its ports freely.
Between two samples over which the model holds an output, the circuit's
output must also stay in that band the whole time: a glitch fails as well.

Stimulus file (JSON, times in ns):
  period_ns  clock period; CLK is 0 at t=0, rises at (k+1/2)*period, falls at (k+1)*period
  cycles     number of periods; the run ends at cycles*period
  slew_ps    rail-to-rail ramp time of every PWL input, clock and data alike
  margin_ns  least distance of a data or reset event from a clock edge
  initial    {pin: 0|1} for every input but CLK
  events     [[t_ns, pin, 0|1], ...] for those inputs
  samples    [t_ns, ...] instants to compare at, after the first rising edge
Exit status: 0 all samples agree, 1 a mismatch, 2 the run could not be made.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from rift.cells.flop_models import FLOP_MODELS
from rift.checks.lvs import subckt_ports
from rift.checks.models import DEFAULT_SET, MODEL_SETS, model_lines
from rift.checks.pdk import CheckError, require_file, run
from rift.checks.sim_support import (MARK, PortMismatch, full_name, instance, known_short_name,
                                     ngspice, run_model_check, sim_netlist)
from rift.layout.describe import Cell
from rift.rules.table import TEMPLATE
from rift.views.verilog import POWER_SUPPLY, module_text

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = TEMPLATE["library"]
STIM_DIR = ROOT / "tests" / "cases" / "stim"
CLOCK = "CLK"
OUTPUT = re.compile(r"^Q\d*$")


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp_c: float


# tt is the nominal point; ss at low supply and high temperature is the slow
# end where a keeper or a clocked stack too weak to settle shows first; ff at
# high supply and -40 C is the fast end, where hold times are shortest.
CORNERS = {"tt": Corner("tt", 1.80, 25), "ss": Corner("ss", 1.60, 100), "ff": Corner("ff", 1.95, -40)}

# A logic level is trusted only near a rail; the band between is a failure,
# since a later gate could read it either way.
HIGH_FRACTION = 0.90
LOW_FRACTION = 0.10

PS_PER_NS = 1000
# Print step of the transient, a fraction of the 50 ps edges; the step
# ngspice takes is its own (truncation error and the sources' breakpoints), up
# to TRAN_MAX_STEP_PS where nothing moves. Without the cap ngspice holds every
# step to the print step: 15 300 time points for dffr4_1's 150 ns, 71 s on the
# extraction at tt; capped at 100 ps, 1 900 points and 11 s, and every sampled
# level and every between-sample minimum and maximum within 2 mV of the 10 ps run.
TRAN_STEP_PS = 10
TRAN_MAX_STEP_PS = 100


# ---------------------------------------------------------------- names

def short_name(name: str) -> str:
    return known_short_name(name, FLOP_MODELS, "no flop model")


# ---------------------------------------------------------------- stimulus

@dataclass
class Stimulus:
    path: Path
    period: int                 # ps, like every time below
    cycles: int
    slew: int
    margin: int
    initial: dict
    events: list                # (t, pin, value), sorted by time
    samples: list               # sorted

    @property
    def end(self) -> int:
        return self.period * self.cycles

    def clock_events(self) -> list[tuple[int, str, int]]:
        half = self.period // 2
        edges = []
        for k in range(self.cycles):
            edges.append((k * self.period + half, CLOCK, 1))
            edges.append(((k + 1) * self.period, CLOCK, 0))
        return [e for e in edges if e[0] < self.end]

    def all_events(self) -> list[tuple[int, str, int]]:
        return sorted(self.clock_events() + self.events)

    def where(self, t: int) -> str:
        """A sample instant in words: its cycle and the nearest clock edge."""
        edges = self.clock_events()
        t_edge, _, rising = min(edges, key=lambda e: abs(e[0] - t))
        side = "before" if t < t_edge else "after"
        kind = "rising" if rising else "falling"
        return (f"t={t / PS_PER_NS:.3f} ns (cycle {t // self.period}, "
                f"{abs(t - t_edge) / PS_PER_NS:.3f} ns {side} the {kind} edge at {t_edge / PS_PER_NS:.3f} ns)")


def _ps(value, path: Path, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{path}: {what} must be a number, got {value!r}")
    return round(value * PS_PER_NS)


def _bit(value, path: Path, what: str) -> int:
    if value not in (0, 1) or isinstance(value, bool):
        raise CheckError(f"{path}: {what} must be 0 or 1, got {value!r}")
    return value


def load_stimulus(path, inputs: list[str]) -> Stimulus:
    """Read and check a stimulus for a cell whose inputs are `inputs`."""
    path = require_file(path, "stimulus file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise CheckError(f"{path}: not valid JSON ({exc})") from None
    keys = {"period_ns", "cycles", "slew_ps", "margin_ns", "initial", "events", "samples"}
    if not isinstance(data, dict) or set(data) - {"comment"} != keys:
        got = sorted(data) if isinstance(data, dict) else type(data).__name__
        raise CheckError(f"{path}: needs exactly the keys {sorted(keys)} (and an optional comment), got {got}")
    period = _ps(data["period_ns"], path, "period_ns")
    slew = _ps(data["slew_ps"], path, "slew_ps") // PS_PER_NS
    margin = _ps(data["margin_ns"], path, "margin_ns")
    cycles = data["cycles"]
    if not isinstance(cycles, int) or isinstance(cycles, bool) or cycles < 1:
        raise CheckError(f"{path}: cycles must be a positive whole number, got {cycles!r}")
    if period % 2 or slew <= 0 or not slew < margin < period // 2:
        raise CheckError(f"{path}: need slew_ps > 0, slew < margin_ns < half of period_ns "
                         f"and an even period in ps (got {period} ps, {slew} ps, {margin} ps)")
    data_pins = sorted(p for p in inputs if p != CLOCK)
    initial = data["initial"]
    if not isinstance(initial, dict) or sorted(initial) != data_pins:
        raise CheckError(f"{path}: initial must give exactly the pins {data_pins}, got "
                         f"{sorted(initial) if isinstance(initial, dict) else initial!r}")
    initial = {pin: _bit(v, path, f"initial {pin}") for pin, v in initial.items()}
    stim = Stimulus(path, period, cycles, slew, margin, initial, [], [])
    clocks = [t for t, _, _ in stim.clock_events()]
    seen = set()
    for item in data["events"]:
        if not (isinstance(item, list) and len(item) == 3):
            raise CheckError(f"{path}: event {item!r} is not [t_ns, pin, value]")
        t, pin, value = _ps(item[0], path, f"event {item!r} time"), item[1], item[2]
        if pin not in data_pins:
            raise CheckError(f"{path}: event {item!r} drives {pin!r}, not one of {data_pins}")
        value = _bit(value, path, f"event {item!r} value")
        if not 0 < t < stim.end:
            raise CheckError(f"{path}: event {item!r} outside the run (0, {stim.end / PS_PER_NS:g}) ns")
        if (t, pin) in seen:
            raise CheckError(f"{path}: two events on {pin} at {t / PS_PER_NS:g} ns")
        seen.add((t, pin))
        near = min(abs(t - c) for c in clocks)
        if near < margin:
            raise CheckError(f"{path}: event {item!r} is {near / PS_PER_NS:g} ns from a clock edge, "
                             f"inside margin_ns {margin / PS_PER_NS:g}")
        stim.events.append((t, pin, value))
    stim.events.sort()
    times = [t for t, _, _ in stim.all_events()]
    first_rise = clocks[0]
    for s in data["samples"]:
        t = _ps(s, path, f"sample {s!r}")
        # Before the first rising edge the circuit holds whatever it powered
        # up in, which no model can predict.
        if not first_rise < t < stim.end:
            raise CheckError(f"{path}: sample {s!r} outside ({first_rise / PS_PER_NS:g}, "
                             f"{stim.end / PS_PER_NS:g}) ns")
        # On an edge the model reads one side of it and the circuit the middle.
        if any(abs(t - e) <= 2 * slew for e in times):
            raise CheckError(f"{path}: sample {s!r} within two slews of an input edge")
        stim.samples.append(t)
    if len(set(stim.samples)) != len(stim.samples) or not stim.samples:
        raise CheckError(f"{path}: samples must be a non-empty list without repeats")
    stim.samples.sort()
    return stim


# ---------------------------------------------------------------- model side

def model_cell(short: str, ports: list[str]) -> Cell:
    signals = tuple((p, "output" if OUTPUT.match(p) else "input") for p in ports if p not in POWER_SUPPLY)
    return Cell(short, 1, signals, "behavioural model under test", verilog=FLOP_MODELS[short])


def testbench(cell: Cell, stim: Stimulus, outputs: list[str]) -> str:
    inputs = [p for p, d in cell.pins if d == "input"]
    lines = [module_text(cell), "`timescale 1ps / 1ps", "module tb;"]
    lines += [f"    reg {p};" for p in inputs] + [f"    wire {p};" for p in outputs]
    conn = ", ".join(f".{p}({p})" for p, _ in cell.pins)
    lines.append(f"    {cell.full_name} dut ({conn});")
    drive = [f"{CLOCK} = 1'b0;"] + [f"{p} = 1'b{v};" for p, v in stim.initial.items()]
    now = 0
    for t, pin, value in stim.all_events():
        if t != now:
            drive.append(f"#{t - now};")
            now = t
        drive.append(f"{pin} = 1'b{value};")
    lines += ["    initial begin"] + [f"        {d}" for d in drive] + ["    end"]
    probe, now = [], 0
    shown = " ".join(f"{p}=%b" for p in outputs)
    for i, t in enumerate(stim.samples):
        probe.append(f"#{t - now} $display(\"{MARK} {i} {shown}\", {', '.join(outputs)});")
        now = t
    probe.append("$finish;")
    lines += ["    initial begin"] + [f"        {p}" for p in probe] + ["    end"]
    # Every change of a model output, so the circuit can be held to its band
    # over the stretches where the model does not move (glitches).
    lines += [f"    always @({p}) $display(\"{MARK}_CHANGE %0t {p}\", $time);" for p in outputs]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def run_model(cell: Cell, stim: Stimulus, outputs: list[str], workdir: Path) -> tuple[list[dict], dict]:
    """Per sample, {output: '0'|'1'|'x'|'z'} from iverilog; and per output
    the times (ps) its model value changed."""
    tb = workdir / "tb.v"
    tb.write_text(testbench(cell, stim, outputs))
    comp = run(["iverilog", "-g2005", "-Wall", "-o", "tb.vvp", tb.name], cwd=workdir,
               log=workdir / "iverilog.log")
    if comp.returncode != 0:
        first = next((ln for ln in comp.stdout.splitlines() if ln.strip()), "no message")
        raise CheckError(f"{comp.log}: iverilog failed on the model of {cell.full_name}: {first}")
    sim = run(["vvp", "-n", "tb.vvp"], cwd=workdir, log=workdir / "vvp.log")
    got, changes = {}, {p: [] for p in outputs}
    for line in sim.stdout.splitlines():
        words = line.split()
        if words[:1] == [MARK]:
            got[int(words[1])] = dict(w.split("=", 1) for w in words[2:])
        elif words[:1] == [f"{MARK}_CHANGE"] and len(words) == 3 and words[2] in changes:
            changes[words[2]].append(int(words[1]))
    if sim.returncode != 0 or sorted(got) != list(range(len(stim.samples))):
        raise CheckError(f"{sim.log}: vvp gave {len(got)} of {len(stim.samples)} samples (exit {sim.returncode})")
    return [got[i] for i in range(len(stim.samples))], changes


def held_spans(stim: Stimulus, expected: list[dict], changes: dict) -> list[tuple[int, str, str]]:
    """(sample index i, output, value) where the model holds the output at
    one value from sample i to sample i+1."""
    spans = []
    for i in range(len(stim.samples) - 1):
        t0, t1 = stim.samples[i], stim.samples[i + 1]
        for pin, times in changes.items():
            if not any(t0 < t <= t1 for t in times):
                spans.append((i, pin, expected[i][pin]))
    return spans


# ---------------------------------------------------------------- circuit side

def net(pin: str) -> str:
    return "n_" + pin.lower()


def pwl(initial: int, changes: list[tuple[int, int]], slew: int, vdd: float) -> str:
    points = [(0, initial * vdd)]
    level = initial
    for t, value in changes:
        points += [(t, level * vdd), (t + slew, value * vdd)]
        level = value
    return "pwl(" + " ".join(f"{t}p {v:g}" for t, v in points) + ")"


def spice_deck(cell: str, sim: Path, ports: list[str], outputs: list[str], stim: Stimulus,
               corner: Corner, models: list[str], spans: list) -> str:
    if re.search(r"\s", str(sim)):
        raise CheckError(f"{sim}: path with white space cannot be included by ngspice")
    conn = {p: net(p) for p in ports}
    conn.update({"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"})
    try:
        dut = instance(sim, cell, conn)
    except PortMismatch as exc:
        raise CheckError(f"{sim}: {cell} {exc}") from None
    initial = {CLOCK: 0, **stim.initial}
    sources = [f"Vpwr vpwr 0 {corner.vdd}"]
    for pin, level in initial.items():
        changes = [(t, v) for t, p, v in stim.all_events() if p == pin]
        sources.append(f"V{pin} {net(pin)} 0 {pwl(level, changes, stim.slew, corner.vdd)}")
    meas, shows = [], []
    for i, t in enumerate(stim.samples):
        names = []
        for pin in outputs:
            name = f"s{i}_{pin.lower()}"
            meas.append(f"meas tran {name} find v({net(pin)}) at={t}p")
            names.append(name)
        shows.append(f"echo \"{MARK} " + " ".join(f"{n}=$&{n}" for n in names) + "\"")
    for i, pin, _ in spans:
        names = []
        for kind in ("min", "max"):
            name = f"h{i}_{pin.lower()}_{kind}"
            meas.append(f"meas tran {name} {kind} v({net(pin)}) "
                        f"from={stim.samples[i]}p to={stim.samples[i + 1]}p")
            names.append(name)
        shows.append(f"echo \"{MARK} " + " ".join(f"{n}=$&{n}" for n in names) + "\"")
    lines = [f"* {cell} against its model, {corner.name} {corner.vdd} V {corner.temp_c} C",
             *models, f".include {sim}", f".temp {corner.temp_c}", dut, *sources,
             ".control", f"tran {TRAN_STEP_PS}p {stim.end}p 0 {TRAN_MAX_STEP_PS}p", *meas, *shows,
             f"echo \"{MARK} END\"", ".endc", ".end", ""]
    return "\n".join(lines)


def level(volts: float, vdd: float) -> str:
    if volts > HIGH_FRACTION * vdd:
        return "1"
    if volts < LOW_FRACTION * vdd:
        return "0"
    return "mid"


def reads_as(volts: float, vdd: float, model: str) -> bool:
    """Whether a sampled output reads as the model's value ('0' or '1'):
    the one judgment of a sample, here and in rift.checks.sim_comb."""
    return level(volts, vdd) == model


def held_extreme(low: float, high: float, model: str) -> float:
    """Of an output's lowest and highest voltage over a stretch where the
    model holds it, the one a glitch shows in (the far side from the model's
    value); it must read as that value like a sample."""
    return low if model == "1" else high


# ---------------------------------------------------------------- check

@dataclass
class FlopResult:
    cell: str
    corner: str
    samples: int = 0
    mismatches: list = field(default_factory=list)   # (sample index, message)
    glitches: list = field(default_factory=list)     # messages
    seconds: dict = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return self.samples > 0 and not self.mismatches and not self.glitches

    def line(self) -> str:
        times = " ".join(f"{k} {v:.1f} s" for k, v in self.seconds.items())
        head = (f"{self.cell} {self.corner}: {'pass' if self.passed else 'FAIL'} "
                f"{self.samples - len({m[0] for m in self.mismatches})}/{self.samples} samples agree ({times})")
        if self.glitches:
            head += f", {len(self.glitches)} glitches"
        return "\n".join([head] + [f"  {m[1]}" for m in self.mismatches] + [f"  {g}" for g in self.glitches])


def check_flop(netlist, name: str, corner: str = "tt", workdir="build/sim_flops", stim=None,
               models: str = DEFAULT_SET) -> FlopResult:
    short, cell = short_name(name), full_name(name)
    if corner not in CORNERS:
        raise CheckError(f"{corner}: unknown corner (known: {', '.join(CORNERS)})")
    corner_ = CORNERS[corner]
    netlist = require_file(netlist, "netlist")
    ports = subckt_ports(netlist, cell)
    outputs = [p for p in ports if OUTPUT.match(p)]
    inputs = sorted(p for p in ports if p not in POWER_SUPPLY and p not in outputs)
    if not outputs or CLOCK not in inputs:
        raise CheckError(f"{netlist}: .subckt {cell} has no {CLOCK} input or no Q output")
    stim = load_stimulus(stim or STIM_DIR / f"{short}.json", inputs)
    mcell = model_cell(short, sorted(ports))
    workdir = Path(workdir).resolve() / f"{short}.{corner}"
    workdir.mkdir(parents=True, exist_ok=True)
    result = FlopResult(cell, corner, len(stim.samples))

    start = time.monotonic()
    expected, changes = run_model(mcell, stim, outputs, workdir)
    result.seconds["iverilog"] = time.monotonic() - start
    for i, row in enumerate(expected):
        unknown = [p for p, v in row.items() if v not in "01"]
        if unknown:
            raise CheckError(f"{stim.path}: model of {cell} gives {row[unknown[0]]} on {unknown[0]} "
                             f"at {stim.where(stim.samples[i])}; sample after the state is set")
    for pin in outputs:
        if {row[pin] for row in expected} != {"0", "1"}:
            raise CheckError(f"{stim.path}: the model's {pin} never shows both 0 and 1 at the samples")

    start = time.monotonic()
    sim = sim_netlist(netlist, workdir, short)
    spans = held_spans(stim, expected, changes)
    text = spice_deck(cell, sim, ports, outputs, stim, corner_, model_lines(corner, models), spans)
    volts = ngspice(text, short, workdir)
    result.seconds["ngspice"] = time.monotonic() - start

    for i, t in enumerate(stim.samples):
        for pin in outputs:
            v = volts.get(f"s{i}_{pin.lower()}")
            if v is None:
                raise CheckError(f"{workdir / (short + '.log')}: no value of {pin} at sample {i}")
            want = expected[i][pin]
            if not reads_as(v, corner_.vdd, want):
                result.mismatches.append((i, f"{cell} {corner}: {pin} at {stim.where(t)}: "
                                             f"circuit {level(v, corner_.vdd)} ({v:.3f} V), model {want}"))
    for i, pin, want in spans:
        low, high = (volts.get(f"h{i}_{pin.lower()}_{k}") for k in ("min", "max"))
        if low is None or high is None:
            raise CheckError(f"{workdir / (short + '.log')}: no min/max of {pin} after sample {i}")
        worst = held_extreme(low, high, want)
        if not reads_as(worst, corner_.vdd, want):
            t0, t1 = stim.samples[i], stim.samples[i + 1]
            result.glitches.append(f"{cell} {corner}: {pin} glitch between {stim.where(t0)} and "
                                   f"t={t1 / PS_PER_NS:.3f} ns: reached {worst:.3f} V while the model holds {want}")
    return result


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Simulate a flip-flop netlist against its Verilog model.")
    parser.add_argument("netlist")
    parser.add_argument("cell", help="short (dff_1) or full (rift12t__dff_1) name")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--workdir", default="build/sim_flops")
    parser.add_argument("--stim", help="stimulus file (default tests/cases/stim/<cell>.json)")
    parser.add_argument("--models", choices=sorted(MODEL_SETS), default=DEFAULT_SET,
                        help="the kit's model set (rift.checks.models)")
    args = parser.parse_args(argv)
    return run_model_check(lambda: check_flop(args.netlist, args.cell, args.corner, args.workdir, args.stim, args.models))


if __name__ == "__main__":
    sys.exit(main())
