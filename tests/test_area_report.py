"""The area report: regenerated text, the kit parser, the checks and the errors."""
import re
from fractions import Fraction
from pathlib import Path

import pytest

from rift.report import area

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "reports" / "area.md"
OUR_LEF = ROOT / area.OUR_LEF


def error_of(argv, monkeypatch):
    """The message main() exits with; it must be a single line."""
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit) as exc:
        area.main(argv)
    message = str(exc.value.code)
    assert "\n" not in message, message
    return message


def test_report_matches_committed(tmp_path, monkeypatch):
    if not COMMITTED.is_file():
        pytest.fail(f"{COMMITTED}: missing; run make report and commit it")
    monkeypatch.chdir(ROOT)
    out = tmp_path / "area.md"
    area.main([str(out)])
    assert out.read_text() == COMMITTED.read_text()


def test_kit_flops_as_the_issue_states():
    """The issue gives dfxtp_1 as 7.36 x 2.72 (20.02 um2) and dfrtp_1 as 25.02 um2."""
    kit = area.read_sizes(area.kit_lef_path())
    w, h = kit["sky130_fd_sc_hd__dfxtp_1"]
    assert (w, h) == (Fraction("7.36"), Fraction("2.72"))
    assert area.fmt(w * h, 2) == "20.02"
    w, h = kit["sky130_fd_sc_hd__dfrtp_1"]
    assert area.fmt(w * h, 2) == "25.02"


def test_bank_bits_come_from_d_pins():
    from rift.cells import describe, SHORT_NAMES
    expected = {"dff_1": 1, "dff2_1": 2, "dff4_1": 4, "dffr_1": 1, "dffr2_1": 2, "dffr4_1": 4}
    for name, n in expected.items():
        if name in SHORT_NAMES:
            assert area.bits(describe(name)) == n


def test_verdicts():
    assert area.verdict("per_bit", Fraction(134, 100), Fraction(80, 100)) == \
        "missed: 1.34 x vs 0.80 x target, 68% over"
    assert area.verdict("per_bit", Fraction(75, 100), Fraction(80, 100)) == \
        "met: 0.75 x vs 0.80 x target"
    assert area.verdict("sites", Fraction(11), Fraction(11)) == "met: 11 sites vs 11 sites target"
    assert area.verdict("sites", Fraction(12), Fraction(11)).startswith("missed: 12 sites")
    # a ratio exactly at its target is met, one millionth over is not
    assert area.verdict("per_bit", Fraction(80, 100), Fraction(80, 100)).startswith("met: ")
    assert area.verdict("per_bit", Fraction(80, 100) + Fraction(1, 10 ** 6), Fraction(80, 100)).startswith("missed: ")


def test_target_wording_states_its_limit():
    """The wording is the issue's; it must not drift from the limit the code checks."""
    for name, kind, limit, wording in area.TARGETS:
        shown = f"{int(limit)}" if kind == "sites" else area.fmt(limit, 2).rstrip("0")
        assert limit == 1 or shown in wording, (name, limit, wording)


def test_unbuilt_targets_are_listed(tmp_path, monkeypatch):
    from rift.cells import SHORT_NAMES
    monkeypatch.chdir(ROOT)
    text = area.report_text()
    for name, *_ in area.TARGETS:
        row = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
        assert row, name
        built = name in SHORT_NAMES
        assert all(("not built yet" in r) != built for r in row), row


def test_missing_kit_lef(tmp_path, monkeypatch):
    missing = tmp_path / "nope.lef"
    message = error_of([str(tmp_path / "a.md"), "--kit-lef", str(missing)], monkeypatch)
    assert str(missing) in message and "missing" in message
    assert not (tmp_path / "a.md").exists()


def test_missing_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    message = error_of([str(tmp_path / "a.md")], monkeypatch)
    assert "PDK_ROOT" in message


@pytest.mark.parametrize("text, problem", [
    ("this is not a LEF\n", "no MACRO"),
    ("MACRO sky130_fd_sc_hd__dfxtp_1\n  SIZE 7.36 BY ;\nEND sky130_fd_sc_hd__dfxtp_1\n", "malformed SIZE"),
    ("MACRO sky130_fd_sc_hd__dfxtp_1\n  SIZE 7.360 BY 2.720 ;\n", "never ends"),
    ("MACRO sky130_fd_sc_hd__dfxtp_1\n  SIZE 7.360 BY 2.720 ;\nEND sky130_fd_sc_hd__dfxtp_1\n",
     "no MACRO sky130_fd_sc_hd__dfrtp_1"),
])
def test_malformed_kit_lef(tmp_path, monkeypatch, text, problem):
    bad = tmp_path / "bad.lef"
    bad.write_text(text)
    message = error_of([str(tmp_path / "a.md"), "--kit-lef", str(bad)], monkeypatch)
    assert str(bad) in message and problem in message, message


def test_our_lef_disagreeing_with_description_fails(tmp_path, monkeypatch):
    text = OUR_LEF.read_text()
    block = re.search(r"MACRO rift12t__dff_1\n(.*?)END rift12t__dff_1", text, re.S)
    size = re.search(r"SIZE (\S+) BY", block.group(0)).group(1)
    wider = f"{float(size) + 0.46:.3f}"
    stale = tmp_path / "stale.lef"
    stale.write_text(text[:block.start()] + block.group(0).replace(f"SIZE {size} BY", f"SIZE {wider} BY")
                     + text[block.end():])
    message = error_of([str(tmp_path / "a.md"), "--lef", str(stale)], monkeypatch)
    assert str(stale) in message and "rift12t__dff_1" in message and "disagrees" in message
