"""The kit's cells on our benches (lib/kit/, rift.char.kit), the combined-model
cross-check (lib/crosscheck/) and what reports/compare.md reads from them.

Regenerating the whole same-bench library costs about 20 CPU minutes (five
kit flops at three corners), so CI checks it as the committed Liberty of
ours is spot-checked:
(a) eight of the cells without constraint searches (logic, decap, diode;
    CHEAP_REGENERATED, the same on every run) are characterized again and
    must equal the committed cell groups byte for byte;
(b) one arc per kit cell (CLK or GATE to Q rising, A to the output) is
    re-simulated, the corners in turn, on the kit cell's extraction with a deck
    written here (PULSE sources, a fixed 2 ps step, .meas; nothing from
    rift.char) and must agree with the table entry within 10 %;
(c) the report reads each column from the file it names: a missing file, a
    file of another library or corner, fail with its name; a damaged
    same-bench delay changes the report;
(d) the findings compare.md states in words hold on the committed figures.
"""
import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import progress
from test_liberty import agrees   # (b) is judged as our spot arcs are, at their limit

from rift.char import crosscheck, kit
from rift.char.measure import evaluate
from rift.char.settings import corners
from rift.checks.models import model_lines
from rift.checks.pex import extract_parasitic
from rift.checks.pdk import CheckError
from rift.checks.sim_flops import CORNERS
from rift.checks.sim_support import SPICEINIT, instance, sim_netlist
from rift.report import compare
from rift.report.liberty_read import Library

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / compare.BENCH_DIR
CROSS = ROOT / compare.CROSS_DIR
CORNER_NAMES = list(corners())
KEY = {name: name.split("_")[0] for name in CORNER_NAMES}
STEP_PS = 2
SLEW_I, LOAD_I = 1, 1


def committed(corner):
    path = kit.lib_path(BENCH, corner)
    if not path.is_file():
        pytest.fail(f"{path}: missing; run make kitlib")
    return path


def cell_block(text: str, full: str) -> str:
    """The text of one cell group, by brace depth."""
    start = text.index(f'cell ("{full}")')
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            return text[start:i]


# ---------------------------------------------------------------- describing kit cells

def test_every_compared_kit_cell_is_benched_or_says_why():
    names = kit.kit_names()
    assert {"dfxtp_1", "dfrtp_1", "dlxtp_1", "edfxtp_1", "sdfxtp_1", "inv_1", "buf_1"} <= set(names)
    text = committed(CORNER_NAMES[0]).read_text()
    for name in names:
        why = kit.skipped(name)
        full = f"{kit.KIT_LIB}__{name}"
        if why:
            assert f'cell ("{full}")' not in text
            print(f"{full}: {why}")
        else:
            assert f'cell ("{full}")' in text, f"{full} missing from the same-bench Liberty"
    assert kit.skipped("conb_1") and "res_generic_po" in kit.skipped("conb_1")
    assert "no device" in kit.skipped("fill_1")


def test_kit_cells_are_described_from_the_kit():
    sdf, edf, lat = (kit.describe_kit(n) for n in ("sdfxtp_1", "edfxtp_1", "dlxtp_1"))
    assert sdf.kind.held == {"SCD": 0, "SCE": 0} and sdf.kind.next_state == "(D&!SCE) | (SCD&SCE)"
    assert edf.kind.held == {"DE": 1}
    assert lat.kind.latch and lat.kind.clock == "GATE"
    inv = kit.describe_kit("inv_1")
    assert inv.kind.kind == "combinational" and inv.kind.functions == {"Y": "(!A)"}
    assert inv.area == pytest.approx(3.7536)


def test_a_wrong_held_level_is_refused(monkeypatch):
    monkeypatch.setitem(kit.HELD, "SCE", 1)
    with pytest.raises(CheckError, match=r"next_state .* is not D alone"):
        kit.describe_kit("sdfxtp_1")
    monkeypatch.delitem(kit.HELD, "DE")
    with pytest.raises(CheckError, match=r"no functional level stated for \['DE'\]"):
        kit.describe_kit("edfxtp_1")


def test_kit_cli_refuses_a_cell_it_cannot_bench(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "rift.char.kit", "--out", str(tmp_path / "out"),
                           "--cells", "conb_1"], cwd=ROOT, capture_output=True, text=True)
    message = proc.stderr.strip()
    assert proc.returncode != 0 and "\n" not in message, message
    assert message.startswith("error: sky130_fd_sc_hd__conb_1: not characterized:")
    assert not (tmp_path / "out").exists()


# ---------------------------------------------------------------- (a) cheap cells regenerated

CHEAP = [n for n in kit.kit_names() if not kit.skipped(n) and kit.describe_kit(n).kind.kind != "flop"]
# The cheap cells are many (the nearest kit cell of each of our gates; all 32
# at three corners took 228 s on CI's two cores): every run regenerates the
# same few, one of each kind (an inverter, a buffer, a nand, a nor, an xor,
# an adder, a decap, a diode), whatever the commit; `make kitlib`
# regenerates the rest.
CHEAP_REGENERATED = ("inv_1", "buf_1", "nand2_1", "nor2_1", "xor2_1", "ha_1", "decap_4", "diode_2")


def test_regenerated_cheap_cells_are_cheap_kit_cells():
    assert set(CHEAP_REGENERATED) <= set(CHEAP) and len(set(CHEAP_REGENERATED)) == len(CHEAP_REGENERATED)


@pytest.fixture(scope="session")
def regenerated_cheap(tmp_path_factory):
    out = tmp_path_factory.mktemp("kitlib")
    share = list(CHEAP_REGENERATED)
    progress(f"[kit] regenerating {', '.join(share)}")
    proc = subprocess.run([sys.executable, "-m", "rift.char.kit", "--out", str(out), "--work", str(out / "work"),
                           "--cells", *share], cwd=ROOT, capture_output=True, text=True)
    print(proc.stdout[-2000:])
    if proc.returncode != 0:
        pytest.fail(f"rift.char.kit failed: {proc.stderr.strip()[-2000:]}")
    return out


def test_cheap_kit_cells_regenerate_byte_for_byte(regenerated_cheap):
    assert {"inv_1", "buf_4", "decap_4", "diode_2"} <= set(CHEAP), CHEAP
    for corner in CORNER_NAMES:
        new = kit.lib_path(regenerated_cheap, corner).read_text()
        old = committed(corner).read_text()
        for name in CHEAP_REGENERATED:
            full = f"{kit.KIT_LIB}__{name}"
            assert cell_block(new, full) == cell_block(old, full), f"{full} {corner}: differs from a regeneration"


# ---------------------------------------------------------------- (b) spot arcs

def spot(name):
    """(output, related, timing type, table, [holds {pin: level}, ...]) of a
    kit cell's spot arc. A logic arc's table is the worst over the side
    vectors of its sense (negative where it has both), so it is simulated
    under each of them."""
    cell = kit.describe_kit(name)
    kind = cell.kind
    if kind.kind == "flop":
        holds = dict(kind.held)
        if kind.reset:
            holds[kind.reset] = 1
        return "Q", kind.clock, "rising_edge", "cell_rise", [holds]
    if kind.kind == "combinational":
        out = sorted(kind.functions)[0]
        ins = [p for p, d in cell.pins if d == "input"]
        pin, others = ins[0], ins[1:]
        senses = {}
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            low, high = (evaluate(kind.functions[out], {**side, pin: v}) for v in (0, 1))
            if low != high:
                senses.setdefault("cell_rise" if high else "cell_fall", []).append(side)
        table = "cell_fall" if "cell_fall" in senses else "cell_rise"
        return out, pin, "combinational", table, senses[table]
    return None


SPOT_CELLS = [n for n in kit.kit_names() if not kit.skipped(n) and spot(n)]


def table_entry(text, full, out, related, ttype, name):
    """(slew, load, value) of the spot entry of one table, by regular expressions.
    A logic arc's group is the one of the sense the table stands for
    (cell_fall: negative_unate, the input rising), since a non-unate arc has both."""
    sense = {"cell_fall": "negative_unate", "cell_rise": "positive_unate"}[name] if ttype == "combinational" else None
    block = cell_block(text, full)
    pin = block[block.index(f'pin ("{out}")'):]
    for m in re.finditer(r"timing \(\) \{(.*?)\n      \}", pin, re.S):
        body = m.group(1)
        if f'related_pin : "{related}"' in body and f"timing_type : {ttype};" in body \
                and (sense is None or f"timing_sense : {sense};" in body):
            t = re.search(name + r' \("[^"]*"\) \{(.*?)\}', body, re.S).group(1)
            nums = lambda s: [float(v) for v in s.split(",")]  # noqa: E731
            idx1 = nums(re.search(r'index_1 \("([^"]*)"', t).group(1))
            idx2 = nums(re.search(r'index_2 \("([^"]*)"', t).group(1))
            rows = [nums(r) for r in re.findall(r'"([^"]*)"', t.split("values", 1)[1])]
            return idx1[SLEW_I], idx2[LOAD_I], rows[SLEW_I][LOAD_I]
    raise AssertionError(f"no {name} of {full}/{out} related {related} ({ttype})")


@pytest.fixture(scope="session")
def simulated_spots():
    """{(cell, corner, slew, load): simulated delay}: a damaged copy is held to the same simulation."""
    return {}


@pytest.fixture(scope="session")
def kit_parasitics(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("kit_pex")
    cache = {}

    def get(name):
        if name not in cache:
            cell = kit.describe_kit(name)
            mag = Path(kit.tech_file(kit.MAG_REL.format(cell=name))).parent
            raw = extract_parasitic(mag, cell.full_name, workdir / name, pins=cell.pin_order())
            cache[name] = sim_netlist(raw, workdir / name, cell.full_name)
        return cache[name]
    return get


def simulate(netlist, name, corner, slew, load, workdir, holds):
    """The spot arc's delay (ns) from a plain transient, other pins at `holds`."""
    cell = kit.describe_kit(name)
    out, related, _, table, _ = spot(name)
    c = CORNERS[KEY[corner]]
    vdd, ramp = c.vdd, slew / 0.6          # 20-80 % slew to a full ramp
    conn = {p: "vdd" if p in ("VPWR", "VPB") else "0" if p in ("VGND", "VNB") else f"n{p}"
            for p in cell.pin_order()}
    sources = [f"V{p} n{p} 0 {level * vdd}" for p, level in holds.items()]
    if table in ("cell_rise",) and related in (cell.kind.clock,) and cell.kind.kind == "flop":
        # rising clock edges at 2 and 6 ns; D 0 until 5 ns (the clock low), 1 after
        sources.append(f"V{related} n{related} 0 PULSE(0 {vdd} {2 - ramp / 2}n {ramp}n {ramp}n {2 - ramp}n 4n)")
        sources.append(f"VD nD 0 PWL(0 0 5n 0 5.05n {vdd})")
        meas = (f".meas tran dly TRIG v(n{related}) VAL={vdd / 2} RISE=2 "
                f"TARG v(n{out}) VAL={vdd / 2} RISE=1 TD=5n")
        stop = 10 + ramp
    else:
        sources.append(f"V{related} n{related} 0 PULSE(0 {vdd} {2 - ramp / 2}n {ramp}n {ramp}n 4n 10n)")
        kind = "FALL" if table == "cell_fall" else "RISE"
        meas = (f".meas tran dly TRIG v(n{related}) VAL={vdd / 2} RISE=1 "
                f"TARG v(n{out}) VAL={vdd / 2} {kind}=1 TD=1n")
        stop = 6 + ramp
    sources.append(f"CL n{out} 0 {load}p")
    deck = [f"* kit spot check {name} {corner}", *model_lines(KEY[corner]), f".include {netlist}",
            f".temp {c.temp_c}", f"VDD vdd 0 {vdd}", instance(netlist, cell.full_name, conn),
            *sources, f".tran {STEP_PS}p {stop}n 0 {STEP_PS}p", meas, ".end", ""]
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / "spot.cir").write_text("\n".join(deck))
    proc = subprocess.run(["ngspice", "-b", "spot.cir"], cwd=workdir, capture_output=True, text=True)
    m = re.search(r"^dly\s*=\s*([-+0-9.eE]+)", proc.stdout, re.M)
    assert m, f"{workdir / 'spot.cir'}: no delay measured:\n{proc.stdout[-1500:]}"
    return float(m.group(1)) * 1e9


def spot_check(text, name, corner, parasitics, workdir, cache):
    out, related, ttype, table, sides = spot(name)
    slew, load, value = table_entry(text, f"{kit.KIT_LIB}__{name}", out, related, ttype, table)
    if (name, corner, slew, load) not in cache:
        cache[(name, corner, slew, load)] = max(
            simulate(parasitics(name), name, corner, slew, load, workdir / f"side{i}", holds)
            for i, holds in enumerate(sides))
    return value, cache[(name, corner, slew, load)]


def test_spot_cells_cover_every_kind():
    assert {"dfxtp_1", "dfrtp_1", "dlxtp_1", "edfxtp_1", "sdfxtp_1", "inv_1", "buf_4"} <= set(SPOT_CELLS)


# One arc per kit cell, the corners taken in turn, so each corner's file is
# re-simulated for three cells or more (every corner of every cell costs
# three times the CI time for little more assurance).
SPOTS = [(name, CORNER_NAMES[i % len(CORNER_NAMES)]) for i, name in enumerate(SPOT_CELLS)]


@pytest.mark.parametrize("name,corner", SPOTS)
def test_kit_spot_arc(kit_parasitics, simulated_spots, batch, name, corner):
    # every kit cell extracted, then every spot simulated, each stage on all cores at once
    batch("kit_pex", [(n,) for n, _ in SPOTS], lambda key, _: kit_parasitics(key[0]), (name,))

    def run(key, workdir):
        return spot_check(committed(key[1]).read_text(), key[0], key[1], kit_parasitics, workdir, simulated_spots)
    value, simulated = batch("kit_spot", SPOTS, run, (name, corner))
    print(f"{name} {corner}: table {value:.4g} ns, independent simulation {simulated:.4g} ns")
    assert agrees(value, simulated), f"{name} {corner}: table {value}, simulated {simulated}"


def test_halved_kit_delay_fails_the_spot_check(kit_parasitics, simulated_spots, tmp_path):
    name, corner = SPOTS[0]
    text = committed(corner).read_text()
    out, related, ttype, table, _ = spot(name)
    _, _, value = table_entry(text, f"{kit.KIT_LIB}__{name}", out, related, ttype, table)
    block = cell_block(text, f"{kit.KIT_LIB}__{name}")
    damaged_block = block.replace(f"{value:.4g}", f"{value / 2:.4g}", 1)
    assert damaged_block != block
    damaged = text.replace(block, damaged_block)
    got, simulated = spot_check(damaged, name, corner, kit_parasitics, tmp_path, simulated_spots)
    assert got == pytest.approx(value / 2, rel=1e-3)
    assert not agrees(got, simulated), "a halved same-bench delay passed the spot check"


# ---------------------------------------------------------------- (c) the report reads the right files

def lib_dirs(tmp_path):
    """Copies of the three folders the report reads, to damage."""
    dirs = {}
    for key, src in (("lib", ROOT / "lib"), ("bench", BENCH), ("cross", CROSS)):
        dst = tmp_path / key
        dst.mkdir()
        for f in src.glob("*.lib"):
            shutil.copy(f, dst / f.name)
        dirs[key] = dst
    return dirs


def report(dirs):
    return compare.report_text(dirs["lib"], bench_dir=dirs["bench"], cross_dir=dirs["cross"])


def run_compare(dirs, tmp_path):
    proc = subprocess.run([sys.executable, "-m", "rift.report.compare", str(tmp_path / "out.md"),
                           "--lib", str(dirs["lib"]), "--kit-bench", str(dirs["bench"]),
                           "--crosscheck", str(dirs["cross"])], cwd=ROOT, capture_output=True, text=True)
    return proc.returncode, proc.stderr.strip()


def test_missing_same_bench_file_names_it(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    dirs = lib_dirs(tmp_path)
    gone = kit.lib_path(dirs["bench"], CORNER_NAMES[1])
    gone.unlink()
    code, message = run_compare(dirs, tmp_path)
    assert code != 0 and "\n" not in message, message
    assert message.startswith(f"error: {gone}: same-bench kit Liberty file missing")
    assert not (tmp_path / "out.md").exists()


def test_same_bench_file_of_another_library_is_refused(tmp_path, monkeypatch):
    """Ours (or the kit's own Liberty) under the same-bench name cannot fill its column."""
    monkeypatch.chdir(ROOT)
    dirs = lib_dirs(tmp_path)
    corner = CORNER_NAMES[0]
    target = kit.lib_path(dirs["bench"], corner)
    shutil.copy(kit.tech_file(compare.KIT_LIB_REL.format(lib=kit.KIT_LIB, corner=corner)), target)
    with pytest.raises(compare.CompareError, match=rf"library {kit.KIT_LIB}__{corner}, expected "
                                                   rf"{kit.SAMEBENCH}__{corner} \(wrong file\?\)"):
        report(dirs)


def test_same_bench_file_of_another_corner_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    dirs = lib_dirs(tmp_path)
    tt, ss = CORNER_NAMES[0], CORNER_NAMES[1]
    text = kit.lib_path(dirs["bench"], tt).read_text().replace(f"{kit.SAMEBENCH}__{tt}", f"{kit.SAMEBENCH}__{ss}")
    kit.lib_path(dirs["bench"], ss).write_text(text)
    with pytest.raises(compare.CompareError, match=r"nom_voltage 1.8, the corner ss_100C_1v60 has 1.6"):
        report(dirs)


def test_damaged_same_bench_delay_changes_the_report(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    dirs = lib_dirs(tmp_path)
    corner = CORNER_NAMES[0]
    path = kit.lib_path(dirs["bench"], corner)
    text = path.read_text()
    full = f"{kit.KIT_LIB}__dfxtp_1"
    block = cell_block(text, full)
    rise = re.search(r'cell_rise \("delay_template"\) \{.*?values \("([^"]*)"', block, re.S)
    first = rise.group(1).split(",")[0]
    path.write_text(text.replace(block, block.replace(f'values ("{first},', f'values ("{float(first) * 3:.4g},', 1)))
    assert report(dirs) != (ROOT / "reports" / "compare.md").read_text()


def test_report_same_bench_column_is_the_same_bench_file(monkeypatch):
    """The dff_1 table's 'kit same bench tt' CLK-to-Q is dfxtp_1's entry in lib/kit, not the kit's Liberty."""
    monkeypatch.chdir(ROOT)
    corner = CORNER_NAMES[0]
    text = (ROOT / "reports" / "compare.md").read_text()
    section = text.split("### dff_1 ", 1)[1].split("\n### ", 1)[0]
    head = [h.strip() for h in section.splitlines()[2].split("|")]
    row = next(r for r in section.splitlines() if r.startswith("| CLK to Q, Q rising"))
    cells = [c.strip() for c in row.split("|")]
    got = float(cells[head.index(f"kit same bench {corner}")])
    bench = compare.figures(Library(committed(corner)), f"{kit.KIT_LIB}__dfxtp_1")
    liberty = compare.figures(compare.kit_libraries()[corner], f"{kit.KIT_LIB}__dfxtp_1")
    want = compare.worst(compare.clock_arcs(bench), "cell_rise") * 1000
    other = compare.worst(compare.clock_arcs(liberty), "cell_rise") * 1000
    assert got == pytest.approx(want, abs=0.051)
    assert abs(got - other) > 0.1, "same-bench and kit Liberty columns agree to 0.1 ps: which was read?"
    assert float(cells[head.index(f"kit Liberty {corner}")]) == pytest.approx(other, abs=0.051)


# ---------------------------------------------------------------- (d) the findings in words

def test_kit_d_energy_is_its_clock_high_state():
    """compare.md says the kit Liberty's one D group is its clock-high figure."""
    libs = compare.kit_libraries()
    for corner in CORNER_NAMES:
        for ref in ("dfxtp_1", "dfrtp_1"):
            full = f"{kit.KIT_LIB}__{ref}"
            bench = compare.flop_quantities(compare.figures(Library(committed(corner)), full), 1)
            liberty = compare.flop_quantities(compare.figures(libs[corner], full), 1)
            high, low, given = bench["d_high"], bench["d_low"], liberty["d_any"]
            print(f"{ref} {corner}: kit Liberty {given * 1e3:.2f} fJ; same bench CLK high {high * 1e3:.2f}, "
                  f"low {low * 1e3:.2f}")
            assert abs(given - high) < abs(given - low) / 3, (ref, corner, given, high, low)


def test_our_d_energy_against_the_kit_state_by_state():
    """compare.md states our D energy over the kit's per clock level as measured,
    and a D transition costs both flops more with the master open (clock low):
    the reason the Liberty has one group per clock level."""
    ours_libs = compare.our_libraries(ROOT / "lib")
    ratios = {"d_high": [], "d_low": []}
    for corner in CORNER_NAMES:
        ours = compare.flop_quantities(compare.figures(ours_libs[corner], "rift12t__dff_1"), 1)
        bench = compare.flop_quantities(compare.figures(Library(committed(corner)), f"{kit.KIT_LIB}__dfxtp_1"), 1)
        for q in (ours, bench):
            assert q["d_low"] > 2 * q["d_high"], (corner, q["d_low"], q["d_high"])
        for state in ratios:
            ratios[state].append(ours[state] / bench[state])
    said = (f"our D energy is {compare.d_energy_range(ratios['d_high'])} the kit's with the clock high and "
            f"{compare.d_energy_range(ratios['d_low'])} with the clock low")
    text = " ".join((ROOT / "reports" / "compare.md").read_text().split())
    assert said in text, f"reports/compare.md does not say: {said} (make report)"


def test_our_inverter_leaks_through_a_standard_vt_pfet():
    """compare.md: our inv_1 leaks decades more than the kit's with A high, alike with A low."""
    for corner in CORNER_NAMES:
        ours = compare.figures(compare.our_libraries(ROOT / "lib")[corner], "rift12t__inv_1").states
        bench = compare.figures(Library(committed(corner)), f"{kit.KIT_LIB}__inv_1").states
        assert ours["A"] > 30 * bench["A"], (corner, ours, bench)
        assert 0.5 < ours["!A"] / bench["!A"] < 2, (corner, ours, bench)


def test_cross_check_is_on_the_combined_models():
    for corner in crosscheck.corner_names():
        text = crosscheck.lib_path(CROSS, corner).read_text()
        assert "libs.tech/combined" in text.split("*/", 1)[0]
        assert "cell_rise" in text and "setup_rising" not in text
    for corner in CORNER_NAMES:
        head = committed(corner).read_text().split("*/", 1)[0]
        assert "libs.tech/ngspice" in head and "Magic extraction" in head


def test_cross_check_spot_arc(tmp_path, monkeypatch, built):
    """dff_1's CLK to Q (Q rising) in the combined-model file, re-simulated on
    the combined models with test_liberty's independent deck."""
    import test_liberty
    from rift.checks.models import COMBINED
    from rift.cells import describe
    monkeypatch.setattr(test_liberty, "model_lines", lambda corner: model_lines(corner, COMBINED))
    full = describe("dff_1").full_name
    raw = extract_parasitic(built / "mag", full, tmp_path / "pex")
    netlist = sim_netlist(raw, tmp_path / "pex", full)
    # ss, where the two model sets differ most; tt is read by the same code
    for corner in crosscheck.corner_names()[1:]:
        text = crosscheck.lib_path(CROSS, corner).read_text()
        slew, load, value = test_liberty.arc(text, full, "Q", "CLK", "rising_edge", "cell_rise")
        simulated = test_liberty.simulate(netlist, "dff_1", KEY[corner], slew, load, tmp_path / corner,
                                          test_liberty.ramp_per_slew(text))
        print(f"dff_1 {corner} combined: table {value:.4g} ns, independent simulation {simulated:.4g} ns")
        assert agrees(value, simulated), (corner, value, simulated)
        # and it is not the standard-model figure
        standard = test_liberty.arc(test_liberty.committed(KEY[corner]).read_text(), full, "Q", "CLK",
                                    "rising_edge", "cell_rise")[2]
        assert abs(standard - value) > 0.03 * value, (corner, standard, value)


@pytest.mark.parametrize("delays", [(0.21, 0.26), (0.26, 0.21)])
def test_spot_check_keeps_the_worst_side(tmp_path, monkeypatch, delays):
    """spot_check (issue 32): a logic spot arc simulated under two side
    vectors is held to the worse delay, 0.26 ns, in either order."""
    sides = [{"B": 0}, {"B": 1}]
    monkeypatch.setattr(sys.modules[__name__], "spot",
                        lambda name: ("X", "A", "combinational", "cell_rise", sides))
    monkeypatch.setattr(sys.modules[__name__], "table_entry", lambda *a: (0.1, 0.01, 0.25))
    monkeypatch.setattr(sys.modules[__name__], "simulate",
                        lambda netlist, name, corner, slew, load, workdir, holds: delays[holds["B"]])
    assert spot_check("", "x_1", "tt", lambda name: None, tmp_path, {}) == (0.25, 0.26)
