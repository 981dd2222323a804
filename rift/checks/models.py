"""Which SPICE models every simulation of the library runs on.

python3 -m rift.checks.models [--corner tt] [--set standard|combined] [--whole]

The kit ships two model sets. `libs.tech/ngspice/sky130.lib.spice` (the
standard, micro-binned set) is the one the kit's own Liberty follows: its
dfxtp_1 netlist gives an ss/tt CLK-to-Q ratio of 1.96 there, and the kit's
Liberty 1.98. `libs.tech/combined/sky130.lib.spice` (continuous models) loads
faster but gives 1.57. Every Liberty view, simulation and report is therefore
characterized on the standard set; the combined set stays as a cross-check.

Loading a whole .lib section takes about 30 s, because it reads every device
of the kit. Our netlists hold only sky130_fd_pr__nfet_01v8, pfet_01v8 and the
pw2nd/pd2nw diodes (the kit cells we compare against add pfet_01v8_hvt), so
the lines below load what the kit's own corner section loads for those
devices, read from the kit's files at run time: for the standard set, the
nfet_01v8, pfet_01v8 and pfet_01v8_hvt includes of corners/<corner>.spice,
its nonfet parameters and all.spice (diode models and the shared
parameters). A test runs the same bench on this subset and on the whole
section and requires identical numbers, so the subset cannot drift from the
kit.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from rift.checks.pdk import CheckError, pdk_name, pdk_root, require_kit

STANDARD, COMBINED = "standard", "combined"
MODEL_SETS = {STANDARD: "libs.tech/ngspice", COMBINED: "libs.tech/combined"}
DEFAULT_SET = STANDARD
CORNER_SECTIONS = ("tt", "ss", "ff")

# The devices our netlists instantiate, and the kit's cell netlists
# (pfet_01v8_hvt; their special_nfet_01v8 is defined in the nfet_01v8 file),
# which rift.char.kit characterizes on the same benches; a corner file's
# include is kept when it names one of them (own model or its mismatch parameters).
DEVICES = ("sky130_fd_pr__nfet_01v8__", "sky130_fd_pr__pfet_01v8__", "sky130_fd_pr__pfet_01v8_hvt__")

# The combined set's continuous models: only the fet and diode files, with the
# factors its .lib section would set (the toolchain note).
COMBINED_PARAMS = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
COMBINED_FILES = ("parameters_fet_{corner}.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
                  "models_global.spice", "models_fet.spice", "models_diodes.spice")
# Our netlists, like the kit's cell netlists, call a diode as a subcircuit
# (XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=... area=..., in um and
# um^2 once rift.checks.sim_support rescales them), which is how the combined
# set defines it. The standard set defines the same name as a `.model d`, so a
# subcircuit of that name hands the call to the kit's model unchanged.
DIODES = ("sky130_fd_pr__diode_pw2nd_05v5", "sky130_fd_pr__diode_pd2nw_05v5")


def _diode_adapters() -> list[str]:
    lines = []
    for name in DIODES:
        lines += [f".subckt {name} a c area=1 perim=1", f"D0 a c {name} area={{area}} pj={{perim}}", ".ends"]
    return lines


INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.I)


def set_dir(model_set: str) -> Path:
    if model_set not in MODEL_SETS:
        raise CheckError(f"{model_set}: unknown model set (known: {', '.join(MODEL_SETS)})")
    return pdk_root() / pdk_name() / MODEL_SETS[model_set]


def lib_file(model_set: str) -> Path:
    path = set_dir(model_set) / "sky130.lib.spice"
    if not path.is_file():
        raise CheckError(f"{path}: model file missing")
    return path


def _check_corner(corner: str):
    if corner not in CORNER_SECTIONS:
        raise CheckError(f"{corner}: unknown process corner (known: {', '.join(CORNER_SECTIONS)})")


def _standard_subset(corner: str) -> list[str]:
    base = set_dir(STANDARD)
    section = base / "corners" / f"{corner}.spice"
    if not section.is_file():
        raise CheckError(f"{section}: model file missing")
    kept = []
    for line in section.read_text().splitlines():
        m = INCLUDE.match(line.strip())
        if not m:
            continue
        rel = m.group(1)
        name = Path(rel).name
        if name.startswith(DEVICES) or rel == f"{corner}/nonfet.spice" or rel == "../all.spice":
            kept.append((section.parent / rel).resolve())
    wanted = {"nonfet": any(p.name == "nonfet.spice" for p in kept),
              "all.spice": any(p.name == "all.spice" for p in kept),
              "fets": sum(p.name.startswith(DEVICES) for p in kept) >= 2}
    lacking = [k for k, v in wanted.items() if not v]
    if lacking:
        raise CheckError(f"{section}: no {lacking[0]} include found; the kit's corner file changed")
    for path in kept:
        if not path.is_file():
            raise CheckError(f"{path}: model file missing")
    # all.spice goes first: it sets the shared parameters the fet models read
    kept.sort(key=lambda p: p.name != "all.spice")
    return [".param mc_mm_switch=0 mc_pr_switch=0"] + [f".include {p}" for p in kept]


def _combined_subset(corner: str) -> list[str]:
    base = set_dir(COMBINED) / "continuous"
    files = [base / f.format(corner=corner) for f in COMBINED_FILES]
    for path in files:
        if not path.is_file():
            raise CheckError(f"{path}: model file missing")
    return [COMBINED_PARAMS] + [f".include {p}" for p in files]


def model_lines(corner: str = "tt", model_set: str = DEFAULT_SET, whole: bool = False) -> list[str]:
    """Deck lines that load `model_set` at process `corner`; `whole` loads the
    kit's entire .lib section instead of the devices we use."""
    _check_corner(corner)
    if whole:
        return [f".lib {lib_file(model_set)} {corner}"] + (_diode_adapters() if model_set == STANDARD else [])
    if model_set == STANDARD:
        return _standard_subset(corner) + _diode_adapters()
    if model_set == COMBINED:
        return _combined_subset(corner)
    set_dir(model_set)   # raises for an unknown set
    return []


def describe_set(model_set: str = DEFAULT_SET) -> str:
    """One line naming the model set, for Liberty headers and datasheets."""
    kind = {STANDARD: "standard, micro-binned", COMBINED: "continuous"}[model_set]
    return f"{pdk_name()} {MODEL_SETS[model_set]}/sky130.lib.spice ({kind} models)"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Print the model lines a simulation deck loads.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", dest="model_set", default=DEFAULT_SET)
    parser.add_argument("--whole", action="store_true", help="the kit's whole .lib section")
    args = parser.parse_args(argv)
    try:
        require_kit()
        print("\n".join(model_lines(args.corner, args.model_set, args.whole)))
    except CheckError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
