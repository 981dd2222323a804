"""Flop clustering: OpenROAD's cluster_flops on our banks, and the committed
figures of `make clusters` (reports/blocks.md).

(a) cluster_flops on a placed netlist of 32 dff_1 and 32 dffr_1 (openroad,
    our LEF and tt Liberty, a few seconds) replaces them with our banks,
    and every bank's D<i> and Q<i> carry the same register bit, so the bit
    order of the ff_bank and bundles is the one the tool uses; a copy of its
    output with two Q nets swapped fails that check.
(b) reports/blocks.md is exactly what rift.block.clusters renders from the
    committed reports/blocks/*.json (no ORFS run here: tests/test_orfs_lanes.py
    runs rift_lanes with CLUSTER_FLOPS=1 and holds it to that data);
(c) that data is whole and agrees with itself and with the design's
    sources: the hashes of the Verilog, config and SDC it was measured on,
    the flop bits yosys synthesizes from the Verilog today, bits conserved
    by clustering, no banks without clustering, zero route violations, clean
    block DRC and LVS, hold met and setup met where the design's clock is a
    target (gcd's 1.1 ns is not met on rift12t either way), and the drivers
    the measurement left without parasitics counted, named and each one
    without a net or routed wire (clusters.annotation_problems); a copy with
    one flop miscounted, with timing moved below zero, with a driver more
    counted than named, with a routed one among them, or without the
    record, fails.
"""
import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rift.block import clusters
from rift.report.liberty_read import Library

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib" / "rift12t__tt_025C_1v80.lib"
LEF = ROOT / "lef" / "rift12t.lef"
N = 32


# ---------------------------------------------------------------- (a) cluster_flops

CLUSTER_TCL = """read_lef {tech}
read_lef {lef}
read_liberty {lib}
read_verilog flops.v
link_design top
create_clock -name clk -period 5 [get_ports clk]
initialize_floorplan -site rift12t_site -die_area {{0 0 200 200}} -core_area {{9.2 8.16 190.9 191.76}}
source {tracks}
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.5
cluster_flops
write_verilog clustered.v
"""


def flop_netlist() -> str:
    lines = [f"module top (clk, rst_n, d, q, e, f);", "  input clk, rst_n;",
             f"  input [{N - 1}:0] d, e;", f"  output [{N - 1}:0] q, f;"]
    for i in range(N):
        lines.append(f"  rift12t__dffr_1 r{i} (.CLK(clk), .RESET_B(rst_n), .D(d[{i}]), .Q(q[{i}]));")
        lines.append(f"  rift12t__dff_1 s{i} (.CLK(clk), .D(e[{i}]), .Q(f[{i}]));")
    return "\n".join(lines + ["endmodule", ""])


def bit_pairs(netlist: str, bits_of: dict):
    """(bank instances by master, problems): every flop's D<i>/Q<i> must
    connect d[k]/q[k] or e[k]/f[k] with the same k."""
    banks, problems = {}, []
    for master, name, body in re.findall(r"^\s*(rift12t__\w+)\s+(\S+)\s*\((.*?)\);", netlist, re.M | re.S):
        conns = dict(re.findall(r"\.(\w+)\(([^)]*)\)", body))
        if bits_of.get(master, 1) > 1:
            banks[master] = banks.get(master, 0) + 1
        for pin, net in conns.items():
            if not re.fullmatch(r"D\d*", pin):
                continue
            qnet = conns.get("Q" + pin[1:], "")
            src, dst = re.fullmatch(r"(\w)\[(\d+)\]", net.strip()), re.fullmatch(r"(\w)\[(\d+)\]", qnet.strip())
            if not (src and dst and (src[1], dst[1]) in (("d", "q"), ("e", "f")) and src[2] == dst[2]):
                problems.append(f"{name} ({master}): {pin} on {net.strip()} but Q{pin[1:]} on {qnet.strip()}")
    return banks, problems


@pytest.fixture(scope="module")
def clustered(tmp_path_factory):
    if shutil.which("openroad") is None:
        pytest.fail("openroad: not on PATH")
    from rift.block.flow import BLOCK_DIR, TECH_LEF_REL
    from rift.checks.pdk import tech_file
    work = tmp_path_factory.mktemp("cluster_flops")
    (work / "flops.v").write_text(flop_netlist())
    (work / "run.tcl").write_text(CLUSTER_TCL.format(tech=tech_file(TECH_LEF_REL), lef=LEF, lib=LIB,
                                                     tracks=BLOCK_DIR / "tracks.tcl"))
    proc = subprocess.run(["openroad", "-exit", "-no_init", "run.tcl"], cwd=work, capture_output=True,
                          text=True, timeout=600)
    (work / "run.log").write_text(proc.stdout + proc.stderr)
    assert proc.returncode == 0, (proc.stdout + proc.stderr)[-3000:]
    bits_of, _ = clusters.liberty_flops(Library(LIB))
    return (work / "clustered.v").read_text(), proc.stdout, bits_of


def test_cluster_flops_uses_banks_bit_by_bit(clustered):
    netlist, log, bits_of = clustered
    banks, problems = bit_pairs(netlist, bits_of)
    print(f"banks used: {banks}")
    print(log[log.find("Sizes used"):][:200])
    assert not problems, "\n".join(problems)
    assert banks, "cluster_flops used no bank"
    # which flops go into banks is OpenROAD's choice (each tray's area and
    # Liberty power per bit against the single-bit flop's); the share is
    # measured on real designs in reports/blocks.md
    in_banks = sum(bits_of[m] * n for m, n in banks.items())
    assert in_banks >= 2, f"only {in_banks} of {2 * N} flop bits in banks"
    assert not [ln for ln in log.splitlines() if re.search(r"^\[?(WARNING|ERROR)", ln)], log[-2000:]


def test_bit_pair_check_fails_on_swapped_q(clustered):
    netlist, _, bits_of = clustered
    m = re.search(r"\.Q0\(([^)]*)\).*?\.Q1\(([^)]*)\)", netlist, re.S)
    assert m, "no bank with Q0 and Q1 in the clustered netlist"
    damaged = netlist[:m.start(1)] + m[2] + netlist[m.end(1):m.start(2)] + m[1] + netlist[m.end(2):]
    _, problems = bit_pairs(damaged, bits_of)
    print("\n".join(problems))
    assert len(problems) == 2 and "Q0 on" in problems[0] + problems[1], problems


# ---------------------------------------------------------------- (b) the report

def test_blocks_report_renders_from_data():
    data = clusters.load_data()
    text = clusters.REPORT.read_text()
    assert clusters.render(data) == text, \
        f"{clusters.REPORT.relative_to(ROOT)} differs from its data: python3 -m rift.block.clusters --render"


def test_blocks_report_check_fails_on_changed_data():
    # a figure changed in the data (as a run on other cells would) no longer renders the committed text
    data = copy.deepcopy(clusters.load_data())
    clusters.cluster_data(data)[0]["runs"]["1"]["clock_power"] *= 1.01
    rendered = clusters.render(data)
    assert rendered != clusters.REPORT.read_text()
    changed = [ln for ln in rendered.splitlines() if ln not in clusters.REPORT.read_text().splitlines()]
    print(changed)
    assert any(ln.startswith("| clock power, data still (mW) |") for ln in changed), changed


# ---------------------------------------------------------------- (c) the data

def data_problems(data: dict) -> list[str]:
    name = data.get("design", "?")
    out = []
    say = out.append
    design = clusters.DESIGNS.get(name)
    if design is None:
        return [f"{name}: not a design of rift.block.clusters"]
    if data.get("sources") != clusters.source_hashes(design):
        say(f"{name}: measured on other sources than {', '.join(design.sources)} (run make clusters)")
    runs = data.get("runs", {})
    if sorted(runs) != ["0", "1"]:
        return out + [f"{name}: runs {sorted(runs)}, want 0 and 1"]
    for key, fig in runs.items():
        where = f"{name} CLUSTER_FLOPS={key}"
        banked = sum(int(w) * n for w, n in fig["banks"].items()) - fig["unused_slots"]
        if fig["singles"] + banked != fig["flops"]:
            say(f"{where}: {fig['singles']} single-bit flops + {banked} bits in banks != {fig['flops']} flop bits")
        if abs(fig["in_banks"] - 100.0 * banked / fig["flops"]) > 1e-9:
            say(f"{where}: {fig['in_banks']} % in banks, the counts give {100.0 * banked / fig['flops']}")
        if fig["sinks"] != fig["singles"] + sum(fig["banks"].values()):
            say(f"{where}: {fig['sinks']} clock sinks for {fig['singles'] + sum(fig['banks'].values())} flops")
        for check, good in (("route_drc", 0), ("magic_drc", 0), ("klayout_drc", 0), ("lvs", "match"),
                            ("railfold", 0)):
            if fig.get(check) != good:
                say(f"{where}: {check} is {fig.get(check)!r}")
        if (design.setup_target and fig["setup_slack"] < 0) or fig["hold_slack"] < 0:
            say(f"{where}: timing not met ({fig['setup_slack']}, {fig['hold_slack']} ns)")
        if not 0 < fig["clock_power"] <= fig["total_power"]:
            say(f"{where}: clock power {fig['clock_power']} mW against total {fig['total_power']} mW")
        if not 0 < fig["flop_area"] < fig["cell_area"]:
            say(f"{where}: flop area {fig['flop_area']} against cell area {fig['cell_area']}")
        out += clusters.annotation_problems(fig, where)
    if runs["0"]["banks"]:
        say(f"{name}: banks {runs['0']['banks']} without clustering")
    if runs["0"]["flops"] != runs["1"]["flops"]:
        say(f"{name}: {runs['0']['flops']} and {runs['1']['flops']} flop bits in the two runs")
    return out


def synthesized_bits(design) -> int:
    """Flop bits yosys makes of the design's Verilog today (as ORFS maps it: dfflibmap on the tt Liberty)."""
    proc = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {LIB}; read_verilog {design.verilog}; "
                           f"synth -top {design.top_module} -flatten; dfflibmap -liberty {LIB}; tee -o /dev/stdout stat"],
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    bits_of, _ = clusters.liberty_flops(Library(LIB))
    return sum(int(n) * bits_of[m] for n, m in re.findall(r"^\s+(\d+)\s+(rift12t__\w+)", proc.stdout, re.M)
               if m in bits_of)


@pytest.mark.parametrize("name", sorted(clusters.DESIGNS))
def test_block_data_consistent(name):
    path = clusters.DATA_DIR / f"{name}.json"
    assert path.is_file(), f"{path}: missing; run make clusters"
    data = json.loads(path.read_text())
    problems = data_problems(data)
    assert not problems, "\n".join(problems)
    bits = synthesized_bits(clusters.DESIGNS[name])
    assert bits == data["runs"]["0"]["flops"], f"{name}: yosys makes {bits} flop bits, the data says " \
                                               f"{data['runs']['0']['flops']} (run make clusters)"


def test_block_data_check_fails_on_a_miscount():
    data = clusters.cluster_data(clusters.load_data())[0]
    damaged = copy.deepcopy(data)
    damaged["runs"]["1"]["singles"] += 1
    problems = data_problems(damaged)
    print("\n".join(problems))
    assert any("single-bit flops +" in p and "CLUSTER_FLOPS=1" in p for p in problems), problems
    damaged = copy.deepcopy(data)
    damaged["runs"]["0"]["lvs"] = "netlists do not match"
    assert any("lvs is 'netlists do not match'" in p for p in data_problems(damaged))
    # the drivers left without parasitics: counted and named alike, each without a net or routed wire
    damaged = copy.deepcopy(data)
    damaged["runs"]["1"]["unannotated_drivers"] += 1
    assert any("CLUSTER_FLOPS=1: " in p and "drivers without parasitics counted" in p
               for p in data_problems(damaged)), data_problems(damaged)
    damaged = copy.deepcopy(data)
    damaged["runs"]["0"]["unannotated"]["_x_/Y"] = "net _x_ routed, 2 loads"
    damaged["runs"]["0"]["unannotated_drivers"] += 1
    assert [p for p in data_problems(damaged) if "_x_" in p] == \
        [f"{data['design']} CLUSTER_FLOPS=0: _x_/Y without parasitics: net _x_ routed, 2 loads"]
    damaged = copy.deepcopy(data)
    del damaged["runs"]["1"]["unannotated"]
    assert any("no record of the drivers left without parasitics" in p for p in data_problems(damaged))
    # setup slack is a target on designs whose clock is met (rift_lanes), hold slack on all
    for data in clusters.cluster_data(clusters.load_data()):
        damaged = copy.deepcopy(data)
        damaged["runs"]["1"]["hold_slack"] = -0.01
        assert any("CLUSTER_FLOPS=1: timing not met" in p for p in data_problems(damaged)), data["design"]
        damaged = copy.deepcopy(data)
        damaged["runs"]["1"]["setup_slack"] = -0.01
        flagged = any("CLUSTER_FLOPS=1: timing not met" in p for p in data_problems(damaged))
        assert flagged == clusters.DESIGNS[data["design"]].setup_target, data["design"]
