"""Test benches: input waveforms, copies of the cell, measurements, one
ngspice run.

A bench holds one or more copies of the cell, each with its own supply
source (so its energy can be read apart), its own input sources and its own
output loads. Copies that run side by side share the same input waveforms
and differ only in load, so their edges land on the same time points; work
that differs in timing runs as a sequence of cycles on one copy instead.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from rift.char.settings import SETTINGS
from rift.checks.pdk import CheckError
from rift.checks.models import DEFAULT_SET, model_lines
from rift.checks.sim_support import MARK, THREADS, PortMismatch, instance, ngspice

POWER = {"VPWR", "VPB"}
# The capacitor a source's current is integrated on: its voltage reads the
# charge in fC, a scale at which ngspice's node tolerances are far below
# the charges measured.
INTEGRAL_FARAD = 1e-15
GROUND = {"VGND", "VNB"}


def full_ramp(slew: float) -> float:
    """Rail-to-rail time of a linear ramp whose 20-80 % time is `slew`."""
    return slew / (SETTINGS["slew_high"] - SETTINGS["slew_low"])


@dataclass
class Wave:
    """A logic waveform: an initial level (0/1) and transitions
    (t at 50 %, new level, 20-80 % slew), in time order."""
    initial: int
    edges: list = field(default_factory=list)

    def to(self, t50: float, level: int, slew: float) -> "Wave":
        self.edges.append((t50, level, slew))
        return self

    def level_at_end(self) -> int:
        return self.edges[-1][1] if self.edges else self.initial

    def points(self) -> list[tuple[float, float]]:
        """(t, level 0..1) corners of the PWL. A transition that starts
        before the one before it reached its rail (a pulse narrower than its
        ramps) turns at the point where the two ramps meet."""
        pts = [(0.0, float(self.initial))]
        level = self.initial
        pending = None            # (end time, level, t50, full, sign) of the open ramp
        for t50, new, slew in self.edges:
            if new == level:
                raise CheckError(f"bench: transition to {new} at {t50:.4f} ns from the same level")
            full = full_ramp(slew)
            sign = 1 if new else -1
            start = t50 - full / 2
            if pending and start < pending[0]:
                _, _, p50, pfull, psign = pending
                t = (p50 * full + t50 * pfull) / (full + pfull)
                v = 0.5 + psign * (t - p50) / pfull
                if t <= pts[-1][0]:
                    raise CheckError(f"bench: transitions at {p50:.4f} and {t50:.4f} ns overlap")
                pts.append((t, v))
            else:
                if pending:
                    pts.append((pending[0], float(pending[1])))
                if start < pts[-1][0]:
                    raise CheckError(f"bench: transition at {t50:.4f} ns starts before the one before it")
                if start > pts[-1][0]:
                    pts.append((start, float(level)))
            pending = (t50 + full / 2, new, t50, full, sign)
            level = new
        if pending:
            pts.append((pending[0], float(pending[1])))
        return pts

    def pwl(self, vdd: float) -> str:
        return "pwl(" + " ".join(f"{t:.6f}n {v * vdd:.6g}" for t, v in self.points()) + ")"


def ns(t: float) -> str:
    return f"{t:.6f}n"


class Bench:
    """One ngspice deck around a netlist at one corner."""

    def __init__(self, netlist: Path, cell: str, corner, title: str, outputs=(), model_set: str = DEFAULT_SET):
        self.netlist, self.cell, self.corner, self.title = netlist, cell, corner, title
        self.model_set = model_set
        self.outputs = set(outputs)        # may be left open
        self.elements: list[str] = []
        self.control: list[str] = []
        self.results: list[str] = []
        self.copies = 0
        self._integrals: set[str] = set()

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    def copy(self, waves: dict, loads: dict) -> int:
        """A copy of the cell with its own sources: waves {input pin: Wave or
        a level 0/1 held}, loads {output pin: pF} (an output not named is open). Returns its number k; its
        nodes are <pin>_<k> in lower case, its supply source vp_<k>."""
        k = self.copies
        self.copies += 1
        conn = {}
        supply = f"vp_{k}"
        for pin in _ports(self.netlist, self.cell):
            if pin in POWER:
                conn[pin] = supply
            elif pin in GROUND:
                conn[pin] = "0"
            else:
                conn[pin] = node(pin, k)
        extra = set(waves) | set(loads)
        missing = sorted(p for p in conn if p not in POWER | GROUND | self.outputs and p not in extra)
        unknown = sorted(p for p in extra if p not in conn)
        if missing or unknown:
            raise CheckError(f"{self.netlist}: bench for {self.cell} drives no {missing} / unknown {unknown}")
        try:
            self.elements.append(instance(self.netlist, self.cell, conn, f"XC{k}"))
        except PortMismatch as exc:
            raise CheckError(f"{self.netlist}: {self.cell} {exc}") from None
        self.elements.append(f"V{supply} {supply} 0 {self.vdd:g}")
        for pin, wave in waves.items():
            src = wave.pwl(self.vdd) if isinstance(wave, Wave) else f"{wave * self.vdd:g}"
            self.elements.append(f"V{node(pin, k)} {node(pin, k)} 0 {src}")
        for pin, pf in loads.items():
            self.elements.append(f"CL{node(pin, k)} {node(pin, k)} 0 {pf:g}p")
        return k

    def sources(self, k: int) -> list[tuple[str, str]]:
        """(source name, its + node) of every source of copy k."""
        out = []
        for line in self.elements:
            words = line.split()
            if words[0].upper().startswith("V") and words[1].rsplit("_", 1)[-1] == str(k):
                out.append((words[0].lower(), words[1]))
        return out

    # ------------------------------------------------------------ measures
    # Each returns a result name; results come back from run() by name.

    def cross(self, name: str, n: str, frac: float, rising: bool, after: float, minus: float) -> str:
        """Time of the first crossing of frac*VDD on node n after `after`,
        less `minus` (an input's 50 % time), computed in ngspice so the
        printed digits are those of the difference."""
        return self.let(name, f"{self.crossing(name, n, frac, rising, after)} - {minus:.6f}e-9")

    def _power_vectors(self, name: str, k: int) -> list[str]:
        """Vectors of the power each source of copy k delivers to the cell."""
        vectors = []
        for i, (src, n) in enumerate(self.sources(k)):
            self.control.append(f"let {name}_p{i} = v({n}) * (-i({src}))")
            vectors.append(f"{name}_p{i}")
        return vectors

    def energy(self, name: str, k: int, start: float, stop: float) -> str:
        """Energy (J) the supply of copy k delivers between start and stop;
        the input sources' share charges the input pins, which belongs to
        the driving net."""
        return self.let(name, f"{self._delivered(name, f'vvp_{k}', start, stop)} * {self.vdd:g}")

    def charge(self, name: str, source: str, start: float, stop: float) -> str:
        """Charge (C) into the cell from one source between start and stop."""
        return self.let(name, self._delivered(name, source, start, stop))

    def _delivered(self, name: str, source: str, start: float, stop: float) -> str:
        """An expression for the charge (C) `source` delivers between start
        and stop. ngspice integrates the source's current itself, on a
        capacitor fed by a copy of it, with the same integration formula and
        at the same time points as the cell's own charges, so the result is
        the charge the cell took. A trapezoidal sum of the current over the
        printed points (`meas integ`) is not: ngspice takes a backward-Euler
        step at every breakpoint of the sources, and with steps up to
        max_step_ps the falling D edge of dff_1 at ss read 2.567 fC where
        both a 2 ps run and this integral give 2.920."""
        integral = f"qint_{source}"
        if integral not in self._integrals:
            self._integrals.add(integral)
            self.elements += [f"F{integral} 0 {integral} {source} 1",
                              f"C{integral} {integral} 0 {INTEGRAL_FARAD:g}",
                              f".ic v({integral})=0"]
        self.control.append(f"meas tran {name}_q0 find v({integral}) at={ns(start)}")
        self.control.append(f"meas tran {name}_q1 find v({integral}) at={ns(stop)}")
        return f"({name}_q0 - {name}_q1) * {INTEGRAL_FARAD:g}"

    def let(self, name: str, expr: str) -> str:
        """A result computed in ngspice from earlier ones (differences keep their digits)."""
        self.control.append(f"let {name} = {expr}")
        self.results.append(name)
        return name

    def crossing(self, name: str, n: str, frac: float, rising: bool, after: float) -> str:
        """The vector {name}_t: first crossing time of frac*VDD on n after `after`."""
        kind = "rise" if rising else "fall"
        self.control.append(f"meas tran {name}_t when v({n})={frac * self.vdd:.6g} {kind}=1 td={ns(after)}")
        return f"{name}_t"

    def value_at(self, name: str, n: str, t: float) -> str:
        self.control.append(f"meas tran {name} find v({n}) at={ns(t)}")
        self.results.append(name)
        return name

    def extreme(self, name: str, n: str, kind: str, start: float, stop: float) -> str:
        self.control.append(f"meas tran {name} {kind} v({n}) from={ns(start)} to={ns(stop)}")
        self.results.append(name)
        return name

    def average_power(self, name: str, k: int, start: float, stop: float) -> str:
        """Mean power (W) all sources of copy k deliver between start and stop."""
        parts = []
        for i, vec in enumerate(self._power_vectors(name, k)):
            self.control.append(f"meas tran {name}_{i} avg {vec} from={ns(start)} to={ns(stop)}")
            parts.append(f"{name}_{i}")
        self.control.append(f"let {name} = {' + '.join(parts)}")
        self.results.append(name)
        return name

    # ------------------------------------------------------------ running

    def text(self, analysis: str, options: str = "") -> str:
        if re.search(r"\s", str(self.netlist)):
            raise CheckError(f"{self.netlist}: path with white space cannot be included by ngspice")
        echo = [f"echo \"{MARK} {r}=$&{r}\"" for r in self.results]
        return "\n".join([f"* {self.title}", *model_lines(self.corner.name, self.model_set), f".include {self.netlist}",
                          f".temp {self.corner.temp_c:g}", *([options] if options else []),
                          *self.elements, ".control", THREADS, analysis,
                          *self.control, *echo, f"echo \"{MARK} END\"", ".endc", ".end", ""])

    def transient(self, stop: float, workdir: Path, name: str, leakage: bool = False,
                  max_step_ps: float | None = None) -> dict:
        step = max_step_ps or SETTINGS["leak_max_step_ps" if leakage else "max_step_ps"]
        # the print step matters only to breakpoints: keep it at the table step
        return self._run(f"tran {SETTINGS['max_step_ps']:g}p {ns(stop)} 0 {step:g}p", workdir, name, leakage)

    def operating_point(self, workdir: Path, name: str) -> dict:
        return self._run("op", workdir, name, True)

    def _run(self, analysis: str, workdir: Path, name: str, leakage: bool) -> dict:
        workdir.mkdir(parents=True, exist_ok=True)
        chosen = dict(SETTINGS["tran_options"]) if analysis.startswith("tran") else {}
        if leakage:
            chosen.update(gmin=SETTINGS["leak_gmin"], abstol=SETTINGS["leak_abstol"])
            if analysis.startswith("tran"):
                chosen["method"] = SETTINGS["leak_method"]
        words = [SETTINGS["solver"]] + [f"{k}={v:g}" if not isinstance(v, str) else f"{k}={v}"
                                        for k, v in chosen.items()]
        options = ".option " + " ".join(words)
        values = ngspice(self.text(analysis, options), name, workdir)
        missing = [r for r in self.results if r not in values]
        if missing:
            raise CheckError(f"{workdir / (name + '.log')}: ngspice gave no {missing[0]}")
        return values

    def op_power(self, name: str, k: int) -> str:
        """Power (W) all sources of copy k deliver at the operating point."""
        terms = [f"v({n})*(-i({src}))" for src, n in self.sources(k)]
        self.control.append(f"let {name} = {' + '.join(terms)}")
        self.results.append(name)
        return name


def node(pin: str, k: int) -> str:
    return f"{pin.lower()}_{k}"


_PORTS: dict = {}


def _ports(netlist: Path, cell: str) -> list[str]:
    from rift.checks.lvs import subckt_ports
    key = (str(netlist), cell)
    if key not in _PORTS:
        _PORTS[key] = subckt_ports(netlist, cell)
    return _PORTS[key]
