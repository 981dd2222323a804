"""Every Liberty entry type against a simulation that shares no code with
the characterizer (rift.checks.liberty_sim; issue 19).

(a) the filed case (shared case c-libtypes): each Liberty group there is
    judged against its cell's own extraction at its corner; the committed
    group agrees in every entry, the one with hold_rising's rise and fall
    tables exchanged fails naming them; the simulated values agree with the
    case's expected.toml (an independent simulation of the filer's) within
    the comparison's tolerances;
(b) dff_1 at tt in the committed Liberty, every entry type measured
    (constraints searched by bisection), agrees;
(c) damages of a copy of that group: every compared entry doubled or halved,
    each rise/fall pair of tables exchanged, setup exchanged with hold
    (max for min) and a cell_rise entry replaced by the cell_fall one, each
    caught and named; a pair too close to tell apart is printed, not hidden;
Not in CI: the other cells and corners. `python3 -m rift.checks.liberty_sim`
runs the same comparison on any cell and corner by hand; runs of it found
the committed entries listed in docs/liberty_check.md to disagree (the ss
falling-edge pin capacitance the characterizer integrates short, among
others), so a rotation over the library would fail until the characterizer
is mended and the library regenerated (README, "The Liberty").
"""
import copy
import os
import re
import threading
import time
import tomllib
from pathlib import Path

import pytest

from conftest import commit_number, progress, shared_case

from rift.cells import SHORT_NAMES, describe
from rift.checks import liberty_record as LR
from rift.checks import liberty_sim as LS

ROOT = Path(__file__).resolve().parents[1]
CASE = "c-libtypes"
ANCHOR = ("dff_1", "tt_025C_1v80")        # measured in full on every run (the filed case's cell)
RECORD = ROOT / "reports" / "liberty_sim.tsv"
SLOT_VARIABLE = "RIFT_LIBSIM_SLOT"       # another slot on demand, e.g. to run each once
# A re-simulated entry must lie within this share of its tolerance of the
# recorded value: the same decks on an extraction whose last printed digit
# may differ (README, "The Liberty").
REPRODUCE = 0.5
CORNERS = sorted(p.name.split("__", 1)[1][:-4] for p in (ROOT / "lib").glob("rift12t__*.lib"))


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


def this_slot(units: dict):
    slots = LR.rotation_slots(units)
    chosen = os.environ.get(SLOT_VARIABLE)
    k = int(chosen) % len(slots) if chosen else commit_number() % len(slots)
    return k, slots[k]


@pytest.fixture(scope="session")
def measured(parasitics, batch, tmp_path_factory, record):
    """{(short, corner, "full"): {Entry: simulated}} for the anchor and the
    case's cells: every part, constraints searched; {(short, corner,
    "slot"): ...} for the jobs of this commit's slot of the record."""
    work = tmp_path_factory.mktemp("libtypes")
    full_units = sorted({ANCHOR} | {case_unit(p) for p in case_files()})
    plans = {}                 # unit key -> [Job]
    subjects = {}

    def subject(short, corner, mode):
        lib, _ = LS.open_liberty(ROOT / "lib" / f"rift12t__{corner}.lib", corner, work / "frames")
        cond = LS.conditions(lib, corner)
        key = (short, corner, mode)
        if key not in subjects:
            subjects[key] = (LS.Subject.of(short, cond, parasitics(short), work / mode / short / corner), lib)
        return subjects[key]
    for short, corner in full_units:
        s, lib = subject(short, corner, "full")
        plans[(short, corner, "full")] = LS.plan(s, lib)
    k, slot = this_slot(record)
    progress(f"[libtypes] record slot {k} of {len(LR.rotation_slots(record))}: "
             + ", ".join(f"{short} {corner} {label}" for short, corner, label in slot))
    for short, corner in sorted({(sh, c) for sh, c, _ in slot}):
        labels = {label for sh, c, label in slot if (sh, c) == (short, corner)}
        s, lib = subject(short, corner, "slot")
        plans[(short, corner, "slot")] = [j for j in LS.plan(s, lib) if j.label in labels]
    keys = [(unit, n) for unit, jobs in plans.items() for n in range(len(jobs))]
    keys.sort(key=lambda k: -plans[k[0]][k[1]].weight)
    left = {unit: len(jobs) for unit, jobs in plans.items()}
    start, lock = time.monotonic(), threading.Lock()
    for unit in {u for u, _ in keys}:       # every extraction before the pool starts
        parasitics(unit[0])

    def run(key, workdir):
        unit, n = key
        try:
            return plans[unit][n].run()
        finally:
            with lock:
                left[unit] -= 1
                if not left[unit]:
                    progress(f"[libtypes] {unit[0]} {unit[1]} {unit[2]}: {len(plans[unit])} jobs done, "
                             f"{time.monotonic() - start:.0f} s")
    out, errors = {}, {}
    for key in keys:
        try:
            out.setdefault(key[0], {}).update(batch("libtypes", keys, run, key))
        except Exception as exc:      # judged by the unit's own test
            errors.setdefault(key[0], []).append(f"{plans[key[0]][key[1]].label}: {exc}")
    progress(f"[libtypes] {len(keys)} jobs in {time.monotonic() - start:.0f} s")
    return out, errors


def results(measured, unit):
    out, errors = measured
    assert not errors.get(unit), f"{' '.join(unit)}: the simulation failed:\n" + "\n".join(errors[unit])
    return out[unit]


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

def judge(path: Path, measured, tmp_path):
    short, corner = case_unit(path)
    lib, _ = LS.open_liberty(path, corner, tmp_path)
    return LS.compare(lib, describe(short).full_name, results(measured, (short, corner, "full")))


@pytest.mark.parametrize("name", [p.name for p in case_files()])
def test_filed_case(measured, name, tmp_path):
    path = shared_case(CASE) / name
    rows, problems = judge(path, measured, tmp_path)
    print("\n".join(summary(rows)))
    if "committed" in name:
        assert not problems, "\n".join(problems)
        assert len(rows) >= 40, f"{name}: only {len(rows)} entries compared"
    else:
        assert problems, f"{name}: damaged, yet every entry agrees"
        text = "\n".join(problems)
        for table in ("rise_constraint", "fall_constraint"):
            assert re.search(rf"hold_rising {table} \[", text), f"{name}: hold_rising {table} not named:\n{text}"
        others = [p for p in problems if "hold_rising" not in p]
        assert not others, "a failure the damage does not explain:\n" + "\n".join(others)
        print(text)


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


def test_expected_values(measured):
    """The case's expected.toml is a second witness to the decks: every
    value it gives agrees with this simulation within the tolerances."""
    path = shared_case(CASE) / "expected.toml"
    data = tomllib.loads(path.read_text())
    header = path.read_text().split("[", 1)[0]
    m = re.search(r"\b(rift12t__\w+) at (\w+)", header)
    assert m, f"{path}: the header names no cell and corner"
    short, corner = LS.short_name(m.group(1)), m.group(2)
    sim = results(measured, (short, corner, "full"))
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


def test_anchor_every_type(measured, tmp_path):
    short, corner = ANCHOR
    rows, problems = LS.compare(anchor_lib(tmp_path), describe(short).full_name,
                                results(measured, (*ANCHOR, "full")))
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


def failures(lib, measured):
    return LS.compare(lib, describe(ANCHOR[0]).full_name, results(measured, (*ANCHOR, "full")))[1]


def test_every_entry_doubled_or_halved_fails(measured, tmp_path):
    sim = results(measured, (*ANCHOR, "full"))
    missed = []
    for e in sim:
        for factor in (2.0, 0.5):
            lib, group = fresh(tmp_path)
            set_entry(lib, group, e, lambda v: v * factor)
            found = failures(lib, measured)
            if not any(e.label() + ":" in p for p in found):
                missed.append(f"{e.label()} x{factor}")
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
def test_exchanged_tables_fail(measured, pair, tmp_path):
    lib, group = fresh(tmp_path)
    a, b = timing_table(group, pair[0], pair[1]), timing_table(group, pair[2], pair[3])
    va = next(v for k, v in a.complex if k == "values")
    vb = next(v for k, v in b.complex if k == "values")
    va[:], vb[:] = list(vb), list(va)
    found = failures(lib, measured)
    named = [p for p in found if f"{pair[0]} {pair[1]} [" in p or f"{pair[2]} {pair[3]} [" in p]
    print("\n".join(named))
    assert named, f"{pair} exchanged: nothing named it ({found})"


def test_cell_rise_entry_replaced_by_cell_fall(measured, tmp_path):
    lib, group = fresh(tmp_path)
    fall = timing_table(group, "rising_edge", "cell_fall")
    falls = next(v for k, v in fall.complex if k == "values")
    middle = [float(x) for x in falls[1].split(",")][1]
    clock = LS.flop_of(describe(ANCHOR[0])).clock
    e = LS.Entry("Q", clock, "rising_edge", "cell_rise", (1, 1), "delay")
    set_entry(lib, group, e, lambda v: middle)
    found = failures(lib, measured)
    assert any(e.label() + ":" in p for p in found), found


def test_close_pairs_reported(measured):
    """Rise/fall pairs whose two values lie within the tolerance of each
    other cannot be told apart by any comparison; printed, so the README's
    list of what is not proven stays true."""
    sim = results(measured, (*ANCHOR, "full"))
    close = []
    for e, v in sim.items():
        if "rise" not in e.table:
            continue
        twin = next((o for o in sim if o.table == e.table.replace("rise", "fall") and o.pin == e.pin
                     and o.group == e.group and o.index == e.index and o.when == e.when), None)
        if twin is not None and abs(LS.middle(v) - LS.middle(sim[twin])) <= LS.tolerance(e.kind, LS.middle(v)):
            close.append(f"{e.label()} and its fall twin: {v:.4g} / {sim[twin]:.4g}")
    print("\n".join(close) or "no close pairs")
    timing = [c for c in close if not any(k in c for k in ("capacitance", "internal_power"))]
    assert not timing, "timing tables whose rise and fall cannot be told apart:\n" + "\n".join(timing)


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


def test_library_agrees_with_record(committed_files, record, inputs_now):
    """Every entry of every cell at every corner the independent simulation
    measures agrees with its recorded value; the record is of this checker,
    kit, tools, cell and header, at the tables' own index values."""
    rows, problems = LR.check_files(committed_files, record, inputs_now)
    units = {(sh, c) for sh, c, *_ in rows}
    cells = {(LS.short_name(n), c) for lib, c, _ in committed_files for n in lib.cells()}
    kinds = {r[2].kind for r in rows}
    print(f"{len(rows)} entries of {len(units)} cells and corners held to {RECORD.name}")
    assert not problems, f"{len(problems)} problems:\n" + "\n".join(problems[:60])
    assert units == cells, f"cells and corners without entries: {sorted(cells - units)}"
    assert kinds == set(LS.TOLERANCE), f"entry types the record lacks: {set(LS.TOLERANCE) - kinds}"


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


def test_slot_reproduces_record(measured, record, tmp_path):
    """This commit's slot of the record's jobs, simulated again: each entry
    as recorded, and the committed Liberty agrees with it."""
    k, slot = this_slot(record)
    wrong, compared = [], 0
    for short, corner in sorted({(sh, c) for sh, c, _ in slot}):
        sim = results(measured, (short, corner, "slot"))
        compared += len(sim)
        wrong += reproduced(sim, record[(short, corner)])
        lib, _ = LS.open_liberty(ROOT / "lib" / f"rift12t__{corner}.lib", corner, tmp_path)
        wrong += LS.compare(lib, describe(short).full_name, sim)[1]
    print(f"slot {k}: {compared} entries re-simulated")
    assert compared, f"slot {k}: nothing simulated"
    assert not wrong, "\n".join(wrong)


def test_anchor_reproduces_record(measured, record):
    assert not (found := reproduced(results(measured, (*ANCHOR, "full")), record[ANCHOR])), "\n".join(found)


def test_rotation_covers_every_job(record):
    """Every recorded job is in exactly one slot; consecutive commits walk them."""
    slots = LR.rotation_slots(record)
    jobs = [j for slot in slots for j in slot]
    every = [(u.short, u.corner, label) for u in record.values() for label in u.jobs]
    assert sorted(jobs) == sorted(every) and len(set(jobs)) == len(jobs)
    cost = [sum(record[(sh, c)].jobs[label][1] for sh, c, label in slot) for slot in slots]
    heavy = [(c, s) for c, s in zip(cost, slots) if c > LR.SLOT_SECONDS and len(s) > 1]
    assert not heavy, f"slots over {LR.SLOT_SECONDS} s with more than one job: {heavy[:3]}"
    print(f"{len(slots)} slots, {min(cost):.0f} to {max(cost):.0f} recorded seconds each")


# Damages of the parsed committed files, judged through the record (no simulation).

def damaged(committed_files, fn):
    files = copy.deepcopy(committed_files)
    for lib, corner, path in files:
        for name in lib.cells():
            fn(lib, corner, lib.cell(name))
    return files


def test_hold_tables_swapped_everywhere_fail(committed_files, record, inputs_now):
    """The issue's writer fault, on every cell at every corner: each hold
    group's rise_constraint and fall_constraint exchanged. Every flop at
    every corner fails, naming its hold tables, and nothing else fails."""
    def swap(lib, corner, group):
        for pin in LS.pins_of(group).values():
            for t in pin.all("timing"):
                if t.get("timing_type") in ("hold_rising", "hold_falling"):
                    for g in t.groups:
                        g.kind = {"rise_constraint": "fall_constraint",
                                  "fall_constraint": "rise_constraint"}.get(g.kind, g.kind)
    _, problems = LR.check_files(damaged(committed_files, swap), record, inputs_now)
    flops = {(LS.short_name(n), c) for lib, c, _ in committed_files for n in lib.cells()
             if LS.flop_of(describe(LS.short_name(n)))}
    named = {(LS.short_name(re.search(r": (rift12t__\w+) ", p).group(1)), LS.corner_of(p, p))
             for p in problems if re.search(r" hold_(rising|falling) (rise|fall)_constraint \[", p)}
    others = [p for p in problems if not re.search(r" hold_(rising|falling) (rise|fall)_constraint \[", p)]
    print(f"{len(problems)} hold entries named, {len(named)} of {len(flops)} flops and corners")
    assert named == flops, f"flops whose swapped hold tables pass: {sorted(flops - named)}"
    assert not others, "\n".join(others[:20])


def test_every_recorded_entry_doubled_or_halved_fails(committed_files, record):
    """Each entry of the library, doubled and halved, disagrees with its
    record, except an entry within its tolerance's absolute floor of zero
    (no scale moves it far enough), which is listed."""
    libs = {corner: lib for lib, corner, _ in committed_files}
    missed, floor, n = [], [], 0
    for unit in record.values():
        lib = libs[unit.corner]
        group = lib.cell(describe(unit.short).full_name)
        for e, (at, sim) in unit.entries.items():
            value = LS.committed_value(lib, group, e)
            for factor in (2.0, 0.5):
                n += 1
                if LR.entry_problem(e, value * factor, at, at, sim) is None:
                    if abs(value) <= 2 * LS.TOLERANCE[e.kind][0]:
                        floor.append(f"{unit.short} {unit.corner} {e.label()} {value:.3g} x{factor}")
                    else:
                        missed.append(f"{unit.short} {unit.corner} {e.label()} {value:.4g} x{factor}")
    print(f"{n} damages; {len(floor)} within the absolute floor of zero, e.g.:\n" + "\n".join(floor[:10]))
    assert not missed, f"{len(missed)} not caught:\n" + "\n".join(missed[:40])


@pytest.mark.parametrize("what", ["cell", "code", "index", "missing", "uncovered"])
def test_record_out_of_date_fails(committed_files, record, inputs_now, what):
    """A record that no longer describes the files fails, saying what moved."""
    units = copy.deepcopy(record)
    files = committed_files
    unit = units[("dffr_1", "ss_100C_1v60")]
    if what == "cell":
        unit.digests["cell"] = "0" * 12
        want = "the cell's Magic view or description"
    elif what == "code":
        for u in units.values():
            u.digests["code"] = "0" * 12
        want = "the checker's code"
    elif what == "index":
        def shift(lib, corner, group):
            if corner == "ss_100C_1v60" and group.name == "rift12t__dffr_1":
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
        del units[("dffr_1", "ss_100C_1v60")]
        want = "not in the record"
    else:
        unit.entries = {e: v for e, v in unit.entries.items() if e.group != "recovery_rising"}
        want = "recovery_rising rise_constraint: no recorded simulation reaches it"
    _, problems = LR.check_files(files, units, inputs_now)
    print("\n".join(problems[:5]))
    assert any(want in p for p in problems), f"{what}: {want!r} not said:\n" + "\n".join(problems[:10])
