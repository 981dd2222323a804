"""ORFS's gcd through the rift12t platform, signed off, on every landing.

(a) One OpenROAD-flow-scripts run of block/orfs/designs/gcd (ORFS's gcd RTL
    at the 1.1 ns clock of its sky130hd constraint) into a temporary
    WORK_HOME, then rift.block.gcd's measurement and our block sign-off on
    what it wrote: zero detailed-route violations, rift12t cells only (clock
    tree of clkbuf_*), Magic drc(full) and the kit KLayout deck clean on the
    merged GDS, netgen LVS matching, the rail-fold proof holding; and the
    figures agree with the committed reports/blocks/gcd.json (from which
    reports/blocks.md is rendered) within TOLERANCE, so the report cannot
    drift from what the flow does today. Each figure of a copy of the data,
    moved either way exactly to its tolerance, passes that comparison, and
    just past it fails.
(b) The committed data was measured on today's sources (hashes), holds both
    platforms, and the rift12t run's sign-off is clean; on both platforms
    the drivers the measurement left without parasitics are counted and
    named, each without a net or routed wire (on a fresh run too: the
    measurement, block/orfs/measure.tcl, fails on a routed one, and
    tests/test_measure_annotation.py damages its input to see it fail).
(c) The platform's adder map (block/orfs/rift12t/cells_adders.v) maps a
    4-bit adder onto ha_1 and fa_1 and yosys proves the mapped netlist equal
    to the RTL; a copy of the map with COUT and SUM swapped fails the proof.
(d) Every mcon of every cell is an obstruction in the LEF, which the router
    needs to keep mcon.2 from a pin's strap cuts (gcd failed mcon.2 without).

The flow takes minutes (the figure is in the README); it runs here, not only
in `make gcd`, because the issue asks CI to route and sign off a real design.
"""
import json
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from clock_claims import assert_clock_is_claimed_and_check_bites
from conftest import SUMMARY_LINES, flow_result
from drift_edges import drift_edges
from rift.report.drift import drift as figure_drift
from rift.block import clusters, gcd
from rift.cells import SHORT_NAMES, describe
from rift.layout.geometry import build

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib" / "rift12t__tt_025C_1v80.lib"
ADDER_MAP = ROOT / "block" / "orfs" / "rift12t" / "cells_adders.v"
PLATFORM = gcd.PLATFORMS["rift12t"]

# How far a fresh run may sit from the committed figures: the flow is
# deterministic for one tool version and NUM_CORES, so these only absorb a
# tool's own run-to-run jitter (thread scheduling in global routing and
# timing repair); a change of cells, Liberty or platform moves them further.
TOLERANCE = {
    "cell_area": ("relative", 0.02),
    "core_area": ("relative", 0.02),
    "instances": ("relative", 0.03),
    "flops": ("absolute", 0),
    "setup_slack": ("absolute", 0.05),     # ns
    "hold_slack": ("absolute", 0.05),      # ns
    "total_power": ("relative", 0.05),
    "unannotated_drivers": ("absolute", 0),
}
SIGNOFF_CLEAN = {"route_drc": 0, "magic_drc": 0, "klayout_drc": 0, "lvs": "match", "railfold": 0}


def committed() -> dict:
    assert gcd.DATA.is_file(), f"{gcd.DATA}: missing; run make gcd"
    return json.loads(gcd.DATA.read_text())


def drift(measured: dict, stored: dict) -> list[str]:
    """Figures of a fresh run that sit outside TOLERANCE of the stored ones."""
    return figure_drift(measured, stored, TOLERANCE, gcd.DATA.name)


# ---------------------------------------------------------------- (a) the flow

def gcd_flow(tmp_path_factory):
    """The flow these tests read (conftest's head start)."""
    if not (clusters.flow.flow_home() / "Makefile").is_file():
        pytest.fail(f"FLOW_HOME={clusters.flow.flow_home()}: no OpenROAD-flow-scripts Makefile there")
    work = tmp_path_factory.mktemp("gcd")
    wall = gcd.run(PLATFORM, work)
    fig = gcd.measure(PLATFORM, work, True)
    SUMMARY_LINES.append(f"gcd on rift12t (ORFS {wall:.0f} s): cell area {fig['cell_area']:.1f} um2, "
                         f"{fig['instances']} instances, setup slack {fig['setup_slack']:.3f} ns at 1.1 ns, "
                         f"route violations {fig['route_drc']}, DRC {fig['magic_drc']}/{fig['klayout_drc']}, "
                         f"LVS {fig['lvs']}")
    results = work / "results" / "rift12t" / gcd.NAME / gcd.VARIANT
    return {"fig": fig, "results": results}


HEAD_START = gcd_flow


@pytest.fixture(scope="module")
def run(built, tmp_path_factory):
    return flow_result(__name__, gcd_flow, tmp_path_factory)


def test_gcd_routes_without_violations(run):
    assert run["fig"]["route_drc"] == 0


def def_masters(path: Path) -> list[str]:
    """The master of every component of a DEF."""
    m = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", path.read_text(), re.M | re.S)
    assert m, f"{path}: no COMPONENTS section"
    return re.findall(r"^\s+- \S+ (\S+)", m.group(1), re.M)


def test_gcd_is_rift12t_cells_only_with_our_clock_tree(run):
    masters = def_masters(run["results"] / "6_final.def")
    foreign = sorted({m for m in masters if not m.startswith("rift12t__")})
    assert masters and not foreign, foreign
    assert any(m.startswith("rift12t__clkbuf_") for m in masters), "no clkbuf in the clock tree"


def test_gcd_block_drc_clean_in_both_decks(run):
    assert run["fig"]["magic_drc"] == 0
    assert run["fig"]["klayout_drc"] == 0


def test_gcd_block_lvs_matches(run):
    assert run["fig"]["lvs"] == "match"


def test_gcd_rails_fold_by_metal(run):
    assert run["fig"]["railfold"] == 0


def test_gcd_parasitics_reach_every_routed_driver(run):
    """The measurement (measure.tcl) annotated every driver whose net has
    routed wires, or it would have failed; those left are named, each with
    what 6_final.odb says of it, and counted in the data (their number is
    held to the committed one by test_gcd_figures_match_the_report)."""
    fig = run["fig"]
    print("\n".join(f"{pin}: {why}" for pin, why in sorted(fig["unannotated"].items())))
    assert clusters.annotation_problems(fig, "gcd on rift12t") == []


def test_gcd_figures_match_the_report(run):
    problems = drift(run["fig"], committed()["runs"]["rift12t"])
    assert not problems, "\n".join(problems) + "\n(run make gcd GCD_PLATFORMS=rift12t and commit)"


@pytest.mark.parametrize("direction", (1, -1), ids=("up", "down"))
@pytest.mark.parametrize("figure", list(TOLERANCE))
def test_drift_check_at_each_tolerance(figure, direction):
    """Every figure of TOLERANCE, moved either way: exactly at its bound it
    passes, just past it (drift_edges) it fails, naming only that figure."""
    stored = committed()["runs"]["rift12t"]
    inside, past = drift_edges(stored, figure, TOLERANCE[figure], direction)
    assert drift(inside, stored) == [], f"{figure} at its bound {TOLERANCE[figure]}: {inside[figure]}"
    problems = drift(past, stored)
    print("\n".join(problems))
    assert [p.split(":")[0] for p in problems] == [figure], f"{figure} past {TOLERANCE[figure]}: {past[figure]}"


# ---------------------------------------------------------------- (b) the data

def test_gcd_data_is_whole_and_current():
    data = committed()
    assert data["kind"] == gcd.KIND and data["design"] == gcd.NAME
    assert data["sources"] == gcd.source_hashes(), \
        "reports/blocks/gcd.json was measured on other sources (run make gcd)"
    assert sorted(data["runs"]) == sorted(gcd.PLATFORMS)
    ours = data["runs"]["rift12t"]
    assert {k: ours.get(k) for k in SIGNOFF_CLEAN} == SIGNOFF_CLEAN
    assert data["runs"]["sky130hd"]["route_drc"] == 0
    for name, fig in data["runs"].items():
        assert 0 < fig["cell_area"] < fig["core_area"], name
        assert fig["total_power"] > 0, name
        assert clusters.annotation_problems(fig, name) == []


# ---------------------------------------------------------------- (c) the adder map

ADDER_RTL = """module add4 (input [3:0] a, b, output [4:0] s);
  assign s = a + b;
endmodule
"""


def map_adder(work: Path, adder_map: Path) -> subprocess.CompletedProcess:
    """yosys: the adder mapped as the platform maps it (ORFS's synth.tcl
    order), the cells replaced by their Verilog models, and the result
    proved equal to the RTL by SAT."""
    (work / "add4.v").write_text(ADDER_RTL)
    models = " ".join(str(ROOT / "verilog" / f"rift12t__{n}.v") for n in ("ha_1", "fa_1"))
    script = (f"read_verilog add4.v; synth -top add4 -flatten; extract_fa; techmap -map {adder_map}; "
              f"techmap; opt -fast -purge; rename add4 mapped; tee -o mapped_stat.txt stat; "
              f"read_verilog add4.v; rename add4 gold; read_verilog {models}; "
              f"flatten mapped; miter -equiv -flatten -make_assert gold mapped miter; "
              f"hierarchy -top miter; sat -verify -prove-asserts -show-ports miter")
    return subprocess.run(["yosys", "-p", script], cwd=work, capture_output=True, text=True, timeout=300)


def test_adder_map_uses_our_adders_and_is_exact(tmp_path):
    proc = map_adder(tmp_path, ADDER_MAP)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    assert "SAT proof finished - no model found: SUCCESS!" in proc.stdout
    stat = (tmp_path / "mapped_stat.txt").read_text()
    counts = dict((m, int(n)) for n, m in re.findall(r"^\s+(\d+)\s+(?:\S+\s+)?(rift12t__\w+)", stat, re.M))
    print(counts)
    # extract_fa finds the half adders of yosys's carry network as well: the
    # whole adder is ha_1 and fa_1, nothing else.
    assert counts.get("rift12t__ha_1", 0) >= 1 and counts.get("rift12t__fa_1", 0) >= 1, stat
    assert set(counts) == {"rift12t__ha_1", "rift12t__fa_1"}, stat
    assert re.search(rf"^\s+{sum(counts.values())}\s+\S*\s*cells$", stat, re.M), stat


def test_adder_map_check_fails_with_cout_and_sum_swapped(tmp_path):
    text = ADDER_MAP.read_text()
    swapped = re.sub(r"\.COUT\(X\[i\]\), \.SUM\(Y\[i\]\)", ".COUT(Y[i]), .SUM(X[i])", text)
    assert swapped != text
    bad = tmp_path / "swapped.v"
    bad.write_text(swapped)
    proc = map_adder(tmp_path, bad)
    print((proc.stdout + proc.stderr)[-800:])
    assert proc.returncode != 0 and "SAT proof finished - model found: FAIL!" in proc.stdout + proc.stderr


# ---------------------------------------------------------------- (d) the LEF's cuts

def lef_cuts(lef: str, cell: str) -> set:
    m = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", lef, re.M | re.S)
    assert m, f"{cell}: no MACRO in the LEF"
    obs = re.search(r"^  OBS\n(.*?)^  END$", m.group(1), re.M | re.S)
    cuts = set()
    if obs:
        layer = None
        for line in obs.group(1).splitlines():
            w = line.split()
            if w[:1] == ["LAYER"]:
                layer = w[1]
            elif w[:1] == ["RECT"] and layer == "mcon":
                cuts.add(tuple(round(float(v) * 1000) for v in w[1:5]))
    return cuts


def test_every_cell_mcon_is_a_lef_obstruction():
    lef = (ROOT / "lef" / "rift12t.lef").read_text()
    missing = {}
    for name in SHORT_NAMES:
        cell = describe(name)
        drawn = {tuple(s.box) for s in build(cell).on("mcon")}
        lost = drawn - lef_cuts(lef, cell.full_name)
        if lost:
            missing[cell.full_name] = sorted(lost)[:3]
    assert not missing, missing


def test_lef_cut_check_fails_on_a_dropped_cut():
    lef = (ROOT / "lef" / "rift12t.lef").read_text()
    cell = describe("dlygate_1")
    cut = sorted(tuple(s.box) for s in build(cell).on("mcon"))[0]
    line = "        RECT " + " ".join(f"{v / 1000:.3f}" for v in cut) + " ;\n"
    block = re.search(rf"^MACRO {cell.full_name}\n.*?^END {cell.full_name}$", lef, re.M | re.S).group(0)
    assert line in block
    damaged = lef.replace(block, block.replace(line, "", 1))
    assert cut not in lef_cuts(damaged, cell.full_name)


# ---------------------------------------------------------------- (e) the clock

def test_gcd_clock_is_its_constraints(run):
    """The clock ORFS applied (6_final.sdc as OpenSTA read it) is the one of
    ORFS's sky130hd gcd constraint, read where it lies; a copy with the
    applied period ten times longer fails."""
    assert_clock_is_claimed_and_check_bites(run["fig"]["clock"], gcd.NAME)
