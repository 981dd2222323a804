"""Schematic damage that the LVS check alone must fail (issue 33): a fet's W
or L just past the kit's netgen tolerance, and two ports exchanged in the
.subckt line. Each is judged by the sign-off's own LVS function,
rift.checks.signoff.check_lvs (extraction of the built Magic view, netgen
with the kit's setup, the reader of its report and the port-order line of
rift/checks/lvs.py), on a copy of the hand schematic against the built
layout, unchanged:

(a) the filed case c-lvsdamage (nand2_1), with its expected verdicts;
(b) the same damages made from the schematics of an inverter, a gate and two
    flops (dffr2_1 has taps, so it is compared through the zero-ohm folding):
    for the first nfet and the first pfet that netgen cannot merge with a
    parallel twin (a twin would absorb the change into the pair's summed W),
    W and L set to where netgen's measure of the difference is 1.1 x the
    tolerance (must fail, naming that property and both values) and 0.9 x
    (must pass), larger and smaller; two ports exchanged in the .subckt line
    (an input and an output, two inputs, an input and a supply: must fail on
    the port-order line, netgen itself reorders ports silently);
(c) where the boundary lies, four copies that tell the readings apart.

The tolerance is read from the setup file the LVS reads
($PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl, `property "-circuitN $dev"
tolerance {w ..} {l ..}` in the block that lists the model), never typed
here. netgen's measure of a difference, measured with netgen 1.5.321 on this
setup (a scan of circuit2 against circuit1 = 1: 1.01005 matches, 1.01006
fails; 0.99005 matches, 0.99 fails): |a - b| over the mean of the two
values, the same whichever circuit holds which, failing when it is greater
than the tolerance (exactly at it cannot be written in decimal). The
expected verdicts below are worked out by hand from that rule and the
tolerance (`netgen_delta`), not read from netgen's report.

The layout does not change between copies, so check_lvs's extraction is run
once per cell and the copy handed to each call (keyed on every argument, the
schematic's bytes included, should the sign-off ever pass one): measured,
0.55 s of the 0.6 s a copy takes is Magic's extraction and 0.03 s netgen.
"""
import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from conftest import shared_case
from damage import set_device_property, swap_subckt_ports
from fault_log import caught
from rift.cells import describe
from rift.checks import signoff
from rift.checks.lvs import fold_zero_ohm_shorts, spice_lines
from rift.checks.pdk import tech_file

ROOT = Path(__file__).resolve().parents[1]
CASE = "c-lvsdamage"
# An inverter, a gate, a flop, and a flop with taps inside (short resistor).
CELLS = ("inv_1", "aoi21_1", "dff_1", "dffr2_1")
PAST, INSIDE = 1.1, 0.9            # netgen's delta as a multiple of the tolerance
# (c): just inside and just past the boundary, close enough to it that every
# other reading of the tolerance gets one of the four copies wrong
NEAR_INSIDE, NEAR_PAST = 0.997, 1.003
PROPERTY_DETAIL = re.compile(r"(?<!\S)(\w+) circuit1: (\S+)\s+circuit2: (\S+)")
PROPERTY_ERRORS = "Property errors were found"


# ---------------------------------------------------------------- the tolerance

def setup_tolerances(path):
    """{model: {property: tolerance}} from a netgen setup: each `property
    "-circuitN $dev" tolerance {p v} ...` line applies to the devices the
    `lappend devices` lines of its block (from `set devices {}`) listed. The
    two circuits' values must agree: which one netgen would take is not ours
    to guess."""
    found = {}
    devices = []
    for number, raw in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        words = line.split()
        if words[:3] == ["set", "devices", "{}"]:
            devices = []
        elif words[:2] == ["lappend", "devices"]:
            devices += words[2:]
        elif re.match(r'property\s+"-circuit([12])\s+\$dev"\s+tolerance\b', line):
            circuit = re.match(r'property\s+"-circuit([12])', line).group(1)
            pairs = re.findall(r"\{\s*(\w+)\s+([-+0-9.eE]+)\s*\}", line)
            if not pairs or not devices:
                raise ValueError(f"{path}:{number}: a tolerance line without properties or devices: {raw.strip()}")
            for model in devices:
                for prop, value in pairs:
                    found.setdefault(model, {}).setdefault(prop, {})[circuit] = (float(value), number)
    out = {}
    for model, props in found.items():
        for prop, by_circuit in props.items():
            values = {v for v, _ in by_circuit.values()}
            if len(values) != 1:
                where = ", ".join(f"circuit{c} {v} (line {n})" for c, (v, n) in sorted(by_circuit.items()))
                raise ValueError(f"{path}: {model} {prop} tolerance differs between the circuits: {where}")
            out.setdefault(model, {})[prop] = values.pop()
    return out


def setup_path():
    """The setup rift.checks.lvs.netgen_lvs reads when given none (the sign-off gives none)."""
    return tech_file("libs.tech/netgen/{pdk}_setup.tcl")


@pytest.fixture(scope="module")
def tolerances():
    return setup_tolerances(setup_path())


def tolerance(tolerances, model, prop):
    if prop not in tolerances.get(model, {}):
        pytest.fail(f"{setup_path()}: no {prop} tolerance for {model} (read: {tolerances.get(model)})")
    return tolerances[model][prop]


def netgen_delta(a, b):
    """netgen's relative difference of two values of a property (measured,
    see the module's text): |a - b| over their mean."""
    return abs(a - b) / ((a + b) / 2)


def moved(base, times, tol, direction):
    """The value whose netgen_delta from `base` is times x tol, larger or smaller."""
    d = times * tol
    return base * (2 + d) / (2 - d) if direction == "larger" else base * (2 - d) / (2 + d)


# ---------------------------------------------------------------- the sign-off's LVS on a copy

@pytest.fixture(scope="module")
def extractions(built, tmp_path_factory):
    return {"dir": tmp_path_factory.mktemp("lvs_damage_extractions"), "done": {}}


@pytest.fixture
def lvs(built, extractions, monkeypatch, tmp_path):
    """lvs(short, schematic text, tag) -> check_lvs's failure reasons for the
    cell with that schematic (empty: a strict pass). check_lvs reads the
    schematic from ROOT/schematics, so ROOT is a folder holding the copy;
    its extraction is run once per cell and argument set (module text)."""
    real = signoff.extract_lvs

    def extract_once(gds, cell, schematic, work, short_resistor=False):
        key = (str(Path(gds).resolve()), cell,
               None if schematic is None else Path(schematic).read_bytes(), short_resistor)
        done = extractions["done"]
        if key not in done:
            done[key] = real(gds, cell, schematic, extractions["dir"] / f"{cell}_{len(done)}",
                             short_resistor=short_resistor)
        Path(work).mkdir(parents=True, exist_ok=True)
        return Path(shutil.copy(done[key], Path(work) / f"{cell}.spice"))

    monkeypatch.setattr(signoff, "extract_lvs", extract_once)

    def run(short, text, tag):
        cell = describe(short)
        root = tmp_path / tag
        (root / "schematics").mkdir(parents=True)
        (root / "schematics" / f"{cell.full_name}.spice").write_text(text)
        monkeypatch.setattr(signoff, "ROOT", root)
        _, problems, mode = signoff.check_lvs(built / "mag", cell, root / "work")
        assert mode.startswith("netgen strict"), f"{cell.full_name}: compared as '{mode}', not by netgen"
        return problems
    return run


def schematic_text(name):
    return (ROOT / "schematics" / f"{name}.spice").read_text()


# ---------------------------------------------------------------- the verdict's reason

def property_failure(problems, prop, layout_value, schematic_value):
    """What is wrong with `problems` as a failure for one property error on
    `prop` between those two values, and for nothing else; '' when nothing."""
    if not problems:
        return "the LVS passed"
    details = [PROPERTY_DETAIL.search(p) for p in problems]
    other = [p for p, d in zip(problems, details) if d is None and PROPERTY_ERRORS not in p]
    if other:
        return f"reasons other than a property error: {other}"
    if not any(PROPERTY_ERRORS in p for p in problems):
        return f"no '{PROPERTY_ERRORS}' among {problems}"
    named = [(d.group(1), float(d.group(2)), float(d.group(3))) for d in details if d]
    if len(named) != 1 or named[0][0] != prop or not (
            math.isclose(named[0][1], layout_value, rel_tol=1e-5)
            and math.isclose(named[0][2], schematic_value, rel_tol=1e-5)):
        return f"expected one property error, {prop} circuit1 {layout_value} circuit2 {schematic_value}; got {named}"
    return ""


def port_failure(problems, layout_order, schematic_order):
    """What is wrong with `problems` as a failure for the port order alone; '' when nothing."""
    if not problems:
        return "the LVS passed"
    wanted = f"port order differs: layout {' '.join(layout_order)} / schematic {' '.join(schematic_order)}"
    if not any(p.endswith(wanted) for p in problems):
        return f"no reason names the port order ({wanted!r}): {problems}"
    other = [p for p in problems if "port order differs" not in p]
    if other:
        return f"reasons other than the port order: {other}"
    return ""


# ---------------------------------------------------------------- devices of a schematic

def devices(name, text, tmp_path):
    """{instance: (model, nets, {key: value})} of the cell's schematic, its
    nets as netgen compares them (the sign-off folds zero-ohm shorts for a
    cell with taps: fold here too, through the same function)."""
    src, folded = tmp_path / "devices.spice", tmp_path / "devices.folded.spice"
    src.write_text(text)
    fold_zero_ohm_shorts(src, folded)
    out, inside = {}, False
    for line in spice_lines(folded):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            out[words[0]] = (plain[-1], plain[:-1], params)
    return out


def parallel_key(model, nets):
    """Devices netgen can merge in parallel: same model, gate and bulk, the
    same pair of source and drain in either order (permute 1 3)."""
    if len(nets) != 4:
        return model, tuple(nets)
    d, g, s, b = nets
    return model, g, b, frozenset((d, s))


def pick(name, text, kind, tmp_path):
    """The first `kind` fet ('nfet', 'pfet') of the schematic with no parallel twin."""
    found = devices(name, text, tmp_path)
    keys = [parallel_key(m, nets) for m, nets, _ in found.values()]
    for inst, (model, nets, params) in found.items():
        if f"__{kind}_" in model and len(nets) == 4 and keys.count(parallel_key(model, nets)) == 1:
            return inst, model, params
    pytest.fail(f"{name}: no {kind} without a parallel twin in its schematic")


def fets(name, path):
    """The (model, w, l) of every fet of a netlist, as numbers."""
    out = []
    for line in spice_lines(path):
        words = line.split()
        if words[0][0] in "Xx" and "fet" in line:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            model = [w for w in words[1:] if "=" not in w][-1]
            out.append((model, float(params["w"]), float(params["l"])))
    return sorted(out)


# ---------------------------------------------------------------- (a) the filed case

def filed_cases():
    case = tomllib.loads((shared_case(CASE) / "cases.toml").read_text())
    return [(case, damage) for damage in case["damage"]]


def changed_property(old, new):
    """(key, old value, new value) of the one property a replace changes."""
    a = dict(w.split("=", 1) for w in old.split() if "=" in w)
    b = dict(w.split("=", 1) for w in new.split() if "=" in w)
    keys = [k for k in a if a[k] != b.get(k)]
    assert old.split()[:1] == new.split()[:1] and len(keys) == 1 and set(a) == set(b), (old, new)
    return keys[0], float(a[keys[0]]), float(b[keys[0]])


@pytest.mark.parametrize("index", range(len(filed_cases())), ids=lambda i: f"damage{i}")
def test_filed_lvs_damage(lvs, tolerances, index):
    """Each filed damage on a copy of the schematic: its expected verdict,
    for the named reason; a W or L damage's expectation agrees with the
    kit's tolerance by netgen's measure."""
    case, damage = filed_cases()[index]
    cell = describe(case["cell"])
    name = cell.full_name
    good = (ROOT / case["schematic"]).read_text()
    old, new = damage["replace"]
    assert good.count(old) == 1, f"{CASE}: {old!r} is not once in {case['schematic']}"
    problems = lvs(name, good.replace(old, new), "filed")
    expect = damage["expect"]
    place = f"{CASE}: {name}: {damage['what']}"
    if old.lower().startswith(".subckt"):
        assert expect.startswith("fail") and "port order" in expect, f"{CASE}: {damage}"
        problem = port_failure(problems, cell.pin_order(), new.split()[2:])
        assert not problem, f"{place}: {problem}"
        caught("lvs_port_order", place, "LVS (port order of the netlists)", problems[0])
        return
    key, before, after = changed_property(old, new)
    model = [w for w in old.split()[1:] if "=" not in w][-1]
    tol = tolerance(tolerances, model, key)
    past = netgen_delta(before, after) > tol
    if expect == "pass":
        assert not past, f"{place}: filed as a pass, but {netgen_delta(before, after):.5f} > tolerance {tol}"
        assert problems == [], f"{place}: expected a pass, got {problems}"
        return
    assert expect == f"fail (netgen property error on {key})", f"{CASE}: unknown expectation {expect!r}"
    assert past, f"{place}: filed as a fail, but {netgen_delta(before, after):.5f} <= tolerance {tol}"
    problem = property_failure(problems, key, before, after)
    assert not problem, f"{place}: {problem}"
    caught("lvs_property", place, "LVS (netgen property check)", problems[0])


def test_filed_case_is_copied_in_the_fixtures():
    """The tree's copy of the filed case is the filed case (the convention)."""
    copy = ROOT / "tests" / "fixtures" / "shared" / CASE / "cases.toml"
    assert copy.is_file(), f"{copy}: missing"
    assert copy.read_bytes() == (shared_case(CASE) / "cases.toml").read_bytes(), f"{copy}: differs from the filed case"


# ---------------------------------------------------------------- (b) generated damages

@pytest.mark.parametrize("short", CELLS)
def test_undamaged_copy_passes(lvs, tmp_path, short):
    """The precondition of every damage below: the copy as committed passes,
    and the layout's fets carry exactly the schematic's W and L (so the
    damage's distance from the layout's value is the one intended)."""
    name = describe(short).full_name
    text = schematic_text(name)
    assert lvs(short, text, "good") == []
    extracted = tmp_path / "good" / "work" / f"{name}.spice"
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(text)
    assert fets(name, extracted) == fets(name, schematic), f"{name}: the extracted fets' W and L differ from the schematic's"


PROPERTY_DAMAGES = [(c, k, p, d) for c in CELLS for k in ("nfet", "pfet") for p in ("w", "l")
                    for d in ("larger", "smaller")]


@pytest.mark.parametrize("short,kind,prop,direction", PROPERTY_DAMAGES,
                         ids=["-".join(x) for x in PROPERTY_DAMAGES])
def test_property_just_past_the_tolerance_fails(lvs, tolerances, tmp_path, short, kind, prop, direction):
    """One fet's W or L, the other way 0.9 x the tolerance from the layout's
    value passes; 1.1 x fails, for a property error on that property
    between those two values."""
    name = describe(short).full_name
    text = schematic_text(name)
    inst, model, params = pick(name, text, kind, tmp_path)
    base = float(params[prop])
    tol = tolerance(tolerances, model, prop)
    for times in (INSIDE, PAST):
        value = float(f"{moved(base, times, tol, direction):.9g}")
        delta = netgen_delta(base, value)
        assert math.isclose(delta, times * tol, rel_tol=1e-4), (value, delta)
        problems = lvs(short, set_device_property(text, inst, prop, f"{value:.9g}"), f"{times}")
        place = (f"{name}: {inst} ({model}) {prop} {base:g} -> {value:.9g}, {direction}: "
                 f"{times} x the tolerance {tol:g}")
        if delta <= tol:            # by hand: inside
            assert problems == [], f"{place}: inside the tolerance, yet {problems}"
        else:
            problem = property_failure(problems, prop, base, value)
            assert not problem, f"{place}: {problem}"
            caught("lvs_property", place, "LVS (netgen property check)", problems[0])


def port_pairs(short):
    """Pairs of ports to exchange: an input and an output, two inputs, an
    input and a supply; each the cell has."""
    cell = describe(short)
    inputs = [p for p, d in cell.pins if d == "input"]
    outputs = [p for p, d in cell.pins if d == "output"]
    pairs = []
    if inputs and outputs:
        pairs.append((inputs[0], outputs[0]))
    if len(inputs) > 1:
        pairs.append((inputs[0], inputs[1]))
    if inputs:
        pairs.append((inputs[0], "VGND"))
    return pairs


PORT_DAMAGES = [(c, a, b) for c in CELLS for a, b in port_pairs(c)]


@pytest.mark.parametrize("short,a,b", PORT_DAMAGES, ids=[f"{c}-{a}-{b}" for c, a, b in PORT_DAMAGES])
def test_ports_exchanged_in_the_subckt_line_fail(lvs, short, a, b):
    cell = describe(short)
    name = cell.full_name
    damaged = swap_subckt_ports(schematic_text(name), name, a, b)
    order = [{a: b, b: a}.get(p, p) for p in cell.pin_order()]
    problems = lvs(short, damaged, "ports")
    place = f"{name}: {a} and {b} exchanged in the schematic's .subckt line"
    problem = port_failure(problems, cell.pin_order(), order)
    assert not problem, f"{place}: {problem}"
    caught("lvs_port_order", place, "LVS (port order of the netlists)", problems[0])


def test_every_kind_of_pair_is_exchanged():
    """The sample holds an input and an output, two inputs and a supply somewhere."""
    kinds = {frozenset((describe(short).direction(a), describe(short).direction(b)))
             for short, a, b in PORT_DAMAGES}
    assert {frozenset(("input", "output")), frozenset(("input",)), frozenset(("input", "inout"))} <= kinds, kinds


# ---------------------------------------------------------------- (c) the boundary

READINGS = {
    "relative to the mean (netgen, measured)": netgen_delta,
    "relative to circuit1 (the layout)": lambda a, b: abs(a - b) / a,
    "relative to circuit2 (the schematic)": lambda a, b: abs(a - b) / b,
    "relative to the larger": lambda a, b: abs(a - b) / max(a, b),
    "relative to the smaller": lambda a, b: abs(a - b) / min(a, b),
}
NEAR = [(times, direction) for times in (NEAR_INSIDE, NEAR_PAST) for direction in ("larger", "smaller")]


def test_the_boundary_copies_tell_the_readings_apart(tolerances, tmp_path):
    """Every other reading of the tolerance gets at least one of the four
    copies of (c) wrong; netgen's gives the same in both orders of the
    values (arithmetic on the copies (c) makes)."""
    name = describe(CELLS[0]).full_name
    _, model, params = pick(name, schematic_text(name), "nfet", tmp_path)
    base, tol = float(params["w"]), tolerance(tolerances, model, "w")
    for reading, delta in READINGS.items():
        verdicts = [delta(base, moved(base, t, tol, d)) > tol for t, d in NEAR]
        wanted = [t > 1 for t, _ in NEAR]
        if reading.startswith("relative to the mean"):
            assert verdicts == wanted
            assert all((delta(moved(base, t, tol, d), base) > tol) == (t > 1) for t, d in NEAR)
        else:
            assert verdicts != wanted, reading


def test_tolerance_boundary_is_relative_to_the_mean(lvs, tolerances, tmp_path):
    """inv_1's nfet W at 0.997 and 1.003 x the tolerance by netgen's measure,
    larger and smaller: the first two pass, the last two fail."""
    short = CELLS[0]
    name = describe(short).full_name
    text = schematic_text(name)
    inst, model, params = pick(name, text, "nfet", tmp_path)
    base = float(params["w"])
    tol = tolerance(tolerances, model, "w")
    for times, direction in NEAR:
        value = float(f"{moved(base, times, tol, direction):.9g}")
        problems = lvs(short, set_device_property(text, inst, "w", f"{value:.9g}"), f"{times}-{direction}")
        where = f"{name}: {inst} w {base:g} -> {value:.9g} ({times} x the tolerance {tol:g}, {direction})"
        if times < 1:
            assert problems == [], f"{where}: {problems}"
        else:
            assert not property_failure(problems, "w", base, value), f"{where}: {problems}"


# ---------------------------------------------------------------- the reader of the setup

def test_setup_tolerances_read_and_refused(tmp_path):
    """The reader takes each block's tolerance for the devices that block
    lists, and refuses circuits that disagree, in both orders."""
    block = ('set devices {{}}\nlappend devices m_a m_b\nforeach dev $devices {{\n'
             '  property "-circuit1 $dev" tolerance {{w {w1}}} {{l 0.02}}\n'
             '  property "-circuit2 $dev" tolerance {{l 0.02}} {{w {w2}}}\n}}\n'
             'set devices {{}}\nlappend devices m_c\nforeach dev $devices {{\n'
             '  property "-circuit1 $dev" tolerance {{w 0.07}}\n  property "-circuit2 $dev" tolerance {{w 0.07}}\n}}\n')
    path = tmp_path / "setup.tcl"
    path.write_text(block.format(w1=0.03, w2=0.03))
    assert setup_tolerances(path) == {"m_a": {"w": 0.03, "l": 0.02}, "m_b": {"w": 0.03, "l": 0.02}, "m_c": {"w": 0.07}}
    # a property or a model the setup does not give fails, naming the setup
    for model, prop in (("m_c", "l"), ("m_d", "w")):
        with pytest.raises(pytest.fail.Exception, match=f"no {prop} tolerance for {model}"):
            tolerance(setup_tolerances(path), model, prop)
    for w1, w2 in ((0.03, 0.05), (0.05, 0.03)):
        path.write_text(block.format(w1=w1, w2=w2))
        with pytest.raises(ValueError, match="differs between the circuits"):
            setup_tolerances(path)


def test_kit_tolerance_of_the_cells_fets(tolerances):
    """Every fet model of the library's schematics has a w and an l tolerance
    in the kit's setup, greater than zero (what the damages above are built on)."""
    models = set()
    for path in (ROOT / "schematics").glob("*.spice"):
        models |= set(re.findall(r"\bsky130_fd_pr__[np]fet\w*", path.read_text()))
    assert models, "no fet in schematics/"
    for model in sorted(models):
        for prop in ("w", "l"):
            assert tolerance(tolerances, model, prop) > 0, (model, prop)
