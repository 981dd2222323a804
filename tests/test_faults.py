"""Faults the checks must catch, made on copies in a temporary folder."""
import json
import shutil
from pathlib import Path

import pytest

from damage import permute_view, relabel_gds
from fault_log import caught as record
from rift.cells import describe
from rift.checks.lvs import extract_lvs, netgen_lvs
from rift.checks.ports import audit_labels, compare, view_orders
from rift.checks.xor import magic_to_gds, xor_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "faults"
GND = json.loads((CASES / "gnd_label.json").read_text())
PERMUTED = json.loads((CASES / "permuted_ports.json").read_text())


def views_of(name, built, **override):
    paths = {"schematic": ROOT / "schematics" / f"{name}.spice", "LEF": ROOT / "lef" / "rift12t.lef",
             "Verilog": ROOT / "verilog" / f"{name}.v", "Magic": built / "mag" / f"{name}.mag"}
    paths.update(override)
    return paths


@pytest.mark.parametrize("form", GND["forms"], ids=[f["name"] for f in GND["forms"]])
def test_gnd_label_on_substrate_is_caught(built, tmp_path, form):
    cell = describe(GND["cell"])
    name = cell.full_name
    damaged = tmp_path / "damaged.gds"
    relabel_gds(built / "gds" / "rift12t.gds", damaged, name, form["remove"], form["add"])
    caught = {}
    labels = audit_labels(damaged, name, cell.pin_order())
    if labels:
        caught["labels"] = labels
    extracted = extract_lvs(damaged, name, None, tmp_path)
    lvs = netgen_lvs(extracted, ROOT / "schematics" / f"{name}.spice", name, tmp_path)
    if not lvs.passed:
        caught["lvs"] = lvs.reasons
    print(json.dumps(caught, indent=1))
    for check in form["caught_by"]:
        assert check in caught, f"{form['name']} was not caught by {check}"
    if "lvs" in form["caught_by"]:
        # the reason must be pin matching on the substrate node, as in the references
        assert any("failed pin matching" in r or "no pin, node is" in r for r in caught["lvs"]), caught["lvs"]
    if form["add"] and "labels" in form["caught_by"]:
        assert any("'gnd'" in m and "not a pin" in m for m in caught["labels"]), caught["labels"]
    place = f"{name}: {form['name']}"
    if "lvs" in form["caught_by"]:
        report = lvs.report.read_text().splitlines()
        pin_lines = ([ln for ln in report if "node is" in ln] + [ln for ln in report if "gnd" in ln and "Mismatch" in ln])
        record("gnd", place, "netgen pin matching", pin_lines[0] if pin_lines else caught["lvs"][0])
    if "labels" in form["caught_by"]:
        record("gnd", place, "label audit", caught["labels"][0])


@pytest.mark.parametrize("view", PERMUTED["views"])
def test_permuted_port_order_names_the_view(built, tmp_path, view):
    cell = describe(PERMUTED["cell"])
    name = cell.full_name
    a, b = PERMUTED["swap"]
    paths = views_of(name, built)
    damaged = permute_view(view, paths, name, a, b, tmp_path)
    paths[view] = damaged
    good = compare(name, cell.pin_order(), view_orders(name, *views_of(name, built).values()))
    assert good == [], good
    problems = compare(name, cell.pin_order(), view_orders(name, *paths.values()))
    assert len(problems) == 1 and f"of the {view} view" in problems[0], problems
    record("ports", f"{name}: {a} and {b} exchanged in the {view} view's port order", "port-order check",
           problems[0])


def test_xor_catches_a_moved_contact(built, tmp_path):
    name = describe("inv_1").full_name
    mag = tmp_path / "mag"
    mag.mkdir()
    src = (built / "mag" / f"{name}.mag").read_text()
    head, rest = src.split("<< polycont >>\n", 1)
    first, tail = rest.split("\n", 1)
    x1 = first.split()
    x1[1] = str(int(x1[1]) - 4)      # 20 nm: the contact no longer matches the GDS
    (mag / f"{name}.mag").write_text(head + "<< polycont >>\n" + " ".join(x1) + "\n" + tail)
    diffs = xor_cells(built / "gds" / "rift12t.gds", magic_to_gds(mag, [name], tmp_path), [name])
    assert any(layer == "licon1" for _, layer, _ in diffs), diffs
