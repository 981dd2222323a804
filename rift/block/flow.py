"""The demo block, from Verilog to a signed-off layout, one visible step at a time.

Each step runs a script a person can run by hand with the same environment
(block/*.tcl); this module only sets that environment from the rule table
and the block settings below, runs the steps in order, and reads their
results:

  synth     yosys -c block/synth.tcl                   -> BUILD/rift_demo.syn.v
  pnr       openroad -exit -no_init block/pnr.tcl      -> BUILD/pnr/ (DEF, SPEF, netlists)
  sta       sta -no_init -exit block/sta.tcl, at every Liberty corner
  signoff   magic block/magic_block.tcl (merged GDS, LVS and rail-proof extractions),
            Magic drc(full) and the kit KLayout deck on the merged GDS, netgen LVS
            against the P&R netlist with power pins, the rail-fold proof
  fault     the same block with one rail's straps removed: the proof must name it

    python3 -m rift.block.flow [--build build/block] [--steps synth pnr sta signoff fault]
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from rift.block import railfold
from rift.char.run import lib_path
from rift.char.settings import corners
from rift.checks.klayout_drc import klayout_drc
from rift.checks.lvs import ZERO_OHM, fold_zero_ohm_shorts, read_verdict, spice_lines
from rift.checks.magic_drc import magic_drc
from rift.checks.pdk import CheckError, MAGICRC, pdk_name, pdk_root, require_file, require_kit, run, tech_file
from rift.rules.table import TEMPLATE, max_tap_pitch, row_height

ROOT = Path(__file__).resolve().parents[2]
BLOCK_DIR = ROOT / "block"
DESIGN = ROOT / "tests" / "cases" / "block" / "rift_demo.v"
TOP = "rift_demo"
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
        "NETLIST": str(build / f"{TOP}.syn.v"),
        "OUT": str(build / "pnr"),
    })
    return env


def tool(cmd, cwd: Path, log: Path, env: dict, timeout=1800, what=None):
    """Run one step; a non-zero exit fails with the log's first error line."""
    proc = run(cmd, cwd=cwd, timeout=timeout, log=log, env=env)
    if proc.returncode != 0:
        first = next((ln for ln in proc.stdout.splitlines() if re.search(r"ERROR|Error|error", ln)),
                     f"exit code {proc.returncode}")
        raise FlowError(f"{log}: {what or cmd[0]} failed: {first.strip()}")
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
    return {"route_violations": violations, "area_um2": float(area[1]), "utilization": float(area[2]),
            "taps": int(taps[1]), "antenna_violations": int(antenna[1]),
            "die": re.search(r"DIEAREA \( (\S+) (\S+) \) \( (\S+) (\S+) \)",
                             (out / f"{TOP}.def").read_text()).groups()}


def sta(build: Path, env: dict) -> dict:
    result = {}
    for corner in corners():
        cenv = {**env, "LIBERTY": str(lib_path(LIB_DIR, corner)), "NETLIST": str(Path(env["OUT"]) / f"{TOP}.v"),
                "SPEF": str(Path(env["OUT"]) / f"{TOP}.spef"), "CORNER": corner}
        log = build / f"sta_{corner}.log"
        proc = tool(["sta", "-no_init", "-exit", str(BLOCK_DIR / "sta.tcl")], build, log, cenv, what="sta")
        found = dict(re.findall(r"^RIFT_STA (\S+) (\S+)$", proc.stdout, re.M))
        warnings = [ln for ln in proc.stdout.splitlines() if re.match(r"(Warning|Error)", ln)]
        if warnings:
            raise FlowError(f"{log}: {warnings[0]}")
        if "setup_wns" not in found:
            raise FlowError(f"{log}: no slack reported")
        result[corner] = {"setup_wns": float(found["setup_wns"]), "hold_wns": float(found["hold_wns"])}
    return result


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
    proc = tool(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(BLOCK_DIR / "magic_block.tcl")],
                work, work / "magic.log", menv, what="magic")
    if "RIFT_BLOCK DONE" not in proc.stdout or not all(p.is_file() for p in paths.values()):
        raise FlowError(f"{work / 'magic.log'}: Magic stopped before writing the block's GDS and netlists")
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
    failed = []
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
                r = pnr(build, env)
                print(f"[block] pnr: die {r['die'][2]}x{r['die'][3]} DBU, cell area {r['area_um2']:g} um2, "
                      f"utilisation {r['utilization']:g}%, {r['taps']} tap cells, "
                      f"route violations {r['route_violations']}, antenna violations {r['antenna_violations']}")
                if r["route_violations"] or r["antenna_violations"]:
                    failed.append("pnr")
            elif step == "sta":
                for corner, s in sta(build, env).items():
                    met = s["setup_wns"] >= 0 and s["hold_wns"] >= 0
                    print(f"[block] sta {corner}: clock period {env['CLOCK_PERIOD']} ns, worst setup slack "
                          f"{s['setup_wns']:.3f} ns, worst hold slack {s['hold_wns']:.3f} ns: "
                          f"{'MET' if met else 'VIOLATED'}")
                    if not met:
                        failed.append(f"sta {corner}")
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
    print("[block] all steps passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
