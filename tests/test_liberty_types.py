"""Every Liberty entry type against a simulation that shares no code with
the characterizer (rift.checks.liberty_sim; issue 19).

The independent simulation of every cell at every corner is recorded by
`make libcheck` (reports/liberty_sim.tsv, rift.checks.liberty_record); a
record is used only while its digests equal those of the checker's code,
the tools, the kit, the cell and the header now, and every run simulates
the jobs of the same few units again (d; rift.checks.sample).

(a) the filed case (shared case c-libtypes): each Liberty group there is
    judged against the recorded simulation of its cell at its corner; a
    committed group agrees in every entry, a damaged one (the filed one:
    hold_rising's rise and fall tables exchanged) fails at the entries the
    damage moved and nowhere else; the recorded values agree with the
    case's expected.toml (an independent simulation of the filer's) within
    the comparison's tolerances;
(b) dff_1 at tt in the committed Liberty: every entry type compared, agrees;
(c) damages of a copy of that group: every compared entry doubled or halved,
    each rise/fall pair of tables exchanged, setup exchanged with hold
    (max for min) and a cell_rise entry replaced by the cell_fall one, each
    caught and named; a pair too close to tell apart is printed, not hidden;
(d) the whole library through the record (reports/liberty_sim.tsv, written
    by `make libcheck`, rift.checks.liberty_record): the record is fresh
    (the checker's code, the tools, the kit, each cell and each header as
    they are now), every table is reached and every committed value agrees
    with its recorded simulation, except an entry targets.toml names (a
    figure of reports/unmet.md; none at ANCHOR) and the cells and corners
    not recorded (one figure counts them); reports/liberty_sim.md is kept
    equal to the record; every job of the units rift.checks.sample names
    (the same on every run, whatever the commit) is simulated again and must
    reproduce it; on copies of the committed files the
    issue's writer fault (every hold group's tables exchanged), every entry
    doubled or halved, every timing table transposed, and records out of
    date each make their problem, named.
"""
import copy
import re
import time
import tomllib
from pathlib import Path

import pytest

from conftest import progress, shared_case
from fault_log import caught as record_fault

from rift.cells import describe
from rift.checks import liberty_record as LR
from rift.checks import liberty_sim as LS
from rift.report.unmet import load_targets

ROOT = Path(__file__).resolve().parents[1]
CASE = "c-libtypes"
ANCHOR = ("dff_1", "tt_025C_1v80")        # the cell and corner damaged in (c): the filed case's
RECORD = LR.RECORD
# A re-simulated entry must lie within this share of its tolerance of the
# recorded value: the same decks on an extraction whose last printed digit
# may differ (README, "The Liberty").
REPRODUCE = 0.5


# ---------------------------------------------------------------- simulation

def case_files():
    return sorted(shared_case(CASE).glob("*.lib"))


def case_unit(path: Path):
    """(short name, corner) a case file's group is of."""
    text = path.read_text()
    m = re.search(r'\bcell\s*\(\s*"?([\w]+)"?\s*\)', text)
    assert m, f"{path}: no cell group"
    return LS.short_name(m.group(1)), LS.corner_of(text, path)


@pytest.fixture(scope="session")
def record():
    return LR.read_record(RECORD)


def resimulated(units: dict) -> list[tuple[str, str, str]]:
    """[(short, corner, job label)] simulated again on every run: every
    recorded job of rift.checks.sample's units, each of which must be recorded."""
    from rift.checks.sample import record_units
    missing = [f"{short} {corner}" for short, corner in record_units() if (short, corner) not in units]
    assert not missing, f"{RECORD}: no record of {', '.join(missing)}, which every run simulates again"
    return [(short, corner, label) for short, corner in record_units() for label in sorted(units[(short, corner)].jobs)]


@pytest.fixture(scope="session")
def measured(parasitics, batch, tmp_path_factory, record):
    """{(short, corner): {Entry: simulated}} of the resimulated jobs,
    simulated again; errors per unit."""
    work = tmp_path_factory.mktemp("libtypes")
    jobs = resimulated(record)
    progress(f"[libtypes] simulating again every recorded job of "
             + ", ".join(sorted({f"{short} {corner}" for short, corner, _ in jobs})) + f": {len(jobs)} jobs")
    plans = {}                 # (short, corner) -> [Job]
    for short, corner in sorted({(sh, c) for sh, c, _ in jobs}):
        labels = {label for sh, c, label in jobs if (sh, c) == (short, corner)}
        lib, _ = LS.open_liberty(ROOT / "lib" / f"rift12t__{corner}.lib", corner, work / "frames")
        s = LS.Subject.of(short, LS.conditions(lib, corner), parasitics(short), work / short / corner)
        plans[(short, corner)] = [j for j in LS.plan(s, lib) if j.label in labels]
        found = {j.label for j in plans[(short, corner)]}
        assert found == labels, f"{short} {corner}: recorded jobs the checker no longer plans: {sorted(labels - found)}"
    keys = [(unit, n) for unit, jobs in plans.items() for n in range(len(jobs))]
    keys.sort(key=lambda k: -plans[k[0]][k[1]].weight)
    start = time.monotonic()

    def run(key, workdir):
        unit, n = key
        return plans[unit][n].run()
    out, errors = {}, {}
    for key in keys:
        try:
            out.setdefault(key[0], {}).update(batch("libtypes", keys, run, key))
        except Exception as exc:      # judged by the units' own test
            errors.setdefault(key[0], []).append(f"{plans[key[0]][key[1]].label}: {exc}")
    progress(f"[libtypes] {len(keys)} jobs in {time.monotonic() - start:.0f} s")
    return out, errors


def results(measured, unit):
    out, errors = measured
    assert not errors.get(unit), f"{' '.join(unit)}: the simulation failed:\n" + "\n".join(errors[unit])
    return out.get(unit, {})


@pytest.fixture(scope="session")
def recorded(record, inputs_now, committed_files):
    """recorded(short, corner) -> {Entry: simulated}: the independent
    simulation of that cell and corner as the record holds it, refused
    unless the record is of the checker, tools, kit, cell and header as
    they are now."""
    conditions = {corner: LS.conditions(lib, corner) for lib, corner, _ in committed_files}

    def get(short, corner):
        unit = record.get((short, corner))
        assert unit is not None, f"{RECORD}: {short} {corner} not in the record (make libcheck)"
        want = LR.unit_digests(inputs_now, short, conditions[corner])
        moved = [LR.MOVED[k] for k in want if unit.digests.get(k) != want[k]]
        assert not moved, f"{RECORD}: {short} {corner} recorded before a change of {', '.join(moved)}"
        assert not unit.errors, f"{RECORD}: {short} {corner}: recorded failures {unit.errors}"
        return {e: sim for e, (_, sim) in unit.entries.items()}
    return get


def summary(rows) -> list[str]:
    """Per entry type: the largest difference, absolute and relative."""
    lines = []
    for kind in LS.TOLERANCE:
        near = [(e, v, LS.nearest(v, s)) for e, v, s, _ in rows if e.kind == kind and v is not None]
        diffs = [(abs(v - s), abs(v - s) / abs(s) if s else 0.0, e) for e, v, s in near]
        if diffs:
            worst = max(diffs, key=lambda d: d[1])
            lines.append(f"  {kind:12s} {len(diffs):3d} entries, worst {worst[1] * 100:.1f} % "
                         f"({worst[0]:.3g}) at {worst[2].label()}")
    return lines


# ---------------------------------------------------------------- (a) the filed case

def judge(path: Path, recorded, tmp_path):
    short, corner = case_unit(path)
    lib, _ = LS.open_liberty(path, corner, tmp_path)
    return LS.compare(lib, describe(short).full_name, recorded(short, corner))


def moved_entries(path: Path, sim: dict, tmp_path) -> set:
    """Labels of the simulated entries whose value in a case file is not
    the committed library's: what a damage changed."""
    short, corner = case_unit(path)
    full = describe(short).full_name
    case, _ = LS.open_liberty(path, corner, tmp_path / "case")
    ours, _ = LS.open_liberty(ROOT / "lib" / f"rift12t__{corner}.lib", corner, tmp_path / "ours")
    return {e.label() for e in sim
            if LS.committed_value(case, case.cell(full), e) != LS.committed_value(ours, ours.cell(full), e)}


@pytest.mark.parametrize("name", [p.name for p in case_files()])
def test_filed_case(recorded, name, tmp_path):
    """A case file's group against the independent simulation of its cell
    and corner: a committed one agrees in every entry (but those targets.toml
    names as off, outside ANCHOR: excused()); a damaged one fails, each
    failure an entry the damage moved (against the committed library)."""
    path = shared_case(CASE) / name
    short, corner = case_unit(path)
    rows, problems = judge(path, recorded, tmp_path)
    print("\n".join(summary(rows)))
    moved = moved_entries(path, recorded(short, corner), tmp_path)
    named = {e.label() for e, *_ in rows if any(f" {e.label()}: " in p for p in problems)}
    assert len(named) == len(problems), "a failure that names no simulated entry:\n" + "\n".join(problems)
    figures = targeted()
    excepted = {label for label in named if excused(LR.key_of(short, corner, label), figures)}
    failing = sorted(named - excepted)
    if "committed" in name:
        assert not failing, "\n".join(p for p in problems if any(f" {f}: " in p for f in failing))
        assert len(rows) >= 40, f"{name}: only {len(rows)} entries compared"
        return
    assert failing, f"{name}: damaged ({len(moved)} entries moved), yet every entry agrees"
    print("\n".join(p for p in problems if any(f" {f}: " in p for f in failing)))
    unexplained = [label for label in failing if label not in moved]
    assert not unexplained, "failures at entries the damage did not move:\n" + "\n".join(unexplained)


def expected_entries(data: dict, cell) -> dict:
    """{Entry: value} of the case's expected.toml (its own section names)."""
    flop = LS.flop_of(cell)
    d, q = flop.bits[0]
    out = {}
    for section, tables in data.items():
        if section == "pins":
            for pin, caps in tables.items():
                for name, v in caps.items():
                    out[LS.Entry(pin, "", "capacitance", name, (), "capacitance")] = v
            continue
        m = re.fullmatch(r"(rising_edge|falling_edge)_(\w+)", section)
        pin, related, kind = (m.group(2), flop.clock, None) if m else (d, flop.clock, "constraint")
        for table, points in tables.items():
            for idx, v in points.items():
                index = tuple(int(i) for i in idx.split("_"))
                k = kind or ("delay" if table.startswith("cell_") else "transition")
                out[LS.Entry(pin, related, m.group(1) if m else section, table, index, k)] = v
    return out


def test_expected_values(recorded):
    """The case's expected.toml is a second witness to the decks: every
    value it gives agrees with this simulation within the tolerances."""
    path = shared_case(CASE) / "expected.toml"
    data = tomllib.loads(path.read_text())
    header = path.read_text().split("[", 1)[0]
    m = re.search(r"\b(rift12t__\w+) at (\w+)", header)
    assert m, f"{path}: the header names no cell and corner"
    short, corner = LS.short_name(m.group(1)), m.group(2)
    sim = recorded(short, corner)
    wrong, n = [], 0
    for e, v in expected_entries(data, describe(short)).items():
        assert e in sim, f"{path}: {e.label()} is not simulated here"
        n += 1
        ref = LS.nearest(v, sim[e])
        tol = LS.tolerance(e.kind, ref)
        line = f"{e.label()}: expected {v}, simulated {sim[e]:.4g} (tolerance {tol:.3g})"
        print(line)
        if abs(v - ref) > tol:
            wrong.append(line)
    assert n >= 20 and not wrong, "\n".join(wrong)


# ---------------------------------------------------------------- (b) the committed anchor

def anchor_lib(tmp_path):
    short, corner = ANCHOR
    return LS.open_liberty(ROOT / "lib" / f"rift12t__{corner}.lib", corner, tmp_path)[0]


def test_anchor_every_type(recorded, tmp_path):
    short, corner = ANCHOR
    rows, problems = LS.compare(anchor_lib(tmp_path), describe(short).full_name, recorded(*ANCHOR))
    for e, v, s, tol in rows:
        print(f"{e.label():70s} committed {v}  simulated {s:.4g}  tolerance {tol:.3g}")
    print("\n".join(summary(rows)))
    kinds = {e.kind for e, *_ in rows}
    assert kinds == set(LS.TOLERANCE), f"entry types not compared: {set(LS.TOLERANCE) - kinds}"
    assert not problems, "\n".join(problems)


# ---------------------------------------------------------------- (c) damages

def fresh(tmp_path):
    lib = anchor_lib(tmp_path)
    return lib, lib.cell(describe(ANCHOR[0]).full_name)


def set_entry(lib, group, e, fn):
    holder, attr = LS.locate(lib, group, e)
    if attr:
        holder.attrs = [(k, f"{fn(float(v)):.6g}" if k == attr else v) for k, v in holder.attrs]
        return
    values = next(v for k, v in holder.complex if k == "values")
    rows = [[float(x) for x in r.split(",")] for r in values]
    i, j = (0, e.index[0]) if len(e.index) == 1 else e.index
    rows[i][j] = fn(rows[i][j])
    values[:] = [", ".join(f"{x:.6g}" for x in r) for r in rows]


def failures(lib, recorded):
    return LS.compare(lib, describe(ANCHOR[0]).full_name, recorded(*ANCHOR))[1]


def test_every_entry_doubled_or_halved_fails(recorded, tmp_path):
    """Each compared entry of the group doubled, and halved, is named;
    except an entry within twice its tolerance's absolute floor of zero,
    which no scale moves far enough, and which is listed."""
    sim = recorded(*ANCHOR)
    base, base_group = fresh(tmp_path)
    missed, floor = [], []
    for e in sim:
        value = LS.committed_value(base, base_group, e)
        for factor in (2.0, 0.5):
            lib, group = fresh(tmp_path)
            set_entry(lib, group, e, lambda v: v * factor)
            found = failures(lib, recorded)
            if not any(e.label() + ":" in p for p in found):
                near_zero = abs(value) <= 2 * LS.TOLERANCE[e.kind][0]
                (floor if near_zero else missed).append(f"{e.label()} {value:.4g} x{factor}")
    print(f"{len(sim)} entries; within the absolute floor of zero:\n" + "\n".join(floor))
    assert not missed, "damage not caught: " + ", ".join(missed)


# rise/fall pairs of one group; setup and hold exchanged (min for max)
PAIRS = [("rising_edge", "cell_rise", "rising_edge", "cell_fall"),
         ("rising_edge", "rise_transition", "rising_edge", "fall_transition"),
         ("setup_rising", "rise_constraint", "setup_rising", "fall_constraint"),
         ("hold_rising", "rise_constraint", "hold_rising", "fall_constraint"),
         ("min_pulse_width", "rise_constraint", "min_pulse_width", "fall_constraint"),
         ("setup_rising", "rise_constraint", "hold_rising", "rise_constraint"),
         ("setup_rising", "fall_constraint", "hold_rising", "fall_constraint")]


def timing_table(group, ttype, name):
    for pin in LS.pins_of(group).values():
        for t in pin.all("timing"):
            if t.get("timing_type") == ttype and t.one(name) is not None:
                return t.one(name)
    raise AssertionError(f"no {ttype} {name}")


@pytest.mark.parametrize("pair", PAIRS, ids=lambda p: f"{p[0]}.{p[1]}-{p[2]}.{p[3]}")
def test_exchanged_tables_fail(recorded, pair, tmp_path):
    lib, group = fresh(tmp_path)
    a, b = timing_table(group, pair[0], pair[1]), timing_table(group, pair[2], pair[3])
    va = next(v for k, v in a.complex if k == "values")
    vb = next(v for k, v in b.complex if k == "values")
    va[:], vb[:] = list(vb), list(va)
    found = failures(lib, recorded)
    named = [p for p in found if f"{pair[0]} {pair[1]} [" in p or f"{pair[2]} {pair[3]} [" in p]
    print("\n".join(named))
    assert named, f"{pair} exchanged: nothing named it ({found})"


def test_cell_rise_entry_replaced_by_cell_fall(recorded, tmp_path):
    lib, group = fresh(tmp_path)
    fall = timing_table(group, "rising_edge", "cell_fall")
    falls = next(v for k, v in fall.complex if k == "values")
    middle = [float(x) for x in falls[1].split(",")][1]
    clock = LS.flop_of(describe(ANCHOR[0])).clock
    e = LS.Entry("Q", clock, "rising_edge", "cell_rise", (1, 1), "delay")
    set_entry(lib, group, e, lambda v: middle)
    found = failures(lib, recorded)
    assert any(e.label() + ":" in p for p in found), found


def test_close_pairs_reported(recorded):
    """Rise/fall pairs whose two values lie within the tolerance of each
    other cannot be told apart at that point; printed, so the README's list
    of what is not proven stays true. A timing table must differ from its
    twin at one point at least, or exchanging the two passes."""
    sim = recorded(*ANCHOR)
    close, points = [], {}
    for e, v in sim.items():
        if "rise" not in e.table:
            continue
        twin = next((o for o in sim if o.table == e.table.replace("rise", "fall") and o.pin == e.pin
                     and o.related == e.related and o.group == e.group and o.index == e.index
                     and o.when == e.when), None)
        if twin is None:
            continue
        apart = abs(LS.middle(v) - LS.middle(sim[twin])) > LS.tolerance(e.kind, LS.middle(v))
        points.setdefault((e.pin, e.related, e.group, e.table, e.when), []).append(apart)
        if not apart:
            close.append(f"{e.label()} and its fall twin: {v:.4g} / {sim[twin]:.4g}")
    print("\n".join(close) or "no close pairs")
    alike = [" ".join(k) for k, apart in points.items()
             if not any(apart) and k[2] not in ("capacitance", "internal_power")]
    assert not alike, "timing tables whose rise and fall cannot be told apart anywhere:\n" + "\n".join(alike)


def test_shares_no_code_with_the_characterizer():
    """The checker is independent only while nothing of rift.char is loaded with it."""
    import subprocess
    import sys
    proc = subprocess.run([sys.executable, "-c", "import sys, rift.checks.liberty_sim; "
                           "print(' '.join(m for m in sys.modules if m.split('.')[:2] == ['rift', 'char']))"],
                          cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert not proc.stdout.strip(), f"rift.checks.liberty_sim loads {proc.stdout.strip()}"


# ---------------------------------------------------------------- (d) the whole library, through the record

@pytest.fixture(scope="session")
def committed_files(tmp_path_factory):
    work = tmp_path_factory.mktemp("record_frames")
    return [LR.open_file(p, work) + (p,) for p in LR.liberty_files(ROOT / "lib")]


@pytest.fixture(scope="session")
def inputs_now(built, committed_files):
    return LR.inputs_of(committed_files, built / "mag")


@pytest.fixture(scope="session")
def judged(committed_files, record, inputs_now):
    """(rows, problems) of the committed files against the record."""
    return LR.check_files(committed_files, record, inputs_now)


def new_problems(files, record, inputs_now, judged) -> list[str]:
    """Problems of damaged files that the committed files do not have: what
    the damage itself made."""
    before = set(judged[1])
    return [p for p in LR.check_files(files, record, inputs_now)[1] if p not in before]


def targeted() -> set:
    """The entries off their simulation that targets.toml names one by one
    ('cell corner entry'): each a figure of reports/unmet.md, read from
    reports/liberty_sim.md's table of entries off."""
    data = load_targets(ROOT / "targets.toml")
    return {g["value"]["row"] for g in data.get("target", [])
            if g.get("report") == "reports/liberty_sim.md" and g.get("value", {}).get("section") == LR.OFF_SECTION}


def listed(problem: str, named: set) -> bool:
    """Whether a problem is a figure reports/unmet.md lists rather than one
    that fails CI: a committed value off its recorded simulation that
    targets.toml names by its entry (`named`, targeted()), or a cell and
    corner not recorded (one figure counts them), each outside ANCHOR
    (docs/liberty_check.md, "What CI holds"). Any other value off, a table
    no recorded entry reaches, a record older than its inputs, a failed
    simulation, an entry the file lacks or a moved index fails, and every
    problem at ANCHOR, the filed case's cell and corner, fails: a change of
    the characterizer that moves an entry anywhere off its simulation fails
    CI until the entry is mended or named in targets.toml."""
    if problem.endswith(LR.NOT_RECORDED):
        return f"__{ANCHOR[1]}.lib: {describe(ANCHOR[0]).full_name}:" not in problem
    return excused(LR.entry_key(problem), named)


def excused(key: str | None, named: set) -> bool:
    """Whether an entry off its simulation ('cell corner entry', LR.key_of)
    is a figure targets.toml names rather than a failure: never at ANCHOR."""
    return key in named and not key.startswith(f"{ANCHOR[0]} {ANCHOR[1]} ")


def test_library_against_the_record(committed_files, judged, record):
    """The record is of this checker, kit, tools, cell and header, at the
    tables' own index values, and ANCHOR agrees with it in every entry;
    elsewhere a disagreement or an unreached table is what
    reports/liberty_sim.md lists (test_summary_is_the_record) and
    reports/unmet.md counts."""
    rows, problems = judged
    units = {(sh, c) for sh, c, *_ in rows}
    cells = {(LS.short_name(n), c) for lib, c, _ in committed_files for n in lib.cells()}
    kinds = {r[2].kind for r in rows}
    named = targeted()
    failing = [p for p in problems if not listed(p, named)]
    print(f"{len(rows)} entries of {len(units)} of {len(cells)} cells and corners held to {RECORD.name}; "
          f"{len(problems) - len(failing)} figures of reports/unmet.md:")
    print("\n".join(p for p in problems if listed(p, named) and not p.endswith(LR.NOT_RECORDED)))
    assert not failing, f"{len(failing)} problems:\n" + "\n".join(failing[:60])
    off = {LR.entry_key(p) for p in problems} - {None}
    assert named <= off, "targets.toml names entries that agree now (remove their figures):\n" + \
        "\n".join(sorted(named - off))
    assert ({(sh, c) for sh, c in record} & cells) <= units, "recorded cells and corners with no entry"
    assert sum(p.endswith(LR.NOT_RECORDED) for p in problems) == len(cells - {(sh, c) for sh, c in record})
    assert ANCHOR in units, f"{ANCHOR} not recorded"
    assert kinds == set(LS.TOLERANCE), f"entry types the record lacks: {set(LS.TOLERANCE) - kinds}"


def test_summary_is_the_record(committed_files, record):
    """reports/liberty_sim.md is what `liberty_record report` writes from the
    record and the committed files: its coverage and disagreements, which
    reports/unmet.md reads, cannot go stale."""
    run_line = []
    LR.read_record(RECORD, run_line)
    text, _ = LR.summary(list(record.values()), committed_files, *(run_line or [0, 0.0]))
    committed = (ROOT / "reports" / "liberty_sim.md").read_text()
    assert text == committed, "reports/liberty_sim.md differs from the record (python3 -m rift.checks.liberty_record report)"


def test_what_is_listed_and_what_fails():
    """The scope above cannot drift: a value off is a figure only where
    targets.toml names that entry, outside ANCHOR; an unreached table, a
    stale record or a missing entry fails anywhere."""
    full = describe(ANCHOR[0]).full_name
    off = "committed 1, simulated 2, off by 1 > tolerance 0.1"
    other = "lib/rift12t__ss_100C_1v60.lib: rift12t__dffr_1"
    named = {"dffr_1 ss_100C_1v60 pin D related CLK hold_rising rise_constraint [0,0]"}
    assert listed(f"{other} pin D related CLK hold_rising rise_constraint [0,0]: {off} (constraint)", named)
    assert not listed(f"{other} pin D related CLK hold_rising rise_constraint [1,0]: {off} (constraint)", named)
    assert not listed(f"{other} pin Q related CLK rising_edge cell_rise [0,0]: {off} (delay)", named)
    assert not listed(f"{other} cell_leakage_power: {LR.UNREACHED}", named)
    assert listed(f"{other}: {LR.NOT_RECORDED}", named)
    at_anchor = f"lib/rift12t__{ANCHOR[1]}.lib: {full} pin D related CLK hold_rising rise_constraint [0,0]"
    assert not listed(f"{at_anchor}: {off} (constraint)",
                      {f"{ANCHOR[0]} {ANCHOR[1]} pin D related CLK hold_rising rise_constraint [0,0]"})
    assert not listed(f"{other}: recorded before a change of the checker's code (make libcheck)", named)
    assert not listed(f"{other} pin Q related CLK rising_edge cell_rise [0,0]: no such entry in the file", named)


def reproduced(sim: dict, unit) -> list[str]:
    """Entries a re-simulation gives further than REPRODUCE of their
    tolerance from the record, or that the record lacks."""
    out = []
    for e, v in sorted(sim.items(), key=lambda kv: kv[0].label()):
        if e not in unit.entries:
            out.append(f"{unit.short} {unit.corner} {e.label()}: simulated {v:.4g}, not in the record")
            continue
        rec = unit.entries[e][1]
        a, b = LS.middle(v), LS.middle(rec)
        tol = REPRODUCE * LS.tolerance(e.kind, b)
        if abs(a - b) > tol:
            out.append(f"{unit.short} {unit.corner} {e.label()}: simulated {v:.4g}, recorded {rec:.4g}, "
                       f"apart {abs(a - b):.3g} > {tol:.3g}")
    return out


def test_resimulated_jobs_reproduce_the_record(measured, record, tmp_path):
    """Every recorded job of rift.checks.sample's units, simulated again:
    each entry as recorded; the committed Liberty is held to it as to the
    record."""
    wrong, compared, figures = [], 0, targeted()
    for short, corner in sorted({(sh, c) for sh, c, _ in resimulated(record)}):
        sim = results(measured, (short, corner))
        compared += len(sim)
        wrong += reproduced(sim, record[(short, corner)])
        lib, _ = LS.open_liberty(ROOT / "lib" / f"rift12t__{corner}.lib", corner, tmp_path)
        wrong += [p for p in LS.compare(lib, describe(short).full_name, sim)[1] if not listed(p, figures)]
        unsimulated = set(record[(short, corner)].entries) - set(sim)
        if unsimulated:
            wrong.append(f"{short} {corner}: {len(unsimulated)} recorded entries not simulated again, e.g. "
                         f"{min(e.label() for e in unsimulated)}")
    print(f"{compared} entries re-simulated")
    assert compared, "nothing simulated"
    assert not wrong, "\n".join(wrong)


def test_resimulated_units_are_whole_and_fixed(record):
    """Every job of each unit rift.checks.sample names, and nothing else;
    the summary names the same units."""
    from rift.checks.sample import record_units
    jobs = resimulated(record)
    assert sorted({(sh, c) for sh, c, _ in jobs}) == record_units()
    for short, corner in record_units():
        assert sorted(label for sh, c, label in jobs if (sh, c) == (short, corner)) == \
            sorted(record[(short, corner)].jobs)
    summary = (ROOT / "reports" / "liberty_sim.md").read_text()
    assert all(f"- {sh} {c}: " in summary for sh, c in record_units())
    seconds = sum(record[(sh, c)].jobs[label][1] for sh, c, label in jobs)
    print(f"{len(jobs)} jobs of {len(record_units())} units, {seconds:.0f} recorded seconds")


# Damages of the parsed committed files, judged through the record (no simulation).

def damaged(committed_files, fn):
    files = copy.deepcopy(committed_files)
    for lib, corner, path in files:
        for name in lib.cells():
            fn(lib, corner, lib.cell(name))
    return files


def test_hold_tables_swapped_everywhere_fail(committed_files, record, inputs_now, judged):
    """The issue's writer fault, on every cell at every corner: each hold
    group's rise_constraint and fall_constraint exchanged. Every recorded
    flop at every corner fails, naming its hold tables, and nothing else
    fails."""
    def swap(lib, corner, group):
        for pin in LS.pins_of(group).values():
            for t in pin.all("timing"):
                if t.get("timing_type") in ("hold_rising", "hold_falling"):
                    for g in t.groups:
                        g.kind = {"rise_constraint": "fall_constraint",
                                  "fall_constraint": "rise_constraint"}.get(g.kind, g.kind)
    problems = new_problems(damaged(committed_files, swap), record, inputs_now, judged)
    flops = {(LS.short_name(n), c) for lib, c, _ in committed_files for n in lib.cells()
             if LS.flop_of(describe(LS.short_name(n))) and (LS.short_name(n), c) in record}
    named = {(LS.short_name(re.search(r": (rift12t__\w+) ", p).group(1)),
              re.search(r"rift12t__(\w+?)\.lib: ", p).group(1))
             for p in problems if re.search(r" hold_(rising|falling) (rise|fall)_constraint \[", p)}
    others = [p for p in problems if not re.search(r" hold_(rising|falling) (rise|fall)_constraint \[", p)]
    print(f"{len(problems)} hold entries named, {len(named)} of {len(flops)} flops and corners")
    assert flops, "no flop recorded: the damage tests nothing"
    assert named == flops, f"flops whose swapped hold tables pass: {sorted(flops - named)}"
    assert not others, "\n".join(others[:20])
    record_fault("liberty_hold_swap", f"all three Liberty files, {len(flops)} flops and corners",
                 "independent simulation's record", next(p for p in problems if "hold_rising" in p))


def test_every_recorded_entry_doubled_or_halved_fails(committed_files, record):
    """Each entry of the library, doubled and halved, disagrees with its
    record wherever the scaled value lies more than twice its tolerance
    from the simulated one (or its span); the scaled values nearer than
    that (entries near zero, where a tolerance's absolute floor dominates,
    and spans as wide as the scale) are counted and shown."""
    libs = {corner: lib for lib, corner, _ in committed_files}
    missed, near, n = [], [], 0
    for unit in record.values():
        lib = libs[unit.corner]
        group = lib.cell(describe(unit.short).full_name)
        for e, (at, sim) in unit.entries.items():
            value = LS.committed_value(lib, group, e)
            for factor in (2.0, 0.5):
                scaled = value * factor
                ref = LS.nearest(scaled, sim)
                if abs(scaled - ref) <= 2 * LS.tolerance(e.kind, ref):
                    near.append(f"{unit.short} {unit.corner} {e.label()} {value:.3g} x{factor}")
                    continue
                n += 1
                if LR.entry_problem(e, scaled, at, at, sim) is None:
                    missed.append(f"{unit.short} {unit.corner} {e.label()} {value:.4g} x{factor}")
    print(f"{n} damages beyond twice the tolerance; {len(near)} scaled values within it, e.g.:\n"
          + "\n".join(near[:10]))
    assert n, "no damage tested"
    assert not missed, f"{len(missed)} not caught:\n" + "\n".join(missed[:40])


def transposed_values(values: list) -> list:
    rows = [[x.strip() for x in r.split(",")] for r in values]
    return [", ".join(col) for col in zip(*rows)]


def test_timing_tables_transposed_fail(committed_files, record, inputs_now, judged):
    """Every square timing table (delay, transition, constraint) written
    transposed: each one where two entries so exchanged lie more than twice
    the tolerance apart is named; the others cannot show it and are counted."""
    def square(lib, group):
        return [(t, g) for pin in LS.pins_of(group).values() for t in pin.all("timing") for g in t.groups
                if len(lib.table(g).values) > 1 and len(lib.table(g).values) == len(lib.table(g).values[0])]

    def transpose(lib, corner, group):
        for t, g in square(lib, group):
            values = next(v for k, v in g.complex if k == "values")
            values[:] = transposed_values(values)
    problems = new_problems(damaged(committed_files, transpose), record, inputs_now, judged)
    must, blind = set(), 0
    for lib, corner, path in committed_files:
        for name in lib.cells():
            if (LS.short_name(name), corner) not in record:
                continue            # counted among the cells and corners not recorded
            group = lib.cell(name)
            squares = {id(g) for _, g in square(lib, group)}
            for pname, pin in LS.pins_of(group).items():
                for t in pin.all("timing"):
                    what = f"pin {pname} related {t.get('related_pin', '').strip(chr(34))} {t.get('timing_type')} "
                    # a flop's arcs are named without their sense, a logic arc with it
                    sense = rf"( \({re.escape(t.get('timing_sense'))}\))?" if t.get("timing_sense") else ""
                    for g in t.groups:
                        v = lib.table(g).values
                        if id(g) not in squares or any(p.search(what + g.kind) for p in LR.NOT_COMPARED):
                            continue
                        kind = "constraint" if "constraint" in g.kind else \
                            "transition" if "transition" in g.kind else "delay"
                        apart = any(abs(v[i][j] - v[j][i]) > 2 * LS.tolerance(kind, max(abs(v[i][j]), abs(v[j][i])))
                                    for i in range(len(v)) for j in range(i))
                        if apart:
                            must.add(re.escape(f"{path}: {name} {what}".rstrip()) + sense
                                     + re.escape(f" {g.kind} ["))
                        else:
                            blind += 1
    text = "\n".join(problems)
    missed = sorted(m for m in must if not re.search(m, text))
    print(f"{len(must)} transposed tables must fail, {blind} cannot show it; {len(problems)} problems")
    assert must, "no timing table differs from its transpose: the damage tests nothing"
    assert not missed, f"{len(missed)} transposed timing tables pass:\n" + "\n".join(missed[:20])


@pytest.mark.parametrize("what", ["cell", "code", "index", "missing", "uncovered"])
def test_record_out_of_date_fails(committed_files, record, inputs_now, judged, what):
    """A record that no longer describes the files fails, saying what moved."""
    units = copy.deepcopy(record)
    files = committed_files
    unit = units[ANCHOR]
    short, corner = ANCHOR
    if what == "cell":
        unit.digests["cell"] = "0" * 12
        want = "the cell's Magic view or description"
    elif what == "code":
        for u in units.values():
            u.digests["code"] = "0" * 12
        want = "the checker's code"
    elif what == "index":
        def shift(lib, c, group):
            if c == corner and group.name == describe(short).full_name:
                for pin in LS.pins_of(group).values():
                    for t in pin.all("timing"):
                        for g in t.groups:
                            for k, (name, vals) in enumerate(g.complex):
                                if name == "index_1":
                                    first, rest = vals[0].split(",", 1)
                                    g.complex[k] = (name, [f"{float(first) * 1.5:g},{rest}"])
        files = damaged(committed_files, shift)
        want = "the table's index is now"
    elif what == "missing":
        del units[ANCHOR]
        want = "not in the record"
    else:
        unit.entries = {e: v for e, v in unit.entries.items() if e.group != "hold_rising"}
        want = "hold_rising rise_constraint: no recorded simulation reaches it"
    problems = new_problems(files, units, inputs_now, judged)
    full = describe(short).full_name
    print("\n".join(problems[:5]))
    assert any(f" {full}" in p and want in p for p in problems), \
        f"{what}: {full} {want!r} not said:\n" + "\n".join(problems[:10])


def test_cell_digest_follows_the_view_not_its_timestamp(built, tmp_path):
    """A view Magic rewrites unchanged (a new timestamp line) keeps its cell's
    record; a changed view does not."""
    full = describe(ANCHOR[0]).full_name
    text = (built / "mag" / f"{full}.mag").read_text()
    assert re.search(r"^timestamp \d+$", text, re.M), "the view has no timestamp line to test with"
    restamped = re.sub(r"^timestamp \d+$", "timestamp 1", text, flags=re.M)
    (tmp_path / f"{full}.mag").write_text(restamped)
    assert LR.cell_digest(ANCHOR[0], tmp_path) == LR.cell_digest(ANCHOR[0], built / "mag")
    (tmp_path / f"{full}.mag").write_text(restamped.replace("<< checkpaint >>", "<< checkpaint >>\nrect 0 0 1 1", 1))
    assert LR.cell_digest(ANCHOR[0], tmp_path) != LR.cell_digest(ANCHOR[0], built / "mag")
