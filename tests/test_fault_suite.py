"""Layout damage each named check must catch for the named reason.

Every damage is made here, on a copy in a temporary folder, at a place this
file states (cell, layer, coordinates), so a run is repeatable. The places
are found from the cell description (which net a shape carries) but the
damage is done to the GDS or the Magic view, and the checks read only those.
The Liberty, 'gnd' label, port-order and unstrapped-rail faults live beside
the checks they exercise (test_liberty, test_faults, test_block).
"""
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from damage import move_lef_pin, swap_labels
from fault_log import caught
from rift.cells import describe
from rift.checks.klayout_drc import klayout_drc
from rift.checks.lef_layout import check as lef_check
from rift.checks.lef_layout import net_regions
from rift.checks.lvs import extract_lvs, netgen_lvs
from rift.checks.magic_drc import magic_drc
from rift.checks.pex import extract_parasitic
from rift.checks.sim_flops import check_flop
from rift.layout.geometry import build
from rift.rules.table import LAYERS, MANUFACTURING_GRID, TECH

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "schematics"
# nm: how far below its rule the spacing is cut: one step of the grid every
# shape is drawn on, the least violation there is
CUT = MANUFACTURING_GRID


def gds_of(built):
    return built / "gds" / "rift12t.gds"


def overlaps(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def lvs_reasons(gds_or_mag, name, tmp_path):
    extracted = extract_lvs(gds_or_mag, name, SCHEMATICS / f"{name}.spice", tmp_path)
    result = netgen_lvs(extracted, SCHEMATICS / f"{name}.spice", name, tmp_path)
    return result


# ---------------------------------------------------------------- spacing

def cut_poly_spacing(src, dst, name, cut=CUT):
    """Widen one poly shape of `name` toward a neighbour until the two are
    `cut` closer than poly.2 (0: exactly poly.2 apart). The pair is the
    closest (the first in (x, y) order among equals) that can be brought to
    exactly poly.2 with nothing else then closer than poly.2, measured
    square (corners as near as edges, stricter than either deck), so the
    cut makes one violation, of this pair. Returns the box of the added
    sliver in um."""
    layout = kdb.Layout()
    layout.read(str(src))
    cell = layout.cell(name)
    poly = layout.layer(*LAYERS["poly"])
    region = kdb.Region(cell.shapes(poly)).merged()
    rule = TECH["poly.2"]

    def gap(p):
        """The distance across a pair of parallel edges."""
        return max(abs(p.second.bbox().left - p.first.bbox().left),
                   abs(p.second.bbox().bottom - p.first.bbox().bottom))

    def sliver_for(pair, grow):
        """A box `grow` wide against the pair's first edge, inside the gap."""
        e1, e2 = pair.first, pair.second
        if e1.bbox().width() == 0:      # vertical edges: the gap is horizontal
            x = e1.bbox().left
            toward = 1 if e2.bbox().left > x else -1
            y1, y2 = max(e1.bbox().bottom, e2.bbox().bottom), min(e1.bbox().top, e2.bbox().top)
            return kdb.Box(min(x, x + toward * grow), y1, max(x, x + toward * grow), y2)
        y = e1.bbox().bottom
        toward = 1 if e2.bbox().bottom > y else -1
        x1, x2 = max(e1.bbox().left, e2.bbox().left), min(e1.bbox().right, e2.bbox().right)
        return kdb.Box(x1, min(y, y + toward * grow), x2, max(y, y + toward * grow))

    def closer_than_rule(sliver):
        grown = (region + kdb.Region(sliver)).merged()
        return list(grown.space_check(rule, False, kdb.Metrics.Square).each())

    pairs = sorted(region.space_check(2 * rule).each(),
                   key=lambda p: (gap(p), p.first.bbox().left, p.first.bbox().bottom))
    clean = [p for p in pairs if not closer_than_rule(sliver_for(p, gap(p) - rule))]
    assert clean, f"{name}: no poly pair within 2 x poly.2 can be brought to exactly poly.2 alone"
    first = clean[0]
    sliver = sliver_for(first, gap(first) - rule + cut)
    if cut:
        assert sliver.width() > 0 and sliver.height() > 0, sliver
        near = sliver.enlarged(rule, rule)
        assert all(near.contains(v.bbox().p1) and near.contains(v.bbox().p2)
                   for v in closer_than_rule(sliver)), f"{name}: the cut is not the only poly.2 violation"
    if sliver.width() > 0 and sliver.height() > 0:     # none where the pair is at poly.2 already
        cell.shapes(poly).insert(sliver)
    layout.write(str(dst))
    d = sliver.to_dtype(layout.dbu)
    return (d.left, d.bottom, d.right, d.top)


def test_poly_spacing_cut_caught_by_both_decks(built, tmp_path):
    """The closest poly pair of dff_1 moved to exactly poly.2 apart passes
    both decks; one grid step closer fails both, at the cut."""
    name = describe("dff_1").full_name
    at_rule, damaged = tmp_path / "at_rule.gds", tmp_path / "spacing.gds"
    cut_poly_spacing(gds_of(built), at_rule, name, 0)
    sliver = cut_poly_spacing(gds_of(built), damaged, name)
    place = f"{name}, poly, sliver ({sliver[0]:.3f}, {sliver[1]:.3f}; {sliver[2]:.3f}, {sliver[3]:.3f}) um"
    near = (sliver[0] - 0.3, sliver[1] - 0.3, sliver[2] + 0.3, sliver[3] + 0.3)
    for deck, run_deck in (("Magic drc(full)", lambda g, w: magic_drc(g, name, w)),
                           ("KLayout sky130A_mr.drc", lambda g, w: klayout_drc(g, name, w))):
        before = [v for v in run_deck(at_rule, tmp_path / "good") if "poly.2" in v.rule]
        after = [v for v in run_deck(damaged, tmp_path / "bad") if "poly.2" in v.rule]
        assert before == [], before
        hits = [v for v in after if v.box and overlaps(v.box, near)]
        assert hits, f"{deck} did not report poly.2 at the cut: {after}"
        caught("spacing", place, deck, hits[0])


# ---------------------------------------------------------------- contact

def remove_gate_contact(src, dst, name, net):
    """Remove every licon1 of `net` that lands on poly (its gate contact)."""
    geometry = build(describe(name))
    polys = [s.box for s in geometry.on("poly")]
    doomed = [s.box for s in geometry.on("licon1")
              if s.net == net and any(overlaps(s.box, p) for p in polys)]
    layout = kdb.Layout()
    layout.read(str(src))
    cell = layout.cell(name)
    shapes = cell.shapes(layout.layer(*LAYERS["licon1"]))
    removed = []
    for s in list(shapes.each()):
        b = s.bbox()
        if (b.left, b.bottom, b.right, b.top) in doomed:
            removed.append(s.dbbox())
            shapes.erase(s)
    layout.write(str(dst))
    return removed


def test_only_gate_contact_removed_caught_by_lvs(built, tmp_path):
    name = describe("dff_1").full_name
    damaged = tmp_path / "contact.gds"
    removed = remove_gate_contact(gds_of(built), damaged, name, "D")
    assert len(removed) == 1, f"D should reach its gates through one licon, found {len(removed)}"
    b = removed[0]
    place = f"{name}, licon1 of net D at ({b.left:.3f}, {b.bottom:.3f}; {b.right:.3f}, {b.top:.3f}) um"
    assert lvs_reasons(gds_of(built), name, tmp_path / "good").passed
    result = lvs_reasons(damaged, name, tmp_path / "bad")
    assert not result.passed
    # D no longer reaches the gates: netgen cannot match the nets or the pins
    assert any("do not match" in r or "failed pin matching" in r for r in result.reasons), result.reasons
    caught("contact", place, "LVS (netgen)", result.reasons[0])


# ---------------------------------------------------------------- swapped inputs

def test_swapped_inputs_caught_by_lvs(built, tmp_path):
    name = describe("dffr_1").full_name
    damaged = tmp_path / "swap.gds"
    where = swap_labels(gds_of(built), damaged, name, "D", "RESET_B")
    place = f"{name}, li1 labels D at {where['D']} and RESET_B at {where['RESET_B']} um exchanged"
    result = lvs_reasons(damaged, name, tmp_path)
    assert not result.passed
    text = result.report.read_text()
    # netgen pairs the two pins crosswise or cannot match them at all
    assert any("failed pin matching" in r or "do not match" in r for r in result.reasons), result.reasons
    assert re.search(r"(RESET_B|D)\s.*\*\*Mismatch\*\*", text) or "do not match" in " ".join(result.reasons)
    caught("swap", place, "LVS (netgen)", result.reasons[0])


# ---------------------------------------------------------------- inner node

def magic_erase(mag_src, mag_dst, name, layer, box_nm):
    """Copy the Magic views, and in `name` take `layer` (a Magic paint type)
    out of box_nm (x1, y1, x2, y2): each rect of that layer's section that
    meets the box is replaced by its parts outside it. The .mag is edited as
    text so nothing else in the view changes (Magic's own save rewrites it)."""
    shutil.copytree(mag_src, mag_dst)
    path = mag_dst / f"{name}.mag"
    scale = 5                                   # nm per .mag unit (magscale 1 2)
    wx1, wy1, wx2, wy2 = (v // scale for v in box_nm)
    out, section, cut = [], None, 0
    for line in path.read_text().splitlines():
        if line.startswith("<< "):
            section = line[3:-3]
        words = line.split()
        if section == layer and words[:1] == ["rect"]:
            x1, y1, x2, y2 = map(int, words[1:])
            if x1 < wx2 and wx1 < x2 and y1 < wy2 and wy1 < y2:
                cut += 1
                parts = [(x1, y1, x2, wy1), (x1, wy2, x2, y2),
                         (x1, max(y1, wy1), wx1, min(y2, wy2)), (wx2, max(y1, wy1), x2, min(y2, wy2))]
                out += [f"rect {a} {b} {c} {d}" for a, b, c, d in parts if c > a and d > b]
                continue
        out.append(line)
    assert cut, f"{path}: no {layer} rect meets {box_nm}"
    path.write_text("\n".join(out) + "\n")


def inner_cut_place(name, net):
    """A window across the middle of the longest met1 wire of `net`."""
    wires = [s.box for s in build(describe(name)).on("met1") if s.net == net]
    x1, y1, x2, y2 = max(wires, key=lambda b: b[2] - b[0])
    mid = (x1 + x2) // 2 // 5 * 5
    return (mid - 150, y1 - 50, mid + 150, y2 + 50)


def test_master_output_cut_caught_by_lvs_and_simulation(built, tmp_path):
    name = describe("dff_1").full_name
    window = inner_cut_place(name, "m2")
    mag = tmp_path / "mag"
    magic_erase(built / "mag", mag, name, "metal1", window)
    place = (f"{name}, met1 of master output m2 erased in ({window[0] / 1000:.3f}, {window[1] / 1000:.3f}; "
             f"{window[2] / 1000:.3f}, {window[3] / 1000:.3f}) um")
    result = lvs_reasons(mag, name, tmp_path / "lvs")
    assert not result.passed
    assert any("do not match" in r for r in result.reasons), result.reasons
    caught("inner", place, "LVS (netgen)", result.reasons[0])
    parasitic = extract_parasitic(mag, name, tmp_path / "pex")
    sim = check_flop(parasitic, "dff_1", "tt", tmp_path / "sim")
    assert sim.samples > 0 and not sim.passed
    assert sim.mismatches and all(f"{name} tt: Q at t=" in m for _, m in sim.mismatches), sim.line()
    caught("inner", place, "post-extraction simulation (tt)", sim.mismatches[0][1])


# ---------------------------------------------------------------- LEF pin

def test_every_lef_pin_is_on_its_net(built):
    assert lef_check(ROOT / "lef" / "rift12t.lef", gds_of(built)) == []


def test_moved_lef_pin_caught_by_lef_layout_check(built, tmp_path):
    name = describe("dff_1").full_name
    damaged = tmp_path / "rift12t.lef"
    rect = move_lef_pin(ROOT / "lef" / "rift12t.lef", damaged, name, "D", 1.0)
    problems = lef_check(damaged, gds_of(built))
    # one problem per moved rect (the pin has li1 and met1 shapes), all of them on D
    assert problems and {(p.cell, p.pin) for p in problems} == {(name, "D")}, [str(p) for p in problems]
    caught("lef_pin", f"{name}, LEF pin D moved +1.000 um in x ({rect})", "LEF-against-layout check",
           problems[0])
