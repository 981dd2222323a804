# rift12t on OpenROAD-flow-scripts

`rift12t/` is an ORFS platform folder (use it as `PLATFORM_DIR`);
`designs/rift_shift/` is a test design for it (8-bit Johnson counter with
async active-low reset: 8 `dffr_1` and 1 `inv_1` after synthesis);
`designs/rift_lanes/` is the register-heavy design (128 flops,
`tests/cases/clusters/rift_lanes.v`) that `make clusters` runs with
`CLUSTER_FLOPS=0` and `=1` (reports/blocks.md); `designs/gcd/` is ORFS's own
gcd (RTL and the 1.1 ns sky130hd constraint read from `$FLOW_HOME`, sky130hd's
design knobs) that `make gcd` runs here and on sky130hd (reports/blocks.md).

Nothing from the kit or ORFS is copied here. The platform reads:
- the kit tech LEF `$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`,
- our `lef/rift12t.lef` (cells + `SITE rift12t_site`), `lib/rift12t__tt_025C_1v80.lib`,
- our GDS `build/gds/rift12t.gds` (`make gds` first),
- `$FLOW_HOME/platforms/sky130hd/sky130hd.lyt` (KLayout layer map for the GDS merge) and
  `$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules` (OpenRCX, sky130 metal stack).

Our own files: `config.mk`, `cells_adders.v` (ADDER_MAP_FILE: yosys'
`$fa` onto `fa_1`, or `ha_1` where an input is 0), `make_tracks.tcl` (kit tech-LEF pitches), `tapcell.tcl`
(`RIFT_TAPS=grid`, the default: `-distance 13.8`, taps 27.6 um apart in a row,
checkerboard; `RIFT_TAPS=reach`: no grid, and `reach_taps.tcl` runs after global
route and before the fillers, putting taps where the placed cells need them with
`rift/block/taps.py`), `pdn.tcl` (VPWR/VGND,
VPB->VPWR, VNB->VGND; met1 followpins 0.48 wide, met4 straps 1.6 wide, pitch 27.6),
`fastroute.tcl`, `setRC.tcl` (estimation RC from the tech LEF's own values).
`../measure.tcl` (slack and power at tt on the flat routed netlist with
its SPEF, failing when a driver with routed wires is left without
parasitics; core area and routed wires from the ODB) and
`../pwr_netlist.tcl` (the netlist with power pins for our block LVS, from
the flat DEF: the ODB of a hierarchical run would give submodules no power
ports) are read by `rift.block.clusters` and `rift.block.gcd`.
Synthesis: our tt Liberty only; `DONT_USE` the dual-edge flops; ties from
`tie_1`; `MIN_BUF` and ABC's driver `buf_1`; CTS `CTS_BUF_LIST` =
`clkbuf_2/4/8`; fill `decap_8/4`, `fill_2/1`; tap `tap_1`. No variable names
a hold buffer: the resizer picks among the buffers (`dlygate_1` included;
ORFS's input-port buffering takes it too, as it takes `clkdlybuf4s50_1` on
sky130hd).

## Run

```sh
make all                       # once, builds build/gds/rift12t.gds
make -C $FLOW_HOME \
  PLATFORM_DIR=$PWD/block/orfs/rift12t \
  DESIGN_CONFIG=$PWD/block/orfs/designs/rift_shift/config.mk \
  WORK_HOME=$PWD/build/orfs NUM_CORES=2
make orfs ORFS_DESIGN=gcd      # the same through the Makefile, any design folder here
```

Results, logs, reports and objects go to `build/orfs/{results,logs,reports,objects}/rift12t/rift_shift/base`.
Tests: `tests/test_orfs_lanes.py` (rift_lanes with `CLUSTER_FLOPS=1` and taps by reach: the
platform checks, the banks and the block sign-off) and `tests/test_gcd.py` (gcd with the tap grid and
block sign-off) run the flow in a tmp folder; both fail if `$FLOW_HOME`, default `/opt/orfs/flow`, has
no ORFS Makefile. rift_shift is no longer run in CI (`make orfs` still runs it).

## Measured (ORFS with OpenROAD 26Q2, Yosys 0.69, KLayout 0.30.8)

gcd (`make gcd`, reports/blocks.md): on rift12t 5531 um^2 of cells (fill
excluded) in a 8340 um^2 core, 523 instances, worst setup slack -1.243 ns at
1.1 ns, 0 route violations, block DRC 0/0, LVS match; on sky130hd 5211 um^2,
-1.531 ns. ORFS stages 266 s on rift12t, 378 s on sky130hd.

rift_shift:

- Full flow synth -> route -> finish -> GDS merge: 21.3 s wall from an empty WORK_HOME, NUM_CORES=2.
  The pytest: 24.1 s; 28.0 s pinned to 2 cores (`taskset -c 0,1`).
- Die 50.6 x 40.8 um, core 41.4 x 32.64 um (8 rows of 4.08 um, 90 sites).
- 115 instances: 8 dffr_1, 1 inv_1, 3 buf_4 (clock tree), 9 buf_1 (port buffers), 10 tap_1,
  84 fill/decap; design area 492 um^2 (36 % of core) without fillers.
- Detailed route 0 violations; antenna 0; setup/hold/slew/cap violations 0; worst setup
  slack 3.18 ns at 5 ns clock (tt 25 C), reg-to-reg hold slack 0.37 ns; IR drop 0.12 mV.
- Merged `6_final.gds`: all LEF cells found in our GDS. Kit KLayout deck
  (`sky130A_mr.drc`, feol/beol/offgrid on): 0 items. Magic `drc(full)` on the block: 0.

## Limits

- Combinational logic maps onto the gates (nand, nor, and, or, aoi, oai, xor,
  xnor, mux2, ha, fa and the drives): ORFS's gcd synthesizes, places, routes
  with zero violations and passes our block sign-off (`make gcd`,
  `tests/test_gcd.py`).
- No latch or clock-gate cell: `LATCH_MAP_FILE` and `CLKGATE_MAP_FILE` are unset on
  purpose, so a latch or `OPENROAD_CLKGATE` fails `check -assert -mapped`.
- `dedff_1`/`dedffr_1` are `DONT_USE` (dual-edge; dfflibmap ignores `clocked_on_also`).
- No ORFS DRC/LVS target (`KLAYOUT_DRC_FILE`, `KLAYOUT_LVS_FILE`, `CDL_FILE` unset; ORFS's
  own `make lvs` does not work as installed): the repository's block sign-off
  (`rift.block.clusters.signoff`) does DRC and LVS instead; no density fill.
- Timing is the tt corner only; `RIFT_SS_LIB` names the ss Liberty for manual STA.
- Taps: with `RIFT_TAPS=grid` ORFS's `tapcell` puts a fixed grid, 27.6 um apart in each
  row. `dffr4_1` (35.9 um) is wider than the 27.14 um gap between two tap columns (`dff4_1`
  fills it exactly), so a design that gets banks, by hand or from `cluster_flops`, sets
  `RIFT_TAPS=reach`: the taps then go in by latch-up reach after placement, as in the
  repository's own block flow (`make block`). `rift.block.taps` needs a free site within
  reach of all diffusion; `designs/rift_lanes` keeps one beside every cell
  (`CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1`), since runs of abutted flops left none.
- Banks: never chosen by synthesis (`dfflibmap` maps single-bit flops only); with
  `CLUSTER_FLOPS=1` OpenROAD's `cluster_flops` replaces neighbouring `dff_1`/`dffr_1` with
  the `ff_bank` cells after global placement (docs/flops.md, "Banks in a flow").
