"""Every worst, least or greatest value the project reports, judges or
writes to Liberty, held to hand-written answers on unequal inputs in both
orders (issue 32), so that min and max changing places, a first or last
pick, a sort the wrong way or a `<` for `>` fails here; and a scan that
keeps it so.

(a) Both-orders tests. Each feeds the real function two or three hand-made
    values that differ, once with the extreme first and once last (or in
    every order), and asserts the answer written here by hand. A function
    in a file whose bytes are hashed into recorded digests (rift/char/*.py,
    rift/checks/liberty_sim.py, rift/layout/geometry.py ...) is not edited:
    its simulation (a Deck, a Bench, a trial) is replaced by a stub that
    returns the hand values, and its own min/max code runs on them.
(b) The scan. Every min(), max(), sorted(), .sort(), heapq pick, min or max
    handed on as a function, ngspice MIN/MAX measure named in a string,
    written-out `a if a > b else b` and `if x > worst: worst = x` in rift/
    and in the tests' helpers (a test's own body is the check itself and is
    not scanned), and every lsort or max()/min() in the Tcl under block/,
    must be in PICKS below: with the name of its both-orders test, or with
    a one-line reason why its result is not reported, judged or written (an
    index bound, a listing's order, a coordinate of the drawn layout ...).
    A new one fails naming its file:line until it is listed.

No simulation runs; the file takes about 2 s, most of it importing the modules.
"""
import ast
import itertools
import json
import re
import threading
from pathlib import Path
from types import SimpleNamespace

import pytest

from rift.block import flow, taps
from rift.cells import describe
from rift.char import measure, search
from rift.char.data import CellData, Power, Table
from rift.char.kinds import classify
from rift.char.settings import SETTINGS
from rift.checks import klayout_drc, liberty_record, sim_comb, sim_flops
from rift.checks import liberty_sim as LS
from rift.checks.pdk import CheckError
from rift.layout import geometry
from rift.report import compare
from rift.report.liberty_read import Library

ROOT = Path(__file__).resolve().parents[1]


def orders(values):
    """Every order of `values` (two or three of them: each extreme first and last)."""
    return list(itertools.permutations(values))


# ================================================================ (a) the demo block

@pytest.mark.parametrize("rows", orders([("u1/X", 1.0, 0.50), ("u2/A", 0.8, 0.72), ("u3/Y", 2.0, 1.10)]))
def test_block_worst_ratios_is_the_largest_over_limit(rows):
    """rift.block.flow.worst_ratios: 0.72 / 0.8 = 0.90 is the worst slew of
    0.50, 0.90, 0.55 (README Figures: "worst slew / capacitance over its
    limit"); a pin of no limit is left out; no pin gives None."""
    caps = [("c1", 0.030, 0.0242), ("c2", 0.020, 0.0100), ("c0", 0.0, 5.0)]
    for cap_rows in (caps, caps[::-1]):
        got = flow.worst_ratios({"checks": {"max slew": list(rows), "max capacitance": cap_rows,
                                            "max fanout": []}})
        assert got["max slew"] == pytest.approx(0.90)
        assert got["max capacitance"] == pytest.approx(0.0242 / 0.030)     # 0.81, not 0.50
        assert got["max fanout"] is None


# ================================================================ (a) the tap planner

@pytest.mark.parametrize("covers", orders([(200, 500), (600, 700)]))
def test_tap_subtract_keeps_what_no_cover_reaches(covers):
    """rift.block.taps._subtract: (0, 1000) less (200, 500) and (600, 700)."""
    assert taps._subtract((0, 1000), list(covers)) == [(0, 200), (500, 600), (700, 1000)]
    assert taps._subtract((300, 650), list(covers)) == [(500, 600)]


def test_tap_planner_puts_each_tap_as_far_right_as_it_reaches():
    """rift.block.taps.plan_row on an empty row of 100 sites (460 nm, tap
    centre 230 nm into its site, reach 13.8 um): the first free site at 0
    is reached from a tap centre up to 13800 nm, the farthest site 29
    (29 * 460 + 230 = 13570); that tap reaches sites up to 58, the next
    need is site 59 (27140..27600), reached from centres 13800..40940:
    site 88 (40710). Sites 89..99 end by 46000 <= 40710 + 13800."""
    assert (taps.REACH, taps.cell_reach(taps.TAP_CELL)[:2]) == (13800, (460, (230,)))
    row = taps.Row("ROW_0", 0, 0, "N", 100, 460)
    assert taps.plan_row(row, [], 1000) == [29 * 460, 88 * 460]


# ================================================================ (a) the Liberty record's summary

def _entry(name):
    return LS.Entry("Q", "CLK", "rising_edge", "cell_rise", (0, 0), "delay", when=name)


@pytest.mark.parametrize("rows", orders([
    (_entry("a"), 1.00, 0.99, 0.02),                  # 0.5 of its tolerance
    (_entry("b"), 1.30, LS.Span(1.10, 1.20), 0.05),   # 0.10 from the Span's nearer end: 2.0
    (_entry("c"), 2.00, 1.90, 0.10)]))                # 1.0
def test_liberty_summary_worst_row(rows):
    """rift.checks.liberty_record.worst_row: the summary's "worst difference
    / tolerance" is the row farthest off for its tolerance (2.0, at b)."""
    worst, ratio = liberty_record.worst_row(list(rows))
    assert worst[0].when == "b" and ratio == pytest.approx(2.0)
    assert liberty_record.worst_row([]) == (None, 0.0)


# ================================================================ (a) reports/compare.md

@pytest.mark.parametrize("values", orders([0.31, 0.45, 0.38]))
def test_compare_worst_is_the_largest(values):
    """rift.report.compare.worst (a flop's clock-to-Q, setup and hold over
    bits and edges; a larger hold is worse): 0.45; a missing value is skipped."""
    items = [{"cell_rise": v} for v in values] + [{"cell_rise": None}, {}]
    assert compare.worst(items, "cell_rise") == 0.45
    assert compare.worst([{}], "cell_rise") is None


@pytest.mark.parametrize("caps", orders([0.0021, 0.0035, 0.0017]))
def test_compare_row_quantities_largest_cap_and_energy(caps):
    """rift.report.compare.row_quantities: the input capacitance is the
    largest pin's (0.0035 pF), the cycle energy the largest group's rise +
    fall (0.004 + 0.005 = 0.009 pJ, not 0.003 or 0.006)."""
    groups = [{"pin": "Y", "related": p, "rise": r, "fall": f}
              for p, (r, f) in zip("ABC", [(0.001, 0.002), (0.004, 0.005), (0.0025, 0.0035)])]
    for powers in (groups, groups[::-1]):
        f = compare.Figures("x", 1.0, 0.1, caps=dict(zip("ABC", caps)), powers=powers,
                            arcs=[{"type": "combinational", "cell_rise": 0.1, "cell_fall": 0.2}])
        got = compare.row_quantities(f)
        assert got["in_cap"] == 0.0035 and got["cycle_energy"] == pytest.approx(0.009)


@pytest.mark.parametrize("ratios", orders([1.27, 1.19, 1.22]))
def test_compare_ranges_least_to_greatest(ratios):
    """rift.report.compare.d_energy_range and spread (the words of
    compare.md): '1.19 to 1.27 x' and '119 to 127'."""
    assert compare.d_energy_range(list(ratios)) == "1.19 to 1.27 x"
    assert compare.spread([100 * r for r in ratios]) == "119 to 127"
    assert compare.d_energy_range([1.201, 1.199]) == "1.20 x"


# ================================================================ (a) the post-extraction checks

def test_held_extreme_is_the_far_side_from_the_model():
    """rift.checks.sim_flops.held_extreme (sim_comb's too): of a stretch's
    lowest 0.40 V and highest 1.60 V, a held 1 is judged at 0.40, a held 0
    at 1.60."""
    assert sim_flops.held_extreme(0.40, 1.60, "1") == 0.40
    assert sim_flops.held_extreme(0.40, 1.60, "0") == 1.60


def _stimulus(tmp_path, events):
    path = tmp_path / "stim.json"
    path.write_text(json.dumps({"period_ns": 10.0, "cycles": 2, "slew_ps": 50, "margin_ns": 1.0,
                                "initial": {"D": 0}, "events": events, "samples": [6.5, 16.5]}))
    return path


@pytest.mark.parametrize("events", orders([[12.0, "D", 1], [9.2, "D", 0]]))
def test_stimulus_margin_is_the_nearest_clock_edge(tmp_path, events):
    """rift.checks.sim_flops.load_stimulus: clock edges at 5, 10, 15 and
    20 ns; an event at 9.2 ns is 0.8 ns from the edge at 10 (4.2 from the
    first, 10.8 from the last): inside a 1 ns margin. At 12.0 (2.0 ns from
    10) alone it passes."""
    with pytest.raises(CheckError, match=r"event \[9\.2, 'D', 0\] is 0\.8 ns from a clock edge"):
        sim_flops.load_stimulus(_stimulus(tmp_path, list(events)), ["CLK", "D"])
    assert sim_flops.load_stimulus(_stimulus(tmp_path, [[12.0, "D", 1]]), ["CLK", "D"]).events


@pytest.mark.parametrize("t, words", [(9500, "0.500 ns before the falling edge at 10.000 ns"),
                                      (5800, "0.800 ns after the rising edge at 5.000 ns"),
                                      (16000, "1.000 ns after the rising edge at 15.000 ns")])
def test_stimulus_where_names_the_nearest_edge(tmp_path, t, words):
    """rift.checks.sim_flops.Stimulus.where (a mismatch's message): the
    nearest of the edges at 5, 10, 15 and 20 ns."""
    stim = sim_flops.load_stimulus(_stimulus(tmp_path, []), ["CLK", "D"])
    assert words in stim.where(t)


def _meas_stub(volts_of):
    """An ngspice stand-in: each `meas tran NAME KIND ...` line of the deck
    answered by volts_of(name, kind)."""
    def ngspice(text, name, workdir):
        return {m[1]: volts_of(m[1], m[2].lower()) for m in re.finditer(r"meas tran (\S+) (\S+) ", text)}
    return ngspice


@pytest.mark.parametrize("held, low, high, reached", [("1", 0.60, 1.80, 0.60), ("0", 0.0, 1.20, 1.20),
                                                      ("1", 1.75, 1.80, None), ("0", 0.0, 0.05, None)])
def test_logic_glitch_check_judges_the_far_extreme(tmp_path, monkeypatch, held, low, high, reached):
    """rift.checks.sim_comb.check_comb: where nand2_1's model holds Y at 1,
    a stretch whose ngspice MIN is 0.60 V (MAX 1.80) is a glitch at 0.600 V;
    where it holds 0, MAX 1.20 V (MIN 0) one at 1.200 V; within 0.05 V of
    the rail, none. The deck's MIN and MAX measures are answered as ngspice
    would answer them, by the kind each meas line names."""
    vdd = sim_comb.CORNERS["tt"].vdd
    assert vdd == 1.8
    netlist = ROOT / "schematics" / "rift12t__nand2_1.spice"
    monkeypatch.setattr(sim_comb, "sim_netlist", lambda net, workdir, tag: netlist)
    monkeypatch.setattr(sim_comb, "run_model", lambda cell, walk, outputs, workdir:
                        ([{"Y": held}] * (len(walk.steps) + 1), {"Y": []}))
    monkeypatch.setattr(sim_comb, "ngspice", _meas_stub(
        lambda name, kind: {"find": vdd * (held == "1"), "min": low, "max": high}[kind]))
    result = sim_comb.check_comb(netlist, "nand2_1", "tt", tmp_path)
    assert not result.mismatches
    if reached is None:
        assert not result.glitches, result.glitches
    else:
        assert result.glitches and all(f"reached {reached:.3f} V while the model holds {held}" in g
                                       for g in result.glitches), result.glitches


def test_flop_glitch_check_judges_the_far_extreme(tmp_path, monkeypatch):
    """rift.checks.sim_flops.check_flop: dff_1's model holding Q at 0 over
    the first half of its samples and 1 over the second; every held
    stretch's ngspice MIN 0.60 V under a held 1 and MAX 1.20 V over a held
    0 is a glitch at that voltage, and within 0.05 V of the rail none."""
    vdd = sim_flops.CORNERS["tt"].vdd
    netlist = ROOT / "schematics" / "rift12t__dff_1.spice"
    stim = sim_flops.load_stimulus(sim_flops.STIM_DIR / "dff_1.json", ["CLK", "D"])
    half = len(stim.samples) // 2
    value = ["0"] * half + ["1"] * (len(stim.samples) - half)
    change = (stim.samples[half - 1] + stim.samples[half]) // 2
    monkeypatch.setattr(sim_flops, "sim_netlist", lambda net, workdir, tag: netlist)
    monkeypatch.setattr(sim_flops, "run_model", lambda cell, stim, outputs, workdir:
                        ([{"Q": v} for v in value], {"Q": [change]}))

    def volts(glitchy):
        def of(name, kind):
            i = int(re.match(r"[sh](\d+)_", name)[1])
            if kind == "find":
                return vdd * (value[i] == "1")
            if value[i] == "1":
                return {"min": 0.60 if glitchy else vdd - 0.05, "max": vdd}[kind]
            return {"min": 0.0, "max": 1.20 if glitchy else 0.05}[kind]
        return of
    monkeypatch.setattr(sim_flops, "ngspice", _meas_stub(volts(True)))
    result = sim_flops.check_flop(netlist, "dff_1", "tt", tmp_path)
    spans = sim_flops.held_spans(stim, [{"Q": v} for v in value], {"Q": [change]})
    assert not result.mismatches and len(result.glitches) == len(spans) > 2
    for (i, _, want), g in zip(spans, result.glitches):
        assert f"reached {0.60 if want == '1' else 1.20:.3f} V while the model holds {want}" in g
    assert {w for _, _, w in spans} == {"0", "1"}
    monkeypatch.setattr(sim_flops, "ngspice", _meas_stub(volts(False)))
    assert not sim_flops.check_flop(netlist, "dff_1", "tt", tmp_path).glitches


@pytest.mark.parametrize("points", orders(["3.5,4", "1,2", "5,0.5"]))
def test_klayout_marker_box_is_the_points_extent(points):
    """rift.checks.klayout_drc.value_box (where a violation is named): the
    bounding box of (3.5,4), (1,2), (5,0.5) is (1, 0.5, 5, 4)."""
    assert klayout_drc.value_box(f"polygon: ({';'.join(points)})") == (1.0, 0.5, 5.0, 4.0)


@pytest.mark.parametrize("boxes", orders([(0, 0, 170, 400), (0, 500, 500, 840), (200, 0, 300, 100)]))
def test_pin_label_sits_on_the_largest_li1_shape(boxes):
    """rift.layout.geometry._Builder._pin_box (forbidden file, run on a
    stand-in builder): of A's li1 shapes of 68000, 170000 and 10000 nm^2
    the label goes on the 500 x 340 one; another net's larger shape and
    A's larger met1 shape do not count."""
    shapes = [SimpleNamespace(layer="li1", net="A", box=b) for b in boxes]
    shapes += [SimpleNamespace(layer="li1", net="B", box=(0, 0, 2000, 2000)),
               SimpleNamespace(layer="met1", net="A", box=(0, 0, 3000, 3000))]
    builder = SimpleNamespace(geo=SimpleNamespace(shapes=shapes), fail=pytest.fail)
    assert geometry._Builder._pin_box(builder, "A") == (0, 500, 500, 840)



@pytest.mark.parametrize("a, b", [((0, 0, 100, 100), (250, 400, 300, 500)), ((250, 400, 300, 500), (0, 0, 100, 100))])
def test_box_distance_is_the_gap_on_the_far_side(a, b):
    """rift.layout.geometry.box_distance (the builder refuses a poly contact
    or column nearer a strip than its rule): 150 nm apart in x and 300 in y
    is 335 nm, in either order; overlapping in x, the y gap alone."""
    assert geometry.box_distance(a, b) == 335
    assert geometry.box_distance((0, 0, 100, 100), (50, 300, 400, 350)) == 200
    assert geometry.box_distance((50, 300, 400, 350), (0, 0, 100, 100)) == 200


@pytest.mark.parametrize("licon14, licon9, nsd5a, want", [(190, 110, 125, 235), (250, 110, 125, 250)])
def test_poly_contact_clearance_is_the_larger_rule(monkeypatch, licon14, licon9, nsd5a, want):
    """rift.rules.table.poly_contact_clearance (docs/template.md: "max(licon.14,
    licon.9 + nsd.5a)"): p+ keeps the larger of licon.14 and licon.9 +
    nsd.5a, 235 nm of 190 and 110 + 125, 250 of 250 and 235; n+ licon.14."""
    from rift.rules import table
    for rule, value in (("licon.14", licon14), ("licon.9", licon9), ("nsd.5a", nsd5a)):
        monkeypatch.setitem(table.TECH, rule, value)
    assert table.poly_contact_clearance("p") == want and table.poly_contact_clearance("n") == licon14


@pytest.mark.parametrize("well, n_far, p_far", [(2000, 1660, 2405), (2300, 1810, 2480)])
def test_tier_limits_keep_the_tighter_rule(monkeypatch, well, n_far, p_far):
    """rift.rules.table.tier_limits (docs/template.md, the widest device of
    each inner tier): the inner nfet tier grows to the nearer of the well
    edge less difftap.9 (340) and the middle band less half a licon (85)
    and licon.14 (190): with the band at 2085 that is 1810, so a well edge
    at 2000 binds (1660) and one at 2300 does not; the inner pfet tier to
    the farther of the well edge plus difftap.8 (180) and the band plus 85
    and 235 (2405): 2405 over 2180 (well at 2000), 2480 over 2405 (2300)."""
    from rift.rules import table
    budget = {("n", 2): (1000, 1420), ("p", 2): (2700, 3120), "band_mid": 2085}
    monkeypatch.setattr(table, "tier_budget", lambda: budget)
    monkeypatch.setattr(table, "poly_contact_clearance", lambda kind: 190 if kind == "n" else 235)
    for rule, value in (("licon.1", 170), ("difftap.9", 340), ("difftap.8", 180)):
        monkeypatch.setitem(table.TECH, rule, value)
    monkeypatch.setitem(table.TEMPLATE, "well_edge", well)
    assert table.tier_limits("n", 2) == (1000, n_far)
    assert table.tier_limits("p", 2) == (3120, p_far)


# ================================================================ (a) the independent simulation (liberty_sim)
# rift/checks/liberty_sim.py is hashed into the record's code digest: it is
# not edited. Its decks are replaced by StubDeck, whose measures take the
# values a test hands it, and its own picks run on them.

COND = LS.Conditions(corner="tt_025C_1v80", process="tt", vdd=1.8, temp=25.0,
                     in_th={True: 0.5, False: 0.5}, out_th={True: 0.5, False: 0.5},
                     slew_lo={True: 0.2, False: 0.2}, slew_hi={True: 0.8, False: 0.8}, pushout=0.1,
                     time_ns=1.0, cap_pf=1.0, leak_nw=1.0, energy_pj=1.0)


def ls_subject(tmp_path, bits=1, reset=None, enable=None, edges=("rise",)):
    """A flop Subject without a netlist: pins, conditions, a settle."""
    pairs = [(f"D{i}", f"Q{i}") for i in range(bits)] if bits > 1 else [("D", "Q")]
    flop = LS.Flop("CLK", edges, pairs, reset, enable)
    inputs = ["CLK"] + [d for d, _ in pairs] + [p for p in (reset, enable) if p]
    return SimpleNamespace(cell=SimpleNamespace(full_name="rift12t__stub"), cond=COND, flop=flop,
                           inputs=inputs, outputs=[q for _, q in pairs], functions={}, settle=1.0,
                           workdir=tmp_path, _lock=threading.Lock(), _refs={})


class StubDeck:
    """liberty_sim.Deck's measures, answered by `answer(call)`; every call
    is (what, pin or source, *arguments) in the order the code made it."""
    answer = None
    made = []

    def __init__(self, s, tag, max_step=0.0, gear=False):
        self.s, self.tag, self.calls = s, tag, []
        StubDeck.made.append(self)

    def _m(self, *call):
        self.calls.append(call)
        return f"m{len(self.calls) - 1}"

    def copy(self, waves, load, nodeset=None):
        return 0

    def source(self, pin, k):
        return f"vi{pin.lower()}_{k}"

    def cross(self, pin, k, frac, rising, after):
        return self._m("cross", pin, frac, rising, after)

    def extreme(self, pin, k, kind, start, stop):
        return self._m("extreme", pin, kind, start, stop)

    def at(self, pin, k, t):
        return self._m("at", pin, t)

    def charge(self, source, start, stop):
        return self._m("charge", source, start, stop)

    def supply_charge(self, k, start, stop):
        return (self.charge(f"vp_{k}", start, stop),)

    def transient(self, stop):
        return {f"m{n}": type(self).answer(self, n, call) for n, call in enumerate(self.calls)}


@pytest.fixture
def stub_deck(monkeypatch):
    monkeypatch.setattr(LS, "Deck", StubDeck)
    StubDeck.made = []
    return StubDeck


def test_ls_span_orders_its_ends():
    """liberty_sim.Span: (least, greatest) whichever end comes first."""
    assert LS.Span(0.42, 0.37) == (0.37, 0.42) and LS.Span(0.37, 0.42) == (0.37, 0.42)


@pytest.mark.parametrize("span", [LS.Span(0.30, 0.40), LS.Span(0.40, 0.30)])
def test_ls_nearest_is_the_nearer_end(span):
    """liberty_sim.nearest: a committed 0.25 is held to 0.30, 0.45 to 0.40,
    0.33 (inside) to itself, none to the middle 0.35; a plain value to itself."""
    assert (LS.nearest(0.25, span), LS.nearest(0.45, span), LS.nearest(0.33, span)) == (0.30, 0.40, 0.33)
    assert LS.nearest(None, span) == pytest.approx(0.35) and LS.nearest(0.25, 0.31) == 0.31


@pytest.mark.parametrize("rise, fall", [(LS.Span(0.0021, 0.0024), 0.0019), (0.0019, LS.Span(0.0024, 0.0021)),
                                        (0.0024, LS.Span(0.0019, 0.0021))])
def test_ls_plain_capacitance_spans_rise_and_fall(rise, fall):
    """liberty_sim.with_plain_capacitance: `capacitance` is the span of every
    end of the rise and fall ones: 0.0019 .. 0.0024 pF."""
    e = LS.Entry("A", "", "capacitance", "rise_capacitance", (), "capacitance")
    out = LS.with_plain_capacitance({e: rise, LS.replace(e, table="fall_capacitance"): fall})
    assert out[LS.replace(e, table="capacitance")] == (0.0019, 0.0024)


@pytest.mark.parametrize("firsts", orders([0.06, 0.01, 0.03]))
def test_ls_fast_slew_is_the_least_first_index(monkeypatch, firsts):
    """liberty_sim.fast_slew (the slew the flop decks initialize with and
    measure pin capacitance at): the least first index of the tables, 0.01;
    a table without index is skipped."""
    tables = [SimpleNamespace(indices=[[f, 1.0], [0.001]]) for f in firsts] + [SimpleNamespace(indices=[])]
    monkeypatch.setattr(LS, "timing_tables", lambda lib, group: (("Q", None, "cell_rise", t) for t in tables))
    assert LS.fast_slew(None, None, None) == 0.01


@pytest.mark.parametrize("margins", [{1: 0.2, 0: -0.1}, {1: -0.1, 0: 0.2}])
@pytest.mark.parametrize("kind", ["mpw_reset", "enable_setup", "enable_hold", "recovery", "removal"])
def test_ls_trial_keeps_the_worse_variant(tmp_path, monkeypatch, kind, margins):
    """liberty_sim.trial: a probe whose state the library leaves open is
    tried in each (variant 1 and 0) and the worse margin, -0.1 V, kept."""
    real = LS.trial

    def trial(s, p, x, load, fast):
        return margins[p.variant] if p.variant is not None else real(s, p, x, load, fast)
    monkeypatch.setattr(LS, "trial", trial)
    s = ls_subject(tmp_path, reset="RESET_B", enable="DE")
    assert LS.trial(s, LS.Probe(kind, "rise", 1, 0.1, 0.1), 0.0, 0.01, 0.02) == -0.1


REF_DELAYS = {"slow Q0": {"Q0": 0.30, "Q1": 0.10}, "slow Q1": {"Q0": 0.10, "Q1": 0.30},
              "both slow": {"Q0": 0.30, "Q1": 0.30}, "both fast": {"Q0": 0.10, "Q1": 0.10}}
PROBES = {"setup": LS.Probe("setup", "rise", 1, 0.1, 0.1),
          "hold": LS.Probe("hold", "rise", 0, 0.1, 0.1),
          "enable_setup": LS.Probe("enable_setup", "rise", 1, 0.1, 0.1, variant=0),
          "recovery": LS.Probe("recovery", "rise", 1, 0.1, 0.1, variant=0),
          "mpw_high": LS.Probe("mpw_high", "rise", 1, 0.1, 0.1),
          "mpw_reset": LS.Probe("mpw_reset", "-", 0, 0.1, 0.1, variant=1)}


def trial_windows(tmp_path, monkeypatch, probe, delays, waves):
    """(margin, [(Q pin, MIN or MAX, window start)]) of one trial of a
    two-bit flop with reset and enable, each bit's settled delay `delays`
    and its waveform's (lowest, highest) level `waves` over the window."""
    s = ls_subject(tmp_path, bits=2, reset="RESET_B", enable="DE")
    refs = {}
    for q, d in delays.items():
        for edge in ("rise", "fall", "clear@0", "clear@1"):
            refs.update({(edge, True, q): d, (edge, False, q): d})
    monkeypatch.setattr(LS, "references", lambda *a: refs)
    StubDeck.answer = lambda deck, n, call: waves[call[1]][call[2] == "max"]
    margin = LS.trial(s, probe, 0.05, 0.01, 0.02)
    return margin, [(c[1], c[2], c[3]) for c in StubDeck.made[-1].calls]


@pytest.mark.parametrize("kind", PROBES)
def test_ls_trial_window_opens_after_the_slowest_bit(tmp_path, monkeypatch, stub_deck, kind):
    """liberty_sim.trial: the push-out window opens (1 + 0.1) times the
    slowest bit's settled delay after the edge: the same with either bit
    slow as with both, and 1.1 * (0.30 - 0.10) = 0.22 ns later than with
    both fast."""
    waves = {"Q0": (0.0, 1.8), "Q1": (0.0, 1.8)}
    begins = {}
    for name, delays in REF_DELAYS.items():
        _, windows = trial_windows(tmp_path, monkeypatch, PROBES[kind], delays, waves)
        assert {w[0] for w in windows} == {"Q0", "Q1"} and len({w[2] for w in windows}) == 1
        begins[name] = windows[0][2]
    assert begins["slow Q0"] == begins["slow Q1"] == begins["both slow"]
    assert begins["both slow"] - begins["both fast"] == pytest.approx(1.1 * 0.20)


@pytest.mark.parametrize("kind, target", [("setup", 1), ("hold", 1), ("enable_setup", 1), ("recovery", 1),
                                          ("mpw_high", 1), ("mpw_reset", 0)])
@pytest.mark.parametrize("bit_order", [("Q0", "Q1"), ("Q1", "Q0")])
def test_ls_trial_margin_is_the_worst_bits(tmp_path, monkeypatch, stub_deck, kind, target, bit_order):
    """liberty_sim.trial: where Q should end at 1 the window's MIN is read
    (the lowest level: 1.5 V and 1.2 V give margins 0.6 and 0.3 V over the
    0.9 V threshold), where it should end at 0 its MAX (0.3 V and 0.6 V
    under it); the trial's margin is the worse bit's, 0.3 V."""
    good, bad = bit_order
    waves = {good: (1.5, 1.8), bad: (1.2, 1.8)} if target else {good: (0.0, 0.3), bad: (0.0, 0.6)}
    margin, windows = trial_windows(tmp_path, monkeypatch, PROBES[kind], REF_DELAYS["both fast"], waves)
    assert {w[1] for w in windows} == {"min" if target else "max"}
    assert margin == pytest.approx(0.3)


@pytest.mark.parametrize("delays", orders([0.30, 0.55, 0.20]))
def test_ls_settle_follows_the_slowest_delay(tmp_path, monkeypatch, delays):
    """liberty_sim.settled: 4 times the slowest clock-to-Q of the first deck
    (0.55 ns: 2.2 ns), never under 1 ns (the fastest would give 0.8)."""
    s = ls_subject(tmp_path)
    got = {("rise", r, f"Q{i}"): (d, 0.05) for i, (r, d) in enumerate(zip((True, False, True), delays))}
    monkeypatch.setattr(LS, "flop_delays", lambda *a, **k: got)
    assert LS.settled(s, [0.01, 0.5], [0.001, 0.01, 0.05], 0.01) == pytest.approx(2.2)


@pytest.mark.parametrize("clock_high, clock_low", [((0.30, 0.05), (0.25, 0.08)), ((0.25, 0.08), (0.30, 0.05))])
def test_ls_clear_keeps_the_worse_clock_level(tmp_path, stub_deck, clock_high, clock_low):
    """liberty_sim.flop_delays: the clear arc is measured with CLK high and
    low and each of its delay and transition is the worse (larger) of the
    two: 0.30 ns and 0.08 ns, whichever level gave which."""
    s = ls_subject(tmp_path, reset="RESET_B")
    # events in order: Q rising and falling at CLK's rising edge, then the
    # clear with CLK high and with CLK low; four measures each
    per_event = [(0.20, 0.04), (0.21, 0.04), clock_high, clock_low]
    slew = 0.06               # a 0.1 ns ramp: every input edge crosses 0.051 ns after its window opens

    def answer(deck, n, call):
        delay, tr = per_event[n // 4]
        what, pin, *rest = call
        if what == "at":
            return COND.vdd * deck.calls[n - 1][3]          # Q's level after the edge: as the cross before it
        frac, rising, after = rest
        return after + {0.5: 0.051 + delay, 0.2: 1.0, 0.8: 1.0 + tr}[frac]
    StubDeck.answer = answer
    out = LS.flop_delays(s, slew, 0.01, 0.02)
    assert len(StubDeck.made[-1].calls) == 16
    assert out[("clear@1", False, "Q")] == pytest.approx(clock_high)
    assert out[("clear", False, "Q")] == pytest.approx((0.30, 0.08))


@pytest.mark.parametrize("rise_edge, fall_edge", [(0.0042, 0.0037), (0.0037, 0.0042)])
def test_ls_dual_edge_arc_energy_keeps_the_larger_edge(tmp_path, monkeypatch, rise_edge, fall_edge):
    """liberty_sim.flop_jobs (dedff_1, whose Q arc's internal power has no
    edge): the entry is the larger of the rising and falling clock edge's
    energy, 0.0042 pJ, for Q rising; 0.0011 of 0.0011 and 0.0009 falling."""
    lib = Library(ROOT / "lib" / "rift12t__tt_025C_1v80.lib")
    group = lib.cell("rift12t__dedff_1")
    s = ls_subject(tmp_path, edges=("rise", "fall"))
    monkeypatch.setattr(LS, "settled", lambda *a: 1.0)
    got = {(e, r, "Q"): (0.3, 0.05) for e in ("rise", "fall") for r in (True, False)}
    got.update({("arc", "rise", True): rise_edge, ("arc", "fall", True): fall_edge,
                ("arc", "rise", False): 0.0009, ("arc", "fall", False): 0.0011,
                ("pin", "rise"): 0.001, ("pin", "fall"): 0.001})
    monkeypatch.setattr(LS, "flop_delays", lambda *a, **k: got)
    jobs = [j for j in LS.flop_jobs(s, lib, group) if j.label.startswith("delays")]
    out = {}
    for job in jobs:
        out.update(job.run())
    power = {e.table: v for e, v in out.items() if e.group == "internal_power" and e.pin == "Q"}
    assert power == {"rise_power": 0.0042, "fall_power": 0.0011}


@pytest.mark.parametrize("held_0, held_1", [(-2e-15, -3e-15), (-3e-15, -2e-15)])
def test_ls_flop_caps_span_both_held_states(tmp_path, monkeypatch, stub_deck, held_0, held_1):
    """liberty_sim.flop_caps: each edge is measured holding 0 and holding 1
    and an entry is the Span of the two: a charge of 2 fC and 3 fC into D
    on its rising edge at 1 V gives 0.002 .. 0.003 pF in either order."""
    s = ls_subject(tmp_path)
    s.cond = LS.replace(COND, vdd=1.0)
    monkeypatch.setattr(LS, "LEVEL_BAND", 10.0)       # the stub's Q levels are not what is tested here

    def answer(deck, n, call):
        if call[0] != "charge":
            return 0.0
        same = [i for i, c in enumerate(deck.calls) if c[:2] == call[:2]]
        return held_0 if same.index(n) < len(same) // 2 else held_1   # the held-0 edges come first
    StubDeck.answer = answer
    out = LS.flop_caps(s, 0.01, 0.001)
    d_rise = out[LS.Entry("D", "", "capacitance", "rise_capacitance", (), "capacitance")]
    assert isinstance(d_rise, LS.Span) and d_rise == pytest.approx((0.002, 0.003))


@pytest.mark.parametrize("rest, toggled", [((0.2754, 0.1303), (0.2620, 0.1406)),
                                           ((0.2620, 0.1406), (0.2754, 0.1303))])
def test_ls_logic_arc_is_the_worst_history(tmp_path, monkeypatch, rest, toggled):
    """liberty_sim.logic_jobs: nand3_1's A rising (Y falling) from rest and
    after a toggle (docs: 0.2754 and 0.2620 ns, transitions 0.1303 and
    0.1406): the entry's cell_fall is 0.2754, its fall_transition 0.1406,
    in either order; Y rising keeps 0.3 and 0.11 of (0.3, 0.1), (0.25, 0.11)."""
    lib = Library(ROOT / "lib" / "rift12t__tt_025C_1v80.lib")
    group = lib.cell("rift12t__nand3_1")
    s = SimpleNamespace(cond=COND, inputs=["A", "B", "C"], outputs=["Y"], settle=1.0, flop=None)
    side = {"B": 1, "C": 1}
    rows = [(side, {True: ({"Y": (*rest, False)}, None), False: ({"Y": (0.3, 0.1, True)}, None)}, True),
            (side, {True: ({"Y": (*toggled, False)}, None), False: ({"Y": (0.25, 0.11, True)}, None)}, False)]
    monkeypatch.setattr(LS, "logic_edges", lambda *a, **k: rows)
    job = next(j for j in LS.logic_jobs(s, lib, group) if j.label == "A arcs [0,0]")
    out = {e.table: v for e, v in job.run().items()}
    assert out == {"cell_fall": 0.2754, "fall_transition": 0.1406, "cell_rise": 0.3, "rise_transition": 0.11}


# ================================================================ (a) the characterizer (rift.char)
# rift/char/*.py is hashed into the Liberty's input digests: it is not
# edited. Its Bench is replaced by StubBench, whose measures take the
# values a test hands it, and its own picks run on them.

class StubBench:
    """rift.char.bench.Bench's measures by name; transient() answers each
    with answer(name, call)."""

    def __init__(self, answer):
        self.answer, self.calls, self.copies = answer, {}, 0

    def copy(self, waves, loads):
        self.copies += 1
        return self.copies - 1

    def _m(self, name, *call):
        self.calls[name] = call
        return name

    def cross(self, name, n, frac, rising, after, minus):
        return self._m(name, "cross", n, frac, rising)

    def crossing(self, name, n, frac, rising, after):
        return self._m(name, "crossing", n, frac, rising)

    def let(self, name, expr):
        return self._m(name, "let", expr)

    def energy(self, name, k, start, stop):
        return self._m(name, "energy", k)

    def charge(self, name, source, start, stop):
        return self._m(name, "charge", source)

    def value_at(self, name, n, t):
        return self._m(name, "at", n, t)

    def extreme(self, name, n, kind, start, stop):
        return self._m(name, "extreme", n, kind)

    def transient(self, stop, workdir, name, **options):
        return {n: self.answer(n, call) for n, call in self.calls.items()}


def char_context(short, tmp_path, answer):
    cell = describe(short)
    bench = StubBench(answer)
    ctx = SimpleNamespace(cell=cell, kind=classify(cell), slews=list(SETTINGS["slews"]),
                          loads=[0.001, 0.01, 0.05], settle=2.0, fast=SETTINGS["slews"][0], vdd=1.8,
                          workdir=tmp_path, bench=lambda title: bench)
    return ctx, bench


@pytest.mark.parametrize("side_a1", [{0: (2.0e-10, 5.0e-11), 1: (3.0e-10, 4.0e-11)},
                                     {0: (3.0e-10, 4.0e-11), 1: (2.0e-10, 5.0e-11)}])
def test_char_logic_arc_is_the_worst_side_vector(tmp_path, side_a1):
    """rift.char.measure.combinational: mux2_1's A0 to X (positive unate)
    is sensitized by S = 0 under A1 = 0 and A1 = 1; with delays 0.2 and
    0.3 ns and transitions 0.05 and 0.04 ns there, every cell_rise and
    cell_fall entry is 0.3 and every transition 0.05, whichever side gave
    which."""
    steps = []

    def answer(name, call):
        m = re.fullmatch(r"c(\d+)_(\d+)_x_(d|tr|end)", name)
        if not m:
            return 1e-15                                  # energies and charges
        step = steps[int(m[2])]
        if m[3] == "end":
            return 1.8 * step.after["X"]
        delay, tr = side_a1[step.side["A1"]] if step.pin == "A0" else (1e-10, 1e-11)
        return delay if m[3] == "d" else tr
    ctx, bench = char_context("mux2_1", tmp_path, answer)
    steps += measure.comb_steps(ctx, ["A0", "A1", "S"], ["X"])[1]
    assert {step.side["A1"] for step in steps if step.pin == "A0" and step.toggled and step.side["S"] == 0} == {0, 1}
    data = CellData(ctx.cell, ctx.kind, "rc", 1.0)
    measure.combinational(ctx, data)
    arc = next(a for a in data.arcs if a.related_pin == "A0")
    assert arc.timing_sense == "positive_unate" and len([a for a in data.arcs if a.related_pin == "A0"]) == 1
    for table, want in (("cell_rise", 0.3), ("cell_fall", 0.3), ("rise_transition", 0.05),
                        ("fall_transition", 0.05)):
        assert {round(v, 9) for row in arc.tables[table].values for v in row} == {want}, table


@pytest.mark.parametrize("on_rise, on_fall", [(0.0042, 0.0037), (0.0037, 0.0042)])
def test_char_dual_edge_power_keeps_the_larger(on_rise, on_fall):
    """rift.char.measure._merge_powers: a dual-edge flop's Q arc energy is
    the larger of its two clock edges' at each point: [[0.0042, 0.0051]]
    of [[0.0042, 0.0050]] and [[0.0037, 0.0051]] in either order."""
    data = CellData(None, None, "rc", 1.0)
    rise = Power("Q", "CLK", {"rise_power": Table([0.1], [[on_rise, 0.0050]], [0.01, 0.02])})
    fall = Power("Q", "CLK", {"rise_power": Table([0.1], [[on_fall, 0.0051]], [0.01, 0.02])})
    other = Power("CLK", None, {"rise_power": Table([0.1], [0.0009])})
    data.powers = [rise, other, fall]
    measure._merge_powers(data, "CLK")
    merged = [p for p in data.powers if p.related_pin == "CLK"]
    assert len(merged) == 1 and merged[0].tables["rise_power"].values == [[0.0042, 0.0051]]
    assert other in data.powers


@pytest.mark.parametrize("low, high, moved", [(0.0, 1.2, True), (0.6, 1.8, True), (0.0, 0.05, False),
                                              (1.75, 1.8, False)])
def test_char_flop_steps_that_move_q_are_refused(tmp_path, low, high, moved):
    """rift.char.measure.flop_tables: a step that should leave Q alone is
    refused when Q's MAX less its MIN over it exceeds half of VDD (0.9 V):
    a rise to 1.2 V from 0, a dip to 0.6 V from 1.8; 0.05 V is not."""
    def answer(name, call):
        if call[0] == "extreme":
            return high if call[2] == "max" else low
        return 1e-10
    ctx, bench = char_context("dff_1", tmp_path, answer)
    data = CellData(ctx.cell, ctx.kind, "rc", 1.0)
    if moved:
        with pytest.raises(CheckError, match=rf"Q moved \({low:.3f}\.\.{high:.3f} V\) at step"):
            measure.flop_tables(ctx, data)
    else:
        measure.flop_tables(ctx, data)
        assert data.arcs


def search_of(short, tmp_path, answer):
    ctx, bench = char_context(short, tmp_path, answer)
    kind = ctx.kind
    load = SETTINGS["constraint_load_index"]
    clk_q = {(e, r, i, j, q): 0.2 for e in kind.edges for r in (True, False) for i in range(3) for j in range(3)
             for _, q in kind.bits}
    clear = {(i, j, q): 0.2 for i in range(3) for j in range(3) for _, q in kind.bits} if kind.reset else None
    assert load == 1
    return search.Search(ctx, clk_q, clear)


@pytest.mark.parametrize("target", [1, 0])
@pytest.mark.parametrize("bit_order", [("Q0", "Q1"), ("Q1", "Q0")])
def test_char_search_margin_is_the_worst_bits(tmp_path, monkeypatch, target, bit_order):
    """rift.char.search.Search.run_share: where Q should end at 1 the
    window's MIN is read (1.5 V and 1.2 V: margins 0.6 and 0.3 V over the
    0.9 V threshold), where at 0 its MAX (0.3 and 0.6 V: 0.6 and 0.3 under
    it); a trial's margin is the worse bit's, 0.3 V, on dff2_1."""
    good, bad = bit_order
    waves = {good: (1.5, 1.8), bad: (1.2, 1.8)} if target else {good: (0.0, 0.3), bad: (0.0, 0.6)}
    monkeypatch.setitem(SETTINGS, "level_band", 10.0)     # the stub's initial levels are not tested here

    def answer(name, call):
        if call[0] != "extreme":
            return 0.0
        q = next(q for q in waves if call[1].startswith(q.lower() + "_"))
        return waves[q][call[2] == "max"]
    s = search_of("dff2_1", tmp_path, answer)
    probe = next(p for p in s.probes() if p.kind == "setup" and p.level == target)
    assert s.run_share([(probe, 0.1)], "t") == [pytest.approx(0.3)]


@pytest.mark.parametrize("roots", [{0: 0.10, 1: 0.15}, {0: 0.15, 1: 0.10}])
def test_char_search_de_constraint_keeps_the_larger_root(tmp_path, roots):
    """rift.char.search.Search.tables: an enable flop's DE setup and hold
    are searched from Q = 0 and Q = 1 and the larger root is written: 0.15
    ns of 0.10 and 0.15, in either order; D's own are unchanged (0.07)."""
    s = search_of("edff_1", tmp_path, lambda name, call: 0.0)
    probes = s.probes()
    for p in probes:
        root = roots[p.q0] if p.pin == "DE" else 0.07
        p.state = {"a": root - 0.01, "ga": -1.0, "b": root + 0.01, "gb": 1.0}
    checks = s.tables(probes)
    de = [c for c in checks if c.pin == "DE"]
    d = [c for c in checks if c.pin == "D" and c.timing_type.startswith(("setup", "hold"))]
    assert len(de) == 2 and len(d) == 2
    for c in de:
        assert {round(v, 9) for t in c.tables.values() for row in t.values for v in row} == {0.15}, c.timing_type
    for c in d:
        assert {round(v, 9) for t in c.tables.values() for row in t.values for v in row} == {0.07}


# ================================================================ (a) the tests' own helpers that judge

@pytest.mark.parametrize("delays", [{0: 0.21, 1: 0.26}, {0: 0.26, 1: 0.21}])
def test_liberty_spot_check_keeps_the_worst_side(tmp_path, monkeypatch, delays):
    """tests/test_liberty.py spot_check: mux2_1's spot arc A0 to X is
    simulated under A1 = 0 and A1 = 1 (S = 0) and the worse, 0.26 ns, is
    what the table's entry is held to."""
    import test_liberty
    monkeypatch.setattr(test_liberty, "arc", lambda *a: (0.1, 0.01, 0.25))
    monkeypatch.setattr(test_liberty, "simulate", lambda netlist, short, corner, slew, load, workdir, ramp,
                        cell, side: delays[side["A1"]])
    text = "slew_lower_threshold_pct_rise : 20.0; slew_upper_threshold_pct_rise : 80.0;"
    assert test_liberty.spot_check(text, "mux2_1", "tt", lambda short: None, tmp_path) == (0.25, 0.26)


@pytest.mark.parametrize("rows", orders([(0.50, 0.49), (1.00, 0.90), (2.00, 1.96)]))
def test_liberty_types_summary_names_the_largest_relative_difference(rows):
    """tests/test_liberty_types.py summary (printed per entry type): of
    differences 2 %, 11.1 % and 2 %, the worst is 11.1 % (0.1 ns)."""
    import test_liberty_types
    got = [(LS.Entry("Q", "CLK", "rising_edge", "cell_rise", (i, 0), "delay"), v, s, 0.01)
           for i, (v, s) in enumerate(rows)]
    lines = test_liberty_types.summary(got)
    assert len(lines) == 1 and "3 entries, worst 11.1 % (0.1) at " in lines[0]


@pytest.mark.parametrize("covers", orders([(0, 1000), (100, 500), (900, 1800)]))
def test_orfs_lanes_reach_sweep_keeps_the_farthest_end(covers):
    """tests/test_orfs_lanes.py covered_to (every diffusion within a tap's
    reach in the routed lanes): from 200, reaches (0, 1000), (100, 500) and
    (900, 1800) cover without a gap to 1800; from 1900, nothing."""
    from test_orfs_lanes import covered_to
    assert covered_to(200, list(covers)) == 1800
    assert covered_to(1900, list(covers)) == 1900
    assert covered_to(200, [c for c in covers if c != (900, 1800)]) == 1000


# ================================================================ (b) the scan

SCANNED = ("rift", "tests")
TCL = "block"
CALLS = {"min", "max", "sorted"}
METHODS = {"sort", "nlargest", "nsmallest", "heappush", "heappop", "heapify", "heappushpop", "heapreplace",
           "argmin", "argmax", "amin", "amax", "nanmin", "nanmax", "idxmin", "idxmax", "min", "max"}
ORDERING = (ast.Lt, ast.Gt, ast.LtE, ast.GtE)
NGSPICE_PICK = re.compile(r"\b(MIN|MAX)\b")
TCL_PICK = re.compile(r"\blsort\b|\b(?:mathfunc::)?(?:max|min)\s*\(")


def _base(target) -> str | None:
    """The variable an assignment target stores into (best of best[m], self.x of ...)."""
    while isinstance(target, (ast.Subscript, ast.Attribute, ast.Starred)):
        target = target.value
    return target.id if isinstance(target, ast.Name) else None


def _is_docstring(node, parent) -> bool:
    return isinstance(parent, ast.Expr) and isinstance(node, ast.Constant)


class _Picks(ast.NodeVisitor):
    """Every place a module picks an extreme: (line, function, text)."""

    def __init__(self, skip_tests: bool):
        self.skip_tests, self.names, self.found, self.parents = skip_tests, [], [], []

    def generic_visit(self, node):
        self.parents.append(node)
        super().generic_visit(node)
        self.parents.pop()

    def _scope(self, node):
        if self.skip_tests and not self.names and node.name.startswith("test_"):
            return            # a test's own body is the check; its helpers are scanned
        self.names.append(node.name)
        self.generic_visit(node)
        self.names.pop()

    visit_FunctionDef = visit_AsyncFunctionDef = _scope

    def visit_ClassDef(self, node):
        self.names.append(node.name)
        self.generic_visit(node)
        self.names.pop()

    def _add(self, node, text):
        self.found.append((node.lineno, ".".join(self.names) or "<module>", text))

    def _context(self):
        """The nearest call around the node, else its statement's first line."""
        for p in reversed(self.parents):
            if isinstance(p, ast.Call):
                return ast.unparse(p)
            if isinstance(p, ast.stmt):
                return ast.unparse(p).splitlines()[0]
        return "?"

    def visit_Call(self, node):
        f = node.func
        if (isinstance(f, ast.Name) and f.id in CALLS) or (isinstance(f, ast.Attribute) and f.attr in METHODS):
            self._add(node, ast.unparse(node))
        self.generic_visit(node)

    def visit_Name(self, node):
        # min or max handed on as a function (key=max, map(min, ...))
        parent = self.parents[-1] if self.parents else None
        if node.id in CALLS and not (isinstance(parent, ast.Call) and parent.func is node):
            self._add(node, f"{node.id} (as a function) in {self._context()}")

    def visit_Constant(self, node):
        parent = self.parents[-1] if self.parents else None
        if isinstance(node.value, str) and not _is_docstring(node, parent) and \
                (node.value.strip().lower() in ("min", "max") or NGSPICE_PICK.search(node.value)):
            self._add(node, f"{node.value!r} in {self._context()}")

    def visit_IfExp(self, node):
        # a if a > b else b: a min or max written out
        t = node.test
        if isinstance(t, ast.Compare) and len(t.ops) == 1 and isinstance(t.ops[0], ORDERING):
            sides = {ast.unparse(t.left), ast.unparse(t.comparators[0])}
            if {ast.unparse(node.body), ast.unparse(node.orelse)} == sides:
                self._add(node, ast.unparse(node))
        self.generic_visit(node)

    def visit_If(self, node):
        # if x > worst: worst = x (or best[m] = x) -- the worse of two kept by hand
        t = node.test
        if isinstance(t, ast.Compare) and len(t.ops) == 1 and isinstance(t.ops[0], ORDERING):
            compared = {n.id for n in ast.walk(t) if isinstance(n, ast.Name)}
            for st in node.body:
                targets = st.targets if isinstance(st, ast.Assign) else [st.target] \
                    if isinstance(st, (ast.AugAssign, ast.AnnAssign)) else []
                if any(_base(x) in compared for x in targets):
                    self._add(node, f"if {ast.unparse(t)}: {ast.unparse(st)}")
                    break
        self.generic_visit(node)


def picks_in(path: Path, root: Path = ROOT) -> list:
    """[(file:line, file, function, text)] of every pick in one Python or Tcl file."""
    rel = path.relative_to(root).as_posix()
    if path.suffix == ".tcl":
        return [(f"{rel}:{n}", rel, "<tcl>", line.strip()) for n, line in enumerate(path.read_text().splitlines(), 1)
                if TCL_PICK.search(line.split("#")[0])]
    v = _Picks(skip_tests=rel.startswith("tests/"))
    v.visit(ast.parse(path.read_text(), rel))
    return [(f"{rel}:{line}", rel, func, text) for line, func, text in v.found]


def project_picks(root: Path = ROOT) -> list:
    files = [p for d in SCANNED for p in sorted((root / d).rglob("*.py"))]
    files += sorted((root / TCL).rglob("*.tcl"))
    return [pick for p in files for pick in picks_in(p, root)]

# Why a pick's result is not reported, judged or written (PICKS' values).
ORDER = ("puts a listing (files, pins, names, rows, messages) in a fixed order; no extreme value is "
         "picked from it")
CANON = ("a canonical form (a digest's input order, a netlist's node and device order, the name a union of "
         "shorted nets keeps); either choice names the same thing")
SCHEDULE = ("schedules work (heaviest first, CI's slots, the least loaded slot); what is measured and "
            "judged does not depend on the order")
BOUND = "a count or index bound (workers at least 1, decks at most the trials, the shorter length)"
LAYOUT = ("a coordinate, extent or clearance of the drawn layout; the cells are judged by DRC (Magic and "
          "KLayout), LVS and the committed views, not by this number")
ROUTER = "the cell router's search (its costs, windows, heuristic and queue); DRC and LVS judge the wires it draws"
TIME = ("a time of a simulation deck (a settle, a wait, the end of a run or a window); each deck checks the "
        "levels it reaches, and a measure outside the run fails")
DAMAGE = "places a test's damage or builds a test's input; the test asserts the named check's verdict on it"
BRACKET = ("a bracket (or its clamp) of a root search; a bracket that holds no root is widened, so the root "
           "found does not depend on it")
MEAS_NAME = ("names each ngspice MIN and MAX measure after the kind it measures (one variable gives both); "
             "the check's reading of them is what its glitch test holds")
SPAN_ARGS = "hands two ends to Span, which orders them itself (test_ls_span_orders_its_ends)"
PART = "names a job's part by its index corner (0 or 1) for CI's rotation; no measured value"
MODEL_WORD = "the index of a device line's model name (its last word without '='): a parse position"
MEAN = "orders the held levels before their mean; the mean does not depend on the order"
STIMULUS = ("the slew of the fast edges that put a flop in each leakage state; the leakage is averaged tens "
            "of microseconds after them")
INCLUDE_ORDER = "puts all.spice first among the model includes (it sets parameters the others read)"
HEADER_END = "where the Liberty header ends: the offset of the first cell group in the text"
INTERPOLATION = ("clamps an interpolation's index and weight into the table, and scales the rounding "
                 "allowance at its ends; no extreme of the entries")
FIRST_NAME = "the spot arc's output: the kit cell's first output by name, not an extreme of a value"

# Every pick of the project: {file: {function: {call as ast.unparse writes
# it: the both-orders test that holds it ("test_x" in this file or
# "tests/file.py::test_x"), or why its result is not reported, judged or
# written}}}; a call found n times in one function takes a tuple of n.
PICKS = {
    'rift/block/clusters.py': {
        'elapsed_seconds': {
            "sorted(logs.glob('*.log'))": ORDER,
        },
        'clock_problems': {
            'sorted(set(applied) - set(claimed))': ORDER,
        },
        'measure': {
            'sorted({m for m, _ in final if m not in area_of})': ORDER,
            'sorted(banks.items(), key=lambda kv: int(kv[0]))': ORDER,
        },
        'bank_rows': {
            "sorted({w for fig in runs.values() for w in fig['banks']}, key=int)": ORDER,
        },
        'render': {
            "sorted(datas, key=lambda d: d['design'])": ORDER,
        },
        'load_data': {
            "sorted(data_dir.glob('*.json'))": ORDER,
        },
        'main': {
            'sorted(DESIGNS)': (ORDER, ORDER),
        },
    },
    'rift/block/flow.py': {
        'read_applied_sdc': {
            "sorted((f for f in ('-rise', '-fall', '-min', '-max', '-clock_fall') if f' {f} ' in line))": ORDER,
        },
        'read_sta': {
            "sorted(set(re.findall('clock network delay \\\\((ideal|propagated)\\\\)', text)))": ORDER,
        },
        'read_spec': {
            'sorted(set(spec) - set(SPEC_KEYS))': ORDER,
        },
        'spec_problems': {
            'sorted(set(promised) - set(sta_results))': ORDER,
            'sorted(set(sta_results) - set(promised))': ORDER,
            "sorted(set(spec.get('setup_and_hold_met_at', [])) - set(sta_results))": ORDER,
            'sorted(clocks)': ORDER,
            "sorted(set(a['propagated']) - set(clocks))": ORDER,
        },
        'worst_ratios': {
            "max((v / lim for _, lim, v in sta_result['checks'][title] if lim > 0), default=None)":
                'test_block_worst_ratios_is_the_largest_over_limit',
        },
        'tie_through_ignored.flush': {
            'sorted((find(words[1 + a]), find(words[1 + b])), key=rank)': CANON,
        },
        'block_lvs': {
            "sorted(SCHEMATICS.glob('*.spice'))": ORDER,
        },
        'unstrap': {
            "sorted({int(y) for y in re.findall('SHAPE FOLLOWPIN \\\\( -?\\\\d+ (-?\\\\d+) \\\\)', chunk)})": DAMAGE,
        },
        'render_report': {
            'sorted(json.loads(key).items())': ORDER,
        },
        'main': {
            "sorted(s['unannotated'].items())": ORDER,
        },
    },
    'rift/block/annotation.py': {
        'record_problems': {
            'sorted(unannotated.items())': ORDER,
        },
        'read_report': {
            'sorted({d for d in named[section] if named[section].count(d) > 1})': ORDER,
        },
    },
    'rift/block/gcd.py': {
        'main': {
            'sorted(PLATFORMS)': (ORDER, ORDER),
        },
    },
    'rift/block/railfold.py': {
        'prove.walk': {
            'sorted(cell.nodes)': ORDER,
        },
    },
    'rift/block/taps.py': {
        '_subtract': {
            'min(b, c)': 'test_tap_subtract_keeps_what_no_cover_reaches',
            'max(a, d)': 'test_tap_subtract_keeps_what_no_cover_reaches',
        },
        'cell_reach': {
            "sorted({(s.box[0] + s.box[2]) // 2 for s in geometry.on('tap')})": ORDER,
        },
        'plan_row': {
            'sorted(open_needs, key=lambda s: s[0])': 'test_tap_planner_puts_each_tap_as_far_right_as_it_reaches',
            'max(fits, key=lambda i: centre[i])': 'test_tap_planner_puts_each_tap_as_far_right_as_it_reaches',
            'sorted(chosen)': 'test_tap_planner_puts_each_tap_as_far_right_as_it_reaches',
        },
    },
    'rift/cells/arith.py': {
        'mux2': {
            "min(at['c3'] - strap_to_pad(), at['c3'] - 2 * landing - TECH['m1.2'])": LAYOUT,
            "max(x_a0, x_s + 2 * (TECH['licon.1'] // 2 + TECH['licon.8']) + TECH['poly.2'])": LAYOUT,
            "max(at['c3'] + strap_to_pad(), at['c3'] + 2 * landing + TECH['m1.2'])": LAYOUT,
        },
        'full_adder': {
            "max(TECH['m1.2'] ** 2 - dy ** 2, 0)": LAYOUT,
            'max(strap_to_pad(), grid(2 * half_w + dx, down=False))': LAYOUT,
        },
    },
    'rift/cells/columns.py': {
        'pad_to_edge': {
            "max(HALF + TECH['licon.15'] + edge_clearance('npc'), HALF + TECH['licon.8'] + edge_clearance('poly'), HALF + edge_clearance('li1'))":
                LAYOUT,
        },
    },
    'rift/cells/drives.py': {
        'inverter': {
            'sorted(at)': LAYOUT,
        },
        'buffer.layout': {
            "max(0, first_out - rows.at['r_in'] - 2 * (rows.at['a1'] - rows.at['n1']))": LAYOUT,
        },
        'buffer': {
            'sorted(at)': LAYOUT,
            "min(at['r0'], width - pad_to_edge())": LAYOUT,
        },
    },
    'rift/cells/flops.py': {
        'assemble': {
            'if end - last_tap > SELF_TAP_REACH: last_tap = tap_x': LAYOUT,
        },
        '<module>': {
            "min(max_wn(), max_w_below_pad('n', NET_LOW))": LAYOUT,
        },
        '_route_extent': {
            'min(xs + [p * first])': LAYOUT,
            'max(xs + [p * last])': LAYOUT,
        },
        '_gap_after': {
            'max(contacts, wires)': LAYOUT,
        },
        '_tap_gap': {
            'max(last + TAP_BREAK // 2, x_left + _route_extent(left)[1] + li_reach)': LAYOUT,
            'max(tap_x + TAP_BREAK // 2 - p * tiered.extent(right)[0], tap_x + li_reach - _route_extent(right)[0])':
                LAYOUT,
        },
        '_join_clear': {
            "sorted((n for n, plist in paths.items() if n != net and any((node[0] == 'm1' and node[2] == lev for path in plist for node in path))))":
                LAYOUT,
        },
        '_wire_edge': {
            'max(landing, line)': LAYOUT,
        },
        'tiered_bank': {
            'max(left - lo0, first_contact - tiered.pitch() * tiered.extent(slices[0][0])[0])': LAYOUT,
            "max(xs[-1] + _route_extent(slices[-1][0])[1] + _wire_edge(), xs[-1] + p * tiered.extent(slices[-1][0])[1] + TECH['licon.1'] // 2 + TECH['licon.5c'] + edge_clearance('diff'))":
                LAYOUT,
        },
    },
    'rift/cells/gates.py': {
        'Gate.met1_row': {
            'min(xs)': LAYOUT,
            'max(xs)': LAYOUT,
        },
        'Gate.cell': {
            'max((t[1] for s in self.strips for t in s.terminals()))': LAYOUT,
        },
    },
    'rift/cells/tiered.py': {
        'place': {
            'sorted(toks)': LAYOUT,
        },
        'extent': {
            'min(cols)': LAYOUT,
            'max(cols)': LAYOUT,
        },
    },
    'rift/char/bench.py': {
        'Bench.copy': {
            'sorted((p for p in conn if p not in POWER | GROUND | self.outputs and p not in extra))': ORDER,
            'sorted((p for p in extra if p not in conn))': ORDER,
        },
    },
    'rift/char/crosscheck.py': {
        'run': {
            'sorted(cells, key=lambda c: c.full_name)': ORDER,
        },
    },
    'rift/char/inputs.py': {
        'code_files': {
            'sorted(_imports(name, path))': CANON,
            'sorted(seen.values())': CANON,
        },
        'settings_values': {
            'sorted(vars(settings).items())': CANON,
        },
    },
    'rift/char/kinds.py': {
        'classify': {
            'sorted(functions)': (ORDER, ORDER),
            'sorted(outputs)': (ORDER, ORDER),
        },
        '_flop': {
            "sorted((p for p in inputs if re.match('^D\\\\d*$', p)))": ORDER,
            "sorted((p for p in outputs if re.match('^Q\\\\d*$', p)))": ORDER,
            'sorted(set(inputs) - set(data) - {CLOCK, RESET, ENABLE})': ORDER,
        },
    },
    'rift/char/kit.py': {
        'KitCell.pin_order': {
            'sorted([p for p, _ in self.pins] + list(self.power))': ORDER,
        },
        'skipped': {
            'sorted({m for m in models if not DEVICE.match(m)})': ORDER,
        },
        '_kind': {
            "sorted((p for p, d in pins.items() if d == 'input'))": ORDER,
        },
        'describe_kit': {
            'sorted(signal)': ORDER,
            'sorted(pins)': (ORDER, ORDER),
            'sorted(pins.items())': ORDER,
        },
        'run': {
            'sorted(cells, key=lambda c: c.full_name)': ORDER,
        },
    },
    'rift/char/liberty.py': {
        'library_text': {
            'sorted(PG_PINS)': ORDER,
        },
        'bank_bundles': {
            "sorted(kind.bits, key=lambda pair: int(pair[0].lstrip('D')))": ORDER,
        },
    },
    'rift/char/measure.py': {
        'when': {
            'sorted(levels.items())': CANON,
        },
        'combinational': {
            'sorted(ctx.kind.functions)': ORDER,
        },
        '_worst_tables': {
            'max((got[names[n, j, out][key]] for n in group if steps[n].i == i and steps[n].toggled[out] == rising))':
                'test_char_logic_arc_is_the_worst_side_vector',
        },
        'flop_tables': {
            "'max' in bench.extreme(f's{i}_{len(sanity)}_max', node(q, k), 'max', start, stop)":
                'test_char_flop_steps_that_move_q_are_refused',
            "'min' in bench.extreme(f's{i}_{len(sanity)}_min', node(q, k), 'min', start, stop)":
                'test_char_flop_steps_that_move_q_are_refused',
        },
        '_merge_powers': {
            'max(a, b)': 'test_char_dual_edge_power_keeps_the_larger',
        },
        'output_capacitance': {
            'sorted(by_level.items())': MEAN,
        },
    },
    'rift/char/netlist.py': {
        '_merged': {
            'sorted((find(words[1]), find(words[2])))': CANON,
            "max((i for i, w in enumerate(words) if '=' not in w))": MODEL_WORD,
        },
        '_relabel': {
            'sorted({n for _, ns, _ in elements for n in ns})': CANON,
            'sorted(around[n])': CANON,
            'sorted(internal, key=lambda n: colour[n])': CANON,
        },
        '_renamed': {
            "max((i for i, w in enumerate(words) if '=' not in w))": MODEL_WORD,
            'sorted(ns)': CANON,
            'keyed.sort()': CANON,
        },
    },
    'rift/char/run.py': {
        'stale': {
            'sorted(set(current) - set(groups))': ORDER,
            'sorted(set(groups) - set(current))': ORDER,
            'sorted(current)': ORDER,
            'sorted(set(current) & set(groups))': ORDER,
        },
        'run': {
            'sorted(cells, key=lambda c: c.full_name)': ORDER,
        },
        'characterize_all': {
            'sorted(cells, key=lambda c: -_cost(c, kind_of(c)))': SCHEDULE,
        },
        'main': {
            'sorted(set(names))': ORDER,
            'sorted(names)': ORDER,
        },
    },
    'rift/char/search.py': {
        'Search.__init__': {
            'max(fast)': TIME,
        },
        'Search.span': {
            'max((self.dclear(probe.related, q) for q in self.bits))': BRACKET,
            'max((self.dnom(e, r, probe.related, q) for e in self.kind.edges for r in (True, False) for q in self.bits))':
                BRACKET,
        },
        'Search.cycle': {
            'max(p.hi, -p.lo)': BRACKET,
        },
        'Search.run_round': {
            "min(SETTINGS['search_decks'], len(trials))": BOUND,
        },
        'Search.run_share': {
            "'min' in bench.extreme(f't{n}_{m}_x', node(q, k), 'min' if target else 'max', begin, stop)":
                'test_char_search_margin_is_the_worst_bits',
            "'max' in bench.extreme(f't{n}_{m}_x', node(q, k), 'min' if target else 'max', begin, stop)":
                'test_char_search_margin_is_the_worst_bits',
            'min(margins.values())': 'test_char_search_margin_is_the_worst_bits',
        },
        'Search.solve': {
            'max(p.lo, 0.0)': BRACKET,
        },
        'Search.tables': {
            'max((by[ck, edge, r, c, level, kind.enable, q0] for q0 in (0, 1)))':
                'test_char_search_de_constraint_keeps_the_larger_root',
        },
    },
    'rift/checks/kit_xor.py': {
        '_cells': {
            'sorted((c for c in pool if fnmatch.fnmatchcase(c.name, pattern)), key=lambda c: c.name)': ORDER,
        },
    },
    'rift/checks/klayout_drc.py': {
        'value_box': {
            'min(xs)': 'test_klayout_marker_box_is_the_points_extent',
            'min(ys)': 'test_klayout_marker_box_is_the_points_extent',
            'max(xs)': 'test_klayout_marker_box_is_the_points_extent',
            'max(ys)': 'test_klayout_marker_box_is_the_points_extent',
        },
        'deck_reach': {
            'max(found)': 'tests/test_signoff_split.py::test_deck_reach_is_the_farthest_distance_in_either_order',
        },
    },
    'rift/checks/lef_layout.py': {
        'check': {
            'sorted(pins)': ORDER,
        },
    },
    'rift/checks/liberty_record.py': {
        'code_digest': {
            'sorted(parts)': CANON,
        },
        'conditions_digest': {
            'sorted(dataclasses.asdict(cond).items())': CANON,
        },
        'Inputs.now': {
            'sorted(set(processes))': CANON,
        },
        'write_record': {
            'sorted(units, key=lambda u: (u.short, u.corner))': ORDER,
            'sorted(u.digests.items())': ORDER,
            'sorted(u.jobs.items())': ORDER,
            'sorted(u.errors.items())': ORDER,
            'sorted(u.entries.items(), key=lambda kv: kv[0].label())': ORDER,
        },
        'liberty_files': {
            "sorted(Path(lib_dir).glob('*__*.lib'))": ORDER,
        },
        'judge_unit': {
            'sorted(unit.entries.items(), key=lambda kv: kv[0].label())': ORDER,
        },
        'inputs_of': {
            'sorted({LS.short_name(name) for lib, _, _ in files for name in lib.cells()})': ORDER,
        },
        'check_files': {
            'sorted(unit.errors.items())': ORDER,
        },
        'run': {
            'sorted({s for s, _ in chosen})': (ORDER, ORDER),
            'work.sort(key=lambda w: (-unit_weight[w[0]], w[0], -w[1].weight))': SCHEDULE,
            'max(1, jobs)': BOUND,
        },
        'worst_row': {
            'max(rows, key=off_ratio, default=None)': 'test_liberty_summary_worst_row',
        },
        'summary': {
            'sorted(units_of(files))': ORDER,
            'sorted(units, key=lambda u: (u.short, u.corner))': ORDER,
            'sorted(u.errors.items())': ORDER,
            'sorted(off_rows)': ORDER,
        },
    },
    'rift/checks/liberty_sim.py': {
        'library_file': {
            "sorted(LIB_DIR.glob(f'*__{corner}.lib'))": ORDER,
        },
        'flop_of': {
            "sorted({'rise' if e == 'posedge' else 'fall' for e, p in clocks if p == clock}, reverse=True)": ORDER,
            "sorted((p for p, d in pins.items() if d == 'input' and re.fullmatch('D\\\\d*', p)), key=lambda p: int(p[1:] or 0))":
                ORDER,
            "sorted((p for p, d in pins.items() if d == 'output'), key=lambda p: int(p[1:] or 0))": ORDER,
        },
        'FlopSeq.set': {
            'max(self.pending, full + 0.001)': TIME,
        },
        'fast_slew': {
            'min((t.indices[0][0] for *_, t in timing_tables(lib, lib_cell) if t.indices))':
                'test_ls_fast_slew_is_the_least_first_index',
        },
        'flop_delays': {
            'max(worse[0], d / c.time_ns)': 'test_ls_clear_keeps_the_worse_clock_level',
            'max(worse[1], tr / c.time_ns)': 'test_ls_clear_keeps_the_worse_clock_level',
            "sorted(((out['clear energy', f'clear@{clk}'] - out['reset pin', f'clear@{clk}']) / bits for clk in (1, 0)))":
                SPAN_ARGS,
        },
        'trial': {
            'min((trial(s, replace(p, variant=v), x, load, fast) for v in (1, 0)))':
                'test_ls_trial_keeps_the_worse_variant',
            'max((refs[p.edge, target == 1, q] for q in qs))':
                ('test_ls_trial_window_opens_after_the_slowest_bit', 'test_ls_trial_window_opens_after_the_slowest_bit'),
            'max((refs[p.edge, True, q] for q in qs))': 'test_ls_trial_window_opens_after_the_slowest_bit',
            'max((refs[edge, True, q] for q in qs))': 'test_ls_trial_window_opens_after_the_slowest_bit',
            "max((refs[f'clear@{p.variant}', False, q] for q in qs))":
                'test_ls_trial_window_opens_after_the_slowest_bit',
            'max(begin, te + abs(x))': TIME,
            "'min' in deck.extreme(q, k, 'min' if target else 'max', begin, end)":
                'test_ls_trial_margin_is_the_worst_bits',
            "'max' in deck.extreme(q, k, 'min' if target else 'max', begin, end)":
                'test_ls_trial_margin_is_the_worst_bits',
            "min((need(got, n, deck, 'Q') - th if target else th - need(got, n, deck, 'Q') for n in names))":
                'test_ls_trial_margin_is_the_worst_bits',
        },
        'search': {
            'max(references(s, p.rel, load, fast).values())': BRACKET,
            'max(0.0, lo - (hi - lo))': BRACKET,
        },
        'settled': {
            'max(SETTLE_MIN_NS, SETTLE_DELAYS * max((v[0] for v in got.values())) * s.cond.time_ns)':
                'test_ls_settle_follows_the_slowest_delay',
            'max((v[0] for v in got.values()))': 'test_ls_settle_follows_the_slowest_delay',
        },
        'flop_jobs.delays.run': {
            "max((got['arc', e, rising] for e in f.edges))": 'test_ls_dual_edge_arc_energy_keeps_the_larger_edge',
        },
        'flop_jobs': {
            'min(i, 1)': (PART, PART, PART, PART, PART, PART),
        },
        'flop_caps': {
            'min(v)': 'test_ls_flop_caps_span_both_held_states',
            'max(v)': 'test_ls_flop_caps_span_both_held_states',
        },
        'with_plain_capacitance': {
            'min(ends)': 'test_ls_plain_capacitance_spans_rise_and_fall',
            'max(ends)': 'test_ls_plain_capacitance_spans_rise_and_fall',
        },
        'leakage': {
            'min(0.02, s.settle)': STIMULUS,
        },
        'logic_edges': {
            'max(stop, end2)': TIME,
        },
        'logic_jobs': {
            'max(SETTLE_MIN_NS, 2 * c.ramp(slews[-1], True))': TIME,
        },
        'logic_jobs.arcs.run': {
            'max((v[0] for v in cand))': 'test_ls_logic_arc_is_the_worst_history',
            'max((v[1] for v in cand))': 'test_ls_logic_arc_is_the_worst_history',
        },
        'logic_caps': {
            'max(t_end, stop)': TIME,
        },
        'Span.__new__': {
            'min(a, b)': 'test_ls_span_orders_its_ends',
            'max(a, b)': 'test_ls_span_orders_its_ends',
        },
        'nearest': {
            'min(max(value, simulated[0]), simulated[1])': 'test_ls_nearest_is_the_nearer_end',
            'max(value, simulated[0])': 'test_ls_nearest_is_the_nearer_end',
        },
        'compare': {
            'sorted(measured.items(), key=lambda kv: kv[0].label())': ORDER,
        },
        'run_jobs': {
            'sorted(jobs, key=lambda j: -j.weight)': SCHEDULE,
            'max(1, workers)': BOUND,
        },
    },
    'rift/checks/lvs.py': {
        '_fold_scope': {
            'max(a, b)': CANON,
            'min(a, b)': CANON,
            "max((i for i, w in enumerate(words) if '=' not in w))": MODEL_WORD,
        },
    },
    'rift/checks/magic_drc.py': {
        'merged_boxes': {
            'sorted(((b.left, b.bottom, b.right, b.top) for b in found))': ORDER,
        },
    },
    'rift/checks/models.py': {
        '_standard_subset': {
            "kept.sort(key=lambda p: p.name != 'all.spice')": INCLUDE_ORDER,
        },
    },
    'rift/checks/pex.py': {
        'collapsed_devices': {
            "max((i for i, w in enumerate(words) if '=' not in w))": MODEL_WORD,
            'sorted((w for w in words[model + 1:]))': CANON,
            'sorted((b for b, roots in pieces.items() if len(roots) > 1))': CANON,
            'sorted(bases)': CANON,
        },
        'parasitic_script': {
            'sorted(POWER_SUPPLY)': CANON,
        },
    },
    'rift/checks/ports.py': {
        'mag_ports': {
            'sorted(by_index)': ORDER,
        },
    },
    'rift/checks/sim_comb.py': {
        'run_model': {
            'sorted(got)': ORDER,
        },
        'spice_deck': {
            "'min' in for kind in ('min', 'max'):": MEAS_NAME,
            "'max' in for kind in ('min', 'max'):": MEAS_NAME,
        },
        'check_comb': {
            'sorted(ports)': (ORDER, ORDER),
            'sorted(kind.functions)': ORDER,
            "'min' in low, high = (volts.get(f'h{k}_{pin.lower()}_{m}') for m in ('min', 'max'))":
                'test_logic_glitch_check_judges_the_far_extreme',
            "'max' in low, high = (volts.get(f'h{k}_{pin.lower()}_{m}') for m in ('min', 'max'))":
                'test_logic_glitch_check_judges_the_far_extreme',
        },
        'main': {
            'sorted(CORNERS)': ORDER,
            'sorted(MODEL_SETS)': ORDER,
        },
    },
    'rift/checks/sim_flops.py': {
        'Stimulus.all_events': {
            'sorted(self.clock_events() + self.events)': ORDER,
        },
        'Stimulus.where': {
            'min(edges, key=lambda e: abs(e[0] - t))': 'test_stimulus_where_names_the_nearest_edge',
        },
        'load_stimulus': {
            'sorted(data)': ORDER,
            'sorted(keys)': ORDER,
            'sorted((p for p in inputs if p != CLOCK))': ORDER,
            'sorted(initial)': (ORDER, ORDER),
            'min((abs(t - c) for c in clocks))': 'test_stimulus_margin_is_the_nearest_clock_edge',
            'stim.events.sort()': ORDER,
            'stim.samples.sort()': ORDER,
        },
        'run_model': {
            'sorted(got)': ORDER,
        },
        'spice_deck': {
            "'min' in for kind in ('min', 'max'):": MEAS_NAME,
            "'max' in for kind in ('min', 'max'):": MEAS_NAME,
        },
        'check_flop': {
            'sorted((p for p in ports if p not in POWER_SUPPLY and p not in outputs))': ORDER,
            'sorted(ports)': ORDER,
            "'min' in low, high = (volts.get(f'h{i}_{pin.lower()}_{k}') for k in ('min', 'max'))":
                'test_flop_glitch_check_judges_the_far_extreme',
            "'max' in low, high = (volts.get(f'h{i}_{pin.lower()}_{k}') for k in ('min', 'max'))":
                'test_flop_glitch_check_judges_the_far_extreme',
        },
        'main': {
            'sorted(CORNERS)': ORDER,
            'sorted(MODEL_SETS)': ORDER,
        },
    },
    'rift/checks/sim_support.py': {
        'instance': {
            'sorted(ports)': ORDER,
            'sorted(conn)': (ORDER, ORDER),
        },
        'main': {
            'sorted(MODEL_SETS)': ORDER,
        },
    },
    'rift/checks/xor.py': {
        'xor_cells': {
            'sorted(texts_ref ^ texts_mag)': ORDER,
        },
    },
    'rift/layout/describe.py': {
        'Cell.pin_order': {
            'sorted(names)': ORDER,
        },
    },
    'rift/layout/gds.py': {
        'add_cell': {
            'sorted(by_layer.items())': ORDER,
            'sorted(geo.labels, key=lambda l: l.index)': ORDER,
        },
    },
    'rift/layout/geometry.py': {
        'tap_enclosure': {
            "max(TECH['licon.7'], -(-need // 2))": LAYOUT,
        },
        'box_distance': {
            'max(a[0] - b[2], b[0] - a[2], 0)': 'test_box_distance_is_the_gap_on_the_far_side',
            'max(a[1] - b[3], b[1] - a[3], 0)': 'test_box_distance_is_the_gap_on_the_far_side',
        },
        '_Builder.draw_strip': {
            "min(span[0], y0 - TECH['poly.8'])": LAYOUT,
            "max(span[1], y1 + TECH['poly.8'])": LAYOUT,
        },
        '_Builder.draw_gate_contact': {
            'min(span[0], pad[1])': LAYOUT,
            'max(span[1], pad[3])': LAYOUT,
            'min(gx - hl, pad[0])': LAYOUT,
            'max(gx + hl, pad[2])': LAYOUT,
        },
        '_Builder.draw_wire': {
            'min(xa, xb)': LAYOUT,
            'min(ya, yb)': LAYOUT,
            'max(xa, xb)': LAYOUT,
            'max(ya, yb)': LAYOUT,
        },
        '_Builder.fill_notches': {
            'sorted({s.net for s in self.geo.shapes if s.layer == layer and s.net})': LAYOUT,
        },
        '_Builder._pin_box': {
            'max(shapes, key=lambda s: (s.box[2] - s.box[0]) * (s.box[3] - s.box[1]))':
                'test_pin_label_sits_on_the_largest_li1_shape',
        },
    },
    'rift/layout/route.py': {
        'geometry': {
            'max(pitch, 230)': ROUTER,
        },
        '_Problem.hard_ok': {
            "max(self.win['li_wide'], self.win['m1_via'])": ROUTER,
            'max(self.window(node), self.window(other, via=True))': ROUTER,
        },
        'terminals': {
            'sorted(pb.contacts.items())': ROUTER,
            'sorted(pb.pads.items())': ROUTER,
            'sorted(sl.pins.items())': ROUTER,
        },
        'route': {
            'sorted(nets, key=lambda n: (-len(nets[n]), n))': ROUTER,
            'min(pres * 1.25, 10000.0)': ROUTER,
            'sorted(bad)': ROUTER,
        },
        '_conflicts': {
            "max(pb.win['li_wide'], pb.win['m1_via'])": ROUTER,
            'max(w_self, pb.window(other, other in vias))': ROUTER,
        },
        '_route_net': {
            "max(pb.win['li_wide'], pb.win['m1_via'])": ROUTER,
            'sorted(tree)': ROUTER,
            'heapq.heapify(pq)': ROUTER,
            'heapq.heappop(pq)': ROUTER,
            'heapq.heappush(pq, (g2 + h(m), g2, m))': ROUTER,
            "if g2 < best.get(m, float('inf')): best[m] = g2": ROUTER,
        },
        '_route_net.cost': {
            'max(pb.window(node), pb.window(other, other in vias))': ROUTER,
        },
        '_route_net.h': {
            'min((abs(node[1] - t[1]) * 0.5 + abs(node[2] - t[2]) for t in targets))': ROUTER,
        },
        'emit': {
            'sorted(paths)': ROUTER,
        },
    },
    'rift/report/compare.py': {
        'worst': {
            'max(values)': 'test_compare_worst_is_the_largest',
        },
        'row_quantities': {
            'max(f.caps.values(), default=None)': 'test_compare_row_quantities_largest_cap_and_energy',
            "max((p['rise'] + p['fall'] for p in groups if None not in (p['rise'], p['fall'])), default=None)":
                'test_compare_row_quantities_largest_cap_and_energy',
        },
        'device_models': {
            "sorted({next((w for w in reversed(ln.split()) if '=' not in w)) for ln in lines if ln.split()[0][0].upper() == 'X'}, key=lambda m: ('pfet' not in m, m))":
                ORDER,
        },
        'intro': {
            'sorted({corners()[c].name for c in names})': ORDER,
        },
        'd_energy_range': {
            'min(ratios)': 'test_compare_ranges_least_to_greatest',
            'max(ratios)': 'test_compare_ranges_least_to_greatest',
        },
        'spread': {
            'min(values)': 'test_compare_ranges_least_to_greatest',
            'max(values)': 'test_compare_ranges_least_to_greatest',
        },
        'leakage_section': {
            'sorted(o)': ORDER,
        },
    },
    'rift/report/datasheet.py': {
        'device_lines': {
            'sorted(counts.items())': ORDER,
        },
        'truth_table': {
            'sorted(kind.functions)': ORDER,
        },
        'pin_table': {
            'sorted(((p, v[1]) for p, v in outputs[c].items()))': ORDER,
        },
        'datasheet_text': {
            'sorted(figs[c].pg)': ORDER,
            "sorted((p.name for p in lib.cell(full).all('pin')))": ORDER,
            'sorted(pins)': (ORDER, ORDER),
            'sorted(cell.pin_order())': ORDER,
        },
        'pin_texts': {
            'sorted(set(out))': ORDER,
        },
        'main': {
            'sorted(Path(args.out).glob(f"{cells[0].full_name.split(\'__\')[0]}__*.md"))': ORDER,
        },
    },
    'rift/report/extraction.py': {
        'report_text': {
            'sorted({r[0] for r in rows if r[2] != RC})': ORDER,
            'sorted({r[0] for r in rows if r[0] in flops and r[2] != RC})': ORDER,
        },
        'main': {
            'max(1, args.jobs)': BOUND,
        },
    },
    'rift/report/liberty_read.py': {
        'Library.__init__': {
            'min(self.cell_at.values(), default=len(self.text))': HEADER_END,
        },
        'Library.cells': {
            'sorted(self.cell_at)': ORDER,
        },
        'Table._weights': {
            'max(abs(lo), abs(hi), 1e-12)': INTERPOLATION,
            'min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)': INTERPOLATION,
            'max(bisect.bisect_right(index, x) - 1, 0)': INTERPOLATION,
            'min(max(t, 0.0), 1.0)': INTERPOLATION,
            'max(t, 0.0)': INTERPOLATION,
        },
    },
    'rift/checks/sample.py': {
        'liberty_units': {
            'sorted(units | set(LIBERTY_FLOPS))': ORDER,
        },
        'record_units': {
            'sorted(RECORD_UNITS)': ORDER,
        },
    },
    'rift/report/readme.py': {
        'lanes_rows': {
            "sorted(on['banks'].items(), key=lambda kv: int(kv[0]))": ORDER,
        },
    },
    'rift/report/unmet.py': {
        'Reports.value': {
            'sorted(texts)': ORDER,
        },
    },
    'rift/rules/table.py': {
        'poly_contact_clearance': {
            "max(TECH['licon.14'], TECH['licon.9'] + TECH['nsd.5a'])": 'test_poly_contact_clearance_is_the_larger_rule',
        },
        'tier_limits': {
            "min(TEMPLATE['well_edge'] - TECH['difftap.9'], b['band_mid'] - half - cn)":
                'test_tier_limits_keep_the_tighter_rule',
            "max(TEMPLATE['well_edge'] + TECH['difftap.8'], b['band_mid'] + half + cp)":
                'test_tier_limits_keep_the_tighter_rule',
        },
    },
    'rift/views/committed.py': {
        'files_of': {
            'sorted(where.iterdir())': ORDER,
        },
        'first_difference': {
            'min(len(ours), len(theirs))': BOUND,
        },
        'compare': {
            'sorted(set(committed) | set(made))': ORDER,
        },
    },
    'rift/views/files.py': {
        'staged_folder': {
            'sorted(tmp.iterdir())': ORDER,
        },
    },
    'rift/views/lef.py': {
        'rectangles': {
            'sorted(out, key=lambda b: (-b[3], b[0], b[1], b[2]))': ORDER,
        },
    },
    'rift/views/magic.py': {
        'cell_tcl': {
            'sorted(unknown)': ORDER,
            'sorted(geo.labels, key=lambda l: l.index)': ORDER,
        },
    },
    'rift/views/template_doc.py': {
        'rule_comments': {
            'sorted(set(TECH) - set(comments))': ORDER,
        },
        'document': {
            "sorted(((s.box[0] + s.box[2]) // 2 for s in probe.on('mcon') if s.net == net))": ORDER,
        },
    },
    'rift/views/verilog.py': {
        'write_views': {
            'sorted(texts)': ORDER,
        },
    },
    'tests/conftest.py': {
        'pytest_collection_modifyitems': {
            'items.sort(key=_order(patching))': SCHEDULE,
        },
        'pytest_terminal_summary': {
            'sorted(_STAGE_SECONDS.items())': ORDER,
        },
    },
    'tests/drift_edges.py': {
        'moved_exactly': {
            'sorted(old)': ORDER,
        },
    },
    'tests/fault_log.py': {
        'report': {
            'sorted({(p, c, ln) for k, p, c, ln in RECORDS if k == key})': ORDER,
        },
    },
    'tests/test_block.py': {
        'routed_net': {
            'sorted(spef_nets(text))': DAMAGE,
        },
        'expected_answer': {
            'sorted(((text.find(k), k) for k in KINDS if k in text))': ORDER,
        },
    },
    'tests/test_clusters.py': {
        'data_problems': {
            'sorted(runs)': (ORDER, ORDER),
        },
    },
    'tests/test_fault_suite.py': {
        'cut_poly_spacing.gap': {
            'max(abs(p.second.bbox().left - p.first.bbox().left), abs(p.second.bbox().bottom - p.first.bbox().bottom))':
                DAMAGE,
        },
        'cut_poly_spacing.sliver_for': {
            'max(e1.bbox().bottom, e2.bbox().bottom)': DAMAGE,
            'min(e1.bbox().top, e2.bbox().top)': DAMAGE,
            'min(x, x + toward * grow)': DAMAGE,
            'max(x, x + toward * grow)': DAMAGE,
            'max(e1.bbox().left, e2.bbox().left)': DAMAGE,
            'min(e1.bbox().right, e2.bbox().right)': DAMAGE,
            'min(y, y + toward * grow)': DAMAGE,
            'max(y, y + toward * grow)': DAMAGE,
        },
        'cut_poly_spacing': {
            'sorted(region.space_check(2 * rule).each(), key=lambda p: (gap(p), p.first.bbox().left, p.first.bbox().bottom))':
                DAMAGE,
        },
        'magic_erase': {
            'max(y1, wy1)': (DAMAGE, DAMAGE),
            'min(y2, wy2)': (DAMAGE, DAMAGE),
        },
        'inner_cut_place': {
            'max(wires, key=lambda b: b[2] - b[0])': DAMAGE,
        },
    },
    'tests/test_gates.py': {
        '<module>': {
            'sorted(gates.CELLS)': ORDER,
        },
        'mismatches': {
            'sorted(ours)': (ORDER, ORDER),
            'sorted(kit)': (ORDER, ORDER),
        },
    },
    'tests/test_liberty.py': {
        'sample_problems': {
            'sorted({c for _, c in sampled})': ORDER,
            'sorted(sampled.items())': ORDER,
            'min(len(a), len(b))': BOUND,
        },
        'sampled': {
            'sorted(want)': ORDER,
            'sorted(LIB_CORNER.values())': ORDER,
        },
        'spot_check': {
            "max((simulate(parasitics(short), short, corner, slew, load, workdir / f'side{i}', ramp_per_slew(text), cell, side) for i, side in enumerate(sides)))":
                'test_liberty_spot_check_keeps_the_worst_side',
        },
        'outside_the_sample': {
            'sorted(CORNER_FILES)': ORDER,
        },
        'subject_data': {
            'sorted(data, key=lambda d: d.cell.full_name)': ORDER,
        },
        'bank_problems': {
            'sorted(by_name)': ORDER,
        },
        'bank_netlist': {
            'sorted(kinds.items())': ORDER,
        },
    },
    'tests/test_liberty_types.py': {
        'case_files': {
            "sorted(shared_case(CASE).glob('*.lib'))": ORDER,
        },
        'resimulated': {
            'sorted(units[short, corner].jobs)': ORDER,
        },
        'measured': {
            "sorted({f'{short} {corner}' for short, corner, _ in jobs})": ORDER,
            'sorted({(sh, c) for sh, c, _ in jobs})': ORDER,
            'sorted(labels - found)': ORDER,
            'keys.sort(key=lambda k: -plans[k[0]][k[1]].weight)': SCHEDULE,
        },
        'summary': {
            'max(diffs, key=lambda d: d[1])': 'test_liberty_types_summary_names_the_largest_relative_difference',
        },
        'reproduced': {
            'sorted(sim.items(), key=lambda kv: kv[0].label())': ORDER,
        },
    },
    'tests/test_limits.py': {
        'reach_def': {
            'min((a for a, _ in spans))': DAMAGE,
            'max((b for _, b in spans))': DAMAGE,
            "max((x + w for x, w in ((places['tap'], tap_w), (places['inv'], inv_w))))": DAMAGE,
        },
    },
    'tests/test_nokit.py': {
        'assert_refused': {
            "sorted((p.relative_to(tmp).as_posix() for p in tmp.rglob('*')))": ORDER,
        },
    },
    'tests/test_orfs_lanes.py': {
        'covered_to': {
            'sorted(covers)': 'test_orfs_lanes_reach_sweep_keeps_the_farthest_end',
            'max(left, d)': 'test_orfs_lanes_reach_sweep_keeps_the_farthest_end',
        },
        'unreached': {
            'sorted(((t - reach, t + reach) for t in row_taps))': ORDER,
            'sorted(set(needs))': ORDER,
        },
    },
    'tests/test_lvs_damage.py': {
        'setup_tolerances': {
            'sorted(by_circuit.items())': ORDER,
        },
        'fets': {
            'sorted(out)': ORDER,
        },
        '<module>': {
            'max(a, b)': DAMAGE,
            'min(a, b)': DAMAGE,
        },
    },
    'tests/test_samebench.py': {
        'spot': {
            'sorted(kind.functions)': FIRST_NAME,
        },
        'spot_check': {
            "max((simulate(parasitics(name), name, corner, slew, load, workdir / f'side{i}', holds) for i, holds in enumerate(sides)))":
                'tests/test_samebench.py::test_spot_check_keeps_the_worst_side',
        },
    },
    'tests/test_signoff_split.py': {
        'abutments': {
            'sorted(row, key=lambda i: i[1])': ORDER,
            'sorted(rows.get(r + 1, []), key=lambda i: i[1])': ORDER,
        },
    },
    'tests/test_sim_support.py': {
        '<module>': {
            "sorted((ROOT / 'tests' / 'cases' / 'sim').glob('*.spice'))": ORDER,
        },
    },
    'tests/test_unmet.py': {
        'reports_copy': {
            'sorted(names)': ORDER,
        },
    },
    'tests/test_views.py': {
        'apply_damage': {
            'sorted(damage)': ORDER,
        },
    },
}



# Picks written without min, max or a sort, which the scan does not see,
# and the tests that hold them.
UNSCANNED = {"test_held_extreme_is_the_far_side_from_the_model":
             "rift/checks/sim_flops.py held_extreme: `low if model == '1' else high`"}

SELF = Path(__file__).resolve().relative_to(ROOT).as_posix()


def listed(rel, func, text):
    return PICKS.get(rel, {}).get(func, {}).get(text)


def test_every_pick_is_tested_or_says_why():
    """The scan over rift/, the tests' helpers and block/*.tcl: each pick is
    in PICKS, as often as it occurs, and PICKS holds nothing that is gone."""
    found = [p for p in project_picks() if p[1] != SELF]
    seen, problems = {}, []
    for where, rel, func, text in found:
        seen.setdefault((rel, func, text), []).append(where)
    for (rel, func, text), wheres in seen.items():
        value = listed(rel, func, text)
        if value is None:
            problems += [f"{w}: {func}: {text}: a worst, least or greatest pick not in PICKS "
                         f"(tests/test_worst_values.py): name its both-orders test, or say why its result "
                         f"is not reported, judged or written" for w in wheres]
        elif len(value if isinstance(value, tuple) else (value,)) != len(wheres):
            problems.append(f"{wheres[0]}: {func}: {text}: found {len(wheres)} times "
                            f"({', '.join(wheres)}), PICKS lists it {len(value)}")
    for rel, funcs in PICKS.items():
        for func, texts in funcs.items():
            for text in texts:
                if (rel, func, text) not in seen:
                    problems.append(f"{rel}: {func}: {text}: in PICKS but no longer in the source")
    assert not problems, "\n".join(problems)


def _tests_in(rel):
    tree = ast.parse((ROOT / rel).read_text())
    return {n.name for n in tree.body if isinstance(n, ast.FunctionDef) and n.name.startswith("test_")}


def test_every_listed_test_exists_and_every_reason_says_why():
    here, problems, named = _tests_in(SELF), [], set()
    for rel, funcs in PICKS.items():
        for func, texts in funcs.items():
            for text, value in texts.items():
                for v in (value if isinstance(value, tuple) else (value,)):
                    if "::" in v:
                        path, name = v.split("::")
                        if not (ROOT / path).is_file() or name not in _tests_in(path):
                            problems.append(f"{rel}: {func}: {text}: no test {v}")
                        named.add(v)
                    elif v.startswith("test_"):
                        if v not in here:
                            problems.append(f"{rel}: {func}: {text}: no test {v} in {SELF}")
                        named.add(v)
                    elif len(v.split()) < 6:
                        problems.append(f"{rel}: {func}: {text}: {v!r} is not a reason")
    # and each both-orders test of this file holds at least one pick
    unused = {t for t in here if t not in named and t not in UNSCANNED
              and not t.startswith(("test_every_", "test_the_scan_"))}
    assert not problems and not unused, "\n".join(problems + [f"{t}: holds no pick in PICKS" for t in sorted(unused)])


def test_the_scan_finds_each_kind_of_pick(tmp_path):
    """The scan itself on a made-up module and Tcl file: every kind it
    looks for is found, with its file:line, and a test's own body is not."""
    (tmp_path / "rift").mkdir()
    (tmp_path / "tests").mkdir()
    (tmp_path / "block").mkdir()
    (tmp_path / "rift" / "m.py").write_text("\n".join([
        "import heapq",
        "def f(xs, d):",
        "    a = min(xs)",
        "    b = sorted(xs)[-1]",
        "    xs.sort(reverse=True)",
        "    c = heapq.nlargest(2, xs)",
        "    e = max(d, key=d.get)",
        "    g = list(map(max, xs, xs))",
        "    h = xs[0] if xs[0] > xs[1] else xs[1]",
        "    if a > worst:",
        "        worst = a",
        "    if d[1] < best.get(1, 9):",
        "        best[1] = d[1]",
        "    deck = f'.meas tran w MAX v(q) from=0 to=1'",
        "    k = bench.extreme('x', 'q', 'min', 0, 1)",
        "    return a, b, c, e, g, h, worst, deck, k", ""]))
    (tmp_path / "tests" / "test_m.py").write_text("def helper(xs):\n    return max(xs)\n\n\n"
                                                 "def test_it():\n    assert min([1, 2]) == 1\n")
    (tmp_path / "block" / "b.tcl").write_text("# max(1, 2) in a comment\nset w [lsort -real $v]\n"
                                              "set m [expr {max($a, $b)}]\n")
    got = {(where, text) for where, _, _, text in project_picks(tmp_path)}
    want = {("rift/m.py:3", "min(xs)"), ("rift/m.py:4", "sorted(xs)"), ("rift/m.py:5", "xs.sort(reverse=True)"),
            ("rift/m.py:6", "heapq.nlargest(2, xs)"), ("rift/m.py:7", "max(d, key=d.get)"),
            ("rift/m.py:8", "max (as a function) in map(max, xs, xs)"),
            ("rift/m.py:9", "xs[0] if xs[0] > xs[1] else xs[1]"), ("rift/m.py:10", "if a > worst: worst = a"),
            ("rift/m.py:12", "if d[1] < best.get(1, 9): best[1] = d[1]"),
            ("rift/m.py:14", "'.meas tran w MAX v(q) from=0 to=1' in deck = f'.meas tran w MAX v(q) from=0 to=1'"),
            ("rift/m.py:15", "'min' in bench.extreme('x', 'q', 'min', 0, 1)"),
            ("tests/test_m.py:2", "max(xs)"),
            ("block/b.tcl:2", "set w [lsort -real $v]"), ("block/b.tcl:3", "set m [expr {max($a, $b)}]")}
    assert got == want, (sorted(got - want), sorted(want - got))
