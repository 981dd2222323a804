"""The README's figures, made from the files that hold them.

The README quotes figures that a command measures (the block's area and
slack, gcd against sky130hd, the clustering's effect) or that the code
decides (how many cells, how many of them CI characterizes from scratch
on every run). Typed into prose they go stale the day the command is rerun, so
they live in one generated section instead, between two marker lines, and
the prose names the section rather than repeating the numbers:

    python3 -m rift.report.readme README.md      (make report, block, gcd, clusters, libcheck)

rewrites that section from the committed reports and the code, and
tests/test_readme.py holds the committed README to what this writes.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BEGIN = "<!-- figures: begin (made by python3 -m rift.report.readme README.md; edits here are overwritten) -->"
END = "<!-- figures: end -->"
DATA_DIR = Path("reports") / "blocks"
BLOCK_DATA = Path("reports") / "block.json"
UNMET = Path("reports") / "unmet.md"


class ReadmeError(Exception):
    pass


def _json(root: Path, rel: Path) -> dict:
    path = root / rel
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise ReadmeError(f"{path}: missing (its make target writes it)") from None
    except json.JSONDecodeError as err:
        raise ReadmeError(f"{path}: not JSON ({err})") from None


def library_rows() -> list[tuple[str, str, str]]:
    from rift.cells import SHORT_NAMES
    from rift.char.settings import corners
    from rift.checks.sample import is_flop, liberty_units
    flops = [n for n in SHORT_NAMES if is_flop(n)]
    return [
        ("cells in the library", f"{len(SHORT_NAMES)}", "rift.cells"),
        ("Liberty corners", ", ".join(corners()), "rift.char.settings"),
        ("flops (characterized as flops)", f"{len(flops)}", "rift.char.kinds"),
        ("cells x corners characterized from scratch on every CI run (the same on every run), of all",
         f"{len(liberty_units())} of {len(SHORT_NAMES) * len(corners())}", "rift.checks.sample"),
    ]


def block_rows(root: Path) -> list[tuple[str, str, str]]:
    data = _json(root, BLOCK_DATA)
    fig, src = data["figures"], str(BLOCK_DATA)
    rows = [("demo block: die (um)", f"{fig['die_width_um']:g} x {fig['die_height_um']:g}", src),
            ("demo block: cell area (um^2), utilisation (%)",
             f"{fig['cell_area_um2']:.0f}, {fig['utilization_pct']:g}", src)]
    for corner in data["corners"]:
        rows.append((f"demo block {corner}: worst setup / hold slack (ns) at {data['clock_period_ns']:g} ns",
                     f"{fig[corner + ' setup_wns_ns']:.3f} / {fig[corner + ' hold_wns_ns']:.3f}", src))
        rows.append((f"demo block {corner}: worst slew / capacitance over its limit",
                     f"{fig[corner + ' max_slew_ratio']:.2f} / {fig[corner + ' max_capacitance_ratio']:.2f}", src))
    rows.append(("demo block: drivers without parasitics, none with routed wires (block/sta.tcl), "
                 + " / ".join(data["corners"]), " / ".join(f"{len(data['unannotated'][c])}" for c in data["corners"]),
                 src))
    return rows


def gcd_rows(root: Path) -> list[tuple[str, str, str]]:
    rel = DATA_DIR / "gcd.json"
    runs = _json(root, rel)["runs"]
    ours, hd = runs["rift12t"], runs["sky130hd"]
    src = str(rel)
    return [
        ("gcd: standard-cell area (um^2), rift12t / sky130hd",
         f"{ours['cell_area']:.0f} / {hd['cell_area']:.0f} ({ours['cell_area'] / hd['cell_area']:.3f} x)", src),
        ("gcd: worst setup slack (ns), rift12t / sky130hd",
         f"{ours['setup_slack']:.3f} / {hd['setup_slack']:.3f}", src),
        ("gcd: total power, rift12t over sky130hd", f"{ours['total_power'] / hd['total_power']:.2f} x", src),
        ("gcd: drivers without parasitics, none with routed wires (block/orfs/measure.tcl), rift12t / sky130hd",
         f"{ours['unannotated_drivers']} / {hd['unannotated_drivers']}", src),
        ("gcd on rift12t: route violations, Magic / KLayout DRC, LVS, rail fold",
         f"{ours['route_drc']}, {ours['magic_drc']} / {ours['klayout_drc']}, {ours['lvs']}, "
         f"{ours['railfold']} unfolded", src),
    ]


def lanes_rows(root: Path) -> list[tuple[str, str, str]]:
    rel = DATA_DIR / "rift_lanes.json"
    runs = _json(root, rel)["runs"]
    off, on = runs["0"], runs["1"]
    src = str(rel)
    banks = ", ".join(f"{n} x {b}-bit" for b, n in sorted(on["banks"].items(), key=lambda kv: int(kv[0]))) or "none"
    return [
        ("rift_lanes, CLUSTER_FLOPS=1: flop bits in banks (%), banks",
         f"{on['in_banks']:.1f} of {on['flops']} bits ({banks})", src),
        ("rift_lanes: clock power / flop area, clustered over unclustered",
         f"{on['clock_power'] / off['clock_power']:.3f} x / {on['flop_area'] / off['flop_area']:.3f} x", src),
        ("rift_lanes unclustered: flop area (um^2), clock power (mW)",
         f"{off['flop_area']:.0f}, {off['clock_power']:.2f}", src),
        ("rift_lanes: drivers without parasitics, none with routed wires, unclustered / clustered",
         f"{off['unannotated_drivers']} / {on['unannotated_drivers']}", src),
    ]


def record_rows(root: Path) -> list[tuple[str, str, str]]:
    from rift.checks.liberty_record import RECORD, read_record
    from rift.checks.sample import record_units
    from rift.checks.pdk import CheckError
    rel = RECORD.relative_to(ROOT)
    run = []
    try:
        units = read_record(root / rel, run)
    except CheckError as err:
        raise ReadmeError(str(err)) from None
    job_hours = math.fsum(s for u in units.values() for _, s in u.jobs.values()) / 3600
    return [
        ("Liberty entries in the independent simulation's record (cells x corners)",
         f"{sum(len(u.entries) for u in units.values())} ({len(units)})", str(rel)),
        ("make libcheck: job hours (each job's wall time, summed), wall hours, workers",
         f"{job_hours:.1f}, {run[1] / 3600:.1f}, {run[0]}" if run else "not run", str(rel)),
        ("recorded jobs simulated again on every CI run: jobs (recorded seconds), cells x corners",
         f"{sum(len(units[u].jobs) for u in record_units())} "
         f"({math.fsum(s for u in record_units() for _, s in units[u].jobs.values()):.0f}), "
         f"{', '.join(f'{short} {corner}' for short, corner in record_units())}", str(rel)),
    ]


def unmet_rows(root: Path) -> list[tuple[str, str, str]]:
    from rift.report import unmet
    path = root / UNMET
    if not path.is_file():
        raise ReadmeError(f"{path}: missing (python3 -m rift.report.unmet writes it)")
    rows = [ln for ln in path.read_text().splitlines() if ln.startswith("| ") and not ln.startswith("| cell ")]
    total = len(unmet.figures(unmet.load_targets(root / unmet.TARGETS), root / unmet.TARGETS))
    return [("figures not yet met, of the targets in targets.toml", f"{len(rows)} of {total}", str(UNMET))]


SOURCES = (("rift.cells", lambda root: library_rows()),
           (BLOCK_DATA, block_rows),
           (DATA_DIR / "gcd.json", gcd_rows),
           (DATA_DIR / "rift_lanes.json", lanes_rows),
           (Path("reports") / "liberty_sim.tsv", record_rows),
           (UNMET, unmet_rows))


def section(root: Path = ROOT) -> str:
    rows = []
    for source, make in SOURCES:
        try:
            rows += make(root)
        except (KeyError, TypeError, IndexError) as err:
            raise ReadmeError(f"{root / source}: a figure the README quotes is not there ({err!r})") from None
    lines = [BEGIN, "| figure | value | from |", "|---|---|---|"]
    lines += [f"| {what} | {value} | `{src}` |" for what, value, src in rows]
    lines.append(END)
    return "\n".join(lines)


def replaced(text: str, new_section: str, path: Path) -> str:
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if len(pattern.findall(text)) != 1:
        raise ReadmeError(f"{path}: needs exactly one figures section between '{BEGIN}' and '{END}'")
    return pattern.sub(lambda _: new_section, text)


def stale_lines(path: Path, root: Path = ROOT) -> list[str]:
    """The README's figure lines that differ from a fresh generation, as
    'README.md: figure ...: committed ..., now ...' lines."""
    text = path.read_text()
    committed = re.search(re.escape(BEGIN) + r"(.*?)" + re.escape(END), text, re.S)
    if not committed:
        return [f"{path}: no figures section between '{BEGIN}' and '{END}'"]
    old = [ln for ln in committed.group(1).strip().splitlines()]
    new = section(root).splitlines()[1:-1]
    cells = lambda ln: [c.strip() for c in ln.strip("|").split("|")]
    old_rows = {cells(ln)[0]: ln for ln in old}
    new_rows = {cells(ln)[0]: ln for ln in new}
    out = []
    for key, line in new_rows.items():
        if key not in old_rows:
            out.append(f"{path.name}: figure '{key}' missing (now {cells(line)[1]})")
        elif old_rows[key] != line:
            out.append(f"{path.name}: figure '{key}': committed {cells(old_rows[key])[1]}, now {cells(line)[1]}")
    out += [f"{path.name}: figure '{key}' is made by nothing" for key in old_rows if key not in new_rows]
    if not out and old != new:
        out.append(f"{path.name}: figures section not in the order rift.report.readme writes")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("readme", type=Path)
    ap.add_argument("--check", action="store_true",
                    help="only compare: print each stale figure and exit 1, rewrite nothing")
    args = ap.parse_args(argv)
    try:
        if not args.readme.is_file():
            raise ReadmeError(f"{args.readme}: missing")
        if args.check:
            stale = stale_lines(args.readme)
            for line in stale:
                print(line)
            return 1 if stale else 0
        text = args.readme.read_text()
        new = replaced(text, section(ROOT), args.readme)
        if new != text:
            tmp = args.readme.with_name(args.readme.name + ".tmp")
            tmp.write_text(new)
            tmp.replace(args.readme)
            print(f"[readme] rewrote the figures section of {args.readme}")
    except ReadmeError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
