"""Setup, hold, recovery, removal and minimum pulse width, each found as the
root of a measured margin, never guessed.

Criterion. Let d be the clock-to-Q (or RESET_B-to-Q) delay at the same
slews and the constraint load with the inputs settled long before, and
p the push-out fraction (settings). A trial passes when Q reaches the value
the edge should leave, at 50 % of VDD, no later than (1 + p) * d after the
capturing edge and stays on that side until the cycle ends:
- setup: D moves to the new value x before the edge;
- hold: D was set to the value captured long before and moves away x after
  the edge;
- recovery: RESET_B rises x before the edge, D = 1;
- minimum pulse width: a clock (or RESET_B) pulse x wide at 50 %;
- removal: RESET_B rises x after the edge with D = 1 and Q must stay below
  50 % of VDD from the edge to the end of the cycle (the edge is ignored);
- DE setup and hold (an enable flop): Q holds q0 and D is !q0; DE moves to
  its level x before (setup) or after (hold) the edge from the other one. Where
  DE is 1 at the edge (set up in time, or held long enough) Q must reach !q0
  as above; where it is 0, Q must stay on q0's side of VDD/2 from the edge to
  the end of the cycle. Both q0 are searched and the larger root kept.
The margin g(x) is the worst distance of Q from VDD/2 on the passing side
over that window, continuous in x; the constraint is its root, found by
bisection from a bracket checked to fail at one end and pass at the other
(widened when it does not), to `search_tolerance` (or a margin under
`search_margin`), then interpolated linearly between the last failing and
passing trials.

Every trial is one cycle on one copy of the cell: it first puts the flop
in a known state with fast edges (and checks it got there), then runs the
trial. A round of the search simulates one cycle per open constraint, in
one ngspice run. A bank's D pins move together, as a bus does, and the
margin is the worst bit's: every D of a bank carries that one constraint
(searched apart, a bit's margin at an unchanged offset moved by 0.14 V
when a neighbour's D edge moved: dffr4_1, hold, tt).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from rift.char.bench import full_ramp, node
from rift.char.data import Check, Table
from rift.char.kinds import CLOCK
from rift.char.measure import Context, FlopWaves
from rift.char.settings import SETTINGS
from rift.checks.pdk import CheckError



@dataclass
class Probe:
    kind: str                  # setup | hold | recovery | removal | mpw_high | mpw_low | mpw_reset
    edge: str                  # capturing CLK edge: rise | fall (mpw: the pulse's capturing edge)
    related: int               # index into constraint slews of the related pin
    constrained: int           # index of the constrained pin's slew (mpw: same as related)
    level: int                 # setup/hold: the level D moves to (rise_constraint = 1)
    lo: float = 0.0            # fails
    hi: float = 0.0            # passes
    state: dict = field(default_factory=dict)   # unknown -> search state
    pin: str = "D"             # the constrained pin: D, or an enable flop's DE
    q0: int | None = None      # DE probes: the level Q holds before the edge

    def label(self) -> str:
        text = f"{self.kind} {self.edge} slews {self.related}/{self.constrained} level {self.level}"
        return text if self.pin == "D" else f"{self.pin} {text} from Q={self.q0}"

    def key(self) -> tuple:
        base = (self.kind, self.edge, self.related, self.constrained, self.level)
        return base if self.pin == "D" else base + (self.pin, self.q0)


class Search:
    def __init__(self, ctx: Context, clk_q: dict, clear: dict | None):
        self.ctx, self.kind = ctx, ctx.kind
        self.slews = list(SETTINGS["constraint_slews"])
        missing = [s for s in self.slews if s not in ctx.slews]
        if missing:
            raise CheckError(f"rift/char/settings.py: constraint slews {missing} are not table slews")
        self.slew_index = [ctx.slews.index(s) for s in self.slews]
        self.load_index = SETTINGS["constraint_load_index"]
        self.load = ctx.loads[self.load_index]
        self.clk_q, self.clear = clk_q, clear
        self.bits = [q for _, q in ctx.kind.bits]
        self.fast = ctx.fast
        # Trials settle for a few of the slowest fast-edge delays at the
        # constraint load, not the tables' worst case: the initialization
        # check of every trial catches a settle that is too short.
        fast = [d for (e, r, i, j, q), d in clk_q.items() if i == 0 and j == self.load_index]
        if clear:
            fast += [d for (i, j, q), d in clear.items() if i == 0 and j == self.load_index]
        self.G = SETTINGS["trial_settle_delays"] * max(fast)
        self.pushout = 1 + SETTINGS["pushout"]

    # ------------------------------------------------------------ delays

    def capture_edges(self) -> tuple:
        """The clock edges data is captured on: a latch's is the closing (falling) one."""
        return ("fall",) if self.kind.latch else self.kind.edges

    def dnom(self, edge: str, rising: bool, related: int, q: str) -> float:
        # a latch's reference delay is its enable-to-Q delay (the opening edge),
        # the time D takes through the open latch to Q
        edge = "rise" if self.kind.latch else edge
        return self.clk_q[(edge, rising, self.slew_index[related], self.load_index, q)]

    def dclear(self, related: int, q: str) -> float:
        return self.clear[(self.slew_index[related], self.load_index, q)]

    def span(self, probe: Probe) -> float:
        if probe.kind == "mpw_reset":
            d = max(self.dclear(probe.related, q) for q in self.bits)
        else:
            d = max(self.dnom(e, r, probe.related, q) for e in self.kind.edges for r in (True, False)
                    for q in self.bits)
        ramps = full_ramp(self.slews[probe.related]) + full_ramp(self.slews[probe.constrained])
        return SETTINGS["span_delays"] * d + SETTINGS["span_ramps"] * ramps

    # ------------------------------------------------------------ probes

    def probes(self) -> list[Probe]:
        out = []
        n = range(len(self.slews))
        for edge in self.capture_edges():
            for kind in ("setup", "hold"):
                for rel in n:
                    for con in n:
                        for level in (1, 0):
                            out.append(Probe(kind, edge, rel, con, level))
            if self.kind.reset:
                for kind in ("recovery", "removal"):
                    for rel in n:
                        for con in n:
                            out.append(Probe(kind, edge, rel, con, 1))
            if self.kind.enable:
                for kind in ("setup", "hold"):
                    for rel in n:
                        for con in n:
                            for level in (1, 0):
                                for q0 in (0, 1):
                                    out.append(Probe(kind, edge, rel, con, level, pin=self.kind.enable, q0=q0))
        for rel in n:
            out.append(Probe("mpw_high", "rise", rel, rel, 1))
            # a latch's low pulse captures nothing: it is open again after it
            if not self.kind.latch:
                out.append(Probe("mpw_low", "fall" if self.kind.dual_edge else "rise", rel, rel, 1))
            if self.kind.reset:
                out.append(Probe("mpw_reset", "-", rel, rel, 0))
        for p in out:
            s = self.span(p)
            p.lo, p.hi = (0.0, s) if p.kind.startswith("mpw") else (-s, s)
        return out

    # ------------------------------------------------------------ cycles

    def cycle(self, fw: FlopWaves, t: float, p: Probe, x: float, bench_checks: list) -> float:
        """Append one trial of p at offset x from time t;
        record (Q pin, target, start, stop) checks and init checks; return
        the cycle's end."""
        G, fast = self.G, self.fast
        ff = full_ramp(fast)
        rel, con = self.slews[p.related], self.slews[p.constrained]
        fr, fc = full_ramp(rel), full_ramp(con)
        reset = self.kind.reset
        reset_init = p.kind in ("recovery", "removal")
        # the level Q starts from and the one the trial should leave
        if p.pin != "D":
            # DE is 1 at the edge (Q takes D = !q0) for setup to 1 and hold from 1
            start_q = p.q0
            target = 1 - p.q0 if (p.level == 1) == (p.kind == "setup") else p.q0
        elif p.kind == "hold":
            start_q, target = p.level, 1 - p.level
        elif p.kind == "setup":
            start_q, target = 1 - p.level, p.level
        elif p.kind in ("recovery", "removal"):
            start_q, target = 0, 1 if p.kind == "recovery" else 0
        elif p.kind == "mpw_reset":
            start_q, target = 1, 0
        else:
            start_q, target = 0, 1
        clk0 = {"mpw_high": 0, "mpw_low": 1, "mpw_reset": 0}.get(p.kind, 0 if p.edge == "rise" else 1)
        d_init = 1 if reset_init or p.kind == "mpw_reset" else start_q

        def to(pin, t50, level, slew):
            if fw.level(pin) != level:
                fw.to(pin, t50, level, slew)

        # initialization: the clock edges that load D; RESET_B and D move
        # with the first edge when it captures nothing (a falling edge of a
        # single-edge flop), else one settle before it
        clk = fw.level(CLOCK)
        if self.kind.dual_edge:
            seq = [1 - clk, clk] if clk == clk0 else [clk0]
        else:
            seq = ([0] if clk == 1 else []) + [1] + ([0] if clk0 == 0 else [])
        lead = 0 if not self.kind.dual_edge and seq[0] == 0 else G
        if reset:
            to(reset, t + ff / 2, 0 if reset_init else 1, fast)
        if self.kind.enable:
            to(self.kind.enable, t + ff / 2, 1, fast)
        to("D", t + ff / 2, d_init, fast)
        for n, level in enumerate(seq):
            to(CLOCK, t + lead + n * G + ff / 2, level, fast)
        b = t + lead + len(seq) * G
        for q in self.bits:
            bench_checks.append(("init", q, 0 if reset_init else start_q, b - ff / 2, None, p))
        s = max(p.hi, -p.lo)
        checks = []
        if p.pin != "D":
            # D to !q0 and DE to the level it leaves, while the enable latch is open (CLK low)
            to("D", b + ff / 2, 1 - p.q0, fast)
            to(p.pin, b + ff / 2, 1 - p.level, fast)
            te = b + ff + s + (fc + fr) / 2
            fw.waves[p.pin].to(te - x if p.kind == "setup" else te + x, p.level, con)
            to(CLOCK, te, 1 - clk0, rel)
            end = te + s + fc + G
            for q in self.bits:
                begin = te + self.pushout * self.dnom(p.edge, target == 1, p.related, q) if target != start_q \
                    else te
                checks.append((q, target, begin, end))
        elif p.kind == "setup":
            te = b + s + (fc + fr) / 2
            for (d, q) in self.kind.bits:
                fw.waves[d].to(te - x, p.level, con)
            to(CLOCK, te, 1 - clk0, rel)
            end = te + s + fc + G
            for q in self.bits:
                checks.append((q, target, te + self.pushout * self.dnom(p.edge, target == 1, p.related, q), end))
        elif p.kind == "hold":
            early = b + fc / 2
            to("D", early, target, con)
            te = b + fc + s + (fc + fr) / 2
            for (d, q) in self.kind.bits:
                fw.waves[d].to(te + x, p.level, con)
            to(CLOCK, te, 1 - clk0, rel)
            end = te + s + fc + G
            for q in self.bits:
                checks.append((q, target, te + self.pushout * self.dnom(p.edge, target == 1, p.related, q), end))
        elif p.kind in ("recovery", "removal"):
            te = b + s + (fc + fr) / 2
            to(reset, te - x if p.kind == "recovery" else te + x, 1, con)
            to(CLOCK, te, 1 - clk0, rel)
            end = te + s + fc + G
            for q in self.bits:
                begin = te + self.pushout * self.dnom(p.edge, True, p.related, q) if p.kind == "recovery" else te
                checks.append((q, target, begin, end))
        elif p.kind in ("mpw_high", "mpw_low"):
            to("D", b + ff / 2, target, fast)
            t1 = b + ff + G + fr / 2
            w = x
            to(CLOCK, t1, 1 - clk0, rel)
            to(CLOCK, t1 + w, clk0, rel)
            # the capturing edge: the rising one for a single-edge flop, the
            # first one for a dual-edge flop
            capture, edge = (t1, "rise") if p.kind == "mpw_high" else \
                ((t1, "fall") if self.kind.dual_edge else (t1 + w, "rise"))
            end = t1 + s + fr + G
            for q in self.bits:
                checks.append((q, target, capture + self.pushout * self.dnom(edge, True, p.related, q), end))
        elif p.kind == "mpw_reset":
            t1 = b + fr / 2
            w = x
            to(reset, t1, 0, rel)
            to(reset, t1 + w, 1, rel)
            end = t1 + s + fr + G
            for q in self.bits:
                checks.append((q, target, t1 + self.pushout * self.dclear(p.related, q), end))
        else:
            raise CheckError(f"search: unknown probe kind {p.kind}")
        for q, tgt, begin, stop in checks:
            bench_checks.append(("trial", q, tgt, begin, stop, p))
        return end

    # ------------------------------------------------------------ running

    def run_round(self, trials: list, tag: str) -> list[float]:
        """trials: [(probe, x)]; simulate them, in `search_decks` ngspice runs
        at once, each its share of the trials in sequence. Returns per trial
        its margin g (V): the worst bit's."""
        decks = min(SETTINGS["search_decks"], len(trials))
        size = -(-len(trials) // decks)
        shares = [trials[i:i + size] for i in range(0, len(trials), size)]
        if len(shares) == 1:
            return self.run_share(shares[0], tag)
        with ThreadPoolExecutor(len(shares)) as pool:
            runs = [pool.submit(self.run_share, share, f"{tag}_{i}") for i, share in enumerate(shares)]
            return [g for run in runs for g in run.result()]

    def run_share(self, trials: list, tag: str) -> list[float]:
        """One ngspice run of trials in sequence."""
        ctx, kind = self.ctx, self.kind
        levels = {CLOCK: 0, **{d: 0 for d, _ in kind.bits}}
        if kind.reset:
            levels[kind.reset] = 1
        fw = FlopWaves(kind, levels)
        t, recorded = self.G, []
        for probe, x in trials:
            checks = []
            t = self.cycle(fw, t, probe, x, checks)
            recorded.append(checks)
        bench = ctx.bench(f"constraint search {tag}")
        k = bench.copy(fw.sources(), {q: self.load for q in self.bits})
        names = []
        for n, checks in enumerate(recorded):
            row = []
            for m, (what, q, target, begin, stop, _) in enumerate(checks):
                if what == "init":
                    row.append(bench.value_at(f"t{n}_{m}_i", node(q, k), begin))
                else:
                    row.append(bench.extreme(f"t{n}_{m}_x", node(q, k), "min" if target else "max", begin, stop))
            names.append(row)
        got = bench.transient(t, ctx.workdir, f"search_{tag}", max_step_ps=SETTINGS["search_max_step_ps"])
        half = SETTINGS["delay_threshold"] * ctx.vdd
        out = []
        for n, (checks, row) in enumerate(zip(recorded, names)):
            margins = {}
            for (what, q, target, begin, stop, p), name in zip(checks, row):
                v = got[name]
                if what == "init":
                    if abs(v - target * ctx.vdd) > SETTINGS["level_band"] * ctx.vdd:
                        raise CheckError(f"{ctx.workdir / ('search_' + tag + '.log')}: {q} at {v:.3f} V "
                                         f"before trial {n} ({p.label()}): initialization did not settle")
                    continue
                margins[q] = v - half if target else half - v
            out.append(min(margins.values()))
        return out

    def solve(self) -> list[Check]:
        """Every probe's root, by bisection: the margin is smooth only within
        a few ps of the root and mostly a step there (the flop captures in
        time or not), so interpolating does not pay. A probe starts from its
        bracket [lo, hi]; the bracket is not simulated first: a probe whose trials
        all passed (or all failed) has its bracket widened on that side and
        starts again, up to `search_widen` times."""
        probes = self.probes()
        tol, rounds = SETTINGS["search_tolerance"], SETTINGS["search_rounds"]

        def fresh(p):
            p.state = {"a": p.lo, "ga": None, "b": p.hi, "gb": None, "x": None, "done": False,
                       "widened": p.state.get("widened", 0), "trials": 0}

        for p in probes:
            fresh(p)
        r = 0
        while True:
            open_probes = [p for p in probes if not p.state["done"]]
            if not open_probes:
                break
            r += 1
            trials = []
            for p in open_probes:
                s = p.state
                s["x"] = (s["a"] + s["b"]) / 2
                trials.append((p, s["x"]))
            got = self.run_round(trials, f"r{r}")
            with open(self.ctx.workdir / "search_trace.txt", "a") as trace:
                for (p, x), g in zip(trials, got):
                    trace.write(f"r{r} {p.label()} x={x:.5f} g={g:.4f}\n")
            for (p, x), g in zip(trials, got):
                s = p.state
                s["trials"] += 1
                if g < 0:
                    s["a"], s["ga"] = x, g
                else:
                    s["b"], s["gb"] = x, g
                both = s["ga"] is not None and s["gb"] is not None
                collapsed = s["b"] - s["a"] < tol
                if both and (collapsed or abs(g) < SETTINGS["search_margin"] * self.ctx.vdd):
                    s["done"] = True
                    continue
                if not collapsed:
                    if s["trials"] >= rounds:
                        raise CheckError(f"{self.ctx.workdir / 'search_trace.txt'}: {self.ctx.cell.full_name} "
                                         f"{p.label()}: not within {tol} ns after {rounds} trials")
                    continue
                if s["widened"] == SETTINGS["search_widen"]:
                    raise CheckError(f"{self.ctx.workdir / 'search_trace.txt'}: {self.ctx.cell.full_name} "
                                     f"{p.label()}: every trial {'failed' if s['gb'] is None else 'passed'} "
                                     f"in [{p.lo:.4f}, {p.hi:.4f}] ns, widened {s['widened']} times")
                # every trial failed (or passed): the root lies beyond hi (lo)
                width = p.hi - p.lo
                if s["gb"] is None:
                    p.lo, p.hi = p.hi, p.hi + width
                else:
                    p.lo, p.hi = p.lo - width, p.lo
                    if p.kind.startswith("mpw") and p.hi <= 0:
                        raise CheckError(f"{self.ctx.workdir / 'search_trace.txt'}: "
                                         f"{self.ctx.cell.full_name} {p.label()}: passes at zero width")
                    p.lo = max(p.lo, 0.0) if p.kind.startswith("mpw") else p.lo
                s["widened"] += 1
                fresh(p)
                p.state["widened"] = s["widened"]
        return self.tables(probes)

    def result(self, p: Probe) -> float:
        s = p.state
        # the root of the straight line through the last failing and passing trials
        return s["a"] + (s["b"] - s["a"]) * (-s["ga"]) / (s["gb"] - s["ga"])

    def tables(self, probes: list[Probe]) -> list[Check]:
        kind, checks = self.kind, []
        slews = self.slews
        by = {p.key(): self.result(p) for p in probes}
        n = range(len(slews))
        for edge in self.capture_edges():
            word = "rising" if edge == "rise" else "falling"
            for ck in ("setup", "hold"):
                for d, q in kind.bits:
                    tables = {}
                    for level, name in ((1, "rise_constraint"), (0, "fall_constraint")):
                        values = [[by[(ck, edge, r, c, level)] for c in n] for r in n]
                        tables[name] = Table(slews, values, slews)
                    checks.append(Check(d, kind.clock, f"{ck}_{word}", tables))
            if kind.reset:
                for ck in ("recovery", "removal"):
                    values = [[by[(ck, edge, r, c, 1)] for c in n] for r in n]
                    checks.append(Check(kind.reset, kind.clock, f"{ck}_{word}",
                                        {"rise_constraint": Table(slews, values, slews)}))
            if kind.enable:
                for ck in ("setup", "hold"):
                    tables = {}
                    for level, name in ((1, "rise_constraint"), (0, "fall_constraint")):
                        values = [[max(by[(ck, edge, r, c, level, kind.enable, q0)] for q0 in (0, 1))
                                   for c in n] for r in n]
                        tables[name] = Table(slews, values, slews)
                    checks.append(Check(kind.enable, kind.clock, f"{ck}_{word}", tables))
        low_edge = "fall" if kind.dual_edge else "rise"
        pulses = {"rise_constraint": Table(slews, [by[("mpw_high", "rise", r, r, 1)] for r in n])}
        if not kind.latch:
            pulses["fall_constraint"] = Table(slews, [by[("mpw_low", low_edge, r, r, 1)] for r in n])
        checks.append(Check(kind.clock, kind.clock, "min_pulse_width", pulses))
        if kind.reset:
            checks.append(Check(kind.reset, kind.reset, "min_pulse_width", {
                "fall_constraint": Table(slews, [by[("mpw_reset", "-", r, r, 0)] for r in n])}))
        return checks
