"""The checks' limits, each held to known answers just inside and just past
it, on each side it has, through the function the check itself judges with
(issue 22). A limit loosened, tightened or off by one (`<` for `<=`) fails
here, in a second, without a simulation:

(a) the post-extraction simulations' levels (rift.checks.sim_flops.reads_as,
    also rift.checks.sim_comb's): above 90 % of VDD reads 1, below 10 % reads
    0, the band between fails, at every corner's VDD, for a sample and for the
    extreme of a stretch the model holds (a glitch); the filed cases
    (c-gates [levels]) and the limits themselves (tests/cases/limits);
(b) the support cells' pass figures (rift.checks.sim_support);
(c) rift.report.drift: equal to the bound inside, one part in 10^6 past out;
(d) the tap reach (rift.block.taps.reaches, the planner, and the routed
    block's check in tests/test_orfs_lanes.py): a diffusion exactly the reach
    from a tap needs no other, one nanometre farther does, on either side.

The spot arc's limit is in tests/test_liberty.py (it needs its simulation),
the unmet list's in tests/test_unmet.py, the gates' area limit in
tests/test_gates.py, the poly spacing one grid step past poly.2 in
tests/test_fault_suite.py.
"""
import tomllib
from pathlib import Path

import pytest

from conftest import shared_case
from rift.block import taps
from rift.cells import describe
from rift.checks import sim_comb, sim_flops, sim_support
from rift.report.drift import drift
from rift.rules.table import TEMPLATE

ROOT = Path(__file__).resolve().parents[1]
CASES_PATH = ROOT / "tests" / "cases" / "limits" / "cases.toml"
CASES = tomllib.loads(CASES_PATH.read_text())


def expected(case, where):
    assert case.get("expect") in ("pass", "fail"), f"{where}: case {case} has no expect of pass or fail"
    return case["expect"] == "pass"


# ---------------------------------------------------------------- (a) levels

def level_cases():
    filed = shared_case("c-gates") / "cases.toml"
    out = [(f"{filed}: [levels]", c) for c in tomllib.loads(filed.read_text())["levels"]["cases"]]
    return out + [(f"{CASES_PATH}: [levels_at_limit]", c) for c in CASES["levels_at_limit"]["cases"]]


@pytest.mark.parametrize("corner", sorted(sim_flops.CORNERS))
def test_levels_at_their_limits(corner):
    """A sample at each filed fraction of VDD against the model's value, as
    check_flop and check_comb judge it; and the same voltage as the far
    extreme of a stretch where the model holds the value (the other extreme
    at the rail), as their glitch check judges it."""
    vdd = sim_flops.CORNERS[corner].vdd
    wrong = []
    for where, case in level_cases():
        volts, model, want = case["volts_over_vdd"] * vdd, str(case["model"]), expected(case, where)
        low, high = (volts, vdd) if model == "1" else (0.0, volts)
        for what, got in (("sample", sim_flops.reads_as(volts, vdd, model)),
                          ("held stretch", sim_flops.reads_as(sim_flops.held_extreme(low, high, model), vdd, model))):
            if got != want:
                wrong.append(f"{where}: {case['volts_over_vdd']} x VDD ({volts:.4f} V) as a {what} against "
                             f"model {model}: {'passes' if got else 'fails'}, expected {case['expect']}")
    assert not wrong, "\n".join(wrong)


def test_logic_check_judges_levels_as_the_flop_check():
    # one judgment for both checks: a copy in sim_comb would escape (a)
    assert (sim_comb.reads_as, sim_comb.held_extreme) == (sim_flops.reads_as, sim_flops.held_extreme)


# ---------------------------------------------------------------- (b) support cells

SUPPORT_JUDGES = ["tie_holds", "tap_shorts", "fill_leak_ok", "decap_enough", "decap_leak_ok",
                  "diode_blocks", "diode_conducts"]


@pytest.mark.parametrize("judge", SUPPORT_JUDGES)
def test_support_cell_limits(judge):
    section = CASES.get(judge)
    assert section and section["cases"], f"{CASES_PATH}: no [{judge}] cases"
    function = getattr(sim_support, judge)
    verdicts = {expected(c, CASES_PATH) for c in section["cases"]}
    assert verdicts == {True, False}, f"{CASES_PATH}: [{judge}] needs a passing and a failing case"
    wrong = [f"{judge}({', '.join(f'{k}={v!r}' for k, v in c.items() if k != 'expect')}) "
             f"{'passes' if not expected(c, CASES_PATH) else 'fails'}, expected {c['expect']}"
             for c in section["cases"]
             if function(**{k: v for k, v in c.items() if k != "expect"}) != expected(c, CASES_PATH)]
    assert not wrong, f"{CASES_PATH}:\n" + "\n".join(wrong)


# ---------------------------------------------------------------- (c) drift

def test_drift_at_its_bound():
    wrong = []
    for case in CASES["drift"]["cases"]:
        tolerance = {"x": (case["kind"], case.get("bound"))}
        problems = drift({"x": case["measured"]}, {"x": case["stored"]}, tolerance, "stored")
        if (problems == []) != expected(case, CASES_PATH):
            wrong.append(f"{case}: {problems or 'passes'}")
    assert not wrong, f"{CASES_PATH}: [drift]\n" + "\n".join(wrong)


# ---------------------------------------------------------------- (d) tap reach

def test_tap_reach_is_inclusive():
    a, b = 1000, 2000
    assert taps.reaches(b - taps.REACH, (a, b)) and taps.reaches(a + taps.REACH, (a, b))
    assert not taps.reaches(b - taps.REACH - 1, (a, b)) and not taps.reaches(a + taps.REACH + 1, (a, b))


def reach_def(path: Path, side: str, beyond: int) -> Path:
    """A one-row DEF (1000 units per um) of a tap cell and an inverter whose
    far diffusion edge lies `beyond` nm past the tap's reach, the inverter
    right of the tap (side 'right') or left of it, the row ending at the pair."""
    tap_w, (tap_x,), _ = taps.cell_reach(taps.TAP_CELL)
    inv = describe("inv_1").full_name
    inv_w, _, spans = taps.cell_reach(inv)
    lo, hi = min(a for a, _ in spans), max(b for _, b in spans)
    if side == "right":
        places = {"tap": 0, "inv": tap_x + taps.REACH + beyond - hi}
    else:
        places = {"inv": 0, "tap": lo + taps.REACH + beyond - tap_x}
    step = TEMPLATE["site_width"]
    sites = max(x + w for x, w in ((places["tap"], tap_w), (places["inv"], inv_w))) // step
    path.write_text("\n".join([
        "VERSION 5.8 ;", "DESIGN reach ;", "UNITS DISTANCE MICRONS 1000 ;",
        f"ROW ROW_0 rift12t_site 0 0 N DO {sites} BY 1 STEP {step} 0 ;", "COMPONENTS 2 ;",
        f"    - t0 {taps.TAP_CELL} + PLACED ( {places['tap']} 0 ) N ;",
        f"    - i0 {inv} + PLACED ( {places['inv']} 0 ) N ;",
        "END COMPONENTS", "END DESIGN", ""]))
    return path


@pytest.mark.parametrize("side", ["right", "left"])
def test_tap_reach_at_its_limit(tmp_path, side):
    """A diffusion exactly the reach from a tap: the planner adds no tap and
    the routed block's check (test_orfs_lanes.unreached) passes; one nm
    farther, the planner adds one and the check names the inverter."""
    from test_orfs_lanes import unreached
    at = reach_def(tmp_path / "at.def", side, 0)
    assert taps.plan(at)[0][1] == [], f"{side}: a tap was added for diffusion exactly at reach"
    assert unreached(at) == []
    past = reach_def(tmp_path / "past.def", side, 1)
    assert taps.plan(past)[0][1], f"{side}: no tap added for diffusion 1 nm past reach"
    problems = unreached(past)
    assert problems and all("(i0)" in p for p in problems), problems
