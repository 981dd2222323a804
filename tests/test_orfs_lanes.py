"""OpenROAD's flop clustering puts our banks into a routed, signed-off design, on every landing.

One OpenROAD-flow-scripts run of block/orfs/designs/rift_lanes (the
register-heavy design of `make clusters`, tests/cases/clusters/rift_lanes.v)
with CLUSTER_FLOPS=1 on the block/orfs/rift12t platform, into a temporary
WORK_HOME, measured and signed off by rift.block.clusters as `make clusters`
does. Then:

(a) the clustering: banks used, every flop bit kept, and the figures within
    TOLERANCE of the committed reports/blocks/rift_lanes.json, from which
    reports/blocks.md is rendered, so the report cannot drift from what the
    flow does today; each figure of a copy of the data, moved either way
    exactly to its tolerance, passes, and just past it fails; every driver
    with routed wires has parasitics (block/orfs/measure.tcl fails
    otherwise), and those left without are the CTS dummy loads' outputs;
(b) our block sign-off on the routed result: Magic drc(full) and the kit
    KLayout deck clean on the merged GDS, netgen LVS matching, the
    rail-fold proof holding;
(c) the platform (this run replaced a separate one of an 8-bit counter):
    zero detailed-route violations and antenna nets, only rift12t cells,
    every instance placed on the row/site grid, timing met, the power grid
    connected, the GDS merged from our cells, and taps by the design's tap
    policy (RIFT_TAPS=reach): every stretch of diffusion of every placed
    cell, fillers and decaps included, within half the tap pitch of a tap
    in its row, a tap cell's or one a bank carries inside; a copy of the
    final DEF without one tap cell fails that check at the row it left.

About 3 minutes on 2 cores. OpenROAD-flow-scripts is part of the toolchain:
a missing $FLOW_HOME fails the run, it is not skipped. The grid tap policy
(tapcell) is exercised by tests/test_gcd.py.
"""
import json
import re
import time
import tomllib
from pathlib import Path

import pytest

from clock_claims import assert_clock_is_claimed_and_check_bites
from conftest import SUMMARY_LINES, flow_result
from drift_edges import drift_edges
from rift.report.drift import drift as figure_drift
from rift.block import clusters, taps
from rift.rules.table import TEMPLATE

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib" / "rift12t__tt_025C_1v80.lib"
DESIGN = clusters.DESIGNS["rift_lanes"]
DATA = clusters.DATA_DIR / f"{DESIGN.name}.json"
SUB = Path("rift12t") / DESIGN.name / clusters.variant(1)
SITE_W = TEMPLATE["site_width"] / 1000
BANKS_TARGET = "flop bits in banks with CLUSTER_FLOPS=1"

# How far a fresh run may sit from the committed figures. Counts are exact
# (the same 128 bits, in the same 32 banks, on as many clock sinks); the rest
# absorb the tools' run-to-run jitter on 2 threads (cluster_flops starts its
# tray search in parallel, "not reproducible" by its own source; global
# routing and repair). A change of cells, Liberty or platform moves further.
TOLERANCE = {
    "flops": ("absolute", 0),
    "singles": ("absolute", 0),
    "unused_slots": ("absolute", 0),
    "banks": ("exact", None),
    "sinks": ("absolute", 0),
    "cts_buffers": ("absolute", 2),
    "taps": ("relative", 0.05),
    "clock_power": ("relative", 0.03),
    "clock_tree_power": ("relative", 0.10),
    "total_power": ("relative", 0.03),
    "flop_area": ("relative", 0.0),
    "cell_area": ("relative", 0.02),
    "setup_slack": ("absolute", 0.05),     # ns
    "hold_slack": ("absolute", 0.05),      # ns
    "unannotated_drivers": ("absolute", 2),  # the CTS dummy loads' outputs, as many as cts_buffers may move
}
SIGNOFF_CLEAN = {"route_drc": 0, "magic_drc": 0, "klayout_drc": 0, "lvs": "match", "railfold": 0}


def committed() -> dict:
    assert DATA.is_file(), f"{DATA}: missing; run make clusters"
    return json.loads(DATA.read_text())["runs"]["1"]


def banks_bound() -> float:
    targets = tomllib.loads((ROOT / "targets.toml").read_text())["target"]
    found = [t for t in targets if t["quantity"] == BANKS_TARGET and DESIGN.name in t["cells"]]
    assert len(found) == 1 and found[0]["direction"] == ">=", f"targets.toml: no target '{BANKS_TARGET}'"
    return float(found[0]["bound"])


def drift(measured: dict, stored: dict) -> list[str]:
    """Figures of a fresh run that sit outside TOLERANCE of the stored ones."""
    return figure_drift(measured, stored, TOLERANCE, DATA.name)


# ---------------------------------------------------------------- the run

def lanes_flow(tmp_path_factory):
    """The flow these tests read (conftest's head start)."""
    if not (clusters.flow.flow_home() / "Makefile").is_file():
        pytest.fail(f"FLOW_HOME={clusters.flow.flow_home()}: no OpenROAD-flow-scripts Makefile there",
                    pytrace=False)
    work = tmp_path_factory.mktemp("lanes")
    start = time.monotonic()
    wall = clusters.run_orfs(DESIGN, work, 1)
    fig = clusters.measure(DESIGN, work, 1, LIB, True)
    SUMMARY_LINES.append(
        f"rift_lanes, CLUSTER_FLOPS=1 (ORFS {wall:.0f} s, with sign-off {time.monotonic() - start:.0f} s): "
        f"{fig['in_banks']:.0f} % of {fig['flops']} flop bits in banks {fig['banks']}, clock power "
        f"{fig['clock_power']:.3f} mW, route violations {fig['route_drc']}, DRC "
        f"{fig['magic_drc']}/{fig['klayout_drc']}, LVS {fig['lvs']}")
    return {"fig": fig, **{k: work / k / SUB for k in ("results", "logs", "reports")}}


HEAD_START = lanes_flow


@pytest.fixture(scope="module")
def run(built, tmp_path_factory):
    return flow_result(__name__, lanes_flow, tmp_path_factory)


# ---------------------------------------------------------------- (a) the clustering

def test_cluster_flops_puts_banks_in(run):
    # the share against its bound (targets.toml) is judged on the unmet list
    # like every other figure; here the banks must be used at all
    fig = run["fig"]
    print(f"{fig['in_banks']:.1f} % of {fig['flops']} bits in banks {fig['banks']}, "
          f"target >= {banks_bound()} %")
    assert fig["banks"], "cluster_flops used no bank"
    assert fig["in_banks"] > 0, f"{fig['in_banks']:.1f} % of flop bits in banks"


def test_parasitics_reach_every_routed_driver(run):
    """The measurement (measure.tcl) annotated every driver whose net has
    routed wires, or it would have failed; in rift_lanes (a flat netlist)
    the drivers left without parasitics are the CTS dummy loads' outputs,
    which have no net."""
    fig = run["fig"]
    print("\n".join(f"{pin}: {why}" for pin, why in sorted(fig["unannotated"].items())))
    assert clusters.annotation_problems(fig, DESIGN.name) == []
    assert fig["unannotated"] == {pin: "no net" for pin in fig["unannotated"]
                                  if re.fullmatch(r"clkload\d+/[XY]", pin)}
    assert fig["unannotated_drivers"] == fig["cts_loads"]


def test_figures_match_the_report(run):
    problems = drift(run["fig"], committed())
    assert not problems, "\n".join(problems) + "\n(run make clusters and commit)"


@pytest.mark.parametrize("direction", (1, -1), ids=("up", "down"))
@pytest.mark.parametrize("figure", list(TOLERANCE))
def test_drift_check_at_each_tolerance(figure, direction):
    """Every figure of TOLERANCE, moved either way: exactly at its bound it
    passes, just past it (drift_edges: a count one past, the banks one bank
    more or fewer) it fails, naming only that figure."""
    stored = committed()
    inside, past = drift_edges(stored, figure, TOLERANCE[figure], direction)
    assert drift(inside, stored) == [], f"{figure} at its bound {TOLERANCE[figure]}: {inside[figure]}"
    problems = drift(past, stored)
    print("\n".join(problems))
    assert [p.split(":")[0] for p in problems] == [figure], f"{figure} past {TOLERANCE[figure]}: {past[figure]}"


# ---------------------------------------------------------------- (b) sign-off

def test_block_signoff_clean(run):
    assert {k: run["fig"][k] for k in SIGNOFF_CLEAN} == SIGNOFF_CLEAN


# ---------------------------------------------------------------- (c) the platform

def _def_components(text):
    """(name, master, status, x_um, y_um, orient) of every DEF component."""
    m = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.S | re.M)
    assert m, "no COMPONENTS section"
    declared = int(m.group(1))
    comps = []
    for stmt in m.group(2).split(";"):
        stmt = " ".join(stmt.split())
        if not stmt.startswith("- "):
            continue
        name, master = stmt.split()[1:3]
        pl = re.search(r"\+ (PLACED|FIXED|COVER|FIRM) \( (-?\d+) (-?\d+) \) (\S+)", stmt)
        if pl:
            comps.append((name, master, pl.group(1), int(pl.group(2)) / 1000,
                          int(pl.group(3)) / 1000, pl.group(4)))
        else:
            comps.append((name, master, "UNPLACED", None, None, None))
    assert len(comps) == declared, f"COMPONENTS declares {declared}, found {len(comps)}"
    return comps


def test_detailed_route_has_no_violations(run):
    log = (run["logs"] / "5_2_route.log").read_text()
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    assert counts, "detailed router reported no violation count"
    assert int(counts[-1]) == 0, f"final detailed-route violations: {counts[-1]}"
    rpt = run["reports"] / "5_route_drc.rpt"
    assert rpt.is_file(), "no 5_route_drc.rpt written"
    assert "violation type" not in rpt.read_text().lower(), rpt.read_text()[:2000]
    assert re.search(r"Found 0 net violations", log), "antenna check did not report 0 nets"


def test_routed_def_is_all_rift12t_and_placed(run):
    text = (run["results"] / "6_final.def").read_text()
    comps = _def_components(text)
    unplaced = [c[0] for c in comps if c[2] not in ("PLACED", "FIXED", "FIRM")]
    assert not unplaced, f"unplaced instances: {unplaced[:10]}"
    foreign = sorted({c[1] for c in comps if not c[1].startswith("rift12t__")})
    assert not foreign, f"non-rift12t masters in the final DEF: {foreign}"
    masters = [c[1] for c in comps]
    assert any(m in masters for m in ("rift12t__inv_1", "rift12t__inv_2")), "the lanes' inverters are gone"
    nets = re.search(r"^NETS (\d+) ;(.*?)^END NETS", text, re.S | re.M)
    fig = run["fig"]
    assert nets and int(nets.group(1)) > 2 * fig["flops"]
    routed = len(re.findall(r"\+ ROUTED", nets.group(2)))
    assert routed >= fig["flops"], f"only {routed} routed signal nets"
    rows = re.findall(r"^ROW \S+ (\S+) (\d+) (\d+) (\S+) DO (\d+) BY 1", text, re.M)
    assert rows, "no ROW statements"
    row_y = {int(r[2]) / 1000 for r in rows}
    x0 = min(int(r[1]) for r in rows) / 1000
    for name, master, _, x, y, _ in comps:
        assert y in row_y, f"{name} ({master}) at y={y} is not on a row"
        steps = (x - x0) / SITE_W
        assert abs(steps - round(steps)) < 1e-6, f"{name} at x={x} off the site grid"


def test_final_report_counts_our_flops(run):
    log = (run["logs"] / "6_report.log").read_text()
    fig = run["fig"]
    seq = re.search(r"Sequential cell\s+(\d+)\s+([\d.]+)", log)
    assert seq, "final report: no sequential cell count"
    assert int(seq.group(1)) == fig["singles"] + sum(fig["banks"].values()), seq.group(0)
    netlist = (run["results"] / "6_final.v").read_text()
    cells = [c for c in re.findall(r"^\s*(\w+)\s+\\?\S+\s*\(", netlist, re.M) if c != "module"]
    assert cells and all(c.startswith("rift12t__") for c in cells), sorted(set(cells))
    trays = re.findall(r"^\s*(rift12t__\w+)\s+\\?_tray_size(\d+)_", netlist, re.M)
    assert len(trays) == sum(fig["banks"].values()), "banks in the netlist not named by cluster_flops"


def test_timing_met(run):
    rpt = (run["reports"] / "6_finish.rpt").read_text()
    for key in ("setup violation count", "hold violation count",
                "max slew violation count", "max cap violation count"):
        m = re.search(key + r"\s+(\d+)", rpt)
        assert m, f"{key} missing from 6_finish.rpt"
        assert int(m.group(1)) == 0, f"{key} = {m.group(1)}"
    wns = re.search(r"worst slack max\s+(-?[\d.]+)", rpt)
    assert wns and float(wns.group(1)) >= 0.0


def covered_to(a: int, covers) -> int:
    """How far right of `a` the reaches (c, d) of `covers` cover without a gap:
    the left end of the first stretch at or after `a` that none covers."""
    left = a
    for c, d in sorted(covers):
        if c > left:
            break
        left = max(left, d)
    return left


def unreached(def_path: Path) -> list[str]:
    """Diffusion (and free sites, which a decap may fill) farther than the
    tap reach from every tap in its row (any point of it: the union of the
    taps' reaches must cover each span): the promise of RIFT_TAPS=reach,
    checked on a placed or routed DEF. The cells' diffusion and inner taps
    come from their drawn geometry (rift.block.taps.placed_spans); the
    covering is counted here afresh."""
    rows, comps, units = taps.read_def(def_path)
    reach = taps.REACH
    out = []
    for row in rows:
        mine = [c for c in comps if c.y == row.y]
        row_taps, needs, taken = [], [], set()
        for c in mine:
            t, n = taps.placed_spans(c, units)
            row_taps += t
            needs += [(a, b, c.name) for a, b in n]
            width = taps.cell_reach(c.master)[0]
            first = (c.x - row.x) // row.step
            taken.update(range(first, first + -(-width * units // 1000 // row.step)))
        step_nm = taps.to_nm(row.step, units)
        needs += [(taps.to_nm(row.x, units) + i * step_nm, taps.to_nm(row.x, units) + (i + 1) * step_nm,
                   "free site") for i in range(row.sites) if i not in taken]
        covers = sorted((t - reach, t + reach) for t in row_taps)
        for a, b, what in sorted(set(needs)):
            # the part of [a, b] that no tap's reach covers
            left = covered_to(a, covers)
            if left < b:
                out.append(f"row {row.name}: diffusion at x {left / 1000:.3f}..{b / 1000:.3f} um ({what}) "
                           f"farther than {reach / 1000:g} um from every tap")
    return out


def test_every_diffusion_within_tap_reach(run):
    text = (run["results"] / "6_final.def").read_text()
    assert re.search(rf"^\s*- \S+ {clusters.TAP_CELL}\b", text, re.M), "no tap cells"
    problems = unreached(run["results"] / "6_final.def")
    assert not problems, "\n".join(problems[:20])


def test_tap_reach_check_fails_without_a_tap(run, tmp_path):
    """Each tap cell taken out of a copy of the final DEF in turn: some
    leave diffusion out of reach (taps.py places only the taps it needs,
    though a later one may cover for an earlier), and every complaint then
    names the tap's own row."""
    text = (run["results"] / "6_final.def").read_text()
    count = re.search(r"^COMPONENTS (\d+) ;", text, re.M)
    tap_cells = list(re.finditer(rf"^\s*- (\S+) {clusters.TAP_CELL}\b[^;]*;\n", text, re.M))
    assert tap_cells, "no tap cells"
    row_of = {r.y: r.name for r in taps.read_def(run["results"] / "6_final.def")[0]}
    failing = 0
    for tap in tap_cells:
        y = int(re.search(r"\( -?\d+ (-?\d+) \)", tap.group(0)).group(1))
        damaged = text.replace(tap.group(0), "", 1).replace(count.group(0),
                                                            f"COMPONENTS {int(count[1]) - 1} ;", 1)
        (tmp_path / "damaged.def").write_text(damaged)
        problems = unreached(tmp_path / "damaged.def")
        assert all(p.startswith(f"row {row_of[y]}:") for p in problems), (tap.group(1), problems[:3])
        failing += bool(problems)
    print(f"{failing} of {len(tap_cells)} tap cells each leave diffusion out of reach when taken out")
    assert failing, f"none of {len(tap_cells)} tap cells was needed"


def test_power_grid(run):
    text = (run["results"] / "6_final.def").read_text()
    sn = re.search(r"^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text, re.S | re.M).group(1)
    names = set(re.findall(r"^\s*- (\S+)", sn, re.M))
    assert names == {"VPWR", "VGND"}, names
    rail = TEMPLATE["rail_width"]      # nm = DEF units here
    assert re.search(rf"met1 {rail} \+ SHAPE FOLLOWPIN", sn), f"no met1 followpin rails {rail} nm wide"
    assert len(re.findall(r"met4 1600 \+ SHAPE STRIPE", sn)) >= 2, "met4 straps missing"
    log = (run["logs"] / "6_report.log").read_text()
    for net in ("VPWR", "VGND"):
        assert f"All shapes on net {net} are connected" in log, f"{net} grid not connected"


def test_gds_merged_from_rift12t_cells(run):
    gds = run["results"] / "6_final.gds"
    assert gds.is_file() and gds.stat().st_size > 0
    log = (run["logs"] / "6_1_merge.log").read_text()
    assert "All LEF cells have matching GDS/OAS cells" in log, log[-2000:]
    assert "No orphan cells in the final layout" in log, log[-2000:]
    assert str(ROOT / "build" / "gds" / "rift12t.gds") in log


# ---------------------------------------------------------------- (d) the clock

def test_clock_is_its_constraints(run):
    """The clock ORFS applied (6_final.sdc as OpenSTA read it) is the one of
    the design's constraint.sdc; a copy with the applied period ten times
    longer fails."""
    assert_clock_is_claimed_and_check_bites(run["fig"]["clock"], DESIGN.name)
