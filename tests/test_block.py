"""The demo block routed with OpenROAD and signed off: DRC, LVS, the timing
gate at every corner of its promise (block/rift_demo.spec.toml: setup, hold,
and every pin's max slew and capacitance), the constraints the tools applied
against that promise, its figures against the committed reports/block.json,
the rail-fold proof, and the unstrapped-rail fault it must catch by path.
Its logic is RTL mapped by yosys onto the gates and adders; every cell of
the library is in it. The sign-off fails when the SPEF leaves a driver
whose net the routed DEF gives routed wires without parasitics (issue 30):
tried on copies of the SPEF without one routed net and without one load.
The same timing gate signs off the filed one-flop case (c-blockslew)
without parasitics, where no annotation is judged, and is tried just past
each limit."""
import copy
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import SUMMARY_LINES, flow_result, shared_case
from damage import spef_driver, spef_names, spef_nets, without_net
from fault_log import caught as record
from rift.block import annotation, flow, railfold, taps
from rift.cells import SHORT_NAMES, arith, describe, gates
from rift.char.settings import corners
from rift.report.drift import drift

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "railfold"


def block_flow(tmp_path_factory):
    """The demo block's whole flow and its fault run (conftest's head start)."""
    build = tmp_path_factory.mktemp("block")
    env = flow.environment(build)
    flow.synth(build, env)
    result = {"build": build, "env": env, "pnr": flow.pnr(build, env)}
    result["sta"] = flow.sta(build, env)
    result["rc"] = flow.rc_corners(build)
    result["signoff"] = flow.signoff(build, env)
    result["fault"] = flow.fault(build, env)
    p = result["pnr"]
    SUMMARY_LINES.append(f"block rift_demo: die {int(p['die'][2]) / 1000:g} x {int(p['die'][3]) / 1000:g} um, "
                         f"cell area {p['area_um2']:g} um2, utilisation {p['utilization']:g}%, "
                         f"{p['route_violations']} route violations")
    for corner, s in result["sta"].items():
        ratios = flow.worst_ratios(s)
        periods = ", ".join(f"{c['period']:g}" for c in s["applied"]["clocks"].values())
        SUMMARY_LINES.append(f"block rift_demo {corner}: clock period {periods} ns (as applied), worst setup "
                             f"slack {s['setup_wns']:.3f} ns, worst hold slack {s['hold_wns']:.3f} ns, worst slew "
                             f"{ratios['max slew']:.2f} and capacitance {ratios['max capacitance']:.2f} of limit")
    return result


HEAD_START = block_flow


@pytest.fixture(scope="module")
def block(tmp_path_factory, built):
    return flow_result(__name__, block_flow, tmp_path_factory)


def components(def_path):
    _, placed, _ = taps.read_def(def_path)
    return {c.name: (c.master, c.x, c.y) for c in placed}


def test_routed_without_violations(block):
    assert block["pnr"]["route_violations"] == 0
    assert block["pnr"]["antenna_violations"] == 0
    assert block["pnr"]["taps"] > 0


def test_block_uses_every_cell(block):
    used = {m for m, _, _ in components(Path(block["env"]["OUT"]) / "rift_demo.def").values()}
    missing = [describe(n).full_name for n in SHORT_NAMES if describe(n).full_name not in used]
    assert not missing, f"cells the block does not use: {missing}"


def test_block_logic_is_mapped_from_rtl(block):
    """Every single-drive gate and adder function comes from the mapper: the
    RTL names none of them, the synthesized netlist holds each. A copy of
    the RTL with one gate instantiated by name fails the same check."""
    rtl = flow.DESIGN.read_text()
    mapped = sorted(n for n in list(gates.CELLS) + list(arith.CELLS) if n.endswith("_1"))
    netlist = Path(block["env"]["NETLIST"]).read_text()
    assert mapper_problems(rtl, netlist, mapped) == []
    damaged = rtl.replace("endmodule", "    rift12t__nand2_1 by_hand (.A(a[0]), .B(a[1]), .Y());\nendmodule")
    problems = mapper_problems(damaged, netlist, mapped)
    print(problems)
    assert problems == ["rift12t__nand2_1 instantiated by name in the RTL"]


def mapper_problems(rtl, netlist, names):
    out = []
    for name in names:
        full = describe(name).full_name
        if re.search(rf"^\s*{full}\s", rtl, re.M):
            out.append(f"{full} instantiated by name in the RTL")
        if not re.search(rf"^\s*{full}\s", netlist, re.M):
            out.append(f"{full} not in the synthesized netlist")
    return out


def test_timing_met_at_every_corner_of_the_spec(block):
    """Setup, hold, and every pin's max slew and capacitance (max fanout
    where the Liberty sets one) at each corner the promise names."""
    spec = flow.read_spec(flow.SPEC)
    problems = flow.timing_problems(block["sta"], spec["setup_and_hold_met_at"])
    assert not problems, "\n".join(problems)


def test_applied_constraints_are_the_promise(block):
    """What OpenSTA applied at each corner (read back after read_sdc), the
    Liberty each run read, the slew limit in force and the SPEF's extraction
    corner, against block/rift_demo.spec.toml and against the filed case's
    copy of the README's values; the block's own promise names every key."""
    spec = flow.read_spec(flow.SPEC)
    assert sorted(spec) == sorted(flow.SPEC_KEYS)
    assert flow.spec_problems(block["sta"], spec, block["rc"]) == []
    filed = flow.read_spec(shared_case("c-blockspec") / "spec.toml")
    assert flow.spec_problems(block["sta"], filed, block["rc"]) == []


def one_corner_again(block, tmp_path, env=None, sdc=None, corner="ss_100C_1v60", spef=None):
    """The routed block timed again at one corner with another environment or SDC (seconds)."""
    out = Path(block["env"]["OUT"])
    return flow.sta_run(tmp_path, env or block["env"], corner, out / "rift_demo.v",
                        sdc or Path(block["env"]["SDC"]), spef or out / "rift_demo.spef", out / "rift_demo.def")


# ---------------------------------------------------------------- parasitics reach every routed driver

def test_every_routed_driver_has_parasitics(block):
    """At every corner the sign-off judged the SPEF against the routed DEF
    and left without parasitics only drivers with nothing to extract: the
    supply ports (their nets are the power grid's special wiring) and the
    CTS dummy loads' outputs (no net); each is named with its reason."""
    out = Path(block["env"]["OUT"])
    held = annotation.RoutedDef.read((out / "rift_demo.def").read_text(), "rift_demo.def")
    for corner, s in block["sta"].items():
        print(corner, s["annotation"], s["unannotated"])
        assert s["annotation"] == f"{out / 'rift_demo.spef'} judged against {out / 'rift_demo.def'}"
        assert annotation.record_problems(s["unannotated"], len(s["unannotated"]), corner) == []
        for pin, why in s["unannotated"].items():
            fact = held.facts(pin)
            assert fact[0] in ("no_net", "supply"), (corner, pin, fact)
            assert why == annotation.WIRELESS[fact[0]].format(*fact[1:])
            assert (fact[0] == "no_net" and re.fullmatch(r"clkload\d+/Y", pin)) or \
                (fact[0] == "supply" and pin in flow.GLOBAL_RAILS), (corner, pin, why)


def routed_net(text, kind):
    """One net of the block's SPEF to take out, by its driver (the SPEF's own
    *CONN directions): a flop's output, an input port's, a clock net's."""
    nets = sorted(spef_nets(text))
    pick = {"flop output": lambda n: re.search(r"/Q\d*$", spef_driver(text, n)),
            "input port": lambda n: "/" not in spef_driver(text, n) and n != "clk",
            "clock net": lambda n: n.startswith("clknet_")}[kind]
    net = next(n for n in nets if pick(n))
    start, end = spef_nets(text)[net]
    conns = re.findall(r"^\*[IP] ", text[start:end].split("*CAP")[0], re.M)
    return net, spef_driver(text, net), len(conns) - 1


@pytest.mark.parametrize("kind", ["flop output", "input port", "clock net"])
def test_signoff_fails_on_a_spef_without_a_routed_net(block, tmp_path, kind):
    """A copy of the block's SPEF without one routed net's parasitics: the
    sign-off at ss fails in one line naming the corner, the SPEF, the net's
    driver, its net and its loads (counted from the SPEF's own connections)."""
    spef = Path(block["env"]["OUT"]) / "rift_demo.spef"
    text = spef.read_text()
    net, driver, loads = routed_net(text, kind)
    damaged = tmp_path / "rift_demo.spef"
    damaged.write_text(without_net(text, net))
    with pytest.raises(flow.FlowError) as err:
        one_corner_again(block, tmp_path, spef=damaged)
    message = str(err.value)
    print(message)
    assert "\n" not in message
    assert re.fullmatch(rf"ss_100C_1v60: {re.escape(str(damaged))} leaves 1 driver\(s\) with routed wires without "
                        rf"parasitics: {re.escape(driver)} \(net {re.escape(net)}, routed to {loads} loads\) "
                        rf"\(\S+sta_ss_100C_1v60\.log\)", message), message
    record("spef_net", f"rift_demo ss_100C_1v60: the parasitics of net {net} ({kind}) removed from its SPEF",
           "rift.block.flow.judge_annotation", message)


def test_signoff_fails_on_a_net_annotated_in_part(block, tmp_path):
    """A copy of the SPEF with one load of a flop's output net taken out of
    that net's parasitics (its connection and every R and C at it)."""
    spef = Path(block["env"]["OUT"]) / "rift_demo.spef"
    text = spef.read_text()
    net, driver, _ = routed_net(text, "flop output")
    names = spef_names(text)
    start, end = spef_nets(text)[net]
    node = re.search(r"^\*I (\S+) I\b", text[start:end], re.M)[1]
    ref, _, pin = node.partition(":")
    kept = "".join(ln for ln in text[start:end].splitlines(keepends=True)
                   if not re.search(rf"(^|\s){re.escape(node)}(\s|$)", ln))
    damaged = tmp_path / "rift_demo.spef"
    damaged.write_text(text[:start] + kept + text[end:])
    with pytest.raises(flow.FlowError) as err:
        one_corner_again(block, tmp_path, spef=damaged)
    print(err.value)
    load = f"{names[ref]}/{pin}"
    assert re.fullmatch(rf"ss_100C_1v60: \S+ leaves 1 driver\(s\) with routed wires without parasitics: "
                        rf"{re.escape(driver)} \(net {re.escape(net)}, routed; its load\(s\) {re.escape(load)} "
                        rf"without parasitics\) \(\S+\)", str(err.value)), str(err.value)


def test_signoff_refuses_a_spef_without_its_routed_def(block, tmp_path):
    out = Path(block["env"]["OUT"])
    with pytest.raises(flow.FlowError, match="without the routed DEF it was extracted from"):
        flow.sta_run(tmp_path, block["env"], "ss_100C_1v60", out / "rift_demo.v", Path(block["env"]["SDC"]),
                     out / "rift_demo.spef", None)


TINY_DEF = r"""COMPONENTS 4 ;
    - r1 rift12t__dff_1 + PLACED ( 0 0 ) N ;
    - g1 rift12t__inv_1 + PLACED ( 0 0 ) N ;
    - g2 rift12t__inv_1 + PLACED ( 0 0 ) N ;
    - t rift12t__tie_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
PINS 3 ;
    - d + NET d + DIRECTION INPUT + USE SIGNAL ;
    - q\[0\] + NET q\[0\] + DIRECTION OUTPUT + USE SIGNAL ;
    - VGND + NET VGND + SPECIAL + DIRECTION INOUT + USE GROUND ;
END PINS
SPECIALNETS 1 ;
    - VGND ( PIN VGND ) ( * VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 0 ) ( 100 0 ) ;
END SPECIALNETS
NETS 3 ;
    - d ( PIN d ) ( r1 D ) + USE SIGNAL
      + ROUTED met2 ( 10 10 ) ( 10 20 ) ;
    - w ( r1 Q ) ( g1 A ) ( g2 A ) + USE SIGNAL
      + ROUTED met1 ( 10 10 ) ( 20 10 ) ;
    - q\[0\] ( g1 Y ) ( PIN q\[0\] ) + USE SIGNAL ;
END NETS
"""


def test_routed_def_says_what_each_driver_has():
    held = annotation.RoutedDef.read(TINY_DEF, "tiny.def")
    assert {d: held.facts(d) for d in ("d", "r1/Q", "g1/Y", "q[0]", "g2/Y", "t/LO", "VGND", "g1/VGND", "x/Y", "e")} \
        == {"d": ("routed", "d", 1), "r1/Q": ("routed", "w", 2), "g1/Y": ("unrouted", "q[0]", 1),
            "q[0]": ("unrouted", "q[0]", 1), "g2/Y": ("no_net",), "t/LO": ("no_net",),
            "VGND": ("supply", "VGND", "GROUND"), "g1/VGND": ("supply", "VGND", "GROUND"),
            "x/Y": ("missing",), "e": ("missing",)}
    report = {"unannotated": ["g1/Y", "g2/Y", "VGND"], "partial": {}}
    assert annotation.judge(report, held.facts, "tiny.def") == (
        {"g1/Y": "net q[0] has no routed wire, 1 loads", "g2/Y": "no net",
         "VGND": "supply net VGND (USE GROUND), not extracted"}, [])
    report = {"unannotated": ["g2/Y", "r1/Q", "x/Y"], "partial": {"d": ["r1/D"]}}
    assert annotation.judge(report, held.facts, "tiny.def") == (
        {"g2/Y": "no net"}, ["r1/Q (net w, routed to 2 loads)", "x/Y (not in tiny.def: its wires unknown)",
                             "d (net d, routed; its load(s) r1/D without parasitics)"])
    with pytest.raises(annotation.AnnotationError, match="tiny.def: no NETS section"):
        annotation.RoutedDef.read(TINY_DEF.split("NETS 3 ;")[0], "tiny.def")


REPORT = """Found 2 unannotated drivers.
 VGND
 clkload0/Y
Found 1 partially unannotated drivers.
 r1/Q
  g1/A
"""


def test_annotation_report_read_strictly():
    assert annotation.read_report(REPORT, "x") == {"unannotated": ["VGND", "clkload0/Y"], "partial": {"r1/Q": ["g1/A"]}}
    damages = {"short": (REPORT.replace(" clkload0/Y\n", ""), "counts 2 unannotated drivers and lists 1"),
               "no count": (REPORT.split("Found 1")[0], "no count of partial drivers"),
               "twice": (REPORT.replace(" clkload0/Y", " VGND"), "lists VGND twice"),
               "other line": (REPORT + "Warning: something\n", "line 7 of the annotation report not understood")}
    for name, (text, says) in damages.items():
        with pytest.raises(annotation.AnnotationError, match=re.escape(says)):
            annotation.read_report(text, "x")
    sta_log = ("RIFT_STA spef none\nRIFT_STA annotation begin\n" + REPORT + "RIFT_STA annotation end\n"
               "RIFT_STA setup_wns 1\nRIFT_STA hold_wns 1\nRIFT_STA done\n")
    with pytest.raises(flow.FlowError, match="an annotation report, and no SPEF read"):
        flow.read_sta(sta_log, "x")
    with pytest.raises(flow.FlowError, match="read a.spef and printed 0 parasitic annotation reports, not one"):
        flow.read_sta(re.sub(r"(?s)RIFT_STA annotation begin.*annotation end\n", "",
                             sta_log.replace("spef none", "spef a.spef")), "x")


def test_spec_check_fails_on_a_40_ns_clock(block, tmp_path, monkeypatch):
    monkeypatch.setitem(flow.BLOCK, "clock_period_ns", 40.0)
    damaged = dict(block["sta"], ss_100C_1v60=one_corner_again(block, tmp_path, env=flow.environment(tmp_path)))
    problems = flow.spec_problems(damaged, flow.read_spec(flow.SPEC), block["rc"])
    print("\n".join(problems))
    assert "ss_100C_1v60: clock period 40 ns applied, 4 ns promised" in problems
    assert all(p.startswith("ss_100C_1v60: ") for p in problems)


def test_spec_check_fails_on_io_delays_of_a_tenth(block, tmp_path):
    sdc = tmp_path / "tenth.sdc"
    text = Path(block["env"]["SDC"]).read_text()
    assert text.count("$period / 5.0") == 2
    sdc.write_text(text.replace("$period / 5.0", "$period / 10.0"))
    damaged = dict(block["sta"], ss_100C_1v60=one_corner_again(block, tmp_path, sdc=sdc))
    problems = flow.spec_problems(damaged, flow.read_spec(flow.SPEC), block["rc"])
    print("\n".join(problems[:3]))
    ports = damaged["ss_100C_1v60"]["ports"]
    assert len(problems) == len(ports["input"]) - 1 + len(ports["output"])    # every port but the clock
    assert "ss_100C_1v60: output count[0]: output delay 0.4 ns applied, 0.8 ns (0.2 of the period) promised" \
        in problems


def test_filed_clock_mode_case(block):
    """c-clockmode: OpenSTA's applied constraints of two runs at one corner,
    each put in place of that corner's own and judged by spec_problems as
    the flow judges them: the propagated clock passes, the ideal one fails
    naming the corner and the clock mode."""
    case = shared_case("c-clockmode")
    spec = flow.read_spec(flow.SPEC)
    cases = tomllib.loads((case / "expected.toml").read_text())["case"]
    assert {c["expect"] == "pass" for c in cases} == {True, False}, "the case needs a pass and a fail"
    for c in cases:
        corner, = [name for name in corners() if name in c["file"]]
        damaged = copy.deepcopy(block["sta"])
        damaged[corner]["applied"] = flow.read_applied_sdc((case / c["file"]).read_text(), c["file"])
        problems = flow.spec_problems(damaged, spec, block["rc"])
        want = [] if c["expect"] == "pass" else [f"{corner}: {c['expect'].removeprefix('fail: ')}"]
        assert problems == want, (c["file"], problems)


def test_spec_check_fails_on_ideal_clocks(block, tmp_path, monkeypatch):
    """block/sta.tcl without its set_propagated_clock: the routed block timed
    on ideal clocks fails the promise, by what OpenSTA wrote back and by the
    clock network its path reports name."""
    scripts = tmp_path / "scripts"
    scripts.mkdir()
    text = (flow.BLOCK_DIR / "sta.tcl").read_text()
    assert text.count("set_propagated_clock [all_clocks]\n") == 1
    (scripts / "sta.tcl").write_text(text.replace("set_propagated_clock [all_clocks]\n", ""))
    monkeypatch.setattr(flow, "BLOCK_DIR", scripts)
    damaged = dict(block["sta"], ss_100C_1v60=one_corner_again(block, tmp_path))
    problems = flow.spec_problems(damaged, flow.read_spec(flow.SPEC), block["rc"])
    print("\n".join(problems))
    assert problems == ["ss_100C_1v60: clock clk ideal, propagated promised",
                        "ss_100C_1v60: paths reported on a clock network timed ideal, propagated promised"]
    record("clock_mode", "rift_demo ss_100C_1v60: block/sta.tcl without set_propagated_clock",
           "rift.block.flow.spec_problems", problems[0])


def test_spec_refuses_an_unknown_clock_mode(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text('clock_mode = "skewed"\n')
    with pytest.raises(flow.FlowError, match="clock_mode 'skewed', not one of ideal, propagated"):
        flow.read_spec(spec)


def test_spec_check_fails_on_a_missing_corner(block):
    damaged = {c: s for c, s in block["sta"].items() if c != "ff_n40C_1v95"}
    spec = flow.read_spec(flow.SPEC)
    assert flow.spec_problems(damaged, spec, block["rc"]) == [
        "ff_n40C_1v95: promised, not timed", "ff_n40C_1v95: setup and hold promised there, not timed"]
    assert flow.timing_problems(damaged, spec["setup_and_hold_met_at"]) == ["ff_n40C_1v95: not timed"]


def test_spec_check_fails_on_another_rc_corner_or_liberty(block):
    spec = flow.read_spec(flow.SPEC)
    (spef, model), = block["rc"].items()
    assert flow.spec_problems(block["sta"], spec, {spef: model + 1}) != []
    damaged = copy.deepcopy(block["sta"])
    damaged["ss_100C_1v60"]["liberty"] = block["sta"]["tt_025C_1v80"]["liberty"]
    problems = flow.spec_problems(damaged, spec, block["rc"])
    assert len(problems) == 1 and problems[0].startswith("ss_100C_1v60: read Liberty rift12t__tt_025C_1v80"), problems


def test_figures_match_the_report(block):
    """The committed reports/block.json (and block.md rendered from it) hold
    today's flow: a fresh run sits within TOLERANCE of every figure."""
    data = json.loads(flow.REPORT_DATA.read_text())
    assert flow.REPORT.read_text() == flow.render_report(data), "reports/block.md differs from its data"
    fresh = flow.figures(block["pnr"], block["sta"])
    assert sorted(fresh) == sorted(data["figures"])
    assert flow.unannotated(block["sta"]) == data["unannotated"], "drivers without parasitics moved"
    problems = drift(fresh, data["figures"], tolerance(fresh), flow.REPORT_DATA.name)
    assert not problems, "\n".join(problems) + "\n(run make block and commit reports/block.*)"


# How far a fresh run may sit from the committed figures: the flow is
# deterministic for one tool version, so these absorb only thread scheduling
# in global routing; a change of cells, Liberty or flow moves them further.
FIGURE_TOLERANCE = {"die_width_um": ("relative", 0.02), "die_height_um": ("relative", 0.02),
                    "cell_area_um2": ("relative", 0.02), "utilization_pct": ("absolute", 1.0),
                    "setup_wns_ns": ("absolute", 0.05), "hold_wns_ns": ("absolute", 0.05),
                    "max_slew_ratio": ("absolute", 0.05), "max_capacitance_ratio": ("absolute", 0.05)}


def tolerance(figures: dict) -> dict:
    return {key: FIGURE_TOLERANCE[key.split()[-1]] for key in figures}


def test_report_drift_fails_on_moved_figures():
    stored = json.loads(flow.REPORT_DATA.read_text())["figures"]
    moved = dict(stored, **{"cell_area_um2": stored["cell_area_um2"] * 1.03,
                            "ss_100C_1v60 setup_wns_ns": stored["ss_100C_1v60 setup_wns_ns"] - 0.06})
    problems = drift(moved, stored, tolerance(stored), "block.json")
    print("\n".join(problems))
    assert [p.split(":")[0] for p in problems] == ["cell_area_um2", "ss_100C_1v60 setup_wns_ns"]


# ---------------------------------------------------------------- the timing gate on filed cases

KINDS = ("max slew", "max capacitance", "max fanout")
PROBLEM = re.compile(r"^(\S+): (max \w+) at (\S+): (\S+) \S* ?> (\S+)")


def corner_named(key: str) -> str:
    """A corner as a filed case names it: its full name or its process (tt, ss, ff)."""
    found = [c for c in corners() if key in (c, c.split("_")[0])]
    if len(found) != 1:
        pytest.fail(f"expected.toml: {key!r} is not one of {list(corners())}")
    return found[0]


def expected_answer(text: str):
    """("pass" or "fail", pin named or None, {kind: [numbers written after it]}) of an expected.toml entry."""
    verdict = re.match(r"\s*(pass|fail)\b", text)
    if not verdict:
        pytest.fail(f"expected.toml: {text!r} says neither pass nor fail")
    pin = re.search(r"\bat (\S+?)(?:,|\s|$)", text)
    found = sorted((text.find(k), k) for k in KINDS if k in text)
    kinds = {}
    for i, (pos, kind) in enumerate(found):
        end = found[i + 1][0] if i + 1 < len(found) else len(text)
        kinds[kind] = re.findall(r"\d+\.\d+", text[pos:end])[:2]
    return verdict[1], pin[1] if pin else None, kinds


def agrees(got: str, written: str) -> bool:
    """Two rounded numbers agree when the intervals they stand for overlap
    (STA prints 1.055 for 1.05504, which a case writes 1.06), not when a
    second rounding of the printed one matches."""
    def half_step(number: str) -> float:
        return 0.5 * 10 ** -(len(number.split(".")[1]) if "." in number else 0)
    return abs(float(got) - float(written)) < half_step(got) + half_step(written) - 1e-12


def test_rounded_numbers_agree_within_both_roundings():
    for got, written, agree in (("1.055", "1.06", True), ("1.065", "1.06", True), ("1.07", "1.06", False),
                                ("0.040", "0.040", True), ("0.042", "0.040", False)):
        assert agrees(got, written) == agree, (got, written)


def test_filed_slew_case_signed_off_as_the_block_is(tmp_path):
    """c-blockslew: one dff_1 driving a port at the loads of its SDCs, timed by
    block/sta.tcl without parasitics at each corner expected.toml names and
    judged by flow.timing_problems: the verdict, the pin, the kind, and the
    value and limit to the digits written."""
    case = shared_case("c-blockslew")
    expected = tomllib.loads((case / "expected.toml").read_text())["case"]
    env = {**flow.environment(tmp_path), "TOP": "top"}
    tried = 0
    for entry in expected:
        for key, answer in entry.items():
            if key == "sdc":
                continue
            corner = corner_named(key)
            work = tmp_path / f"{entry['sdc']}_{corner}"
            result = flow.sta_run(work, env, corner, case / "top.v", case / entry["sdc"], None)
            # no SPEF is this case's input: nothing annotated, nothing judged, and said so
            assert result["spef"] is None and result["unannotated"] is None
            assert result["annotation"] == flow.NO_SPEF
            assert "RIFT_STA annotation" not in (work / f"sta_{corner}.log").read_text()
            problems = flow.timing_problems({corner: result}, [corner])
            verdict, pin, kinds = expected_answer(answer)
            where = f"{entry['sdc']} at {corner}"
            print(f"{where}: {problems or 'pass'}")
            assert ("fail" if problems else "pass") == verdict, f"{where}: {problems}, expected {answer!r}"
            if verdict == "fail":
                seen = {m[2]: m for m in map(PROBLEM.match, problems) if m}
                assert len(seen) == len(problems), problems
                assert sorted(seen) == sorted(kinds), f"{where}: {problems}, expected {answer!r}"
                for kind, numbers in kinds.items():
                    assert seen[kind][3] == pin, f"{where}: {seen[kind][0]} names another pin than {pin}"
                    for got, written in zip(seen[kind].group(4, 5), numbers):
                        assert agrees(got, written), f"{where}: {seen[kind][0]}, expected {answer!r}"
            tried += 1
    assert tried >= 2 * len(expected)


def gate_result(setup=0.0, hold=0.0, slew=(1.0, 1.0), cap=(0.03, 0.03)):
    """One corner's STA result as flow.sta_run gives it, with a pin at each limit (limit, value)."""
    return {"setup_wns": setup, "hold_wns": hold,
            "checks": {"max slew": [("r0/Q", *slew)], "max capacitance": [("r0/Q", *cap)], "max fanout": []}}


def test_block_slack_gate_at_its_limit():
    """c-gates [block_slack]: each case's slack at one corner, every other
    figure at its limit, through the gate the flow and the block test use."""
    cases = tomllib.loads((shared_case("c-gates") / "cases.toml").read_text())["block_slack"]["cases"]
    at = flow.read_spec(flow.SPEC)["setup_and_hold_met_at"]
    for case in cases:
        for corner in at:
            results = {c: gate_result() for c in at}
            results[corner] = gate_result(case.get("setup_wns_ns", 0.0), case.get("hold_wns_ns", 0.0))
            problems = flow.timing_problems(results, at)
            print(corner, case, problems)
            assert ("fail" if problems else "pass") == case["expect"], (corner, case, problems)
            assert all(p.startswith(f"{corner}: worst ") for p in problems)


@pytest.mark.parametrize("check", ["slew", "cap"])
def test_limit_gate_just_past_its_limit(check):
    at = ["ss_100C_1v60"]
    limit = {"slew": 1.0, "cap": 0.03}[check]
    assert flow.timing_problems({at[0]: gate_result(**{check: (limit, limit)})}, at) == []
    problems = flow.timing_problems({at[0]: gate_result(**{check: (limit, limit + 0.001)})}, at)
    assert len(problems) == 1 and problems[0].startswith(f"ss_100C_1v60: max {'slew' if check == 'slew' else 'capacitance'} at r0/Q")
    no_pin = gate_result()
    no_pin["checks"]["max slew"] = []
    assert flow.timing_problems({at[0]: no_pin}, at) == ["ss_100C_1v60: max slew: no pin checked"]


def test_limit_report_read_strictly():
    """A row the reader does not know, or a count that disagrees with the rows, stops the run."""
    text = ("RIFT_STA checks begin\nmax slew\n\nPin Limit Slew Slack\n------\n"
            "r0/Q 1.000000 1.100000 -0.100000 (VIOLATED)\nRIFT_STA checks end\n"
            "RIFT_STA violations max_slew 1\nRIFT_STA violations max_capacitance 0\n"
            "RIFT_STA violations max_fanout 0\n")
    assert flow.read_limit_checks(text, "x")["max slew"] == [("r0/Q", 1.0, 1.1)]
    with pytest.raises(flow.FlowError, match="1 rows marked VIOLATED, OpenSTA counts 2"):
        flow.read_limit_checks(text.replace("max_slew 1", "max_slew 2"), "x")
    with pytest.raises(flow.FlowError, match="line 5 not understood"):
        flow.read_limit_checks(text.replace("r0/Q 1.000000", "r0/Q wide 1.000000"), "x")


def test_block_drc_clean_in_both_decks(block):
    assert block["signoff"]["magic_drc"] == [], block["signoff"]["magic_drc"][:5]
    assert block["signoff"]["klayout_drc"] == [], block["signoff"]["klayout_drc"][:5]


def test_block_lvs_matches(block):
    assert block["signoff"]["lvs"] == []


def test_rails_fold_by_metal(block):
    unfolded, checked = block["signoff"]["railfold"]
    assert unfolded == []
    # every placed cell with devices has a VGND and a VPWR pin in the proof netlist
    assert checked >= 2 * block["pnr"]["taps"]


def test_unstrapped_rail_named_by_path(block):
    """Removing the vias to one VGND rail leaves the two rows that share it on
    a rail of their own: the proof names exactly the cells with devices there."""
    f = block["fault"]
    assert f["removed"] > 0 and f["unfolded"]
    def_path = Path(block["env"]["OUT"]) / "rift_demo.def"
    assert "UNITS DISTANCE MICRONS 1000 ;" in def_path.read_text()   # DEF units are nm
    comps = components(def_path)
    # the N row above the rail and the FS row below it share it
    in_rows = {name for name, (_, _, y) in comps.items() if y in (f["rail_y"], f["rail_y"] - flow.row_height())}
    named = {u.path.rsplit("/", 1)[0] for u in f["unfolded"] if "/" in u.path}
    # cells without devices (fill; tap once its taps are erased) are not in the netlist
    expected = {n for n in in_rows if not re.search(r"__(fill|tap)_\d+$", comps[n][0])}
    assert expected and named & set(comps) == expected
    assert all(u.base == "VGND" for u in f["unfolded"])
    cell_paths = sorted((u for u in f["unfolded"] if u.path.rsplit("/", 1)[0] in comps), key=lambda u: u.path)
    record("rail", f"rift_demo: the {f['removed']} via/patch shapes onto the {f['net']} rail at y "
           f"{f['rail_y'] / 1000:g} um removed", "rail-fold proof", cell_paths[0])


def test_rail_proof_refuses_a_view_it_cannot_edit(block, tmp_path):
    """The proof erases the taps of views Magic has open for editing; one
    opened read-only (Magic does so when another process holds its lock,
    as the LVS stage running beside the proof does unless locking is off)
    would keep its taps and prove nothing. With locking left on and inv_1's
    view held by a second Magic, the proof stage stops naming the cell."""
    mag_dir = ROOT / "build" / "mag"
    held = f"{flow.TEMPLATE['library']}__inv_1"
    rc = flow.tech_file(flow.MAGICRC)
    holder = tmp_path / "hold.tcl"
    holder.write_text(f"addpath {mag_dir}\nload {held}\nputs HELD\nflush stdout\nafter 60000\nquit -noprompt\n")
    # the stage as written, with `locking disable` made to do nothing
    wrapper = tmp_path / "locked.tcl"
    wrapper.write_text(f"rename locking _locking\nproc locking args {{}}\nsource {flow.BLOCK_DIR / 'magic_block.tcl'}\n")
    env = {**block["env"], "TOP": flow.TOP, "MAG_DIR": str(mag_dir), "STAGE": "proof",
           "DEF": str(Path(block["env"]["OUT"]) / f"{flow.TOP}.def"),
           "PROOF_DIR": str(tmp_path), "PROOF_SPICE": str(tmp_path / "proof.spice")}
    hold = subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(holder)],
                            cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    try:
        assert any("HELD" in line for line in iter(hold.stdout.readline, "")), "the holding Magic did not start"
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(wrapper)], cwd=tmp_path,
                              env=env, capture_output=True, text=True, timeout=600)
    finally:
        hold.kill()
        hold.wait()
    assert f"RIFT_BLOCK ERROR: {held} is read-only: its taps cannot be erased" in proc.stdout, proc.stdout[-2000:]
    assert "RIFT_BLOCK proof DONE" not in proc.stdout and not (tmp_path / "proof.spice").exists()


def test_railfold_suffixes_fold_through_hierarchy():
    unfolded, checked = railfold.prove(CASES / "folded.spice", "top")
    assert unfolded == [] and checked > 0


def test_railfold_names_every_unfolded_path():
    unfolded, _ = railfold.prove(CASES / "unfolded.spice", "top")
    assert sorted(u.path for u in unfolded) == ["VPWR_2", "p1/VPWR", "p1/a/VPWR", "p1/b/VGND_1", "p1/b/VPWR"]
    assert {u.path: u.landed_on for u in unfolded}["p1/b/VGND_1"] == "p1/gnd_strap"


def test_railfold_command_fails_and_names_path():
    proc = subprocess.run([sys.executable, "-m", "rift.block.railfold", str(CASES / "unfolded.spice"), "top"],
                          capture_output=True, text=True, cwd=ROOT)
    assert proc.returncode == 1
    assert "UNFOLDED p1/b/VGND_1: lands on top-level node 'p1/gnd_strap'" in proc.stdout


def test_railfold_malformed_netlist_one_line_error(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt top VGND VPWR\nX1 a b VGND VPWR nfet\n")
    proc = subprocess.run([sys.executable, "-m", "rift.block.railfold", str(bad), "top"],
                          capture_output=True, text=True, cwd=ROOT)
    assert proc.returncode == 2
    assert proc.stderr.strip() == f"error: {bad}: .subckt top has no .ends"


def test_unstrap_refuses_missing_rail():
    with pytest.raises(flow.FlowError, match="no rail 99"):
        flow.unstrap("SPECIALNETS 1 ;\n    - VGND ( * VGND )\n      + ROUTED met1 480 + SHAPE FOLLOWPIN "
                     "( 0 0 ) ( 10 0 ) ;\nEND SPECIALNETS\n", "VGND", 99)


# ---------------------------------------------------------------- tap placement

TAP_CASES = ROOT / "tests" / "cases" / "block"


def test_taps_cover_every_diffusion_and_free_site():
    """A bank wider than the tap pitch, a mirrored and a distant inverter:
    after planning, every diffusion span and every free site is within reach
    of a tap (the bank's own or a new tap cell), and new taps sit on free sites."""
    path = TAP_CASES / "taps_row.def"
    (row, xs), = taps.plan(path)
    rows, comps, units = taps.read_def(path)
    assert xs, "the distant inverter needs a tap cell"
    tap_w = taps.cell_reach(taps.TAP_CELL)[0]
    centres, needs, used = [x + tap_w // 2 for x in xs], [], set()
    for c in comps:
        t, n = taps.placed_spans(c, units)
        centres += t
        needs += n
        width = taps.cell_reach(c.master)[0]
        used.update(range(c.x // row.step, (c.x + width) // row.step))
    assert not used & {x // row.step for x in xs}, "a tap cell landed on a cell"
    free = [i for i in range(row.sites) if i not in used and i not in {x // row.step for x in xs}]
    needs += [(i * row.step, (i + 1) * row.step) for i in free]
    far = [(a, b) for a, b in needs if not any(b - taps.REACH <= t <= a + taps.REACH for t in centres)]
    assert far == []


def test_taps_fail_where_no_site_is_free():
    with pytest.raises(taps.TapError, match=rf"row ROW_0: no free site for a tap within {taps.REACH / 1000:g} um"):
        taps.plan(TAP_CASES / "taps_full.def")
