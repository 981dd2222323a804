"""Flop clustering measured: ORFS on rift12t with CLUSTER_FLOPS=0 and =1.

Each design of DESIGNS (an ORFS design folder under block/orfs/designs) runs
through OpenROAD-flow-scripts twice on the block/orfs/rift12t platform, as
two FLOW_VARIANTs of one WORK_HOME: cluster0 (CLUSTER_FLOPS=0) and cluster1
(CLUSTER_FLOPS=1: OpenROAD's cluster_flops merges neighbouring single-bit
flops into our banks after global placement, docs/flops.md). From what each
run wrote, this module measures:

- flop bits: the synthesized netlist's flops (1_2_yosys.v), bits by Liberty
  (one per ff group, N per ff_bank); single-bit flops and banks by width in
  the final netlist (6_final.v), which must hold the same number of bits;
- clock sinks and CTS buffers (the CTS log), CTS dummy loads (clkload*);
- power at tt (block/orfs/measure.tcl: OpenSTA in openroad on the flat
  routed netlist 6_final.v with its OpenRCX SPEF, propagated clock; every
  driver left without parasitics is named with what 6_final.odb says of
  it, and the measurement fails on one whose net has routed wires):
  "clock power" is internal plus switching power with every data input
  still (the clock tree, the clock nets and the flops' clock pins: what the
  clock costs), "total power" with every data input at ACTIVITY
  transitions per clock period, resets held inactive; leakage is in the
  total only;
- flop area and cell area (Liberty areas of the final netlist's cells; taps
  and fillers are not in it), tap cells (6_final.def), detailed-route violations (5_2_route.log), ORFS run
  time (the sum of the stages' elapsed times in its logs; a loaded machine
  stretches it); worst setup and hold slack at tt on the OpenRCX SPEF
  (measure.tcl), and the drivers it left without parasitics (none routed);
- our block sign-off on the routed result (rift.block.flow): Magic drc(full)
  and the kit KLayout deck on the merged GDS, netgen LVS against the routed
  netlist with power pins, the rail-fold proof.

The figures go to reports/blocks/<design>.json, and reports/blocks.md is
rendered from every such file (a section per design, a row per figure, a
column per run). The check suite renders it again from the committed data
and compares, and checks the data against itself and against the design's
sources (tests/test_clusters.py), and runs rift_lanes with CLUSTER_FLOPS=1
again and holds it to its data (tests/test_orfs_lanes.py).

    python3 -m rift.block.clusters [--work build/clusters] [--designs rift_lanes]
    python3 -m rift.block.clusters --render      # reports/blocks.md from the data alone
"""
from __future__ import annotations

import argparse
import hashlib
import json
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from rift.block import annotation, flow, railfold
from rift.char.run import lib_path
from rift.char.settings import corners
from rift.checks.klayout_drc import klayout_drc
from rift.checks.magic_drc import magic_drc
from rift.checks.pdk import CheckError, require_file, require_kit, run, tech_file
from rift.report.liberty_read import Library, LibertyError
from rift.rules.table import TEMPLATE
from rift.views.files import write_atomic

ROOT = flow.ROOT
PLATFORM_DIR = ROOT / "block" / "orfs" / "rift12t"
DESIGNS_DIR = ROOT / "block" / "orfs" / "designs"
MEASURE_TCL = ROOT / "block" / "orfs" / "measure.tcl"
PWR_NETLIST_TCL = ROOT / "block" / "orfs" / "pwr_netlist.tcl"
REPORT = ROOT / "reports" / "blocks.md"
DATA_DIR = ROOT / "reports" / "blocks"
LIB = TEMPLATE["library"]
TAP_CELL = f"{LIB}__tap_1"
ACTIVITY = 0.1           # data inputs: transitions per clock period
VARIANTS = (0, 1)        # CLUSTER_FLOPS
NUM_CORES = 2


@dataclass(frozen=True)
class Design:
    name: str            # the ORFS DESIGN_NICKNAME: its results folder, and the data's name
    sources: tuple       # files the figures depend on, relative to ROOT or $FLOW_HOME/... (hashed
                         # into the data); the first is the Verilog
    clock: str
    resets: tuple        # active-low reset ports, held high while power is measured
    about: str
    resets_high: tuple = ()   # active-high reset ports, held low
    register_activity: bool = False   # total power with register outputs at ACTIVITY too (measure.tcl)
    top: str = ""        # the Verilog top module (DESIGN_NAME), when it is not the name
    setup_target: bool = True    # False: a clock the design does not meet with or without clustering
    constraint: str = ""         # the SDC whose clock the design claims, when it is not the one .sdc of sources

    @property
    def config(self) -> Path:
        return DESIGNS_DIR / self.name / "config.mk"

    @property
    def top_module(self) -> str:
        return self.top or self.name

    @property
    def verilog(self) -> Path:
        return source_path(self.sources[0])

    @property
    def claimed_sdc(self) -> str:
        sdcs = [self.constraint] if self.constraint else [s for s in self.sources if s.endswith(".sdc")]
        if len(sdcs) != 1:
            raise ClusterError(f"{self.name}: {len(sdcs)} constraint files among its sources; name one")
        return sdcs[0]


DESIGNS = {
    "rift_lanes": Design(
        "rift_lanes",
        ("tests/cases/clusters/rift_lanes.v", "block/orfs/designs/rift_lanes/config.mk",
         "block/orfs/designs/rift_lanes/constraint.sdc"),
        "clk", ("rst_n",),
        "Two 16-lane, 4-stage pipelines on one clock (64 D flops, 64 with asynchronous reset, "
        "32 inverters): `tests/cases/clusters/rift_lanes.v`"),
    "gcd_clusters": Design(
        "gcd_clusters",
        ("$FLOW_HOME/designs/src/gcd/gcd.v", "$FLOW_HOME/designs/sky130hd/gcd/constraint.sdc",
         "block/orfs/designs/gcd/config.mk", "block/orfs/designs/gcd_clusters/config.mk"),
        "clk", (),
        "OpenROAD-flow-scripts' gcd (a 16-bit GCD unit) as `make gcd` runs it on rift12t "
        "(`block/orfs/designs/gcd/config.mk`: sky130hd's knobs, its 1.1 ns clock), with taps by "
        "reach for the banks (`block/orfs/designs/gcd_clusters/config.mk`). Its registers have an "
        "enable, which yosys maps to a D flop behind a mux on rift12t; the 1.1 ns clock is not "
        "met on rift12t with or without clustering (see the gcd section), so setup slack is a "
        "figure here, not a target; power with data and register outputs at the activity below",
        resets_high=("reset",), register_activity=True, top="gcd", setup_target=False),
}


class ClusterError(Exception):
    pass


def variant(value: int) -> str:
    return f"cluster{value}"


def source_path(rel: str) -> Path:
    """A design source: relative to the repository, or to ORFS's as $FLOW_HOME/..."""
    if rel.startswith("$FLOW_HOME/"):
        return flow.flow_home() / rel.split("/", 1)[1]
    return ROOT / rel


def source_hashes(design: Design) -> dict:
    out = {}
    for rel in design.sources:
        path = source_path(rel)
        if not path.is_file():
            raise ClusterError(f"{path}: source of {design.name} missing")
        out[rel] = hashlib.sha256(path.read_bytes()).hexdigest()
    return out


# ---------------------------------------------------------------- reading what ORFS wrote

def liberty_flops(lib: Library) -> tuple[dict, dict]:
    """({cell: bits} of every flop, {cell: area} of every cell) of a Liberty file."""
    bits, area = {}, {}
    for name in lib.cells():
        cell = lib.cell(name)
        area[name] = float(cell.get("area", "0"))
        bank = cell.one("ff_bank")
        if bank is not None:
            bits[name] = int(float(bank.args[2]))
        elif cell.all("ff"):
            bits[name] = len(cell.all("ff"))
    return bits, area


INSTANCE = re.compile(r"^\s*(\\?\w+)\s+(\\?\S+)\s*\(", re.M)


def instances(netlist: Path) -> list[tuple[str, str]]:
    """(master, name) of every cell instance of a flat structural Verilog netlist."""
    try:
        text = netlist.read_text()
    except OSError as err:
        raise ClusterError(f"{netlist}: cannot read netlist ({err.strerror})") from None
    return [(m, n) for m, n in INSTANCE.findall(text) if m.lstrip("\\").startswith(f"{LIB}__")]


def unconnected_slots(netlist: Path, bits_of: dict) -> int:
    """Bank bits whose D<i> is connected to nothing. cluster_flops may put
    three flops in a 4-bit tray (its ILP allows a partly filled tray), and
    leaves the spare slot's D input floating."""
    count = 0
    for master, body in re.findall(r"^\s*\\?(\w+)\s+\\?\S+\s*\((.*?)\);", netlist.read_text(), re.M | re.S):
        if bits_of.get(master, 1) > 1:
            conns = {pin: net.strip() for pin, net in re.findall(r"\.(\w+)\(([^)]*)\)", body)}
            count += sum(1 for i in range(bits_of[master]) if not conns.get(f"D{i}"))
    return count


def last_int(pattern: str, path: Path, what: str) -> int:
    try:
        found = re.findall(pattern, path.read_text())
    except OSError as err:
        raise ClusterError(f"{path}: cannot read ({err.strerror})") from None
    if not found:
        raise ClusterError(f"{path}: no {what} found")
    return int(found[-1])


def elapsed_seconds(logs: Path) -> float:
    total = 0.0
    for log in sorted(logs.glob("*.log")):
        for m in re.finditer(r"^Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec", log.read_text(), re.M):
            total += int(m[1] or 0) * 3600 + int(m[2]) * 60 + float(m[3])
    if total == 0:
        raise ClusterError(f"{logs}: no stage elapsed times in the logs")
    return total


def power_groups(text: str, marker: str, where: str) -> dict:
    """{group: (internal, switching, leakage, total) W} of the report_power after a marker line."""
    if f"RIFT_POWER {marker}" not in text:
        raise ClusterError(f"{where}: no power report {marker}")
    block = text.split(f"RIFT_POWER {marker}", 1)[1]
    out = {}
    for m in re.finditer(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)",
                         block, re.M):
        if m[1] in out:
            break
        out[m[1]] = tuple(float(v) for v in m.group(2, 3, 4, 5))
    if "Total" not in out or "Clock" not in out:
        raise ClusterError(f"{where}: power report {marker} has no Total or Clock row")
    return out


def rift12t_lefs() -> tuple[Path, ...]:
    """The LEF the rift12t platform's runs read (block/orfs/rift12t/config.mk):
    the kit's tech LEF, then our cells'."""
    return (tech_file(flow.TECH_LEF_REL), require_file(flow.CELL_LEF, "LEF"))


# What measure.tcl may leave without parasitics, by what 6_final.odb says of
# the driver (rift.block.annotation.WIRELESS, which the demo block's sign-off
# shares): its pin has no net, or its net has no routed wire (NET LOADS). A
# driver with routed wires, one not in the database, or one annotated in
# part fails the measurement in measure.tcl itself. (A supply net is the
# demo block's kind: measure.tcl states none.)
WIRELESS = {kind: annotation.WIRELESS[kind] for kind in ("no_net", "unrouted")}


def read_annotation(text: str, where: str) -> dict:
    """{driver: what 6_final.odb says of it} of every driver measure.tcl names
    unannotated (its RIFT_UNANNOTATED lines), checked against the counts of
    OpenSTA's report that it printed (RIFT_ANNOTATION): a log without them,
    with a line short of the count, or naming a driver annotated in part or
    one with routed wires, fails."""
    counts = re.search(r"^RIFT_ANNOTATION unannotated (\d+) partial (\d+)$", text, re.M)
    if not counts:
        raise ClusterError(f"{where}: no parasitic annotation count (measure.tcl did not read the report)")
    out = {}
    for section, pin, kind, rest in re.findall(r"^RIFT_UNANNOTATED (\S+) (\S+) (\S+) ?(.*)$", text, re.M):
        template = WIRELESS.get(kind)
        if section != "unannotated" or template is None:
            raise ClusterError(f"{where}: {pin} ({section}, {kind} {rest}) without parasitics, "
                               f"and the measurement went on")
        if len(rest.split()) != template.count("{}"):
            raise ClusterError(f"{where}: RIFT_UNANNOTATED {section} {pin} {kind} {rest}: not understood")
        out[pin] = template.format(*rest.split())
    if len(out) != int(counts[1]) or int(counts[2]) != 0:
        raise ClusterError(f"{where}: OpenSTA reported {counts[1]} unannotated and {counts[2]} partially "
                           f"annotated drivers, measure.tcl named {len(out)}")
    return out


def annotation_problems(fig: dict, where: str) -> list[str]:
    """What is wrong with one run's record of the drivers its measurement
    left without parasitics: no record (measured before measure.tcl read the
    annotation), a count other than the drivers named, or a driver not
    explained as annotation.WIRELESS explains one (without a net, without
    routed wire)."""
    if "unannotated" not in fig or "unannotated_drivers" not in fig:
        return [f"{where}: no record of the drivers left without parasitics (measured before "
                f"measure.tcl read OpenSTA's annotation report: measure again)"]
    return annotation.record_problems(fig["unannotated"], fig["unannotated_drivers"], where)


def measure_power(design: Design, results: Path, lib: Path, work: Path,
                  lefs: tuple[Path, ...] | None = None) -> dict:
    """measure.tcl on one finished run: the flat routed netlist timed with
    the run's SPEF, 6_final.odb read beside it. lefs: the run's tech and cell
    LEF (None: rift12t's)."""
    lefs = rift12t_lefs() if lefs is None else lefs
    env = {**flow.environment(work), "ODB": str(results / "6_final.odb"), "LIBERTY": str(lib.resolve()),
           "NETLIST": str(results / "6_final.v"), "TOP": design.top_module,
           "LEFS": " ".join(str(Path(p).resolve()) for p in lefs),
           "SDC": str(results / "6_final.sdc"), "SPEF": str(results / "6_final.spef"),
           "CLOCK_PORT": design.clock, "RESET_PORTS": " ".join(design.resets),
           "RESET_HIGH_PORTS": " ".join(design.resets_high), "ACTIVITY": f"{ACTIVITY:g}",
           "REGISTER_ACTIVITY": "1" if design.register_activity else "0",
           "CLAIMED_SDC": str(source_path(design.claimed_sdc))}
    for key in ("ODB", "NETLIST", "SDC", "SPEF"):
        if not Path(env[key]).is_file():
            raise ClusterError(f"{env[key]}: missing; the ORFS run did not finish")
    for lef in env["LEFS"].split():
        if not Path(lef).is_file():
            raise ClusterError(f"{lef}: LEF missing")
    log = work / "measure.log"
    proc = run(["openroad", "-exit", "-no_init", str(MEASURE_TCL)], work, timeout=1800, log=log, env=env)
    failed = re.search(r"^RIFT_ERROR (.*)$", proc.stdout, re.M)
    if failed:
        raise ClusterError(f"{log}: {failed[1]}")
    if proc.returncode != 0:
        raise ClusterError(f"{log}: openroad failed: {flow.first_error(proc)}")
    if "RIFT_MEASURE DONE" not in proc.stdout:
        raise ClusterError(f"{log}: measure.tcl stopped early")
    unannotated = read_annotation(proc.stdout, str(log))
    still = power_groups(proc.stdout, "clock_only", str(log))
    active = power_groups(proc.stdout, "active", str(log))
    slack = {}
    for check in ("setup", "hold"):
        m = re.search(rf"RIFT_SLACK {check}\n.*?worst slack\s+\S*\s*(-?[\d.]+)", proc.stdout, re.S)
        if not m:
            raise ClusterError(f"{log}: no worst {check} slack")
        slack[f"{check}_slack"] = float(m[1])
    core = re.search(r"^RIFT_CORE (\S+) (\S+)$", proc.stdout, re.M)
    if not core:
        raise ClusterError(f"{log}: no core area")
    clock = {"constraint": design.claimed_sdc, "applied": {}, "claimed": {}}
    for what, name, period, ports in re.findall(r"^RIFT_CLOCK (applied|claimed) (\S+) (\S+) ?(.*)$",
                                                proc.stdout, re.M):
        clock[what][name] = {"period_ns": float(period), "ports": ports.split()}
    mw = 1e3
    return {**slack, "clock": clock, "core_area": float(core[1]) * float(core[2]),
            "clock_power": (still["Total"][0] + still["Total"][1]) * mw,
            "clock_tree_power": active["Clock"][3] * mw,
            "total_power": active["Total"][3] * mw,
            "unannotated_drivers": len(unannotated), "unannotated": unannotated}


def clock_problems(clock: dict, design: str) -> list[str]:
    """The clocks ORFS applied (measure_power's "clock", read back from
    OpenSTA) against those of the constraint the design claims, one line per
    difference; a constraint without a clock is one too."""
    out = []
    applied, claimed, where = clock["applied"], clock["claimed"], clock["constraint"]
    if not claimed:
        out.append(f"{design}: {where} defines no clock (or it was not read)")
    for name, want in claimed.items():
        got = applied.get(name)
        if got is None:
            out.append(f"{design}: clock {name} of {where} not applied (applied: {', '.join(applied) or 'none'})")
        elif abs(got["period_ns"] - want["period_ns"]) > 1e-6:
            out.append(f"{design}: clock {name} period {got['period_ns']:g} ns applied, "
                       f"{want['period_ns']:g} ns in {where}")
        elif got["ports"] != want["ports"]:
            out.append(f"{design}: clock {name} on {got['ports']} applied, on {want['ports']} in {where}")
    for name in sorted(set(applied) - set(claimed)):
        out.append(f"{design}: clock {name} applied, not in {where}")
    return out


def signoff(design: Design, results: Path, work: Path) -> dict:
    """Our block sign-off (rift.block.flow) on the routed ORFS result."""
    env = flow.environment(work)
    pwr_v = work / f"{design.top_module}.pwr.v"
    penv = {**env, "DEF": str(results / "6_final.def"), "PWR_V": str(pwr_v)}
    proc = flow.tool(["openroad", "-exit", "-no_init", str(PWR_NETLIST_TCL)], work, work / "pwr_netlist.log",
                     penv, what="openroad")
    if "RIFT_PWR_NETLIST DONE" not in proc.stdout or not pwr_v.is_file():
        raise ClusterError(f"{work / 'pwr_netlist.log'}: no netlist with power pins written")
    top = design.top_module
    paths = flow.magic_block(work / "signoff", results / "6_final.def", env, top=top)
    drc_dir = work / "signoff" / "drc"
    magic = magic_drc(paths["gds"], top, drc_dir)
    klayout = klayout_drc(paths["gds"], top, drc_dir, threads=NUM_CORES)
    lvs = flow.block_lvs(work / "signoff", paths["spice"], work, top=top)
    unfolded, _ = railfold.prove(paths["proof"], top, flow.GLOBAL_RAILS)
    for v in (magic + klayout)[:10]:
        print(f"[clusters]   {design.name}: DRC {v.rule} at {v.box}")
    return {"magic_drc": len(magic), "klayout_drc": len(klayout),
            "lvs": "match" if not lvs else "; ".join(lvs), "railfold": len(unfolded)}


def measure(design: Design, work: Path, value: int, lib_file: Path, do_signoff: bool) -> dict:
    sub = Path("rift12t") / design.name / variant(value)
    results, logs = (work / k / sub for k in ("results", "logs"))
    bits_of, area_of = liberty_flops(Library(lib_file))
    synth = [m for m, _ in instances(results / "1_2_yosys.v")]
    final = instances(results / "6_final.v")
    flop_bits = sum(bits_of.get(m, 0) for m in synth)
    final_flops = [m for m, _ in final if m in bits_of]
    unused = unconnected_slots(results / "6_final.v", bits_of)
    if sum(bits_of[m] for m in final_flops) - unused != flop_bits:
        raise ClusterError(f"{results / '6_final.v'}: {sum(bits_of[m] for m in final_flops)} flop bits, "
                           f"{unused} of them unconnected, the synthesized netlist has {flop_bits}")
    unknown = sorted({m for m, _ in final if m not in area_of})
    if unknown:
        raise ClusterError(f"{results / '6_final.v'}: cells not in {lib_file.name}: {', '.join(unknown)}")
    banks = {}
    for m in final_flops:
        if bits_of[m] > 1:
            banks[str(bits_of[m])] = banks.get(str(bits_of[m]), 0) + 1
    singles = sum(1 for m in final_flops if bits_of[m] == 1)
    def_text = (results / "6_final.def").read_text()
    cts_log = logs / "4_1_cts.log"
    fig = {
        "flops": flop_bits,
        "singles": singles,
        "unused_slots": unused,
        "banks": dict(sorted(banks.items(), key=lambda kv: int(kv[0]))),
        "in_banks": 100.0 * (flop_bits - singles) / flop_bits,
        "sinks": last_int(r'Clock net "[^"]+" has (\d+) sinks', cts_log, "clock sink count"),
        "cts_buffers": last_int(r"Created (\d+) clock buffers", cts_log, "clock buffer count"),
        "cts_loads": sum(1 for _, n in final if n.lstrip("\\").startswith("clkload")),
        "flop_area": sum(area_of[m] for m in final_flops),
        "cell_area": sum(area_of[m.lstrip("\\")] for m, _ in final),
        "taps": len(re.findall(rf"^\s*- \S+ {TAP_CELL}\b", def_text, re.M)),
        "route_drc": last_int(r"Number of violations = (\d+)", logs / "5_2_route.log", "route violation count"),
        "runtime": elapsed_seconds(logs),
    }
    mwork = work / "measure" / design.name / variant(value)
    mwork.mkdir(parents=True, exist_ok=True)
    power = measure_power(design, results, lib_file, mwork)
    fig.update({k: v for k, v in power.items() if k != "core_area"})
    if do_signoff:
        fig.update(signoff(design, results, mwork))
    return fig


# ---------------------------------------------------------------- running ORFS

def orfs(config: Path, work: Path, platform: str, name: str, flow_variant: str,
         settings: tuple = (), platform_dir: Path | None = PLATFORM_DIR) -> float:
    """One ORFS run of a design config from an empty FLOW_VARIANT; its wall
    time in seconds. platform_dir None: the platform ORFS ships (sky130hd)."""
    home = flow.flow_home()
    if not (home / "Makefile").is_file():
        raise ClusterError(f"FLOW_HOME={home}: no OpenROAD-flow-scripts Makefile there")
    for kind in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / kind / platform / name / flow_variant, ignore_errors=True)
    log = work / f"{platform}_{name}_{flow_variant}.make.log"
    cmd = ["make", "-C", str(home), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
           f"NUM_CORES={NUM_CORES}", f"FLOW_VARIANT={flow_variant}", *settings]
    if platform_dir is not None:
        cmd.append(f"PLATFORM_DIR={platform_dir}")
    start = time.monotonic()
    with open(log, "w") as out:
        proc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    if proc.returncode != 0:
        tail = [ln for ln in log.read_text().splitlines() if re.search(r"error", ln, re.I)][-3:]
        raise ClusterError(f"{log}: ORFS {name} on {platform} ({' '.join(settings) or flow_variant}) failed: "
                           f"{' / '.join(tail) or f'exit code {proc.returncode}'}")
    return wall


def run_orfs(design: Design, work: Path, value: int) -> float:
    """One rift12t run with CLUSTER_FLOPS=value; its wall time in seconds."""
    return orfs(design.config, work, "rift12t", design.name, variant(value), (f"CLUSTER_FLOPS={value}",))


# ---------------------------------------------------------------- the report

ANNOTATION_ROW = "drivers without parasitics (measure.tcl fails on one with routed wires)"


def annotation_summary(fig: dict) -> str:
    """The drivers a run's measurement left without parasitics, by what
    6_final.odb says of them."""
    kinds = [annotation.kind_of(w) for w in fig["unannotated"].values()]
    text = f"{len(kinds)}: {kinds.count('no_net')} without a net, {kinds.count('unrouted')} on nets without routed wire"
    return text + (f", {kinds.count('supply')} on supply nets" if "supply" in kinds else "")


def bank_rows(runs: dict) -> list[str]:
    return sorted({w for fig in runs.values() for w in fig["banks"]}, key=int)


def figure_rows(runs: dict) -> list[tuple[str, object]]:
    """(label, how to show a run's figure) in report order."""
    rows = [("flop bits, synthesized", lambda f: f"{f['flops']}"),
            ("single-bit flops after clustering", lambda f: f"{f['singles']}")]
    for width in bank_rows(runs):
        rows.append((f"{width}-bit banks", lambda f, w=width: f"{f['banks'].get(w, 0)}"))
    rows += [
        ("bank bits left unconnected (D floating)", lambda f: f"{f['unused_slots']}"),
        ("flop bits in banks (%)", lambda f: f"{f['in_banks']:.1f}"),
        ("clock sinks", lambda f: f"{f['sinks']}"),
        ("CTS buffers", lambda f: f"{f['cts_buffers']}"),
        ("CTS dummy loads", lambda f: f"{f['cts_loads']}"),
        ("clock power, data still (mW)", lambda f: f"{f['clock_power']:.4f}"),
        ("clock tree power, OpenSTA Clock group (mW)", lambda f: f"{f['clock_tree_power']:.4f}"),
        (f"total power, data activity {ACTIVITY:g} (mW)", lambda f: f"{f['total_power']:.4f}"),
        ("flop area (um^2)", lambda f: f"{f['flop_area']:.1f}"),
        ("cell area, no taps or fillers (um^2)", lambda f: f"{f['cell_area']:.1f}"),
        ("tap cells", lambda f: f"{f['taps']}"),
        ("worst setup slack, tt (ns)", lambda f: f"{f['setup_slack']:.2f}"),
        ("worst hold slack, tt (ns)", lambda f: f"{f['hold_slack']:.2f}"),
        (ANNOTATION_ROW, annotation_summary),
        ("detailed-route violations", lambda f: f"{f['route_drc']}"),
        ("Magic drc(full) errors, merged GDS", lambda f: f"{f['magic_drc']}"),
        ("KLayout deck items, merged GDS", lambda f: f"{f['klayout_drc']}"),
        ("netgen LVS", lambda f: f"{f['lvs']}"),
        ("rail-fold proof: rails joined only by name", lambda f: f"{f['railfold']}"),
        ("ORFS run time, sum of stages (s)", lambda f: f"{f['runtime']:.0f}"),
    ]
    return rows


def change(runs: dict, key: str) -> str:
    before, after = runs["0"][key], runs["1"][key]
    return f"{100 * (after - before) / before:+.1f} %"


def section(data: dict) -> str:
    runs = data["runs"]
    lines = [f"## {data['design']}", "", data["about"] + ".", "",
             "| figure | CLUSTER_FLOPS=0 | CLUSTER_FLOPS=1 |", "|---|---|---|"]
    for label, show in figure_rows(runs):
        lines.append(f"| {label} | {show(runs['0'])} | {show(runs['1'])} |")
    lines += ["", f"With clustering: clock power {change(runs, 'clock_power')}, flop area "
                  f"{change(runs, 'flop_area')}, total power {change(runs, 'total_power')}, cell area "
                  f"{change(runs, 'cell_area')}. Tools: {data['tools']}.", ""]
    return "\n".join(lines)


HEADER = f"""# Blocks through ORFS

Written by `make clusters` (`python3 -m rift.block.clusters`) and `make gcd`
(`python3 -m rift.block.gcd`), which run OpenROAD-flow-scripts on the
`block/orfs/rift12t` platform and keep the figures in
`reports/blocks/<design>.json`, from which this file is rendered.
`make clusters` runs each of its designs twice, with `CLUSTER_FLOPS=0` and
`=1` (OpenROAD's `cluster_flops` after global placement, which puts the
`ff_bank` cells in: docs/flops.md); there taps go in by latch-up reach after
placement (platform `RIFT_TAPS=reach`), since `dffr4_1` is wider than the
gap of a fixed tap grid. `make gcd` runs ORFS's gcd on rift12t and on ORFS's
sky130hd platform at the same clock.

- Power and slack: OpenSTA inside openroad (`block/orfs/measure.tcl`) on
  the flat routed netlist `6_final.v` with its OpenRCX SPEF, tt Liberty,
  propagated clock, at the design's clock period. `6_final.odb` (with
  `OPENROAD_HIERARCHICAL=1` it keeps the module hierarchy, and timed
  itself it left drivers of routed nets crossing into or lying inside a
  module without parasitics: 64 of gcd's on rift12t) is read beside it
  for the core box and the routed wires:
  each driver OpenSTA reports unannotated is named with what the database
  says of it, and the measurement fails on one whose net has routed wires.
  *Clock power* is internal plus switching power with every data input
  still (`set_power_activity -activity 0`): the clock tree, the clock nets
  and the flops' clock pins. *Total power* sets every data input to {ACTIVITY:g}
  transitions per clock period (`set_power_activity -input_ports ...
  -activity {ACTIVITY:g}`), resets held inactive (activity 0, duty 1 for
  an active-low reset, duty 0 for an active-high one), and includes leakage. The *Clock group* is OpenSTA's own split (clock-tree
  cells and their nets only).
- Areas of the clustering runs are Liberty areas of the final netlist's
  cells (taps and fillers are not in it); flop bits count one per `ff`
  group and N per `ff_bank`. The gcd comparison takes ORFS's own final
  cell type report (`6_report.log`) without its fill cells (for rift12t
  fill and decap, both CORE SPACER), so taps and buffers count on both
  platforms alike.
- Sign-off is the repository's own (`rift.block.flow`) on the routed DEF:
  Magic `drc(full)` and the kit KLayout deck on the GDS merged from our
  Magic views, netgen LVS against the routed netlist with power pins, and
  the rail-fold proof.
- Run time is the sum of the ORFS stages' elapsed times on a shared
  machine: a loaded machine stretches it.
"""


def render(datas: list[dict]) -> str:
    from rift.block import gcd      # its sections compare platforms, not clustering runs
    def one(data):
        return gcd.section(data) if data.get("kind") == gcd.KIND else section(data)
    return HEADER + "\n" + "\n".join(one(d) for d in sorted(datas, key=lambda d: d["design"]))


def cluster_data(datas: list[dict]) -> list[dict]:
    """The clustering runs among all block data (the others compare platforms)."""
    return [d for d in datas if d["design"] in DESIGNS]


def load_data(data_dir: Path = DATA_DIR) -> list[dict]:
    files = sorted(data_dir.glob("*.json"))
    if not files:
        raise ClusterError(f"{data_dir}: no design data (run make clusters)")
    out = []
    for path in files:
        try:
            out.append(json.loads(path.read_text()))
        except (OSError, json.JSONDecodeError) as err:
            raise ClusterError(f"{path}: cannot read design data ({err})") from None
    return out


def tool_versions() -> str:
    def first(cmd):
        proc = subprocess.run(cmd, capture_output=True, text=True)
        return (proc.stdout or proc.stderr).strip().splitlines()[0]
    return f"OpenROAD {first(['openroad', '-version'])}, {first(['yosys', '-V']).split(' (')[0]}"


# ---------------------------------------------------------------- driver

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "clusters")
    ap.add_argument("--designs", nargs="+", choices=sorted(DESIGNS), default=sorted(DESIGNS))
    ap.add_argument("--render", action="store_true", help="only render reports/blocks.md from the data")
    ap.add_argument("--no-signoff", action="store_true", help="skip the block DRC/LVS (the data then lacks them)")
    args = ap.parse_args(argv)
    try:
        if not args.render:
            require_kit()
            work = args.work.resolve()
            work.mkdir(parents=True, exist_ok=True)
            lib_file = lib_path(flow.LIB_DIR, next(iter(corners())))
            for name in args.designs:
                design = DESIGNS[name]
                data = {"design": name, "about": design.about, "sources": source_hashes(design),
                        "activity": ACTIVITY, "tools": tool_versions(), "runs": {}}
                for value in VARIANTS:
                    print(f"[clusters] {name} CLUSTER_FLOPS={value}: ORFS ...", flush=True)
                    wall = run_orfs(design, work, value)
                    print(f"[clusters] {name} CLUSTER_FLOPS={value}: ORFS done ({wall:.0f} s); measuring"
                          f"{'' if args.no_signoff else ' and signing off'} ...", flush=True)
                    fig = measure(design, work, value, lib_file, not args.no_signoff)
                    data["runs"][str(value)] = fig
                    print(f"[clusters] {name} CLUSTER_FLOPS={value}: {fig['singles']} single-bit flops, banks "
                          f"{fig['banks']}, clock power {fig['clock_power']:.4f} mW, flop area "
                          f"{fig['flop_area']:.1f} um2, route violations {fig['route_drc']}", flush=True)
                if args.no_signoff:
                    print(f"[clusters] {name}: --no-signoff, data not written", flush=True)
                    continue
                write_atomic(json.dumps(data, indent=1, sort_keys=True) + "\n", DATA_DIR / f"{name}.json")
        write_atomic(render(load_data()), REPORT)
        print(f"[clusters] wrote {REPORT.relative_to(ROOT)}")
    except (ClusterError, flow.FlowError, CheckError, LibertyError, railfold.RailFoldError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
