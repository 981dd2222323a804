"""The demo block, from Verilog to a signed-off layout, one visible step at a time.

Each step runs a script a person can run by hand with the same environment
(block/*.tcl); this module only sets that environment from the rule table
and the block settings below, runs the steps in order, and reads their
results:

  synth     yosys -c block/synth.tcl                   -> BUILD/rift_demo.syn.v
  pnr       openroad -exit -no_init block/pnr.tcl      -> BUILD/pnr/ (DEF, SPEF, netlists)
  sta       sta -no_init -exit block/sta.tcl, at every Liberty corner: setup, hold and every
            pin's max slew and capacitance (timing_problems), and the constraints as OpenSTA
            applied them against the block's promise, block/rift_demo.spec.toml (spec_problems);
            a driver the SPEF left without parasitics whose net the routed DEF gives routed
            wires fails the run (judge_annotation)
  signoff   magic block/magic_block.tcl (merged GDS, LVS and rail-proof extractions),
            Magic drc(full) and the kit KLayout deck on the merged GDS, netgen LVS
            against the P&R netlist with power pins, the rail-fold proof
  fault     the same block with one rail's straps removed: the proof must name it

When every step ran and passed, the block's figures go to reports/block.json
and reports/block.md (tests/test_block.py holds a fresh run to them).

    python3 -m rift.block.flow [--build build/block] [--steps synth pnr sta signoff fault]
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from rift.block import annotation, railfold
from rift.char.run import lib_path
from rift.char.settings import corners
from rift.checks.klayout_drc import klayout_drc
from rift.checks.lvs import ZERO_OHM, fold_zero_ohm_shorts, read_verdict, spice_lines
from rift.checks.magic_drc import magic_drc
from rift.checks.pdk import CheckError, MAGICRC, pdk_name, pdk_root, require_file, require_kit, run, tech_file
from rift.rules.table import TEMPLATE, max_tap_pitch, row_height
from rift.views.files import write_atomic

ROOT = Path(__file__).resolve().parents[2]
BLOCK_DIR = ROOT / "block"
DESIGN = ROOT / "tests" / "cases" / "block" / "rift_demo.v"
TOP = "rift_demo"
# The block's promise (the README's values), apart from the flow's inputs (BLOCK, the SDC):
# what the tools applied is read back and compared with it.
SPEC = BLOCK_DIR / f"{TOP}.spec.toml"
LIB_DIR = ROOT / "lib"
CELL_LEF = ROOT / "lef" / "rift12t.lef"
SCHEMATICS = ROOT / "schematics"
ADDER_MAP = BLOCK_DIR / "orfs" / "rift12t" / "cells_adders.v"     # the ORFS platform's, shared
TECH_LEF_REL = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
RCX_RULES_REL = "platforms/sky130hd/rcx_patterns.rules"     # under $FLOW_HOME
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
GLOBAL_RAILS = ("VGND", "VPWR")
# Cells without devices: netgen ignores them on both sides (the kit's setup
# does the same for its fill and tap cells). Decap and diode cells may be
# merged in parallel, as the kit allows for its own.
IGNORED_CELLS = r"^%s__(fill|tap)_[0-9]+$" % TEMPLATE["library"]
PARALLEL_CELLS = r"^%s__(decap|diode)_[0-9]+$" % TEMPLATE["library"]

# Block choices (not process rules): the floorplan, the power grid, the clock.
BLOCK = {
    "utilization": 30,            # percent of the core the cells take before fillers; at 35 the
                                  # square core (74 um) was narrower than dffr8_1 (75.0 um)
    "place_density": 0.6,
    "margin_rows": 2,             # core margin, in rows (IFP-0028: whole rows and sites)
    "margin_sites": 10,
    "strap_width_um": 1.6,        # met4 straps
    "strap_pitch_um": 27.6,
    "strap_offset_um": 6.9,
    "clock_period_ns": 4.0,
    "repair_margin_percent": 10,  # of the slew and capacitance limits, kept free by repair_design
                                  # after placement for what routing adds to the estimate
}
# The fault: every via from the grid to this VGND followpin rail (counted
# from the bottom of the core) is removed, so the two rows that share it
# reach VGND only through their taps, the well and other rows.
FAULT_RAIL = ("VGND", 2)


class FlowError(Exception):
    pass


def um(nm: int) -> str:
    return f"{nm / 1000:g}"


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", DEFAULT_FLOW_HOME))


def grid_environment() -> dict:
    """Row, rail, strap and tap numbers for any flow on rift12t (also read by
    the ORFS platform's config.mk through --print-grid)."""
    return {
        "SITE": TEMPLATE["site"],
        "RAIL_WIDTH": um(TEMPLATE["rail_width"]),
        "STRAP_WIDTH": f"{BLOCK['strap_width_um']:g}",
        "STRAP_PITCH": f"{BLOCK['strap_pitch_um']:g}",
        "STRAP_OFFSET": f"{BLOCK['strap_offset_um']:g}",
        # OpenROAD's tapcell checkerboard puts taps 2 x distance apart in a row
        "TAP_DISTANCE": um(max_tap_pitch() // 2),
    }


def environment(build: Path) -> dict:
    tt = next(iter(corners()))
    env = dict(os.environ)
    env.update({
        "PYTHON": sys.executable,
        "PYTHONPATH": str(ROOT),
        "BLOCK_DIR": str(BLOCK_DIR),
        "DESIGN": str(DESIGN),
        "TOP": TOP,
        "TECH_LEF": str(tech_file(TECH_LEF_REL)),
        "CELL_LEF": str(require_file(CELL_LEF, "LEF")),
        "LIBERTY": str(require_file(lib_path(LIB_DIR, tt), "Liberty")),
        "SDC": str(BLOCK_DIR / f"{TOP}.sdc"),
        "ADDER_MAP": str(require_file(ADDER_MAP, "adder map")),
        "RCX_RULES": str(require_file(flow_home() / RCX_RULES_REL, "OpenRCX rules (set FLOW_HOME)")),
        "FLOW_HOME": str(flow_home()),
        **grid_environment(),
        "UTILIZATION": str(BLOCK["utilization"]),
        "PLACE_DENSITY": str(BLOCK["place_density"]),
        "CORE_MARGIN_Y": um(BLOCK["margin_rows"] * row_height()),
        "CORE_MARGIN_X": um(BLOCK["margin_sites"] * TEMPLATE["site_width"]),
        "CLOCK_PERIOD": f"{BLOCK['clock_period_ns']:g}",
        "REPAIR_MARGIN": f"{BLOCK['repair_margin_percent']:g}",
        "LIBERTY_CORNERS": " ".join(f"{c} {{{require_file(lib_path(LIB_DIR, c), 'Liberty')}}}" for c in corners()),
        "NETLIST": str(build / f"{TOP}.syn.v"),
        "OUT": str(build / "pnr"),
        "THREADS": str(len(os.sched_getaffinity(0))),
    })
    return env


def first_error(proc) -> str:
    """The first line of a failed step's output that names an error, else its exit code."""
    return next((ln for ln in proc.stdout.splitlines() if re.search(r"ERROR|Error|error", ln)),
                f"exit code {proc.returncode}").strip()


def tool(cmd, cwd: Path, log: Path, env: dict, timeout=1800, what=None):
    """Run one step; a non-zero exit fails with the log's first error line."""
    proc = run(cmd, cwd=cwd, timeout=timeout, log=log, env=env)
    if proc.returncode != 0:
        raise FlowError(f"{log}: {what or cmd[0]} failed: {first_error(proc)}")
    return proc


# ---------------------------------------------------------------- steps

def synth(build: Path, env: dict) -> None:
    env = {**env, "OUT": env["NETLIST"]}
    tool(["yosys", "-q", "-c", str(BLOCK_DIR / "synth.tcl"), "-l", str(build / "synth.log")],
         build, build / "synth.stdout.log", env, what="yosys")


def pnr(build: Path, env: dict) -> dict:
    proc = tool(["openroad", "-exit", "-no_init", str(BLOCK_DIR / "pnr.tcl")], build,
                build / "pnr.log", env, what="openroad")
    out = Path(env["OUT"])
    # The router's own count after its last iteration.
    counts = re.findall(r"Number of violations = (\d+)\.", proc.stdout)
    if not counts:
        raise FlowError(f"{build / 'pnr.log'}: detailed route reported no violation count")
    violations = int(counts[-1])
    area = re.search(r"Design area (\S+) um\^2 (\S+)% utilization", proc.stdout)
    taps = re.search(r"taps: (\d+) tap cells", proc.stdout)
    antenna = re.search(r"Found (\d+) net violations", proc.stdout)
    if not (area and taps and antenna):
        raise FlowError(f"{build / 'pnr.log'}: area, tap or antenna summary missing")
    def_text = (out / f"{TOP}.def").read_text()
    return {"route_violations": violations, "area_um2": float(area[1]), "utilization": float(area[2]),
            "taps": int(taps[1]), "antenna_violations": int(antenna[1]),
            "die": re.search(r"DIEAREA \( (\S+) (\S+) \) \( (\S+) (\S+) \)", def_text).groups(),
            "dbu_per_um": int(re.search(r"UNITS DISTANCE MICRONS (\d+) ;", def_text)[1])}


# The limit checks OpenSTA reports per pin: (report title, unit, its name in sta.tcl's counts).
LIMIT_CHECKS = (("max slew", "ns", "max_slew"), ("max capacitance", "pF", "max_capacitance"),
                ("max fanout", "", "max_fanout"))
# Checks our Liberty sets a limit for on every pin (default_max_transition, each
# output's max_capacitance): a run that checked no pin for one of them was not read.
REQUIRED_CHECKS = ("max slew", "max capacitance")
CHECK_ROW = re.compile(r"^(\S+)\s+(-?[\d.]+(?:e[-+]?\d+)?)\s+(-?[\d.]+(?:e[-+]?\d+)?)\s+"
                       r"(-?[\d.]+(?:e[-+]?\d+)?) \((MET|VIOLATED)\)$")


def read_limit_checks(text: str, where: str) -> dict:
    """{check title: [(pin, limit, value)]} of every pin sta.tcl listed between
    its markers. Every line there must be a title, a header, a rule, a row or
    blank, and the rows marked VIOLATED must number what OpenSTA counted."""
    m = re.search(r"^RIFT_STA checks begin\n(.*?)^RIFT_STA checks end$", text, re.M | re.S)
    if not m:
        raise FlowError(f"{where}: no limit-check report")
    titles = {t for t, _, _ in LIMIT_CHECKS}
    checks = {t: [] for t in titles}
    marked = {t: 0 for t in titles}
    title = None
    for n, line in enumerate(m.group(1).splitlines(), 1):
        line = line.strip()
        row = CHECK_ROW.match(line)
        if line in titles:
            title = line
        elif not line or set(line) == {"-"} or re.match(r"^Pin\s+Limit\s+\w+\s+Slack$", line):
            continue
        elif row and title:
            checks[title].append((row[1], float(row[2]), float(row[3])))
            marked[title] += row[5] == "VIOLATED"
        else:
            raise FlowError(f"{where}: limit-check report line {n} not understood: {line!r}")
    for title, _, name in LIMIT_CHECKS:
        counted = re.search(rf"^RIFT_STA violations {name} (\d+)$", text, re.M)
        if not counted:
            raise FlowError(f"{where}: no {title} violation count")
        if int(counted[1]) != marked[title]:
            raise FlowError(f"{where}: {title}: {marked[title]} rows marked VIOLATED, OpenSTA counts {counted[1]}")
    return checks


def read_sta(text: str, where: str) -> dict:
    """One sta.tcl run: slack, every pin's limit checks, what it read, and
    with a SPEF OpenSTA's report of the drivers it left without parasitics
    (annotation.read_report; None without a SPEF, where sta.tcl reports
    none)."""
    if "RIFT_STA done" not in text:
        raise FlowError(f"{where}: sta.tcl stopped early")
    warnings = [ln for ln in text.splitlines() if re.match(r"(Warning|Error)", ln)]
    if warnings:
        raise FlowError(f"{where}: {warnings[0]}")
    found = dict(re.findall(r"^RIFT_STA (setup_wns|hold_wns|spef|corner) (.+)$", text, re.M))
    if "setup_wns" not in found or "hold_wns" not in found:
        raise FlowError(f"{where}: no slack reported")
    if "spef" not in found:
        raise FlowError(f"{where}: sta.tcl did not say which SPEF it read")
    spef = None if found["spef"] == "none" else found["spef"]
    reports = re.findall(r"^RIFT_STA annotation begin\n(.*?)^RIFT_STA annotation end$", text, re.M | re.S)
    if spef is None and reports:
        raise FlowError(f"{where}: an annotation report, and no SPEF read")
    if spef is not None and len(reports) != 1:
        raise FlowError(f"{where}: read {spef} and printed {len(reports)} parasitic annotation reports, not one")
    try:
        report = annotation.read_report(reports[0], where) if spef else None
    except annotation.AnnotationError as err:
        raise FlowError(str(err)) from None
    return {"setup_wns": float(found["setup_wns"]), "hold_wns": float(found["hold_wns"]),
            "checks": read_limit_checks(text, where),
            "liberty": re.findall(r"^RIFT_STA liberty (\S+) (.+)$", text, re.M),
            "spef": spef, "annotation_report": report,
            # the clock mode OpenSTA timed the reported paths with, in its own words
            "clock_network": sorted(set(re.findall(r"clock network delay \((ideal|propagated)\)", text))),
            "ports": {d: re.findall(rf"^RIFT_STA port {d} (\S+)$", text, re.M) for d in ("input", "output")}}


# What a run without a SPEF records in place of its drivers left without parasitics.
NO_SPEF = "not judged: no SPEF read, every load is the pins' and the SDC's"


def judge_annotation(report: dict, corner: str, spef: str, routed: Path, where: str) -> dict:
    """{driver: why} of the drivers a corner's run left without parasitics
    (report: read_sta's), each explained by what the routed DEF the SPEF
    was extracted from holds of it (annotation.judge). One whose net has
    routed wires, one the DEF lacks, or one annotated in part fails, in one
    line naming the corner, the SPEF and each such driver."""
    try:
        held = annotation.RoutedDef.read(routed.read_text(), str(routed))
    except OSError as err:
        raise FlowError(f"{corner}: {routed}: cannot read the routed DEF ({err.strerror})") from None
    except annotation.AnnotationError as err:
        raise FlowError(f"{corner}: {err}") from None
    allowed, bad = annotation.judge(report, held.facts, str(routed))
    if bad:
        raise FlowError(f"{corner}: {spef} leaves {len(bad)} driver(s) with routed wires without parasitics: "
                        f"{', '.join(bad)} ({where})")
    return allowed


def sta_run(work: Path, env: dict, corner: str, netlist: Path, sdc: Path, spef: Path | None,
            routed: Path | None = None) -> dict:
    """block/sta.tcl on one netlist at one Liberty corner, read by read_sta;
    also the constraints as OpenSTA applied them (read_applied_sdc). With a
    SPEF, routed is the routed DEF it was extracted from, and the drivers
    left without parasitics are judged against it ("unannotated": {driver:
    why}; judge_annotation fails the run on one with routed wires). No
    SPEF (the loads are the pins' and the SDC's alone: a netlist before
    routing, the filed case c-blockslew) is an input of its own: nothing is
    annotated, so nothing is judged ("unannotated" None, "annotation"
    NO_SPEF)."""
    if spef is not None and routed is None:
        raise FlowError(f"{corner}: SPEF {spef} without the routed DEF it was extracted from: "
                        f"which drivers may be left without parasitics cannot be judged")
    if spef is None and routed is not None:
        raise FlowError(f"{corner}: routed DEF {routed} without its SPEF")
    applied = work / f"applied_{corner}.sdc"
    applied.unlink(missing_ok=True)
    cenv = {**env, "LIBERTY": str(require_file(lib_path(LIB_DIR, corner), "Liberty")), "NETLIST": str(netlist),
            "SDC": str(sdc), "SPEF": str(spef) if spef else "", "CORNER": corner, "APPLIED_SDC": str(applied)}
    log = work / f"sta_{corner}.log"
    proc = tool(["sta", "-no_init", "-exit", str(BLOCK_DIR / "sta.tcl")], work, log, cenv, what="sta")
    result = read_sta(proc.stdout, str(log))
    if not applied.is_file():
        raise FlowError(f"{log}: sta.tcl wrote no {applied.name}")
    result["applied"] = read_applied_sdc(applied.read_text(), str(applied))
    report = result.pop("annotation_report")
    if spef is None:
        result["unannotated"], result["annotation"] = None, NO_SPEF
    else:
        result["unannotated"] = judge_annotation(report, corner, str(spef), routed, str(log))
        result["annotation"] = f"{spef} judged against {routed}"
    return result


def sta(build: Path, env: dict, corner_names=None) -> dict:
    """The routed block timed on its SPEF at every Liberty corner, its
    annotation judged against the routed DEF pnr.tcl wrote with it."""
    out = Path(env["OUT"])
    return {corner: sta_run(build, env, corner, out / f"{TOP}.v", Path(env["SDC"]), out / f"{TOP}.spef",
                            out / f"{TOP}.def")
            for corner in (corner_names or corners())}


PORTS = re.compile(r"\[get_ports \{([^}]*)\}\]$")
CLOCK_REF = re.compile(r"-clock \[get_clocks \{([^}]*)\}\]")
NUMBER = r"(-?[\d.]+(?:e[-+]?\d+)?)"


def read_applied_sdc(text: str, where: str) -> dict:
    """The constraints OpenSTA wrote back (write_sdc after read_sdc), by kind
    and port. A command this reader does not know is kept in "other", so a
    constraint the promise does not name (a derate, a limit) is seen."""
    out = {"clocks": {}, "propagated": [], "input_delay": {}, "output_delay": {}, "load": {},
           "driving_cell": {}, "other": []}
    for n, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#") or line.startswith("current_design "):
            continue
        cmd = line.split()[0]
        ports = PORTS.search(line)
        names = ports[1].split() if ports else []
        flags = tuple(sorted(f for f in ("-rise", "-fall", "-min", "-max", "-clock_fall") if f" {f} " in line))
        if cmd == "create_clock" and ports:
            m = re.match(rf"create_clock -name (\S+) -period {NUMBER}(?: -waveform \{{([^}}]*)\}})? ", line)
            if not m:
                raise FlowError(f"{where}:{n}: create_clock not understood: {line}")
            out["clocks"][m[1]] = {"period": float(m[2]), "ports": names, "waveform": m[3]}
        elif cmd == "set_propagated_clock" and re.fullmatch(r"set_propagated_clock \[get_clocks \{[^}]*\}\]", line):
            out["propagated"] += re.search(r"\{([^}]*)\}", line)[1].split()
        elif cmd in ("set_input_delay", "set_output_delay") and ports:
            m = re.match(rf"{cmd} {NUMBER} ", line)
            clock = CLOCK_REF.search(line)
            if not (m and clock):
                raise FlowError(f"{where}:{n}: {cmd} not understood: {line}")
            for name in names:
                out[cmd[4:]].setdefault(name, []).append((float(m[1]), clock[1], flags))
        elif cmd == "set_load" and ports and re.match(rf"set_load -pin_load {NUMBER} \[", line):
            for name in names:
                out["load"].setdefault(name, []).append((float(line.split()[2]), flags))
        elif cmd == "set_driving_cell" and ports:
            m = re.match(r"set_driving_cell -lib_cell (\S+) -pin \{(\S+)\} -input_transition_rise "
                         rf"{NUMBER} -input_transition_fall {NUMBER} \[", line)
            if not m:
                raise FlowError(f"{where}:{n}: set_driving_cell not understood: {line}")
            for name in names:
                out["driving_cell"].setdefault(name, []).append((m[1], m[2], float(m[3]), float(m[4])))
        else:
            out["other"].append(line)
    return out


# Keys of a block's promise (block/rift_demo.spec.toml) that spec_problems compares.
SPEC_KEYS = ("clock_port", "clock_period_ns", "clock_mode", "input_delay_fraction_of_period", "output_delay_fraction_of_period",
             "driving_cell", "driving_pin", "output_load_pf", "liberty_corners", "max_transition_ns",
             "setup_and_hold_met_at", "rc_corner_of")
# A clock is timed ideal unless set_propagated_clock names it.
CLOCK_MODES = ("ideal", "propagated")
# Values are written back with 6 digits (sta.tcl: write_sdc -digits 6, the check report's -digits 6).
WRITTEN = 1e-6


def read_spec(path: Path) -> dict:
    """A block's promise; a key spec_problems does not know is an error."""
    try:
        spec = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise FlowError(f"{path}: cannot read the promise ({err})") from None
    unknown = sorted(set(spec) - set(SPEC_KEYS))
    if unknown:
        raise FlowError(f"{path}: keys not compared with anything: {', '.join(unknown)}")
    if spec.get("clock_mode", "ideal") not in CLOCK_MODES:
        raise FlowError(f"{path}: clock_mode {spec['clock_mode']!r}, not one of {', '.join(CLOCK_MODES)}")
    return spec


def spec_problems(sta_results: dict, spec: dict, rc: dict | None = None, top: str = TOP) -> list[str]:
    """What the tools applied (sta_results: each corner's sta_run, read back
    from OpenSTA; rc: the extraction corner of each SPEF, from the P&R log)
    against a block's promise, one line per difference."""
    out = []
    say = out.append

    def differs(a, b):
        return abs(a - b) > WRITTEN

    promised = spec.get("liberty_corners", [])
    for corner in sorted(set(promised) - set(sta_results)):
        say(f"{corner}: promised, not timed")
    for corner in sorted(set(sta_results) - set(promised)) if "liberty_corners" in spec else ():
        say(f"{corner}: timed, not promised")
    for corner in sorted(set(spec.get("setup_and_hold_met_at", [])) - set(sta_results)):
        say(f"{corner}: setup and hold promised there, not timed")
    for corner, s in sta_results.items():
        a = s["applied"]
        at = f"{corner}:"
        if "liberty_corners" in spec:
            want = lib_path(LIB_DIR, corner).resolve()
            libs = [(name, Path(f).resolve()) for name, f in s["liberty"]]
            if libs != [(want.stem, want)]:
                say(f"{at} read Liberty {', '.join(f'{n} ({f})' for n, f in libs) or 'none'}, not {want}")
        for line in a["other"]:
            say(f"{at} applied a constraint the promise does not name: {line}")
        clocks = a["clocks"]
        period = None
        if len(clocks) != 1:
            say(f"{at} {len(clocks)} clocks applied ({', '.join(clocks)}), the promise has one")
        else:
            (name, clock), = clocks.items()
            period = clock["period"]
            if "clock_port" in spec and clock["ports"] != [spec["clock_port"]]:
                say(f"{at} clock {name} on {clock['ports']}, promised on {spec['clock_port']}")
            if "clock_period_ns" in spec and differs(period, spec["clock_period_ns"]):
                say(f"{at} clock period {period:g} ns applied, {spec['clock_period_ns']:g} ns promised")
            if clock["waveform"] is not None:
                say(f"{at} clock waveform {{{clock['waveform']}}} applied, the promise has none")
        if "clock_mode" in spec:
            want = spec["clock_mode"]
            for name in sorted(clocks):
                got = "propagated" if name in a["propagated"] else "ideal"
                if got != want:
                    say(f"{at} clock {name} {got}, {want} promised")
            for name in sorted(set(a["propagated"]) - set(clocks)):
                say(f"{at} set_propagated_clock on {name}, which is not a clock applied")
            for got in s["clock_network"]:
                if got != want:
                    say(f"{at} paths reported on a clock network timed {got}, {want} promised")
        clock_ports = [p for c in clocks.values() for p in c["ports"]]
        ios = (("input_delay", "input", "input_delay_fraction_of_period"),
               ("output_delay", "output", "output_delay_fraction_of_period"))
        for kind, direction, key in ios:
            if key not in spec or period is None:
                continue
            want = spec[key] * spec.get("clock_period_ns", period)
            for port in s["ports"][direction]:
                if port in clock_ports:
                    if a[kind].get(port):
                        say(f"{at} {kind.replace('_', ' ')} on the clock port {port}")
                    continue
                got = a[kind].get(port, [])
                if len(got) != 1 or got[0][2] or got[0][1] not in clocks or differs(got[0][0], want):
                    shown = ", ".join(" ".join([f"{v:g}", *f]) for v, _, f in got) or "none"
                    say(f"{at} {direction} {port}: {kind.replace('_', ' ')} {shown} ns applied, "
                        f"{want:g} ns ({spec[key]:g} of the period) promised")
        if "driving_cell" in spec or "driving_pin" in spec:
            for port in s["ports"]["input"]:
                got = [(c, p) for c, p, _, _ in a["driving_cell"].get(port, [])]
                want = [(spec.get("driving_cell"), spec.get("driving_pin"))]
                if got != want:
                    say(f"{at} input {port}: driving cell {got or 'none'} applied, {want} promised")
        if "output_load_pf" in spec:
            for port in s["ports"]["output"]:
                got = a["load"].get(port, [])
                if len(got) != 1 or got[0][1] or differs(got[0][0], spec["output_load_pf"]):
                    say(f"{at} output {port}: load {got or 'none'} pF applied, {spec['output_load_pf']:g} pF promised")
        if "max_transition_ns" in spec:
            rows = s["checks"]["max slew"]
            if not rows:
                say(f"{at} no pin checked for max slew")
            off = [(pin, lim) for pin, lim, _ in rows if differs(lim, spec["max_transition_ns"])]
            if off:
                say(f"{at} max slew limit {off[0][1]:g} ns at {off[0][0]} (and {len(off) - 1} more pins), "
                    f"{spec['max_transition_ns']:g} ns promised")
        if "rc_corner_of" in spec:
            want = spec["rc_corner_of"].get(corner)
            got = (rc or {}).get(s["spef"]) if s["spef"] else None
            if want is None:
                say(f"{at} timed, no RC corner promised for it")
            elif got != want:
                say(f"{at} timed with {'SPEF ' + s['spef'] if s['spef'] else 'no SPEF'} "
                    f"(RC corner {got}), RC corner {want} promised")
    return out


def rc_corners(build: Path, top: str = TOP) -> dict:
    """{SPEF path: the OpenRCX model index it was extracted with}, from the
    P&R log: pnr.tcl defines one process corner and writes one SPEF."""
    log = build / "pnr.log"
    try:
        text = log.read_text()
    except OSError as err:
        raise FlowError(f"{log}: cannot read ({err.strerror})") from None
    defined = re.findall(r"\[INFO RCX-0431\] Defined process_corner (\S+) with ext_model_index (\d+)", text)
    extracted = re.findall(r"\[INFO RCX-0029\] Defined extraction corner (\S+)", text)
    if len(extracted) != 1 or [n for n, _ in defined] != extracted:
        raise FlowError(f"{log}: {len(extracted)} extraction corners ({', '.join(extracted)}); "
                        f"the flow writes one SPEF for one")
    return {str(build / "pnr" / f"{top}.spef"): int(defined[0][1])}


def timing_problems(sta_results: dict, corner_names) -> list[str]:
    """The block's timing gate: one line per corner not timed, negative
    worst setup or hold slack, limit check that found no pin, and pin past
    its limit (a value equal to its limit is inside)."""
    out = []
    for corner in corner_names:
        if corner not in sta_results:
            out.append(f"{corner}: not timed")
            continue
        s = sta_results[corner]
        for check in ("setup", "hold"):
            if s[f"{check}_wns"] < 0:
                out.append(f"{corner}: worst {check} slack {s[f'{check}_wns']:.4f} ns < 0")
        for title, unit, _ in LIMIT_CHECKS:
            rows = s["checks"][title]
            if title in REQUIRED_CHECKS and not rows:
                out.append(f"{corner}: {title}: no pin checked")
            for pin, limit, value in rows:
                if value > limit:
                    out.append(f"{corner}: {title} at {pin}: {value:.4g} {unit} > {limit:.4g} {unit}".rstrip())
    return out


def worst_ratios(sta_result: dict) -> dict:
    """{check title: largest value over limit of any pin} of one corner."""
    return {title: max((v / lim for _, lim, v in sta_result["checks"][title] if lim > 0), default=None)
            for title, _, _ in LIMIT_CHECKS}


def magic_block(work: Path, def_path: Path, env: dict, top: str = TOP) -> dict:
    """Merged GDS, LVS netlist and rail-proof netlist of one DEF (any routed
    rift12t block: rift.block.clusters points it at ORFS results)."""
    if work.exists():
        shutil.rmtree(work)
    (work / "ext").mkdir(parents=True)
    (work / "proof").mkdir()
    paths = {"gds": work / f"{top}.gds", "spice": work / f"{top}.spice", "proof": work / f"{top}.proof.spice"}
    menv = {**env, "TOP": top, "MAG_DIR": str(ROOT / "build" / "mag"), "DEF": str(def_path), "OUT_GDS": str(paths["gds"]),
            "EXTRACT_DIR": str(work / "ext"), "OUT_SPICE": str(paths["spice"]),
            "PROOF_DIR": str(work / "proof"), "PROOF_SPICE": str(paths["proof"])}
    require_file(Path(menv["MAG_DIR"]) / f"{TEMPLATE['library']}__inv_1.mag", "Magic view (run make mag)")
    rc = tech_file(MAGICRC)
    stages = {"lvs": ("gds", "spice"), "proof": ("proof",)}

    def stage(name):
        log = work / f"magic.{name}.log"
        proc = tool(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(BLOCK_DIR / "magic_block.tcl")],
                    work, log, {**menv, "STAGE": name}, what=f"magic ({name})")
        if f"RIFT_BLOCK {name} DONE" not in proc.stdout or not all(paths[k].is_file() for k in stages[name]):
            why = next((ln for ln in proc.stdout.splitlines() if ln.startswith("RIFT_BLOCK ERROR")), "")
            raise FlowError(f"{log}: Magic stopped before writing the block's "
                            f"{' and '.join(paths[k].name for k in stages[name])}" + (f" ({why})" if why else ""))

    # the two extractions take about as long each (33 and 35 s for gcd):
    # one process each, at once
    with ThreadPoolExecutor(len(stages)) as pool:
        for job in [pool.submit(stage, name) for name in stages]:
            job.result()
    return paths


def netgen_setup(path: Path) -> Path:
    """The kit's setup, plus our physical-only cells, written at run time."""
    kit = tech_file("libs.tech/netgen/{pdk}_setup.tcl")
    lines = [f"# Written by rift.block.flow: the kit setup, then rift12t's physical-only cells.",
             f"source {{{kit}}}"]
    for circuit in ("1", "2"):
        lines += [f"foreach cell $cells{circuit} {{",
                  f"    if {{[regexp {{{IGNORED_CELLS}}} $cell]}} {{ ignore class \"-circuit{circuit} $cell\" }}",
                  f"    if {{[regexp {{{PARALLEL_CELLS}}} $cell]}} {{ property \"-circuit{circuit} $cell\" parallel enable }}",
                  "}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def tie_through_ignored(lines: list[str]) -> list[str]:
    """The block's extracted netlist with the nets that an ignored cell's
    zero-ohm resistors join (tap_1: VGND to VNB, VPWR to VPB, as drawn and
    extracted) made one net at each instance of it. netgen drops ignored
    cells, and with them the only tie between VGND and the substrate of a
    block whose substrate reaches VGND through tap cells alone."""
    shorts, cell, ports = {}, None, []
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            cell, ports = words[1], words[2:]
        elif cell and re.match(IGNORED_CELLS, cell) and ZERO_OHM.match(line.strip()):
            m = ZERO_OHM.match(line.strip())
            if m.group(1) in ports and m.group(2) in ports:
                shorts.setdefault(cell, []).append((ports.index(m.group(1)), ports.index(m.group(2))))
    out, scope = [], []

    def flush():
        parent = {}
        header = scope[0].split() if scope and scope[0].split()[:1] == [".subckt"] else []

        def rank(net):      # a port of the block names the joined net, else a plain name
            return (net not in header[2:], "/" in net, net)

        def find(net):
            parent.setdefault(net, net)
            while parent[net] != net:
                net = parent[net]
            return net
        for line in scope:
            words = line.split()
            if words and words[0][:1].upper() == "X" and words[-1] in shorts:
                for a, b in shorts[words[-1]]:
                    x, y = sorted((find(words[1 + a]), find(words[1 + b])), key=rank)
                    parent[y] = x
        for line in scope:
            words = line.split()
            if words and words[0][:1].upper() == "X":
                line = " ".join([words[0]] + [find(w) if w in parent else w for w in words[1:-1]] + words[-1:])
            out.append(line)
        scope.clear()

    for line in lines:
        if line.split()[:1] and line.split()[0].lower() == ".subckt":
            flush()
        scope.append(line)
    flush()
    return out


def block_lvs(work: Path, layout_spice: Path, pnr_out: Path, top: str = TOP) -> list[str]:
    """netgen: the extracted block against the P&R netlist with power pins and our
    schematics. Tapped cells' zero-ohm rail shorts are folded per cell on both sides;
    the ignored tap cells' shorts are kept at their instances (tie_through_ignored)."""
    text = railfold.unescape("\n".join(tie_through_ignored(spice_lines(layout_spice))))
    (work / "layout.spice").write_text(text + "\n")
    layout = fold_zero_ohm_shorts(work / "layout.spice", work / "layout.folded.spice")
    cells = work / "cells.spice"
    cells.write_text("".join(p.read_text() for p in sorted(SCHEMATICS.glob("*.spice"))))
    cells = fold_zero_ohm_shorts(cells, work / "cells.folded.spice")
    setup = netgen_setup(work / "setup.tcl")
    report = work / "lvs.out"
    report.unlink(missing_ok=True)
    script = work / "lvs.tcl"
    script.write_text(f"set layout [readnet spice {{{layout}}}]\n"
                      f"set schem [readnet verilog {{{pnr_out / (top + '.pwr.v')}}}]\n"
                      f"readnet spice {{{cells}}} $schem\n"
                      f"lvs \"$layout {top}\" \"$schem {top}\" {{{setup}}} {{{report}}}\n")
    run(["netgen", "-batch", "source", str(script)], cwd=work, timeout=1800, log=work / "netgen.log")
    if not report.is_file():
        raise FlowError(f"{work / 'netgen.log'}: netgen wrote no report")
    return read_verdict(report)


def signoff(build: Path, env: dict) -> dict:
    work = build / "signoff"
    paths = magic_block(work, Path(env["OUT"]) / f"{TOP}.def", env)
    result = {}
    drc = magic_drc(paths["gds"], TOP, work / "drc")
    result["magic_drc"] = drc
    kdrc = klayout_drc(paths["gds"], TOP, work / "drc", threads=len(os.sched_getaffinity(0)))
    result["klayout_drc"] = kdrc
    result["lvs"] = block_lvs(work, paths["spice"], Path(env["OUT"]))
    result["railfold"] = railfold.prove(paths["proof"], TOP, GLOBAL_RAILS)
    return result


def unstrap(def_text: str, net: str, index: int) -> tuple[str, int, int]:
    """The DEF with every via and patch onto one followpin rail of `net`
    removed: (text, rail y, lines removed)."""
    m = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", def_text, re.M | re.S)
    if not m:
        raise FlowError("DEF has no SPECIALNETS section")
    section = m.group(0)
    nets = re.split(r"(?m)^(?=    - )", section)
    out, rail_y, removed = [], None, 0
    for chunk in nets:
        if chunk.startswith(f"    - {net} "):
            rails = sorted({int(y) for y in re.findall(r"SHAPE FOLLOWPIN \( -?\d+ (-?\d+) \)", chunk)})
            if index >= len(rails):
                raise FlowError(f"{net} has {len(rails)} followpin rails; no rail {index}")
            rail_y = rails[index]
            keep = []
            for line in chunk.splitlines(keepends=True):
                if re.match(rf"\s+NEW met[1-3] \d+ \+ SHAPE (STRIPE|DRCFILL) \( -?\d+ {rail_y} \)", line):
                    removed += 1
                    continue
                keep.append(line)
            chunk = "".join(keep)
        out.append(chunk)
    if rail_y is None:
        raise FlowError(f"DEF has no special net {net}")
    if removed == 0:
        raise FlowError(f"no via reaches the {net} rail at y {rail_y}: nothing to remove")
    return def_text.replace(section, "".join(out)), rail_y, removed


def fault(build: Path, env: dict) -> dict:
    work = build / "fault"
    work.mkdir(parents=True, exist_ok=True)
    good = (Path(env["OUT"]) / f"{TOP}.def").read_text()
    net, index = FAULT_RAIL
    text, rail_y, removed = unstrap(good, net, index)
    damaged = work / f"{TOP}.unstrapped.def"
    damaged.write_text(text)
    paths = magic_block(work / "extract", damaged, env)
    unfolded, checked = railfold.prove(paths["proof"], TOP, GLOBAL_RAILS)
    return {"net": net, "rail_y": rail_y, "removed": removed, "unfolded": unfolded, "checked": checked}


# ---------------------------------------------------------------- the report

REPORT_DATA = ROOT / "reports" / "block.json"
REPORT = ROOT / "reports" / "block.md"
ANNOTATION_LABEL = "drivers without parasitics, none with routed wires"
CORNER_FIGURES = (("setup_wns_ns", "worst setup slack (ns)", "{:.3f}"),
                  ("hold_wns_ns", "worst hold slack (ns)", "{:.3f}"),
                  ("max_slew_ratio", "worst slew over its limit", "{:.3f}"),
                  ("max_capacitance_ratio", "worst capacitance over its limit", "{:.3f}"))
BLOCK_FIGURES = (("die_width_um", "die width (um)", "{:.2f}"), ("die_height_um", "die height (um)", "{:.2f}"),
                 ("cell_area_um2", "cell area, OpenROAD's design area (um^2)", "{:.1f}"),
                 ("utilization_pct", "utilisation (%)", "{:.1f}"))


def figures(pnr_result: dict, sta_results: dict) -> dict:
    """The block's measured figures, flat (rift.report.drift compares them)."""
    x0, y0, x1, y1 = (int(v) for v in pnr_result["die"])
    dbu = pnr_result["dbu_per_um"]
    out = {"die_width_um": (x1 - x0) / dbu, "die_height_um": (y1 - y0) / dbu,
           "cell_area_um2": pnr_result["area_um2"], "utilization_pct": pnr_result["utilization"]}
    for corner, s in sta_results.items():
        ratios = worst_ratios(s)
        out.update({f"{corner} setup_wns_ns": s["setup_wns"], f"{corner} hold_wns_ns": s["hold_wns"],
                    f"{corner} max_slew_ratio": ratios["max slew"],
                    f"{corner} max_capacitance_ratio": ratios["max capacitance"]})
    return out


def unannotated(sta_results: dict) -> dict:
    """{corner: {driver: why}} of the drivers each corner's run left without parasitics."""
    return {corner: s["unannotated"] for corner, s in sta_results.items()}


def render_report(data: dict) -> str:
    fig = data["figures"]
    lines = ["# The demo block", "",
             f"Written by `make block` (`python3 -m rift.block.flow`) from the figures in "
             f"`{REPORT_DATA.relative_to(ROOT)}`; `tests/test_block.py` holds a fresh run to them. "
             f"The routed `{TOP}` at a {data['clock_period_ns']:g} ns clock, timed by OpenSTA on its OpenRCX "
             f"SPEF at each Liberty corner; a ratio is the worst pin's slew or capacitance over its "
             f"limit (1 or less meets it). Tools: {data['tools']}.", "",
             "| figure | value |", "|---|---|"]
    lines += [f"| {label} | {fmt.format(fig[key])} |" for key, label, fmt in BLOCK_FIGURES]
    lines += ["", "| figure | " + " | ".join(data["corners"]) + " |", "|---" * (len(data["corners"]) + 1) + "|"]
    lines += [f"| {label} | " + " | ".join(fmt.format(fig[f"{c} {key}"]) for c in data["corners"]) + " |"
              for key, label, fmt in CORNER_FIGURES]
    lines.append(f"| {ANNOTATION_LABEL} | " + " | ".join(f"{len(data['unannotated'][c])}" for c in data["corners"])
                 + " |")
    lines += ["", "Drivers OpenSTA left without parasitics (`block/sta.tcl`), with what the routed DEF holds "
              "of each; the sign-off fails on one whose net has routed wires:", ""]
    by_set = {}
    for c in data["corners"]:
        by_set.setdefault(json.dumps(data["unannotated"][c], sort_keys=True), []).append(c)
    for key, at in by_set.items():
        named = ", ".join(f"`{p}` ({w})" for p, w in sorted(json.loads(key).items())) or "none"
        lines.append(f"- {', '.join(at)}: {named}")
    return "\n".join(lines) + "\n"


def write_report(pnr_result: dict, sta_results: dict, env: dict) -> None:
    from rift.block.clusters import tool_versions    # clusters imports this module
    data = {"design": TOP, "clock_period_ns": float(env["CLOCK_PERIOD"]), "corners": list(sta_results),
            "tools": f"{tool_versions()}, OpenSTA {subprocess.run(['sta', '-version'], capture_output=True, text=True).stdout.strip()}",
            "figures": figures(pnr_result, sta_results), "unannotated": unannotated(sta_results)}
    write_atomic(json.dumps(data, indent=1, sort_keys=True) + "\n", REPORT_DATA)
    write_atomic(render_report(data), REPORT)


# ---------------------------------------------------------------- driver

STEPS = ("synth", "pnr", "sta", "signoff", "fault")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", type=Path, default=ROOT / "build" / "block")
    ap.add_argument("--steps", nargs="+", choices=STEPS, default=list(STEPS))
    ap.add_argument("--print-grid", action="store_true",
                    help="print RIFT_<NAME>=value lines of the row and grid numbers, and stop")
    args = ap.parse_args(argv)
    if args.print_grid:
        print(" ".join(f"RIFT_{k}={v}" for k, v in grid_environment().items()))
        return 0
    try:
        require_kit()
    except CheckError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    build = args.build.resolve()
    build.mkdir(parents=True, exist_ok=True)
    failed, measured = [], {}
    try:
        env = environment(build)
        for step in STEPS:
            if step not in args.steps:
                continue
            start = time.monotonic()
            print(f"[block] {step} ...", flush=True)
            if step == "synth":
                synth(build, env)
                print(f"[block] synth: {env['NETLIST']}")
            elif step == "pnr":
                r = measured["pnr"] = pnr(build, env)
                print(f"[block] pnr: die {r['die'][2]}x{r['die'][3]} DBU, cell area {r['area_um2']:g} um2, "
                      f"utilisation {r['utilization']:g}%, {r['taps']} tap cells, "
                      f"route violations {r['route_violations']}, antenna violations {r['antenna_violations']}")
                if r["route_violations"] or r["antenna_violations"]:
                    failed.append("pnr")
            elif step == "sta":
                results = sta(build, env)
                spec = read_spec(SPEC)
                for corner, s in results.items():
                    ratios = worst_ratios(s)
                    periods = ", ".join(f"{c['period']:g}" for c in s["applied"]["clocks"].values())
                    print(f"[block] sta {corner}: clock period {periods} ns as applied, worst setup slack "
                          f"{s['setup_wns']:.3f} ns, worst hold slack {s['hold_wns']:.3f} ns, "
                          f"worst slew {ratios['max slew']:.3f} and capacitance {ratios['max capacitance']:.3f} "
                          f"of their limits")
                    print(f"[block] sta {corner}: {len(s['unannotated'])} drivers without parasitics, none with "
                          f"routed wires: " + ", ".join(f"{p} ({w})" for p, w in sorted(s["unannotated"].items())))
                problems = timing_problems(results, spec["setup_and_hold_met_at"])
                for line in problems:
                    print(f"[block]   VIOLATED {line}")
                print(f"[block] sta: {'VIOLATED' if problems else 'MET'} at {', '.join(results)}")
                if problems:
                    failed.append("sta")
                differences = spec_problems(results, spec, rc_corners(build))
                for line in differences:
                    print(f"[block]   DIFFERS {line}")
                print(f"[block] spec {SPEC.relative_to(ROOT)}: "
                      f"{f'{len(differences)} differences' if differences else 'applied as promised'}")
                if differences:
                    failed.append("spec")
                measured["sta"] = results
            elif step == "signoff":
                r = signoff(build, env)
                for deck in ("magic_drc", "klayout_drc"):
                    print(f"[block] {deck}: {len(r[deck])} errors")
                    for v in r[deck][:10]:
                        print(f"[block]   {v.rule} at {v.box}")
                    if r[deck]:
                        failed.append(deck)
                print(f"[block] lvs: {'match' if not r['lvs'] else '; '.join(r['lvs'])}")
                if r["lvs"]:
                    failed.append("lvs")
                unfolded, checked = r["railfold"]
                print(f"[block] railfold: {checked} rail nodes checked, {len(unfolded)} fold only by name")
                for u in unfolded[:20]:
                    print(f"[block]   UNFOLDED {u}")
                if unfolded:
                    failed.append("railfold")
            elif step == "fault":
                r = fault(build, env)
                print(f"[block] fault: {r['removed']} via/patch shapes removed from the {r['net']} rail "
                      f"at y {r['rail_y']} DBU; railfold finds {len(r['unfolded'])} of {r['checked']} "
                      f"rail nodes folding only by name")
                for u in r["unfolded"][:5]:
                    print(f"[block]   UNFOLDED {u}")
                if not r["unfolded"]:
                    failed.append("fault not caught")
            print(f"[block] {step}: {time.monotonic() - start:.1f} s", flush=True)
    except (FlowError, CheckError, railfold.RailFoldError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    if failed:
        print(f"[block] FAILED: {', '.join(failed)}")
        return 1
    # only a whole run is the block's result: a run of some steps leaves the committed report alone
    if set(args.steps) == set(STEPS):
        write_report(measured["pnr"], measured["sta"], env)
        print(f"[block] wrote {REPORT_DATA.relative_to(ROOT)} and {REPORT.relative_to(ROOT)}")
    print("[block] all steps passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
