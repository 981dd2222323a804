"""block/orfs/measure.tcl leaves no routed driver without parasitics, on a routed design made here in seconds.

The measurement of every ORFS run (rift.block.clusters.measure_power: gcd
on rift12t and sky130hd, rift_lanes, gcd_clusters) once timed 6_final.odb
with 6_final.spef; for a design ORFS links hierarchically
(OPENROAD_HIERARCHICAL=1, gcd) that left 69 of gcd's drivers without
parasitics, silently (issue 30). Here a two-module netlist (TINY_V: two
flops, one feeding a submodule; a tie cell whose LO output is unused; a gate
whose output net has no load) is linked hierarchically as ORFS links gcd,
placed, routed and extracted with OpenRCX by openroad (ROUTE_TCL, about 5 s
on 2 cores), and written as ORFS names its results. Then:

(a) the input is one that hides drivers: timed the old way (the
    hierarchical database with the SPEF), drivers whose nets have routed
    wires are reported unannotated;
(b) measure_power annotates every driver whose net has routed wires and
    names the two left without parasitics with what the database says of
    them: the tie's unused LO (no net) and the loadless gate's output (its
    net has no routed wire);
(c) a copy of the SPEF without one routed net fails the measurement, for
    each of a net inside the submodule, one crossing into it and an input
    port's, with one line naming the design, the SPEF and that net's
    driver; so does a copy with one load dropped from a net (annotated in
    part), and a netlist holding a driver the database lacks;
(d) the log's reader (clusters.read_annotation) fails on a log without the
    counts, on one naming fewer drivers than counted, and on one naming a
    routed driver that measure.tcl let pass.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from damage import spef_nets, without_net
from rift.block import clusters, flow

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib" / "rift12t__tt_025C_1v80.lib"

TINY_V = """module half (a, b, y, z);
  input a, b;
  output y, z;
  wire n1;
  rift12t__nand2_1 g1 (.A(a), .B(b), .Y(n1));
  rift12t__inv_1 g2 (.A(n1), .Y(y));
  rift12t__xor2_1 g3 (.A(a), .B(n1), .X(z));
endmodule

module tiny (clk, d, e, q);
  input clk, d, e;
  output q;
  wire w1, w2, y, z, hi, spare;
  rift12t__dff_1 r1 (.CLK(clk), .D(d), .Q(w1));
  rift12t__dff_1 r2 (.CLK(clk), .D(z), .Q(w2));
  half u (.a(w1), .b(e), .y(y), .z(z));
  rift12t__nand2_1 g4 (.A(y), .B(w2), .Y(q));
  rift12t__tie_1 t (.HI(hi));
  rift12t__nand2_1 g5 (.A(hi), .B(w2), .Y(spare));
endmodule
"""

TINY_SDC = """create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.2 -clock clk [get_ports {d e}]
set_output_delay 0.2 -clock clk [get_ports q]
"""

ROUTE_TCL = """read_lef {tech}
read_lef {lef}
read_liberty {lib}
read_verilog tiny.v
link_design -hier tiny
read_sdc tiny.sdc
initialize_floorplan -site rift12t_site -die_area {{0 0 30 30}} -core_area {{4.6 4.08 25.3 24.48}}
source {tracks}
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.5
detailed_placement
global_route
detailed_route
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rcx}
write_spef results/6_final.spef
write_db results/6_final.odb
write_verilog results/6_final.v
write_sdc results/6_final.sdc
"""

# The old reading: the database itself timed with the SPEF.
OLD_TCL = """read_db {odb}
read_liberty {lib}
read_sdc {sdc}
read_spef {spef}
report_parasitic_annotation -report_unannotated
"""

DESIGN = clusters.Design("tiny", ("tiny.v",), "clk", (), "a routed design of test_measure_annotation")
RESULTS = ("6_final.odb", "6_final.v", "6_final.sdc", "6_final.spef")


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    if shutil.which("openroad") is None:
        pytest.fail("openroad: not on PATH")
    from rift.checks.pdk import tech_file
    work = tmp_path_factory.mktemp("annotation")
    (work / "results").mkdir()
    (work / "tiny.v").write_text(TINY_V)
    (work / "tiny.sdc").write_text(TINY_SDC)
    (work / "route.tcl").write_text(ROUTE_TCL.format(
        tech=tech_file(flow.TECH_LEF_REL), lef=flow.CELL_LEF, lib=LIB, tracks=flow.BLOCK_DIR / "tracks.tcl",
        rcx=flow.flow_home() / flow.RCX_RULES_REL))
    proc = subprocess.run(["openroad", "-exit", "-no_init", "route.tcl"], cwd=work, capture_output=True,
                          text=True, timeout=600)
    (work / "route.log").write_text(proc.stdout + proc.stderr)
    assert proc.returncode == 0, (proc.stdout + proc.stderr)[-3000:]
    for name in RESULTS:
        assert (work / "results" / name).is_file(), f"{name} not written"
    return work


def design(work: Path) -> clusters.Design:
    """The tiny design, its claimed constraint where the test wrote it."""
    return clusters.Design(DESIGN.name, DESIGN.sources, DESIGN.clock, DESIGN.resets, DESIGN.about,
                           constraint=str(work / "tiny.sdc"))


def measure(work: Path, results: Path, name: str) -> dict:
    out = work / "measure" / name
    out.mkdir(parents=True, exist_ok=True)
    return clusters.measure_power(design(work), results, LIB, out)


def copy_results(work: Path, name: str) -> Path:
    out = work / name
    out.mkdir()
    for f in RESULTS:
        shutil.copy(work / "results" / f, out / f)
    return out


# ---------------------------------------------------------------- (a) the old reading

def test_hierarchical_database_hides_routed_drivers(routed):
    results = routed / "results"
    (routed / "old.tcl").write_text(OLD_TCL.format(odb=results / "6_final.odb", lib=LIB,
                                                   sdc=results / "6_final.sdc", spef=results / "6_final.spef"))
    proc = subprocess.run(["openroad", "-exit", "-no_init", "old.tcl"], cwd=routed, capture_output=True,
                          text=True, timeout=300)
    print(proc.stdout[-1500:])
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    hidden = set(re.findall(r"^ (\S+)$", proc.stdout.split("partially unannotated")[0], re.M))
    # r1/Q drives w1 into the submodule, u/g3/X drives z out of it; both nets are routed
    assert {"r1/Q", "u/g3/X"} <= hidden, hidden


# ---------------------------------------------------------------- (b) measure.tcl

def test_measure_annotates_every_routed_driver(routed):
    fig = measure(routed, routed / "results", "good")
    print(fig["unannotated"], fig["setup_slack"], fig["total_power"])
    assert fig["unannotated"] == {"t/LO": "no net", "g5/Y": "net spare has no routed wire, 0 loads"}
    assert fig["unannotated_drivers"] == 2
    assert fig["total_power"] > 0 and fig["core_area"] > 0
    log = (routed / "measure" / "good" / "measure.log").read_text()
    assert "Found 2 unannotated drivers." in log and "Found 0 partially unannotated drivers." in log


# ---------------------------------------------------------------- (c) damaged inputs

@pytest.mark.parametrize("net, driver", [("u/n1", "u/g1/Y"), ("w1", "r1/Q"), ("e", "e")],
                         ids=("inside", "crossing", "port"))
def test_measurement_fails_on_a_spef_without_a_routed_net(routed, net, driver):
    damaged = copy_results(routed, f"without_{net.replace('/', '_')}")
    spef = damaged / "6_final.spef"
    spef.write_text(without_net(spef.read_text(), net))
    with pytest.raises(clusters.ClusterError) as err:
        measure(routed, damaged, damaged.name)
    message = str(err.value)
    print(message)
    assert "\n" not in message
    assert re.search(rf"tiny: {re.escape(str(spef))} leaves 1 driver\(s\) with routed wires without "
                     rf"parasitics: {re.escape(driver)} \(net {re.escape(net)}, routed to \d+ loads\)$", message)


def test_measurement_fails_on_a_net_annotated_in_part(routed):
    damaged = copy_results(routed, "partial")
    spef = damaged / "6_final.spef"
    text = spef.read_text()
    start, end = spef_nets(text)["w2"]
    g5 = re.search(r"^(\*\d+) g5$", text, re.M)[1]
    block = text[start:end]
    kept = "".join(ln for ln in block.splitlines(keepends=True) if f"{g5}:B" not in ln)
    assert kept != block
    spef.write_text(text[:start] + kept + text[end:])
    with pytest.raises(clusters.ClusterError) as err:
        measure(routed, damaged, damaged.name)
    print(err.value)
    assert re.search(r"tiny: .*6_final\.spef leaves 1 driver\(s\) .*: r2/Q \(net w2, routed; its load\(s\) g5/B without parasitics\)$",
                     str(err.value))


def test_measurement_fails_on_a_driver_the_database_lacks(routed):
    damaged = copy_results(routed, "extra")
    netlist = damaged / "6_final.v"
    text = netlist.read_text()
    # its input left open, so no net of the SPEF gains a load
    extra = " rift12t__inv_1 extra (.Y(extra_y));\nendmodule\nmodule half"
    assert text.count("endmodule\nmodule half") == 1
    netlist.write_text(text.replace("endmodule\nmodule half", extra, 1).replace(" wire w2;", " wire w2;\n wire extra_y;", 1))
    with pytest.raises(clusters.ClusterError) as err:
        measure(routed, damaged, damaged.name)
    print(err.value)
    assert re.search(r"tiny: .* leaves 1 driver\(s\) .*: extra/Y \(not in .*6_final\.odb: its wires unknown\)$", str(err.value))


# ---------------------------------------------------------------- (d) the log's reader

GOOD_LOG = """RIFT_ANNOTATION unannotated 2 partial 0
RIFT_UNANNOTATED unannotated t/LO no_net
RIFT_UNANNOTATED unannotated g5/Y unrouted spare 0
"""


def test_reader_of_the_log():
    assert clusters.read_annotation(GOOD_LOG, "log") == {"t/LO": "no net",
                                                         "g5/Y": "net spare has no routed wire, 0 loads"}
    damages = {
        "no count": (GOOD_LOG.splitlines(keepends=True)[1:], "no parasitic annotation count"),
        "short": (GOOD_LOG.splitlines(keepends=True)[:2], "reported 2 unannotated and 0 partially annotated "
                                                          "drivers, measure.tcl named 1"),
        "routed": (GOOD_LOG.replace("unrouted spare 0", "routed spare 3").splitlines(keepends=True),
                   "g5/Y (unannotated, routed spare 3) without parasitics, and the measurement went on"),
        "partial": (GOOD_LOG.replace("unannotated g5/Y", "partial g5/Y").splitlines(keepends=True),
                    "g5/Y (partial, unrouted spare 0) without parasitics"),
    }
    for name, (lines, says) in damages.items():
        with pytest.raises(clusters.ClusterError) as err:
            clusters.read_annotation("".join(lines), "log")
        assert says in str(err.value), (name, str(err.value))
