"""Every Liberty entry of every cell at every corner against the
independent simulation (rift.checks.liberty_sim), recorded (issue 19).

python3 -m rift.checks.liberty_record run [--lib lib] [--record reports/liberty_sim.tsv]
        [--summary reports/liberty_sim.md] [--build build] [--workdir DIR] [--jobs N]
        [--cells NAME ...] [--corners CORNER ...]
python3 -m rift.checks.liberty_record check [--lib lib] [--record reports/liberty_sim.tsv]
python3 -m rift.checks.liberty_record report [--lib lib] [--record ...] [--summary ...]

`run` simulates every entry liberty_sim compares, of every cell of the
Liberty files in --lib (or of --cells and --corners, kept beside the rest
of the record), and writes the record, cell by cell as each completes:
one line per entry with the table's own index values and the simulated
value, and per cell and corner the digests of what the simulation read.
It also writes a summary (--summary) and exits 1 when a committed entry
disagrees. It takes hours of CPU (the summary gives the figure), so it is
a make target (`make libcheck`), not part of every CI run.

`check` simulates nothing. It holds every Liberty file in --lib to the
record:
- the record was measured by this checker's code (its import closure, less
  comments and docstrings), on the kit's model files and ngspice of this
  machine, for each cell from its present Magic view and description, at
  the conditions (thresholds, supply, temperature, push-out) each file's
  header states now;
- every cell of every file has its record, and every table, capacitance and
  leakage group of the cell is reached by a recorded entry, except those
  liberty_sim does not compare (NOT_COMPARED);
- every recorded entry is at the index values the committed table has there,
  and the committed value agrees with the simulated one within
  liberty_sim.TOLERANCE.
A failure names the file, the cell, the entry (pin, group, table, index),
both values, or what moved. CI holds the files to the record on every
commit, as tests/test_liberty_types.py says (constraints and pulse widths
off their tolerance are listed there rather than failed, outside the filed
case's cell: docs/liberty_check.md), and simulates every job of the same
few units again on every run (rift.checks.sample), held to the record, so
the record of those units cannot stand apart from what the checker gives.

Exit status: 0 agreed, 1 an entry disagrees or the record does not cover the
files as they are, 2 the check could not run (one line naming the file).
"""
from __future__ import annotations

import argparse
import ast
import dataclasses
import hashlib
import math
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from rift.cells import describe
from rift.checks import liberty_sim as LS
from rift.checks.models import model_lines
from rift.checks.pdk import CheckError, require_kit
from rift.report.liberty_read import LibertyError

ROOT = Path(__file__).resolve().parents[2]
RECORD = ROOT / "reports" / "liberty_sim.tsv"
SUMMARY = ROOT / "reports" / "liberty_sim.md"
# Groups of a cell the independent simulation does not measure (README, "The
# Liberty"): the output pin capacitance, held to its own AC bench by
# tests/test_liberty.py.
NOT_COMPARED = (
    re.compile(r"^pin \w+ capacitance rift_output_capacitance$"),
)
# The kinds reports/liberty_sim.md counts apart (reports/unmet.md reads each).
KIND_GROUPS = (("constraint and pulse-width", ("constraint", "pulse")),
               ("delay and transition", ("delay", "transition")),
               ("capacitance and power", ("capacitance", "power", "pin_power")),
               ("leakage", ("leakage",)))
VALUE_OFF = re.compile(r"> tolerance \S+ \((\w+)\)$")
# A value off: the file (its corner), the cell and the entry, as
# judge_unit writes them; entry_key() names it as reports/liberty_sim.md's
# table of entries off and targets.toml do.
OFF_ENTRY = re.compile(r"__(?P<corner>(?:tt|ss|ff)_n?\d+C_\d+v\d+)\.lib: rift12t__(?P<cell>\w+) "
                       r"(?P<label>.+?): committed \S+, simulated \S+, off by \S+ > tolerance \S+ \(\w+\)$")
OFF_SECTION = "Entries off their simulation"
OFF_COLUMN = "off / tolerance"
UNREACHED = "no recorded simulation reaches it (make libcheck)"
NOT_RECORDED = "not in the record (make libcheck)"
DIGITS = 6
FIELDS = ("cell", "corner", "pin", "related", "group", "sense", "when", "table", "index", "kind", "at", "simulated")


# ---------------------------------------------------------------- what a simulation read

def _digest(*parts) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(p if isinstance(p, bytes) else str(p).encode())
        h.update(b"\0")
    return h.hexdigest()[:12]


def _module_file(name: str) -> Path | None:
    path = ROOT / Path(*name.split("."))
    for cand in (path.with_suffix(".py"), path / "__init__.py"):
        if cand.is_file():
            return cand
    return None


def _code_lines(text: str) -> str:
    """A module's source less its docstrings, comment lines and blank lines,
    each line stripped: what runs, in a form every Python reads alike (the
    syntax tree's dump differs between Python versions: 3.11 and 3.13 gave
    two digests for one file)."""
    tree = ast.parse(text)
    drop = set()
    for node in ast.walk(tree):
        body = getattr(node, "body", None)
        if isinstance(body, list) and body and isinstance(body[0], ast.Expr) \
                and isinstance(getattr(body[0], "value", None), ast.Constant) \
                and isinstance(body[0].value.value, str):
            drop.update(range(body[0].lineno, body[0].end_lineno + 1))
    kept = (line.strip() for n, line in enumerate(text.splitlines(), 1) if n not in drop)
    return "\n".join(line for line in kept if line and not line.startswith("#"))


# Modules the code digest does not follow: the cells' descriptions, their
# drawing and the rule table reach the simulation only through each cell's
# Magic view, pins and Verilog, which cell_digest holds per cell (an edit of
# one cell reruns that cell alone).
CUT = ("rift.cells", "rift.layout", "rift.rules", "rift.views")


def code_digest(root_module: str = "rift.checks.liberty_sim") -> str:
    """Digest of the code of the independent simulation: every rift module
    its imports reach (less CUT), without docstrings and comment lines (a
    comment or a docstring costs no rerun)."""
    seen, todo, parts = set(), [root_module], []
    while todo:
        name = todo.pop()
        if name in seen or any(name == c or name.startswith(c + ".") for c in CUT):
            continue
        seen.add(name)
        path = _module_file(name)
        if path is None:
            continue
        text = path.read_text()
        parts.append((name, _code_lines(text)))
        for node in ast.walk(ast.parse(text)):
            if isinstance(node, ast.Import):
                todo += [a.name for a in node.names if a.name.startswith("rift")]
            elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("rift"):
                todo.append(node.module)
                todo += [f"{node.module}.{a.name}" for a in node.names]
    return _digest(*[f"{n}\n{d}" for n, d in sorted(parts)])


INCLUDE = re.compile(r'^\s*\.(?:include|lib)\s+"?([^"\s]+)"?', re.I)


def kit_digest(process: str) -> str:
    """Digest of the model lines of a process corner and of every file they
    include, followed include by include (paths below PDK_ROOT left out)."""
    kit = str(require_kit().parent)
    parts, seen = [], set()
    todo = [(line, None) for line in model_lines(process)]
    while todo:
        line, base = todo.pop(0)
        parts.append(line.replace(kit, "$PDK_ROOT"))
        m = INCLUDE.match(line)
        if not m:
            continue
        path = Path(m.group(1)) if Path(m.group(1)).is_absolute() else Path(base or ".") / m.group(1)
        if path in seen or not path.is_file():
            continue
        seen.add(path)
        text = path.read_text(errors="replace")
        parts.append(hashlib.sha256(text.encode()).hexdigest())
        todo += [(l, path.parent) for l in text.splitlines() if INCLUDE.match(l)]
    return _digest(*parts)


def tools_digest() -> str:
    """ngspice's and Magic's versions: the simulator and the extractor."""
    out = []
    for cmd in (["ngspice", "-v"], ["magic", "--version"]):
        try:
            proc = subprocess.run(cmd, capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as exc:
            raise CheckError(f"{cmd[0]}: cannot run ({exc})") from None
        out.append(" ".join(l for l in (proc.stdout + proc.stderr).splitlines() if re.search(r"\d+\.\d+", l))[:200])
    return _digest(*out)


def cell_digest(short: str, mag_dir: Path) -> str:
    """The cell as the simulation reads it: its Magic view (the extraction's
    input), its pins in order and the function and clocking liberty_sim
    takes from its Verilog."""
    cell = describe(short)
    mag = Path(mag_dir) / f"{cell.full_name}.mag"
    if not mag.is_file():
        raise CheckError(f"{mag}: Magic view missing (make mag)")
    # Magic stamps each write with the time: a view rebuilt unchanged must read alike
    view = b"\n".join(line for line in mag.read_bytes().splitlines() if not line.startswith(b"timestamp "))
    return _digest(view, cell.pin_order(), [(p, d) for p, d in cell.pins], cell.verilog)


def conditions_digest(cond: LS.Conditions) -> str:
    return _digest(repr(sorted(dataclasses.asdict(cond).items())))


@dataclasses.dataclass
class Inputs:
    code: str
    tools: str
    kit: dict          # process -> digest
    cells: dict        # short -> digest

    @classmethod
    def now(cls, mag_dir: Path, shorts, processes) -> "Inputs":
        return cls(code_digest(), tools_digest(), {p: kit_digest(p) for p in sorted(set(processes))},
                   {s: cell_digest(s, mag_dir) for s in shorts})


# ---------------------------------------------------------------- the record

@dataclasses.dataclass
class Unit:
    """One cell at one corner in the record."""
    short: str
    corner: str
    digests: dict                        # code, tools, kit, cell, conditions
    entries: dict = dataclasses.field(default_factory=dict)    # Entry -> (index values, simulated)
    jobs: dict = dataclasses.field(default_factory=dict)       # job label -> (part, seconds)
    errors: dict = dataclasses.field(default_factory=dict)     # job label -> why it gave nothing


def _fmt(v) -> str:
    if isinstance(v, LS.Span):
        return f"{v[0]:.{DIGITS}g}..{v[1]:.{DIGITS}g}"
    return f"{v:.{DIGITS}g}"


def _parse_value(text: str):
    if ".." in text:
        a, b = text.split("..")
        return LS.Span(float(a), float(b))
    return float(text)


def index_values(lib, group, e: LS.Entry) -> str:
    """The index values of a table entry, as the committed table has them
    ('-' for a scalar)."""
    if not e.index:
        return "-"
    found = LS.locate(lib, group, e)
    if found is None or found[1] is not None:
        return "-"
    table = lib.table(found[0])
    try:
        return ",".join(f"{table.indices[a][i]:g}" for a, i in enumerate(e.index))
    except IndexError:
        return "?"


def write_record(path: Path, units: list[Unit], workers: int, wall: float) -> None:
    lines = ["# rift.checks.liberty_record: the independent simulation of every Liberty entry "
             "(python3 -m rift.checks.liberty_record run); one line per entry, tab-separated",
             "# run<TAB>workers<TAB>wall seconds",
             "# unit<TAB>cell<TAB>corner<TAB>digests (key=value ...)",
             "# job<TAB>cell<TAB>corner<TAB>part<TAB>seconds<TAB>label",
             "# error<TAB>cell<TAB>corner<TAB>label<TAB>what failed",
             "# " + "\t".join(FIELDS),
             f"run\t{workers}\t{wall:.0f}"]
    for u in sorted(units, key=lambda u: (u.short, u.corner)):
        lines.append("\t".join(["unit", u.short, u.corner, " ".join(f"{k}={v}" for k, v in sorted(u.digests.items()))]))
        for label, (part, seconds) in sorted(u.jobs.items()):
            lines.append("\t".join(["job", u.short, u.corner, part, f"{seconds:.1f}", label]))
        for label, why in sorted(u.errors.items()):
            lines.append("\t".join(["error", u.short, u.corner, label, " ".join(why.split())]))
        for e, (at, sim) in sorted(u.entries.items(), key=lambda kv: kv[0].label()):
            lines.append("\t".join([u.short, u.corner, e.pin or "-", e.related or "-", e.group, e.sense or "-",
                                    e.when or "-", e.table, ",".join(map(str, e.index)) or "-", e.kind, at,
                                    _fmt(sim)]))
    tmp = path.with_suffix(".part")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(path)


def read_record(path: Path, run_line: list | None = None) -> dict:
    """{(short, corner): Unit}; the run line's (workers, wall seconds) into run_line."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise CheckError(f"{path}: cannot read the record ({exc.strerror}; make libcheck writes it)") from None
    units = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line or line.startswith("#"):
            continue
        w = line.split("\t")
        try:
            if w[0] == "run":
                if run_line is not None:
                    run_line[:] = [int(w[1]), float(w[2])]
            elif w[0] == "unit":
                units[(w[1], w[2])] = Unit(w[1], w[2], dict(kv.split("=", 1) for kv in w[3].split()))
            elif w[0] == "job":
                units[(w[1], w[2])].jobs[w[5]] = (w[3], float(w[4]))
            elif w[0] == "error":
                units[(w[1], w[2])].errors[w[3]] = w[4]
            else:
                cell, corner, pin, rel, group, sense, when, table, idx, kind, at, sim = w
                e = LS.Entry("" if pin == "-" else pin, "" if rel == "-" else rel, group, table,
                             tuple(int(i) for i in idx.split(",")) if idx != "-" else (), kind,
                             "" if when == "-" else when, "" if sense == "-" else sense)
                units[(cell, corner)].entries[e] = (at, _parse_value(sim))
        except (ValueError, KeyError, IndexError):
            raise CheckError(f"{path}:{n}: not a record line: {line[:80]!r}") from None
    return units


# ---------------------------------------------------------------- judging

def liberty_files(lib_dir: Path) -> list[Path]:
    files = sorted(Path(lib_dir).glob("*__*.lib"))
    if not files:
        raise CheckError(f"{lib_dir}: no Liberty files")
    return files


def open_file(path: Path, workdir: Path):
    text = path.read_text()
    corner = LS.corner_of(text, path)
    lib, corner = LS.open_liberty(path, corner, workdir)
    return lib, corner


def unit_digests(inputs: Inputs, short: str, cond: LS.Conditions) -> dict:
    return {"code": inputs.code, "tools": inputs.tools, "kit": inputs.kit[cond.process],
            "cell": inputs.cells[short], "conditions": conditions_digest(cond)}


MOVED = {"code": "the checker's code (rift.checks.liberty_sim and what it imports)",
         "tools": "ngspice or Magic", "kit": "the kit's model files",
         "cell": "the cell's Magic view or description", "conditions": "the Liberty header's conditions"}


def uncovered(lib, group, entries) -> list[str]:
    """Tables and attributes of a cell group no recorded entry reaches."""
    reached = set()
    for e in entries:
        found = LS.locate(lib, group, e)
        if found is not None:
            reached.add(id(found[0]) if found[1] is None else (id(found[0]), found[1]))
    out = []
    for pname, pin in LS.pins_of(group).items():
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance", "rift_output_capacitance"):
            if pin.get(attr) is not None and (id(pin), attr) not in reached:
                out.append(f"pin {pname} capacitance {attr}")
        for t in pin.all("timing"):
            for g in t.groups:
                if id(g) not in reached:
                    sense = f" ({t.get('timing_sense')})" if t.get("timing_sense") else ""
                    out.append(f"pin {pname} related {t.get('related_pin', '').strip(chr(34))} "
                               f"{t.get('timing_type')}{sense} {g.kind}")
        for p in pin.all("internal_power"):
            for g in p.groups:
                if id(g) not in reached:
                    rel = p.get("related_pin", "").strip('"')
                    when = p.get("when", "").strip('"')
                    out.append(f"pin {pname}{' related ' + rel if rel else ''} internal_power"
                               f"{' when ' + when if when else ''} {g.kind}")
    for g in group.all("leakage_power"):
        if (id(g), "value") not in reached:
            out.append(f"leakage_power when {g.get('when', '').strip(chr(34))}")
    if group.get("cell_leakage_power") is not None and (id(group), "cell_leakage_power") not in reached:
        out.append("cell_leakage_power")
    return [u for u in out if not any(p.search(u) for p in NOT_COMPARED)]


def entry_problem(e: LS.Entry, value, at_now: str, at_recorded: str, sim) -> str | None:
    """What is wrong with a committed entry against its recorded simulation, or None."""
    if value is None:
        return f"no such entry in the file (simulated {_fmt(sim)})"
    if at_now != at_recorded:
        return f"simulated at index {at_recorded}, the table's index is now {at_now} (make libcheck)"
    ref = LS.nearest(value, sim)
    tol = LS.tolerance(e.kind, ref)
    if abs(value - ref) > tol:
        return (f"committed {value:.4g}, simulated {_fmt(sim)}, off by {abs(value - ref):.3g} "
                f"> tolerance {tol:.3g} ({e.kind})")
    return None


def judge_unit(lib, path: Path, short: str, unit: Unit) -> tuple[list, list]:
    """(rows, problems) of one cell group against its record."""
    full = describe(short).full_name
    group = lib.cell(full)
    rows, problems = [], []
    for e, (at, sim) in sorted(unit.entries.items(), key=lambda kv: kv[0].label()):
        value = LS.committed_value(lib, group, e)
        problem = entry_problem(e, value, index_values(lib, group, e), at, sim)
        if problem:
            problems.append(f"{path}: {full} {e.label()}: {problem}")
        if value is not None:
            ref = LS.nearest(value, sim)
            rows.append((e, value, sim, LS.tolerance(e.kind, ref)))
    for u in uncovered(lib, group, unit.entries):
        problems.append(f"{path}: {full} {u}: {UNREACHED}")
    return rows, problems


def check(lib_dir: Path, record: Path, mag_dir: Path, workdir: Path) -> tuple[list, list]:
    """(rows, problems) of every Liberty file in lib_dir against the record."""
    files = [open_file(p, workdir) + (p,) for p in liberty_files(lib_dir)]
    return check_files(files, read_record(record), inputs_of(files, mag_dir))


def inputs_of(files, mag_dir: Path) -> Inputs:
    shorts = sorted({LS.short_name(name) for lib, _, _ in files for name in lib.cells()})
    return Inputs.now(mag_dir, shorts, [LS.conditions(lib, corner).process for lib, corner, _ in files])


def check_files(files, units: dict, inputs: Inputs) -> tuple[list, list]:
    """(rows, problems) of parsed Liberty files [(Library, corner, path)]
    against the record's units, with the inputs as they are now."""
    rows, problems = [], []
    for lib, corner, path in files:
        cond = LS.conditions(lib, corner)
        for name in lib.cells():
            short = LS.short_name(name)
            unit = units.get((short, corner))
            if unit is None:
                problems.append(f"{path}: {name}: {NOT_RECORDED}")
                continue
            for label, why in sorted(unit.errors.items()):
                problems.append(f"{path}: {name}: the recorded simulation of {label} failed: {why}")
            want = unit_digests(inputs, short, cond)
            moved = [MOVED[k] for k in want if unit.digests.get(k) != want[k]]
            if moved:
                problems.append(f"{path}: {name}: recorded before a change of {', '.join(moved)} "
                                "(make libcheck)")
                continue
            r, p = judge_unit(lib, path, short, unit)
            rows += [(short, corner) + row for row in r]
            problems += p
    return rows, problems


# ---------------------------------------------------------------- running

def units_of(files) -> list[tuple[str, str]]:
    return [(LS.short_name(name), corner) for lib, corner, _ in files for name in lib.cells()]


def run(lib_dir: Path, mag_dir: Path, workdir: Path, jobs: int, cells=None, corners=None,
        log=print, finished=None) -> list[Unit]:
    """Simulate every entry of the chosen cells and corners; the record's units.
    `finished(unit)` is called as each cell and corner completes."""
    from rift.checks.pex import extract_parasitic
    from rift.checks.sim_support import sim_netlist
    files = [open_file(p, workdir / "frames") + (p,) for p in liberty_files(lib_dir)]
    files = [f for f in files if corners is None or f[1] in corners]
    chosen = [u for u in units_of(files) if cells is None or u[0] in cells]
    inputs = Inputs.now(mag_dir, sorted({s for s, _ in chosen}), [LS.conditions(l, c).process for l, c, _ in files])
    netlists = {}
    for short in sorted({s for s, _ in chosen}):
        full = describe(short).full_name
        raw = extract_parasitic(mag_dir, full, workdir / short / "pex")
        netlists[short] = sim_netlist(raw, workdir / short / "pex", full)
    units, work = {}, []
    for lib, corner, path in files:
        cond = LS.conditions(lib, corner)
        for short, c in chosen:
            if c != corner:
                continue
            s = LS.Subject.of(short, cond, netlists[short], workdir / short / corner)
            units[(short, corner)] = (Unit(short, corner, unit_digests(inputs, short, cond)), lib, path)
            work += [((short, corner), job) for job in LS.plan(s, lib)]
    # heaviest cell and corner first, each one's heaviest job first: units
    # complete one after another (each is saved as it does) and the light
    # ones fill the end
    unit_weight = {}
    for key, job in work:
        unit_weight[key] = unit_weight.get(key, 0) + job.weight
    work.sort(key=lambda w: (-unit_weight[w[0]], w[0], -w[1].weight))
    left = {k: sum(1 for w in work if w[0] == k) for k in units}
    lock, start = threading.Lock(), time.monotonic()

    def one(item):
        key, job = item
        t = time.monotonic()
        got = job.run()
        return key, job, got, time.monotonic() - t
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {pool.submit(one, w): w for w in work}
        for fut in as_completed(futures):
            key, job = futures[fut]
            unit, lib, path = units[key]
            try:
                _, _, got, seconds = fut.result()
            except (CheckError, LibertyError, subprocess.TimeoutExpired) as exc:
                # recorded as the unit's error (CI fails it) rather than ending the run
                # and losing the units still in flight (dffr8_1 ss: a deck past its timeout)
                log(f"[libcheck] {key[0]} {key[1]} {job.label}: failed: {exc}")
                unit.errors[job.label] = str(exc)
                seconds, got = 0.0, {}
            group = lib.cell(describe(key[0]).full_name)
            with lock:
                unit.jobs[job.label] = (job.part, seconds)
                for e, v in got.items():
                    unit.entries[e] = (index_values(lib, group, e), v)
                left[key] -= 1
                if not left[key]:
                    if finished is not None:
                        finished(unit)
                    log(f"[libcheck] {key[0]} {key[1]}: {len(unit.jobs)} jobs, "
                        f"{sum(s for _, s in unit.jobs.values()):.0f} s of simulation "
                        f"({time.monotonic() - start:.0f} s)")
    return [u for u, _, _ in units.values()]


def key_of(short: str, corner: str, label: str) -> str:
    """'cell corner entry': the row reports/liberty_sim.md gives an entry
    off its simulation and a targets.toml figure reads."""
    return " ".join(f"{short} {corner} {label}".split())


def entry_key(problem: str) -> str | None:
    """key_of() a value-off problem names (None for any other problem)."""
    m = OFF_ENTRY.search(problem)
    return key_of(m["cell"], m["corner"], m["label"]) if m else None


def off_ratio(row) -> float:
    """A row's (entry, committed, simulated, tolerance) difference over its
    tolerance (the simulated value a Span's nearer end); 0 with no tolerance."""
    return abs(row[1] - LS.nearest(row[1], row[2])) / row[3] if row[3] else 0.0


def worst_row(rows) -> tuple:
    """(the row farthest off for its tolerance, that ratio), or (None, 0.0)
    for no rows: the summary's "worst difference / tolerance" column."""
    worst = max(rows, key=off_ratio, default=None)
    return worst, (off_ratio(worst) if worst else 0.0)


def summary(units: list[Unit], files, jobs: int, wall: float) -> tuple[str, list]:
    """(text of reports/liberty_sim.md, problems): coverage, per cell and
    corner the entries compared, the largest difference and the
    simulation's cost, every disagreement. `files`: [(Library, corner, path)]."""
    # paths as the repository names them: the report reads alike in every clone
    by_corner = {c: (lib, Path(p).resolve().relative_to(ROOT) if Path(p).resolve().is_relative_to(ROOT) else p)
                 for lib, c, p in files}
    in_files = sorted(units_of(files))
    recorded = {(u.short, u.corner) for u in units}
    table, problems, entries, off_rows = [], [], 0, []
    for u in sorted(units, key=lambda u: (u.short, u.corner)):
        lib, lib_path = by_corner[u.corner]
        rows, found = judge_unit(lib, lib_path, u.short, u)
        entries += len(rows)
        off_keys = {entry_key(p) for p in found}
        for e, value, sim, tol in rows:
            key = key_of(u.short, u.corner, e.label())
            if key in off_keys:
                off_rows.append((key, value, sim, abs(value - LS.nearest(value, sim)) / tol))
        problems += found + [f"{lib_path}: {u.short}: the simulation of {label} failed: {why}"
                             for label, why in sorted(u.errors.items())]
        worst, ratio = worst_row(rows)
        # math.fsum: sum() of floats rounds differently from Python 3.12 on,
        # and a sum of tenths ending in .5 printed two ways
        table.append(f"| {u.short} | {u.corner} | {len(rows)} | {ratio:.2f} | "
                     f"{worst[0].label() if worst else '-'} | {math.fsum(s for _, s in u.jobs.values()):.0f} |")
    kind_off = [(p, m.group(1)) for p in problems if (m := VALUE_OFF.search(p))]
    off = {name: [p for p, kind in kind_off if kind in kinds] for name, kinds in KIND_GROUPS}
    from rift.checks.sample import record_units
    by_unit = {(u.short, u.corner): u for u in units}
    again = [(short, corner, by_unit[(short, corner)]) for short, corner in record_units() if (short, corner) in by_unit]
    unreached = [p for p in problems if p.endswith(UNREACHED)]
    missing = [f"{short} {corner}" for short, corner in in_files if (short, corner) not in recorded]
    lines = ["# Every Liberty entry against an independent simulation",
             "",
             "Written by `make libcheck` (`python3 -m rift.checks.liberty_record run`; `... report` rewrites it",
             "from the record against the Liberty files as they are now); CI holds the committed",
             "Liberty files to its record, `reports/liberty_sim.tsv`, and simulates every job of the same",
             "few units again on every run (rift.checks.sample; tests/test_liberty_types.py, README",
             "\"The Liberty\"). Tolerances:",
             "rift.checks.liberty_sim.TOLERANCE.",
             "",
             "## Coverage",
             "",
             "| figure | value |",
             "|---|---|",
             f"| cells and corners in the Liberty files | {len(in_files)} |",
             f"| cells and corners recorded | {len(recorded & set(in_files))} |",
             f"| entries compared | {entries} |",
             *[f"| {name} entries off by more than their tolerance | {len(found)} |" for name, found in off.items()],
             f"| tables and groups no recorded entry reaches | {len(unreached)} |",
             f"| other problems (a failed simulation, an entry the file lacks) | "
             f"{len(problems) - sum(map(len, off.values())) - len(unreached)} |",
             f"| job hours (the sum of each job's wall time) | {math.fsum(s for u in units for _, s in u.jobs.values()) / 3600:.1f} |",
             f"| wall minutes, workers | {wall / 60:.0f}, {jobs} |",
             f"| cells and corners CI simulates again on every run | {len(again)} |",
             "",
             "## Per cell and corner",
             "",
             "| cell | corner | entries | worst difference / tolerance | at | simulation (s) |",
             "|---|---|---|---|---|---|", *table,
             "", "## Disagreements", ""] + [f"- {p}" for p in problems] + (["- none"] if not problems else [])
    # one row per value off, for reports/unmet.md to read each by name; the
    # ratio rounded up: an entry off by a hair more than its tolerance must
    # not read as within it
    lines += ["", f"## {OFF_SECTION}", "",
              f"| entry | committed | simulated | {OFF_COLUMN} |", "|---|---|---|---|"]
    lines += [f"| {key} | {value:.4g} | {_fmt(sim)} | {math.ceil(ratio * 1000) / 1000:.3f} |"
              for key, value, sim, ratio in sorted(off_rows)] or ["| none | - | - | 0 |"]
    lines += ["", "## Not recorded", ""] + [f"- {m}" for m in missing] + (["- none"] if not missing else [])
    lines += ["", "## Simulated again on every CI run (every other job only by `make libcheck`)", ""]
    lines += [f"- {short} {corner}: {len(u.jobs)} jobs, {math.fsum(s for _, s in u.jobs.values()):.0f} s recorded"
              for short, corner, u in again] or ["- none"]
    return "\n".join(lines) + "\n", problems


def write_summary(path: Path, units: list[Unit], lib_dir: Path, workdir: Path, jobs: int, wall: float) -> list:
    """reports/liberty_sim.md (summary()); its problems."""
    files = [open_file(p, workdir / "frames") + (p,) for p in liberty_files(lib_dir)]
    text, problems = summary(units, files, jobs, wall)
    tmp = path.with_suffix(".part")
    tmp.write_text(text)
    tmp.replace(path)
    return problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("mode", choices=("run", "check", "report"))
    ap.add_argument("--lib", default=str(ROOT / "lib"))
    ap.add_argument("--record", default=str(RECORD))
    ap.add_argument("--summary", default=str(SUMMARY))
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--workdir", default=str(ROOT / "build" / "liberty_record"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--cells", nargs="+", help="run: only these cells, replaced in the record (the others kept)")
    ap.add_argument("--corners", nargs="+", help="run: only these corners, as --cells")
    a = ap.parse_args(argv)
    # absolute: every deck runs in its own folder and includes the netlist by path
    mag = (Path(a.build) / "mag").resolve()
    workdir = Path(a.workdir).resolve()
    try:
        require_kit()
        if a.mode == "check":
            rows, problems = check(Path(a.lib), Path(a.record), mag, workdir)
            for p in problems:
                print(p)
            print(f"{len(rows)} entries held to the record {a.record}; {len(problems)} problems")
            return 1 if problems else 0
        if a.mode == "report":
            run_line = []
            units = list(read_record(Path(a.record), run_line).values())
            problems = write_summary(Path(a.summary), units, Path(a.lib), workdir, *(run_line or [0, 0.0]))
        else:
            cells = [LS.short_name(c) for c in a.cells] if a.cells else None
            partial = bool(cells or a.corners)
            # a partial run replaces its own units in the record and keeps the others
            run_line = []
            kept = read_record(Path(a.record), run_line) if partial and Path(a.record).is_file() else {}
            workers, wall_before = (run_line or [a.jobs, 0.0])
            start = time.monotonic()

            def finished(unit):
                # hours of simulation are not lost to an interrupted run:
                # what has completed is in the record (--cells resumes it)
                kept[(unit.short, unit.corner)] = unit
                write_record(Path(a.record), list(kept.values()), workers,
                             wall_before + time.monotonic() - start)
            units = run(Path(a.lib), mag, workdir, a.jobs, cells, a.corners, finished=finished)
            for u in units:
                kept[(u.short, u.corner)] = u
            units = list(kept.values())
            wall = wall_before + time.monotonic() - start
            write_record(Path(a.record), units, workers, wall)
            problems = write_summary(Path(a.summary), units, Path(a.lib), workdir, workers, wall)
    except (CheckError, LibertyError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    for p in problems:
        print(p)
    print(f"wrote {a.record} and {a.summary}: {len(units)} cells and corners, {len(problems)} disagreements")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
