# The demo block

Written by `make block` (`python3 -m rift.block.flow`) from the figures in `reports/block.json`; `tests/test_block.py` holds a fresh run to them. The routed `rift_demo` at a 4 ns clock, timed by OpenSTA on its OpenRCX SPEF at each Liberty corner; a ratio is the worst pin's slew or capacitance over its limit (1 or less meets it). Tools: OpenROAD 26Q2, Yosys 0.69+post, OpenSTA 3.1.0.

| figure | value |
|---|---|
| die width (um) | 98.79 |
| die height (um) | 98.79 |
| cell area, OpenROAD's design area (um^2) | 2629.0 |
| utilisation (%) | 36.0 |

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| worst setup slack (ns) | 1.177 | 0.719 | 1.196 |
| worst hold slack (ns) | 0.302 | 0.401 | 0.196 |
| worst slew over its limit | 0.531 | 0.915 | 0.390 |
| worst capacitance over its limit | 0.811 | 0.808 | 0.810 |
| drivers without parasitics, none with routed wires | 5 | 5 | 5 |

Drivers OpenSTA left without parasitics (`block/sta.tcl`), with what the routed DEF holds of each; the sign-off fails on one whose net has routed wires:

- tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95: `VGND` (supply net VGND (USE GROUND), not extracted), `VPWR` (supply net VPWR (USE POWER), not extracted), `clkload0/Y` (no net), `clkload1/Y` (no net), `clkload2/Y` (no net)
