"""The README's figures are made by rift.report.readme from the reports and
the code that hold them, so they cannot drift from what the commands
measure: the committed section must equal a fresh generation, a moved or
missing figure is named, and the sample figure is the sample
tests/test_liberty.py really characterizes."""
import shutil
from pathlib import Path

from rift.report import readme

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"


def test_readme_figures_are_current():
    problems = readme.stale_lines(README)
    assert problems == [], "\n".join(problems) + "\n(python3 -m rift.report.readme README.md, and commit)"


def test_sample_figure_is_the_sample():
    from test_liberty import CORNER_FILES, sample_units
    from rift.cells import SHORT_NAMES
    row = next(v for what, v, _ in readme.library_rows() if what.startswith("cells x corners characterized"))
    assert row == f"{len(sample_units())} of {len(SHORT_NAMES) * len(CORNER_FILES)}"


def moved_copy(tmp_path, edit):
    copy = tmp_path / "README.md"
    text = README.read_text()
    begin, end = text.index(readme.BEGIN), text.index(readme.END)
    copy.write_text(text[:begin] + edit(text[begin:end]) + text[end:])
    return copy


def test_a_moved_figure_is_named(tmp_path):
    """Each figure row of the section with its value changed (one at a time) is named as stale."""
    rows = readme.section(ROOT).splitlines()[3:-1]
    assert rows, "no figure rows"
    for row in rows:
        what, value, _ = [c.strip() for c in row.strip("|").split("|")]
        damaged = row.replace(f"| {value} |", f"| {value}0 |", 1)
        assert damaged != row
        copy = moved_copy(tmp_path, lambda s: s.replace(row, damaged, 1))
        problems = readme.stale_lines(copy)
        assert problems == [f"README.md: figure '{what}': committed {value}0, now {value}"], problems


def test_a_dropped_figure_is_named(tmp_path):
    row = readme.section(ROOT).splitlines()[3]
    copy = moved_copy(tmp_path, lambda s: s.replace(row + "\n", "", 1))
    problems = readme.stale_lines(copy)
    assert len(problems) == 1 and "missing" in problems[0], problems


def test_a_missing_report_is_named(tmp_path):
    root = tmp_path / "tree"
    shutil.copytree(ROOT / "reports", root / "reports")
    shutil.copy(ROOT / "targets.toml", root / "targets.toml")
    (root / "reports" / "blocks" / "gcd.json").unlink()
    try:
        readme.section(root)
    except readme.ReadmeError as err:
        assert str(err).startswith(str(root / "reports" / "blocks" / "gcd.json")), err
    else:
        raise AssertionError("a missing report was not named")
