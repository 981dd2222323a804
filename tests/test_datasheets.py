"""Datasheets, the kit comparison and the Liberty reader they stand on."""
import re
import subprocess
import zlib
import sys
from pathlib import Path

import pytest

from rift.cells import SHORT_NAMES, describe
from rift.char.run import lib_path
from rift.char.settings import corners
from rift.checks.models import describe_set
from rift.checks.pdk import tech_file
from rift.report import compare, datasheet
from rift.report.liberty_read import Library, LibertyError

ROOT = Path(__file__).resolve().parents[1]
DOCS = ROOT / "docs" / "cells"
COMPARE = ROOT / "reports" / "compare.md"
OUR_LIB = ROOT / compare.OUR_LIB_DIR
HAND_LIB = ROOT / "tests" / "cases" / "liberty"     # hand-written: inv_1 and dff_1 only
KIT_TT = compare.KIT_LIB_REL.format(lib=compare.KIT_LIB, corner="tt_025C_1v80")


def need_our_liberty():
    missing = [lib_path(OUR_LIB, c) for c in corners() if not lib_path(OUR_LIB, c).is_file()]
    if missing:
        pytest.fail(f"{missing[0]}: missing; characterize (python3 -m rift.char.run) and run make")


def pins_of(text):
    """Pin names of a datasheet's pin table, in the order written."""
    section = text.split("\n## Pins\n", 1)[1].split("\n## ", 1)[0]
    rows = [r for r in section.splitlines() if r.startswith("| ")][1:]
    return [r.split("|")[1].strip() for r in rows]


def hand_libs():
    return {c: Library(lib_path(HAND_LIB, c)) for c in corners()}


# ---------------------------------------------------------------- regenerated files

def test_datasheets_match_committed(committed_views):
    """docs/cells holds a datasheet per cell and nothing else, each as a
    fresh generation writes it (rift.views.committed, which test_views.py
    runs on damaged copies)."""
    need_our_liberty()
    stale = [line for path, line in committed_views.items() if path.startswith(f"{DOCS.relative_to(ROOT)}/")]
    assert stale == [], "\n".join(stale) + "\n(run make and commit the datasheets)"
    assert sorted(p.name for p in DOCS.glob("*.md")) == sorted(f"{describe(n).full_name}.md" for n in SHORT_NAMES)


def test_compare_matches_committed(monkeypatch):
    need_our_liberty()
    monkeypatch.chdir(ROOT)
    if not COMPARE.is_file():
        pytest.fail(f"{COMPARE}: missing; run make report and commit it")
    assert compare.report_text() == COMPARE.read_text()


def test_compare_has_every_column_for_every_cell():
    """Each flop and row cell with a benched kit counterpart shows ours, the kit on our
    bench, the ratio and the kit's Liberty at every corner, with numbers in them."""
    text = COMPARE.read_text()
    names = list(corners())
    want = " | ".join(f"ours {c} | kit same bench {c} | ratio {c} | kit Liberty {c}" for c in names)
    sections = dict(re.findall(r"^### (\S+)[^\n]*\n\n(.*?)(?=^##|\Z)", text, re.M | re.S))
    for name in SHORT_NAMES:
        assert name in sections, f"compare.md has no section for {name}"
        body = sections[name]
        assert body.splitlines()[0] == f"| quantity | {want} |", f"{name}: columns"
    for name in ("dff_1", "dffr_1", "inv_1", "buf_4"):
        next_row = sections[name].splitlines()[3]
        cells = [c.strip() for c in next_row.split("|")[2:-1]]
        assert all(re.fullmatch(r"-?[\d.]+", c) for c in cells), f"{name}: a column is empty: {next_row}"
    assert "Models: ours and the same-bench kit figures are ngspice on" in text
    assert "## Cross-check: our flops' CLK to Q on the combined model set" in text


def test_datasheets_name_the_model_set():
    need_our_liberty()
    for name in SHORT_NAMES:
        text = (DOCS / f"{describe(name).full_name}.md").read_text()
        assert "Characterized with ngspice on " in text and "libs.tech/ngspice" in text, name


def test_committed_datasheets_list_pins_in_ascii_order():
    need_our_liberty()
    for name in SHORT_NAMES:
        cell = describe(name)
        pins = pins_of((DOCS / f"{cell.full_name}.md").read_text())
        assert pins == sorted(pins, key=lambda p: p.encode("ascii")), cell.full_name
        assert pins == cell.pin_order(), cell.full_name


# ---------------------------------------------------------------- on the hand-written Liberty

def test_hand_datasheet_pins_and_values(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = datasheet.datasheet_text(describe("dff_1"), hand_libs())
    pins = pins_of(text)
    assert pins == ["CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"]
    assert pins == sorted(pins, key=lambda p: p.encode("ascii"))
    # CLK 0.003 pF in the hand file, shown in fF at every corner
    assert "| CLK | input | 3.00 | 3.00 | 3.00 |  |" in text
    # the output: its own capacitance per corner and its drive (max_capacitance, one column)
    assert "| Q | output | 4.00 | 5.00 | 3.00 | 30.0 |" in text
    assert f"Characterized on the kit's {describe_set()} (stated in each Liberty file's header)." in text
    # setup rise: a 2x2 table over (0.02, 1) x (0.02, 1), bilinear at (0.2, 0.2)
    t = (compare.POINT_SLEW - 0.02) / (1 - 0.02)
    v = [[0.05, 0.15], [0.02, 0.1]]
    want = (1 - t) * ((1 - t) * v[0][0] + t * v[0][1]) + t * ((1 - t) * v[1][0] + t * v[1][1])
    assert f"| setup_rising of D to CLK, D rise (ps) | {want * 1000:.1f} | {want * 1000:.1f} | {want * 1000:.1f} |" in text
    # the sign-off section is the report, line for line
    report = (ROOT / "reports" / "rift12t__dff_1.md").read_text().splitlines()[1:]
    assert all(line in text.splitlines() for line in report if line.strip())
    assert "| ↑ | 1 | 1 |" in text


def test_hand_datasheet_columns_follow_corners(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = datasheet.datasheet_text(describe("inv_1"), hand_libs())
    # the hand ss file has 0.2 ns and the ff file 0.11 ns where tt has 0.14 ns at the
    # point (an index value: no interpolation)
    assert "| A to Y (combinational): delay, output rising (ps) | 140.0 | 200.0 | 110.0 |" in text
    assert "| 0 | 1 |" in text and "| 1 | 0 |" in text


def test_datasheet_refuses_cell_missing_from_liberty(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "cells"
    proc = subprocess.run([sys.executable, "-m", "rift.report.datasheet", str(out), "--lib", str(HAND_LIB),
                           "--cells", "buf_1"], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    message = proc.stderr.strip()
    assert "\n" not in message, message
    assert message == f"error: {lib_path(HAND_LIB, next(iter(corners())))}: no cell rift12t__buf_1"
    assert not out.exists() or not any(out.iterdir()), "nothing is written when a sheet fails"


@pytest.mark.parametrize("cut,why", [
    ("      max_capacitance : 0.03;\n", "max_capacitance None, not a number"),
    ("      rift_output_capacitance : 0.004;\n", "rift_output_capacitance None, not a number"),
    ("   Models: ", "header names no 'Models: "),
])
def test_datasheet_refuses_liberty_without_output_figures(tmp_path, monkeypatch, cut, why):
    """A Liberty file without an output's drive, its own capacitance or the
    model set it was characterized on gives no datasheet (a stale file)."""
    monkeypatch.chdir(ROOT)
    for c in corners():
        text = lib_path(HAND_LIB, c).read_text()
        if c == "tt_025C_1v80":
            assert cut in text
            text = text.replace(cut, "", 1)
        lib_path(tmp_path, c).write_text(text)
    libs = {c: Library(lib_path(tmp_path, c)) for c in corners()}
    with pytest.raises(datasheet.DatasheetError, match=re.escape(why)):
        datasheet.datasheet_text(describe("dff_1"), libs)


def test_missing_liberty_names_the_file(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    for module in ("rift.report.datasheet", "rift.report.compare"):
        proc = subprocess.run([sys.executable, "-m", module, str(tmp_path / "out"), "--lib", str(tmp_path)],
                              cwd=ROOT, capture_output=True, text=True)
        message = proc.stderr.strip()
        assert proc.returncode != 0 and "\n" not in message, message
        assert message.startswith(f"error: {lib_path(tmp_path, next(iter(corners())))}: Liberty file missing")


# ---------------------------------------------------------------- the reader

def grep_value(path, cell, pin, attribute):
    """The attribute's first value after the cell's and the pin's headers, by grep alone."""
    cell_line = subprocess.run(["grep", "-n", "-m1", "-F", f'cell ("{cell}")', str(path)],
                               capture_output=True, text=True, check=True).stdout.split(":")[0]
    tail = subprocess.run(["tail", "-n", f"+{cell_line}", str(path)], capture_output=True, text=True).stdout
    after_pin = subprocess.run(["grep", "-m1", "-A40", "-F", f'pin ("{pin}")'], input=tail,
                               capture_output=True, text=True, check=True).stdout
    line = subprocess.run(["grep", "-m1", "-E", rf"^\s*{attribute}\s*:"], input=after_pin,
                          capture_output=True, text=True, check=True).stdout
    return float(line.split(":")[1].strip().rstrip(";"))


def test_reader_reads_kit_clock_capacitance():
    path = tech_file(KIT_TT)
    want = grep_value(path, "sky130_fd_sc_hd__dfxtp_1", "CLK", "capacitance")
    lib = Library(path)
    got = float(lib.cell("sky130_fd_sc_hd__dfxtp_1").one("pin", "CLK").get("capacitance"))
    assert got == want
    assert compare.figures(lib, "sky130_fd_sc_hd__dfxtp_1").caps["CLK"] == want


def test_reader_kit_table_corner_is_first_value():
    """At its first index point a table gives the first number of its values, as grep sees it."""
    path = tech_file(KIT_TT)
    lib = Library(path)
    timing = lib.cell("sky130_fd_sc_hd__dfxtp_1").one("pin", "Q").one("timing")
    table = lib.table(timing.one("cell_rise"))
    point = dict(zip(table.variables, (ix[0] for ix in table.indices)))
    cell_line = subprocess.run(["grep", "-n", "-m1", "-F", 'cell ("sky130_fd_sc_hd__dfxtp_1")', str(path)],
                               capture_output=True, text=True, check=True).stdout.split(":")[0]
    tail = subprocess.run(["tail", "-n", f"+{cell_line}", str(path)], capture_output=True, text=True).stdout
    block = subprocess.run(["grep", "-m1", "-A3", "-F", 'cell_rise ("'], input=tail,
                           capture_output=True, text=True, check=True).stdout
    first = re.search(r'values\s*\(\s*"\s*([-0-9.eE+]+)', block).group(1)
    assert table.at(**point) == float(first)


def test_reader_interpolates_and_refuses_to_extrapolate():
    lib = hand_libs()["tt_025C_1v80"]
    timing = lib.cell("rift12t__inv_1").one("pin", "Y").one("timing")
    table = lib.table(timing.one("cell_rise"))
    # midway between slews 0.02 and 0.2 at load 0.005: midway between 0.1 and 0.14
    assert table.at(input_net_transition=0.11, total_output_net_capacitance=0.005) == pytest.approx(0.12)
    with pytest.raises(LibertyError, match="not extrapolated"):
        table.at(input_net_transition=2.0, total_output_net_capacitance=0.005)


def test_reader_names_file_of_truncated_liberty(tmp_path):
    text = (lib_path(HAND_LIB, "tt_025C_1v80")).read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: text.index('pin ("Q")') + 40])
    lib = Library(cut)
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(cut))}: end of file inside"):
        lib.cell("rift12t__dff_1")


# ---------------------------------------------------------------- pictures

def png_pixels(data):
    """(width, height, raw scanline bytes) of a PNG, read with zlib alone."""
    assert data[:8] == b"\x89PNG\r\n\x1a\n", "not a PNG"
    pos, idat, width, height = 8, b"", 0, 0
    while pos < len(data):
        length = int.from_bytes(data[pos:pos + 4], "big")
        kind, body = data[pos + 4:pos + 8], data[pos + 8:pos + 8 + length]
        if kind == b"IHDR":
            width, height = int.from_bytes(body[:4], "big"), int.from_bytes(body[4:8], "big")
        elif kind == b"IDAT":
            idat += body
        pos += 12 + length
    return width, height, zlib.decompress(idat)


def test_layout_picture_is_a_real_image(built, tmp_path):
    cell = describe("inv_1")
    datasheet.render_pictures(built / "gds" / "rift12t.gds", [cell], tmp_path)
    width, height, raw = png_pixels((tmp_path / f"{cell.full_name}.png").read_bytes())
    # a 3-site cell is taller than wide, drawn at the renderer's scale with a
    # margin around it and the scale bar below
    assert 0 < width < height
    layout = datasheet.read_gds(built / "gds" / "rift12t.gds", [cell])
    box = layout.cell(cell.full_name).dbbox()
    assert box.height() >= 4.08
    frame = box.height() + datasheet.MARGIN_UM + 2 * datasheet.SCALE_BAR_BELOW_UM
    assert height == round(frame * datasheet.PX_PER_UM)
    # a blank or single-colour image compresses to a few distinct byte values
    assert len(set(raw)) > 32, f"{cell.full_name}: picture looks blank"


def test_pictures_name_every_pin(built):
    """Each picture marks its pins where the GDS has their labels: every pin
    of every cell has one there, and a copy without D's label loses it."""
    cells = [describe(n) for n in SHORT_NAMES]
    layout = datasheet.read_gds(built / "gds" / "rift12t.gds", cells)
    for cell in cells:
        top = layout.cell(cell.full_name)
        named = {pin for pin, _, _ in datasheet.pin_texts(layout, top, set(cell.pin_order()))}
        assert named == set(cell.pin_order()), cell.full_name
    top = layout.cell("rift12t__dff_1")
    for layer in layout.layer_indexes():
        for shape in list(top.shapes(layer).each()):
            if shape.is_text() and shape.text_string == "D":
                top.shapes(layer).erase(shape)
    named = {pin for pin, _, _ in datasheet.pin_texts(layout, top, {"CLK", "D", "Q"})}
    assert named == {"CLK", "Q"}


def test_pictures_print_nothing(built, tmp_path):
    """Making pictures prints nothing: no Qt timer complaint from the layout view."""
    proc = subprocess.run([sys.executable, "-m", "rift.report.datasheet", str(tmp_path / "cells"),
                           "--lib", str(HAND_LIB), "--cells", "inv_1", "--pictures", str(tmp_path / "pictures"),
                           "--gds", str(built / "gds" / "rift12t.gds")], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert (proc.stdout, proc.stderr) == ("", "")
    assert (tmp_path / "pictures" / "rift12t__inv_1.png").is_file()
