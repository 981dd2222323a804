"""ORFS's gcd on rift12t beside gcd on ORFS's sky130hd platform, same clock.

OpenROAD-flow-scripts' own gcd (designs/src/gcd, the 1.1 ns clock of
designs/sky130hd/gcd/constraint.sdc, both read where they lie) runs through
ORFS twice: on our platform (block/orfs/designs/gcd/config.mk, which keeps
sky130hd's design knobs) and on sky130hd with ORFS's own config, unchanged.
The ORFS driver, the measurement (block/orfs/measure.tcl: OpenSTA on the
flat routed netlist with its OpenRCX SPEF, tt; it fails when a driver with
routed wires is left without parasitics) and the block sign-off are those
of rift.block.clusters. Per platform:

- standard-cell area and instances: ORFS's final cell type report
  (6_report.log) without its fill cells (CORE SPACER: fill, and our decaps);
  taps, clock and repair buffers are in;
- core area (the routed design's core box), worst setup and hold slack and
  total power (data inputs and register outputs at ACTIVITY transitions per
  clock period, reset held inactive) at tt: OpenSTA's vectorless guess
  through the registers' feedback differs between sky130hd's enable flops
  and our flop plus mux, so the registers' activity is fixed; the drivers
  the measurement left without parasitics, each with what 6_final.odb
  says of it (no net, or a net without routed wire);
- detailed-route violations (5_2_route.log) and ORFS run time (sum of the
  stages' elapsed times);
- rift12t only: Magic drc(full) and the kit KLayout deck on the merged GDS,
  netgen LVS against the routed netlist with power pins, the rail-fold proof.

The figures go to reports/blocks/gcd.json; reports/blocks.md is rendered
from all the block data (rift.block.clusters.render). The sky130hd run is
slow (its timing repair chases a clock it cannot meet) and needs no project
file, so `--platforms rift12t` keeps the stored sky130hd figures.

    python3 -m rift.block.gcd [--work build/gcd] [--platforms rift12t sky130hd]
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from rift.block import clusters, flow, railfold
from rift.checks.pdk import CheckError, require_kit
from rift.views.files import write_atomic

ROOT = flow.ROOT
NAME = "gcd"
DATA = clusters.DATA_DIR / f"{NAME}.json"
VARIANT = "base"
KIND = "platforms"


@dataclass(frozen=True)
class Platform:
    name: str
    config: str          # design config; {flow} is $FLOW_HOME, {root} the repository
    platform_dir: str | None   # None: ORFS's own platform folder
    liberty: str         # tt Liberty the figures are measured with
    signoff: bool        # our block DRC/LVS/rail-fold apply (rift12t cells only)
    lefs: tuple = ()     # the tech LEF, then the cell LEF, the run read (its platform's TECH_LEF and
                         # SC_LEF); () for rift12t's (clusters.rift12t_lefs)

    def path(self, text: str) -> Path:
        return Path(text.format(flow=flow.flow_home(), root=ROOT))

    def lef_paths(self) -> tuple[Path, ...]:
        return tuple(self.path(p) for p in self.lefs) if self.lefs else clusters.rift12t_lefs()


PLATFORMS = {
    "rift12t": Platform("rift12t", "{root}/block/orfs/designs/gcd/config.mk", "{root}/block/orfs/rift12t",
                        "{root}/lib/rift12t__tt_025C_1v80.lib", True),
    "sky130hd": Platform("sky130hd", "{flow}/designs/sky130hd/gcd/config.mk", None,
                         "{flow}/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", False,
                         ("{flow}/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef",
                          "{flow}/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef")),
}
# ORFS files the figures depend on, relative to $FLOW_HOME (hashed into the data)
FLOW_SOURCES = ("designs/src/gcd/gcd.v", "designs/sky130hd/gcd/constraint.sdc", "designs/sky130hd/gcd/config.mk")
DESIGN = clusters.Design(
    NAME, ("block/orfs/designs/gcd/config.mk", "block/orfs/rift12t/config.mk"), "clk", (),
    "OpenROAD-flow-scripts' gcd (`designs/src/gcd/gcd.v`: a 16-bit GCD unit) at the clock of "
    "its sky130hd constraint (`designs/sky130hd/gcd/constraint.sdc`: 1.1 ns), on rift12t "
    "(`block/orfs/designs/gcd/config.mk`, sky130hd's design knobs) and on ORFS's sky130hd platform "
    "with ORFS's own config", resets_high=("reset",), register_activity=True,
    constraint="$FLOW_HOME/" + FLOW_SOURCES[1])


class GcdError(Exception):
    pass


def source_hashes() -> dict:
    out = clusters.source_hashes(DESIGN)
    for rel in FLOW_SOURCES:
        path = flow.flow_home() / rel
        if not path.is_file():
            raise GcdError(f"{path}: ORFS source of gcd missing (set FLOW_HOME)")
        out["$FLOW_HOME/" + rel] = clusters.hashlib.sha256(path.read_bytes()).hexdigest()
    return out


def cell_report(log: Path) -> dict:
    """{cell type: (count, area)} of ORFS's final cell type report."""
    try:
        text = log.read_text()
    except OSError as err:
        raise GcdError(f"{log}: cannot read ({err.strerror})") from None
    if "Cell type report:" not in text:
        raise GcdError(f"{log}: no cell type report")
    block = text.split("Cell type report:", 1)[1]
    out = {}
    for m in re.finditer(r"^\s{2}(\S.*?)\s+(\d+)\s+([\d.]+)\s*$", block, re.M):
        out[m[1]] = (int(m[2]), float(m[3]))
        if m[1] == "Total":
            break
    if "Total" not in out:
        raise GcdError(f"{log}: cell type report has no Total row")
    return out


def run(platform: Platform, work: Path) -> float:
    config = platform.path(platform.config)
    pdir = platform.path(platform.platform_dir) if platform.platform_dir else None
    return clusters.orfs(config, work, platform.name, NAME, VARIANT, platform_dir=pdir)


def measure(platform: Platform, work: Path, do_signoff: bool) -> dict:
    sub = Path(platform.name) / NAME / VARIANT
    results, logs = (work / k / sub for k in ("results", "logs"))
    cells = cell_report(logs / "6_report.log")
    fill_n, fill_a = cells.get("Fill cell", (0, 0.0))
    fig = {
        "cell_area": cells["Total"][1] - fill_a,
        "instances": cells["Total"][0] - fill_n,
        "flops": cells.get("Sequential cell", (0, 0.0))[0],
        "route_drc": clusters.last_int(r"Number of violations = (\d+)", logs / "5_2_route.log",
                                       "route violation count"),
        "runtime": clusters.elapsed_seconds(logs),
    }
    mwork = work / "measure" / platform.name
    mwork.mkdir(parents=True, exist_ok=True)
    power = clusters.measure_power(DESIGN, results, platform.path(platform.liberty), mwork, platform.lef_paths())
    fig.update({k: power[k] for k in ("setup_slack", "hold_slack", "core_area", "total_power", "clock",
                                      "unannotated_drivers", "unannotated")})
    fig["utilization"] = 100.0 * fig["cell_area"] / fig["core_area"]
    if do_signoff and platform.signoff:
        fig.update(clusters.signoff(DESIGN, results, mwork))
    return fig


# ---------------------------------------------------------------- the report

ROWS = (
    ("standard-cell area, fill excluded (um^2)", "cell_area", "{:.1f}"),
    ("core area (um^2)", "core_area", "{:.1f}"),
    ("cell area over core area (%)", "utilization", "{:.1f}"),
    ("instances, fill excluded", "instances", "{}"),
    ("flops", "flops", "{}"),
    ("worst setup slack, tt (ns)", "setup_slack", "{:.3f}"),
    ("worst hold slack, tt (ns)", "hold_slack", "{:.3f}"),
    (f"total power, data and register outputs at {clusters.ACTIVITY:g} (mW)", "total_power", "{:.3f}"),
    (clusters.ANNOTATION_ROW, "unannotated", None),
    ("detailed-route violations", "route_drc", "{}"),
    ("Magic drc(full) errors, merged GDS", "magic_drc", "{}"),
    ("KLayout deck items, merged GDS", "klayout_drc", "{}"),
    ("netgen LVS", "lvs", "{}"),
    ("rail-fold proof: rails joined only by name", "railfold", "{}"),
    ("ORFS run time, sum of stages (s)", "runtime", "{:.0f}"),
)


AREA_RATIO = "standard-cell area ratio (x)"
SLACK_DIFF = "worst setup slack, rift12t minus sky130hd (ns)"


def show(fig: dict, key: str, fmt: str | None) -> str:
    """A figure as its row shows it; fmt None: the unannotated drivers' summary."""
    if key not in fig:
        return "not run"
    return clusters.annotation_summary(fig) if fmt is None else fmt.format(fig[key])


def section(data: dict) -> str:
    runs = data["runs"]
    names = list(PLATFORMS)
    lines = [f"## {data['design']}", "", data["about"] + ".", "",
             "| figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for label, key, fmt in ROWS:
        lines.append(f"| {label} | " + " | ".join(show(runs[n], key, fmt) for n in names) + " |")
    a, b = runs["rift12t"], runs["sky130hd"]
    lines += ["", "| rift12t against sky130hd | value |", "|---|---|",
              f"| {AREA_RATIO} | {a['cell_area'] / b['cell_area']:.3f} |",
              f"| core area ratio (x) | {a['core_area'] / b['core_area']:.3f} |",
              f"| instance ratio (x) | {a['instances'] / b['instances']:.3f} |",
              f"| total power ratio (x) | {a['total_power'] / b['total_power']:.3f} |",
              f"| {SLACK_DIFF} | {a['setup_slack'] - b['setup_slack']:+.3f} |",
              "", f"Block sign-off (DRC, LVS, rail fold) is ours and applies to rift12t cells only. "
                  f"Tools: {data['tools']}.", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- driver

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "gcd")
    ap.add_argument("--platforms", nargs="+", choices=sorted(PLATFORMS), default=sorted(PLATFORMS))
    args = ap.parse_args(argv)
    try:
        require_kit()
        work = args.work.resolve()
        work.mkdir(parents=True, exist_ok=True)
        old = json.loads(DATA.read_text()) if DATA.is_file() else {"runs": {}}
        data = {"design": NAME, "kind": KIND, "about": DESIGN.about, "sources": source_hashes(),
                "activity": clusters.ACTIVITY, "tools": clusters.tool_versions(),
                "runs": {n: f for n, f in old["runs"].items() if n not in args.platforms}}
        missing = [n for n in PLATFORMS if n not in args.platforms and n not in data["runs"]]
        if missing:
            raise GcdError(f"{DATA}: no stored figures of {', '.join(missing)}; run them too")
        for name in args.platforms:
            platform = PLATFORMS[name]
            print(f"[gcd] {name}: ORFS ...", flush=True)
            wall = run(platform, work)
            print(f"[gcd] {name}: ORFS done ({wall:.0f} s); measuring"
                  f"{' and signing off' if platform.signoff else ''} ...", flush=True)
            fig = measure(platform, work, True)
            data["runs"][name] = fig
            print(f"[gcd] {name}: cell area {fig['cell_area']:.1f} um2, {fig['instances']} instances, "
                  f"setup slack {fig['setup_slack']:.3f} ns, route violations {fig['route_drc']}", flush=True)
        write_atomic(json.dumps(data, indent=1, sort_keys=True) + "\n", DATA)
        write_atomic(clusters.render(clusters.load_data()), clusters.REPORT)
        print(f"[gcd] wrote {DATA.relative_to(ROOT)} and {clusters.REPORT.relative_to(ROOT)}")
    except (GcdError, clusters.ClusterError, flow.FlowError, CheckError, railfold.RailFoldError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
