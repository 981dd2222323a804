"""A combinational netlist against its Verilog model, over every input vector
and every single-input transition between vectors.

python3 -m rift.checks.sim_comb NETLIST CELL --corner tt|ss|ff --workdir DIR [--step-ns 4]

The inputs walk an Euler circuit of the input hypercube: from all inputs low,
every input moves alone from every vector, in both directions, exactly once
(N * 2^N steps for N inputs), and the walk ends where it began. So every
vector is held, and every transition that could leave an output stuck
(a missing pull-up shows only after the output was pulled the other way)
or glitching (a static hazard shows only on the one edge that makes it) is
made. iverilog runs a testbench around the cell's Verilog view (its
`assign` statements, in the module the Verilog view writer makes) and
ngspice runs the netlist (the hand schematic or the parasitic extraction)
with the same inputs as PWL ramps, each output loaded with LOAD_PF.

At the end of every step each output must read as the model's value:
above 90 % of VDD is 1, below 10 % is 0, anything between fails. Over a
step in which the model holds an output, the circuit's output must stay in
that band the whole time: a glitch fails as well. The DUT is connected by
pin name, so a netlist may order its ports freely.
Exit status: 0 all samples agree, 1 a mismatch or glitch, 2 the run could not be made.
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from rift.cells import UnknownCell, describe
# one ngspice thread: BSIM4's OpenMP workers spin while they wait, and on a
# busy machine two of them made this check eight times slower
from rift.char.bench import THREADS
from rift.char.kinds import classify
from rift.checks.lvs import subckt_ports
from rift.checks.models import DEFAULT_SET, MODEL_SETS, model_lines
from rift.checks.pdk import CheckError, require_file, run
from rift.checks.sim_flops import (CORNERS, PS_PER_NS, TRAN_MAX_STEP_PS, TRAN_STEP_PS, held_extreme, level,
                                   net, pwl, reads_as)
from rift.checks.sim_support import MARK, PortMismatch, instance, ngspice, run_model_check, sim_netlist
from rift.views.verilog import POWER_SUPPLY, module_text

# Rail-to-rail input ramp: a strong driver, as in the flop check.
SLEW_PS = 50
# Each output drives about four gate inputs and a short net.
LOAD_PF = 0.01
# Step length: the slowest cell (a delay gate at ss) settles well inside it.
STEP_NS = 4.0
# The sample at the end of a step comes this long before the next edge.
GUARD_PS = 100


# ---------------------------------------------------------------- the walk

def euler_walk(n: int) -> list[tuple[int, int]]:
    """(input index, new level) of each step of an Euler circuit over the
    directed edges of the n-cube, from vector 0 back to vector 0
    (Hierholzer's algorithm; every vertex has n edges in and n out). A
    vector's bit b is input b's level."""
    if n == 0:
        return []
    unused = {v: list(range(n - 1, -1, -1)) for v in range(2 ** n)}
    stack, circuit = [(0, None)], []
    while stack:
        v, via = stack[-1]
        if unused[v]:
            b = unused[v].pop()
            stack.append((v ^ (1 << b), b))
        else:
            stack.pop()
            circuit.append((v, via))
    circuit.reverse()
    steps = [(b, (v >> b) & 1) for v, b in circuit[1:]]
    if len(steps) != n * 2 ** n:
        raise AssertionError(f"Euler walk of the {n}-cube has {len(steps)} steps")
    return steps


@dataclass
class Walk:
    inputs: list[str]
    steps: list                 # (input pin, new level)
    step_ps: int

    @property
    def end(self) -> int:
        return (len(self.steps) + 1) * self.step_ps

    def edge_time(self, k: int) -> int:
        """The start of step k's ramp (k = 0 is the first move)."""
        return (k + 1) * self.step_ps

    def sample_time(self, k: int) -> int:
        """The sample ending vector k (k = 0 is the starting vector)."""
        return (k + 1) * self.step_ps - GUARD_PS

    def vectors(self) -> list[dict]:
        levels = {p: 0 for p in self.inputs}
        out = [dict(levels)]
        for pin, value in self.steps:
            levels[pin] = value
            out.append(dict(levels))
        return out

    def where(self, k: int) -> str:
        vec = " ".join(f"{p}={v}" for p, v in self.vectors()[k].items())
        if k == 0:
            return f"at t={self.sample_time(0) / PS_PER_NS:.3f} ns, starting vector {vec}"
        pin, value = self.steps[k - 1]
        return (f"at t={self.sample_time(k) / PS_PER_NS:.3f} ns, {pin} {'rose' if value else 'fell'} "
                f"at {self.edge_time(k - 1) / PS_PER_NS:.3f} ns to {vec}")


def make_walk(inputs: list[str], step_ns: float) -> Walk:
    step_ps = round(step_ns * PS_PER_NS)
    if step_ps < 2 * (GUARD_PS + SLEW_PS):
        raise CheckError(f"--step-ns {step_ns}: shorter than {2 * (GUARD_PS + SLEW_PS) / PS_PER_NS:g} ns")
    return Walk(inputs, [(inputs[b], v) for b, v in euler_walk(len(inputs))], step_ps)


# ---------------------------------------------------------------- model side

def testbench(cell, walk: Walk, outputs: list[str]) -> str:
    lines = [module_text(cell), "`timescale 1ps / 1ps", "module tb;"]
    lines += [f"    reg {p};" for p in walk.inputs] + [f"    wire {p};" for p in outputs]
    conn = ", ".join(f".{p}({p})" for p, _ in cell.pins)
    lines.append(f"    {cell.full_name} dut ({conn});")
    drive, now = [f"{p} = 1'b0;" for p in walk.inputs], 0
    for k, (pin, value) in enumerate(walk.steps):
        # the model switches at the middle of the circuit's ramp
        t = walk.edge_time(k) + SLEW_PS // 2
        drive += [f"#{t - now};", f"{pin} = 1'b{value};"]
        now = t
    lines += ["    initial begin"] + [f"        {d}" for d in drive] + ["    end"]
    shown = " ".join(f"{p}=%b" for p in outputs)
    probe, now = [], 0
    for k in range(len(walk.steps) + 1):
        t = walk.sample_time(k)
        probe.append(f"#{t - now} $display(\"{MARK} {k} {shown}\", {', '.join(outputs)});")
        now = t
    probe.append("$finish;")
    lines += ["    initial begin"] + [f"        {p}" for p in probe] + ["    end"]
    lines += [f"    always @({p}) $display(\"{MARK}_CHANGE %0t {p}\", $time);" for p in outputs]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def run_model(cell, walk: Walk, outputs: list[str], workdir: Path) -> tuple[list[dict], dict]:
    """Per sample {output: '0'|'1'|'x'|'z'}; per output the times (ps) its model value changed."""
    tb = workdir / "tb.v"
    tb.write_text(testbench(cell, walk, outputs))
    comp = run(["iverilog", "-g2005", "-Wall", "-o", "tb.vvp", tb.name], cwd=workdir, log=workdir / "iverilog.log")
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
    count = len(walk.steps) + 1
    if sim.returncode != 0 or sorted(got) != list(range(count)):
        raise CheckError(f"{sim.log}: vvp gave {len(got)} of {count} samples (exit {sim.returncode})")
    return [got[k] for k in range(count)], changes


def held_spans(walk: Walk, changes: dict) -> list[tuple[int, str]]:
    """(sample k, output) where the model holds the output from sample k-1 to sample k."""
    spans = []
    for k in range(1, len(walk.steps) + 1):
        t0, t1 = walk.sample_time(k - 1), walk.sample_time(k)
        for pin, times in changes.items():
            if not any(t0 < t <= t1 for t in times):
                spans.append((k, pin))
    return spans


# ---------------------------------------------------------------- circuit side

def spice_deck(cell: str, sim: Path, ports: list[str], outputs: list[str], walk: Walk, corner,
               models: list[str], spans: list) -> str:
    conn = {p: net(p) for p in ports}
    conn.update({"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"})
    try:
        dut = instance(sim, cell, conn)
    except PortMismatch as exc:
        raise CheckError(f"{sim}: {cell} {exc}") from None
    sources = [f"Vpwr vpwr 0 {corner.vdd}"]
    for pin in walk.inputs:
        changes = [(walk.edge_time(k), v) for k, (p, v) in enumerate(walk.steps) if p == pin]
        sources.append(f"V{pin} {net(pin)} 0 {pwl(0, changes, SLEW_PS, corner.vdd)}")
    sources += [f"CL{pin} {net(pin)} 0 {LOAD_PF:g}p" for pin in outputs]
    meas, shows = [], []
    for k in range(len(walk.steps) + 1):
        names = []
        for pin in outputs:
            name = f"s{k}_{pin.lower()}"
            meas.append(f"meas tran {name} find v({net(pin)}) at={walk.sample_time(k)}p")
            names.append(name)
        shows.append(f"echo \"{MARK} " + " ".join(f"{n}=$&{n}" for n in names) + "\"")
    for k, pin in spans:
        names = []
        for kind in ("min", "max"):
            name = f"h{k}_{pin.lower()}_{kind}"
            meas.append(f"meas tran {name} {kind} v({net(pin)}) "
                        f"from={walk.sample_time(k - 1)}p to={walk.sample_time(k)}p")
            names.append(name)
        shows.append(f"echo \"{MARK} " + " ".join(f"{n}=$&{n}" for n in names) + "\"")
    return "\n".join([f"* {cell} against its model, {corner.name} {corner.vdd} V {corner.temp_c} C",
                      *models, f".include {sim}", f".temp {corner.temp_c}", dut, *sources,
                      ".control", THREADS, f"tran {TRAN_STEP_PS}p {walk.end}p 0 {TRAN_MAX_STEP_PS}p", *meas, *shows,
                      f"echo \"{MARK} END\"", ".endc", ".end", ""])


# ---------------------------------------------------------------- check

@dataclass
class CombResult:
    cell: str
    corner: str
    samples: int = 0
    steps: int = 0
    mismatches: list = field(default_factory=list)   # (sample k, message)
    glitches: list = field(default_factory=list)     # messages
    seconds: dict = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return self.samples > 0 and not self.mismatches and not self.glitches

    def line(self) -> str:
        times = " ".join(f"{k} {v:.1f} s" for k, v in self.seconds.items())
        head = (f"{self.cell} {self.corner}: {'pass' if self.passed else 'FAIL'} "
                f"{self.samples - len({m[0] for m in self.mismatches})}/{self.samples} samples agree "
                f"over {self.steps} transitions ({times})")
        if self.glitches:
            head += f", {len(self.glitches)} glitches"
        return "\n".join([head] + [f"  {m[1]}" for m in self.mismatches] + [f"  {g}" for g in self.glitches])


def check_comb(netlist, cell, corner: str = "tt", workdir="build/sim_comb", step_ns: float = STEP_NS,
               models: str = DEFAULT_SET) -> CombResult:
    """Check `netlist` (its .subckt cell.full_name) against the Verilog of
    `cell` (a Cell, or a registered name)."""
    if isinstance(cell, str):
        try:
            cell = describe(cell)
        except UnknownCell as exc:
            raise CheckError(str(exc)) from None
    kind = classify(cell)
    if kind.kind != "combinational":
        raise CheckError(f"{cell.full_name}: a {kind.kind} cell, not combinational logic")
    if corner not in CORNERS:
        raise CheckError(f"{corner}: unknown corner (known: {', '.join(CORNERS)})")
    corner_ = CORNERS[corner]
    netlist = require_file(netlist, "netlist")
    ports = subckt_ports(netlist, cell.full_name)
    if sorted(ports) != cell.pin_order():
        raise CheckError(f"{netlist}: .subckt {cell.full_name} has ports {' '.join(sorted(ports))}, "
                         f"the cell {' '.join(cell.pin_order())}")
    inputs = [p for p, d in cell.pins if d == "input"]
    outputs = sorted(kind.functions)
    walk = make_walk(inputs, step_ns)
    workdir = Path(workdir).resolve() / f"{cell.name}.{corner}"
    workdir.mkdir(parents=True, exist_ok=True)
    result = CombResult(cell.full_name, corner, len(walk.steps) + 1, len(walk.steps))

    start = time.monotonic()
    expected, changes = run_model(cell, walk, outputs, workdir)
    result.seconds["iverilog"] = time.monotonic() - start
    for k, row in enumerate(expected):
        unknown = [p for p, v in row.items() if v not in "01"]
        if unknown:
            raise CheckError(f"{workdir / 'vvp.log'}: the model of {cell.full_name} gives {row[unknown[0]]} "
                             f"on {unknown[0]} {walk.where(k)}")

    start = time.monotonic()
    sim = sim_netlist(netlist, workdir, cell.name)
    spans = held_spans(walk, changes)
    text = spice_deck(cell.full_name, sim, ports, outputs, walk, corner_, model_lines(corner, models), spans)
    volts = ngspice(text, cell.name, workdir)
    result.seconds["ngspice"] = time.monotonic() - start

    for k in range(len(walk.steps) + 1):
        for pin in outputs:
            v = volts.get(f"s{k}_{pin.lower()}")
            if v is None:
                raise CheckError(f"{workdir / (cell.name + '.log')}: no value of {pin} at sample {k}")
            want = expected[k][pin]
            if not reads_as(v, corner_.vdd, want):
                result.mismatches.append((k, f"{cell.full_name} {corner}: {pin} {walk.where(k)}: "
                                             f"circuit {level(v, corner_.vdd)} ({v:.3f} V), model {want}"))
    for k, pin in spans:
        low, high = (volts.get(f"h{k}_{pin.lower()}_{m}") for m in ("min", "max"))
        if low is None or high is None:
            raise CheckError(f"{workdir / (cell.name + '.log')}: no min/max of {pin} before sample {k}")
        want = expected[k][pin]
        worst = held_extreme(low, high, want)
        if not reads_as(worst, corner_.vdd, want):
            result.glitches.append(f"{cell.full_name} {corner}: {pin} glitch {walk.where(k)}: reached "
                                   f"{worst:.3f} V while the model holds {want}")
    return result


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Simulate a combinational netlist against its Verilog model "
                                                 "over every input vector and transition.")
    parser.add_argument("netlist")
    parser.add_argument("cell", help="short (nand2_1) or full (rift12t__nand2_1) name of a registered cell")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--workdir", default="build/sim_comb")
    parser.add_argument("--step-ns", type=float, default=STEP_NS, help="time each input vector is held")
    parser.add_argument("--models", choices=sorted(MODEL_SETS), default=DEFAULT_SET,
                        help="the kit's model set (rift.checks.models)")
    args = parser.parse_args(argv)
    return run_model_check(lambda: check_comb(args.netlist, args.cell, args.corner, args.workdir, args.step_ns, args.models))


if __name__ == "__main__":
    sys.exit(main())
