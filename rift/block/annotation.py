"""Which drivers a timing run left without parasitics, and whether it may go on (issue 30).

A timing run that reads a SPEF can leave drivers without parasitics (their
delay and load then come from the pins and the SDC alone) and say nothing.
OpenSTA names them: `report_parasitic_annotation -report_unannotated` lists
every driver whose net the SPEF did not annotate, and every driver annotated
only in part (a load of its net without parasitics). Such a driver is
allowed only when the routed design says there was nothing to extract: its
pin has no net (a tie cell's unused output, a CTS dummy load's output), its
net has no routed wire, or its net is a supply net (the power grid's
special wiring, which OpenRCX does not extract). A driver whose net has
routed wires, one the routed design does not hold (its wires unknown), or
one annotated in part fails the run.

Two measurements judge so, with the same kinds of fact and the same words:

- block/orfs/measure.tcl (every ORFS run): it asks 6_final.odb in Tcl,
  prints one RIFT_UNANNOTATED line per driver with its kind, and fails
  itself; rift.block.clusters.read_annotation reads its log;
- block/sta.tcl (the demo block's sign-off at each corner): OpenSTA has no
  database, so it prints OpenSTA's report whole and rift.block.flow reads it
  here (read_report), asks the routed DEF block/pnr.tcl wrote what it holds
  of each driver (RoutedDef.facts: a net is routed when the DEF's NETS
  section gives it regular wiring, ROUTED / FIXED / COVER / NOSHIELD), and
  fails the run on what judge() names.

A fact is a tuple: ("no_net",), ("unrouted", net, loads), ("supply", net,
use), ("routed", net, loads) or ("missing",); loads counts the net's other
pins.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

# What a driver may be left without parasitics for, in the data's words
# (each {} is one word of the fact after its kind).
WIRELESS = {"no_net": "no net",
            "unrouted": "net {} has no routed wire, {} loads",
            "supply": "supply net {} (USE {}), not extracted"}
_PATTERNS = {kind: re.compile(re.escape(t).replace(re.escape("{}"), r"\S+")) for kind, t in WIRELESS.items()}
EXPLAINED = re.compile("|".join(p.pattern for p in _PATTERNS.values()))


class AnnotationError(Exception):
    pass


def kind_of(why: str) -> str | None:
    """The kind of fact a recorded reason states (a WIRELESS key), or None."""
    return next((kind for kind, p in _PATTERNS.items() if p.fullmatch(why)), None)


def record_problems(unannotated: dict, count: int, where: str) -> list[str]:
    """What is wrong with a record of the drivers a run left without
    parasitics: a count other than the drivers named, or a driver whose
    reason is not one WIRELESS states."""
    out = []
    if count != len(unannotated):
        out.append(f"{where}: {count} drivers without parasitics counted, {len(unannotated)} named")
    for pin, why in sorted(unannotated.items()):
        if not EXPLAINED.fullmatch(why):
            out.append(f"{where}: {pin} without parasitics: {why}")
    return out


# ---------------------------------------------------------------- OpenSTA's report

def read_report(text: str, where: str) -> dict:
    """OpenSTA's `report_parasitic_annotation -report_unannotated`, read
    strictly: {"unannotated": [driver], "partial": {driver: [load]}}. A
    line not understood, a section without its count, or a count other
    than the drivers listed under it fails (measure.tcl reads it the same
    way in Tcl)."""
    counts, named, loads = {}, {"unannotated": [], "partial": []}, {}
    section, driver = None, None
    for n, line in enumerate(text.splitlines(), 1):
        m = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line)
        if m:
            section = "unannotated" if m[2] == "unannotated" else "partial"
            if section in counts:
                raise AnnotationError(f"{where}: line {n}: a second count of {section} drivers")
            counts[section] = int(m[1])
            continue
        m = re.fullmatch(r" (\S+)", line)
        if m and section:
            driver = m[1]
            named[section].append(driver)
            if section == "partial":
                loads[driver] = []
            continue
        m = re.fullmatch(r"  (\S+)", line)
        if m and section == "partial" and driver in loads:
            loads[driver].append(m[1])
            continue
        if line.strip():
            raise AnnotationError(f"{where}: line {n} of the annotation report not understood: {line}")
    for section in ("unannotated", "partial"):
        if section not in counts:
            raise AnnotationError(f"{where}: the annotation report has no count of {section} drivers")
        if counts[section] != len(named[section]):
            raise AnnotationError(f"{where}: the annotation report counts {counts[section]} {section} drivers "
                                  f"and lists {len(named[section])}")
        twice = sorted({d for d in named[section] if named[section].count(d) > 1})
        if twice:
            raise AnnotationError(f"{where}: the annotation report lists {', '.join(twice)} twice")
    return {"unannotated": named["unannotated"], "partial": loads}


# ---------------------------------------------------------------- the routed DEF

def _unescape(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


def _statements(body: str):
    """The token lists of a DEF section's statements (each '- ... ;')."""
    tokens = []
    for token in body.split():
        if token == ";":
            if tokens:
                yield tokens
            tokens = []
        else:
            tokens.append(token)
    if tokens:
        yield tokens


def _section(text: str, name: str, where: str) -> str:
    m = re.search(rf"^{name} \d+ ;\n(.*?)^END {name}$", text, re.M | re.S)
    if not m:
        raise AnnotationError(f"{where}: no {name} section")
    return m[1]


def _connections(tokens: list[str]) -> tuple[list[tuple[str, str]], list[str]]:
    """A net statement's ( component pin ) pairs, and the tokens after them."""
    pairs, i = [], 2
    while i < len(tokens) and tokens[i] == "(":
        close = tokens.index(")", i)
        words = tokens[i + 1:close]
        if len(words) < 2:
            raise AnnotationError(f"net {tokens[1]}: connection {' '.join(tokens[i:close + 1])} not understood")
        pairs.append((_unescape(words[0]), _unescape(words[1])))
        i = close + 1
    return pairs, tokens[i:]


@dataclass
class RoutedDef:
    """What a routed DEF holds of the drivers a timing run names."""
    where: str
    components: set = field(default_factory=set)
    ports: dict = field(default_factory=dict)          # port: its net
    nets: dict = field(default_factory=dict)           # net: (pins, routed)
    supplies: dict = field(default_factory=dict)       # special net: (USE, explicit pins, wildcard pins)
    pin_net: dict = field(default_factory=dict)        # (component or "PIN", pin): net

    @classmethod
    def read(cls, text: str, where: str) -> "RoutedDef":
        out = cls(where)
        for tokens in _statements(_section(text, "COMPONENTS", where)):
            if tokens[0] != "-" or len(tokens) < 3:
                raise AnnotationError(f"{where}: COMPONENTS statement not understood: {' '.join(tokens[:6])}")
            out.components.add(_unescape(tokens[1]))
        for tokens in _statements(_section(text, "PINS", where)):
            if tokens[0] != "-" or "NET" not in tokens:
                raise AnnotationError(f"{where}: PINS statement not understood: {' '.join(tokens[:6])}")
            out.ports[_unescape(tokens[1])] = _unescape(tokens[tokens.index("NET") + 1])
        for section in ("SPECIALNETS", "NETS"):
            for tokens in _statements(_section(text, section, where)):
                if tokens[0] != "-" or len(tokens) < 2:
                    raise AnnotationError(f"{where}: {section} statement not understood: {' '.join(tokens[:6])}")
                net = _unescape(tokens[1])
                pairs, rest = _connections(tokens)
                options = {rest[i + 1] for i in range(len(rest) - 1) if rest[i] == "+"}
                if section == "SPECIALNETS":
                    use = rest[rest.index("USE") + 1] if "USE" in rest else "none"
                    out.supplies[net] = (use, {p for p in pairs if p[0] != "*"}, {pin for c, pin in pairs if c == "*"})
                    continue
                if net in out.nets:
                    raise AnnotationError(f"{where}: net {net} twice in NETS")
                out.nets[net] = (len(pairs), bool(options & {"ROUTED", "FIXED", "COVER", "NOSHIELD"}))
                for pair in pairs:
                    out.pin_net[pair] = net
        if not out.nets:
            raise AnnotationError(f"{where}: NETS section holds no net")
        return out

    def facts(self, driver: str) -> tuple:
        """What the DEF says of one driver OpenSTA named (inst/pin, or a port)."""
        name = _unescape(driver)
        if "/" in name:
            component, pin = name.rsplit("/", 1)
            if component not in self.components:
                return ("missing",)
            net = self.pin_net.get((component, pin))
            if net is None:
                supply = next((n for n, (_, pins, wild) in self.supplies.items()
                               if (component, pin) in pins or pin in wild), None)
                return ("supply", supply, self.supplies[supply][0]) if supply else ("no_net",)
        else:
            if name not in self.ports:
                return ("missing",)
            net = self.ports[name]
            if net not in self.nets:
                return ("supply", net, self.supplies[net][0]) if net in self.supplies else ("no_net",)
        pins, routed = self.nets[net]
        return ("routed" if routed else "unrouted", net, pins - 1)


# ---------------------------------------------------------------- the judgement

def judge(report: dict, facts, held_in: str) -> tuple[dict, list[str]]:
    """({driver: why} of the drivers left without parasitics that may be,
    [each one that fails the run, in measure.tcl's words]) of a report read
    by read_report; facts(driver) gives what the routed design (held_in)
    says of a driver."""
    allowed, bad = {}, []
    for driver in report["unannotated"]:
        fact = facts(driver)
        if fact[0] == "missing":
            bad.append(f"{driver} (not in {held_in}: its wires unknown)")
        elif fact[0] == "routed":
            bad.append(f"{driver} (net {fact[1]}, routed to {fact[2]} loads)")
        else:
            allowed[driver] = WIRELESS[fact[0]].format(*fact[1:])
    for driver, loads in report["partial"].items():
        fact = facts(driver)
        if fact[0] == "missing":
            bad.append(f"{driver} (not in {held_in}: its wires unknown)")
        else:
            net = fact[1] if len(fact) > 1 else "none"
            bad.append(f"{driver} (net {net}, {fact[0]}; its load(s) {' '.join(loads) or '?'} without parasitics)")
    return allowed, bad
