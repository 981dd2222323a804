"""The unmet-figures list: it bites when a bound is tightened, fails when a
figure loses its data, says none when all is met, and the committed
reports/unmet.md is what the module prints for the committed reports."""
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from rift.report import unmet

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / unmet.TARGETS
COMMITTED = ROOT / unmet.OUT
CASE = ROOT / "tests" / "cases" / "unmet"


def real_targets():
    with open(TARGETS, "rb") as f:
        return tomllib.load(f)


def run(*args, cwd=ROOT):
    """The module as make check runs it: (exit status, stdout, stderr)."""
    proc = subprocess.run([sys.executable, "-m", "rift.report.unmet", *args], cwd=cwd,
                          capture_output=True, text=True, env={"PYTHONPATH": str(ROOT)})
    return proc.returncode, proc.stdout, proc.stderr


def reports_copy(tmp_path):
    """The committed reports every target names, copied under tmp_path."""
    names = {f.report for f in unmet.figures(real_targets())}
    for name in names:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return sorted(names)


def test_committed_list_is_current():
    """reports/unmet.md must be what the module prints for the committed
    reports, so it cannot go stale when a report or a target changes."""
    if not COMMITTED.is_file():
        pytest.fail(f"{COMMITTED}: missing; run python3 -m rift.report.unmet and commit it")
    text, _ = unmet.list_text(TARGETS, ROOT)
    assert text == COMMITTED.read_text(), \
        f"{COMMITTED} is stale: run python3 -m rift.report.unmet and commit it"


def test_cli_prints_and_writes_the_same_table(tmp_path):
    out = tmp_path / "unmet.md"
    status, stdout, stderr = run("--out", str(out))
    assert status == 0, stderr
    assert stdout == out.read_text() == COMMITTED.read_text()
    assert stdout.startswith(unmet.HEADING)


def test_a_tightened_target_appears_as_a_row(tmp_path):
    """Take a figure met today, tighten its bound below the measured value on
    a copy of targets.toml, and the list must gain exactly that row."""
    _, before = unmet.evaluate(real_targets(), ROOT)
    every = unmet.figures(real_targets())
    unmet_keys = {(f.cell, f.quantity) for f, _ in before}
    met = [f for f in every if (f.cell, f.quantity) not in unmet_keys and f.direction == "<="]
    assert met, "no met figure to tighten"
    victim = met[0]
    value, _ = unmet.measure(victim, unmet.Reports(ROOT))

    text = TARGETS.read_text()
    group = tomllib.loads(text)["target"][victim.group - 1]
    tightened = value - abs(value) - 1
    # rewrite that one group's bound in the file's own text: a copy, edited
    # as a person would edit it
    blocks = re.split(r"(?m)^(?=\[\[target\]\])", text)
    target_blocks = [b for b in blocks if b.startswith("[[target]]")]
    block = target_blocks[victim.group - 1]
    if "bounds" in group:
        edited = re.sub(rf"\b{re.escape(victim.cell)} = [-0-9.]+", f"{victim.cell} = {tightened}", block)
    else:
        edited = re.sub(r"(?m)^bound = .*$", f"bound = {tightened}", block)
    assert edited != block
    copy = tmp_path / "targets.toml"
    copy.write_text(text.replace(block, edited))

    status, stdout, stderr = run("--targets", str(copy), "--root", str(ROOT),
                                 "--out", str(tmp_path / "unmet.md"))
    assert status == 0, stderr            # an unmet figure does not fail the run
    rows = [line for line in stdout.splitlines() if line.startswith(f"| {victim.cell} | {victim.quantity} |")]
    assert rows, f"tightened {victim.name()} to {tightened}, but the list has no row for it:\n{stdout}"
    assert f"| {victim.direction} {unmet.number(tightened)} {victim.unit} |" in rows[0]
    assert stdout.count("\n| ") > COMMITTED.read_text().count("\n| ")


def test_a_removed_row_fails(tmp_path):
    """Delete the row one target reads from a copy of its report: the run must
    fail naming that target, the file and the missing row, and write nothing."""
    reports_copy(tmp_path)
    victim = unmet.figures(real_targets())[-1]
    path = tmp_path / victim.report
    lines = path.read_text().splitlines(keepends=True)
    kept, removed = [], 0
    in_section = False
    for line in lines:
        heading = re.match(r"#+\s+(.*?)\s*$", line)
        if heading:
            in_section = unmet.fnmatch.fnmatchcase(heading.group(1), victim.value.section)
        if in_section and line.startswith(f"| {victim.value.row} |"):
            removed += 1
            continue
        kept.append(line)
    assert removed == 1
    path.write_text("".join(kept))
    out = tmp_path / "unmet.md"
    status, stdout, stderr = run("--root", str(tmp_path), "--out", str(out))
    assert status != 0
    assert stdout == "" and not out.exists()
    errors = stderr.splitlines()
    assert errors and all(line.startswith("error: target ") for line in errors)
    mine = [line for line in errors if victim.name() in line]
    assert len(mine) == 1, stderr
    assert victim.report in mine[0] and f"no row {victim.value.row!r}" in mine[0]


def test_a_missing_report_fails(tmp_path):
    names = reports_copy(tmp_path)
    gone = names[0]
    (tmp_path / gone).unlink()
    status, stdout, stderr = run("--root", str(tmp_path), "--out", str(tmp_path / "unmet.md"))
    assert status != 0 and stdout == ""
    errors = stderr.splitlines()
    expected = [f for f in unmet.figures(real_targets()) if f.report == gone]
    assert len(errors) == len(expected)
    assert all(f"{gone}: report missing" in line for line in errors)


def test_none_when_all_met(tmp_path):
    out = tmp_path / "unmet.md"
    status, stdout, stderr = run("--targets", str(CASE / "targets.toml"), "--root", str(CASE),
                                 "--out", str(out))
    assert status == 0, stderr
    assert stdout.splitlines()[0] == f"{unmet.HEADING} none"
    assert out.read_text() == stdout
    every, missed = unmet.evaluate(tomllib.loads((CASE / "targets.toml").read_text()), CASE)
    assert missed == [] and len(every) == 7


def case_with(tmp_path, old, new):
    """The hand-written case with one report line changed."""
    shutil.copytree(CASE, tmp_path / "case")
    report = tmp_path / "case" / "reports" / "example.md"
    text = report.read_text()
    assert old in text
    report.write_text(text.replace(old, new))
    return tmp_path / "case"


@pytest.mark.parametrize("old, new, problem", [
    ("| delay (ps) | 90.0 | 95.5 |", "| delay (ps) | 90.0 | n/a |", "holds 'n/a', not a number"),
    ("| delay (ps) | 90.0 | 95.5 |", "| delay (ps) | 90.0 |  |", "holds an empty cell, not a number"),
    ("| quantity | ref tt | ours tt |", "| quantity | ref tt | mine tt |", "has no column 'ours tt'"),
    ("### cellB (2 bits) vs refB", "### cellC (2 bits) vs refB", "no heading matching 'cellB (*) vs *'"),
    ("## Drives", "### cellA (3 bits) vs refA", "2 headings match 'cellA (*) vs *'"),
    ("| delay (ps) | 90.0 |", "| delay (ps) | 0 |", "is zero"),
])
def test_unmeasurable_case_fails(tmp_path, old, new, problem):
    case = case_with(tmp_path, old, new)
    status, stdout, stderr = run("--targets", str(case / "targets.toml"), "--root", str(case),
                                 "--out", str(tmp_path / "unmet.md"))
    assert status != 0 and stdout == ""
    assert problem in stderr and "reports/example.md" in stderr, stderr


def test_a_moved_column_is_still_found(tmp_path):
    """Columns are found by their header text: a report gaining a column in
    front of the measured one changes nothing."""
    case = case_with(tmp_path, "| quantity | ref tt | ours tt | ours ss | ref ss |\n|---|---|---|---|---|",
                     "| quantity | same-bench tt | ref tt | ours tt | ours ss | ref ss |\n|---|---|---|---|---|---|")
    report = case / "reports" / "example.md"
    report.write_text(report.read_text().replace("| delay (ps) | 90.0 |", "| delay (ps) | 1.0 | 90.0 |")
                      .replace("| leakage (nW) | 1.0 |", "| leakage (nW) | 0.5 | 1.0 |"))
    _, missed = unmet.evaluate(tomllib.loads((case / "targets.toml").read_text()), case)
    assert missed == []


def test_a_miss_shows_in_the_measured_figure(tmp_path):
    """A quotient just over its bound is shown with the places that show the miss."""
    case = case_with(tmp_path, "| delay (ps) | 90.0 | 95.5 |", "| delay (ps) | 90.0 | 99.04 |")
    _, missed = unmet.evaluate(tomllib.loads((case / "targets.toml").read_text()), case)
    assert [(f.cell, f.quantity, shown) for f, shown in missed] == \
        [("cellA", "delay against the reference, tt", "1.1004")]


@pytest.mark.parametrize("old, new, problem", [
    ('direction = "<="', 'direction = "<"', "direction '<' is not one of"),
    ("bound = 100", 'bound = "100"', "not a number"),
    ('column = "drive mA"', 'colum = "drive mA"', "[target.value] needs the strings"),
    ('row = "{cell}"', 'row = "{cel}"', "unknown placeholder"),
])
def test_malformed_targets_fail(tmp_path, old, new, problem):
    text = (CASE / "targets.toml").read_text()
    assert old in text
    copy = tmp_path / "targets.toml"
    copy.write_text(text.replace(old, new, 1))
    status, stdout, stderr = run("--targets", str(copy), "--root", str(CASE),
                                 "--out", str(tmp_path / "unmet.md"))
    assert status != 0 and stdout == ""
    assert len(stderr.splitlines()) == 1 and problem in stderr and str(copy) in stderr, stderr


def test_release_rule():
    """A v* tag on this commit, or a README version line other than
    'unreleased', needs an empty list (README, "Releases")."""
    readme = (ROOT / "README.md").read_text()
    versions = re.findall(r"(?m)^Version: (\S+)$", readme)
    assert len(versions) == 1, "README must hold exactly one 'Version: ...' line"
    tags = subprocess.run(["git", "tag", "--points-at", "HEAD", "--list", "v*"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.split()
    _, missed = unmet.evaluate(real_targets(), ROOT)
    assert unmet.release_problems(versions[0], tags, len(missed)) == []
    # the rule itself, on made-up states
    assert unmet.release_problems("unreleased", [], 3) == []
    assert unmet.release_problems("v0.1", ["v0.1"], 0) == []
    assert unmet.release_problems("v0.1", ["v0.1"], 3)
    assert unmet.release_problems("unreleased", ["v0.1"], 0)
    assert unmet.release_problems("v0.1", ["v0.2"], 0)
    assert unmet.release_problems("v0.1", [], 3) == []   # an earlier release's line stays


def test_ci_runs_the_readme_check_command():
    readme = (ROOT / "README.md").read_text()
    command = re.search(r"(?m)^    (make check)\s+#", readme).group(1)
    script = [line for line in (ROOT / ".ci" / "run").read_text().splitlines()
              if line.strip() and not line.startswith("#")]
    makes = [line for line in script if re.match(r"\s*make\b", line)]
    assert makes == [f'{command} 2>&1 | tee "$log"'], makes
    recipe = re.search(r"(?ms)^check:.*?(?=^\S|\Z)", (ROOT / "Makefile").read_text()).group(0)
    assert "-m pytest" in recipe and "-m rift.report.unmet" in recipe
    assert recipe.index("-m pytest") < recipe.index("-m rift.report.unmet")


FAKE_CHECK = {
    "failed": ("FAILED tests/test_a.py::test_b - AssertionError: b is off\n"
               "1 failed, 2 passed in 3.00s\n", 1),
    "passed": ("3 passed in 3.00s\n", 0),
}


@pytest.mark.parametrize("outcome", sorted(FAKE_CHECK))
def test_ci_output_ends_with_the_outcome(tmp_path, outcome):
    """CI keeps only the tail of a run, and the unmet list alone is longer:
    .ci/run prints the failed tests and pytest's closing line again after
    it, and exits with make check's status. A stand-in check target prints
    a pytest outcome, then many list rows."""
    pytest_lines, status = FAKE_CHECK[outcome]
    clone = tmp_path / "clone"
    (clone / ".ci").mkdir(parents=True)
    (tmp_path / "shared" / "cases").mkdir(parents=True)
    shutil.copy2(ROOT / ".ci" / "run", clone / ".ci" / "run")
    (clone / "out.txt").write_text(pytest_lines + "".join(f"| row {i} |\n" for i in range(200)))
    (clone / "Makefile").write_text(f"check:\n\t@cat out.txt; exit {status}\n")
    proc = subprocess.run(["bash", ".ci/run"], cwd=clone, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "CI": "true"})
    assert proc.returncode == (2 if status else 0), proc.stdout + proc.stderr
    lines = proc.stdout.splitlines()
    after_the_list = lines[lines.index("| row 199 |") + 1:]
    assert after_the_list[-1] == pytest_lines.splitlines()[-1], after_the_list
    if status:
        assert pytest_lines.splitlines()[0] in after_the_list, after_the_list
        assert "make: *** [Makefile:2: check] Error 1" in after_the_list, after_the_list


@pytest.mark.parametrize("old, new, met", [
    # cellA's delay at ss against `<= 100` ps: exactly the bound is met
    ("| delay (ps) | 90.0 | 95.5 | 99.9 |", "| delay (ps) | 90.0 | 95.5 | 100 |", True),
    ("| delay (ps) | 90.0 | 95.5 | 99.9 |", "| delay (ps) | 90.0 | 95.5 | 99.999999 |", True),
    ("| delay (ps) | 90.0 | 95.5 | 99.9 |", "| delay (ps) | 90.0 | 95.5 | 100.000001 |", False),
    # cellA's drive against `>= 2` mA
    ("| cellA | 2.5 | 3 |", "| cellA | 2 | 3 |", True),
    ("| cellA | 2.5 | 3 |", "| cellA | 2.000001 | 3 |", True),
    ("| cellA | 2.5 | 3 |", "| cellA | 1.999999 | 3 |", False),
])
def test_a_figure_at_its_bound_is_met(tmp_path, old, new, met):
    """A target's bound is inclusive in both directions (`<=` and `>=`):
    a figure exactly at it is met, one millionth past it is a row."""
    case = case_with(tmp_path, old, new)
    _, missed = unmet.evaluate(tomllib.loads((case / "targets.toml").read_text()), case)
    assert (missed == []) == met, [(f.name(), shown) for f, shown in missed]
    if not met:
        assert [f.cell for f, _ in missed] == ["cellA"]
