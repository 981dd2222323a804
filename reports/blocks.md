# Blocks through ORFS

Written by `make clusters` (`python3 -m rift.block.clusters`) and `make gcd`
(`python3 -m rift.block.gcd`), which run OpenROAD-flow-scripts on the
`block/orfs/rift12t` platform and keep the figures in
`reports/blocks/<design>.json`, from which this file is rendered.
`make clusters` runs each of its designs twice, with `CLUSTER_FLOPS=0` and
`=1` (OpenROAD's `cluster_flops` after global placement, which puts the
`ff_bank` cells in: docs/flops.md); there taps go in by latch-up reach after
placement (platform `RIFT_TAPS=reach`), since `dffr4_1` is wider than the
gap of a fixed tap grid. `make gcd` runs ORFS's gcd on rift12t and on ORFS's
sky130hd platform at the same clock.

- Power and slack: OpenSTA inside openroad (`block/orfs/measure.tcl`) on
  the flat routed netlist `6_final.v` with its OpenRCX SPEF, tt Liberty,
  propagated clock, at the design's clock period. `6_final.odb` (with
  `OPENROAD_HIERARCHICAL=1` it keeps the module hierarchy, and timed
  itself it left drivers of routed nets crossing into or lying inside a
  module without parasitics: 64 of gcd's on rift12t) is read beside it
  for the core box and the routed wires:
  each driver OpenSTA reports unannotated is named with what the database
  says of it, and the measurement fails on one whose net has routed wires.
  *Clock power* is internal plus switching power with every data input
  still (`set_power_activity -activity 0`): the clock tree, the clock nets
  and the flops' clock pins. *Total power* sets every data input to 0.1
  transitions per clock period (`set_power_activity -input_ports ...
  -activity 0.1`), resets held inactive (activity 0, duty 1 for
  an active-low reset, duty 0 for an active-high one), and includes leakage. The *Clock group* is OpenSTA's own split (clock-tree
  cells and their nets only).
- Areas of the clustering runs are Liberty areas of the final netlist's
  cells (taps and fillers are not in it); flop bits count one per `ff`
  group and N per `ff_bank`. The gcd comparison takes ORFS's own final
  cell type report (`6_report.log`) without its fill cells (for rift12t
  fill and decap, both CORE SPACER), so taps and buffers count on both
  platforms alike.
- Sign-off is the repository's own (`rift.block.flow`) on the routed DEF:
  Magic `drc(full)` and the kit KLayout deck on the GDS merged from our
  Magic views, netgen LVS against the routed netlist with power pins, and
  the rail-fold proof.
- Run time is the sum of the ORFS stages' elapsed times on a shared
  machine: a loaded machine stretches it.

## gcd

OpenROAD-flow-scripts' gcd (`designs/src/gcd/gcd.v`: a 16-bit GCD unit) at the clock of its sky130hd constraint (`designs/sky130hd/gcd/constraint.sdc`: 1.1 ns), on rift12t (`block/orfs/designs/gcd/config.mk`, sky130hd's design knobs) and on ORFS's sky130hd platform with ORFS's own config.

| figure | rift12t | sky130hd |
|---|---|---|
| standard-cell area, fill excluded (um^2) | 5495.3 | 5211.2 |
| core area (um^2) | 7843.1 | 5540.3 |
| cell area over core area (%) | 70.1 | 94.1 |
| instances, fill excluded | 496 | 543 |
| flops | 35 | 35 |
| worst setup slack, tt (ns) | -1.327 | -1.670 |
| worst hold slack, tt (ns) | 0.534 | 0.582 |
| total power, data and register outputs at 0.1 (mW) | 4.963 | 6.202 |
| drivers without parasitics (measure.tcl fails on one with routed wires) | 5: 5 without a net, 0 on nets without routed wire | 5: 5 without a net, 0 on nets without routed wire |
| detailed-route violations | 0 | 0 |
| Magic drc(full) errors, merged GDS | 0 | not run |
| KLayout deck items, merged GDS | 0 | not run |
| netgen LVS | match | not run |
| rail-fold proof: rails joined only by name | 0 | not run |
| ORFS run time, sum of stages (s) | 339 | 173 |

| rift12t against sky130hd | value |
|---|---|
| standard-cell area ratio (x) | 1.055 |
| core area ratio (x) | 1.416 |
| instance ratio (x) | 0.913 |
| total power ratio (x) | 0.800 |
| worst setup slack, rift12t minus sky130hd (ns) | +0.343 |

Block sign-off (DRC, LVS, rail fold) is ours and applies to rift12t cells only. Tools: OpenROAD 26Q2, Yosys 0.69+post.

## gcd_clusters

OpenROAD-flow-scripts' gcd (a 16-bit GCD unit) as `make gcd` runs it on rift12t (`block/orfs/designs/gcd/config.mk`: sky130hd's knobs, its 1.1 ns clock), with taps by reach for the banks (`block/orfs/designs/gcd_clusters/config.mk`). Its registers have an enable, which yosys maps to a D flop behind a mux on rift12t; the 1.1 ns clock is not met on rift12t with or without clustering (see the gcd section), so setup slack is a figure here, not a target; power with data and register outputs at the activity below.

| figure | CLUSTER_FLOPS=0 | CLUSTER_FLOPS=1 |
|---|---|---|
| flop bits, synthesized | 35 | 35 |
| single-bit flops after clustering | 35 | 35 |
| bank bits left unconnected (D floating) | 0 | 0 |
| flop bits in banks (%) | 0.0 | 0.0 |
| clock sinks | 35 | 35 |
| CTS buffers | 5 | 5 |
| CTS dummy loads | 2 | 2 |
| clock power, data still (mW) | 4.1653 | 4.1653 |
| clock tree power, OpenSTA Clock group (mW) | 1.4624 | 1.4624 |
| total power, data activity 0.1 (mW) | 5.0635 | 5.0635 |
| flop area (um^2) | 1460.2 | 1460.2 |
| cell area, no taps or fillers (um^2) | 5422.1 | 5422.1 |
| tap cells | 89 | 89 |
| worst setup slack, tt (ns) | -1.78 | -1.78 |
| worst hold slack, tt (ns) | 0.59 | 0.59 |
| drivers without parasitics (measure.tcl fails on one with routed wires) | 4: 4 without a net, 0 on nets without routed wire | 4: 4 without a net, 0 on nets without routed wire |
| detailed-route violations | 0 | 0 |
| Magic drc(full) errors, merged GDS | 0 | 0 |
| KLayout deck items, merged GDS | 0 | 0 |
| netgen LVS | match | match |
| rail-fold proof: rails joined only by name | 0 | 0 |
| ORFS run time, sum of stages (s) | 93 | 76 |

With clustering: clock power +0.0 %, flop area +0.0 %, total power +0.0 %, cell area +0.0 %. Tools: OpenROAD 26Q2, Yosys 0.69+post.

## rift_lanes

Two 16-lane, 4-stage pipelines on one clock (64 D flops, 64 with asynchronous reset, 32 inverters): `tests/cases/clusters/rift_lanes.v`.

| figure | CLUSTER_FLOPS=0 | CLUSTER_FLOPS=1 |
|---|---|---|
| flop bits, synthesized | 128 | 128 |
| single-bit flops after clustering | 128 | 96 |
| 2-bit banks | 0 | 16 |
| bank bits left unconnected (D floating) | 0 | 0 |
| flop bits in banks (%) | 0.0 | 25.0 |
| clock sinks | 128 | 112 |
| CTS buffers | 17 | 9 |
| CTS dummy loads | 14 | 7 |
| clock power, data still (mW) | 1.6095 | 1.3367 |
| clock tree power, OpenSTA Clock group (mW) | 0.7640 | 0.5072 |
| total power, data activity 0.1 (mW) | 1.7384 | 1.4647 |
| flop area (um^2) | 4083.9 | 3933.8 |
| cell area, no taps or fillers (um^2) | 5840.6 | 5465.2 |
| tap cells | 147 | 135 |
| worst setup slack, tt (ns) | 2.60 | 2.62 |
| worst hold slack, tt (ns) | 0.33 | 0.33 |
| drivers without parasitics (measure.tcl fails on one with routed wires) | 14: 14 without a net, 0 on nets without routed wire | 7: 7 without a net, 0 on nets without routed wire |
| detailed-route violations | 0 | 0 |
| Magic drc(full) errors, merged GDS | 0 | 0 |
| KLayout deck items, merged GDS | 0 | 0 |
| netgen LVS | match | match |
| rail-fold proof: rails joined only by name | 0 | 0 |
| ORFS run time, sum of stages (s) | 53 | 63 |

With clustering: clock power -17.0 %, flop area -3.7 %, total power -15.7 %, cell area -6.4 %. Tools: OpenROAD 26Q2, Yosys 0.69+post.
