    make          # build the library: makes .venv from /usr/bin/python3 (which has klayout.db) and installs pytest
    make check    # run every check (pytest: DRC, LVS, port order, XOR, views, faults, simulations)

CI time (`.ci/run` runs `make check`; CI keeps only the tail of its output,
so `.ci/run` prints the failed tests and pytest's closing line again after the
list of figures not yet met), measured 2026-12-18 on fresh clones with
`CI=true` and the filed cases beside them, pinned to two cores (`taskset -c
0,1`; the other six idle), on two hosts of this kind:

- host A: 40ed3d4, `make` 31 s, `.ci/run` 21 min 12 s (1439 passed, exit 0;
  37.8 min of CPU); aac2664 (only the README changed), 22 min 5 s (39.1 min
  of CPU); f42e1b6 (three review changes of no behaviour), `make` 29 s,
  22 min 48 s (40.4 min of CPU). Stages of the first: sign-off 356 s, the
  Liberty tests 221 (the sample 109 units), the record's re-simulation 141,
  the flop simulations 133 + 120, the logic simulations 62, the kit's same
  bench 51; gcd, rift_lanes and the demo block ran beside them in the
  background (207, 239 and 229 s) and their tests waited 0 s.
- host B, slower and not steady: 28b1554 (only the README changed since
  f42e1b6), `make` 62 s, `.ci/run` 44 min 55 s (1439 passed; 81.2 min of user
  CPU); b75c0f3 (the outcome printed again, one pytest base folder), `make`
  72 s, `.ci/run` 55 min 16 s (1441 passed; 99.1 min of user CPU): sign-off 720 s,
  the extracted flop simulations 663, the Liberty tests 540, the schematic
  flop simulations 324, the record's re-simulation 304; the flows 785, 551
  and 743 s in the background, their tests waited 0 s; 4e8464b (pytest
  pinned, the README), `make` 76 s, `.ci/run` 53 min 55 s (1441 passed; 97.2
  min of user CPU). Unpinned on its eight cores, 28b1554 took 23 min 27 s.

Every commit costs the same: nothing CI runs is chosen by the commit
(`rift.checks.sample`). What a run costs is the host's: host B took 1.97 to
2.42 times host A's time for the same code. The commit issue 29 measured
(9865e29, 247 commits, sample slot 37) took 95.1 min on two idle cores of a
third host and 39 min 9 s on host A, so that host was 2.43 times slower than
A, as slow as host B at its slowest. On such a host the code of today takes about
55 minutes: inside the 60-minute budget with about 5 to spare, not well
inside it. The budget holds on a host up to 2.6 times slower than host A
(60 / 22.8), not beyond. CI's own machine ran the landing of 9865e29 in 44 min 9 s (2649
s), 1.13 times host A's 39 min 9 s.

# rift-banks: the rift12t library for SkyWater SKY130

rift12t is a 12-track (4.08 um) standard-cell row for sky130A with its own SITE
(`rift12t_site`, 0.46 x 4.08 um) and support cells, built to carry area-lean
flip-flop banks. Every number lives in one rule table, `rift/rules/table.py`;
`docs/template.md` is generated from it.

Needs: magic, netgen, klayout, ngspice on PATH and `PDK_ROOT` with `sky130A`
(`PDK=sky130A`). Python: the system `/usr/bin/python3`, whose `klayout.db`
(0.30.x) the venv reuses; `requirements.txt` adds pytest only, pinned to the
version every run in this README was measured with (9.2.0), so a CI machine
building its venv later gets the same runner.

A wrong `PDK` or `PDK_ROOT` (a kit name not under `PDK_ROOT`, or a folder
there that is not an open_pdks sky130 kit) ends every command that reads
the kit, and the ORFS platform folder, before it reads anything else: one
line naming the folder, e.g. `error: /opt/pdk/nokit: PDK directory missing
(check PDK_ROOT and PDK)`, exit status 1 or 2, nothing written (under
`make`, make adds its own `make: *** [...] Error 2` line). `PDK` unset or
empty means `sky130A`; `PDK_ROOT` has no default (`error: PDK_ROOT:
PDK_ROOT not set ...`). `tests/test_nokit.py` holds this for every such
command with `PDK=nokit`, and a scan of `rift/` fails when a new command
that reaches the kit is not in its list.

## Using the library today
The library has inverters and buffers (`inv_1/2/4/8`, `buf_1/2/4/8`), clock
buffers (`clkbuf_2/4/8`), a hold-fix delay gate (`dlygate_1`), logic gates
(`nand2_1/2`, `nand3_1`, `nor2_1/2`, `nor3_1`, `and2_1`, `or2_1`,
`aoi21_1`, `oai21_1`, `aoi22_1`, `oai22_1`, `xor2_1`, `xnor2_1`, `mux2_1`),
a half and full adder (`ha_1`, `fa_1`), flip-flops and their banks
(`dff_1`, `dff2_1`, `dff4_1`, `dff8_1`, `dffr_1`, `dffr2_1`, `dffr4_1`,
`dffr8_1`), enable flops and their banks (`edff_1`, `edff2_1`, `edff4_1`,
`edff8_1`: Q holds while DE is low), dual-edge
flops (`dedff_1`, `dedffr_1`) and row cells (tap, fill, decap, tie, antenna
diode). yosys synthesizes ordinary RTL onto the row alone, and
OpenROAD-flow-scripts runs a design through to a routed block on the
`block/orfs/rift12t` platform (`make gcd`, below).

yosys maps plain `always` registers onto `dff_1` and `dffr_1` one bit at a
time, and registers with an enable (`always @(posedge clk) if (en) q <= d;`)
onto `edff_1`: yosys 0.69's `dfflibmap` takes an enable flop whose
`next_state` is `(D&DE)|(IQ&!DE)`, so no mux is left in front of a `dff_1`.
The banks come in two ways: OpenROAD's `cluster_flops` merges
neighbouring single-bit flops into them after placement (the Liberty
describes each bank as an `ff_bank`; `make clusters` measures it on a register-heavy design, `reports/blocks.md`;
today it takes few, since OpenROAD 26Q2 weighs a bank by its leakage per
bit and the two-tier banks leak about as much per bit as the single-bit
flops), or a designer
instantiates them by name, as the demo block `tests/cases/block/rift_demo.v`
does (`rift12t__dff4_1 bank_b (.CLK(clk), .D0(...), ... .Q3(...));`).
`cluster_flops` never merges `edff_1` into the enable banks: it counts DE as a
second data pin (docs/flops.md, "Banks in a flow"), so those are
instantiated by name. The dual-edge flops are `dont_use` for mapping. Pin names and order are in each
cell's datasheet.

The outputs a flow reads, all generated and committed:

| what | where |
|---|---|
| Liberty, one per corner (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95) | `lib/` |
| LEF abstracts with the `rift12t_site` SITE | `lef/rift12t.lef` |
| Verilog models, one per cell and `rift12t.v` of all | `verilog/` |
| per-cell sign-off, area, kit comparison, fault reports | `reports/` |
| one datasheet per cell (function, pins with capacitance and drive, size, devices, timing, energy, sign-off) | `docs/cells/` |

GDS and Magic views are built by `make` into `build/` (not committed).

## Where things are
| folder | concern |
|---|---|
| `rift/rules/` | the rule table: sky130 rules by manual name, the rift12t template, derived numbers |
| `rift/layout/` | the cell vocabulary (`describe.py`), geometry from the table (`geometry.py`), GDS writer |
| `rift/cells/` | one file per cell family: `logic.py` (inv, buf), `gates.py` (nand, nor, and, or, aoi, oai), `drives.py` (inv_4/8, buf_2/8, clkbuf, dlygate), `arith.py` (xor2, xnor2, mux2, ha, fa), `support.py` (tap, fill, decap, tie, diode), `flops.py` (dff, dffr and their banks), `enable.py` (edff and its banks: the dff bits behind a clock gate), `dual_edge.py` (dedff, dedffr); `columns.py` lays a cell's nfet and pfet rows column by column at the spacings the rule table allows |
| `rift/views/` | view writers: Magic (.mag via Magic Tcl), LEF, Verilog, template document; `committed.py` compares the committed views with a fresh generation |
| `rift/checks/` | DRC, LVS, port order, XOR, abutment arrays, sign-off, parasitic extraction, simulations, kit XOR |
| `rift/report/` | reports built from the views and the kit's files: area, kit comparison, datasheets (`docs/cells/`), the unmet list, the README's figures (`readme.py`) |
| `block/`, `rift/block/` | the block flow: yosys, OpenROAD, STA, Magic and netgen Tcl scripts (`block/`), their driver, tap placement and the rail-fold proof (`rift/block/`); `block/orfs/` an OpenROAD-flow-scripts platform folder |
| `schematics/` | hand-written SPICE schematics, one per cell |
| `lef/`, `verilog/` | generated views, committed; `make` regenerates them, and `make check` compares them (with `docs/template.md` and `docs/cells/`) with a fresh generation without rewriting them |
| `reports/` | per-cell sign-off reports (`make report`) |
| `tests/` | pytest suite; `tests/cases/` holds inputs the project writes, `tests/fixtures/shared/` a copy of the cases filed with the issues (CI reads `../shared/cases` itself) |

## Targets
`all` (gds, mag, lef, verilog, docs, datasheets), `gds`, `mag`, `lef`, `verilog`, `docs`,
`datasheets` (after `lef`, whose sizes they quote), `views-check` (the committed views against a fresh generation, below),
`drc`/`lvs`/`signoff` (one sign-off run: both DRC decks between taps, strict
LVS, port order, labels, XOR, abutment array), `sim` (support cells, and every
flop against its Verilog model on the schematic and on the RC extraction at tt
and ss), `kitxor` (no cell equals a sky130_fd_sc_hd cell), `report` (per-cell
reports, `reports/area.md`, `reports/compare.md`, `reports/extraction.md`: the extraction mode, RC, RC-signals or C, each cell reaches per corner), `block` (the demo block below), `orfs` (ORFS on `block/orfs/rift12t` with one design of `block/orfs/designs`: `make orfs ORFS_DESIGN=gcd`, `rift_shift` by default), `clusters` (ORFS with and without OpenROAD's flop clustering on a register-heavy design and on gcd, with block sign-off: `reports/blocks.md`), `gcd` (ORFS's gcd on rift12t and on sky130hd, below), `check` (builds only `gds` and `mag` into `build/`, never runs `all`, so it reads the committed views as users receive them; of the committed files it writes only `reports/faults.md` after a full passing run and `reports/unmet.md`), `clean`. `lib` characterizes the Liberty views (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95), only the cells whose inputs moved (`make lib FULL=1`: all of them; see "The Liberty and what CI proves about it"). `libcheck` simulates every entry of the committed Liberty files with a checker that shares no code with the characterizer and records it (`reports/liberty_sim.tsv`, `reports/liberty_sim.md`; hours of CPU), which CI then holds the files to. `kitlib` characterizes the kit's own comparison cells on the same benches and models (`lib/kit/`), and `crosscheck` our flops' clock-to-Q on the kit's combined model set (`lib/crosscheck/`); `reports/compare.md` reads both.
GDS, Magic views and every extraction stay in `build/`, never in git.

How the sign-off spends its time (issue 29). The kit KLayout deck checks
every cell's between-taps placement in one run: the placements are set side
by side 18.9 um apart (three times the deck's farthest rule, dnwell.2's
6.3 um, read from the deck), and each marker goes back to the placement a
run on that placement alone would name it for; Magic checks each placement
from a file of its own. The abutment array is checked in as many parts of
whole rows as there are jobs, each part starting on an N row and holding
the first row of the next, so every in-row and every row-to-row abutment
of the whole array is drawn in some part. `tests/test_signoff_split.py`
holds both: damages in a cell, in the tap and in a placement give the same
markers in the one run as in runs of their own, and the parts hold every
abutment pair of the whole array. Measured on two cores: the sign-off of
50 cells 197 s wall, 376 s CPU (was 330 s, 614 s).

Committed views. `python3 -m rift.views.committed [--root DIR]` (`make
views-check`) generates the LEF, the Verilog models (each cell's and
`rift12t.v`), `docs/template.md` and every `docs/cells/*.md` afresh into a
temporary folder, with the writers `make` runs; the datasheets are built
from DIR's Liberty files, sign-off reports, schematics and `docs/flops.md`,
and take sizes from the fresh LEF. It prints one line per committed file
that differs (the first differing line, with its LEF macro and pin, Verilog
module or heading), is missing or is extra, and exits 1; it exits 0 when
all are equal and 2 on bad input. `make check` runs it through
`tests/test_views.py` and `tests/test_datasheets.py`: on the tree, and on a
copy of the tree (git ls-files, not regenerated) with each damage of the
filed case `c-views` applied, which must fail naming that file alone; a
test reading `make -n all` fails when a writer of a committed view is not
covered. Measured on two cores: 3.3 to 4.9 s per comparison.

## The Liberty and what CI proves about it
`make lib` runs `python3 -m rift.char.run --reuse lib`: every cell is
extracted (about 2 s each) and, for each corner, the digests of what its
characterization depends on are computed (`rift/char/inputs.py`): the
canonical parasitic netlist and its extraction mode; the cell's description
less its drawing fields, and its flop model; the corner; every public value of
`rift/char/settings.py`; the model lines and the text of every model file they
include, include by include; the source of every rift module in the import
closure of `rift/char/cell.py` (derived from the imports at run time, not
listed by hand; `rift.cells`, the settings and the netlist writer are hashed by
value instead); and `ngspice -v`. They are recorded as one comment at the top
of each cell group, `/* rift_inputs netlist=... cell=... corner=... settings=...
models=... code=... tools=... text=... */`, where `text` is the digest of the
rest of the group. A cell and corner whose recorded digests all equal the
current ones, and whose text matches its own digest, keeps its committed text;
every other is characterized and the run says which input moved. So changing
one cell's view costs that cell; a change to the characterizer's code, the
settings, the models or ngspice costs everything. `make lib FULL=1` (or
`--full`) characterizes every cell.

A full regeneration is too slow for CI: `make lib FULL=1 JOBS=8`, measured
2026-12-17 on eight cores shared with another run (load 15 to 23), took
27.6 min wall; its units' own times add up to 12,540 s, of which the flops
are 98 %: `edff8_1` 900 to 1240 s per corner, `dffr8_1` 640 to 880,
`dffr4_1` 290 to 410, `dff_1` 30 to 39, a logic cell 0.2 to 22 s. On CI's
two cores that is well over an hour, against a 60-minute budget of which
sign-off, simulations and the blocks take about 14 (846 s on two quiet
cores: sign-off 188 s, gcd 147, the demo block 143, the flop simulations
119 + 110, rift_lanes 107, the logic simulations 32). `tests/test_liberty.py` therefore proves instead:

- (a)(i) the committed files are what `make lib` would leave now: every cell
  is extracted afresh and its digests at every corner must equal the recorded
  ones, and every group's text its `text` digest; the library header is what
  `rift.char.liberty` writes and the cells are exactly the library's, in order.
  A view, description, setting, model file, characterizer source line or
  ngspice version changed without `make lib`, or a number edited by hand,
  fails, naming the file, the cell and the input.
- (a)(ii) the recorded text is what the code produces: the same units on
  every run, whatever the commit (`rift.checks.sample`, read by the tests
  and by "Figures" below: every cell that is not a flop at every corner, and
  `dff_1` at tt), are characterized from scratch and must equal the
  committed groups byte for byte. Nothing CI judges is chosen by the
  commit's count or id: a rotation by commit count did, so one tree passed
  or failed by how many commits preceded it (issue 28). The filed case
  `c-rotation` (nand3_1 tt `cell_rise [1,1]` 0.1502 -> 0.154706 ns, its text
  digest rewritten, inside every tolerance but this one) fails the sample,
  and a test finds the same selection in a clone at its own commit count,
  after one empty commit, in a shallow clone and in a copy with no
  repository. The 41 other flop units (the banks, the reset, enable and
  dual-edge flops, dff_1 at ss and ff) are not characterized in CI: they
  cost 31 to 1240 s each on one core (about 12,200 s of the 12,540 s the
  units of the last full regeneration took, below), so a
  number of theirs edited with its text digest rewritten is caught only if
  it is the spot entry (d) or leaves the independent record's tolerance
  (f); within it, only a full regeneration sees it (`python3 -m
  rift.char.run --mag build/mag --out DIR --full`, then compare DIR with
  `lib/`).
  (a)(i) and (a)(ii) prove that the files are what the characterizer
  writes, not that what it writes is right: a fault of the characterizer
  or its writer is reproduced by both. (f) is what holds every entry to a
  simulation the characterizer has no part in.
- (d) every cell with a timing arc at every corner: one delay re-simulated by
  an independent deck (steps of at most 10 ps: within 0.82 % of a 2 ps run
  on every cell and corner, measured) agrees within 10 %, and at dff_1 tt the entry written
  as 1.09 or 0.91 of that simulation passes, as 1.11 or 0.89 fails (the
  filed case `c-gates`); (e) the same entry halved fails it, for every cell
  and corner.
- (f) every Liberty entry type of every cell at every corner against a
  simulation that shares no code with the characterizer
  (`rift/checks/liberty_sim.py`; a test checks that it loads nothing of
  `rift.char`): its own sources, `.meas` lines and sequences on the cell's
  own Magic RC extraction, VPWR and VPB on one supply, and every definition
  (thresholds, units, the 10 % push-out of a constraint) read from the
  Liberty header. Compared: clock-to-Q (and clear) delays and transitions,
  and every logic arc's four tables (each edge after a long rest and one
  settle after the pin's last edge, the worse), at every point of each
  table; setup, hold, recovery and removal (each in both histories the
  header leaves open: the clock still or running while RESET_B is low)
  and an enable flop's DE setup and hold, rise and fall, at every point, by
  bisection to 5 ps; the minimum pulse widths at both points; every input's
  rise and fall capacitance, its plain `capacitance` (against the span of
  the two) and its own internal power for each `when` (at the first slew);
  the arcs' internal power, the clear arc's included (at the middle
  point); leakage per state and in total, a support cell's too (tap, fill,
  decap, tie, and diode_2's pin). Tolerances: delay 2 ps + 4 %, transition
  2 ps + 5 %, constraint and pulse width 10 ps + 5 %, capacitance 5 %,
  leakage 1e-4 nW + 10 %, arc power 1 fJ + 10 %, pin power 0.2 fJ + 10 %.
  `make libcheck` simulates all of it into a record,
  `reports/liberty_sim.tsv`, saved cell by cell (summary and coverage:
  `reports/liberty_sim.md`), which holds with each cell and corner the
  digests of what the simulation read (the checker's code, ngspice and
  Magic, the kit's models, the cell's Magic view and description, the
  header's conditions). `tests/test_liberty_types.py` then, on every run:
  (i) holds every committed Liberty file to the record (`python3 -m
  rift.checks.liberty_record check` prints every problem): it fails when a
  record is older than any of its inputs, when a recorded simulation
  failed, when a file lacks a recorded entry or has moved an index, when a
  table or group no recorded entry reaches, and on every value off its
  simulated one by more than its tolerance, except an entry `targets.toml`
  names by cell, corner and entry, which is a row of `reports/unmet.md`
  instead (no release while one stands; at dff_1 tt, the filed case's
  cell, nothing is excepted); a cell and corner not recorded is counted by
  one figure there. So a characterizer or writer fault that moves any
  recorded entry off its simulation, in any cell at any corner, fails CI
  until it is mended or named in `targets.toml`, and a figure there that
  names an entry which agrees fails too; a problem names the file, cell,
  pin, group, table and index; (ii) simulates again every recorded job of
  the same two units on every run (`dff_1` tt and
  `inv_1` tt, `rift.checks.sample`; their jobs and recorded seconds are in
  "Figures"; every other job is simulated only by `make libcheck`) and
  requires each entry within half its tolerance of the recorded value, and
  the Liberty held to it as in (i);
  (iii) judges every group in the filed case `c-libtypes` against the
  record of its own cell and corner, refused if that record is not fresh:
  a committed group agrees in every entry (but those named as in (i)); a
  damaged one must fail, and only at entries the damage moved against the
  committed library (the filed one, hold_rising's tables exchanged, fails
  at its `hold_rising rise_constraint` and `fall_constraint` entries), and
  the filer's own figures (its `expected.toml`) agree with the recorded
  simulation; (iv) on copies of the committed files: the issue's writer
  fault (every hold group's rise and fall tables exchanged) makes a
  problem at every recorded flop and corner and nowhere else, every
  recorded entry doubled or halved is caught (those within the tolerance's
  absolute floor of zero are listed), every timing table written
  transposed is caught where two of its entries so exchanged differ by
  more than twice the tolerance, each rise/fall pair of dff_1's tables
  exchanged, setup for hold and a cell_rise entry replaced by cell_fall
  fail, and a record out of date (a cell's view, the checker's code, a
  table's index, a missing cell, an unreached table) fails saying what
  moved; (v) `reports/liberty_sim.md` is what the record gives from the
  committed files. A constraint is searched first between the table's
  value and its tolerance either side, and where that bracket holds a
  crossing of the criterion, that crossing is the simulated value
  (docs/liberty_check.md).

What (f) holds and what it does not, measured (docs/liberty_check.md,
sections 5 and 6): `make libcheck` recorded 141 of the 150 cells and
corners (15,947 entries compared; 15.9 job hours, run in parallel
parts on eight cores). Not recorded: dff8_1 and edff8_1 at every corner
and dffr8_1 at ss and tt, the 8-bit banks, whose record was not run in
this change's time (dffr8_1 at ff alone took 8,566 s of simulation), and
dffr_1 at ss, whose middle-point delay deck (1 ps steps, the clear arc's
energy now measured in it) ran past the checker's 900 s deck limit twice,
once on a quiet machine (529 s before that energy was added); one figure
of `reports/unmet.md` counts them. In what is recorded every
clock-to-Q delay and transition, every pin capacitance, every arc and
clock power and every leakage agrees, the support cells' included; 22
entries do not, each named in `targets.toml` and so a row of
`reports/unmet.md`, none at dff_1 tt:

- 9 DE setup and hold entries of the enable flops at [0,1] (clock slew
  0.02 ns, DE slew 1 ns), 26 to 77 ps short: the characterizer's 20 ps
  trial steps; with 1 ps steps its trial and the checker's find the same
  roots (edff2_1 ff setup: 0.3656 ns both, committed 0.2955).
- 3 recovery and setup entries of dedffr_1 at ss and dffr_1 at ff, 14 to
  41 ps short: at dedffr_1 ss the characterizer's search stops inside its
  8 mV margin band on a flat margin, with the deck's previous trial before
  it (likely, not proven); dffr_1 ff not diagnosed.
- 5 logic delays at ss, [2,0], 5 to 6 % short (nand3_1 A: 0.2596 ns
  against 0.2754): the characterizer times each edge one settle after the
  pin's last edge, when the floating stack nodes stand elsewhere than
  after a rest, so its delay is not the worse of the two histories
  (shown on nand3_1); 3 more delays of xnor2_1 ss and xor2_1 ff, not
  diagnosed.
- inv_2 tt `fall_transition [2,0]` (0.1187 ns against 0.1085): the
  characterizer's delay decks take steps up to 200 ps, too long for an
  output edge in the middle of a slow input ramp (its own deck: 0.1094 at
  20 ps, 0.1084 at 2 ps).
- oai21_1 ss B1's own rise energy, 0.56 fJ off against 0.558.

Mending the characterizer (trials near a root in 1 to 2 ps steps, delay
decks in 10 ps steps, both histories) is a regeneration and a new record,
not done in this change.

So in CI (f) proves that the record is current and that every recorded
entry of the library agrees with it but the 22 named ones; a fault that
moves any other entry fails CI, and so does a damaged group in the filed
case at any recorded cell and corner (tried on copies: dffr2_1 ss with its
setup tables exchanged, dedffr_1 tt with recovery and removal exchanged,
edff_1 ss with its D and DE hold tables exchanged, inv_2 ff with its rise
transitions doubled: each failed at the entries it moved and nowhere
else, and the committed groups of dedffr_1 tt, dffr2_1 ss and nand2_1 tt
passed).

What (f) found and what was mended: the characterizer integrated a pin's
charge, and the supply's energy, as a trapezoidal sum over ngspice's
printed points, which misses the backward-Euler steps ngspice takes at
every source breakpoint (dff_1's D fall capacitance at ss 1.630 fF
committed, 1.836 fF simulated; 54 of 127 pins at ss had rise and fall
capacitance more than 5 % apart, 1 now): it now reads ngspice's own
integral of the source current. Its constraint trials ran in steps of up
to 200 ps (dffr8_1's ss setup 0.242 ns against 0.274): they now take steps
of at most 20 ps, which is still not converged where a latch resolves
slowly (the DE entries above). The checker's own faults, each found by a
disagreement that was its own and mended: a zero-ohm tap short read as
ngspice's 1e-12 ohm (82 uA of false supply current, dffr8_1 ff), now 1
milliohm; output edges of 10 ps in 10 ps steps (and2_1 ff fall_transition
[0,0] 0.01339 ns against 0.01071 at 2 ps), now 5 ps; one history where the
library leaves two open (a logic edge after a rest or a toggle; the
clock still or running under RESET_B: dedffr_1 tt recovery [1,1] -0.110
ns against -0.090 in the other history), now the worse of both; leakage
held to 10 % with no floor (18 states of 1e-6 to 7e-5 nW, neither
simulation's resolution), now 1e-4 nW + 10 %. Not compared: an internal
power table at its other points, and `rift_output_capacitance` (its own AC
bench in `tests/test_liberty.py`).

What it does not prove: that the numbers of a flop unit outside the sample
are what the code would produce today, beyond its spot delay and the
independent record's tolerance. That is exact only under the assumption the
digests encode -- same inputs, same bytes -- and CI re-tests it on the
sample alone. Not caught outside the sample: nondeterminism or a host
difference that changes a result (Python, the CPU's floating point,
ngspice's system `spinit`, none of which is hashed), and a hand edit that
also rewrites the record's `text` digest. Such an edit of the spot entry is
still caught by (d), and of any entry (f) compares by (f)(i) once it leaves
its tolerance (`test_edit_outside_the_sample` shows both, with a transition
20 % slow); an edit at a table point (f) does not compare, or within its
tolerance, is not caught in CI. The digests are no protection against
someone who means to forge them.

Cost in CI, measured 2026-12-17 with `taskset -c 6,7` (the other six cores
busy with other runs): the extraction of every cell and the digest check
about 33 s; the sample, 109 units, 95 s (188 s of ngspice CPU), the same on
every run (90 s, 178 s of CPU, in `.ci/run` on two quiet cores of host A,
top of this README; 245 s, 479 s of CPU, on host B at its slowest); against 27.6 minutes for a regeneration on eight busy cores
(`make lib FULL=1 JOBS=8`). The rotation it replaces cost 133 to 889 s by
the commit's slot (889 s for `edff8_1` ss, measured on the commit before).

## The demo block
`make block` runs `python3 -m rift.block.flow`: `tests/cases/block/rift_demo.v`
(a Johnson counter, a pipeline through every flop family, a registered
4-bit adder and one output per gate function, using every rift12t cell) is
written as RTL and synthesized by yosys on our tt Liberty: `extract_fa` and
the ORFS platform's adder map put the adder onto `ha_1`/`fa_1`, `dfflibmap`
the always-block registers onto `dff_1`/`dffr_1`, ABC each gate function onto
its cell (`tests/test_block.py` checks that the RTL names none of the gates
and the netlist holds each). Banks, dual-edge flops, drive strengths, the
delay gate, the tie and the diode stay instantiated by name, since no mapper
picks them. It is placed and routed by
`openroad -exit -no_init block/pnr.tcl` (floorplan on `rift12t_site`, pdngen
met1 followpins and met4 straps, placement, CTS with our clock buffers (`clkbuf_2/4/8`), antenna
repair with `diode_2`, taps, fillers and decaps, detailed route), timed by
OpenSTA on the OpenRCX SPEF at tt, ss and ff, merged with the cells' layout by
Magic and checked: Magic drc(full) and the kit KLayout deck on the merged
GDS, netgen LVS against the P&R netlist with power pins (a netgen setup that
knows our fill and tap cells is written at run time), and the rail-fold proof
(`rift/block/railfold.py`, after shared/references/002): every VGND/VPWR(_N)
node at any depth must land on the top-level rail through li1, metal and
contacts, with taps erased so a rail fed only through the well does not
count. A copy of the block with one VGND rail's vias removed must fail that
proof, naming each cell by its path. The LVS extraction and the proof's run
as two Magic processes at once (`block/magic_block.tcl`, `STAGE=lvs` and
`STAGE=proof`; 33 and 35 s each for gcd, one after the other before) with
Magic's file locking off, since Magic opens a view another process holds
read-only and the proof's erase then does nothing; the proof stops, naming
the view, on one it cannot edit (`tests/test_block.py`, seen failing with
locking left on and `inv_1` held by a second Magic). Taps are placed by latch-up reach
(`rift/block/taps.py`) rather than OpenROAD's fixed tapcell grid, because
`dffr4_1` and `dffr8_1` are wider than the tap pitch; placement keeps a free site right of
every cell so a tap always fits within reach.

The block registers its input word through the 8-bit banks (`dff8_1`, then
`dffr8_1` onto the port `wide`), and has an enable register (`edff_1`
through `dfflibmap`) and the three enable banks by name onto the port
`held`, loading while the input `en` is high. The core is placed at 30 %
(`BLOCK` in `rift/block/flow.py`) so that a row is wider than `dffr8_1`.
Its measured die, cell area (OpenROAD's design area), slacks and limit
ratios at every corner are in "Figures" below and in `reports/block.md`,
which `make block` writes from `reports/block.json`; `tests/test_block.py`
holds every fresh run to that data within stated tolerances (area and die
2 %, utilisation 1 point, slack 0.05 ns, slew and capacitance ratios 0.05),
so the figures cannot drift from what the flow does.

The block promises a 4 ns clock at tt, ss and ff, with a fifth of the
period for the inputs and outputs, inputs driven by `buf_1` (pin X) and 5 fF
on every output (`block/rift_demo.sdc`). STA on the extracted SPEF must meet
setup and hold, and every pin's maximum transition (1 ns) and maximum
capacitance, at all three. The promise is data (`block/rift_demo.spec.toml`),
kept apart from what the flow runs on (`BLOCK` in `rift/block/flow.py`, the
SDC). After each STA run, OpenSTA writes back the constraints it applied
(`write_sdc`), the Liberty file it read and the slew limit in force on every
pin; `rift.block.flow.spec_problems` compares them with the promise, and
`make block` and `tests/test_block.py` fail on any difference (a 40 ns
clock, I/O delays of a tenth, a missing corner, another RC model and a tt
Liberty read at ss are each tried on the routed block). The promise names
the clock mode too: the routed block is signed off on its propagated clock
tree, so a clock the written-back constraints leave ideal, or a path report
whose clock network delay says `(ideal)`, fails at that corner (the sign-off
run again without `set_propagated_clock` fails both ways; measured on the
routed block at ss, worst setup / hold slack 0.719 / 0.401 ns propagated,
0.491 / 0.569 ns ideal). The same test holds the applied constraints to the filed cases
`c-blockspec` and `c-clockmode` (OpenSTA's applied constraints of a
propagated and an ideal run at ss: the first passes, the second fails
naming the corner and the clock). The parasitics are
one OpenRCX extraction, model 0 of ORFS's sky130hd `rcx_patterns.rules`
(the file holds one), read at all three Liberty corners: ss and ff are
timed with the same nominal wires as tt, not with an RC corner of their own.

The timing sign-off (`block/sta.tcl`, judged by
`rift.block.flow.timing_problems`, which also signs off the filed one-flop
case `c-blockslew` at the corners it names) reads every pin OpenSTA checks
for max slew and max capacitance, against OpenSTA's own violation count, and
names the corner, pin, value and limit of each violation; a slack of -1 ps,
or a slew or capacitance 0.001 past its limit, fails it. Before it did, the
block passed CI with 26 pins past 1 ns at ss (worst 1.33 ns) and `en` at
0.064 pF against 0.03 pF at every corner (measured on the commit before
it). P&R now reads the Liberty at all three corners, gives each input port
its own buffer, and runs `repair_design` after placement with our `buf_*`
only, keeping 10 % of each limit for routing (`BLOCK["repair_margin_percent"]`):
it added 6 `buf_1` and 12 `buf_2`, cell area 2494 -> 2629 um^2. ss is the
binding corner: since simulations moved to the kit's standard models, our
cells are about twice as slow at ss as at tt, as the kit's own Liberty is.
The dual-edge flops' outputs, which change on the falling edge too, go
through a rising-edge register before the port, as single-edge logic
receiving them would, and the adder's carry chain ends in a register. A
flop may drive up to five gate inputs (two do); every such net is within
its slew and capacitance limits at every corner.

After reading the SPEF, `block/sta.tcl` prints OpenSTA's
`report_parasitic_annotation -report_unannotated`, and `rift.block.flow`
fails the corner, in one line naming the corner, the SPEF and each driver,
when a driver left without parasitics (or with a load without) has routed
wires in the routed DEF `block/pnr.tcl` wrote, or is not in it; in CI,
copies of the SPEF without one routed net or one load fail so. Measured
2026-12-17: 5 drivers at each corner, none with routed wires (the supply
ports `VGND`/`VPWR` and the outputs of the CTS dummy loads `clkload0..2`,
which have no net; `reports/block.json` names them), so no slack moved;
`c-blockslew`, timed without a SPEF, records that nothing was judged.

The library's flops reach the 1 ns maximum transition before their own
maximum capacitance at ss: 45 of 78 output pins, in 12 cells (`dff_1`,
`dff2/4/8_1`, `dffr_1`, `dffr2/4/8_1`, `edff_1`, `edff2/4/8_1`), give 1.12
to 1.14 ns at 0.03 pF in the committed ss Liberty (tt and ff have none).
At ss a flop's binding limit is its slew, not its capacitance, and
`repair_design` keeps both.

## gcd on the row
`make gcd` runs `python3 -m rift.block.gcd`: OpenROAD-flow-scripts' own
gcd (`$FLOW_HOME/designs/src/gcd`, with the 1.1 ns clock of
`designs/sky130hd/gcd/constraint.sdc`, both read where they lie) through
ORFS on `block/orfs/rift12t` (design `block/orfs/designs/gcd`, sky130hd's
design knobs) and on ORFS's sky130hd platform with ORFS's own config. On
rift12t synthesis uses our Liberty alone (ABC maps onto our gates, the
platform's adder map onto `ha_1`/`fa_1`, ties from `tie_1`), CTS builds
the tree from `clkbuf_2/4/8`, and the routed result gets our block sign-off
(Magic drc(full) and the kit KLayout deck on the merged GDS, netgen LVS
against the routed DEF's netlist, the rail-fold proof). Both runs' figures
go to `reports/blocks/gcd.json` and the `## gcd` section of
`reports/blocks.md`; `GCD_PLATFORMS=rift12t` reruns ours and keeps the
stored sky130hd figures (the sky130hd run takes about 7 min on a busy
machine and needs none of our files). The measured area, slack, power and
sign-off of both runs are in "Figures" below (yosys maps gcd's 32 enable
registers onto `edff_1`; the targets are area <= 1.3 x sky130hd's and setup
slack no worse than sky130hd's, neither platform meeting 1.1 ns). With
`dff_1` behind `mux2_1` instead (measured before the enable flops) it was
5278 um^2 and 0.75 x sky130hd's power: `edff_1` (43.17 um^2, its own clock gate) is larger than the
pair (39.42 um^2), so the enable mapping costs gcd 6.5 % of cell area and
10 % of power today (docs/flops.md, the enable flops).

The slack and power are measured by `block/orfs/measure.tcl`: OpenSTA
inside openroad on the flat routed netlist `6_final.v`, linked on the
run's LEF and tt Liberty, with the run's OpenRCX `6_final.spef`
(propagated clock). gcd's config sets `OPENROAD_HIERARCHICAL=1`, so
`6_final.odb` keeps the module hierarchy, and that database timed itself
with the SPEF (as the measurement did until 2026-12-17) left 69 drivers on
rift12t and 73 on sky130hd without parasitics, 64 and 68 of them on nets
with routed wires (every `dpath` register output among them), and said
nothing: the figures then were -1.274 / -1.531 ns and 4.891 / 6.088 mW
(measured before). `6_final.odb` is now read beside the netlist only for the core box
and the routed wires. Every driver OpenSTA's `report_parasitic_annotation
-report_unannotated` names is written to the measurement's log with what
the database says of it, and the measurement fails, in one line naming the
design, the SPEF and the drivers, when one's net has routed wires (a
`dbWire`), when one is not in the database, or when a driver is annotated
only in part. Measured 2026-12-17 on both platforms: 5 drivers left
without parasitics, none with a net (the unused `LO` outputs of the two tie
cells and the outputs of the three CTS dummy loads `clkload0..2`); the
count is in "Figures" below and `reports/blocks/gcd.json` names them.

CI (`tests/test_gcd.py`) runs the rift12t flow and the block sign-off into
a temporary folder on every `make check` and requires zero route
violations, clean DRC, LVS and rail fold, and the figures within stated
tolerances of the committed data; and it compares the clock ORFS applied
(`6_final.sdc` as OpenSTA read it) with the clock of the design's own
constraint, read where it lies (gcd: ORFS's
`designs/sky130hd/gcd/constraint.sdc`, 1.1 ns), as `tests/test_orfs_lanes.py`
does for rift_lanes: a copy with the applied period ten times longer fails.
It also holds the count of drivers without parasitics to the data, and
requires each of them to be without a net or without routed wire. That the
measurement can fail is shown by `tests/test_measure_annotation.py` (about
6 s on 2 cores): it routes and extracts a two-module design linked
hierarchically as ORFS links gcd (timed the old way, drivers with routed
wires come out unannotated), and the measurement fails on copies of its
SPEF without one routed net (inside the submodule, crossing into it, an
input port's), without one load of a net, and on a netlist holding a
driver the database lacks.
Measured with `taskset -c 0,1` on a quiet machine (2026-12-18): gcd 147 s
(ORFS 94 s), the demo block 143 s when they run alone; in CI they run in the
background beside the other tests (207 and 229 s there, README top).

## Flop clustering, measured and in CI
`make clusters` runs each design of `rift.block.clusters` through ORFS
with `CLUSTER_FLOPS=0` and `=1` (OpenROAD's `cluster_flops` after global
placement; taps by latch-up reach, `RIFT_TAPS=reach`) and signs both off:
`rift_lanes` (128 flops, `tests/cases/clusters/rift_lanes.v`) and
`gcd_clusters` (ORFS's gcd as `make gcd` runs it). Measured
(`reports/blocks.md`; rift_lanes' share of bits in banks, the banks, and
its clock power and flop area clustered over unclustered are in "Figures"
below): rift_lanes keeps its 64 `dff_1` and half of its 64 `dffr_1` single;
gcd none (its registers map onto
`edff_1` and `dff_1`: `cluster_flops` takes no enable flop, and no
`dff_1`). OpenROAD 26Q2 weighs a tray by its Liberty leakage per bit
against the single-bit flop's, and the two-tier banks leak about as much
per bit as the two-tier `dff_1` and `dffr_1` (docs/flops.md, "Banks in a
flow"); the unclustered run itself fell from 4564 um^2 of flops and 2.09 mW
of clock power (measured before) to the figures below with the two-tier
reset flops. The
clustering targets are on the unmet list. All four runs route with zero
violations and pass Magic and KLayout DRC, LVS and the rail fold. Slack
and power are measured by `block/orfs/measure.tcl` on the flat routed
netlist with its SPEF, and the measurement fails when a driver with routed
wires is left without parasitics (see "gcd on the row"). rift_lanes is a
flat netlist: read either way, 14 (unclustered) and 7 (clustered) drivers
are left without parasitics, all of them outputs of CTS dummy loads, which
have no net. gcd_clusters is hierarchical like gcd: its database timed
with the SPEF left 69 drivers without parasitics in each run (measured
before), the flat netlist 4 (two tie `LO` outputs, two dummy loads; measured
2026-12-17).

CI (`tests/test_orfs_lanes.py`) runs rift_lanes with `CLUSTER_FLOPS=1` on
every `make check` and requires the banks' share of the targets list, zero
route violations, clean block sign-off, the figures within stated
tolerances of `reports/blocks/rift_lanes.json`, and the platform checks
that a separate run of `rift_shift` used to carry (placement on the grid,
timing, power grid, merged GDS, and taps: every diffusion within reach of
a tap in its row); it requires every driver left without parasitics to be
a CTS dummy load's output, their number within 2 of the data. The gcd
clustering runs only in `make clusters` (about 15 minutes for the pair).
Cost measured with `taskset -c 0,1` on a quiet machine (2026-12-17): 227 s
(ORFS 122 s, with sign-off 225 s).

## The fault suite
`make check` also damages copies of good views (in a temporary folder, at a
stated cell, layer and place) and requires the named check to fail for the
named reason: a poly spacing cut one grid step (0.005 um) below poly.2 in
dff_1, on the closest pair that, moved to exactly poly.2, leaves nothing else
nearer and passes both decks (Magic and the KLayout deck, both naming poly.2
at the cut), D's only gate contact removed and D/RESET_B
of dffr_1 swapped (netgen LVS), the master latch output of dff_1 cut (LVS and
the post-extraction simulation), a LEF pin moved off its metal
(`rift/checks/lef_layout.py`), a Liberty delay halved (the sample's fresh
characterization, the record's text digest and the arc re-simulation), a
Liberty number of a cell outside the sample edited (the text digest; with the
record rewritten, the arc re-simulation for the spot entry), the filed
`c-rotation` edit of a sampled cell with its record rewritten (the sample's
fresh characterization), a characterization input changed without `make
lib` (the input digests), a floating 'gnd' substrate label (netgen pin
matching, label audit), a permuted port order per view (port-order check),
an unstrapped rail in the routed block (rail-fold proof), the routed block's
sign-off on ideal clocks (the promise's clock mode), a routed net removed
from the block's SPEF (the annotation check names the driver), and two schematic
damages that the sign-off's LVS alone must fail (`tests/test_lvs_damage.py`,
issue 33, through `rift.checks.signoff.check_lvs` itself): one fet's W or L
moved so that netgen's measure of the difference is 1.1 x the kit setup's
tolerance (read from `sky130A_setup.tcl`, 0.01 for the cells' fets) must fail
for a property error naming that property and both values, and 0.9 x must
pass, larger and smaller, W and L, for the first nfet and pfet without a
parallel twin of inv_1, aoi21_1, dff_1 and dffr2_1 (taps: the zero-ohm
folding); and two ports exchanged in the `.subckt` line (an input and an
output, two inputs, an input and VGND) must fail on the port-order line;
with the filed case `c-lvsdamage` (nand2_1). netgen's measure, measured:
|a - b| over the mean of the two values, failing above the tolerance, the
same whichever circuit holds which; copies at 0.997 and 1.003 x hold that
reading. The layout is extracted once per cell (0.6 to 0.8 s with its first
copy), each further copy then costs about 0.05 s: 88 copies in 7.5 to 8.2 s
on one core. Each test records
what caught it; a full passing run rewrites `reports/faults.md`. The run ends
with the wall time of each test file (stage) and their total, and the block's
die, area, utilisation, clock period and worst slacks at every corner.
The routed flows (gcd, rift_lanes, the demo block) begin in a background
thread when the run starts and their tests run after the others
(`tests/conftest.py`, head start), so their stages show only what their
tests waited and ran; the results list each flow's own time. A test that
monkeypatches (the environment or a module's globals, which every thread
sees) runs after them and waits until no flow runs.

**Limits.** Every limit a check applies is also held to known answers just
inside and just past it, on each side it has, through the function the check
itself judges with, so a limit loosened, tightened or off by one fails CI
(`tests/test_limits.py`, `tests/cases/limits/cases.toml` and the filed case
`c-gates`):
- the spot arc's 10 % (dff_1's tt entry written as 1.09 and 0.91 of its
  independent simulation passes, as 1.11 and 0.89 fails; simulated 0.3705
  ns, reused from (d)), which the kit's spot arcs share, and the output
  capacitance's 10 % against AC likewise;
- the post-extraction simulations' levels (0.91 VDD reads 1 and 0.09 reads
  0; 0.89, 0.11 and exactly 0.90 and 0.10 fail; at each corner's VDD, for a
  sample and for a held stretch);
- the support cells' figures (tie HI >= 1.71 V and LO <= 0.09 V; tap |dV| <
  1 mV; fill |I| < 1 pA; decap C >= 80 % of W.L.Cox and |I| < 1 nA; diode
  reverse |I| < 1 nA and forward > 1 uA; each 0.1 % either side);
- gcd's and rift_lanes' drift: every figure of each tolerance, both ways,
  passes exactly at its bound and fails one part in 10^6 past it, a count
  one past, the banks one more or one fewer;
- the unmet list's bounds (exactly the bound is met, 10^-6 past is a row,
  for `<=` and `>=`);
- the tap reach (a diffusion exactly 13.8 um from a tap needs no other, in
  the planner and in rift_lanes' check; 1 nm farther does; on either side);
- the gates' 1.5 x kit area; the poly spacing above;
- the demo block's timing gate (below).

Each was seen to fail with its limit moved on a scratch copy. Together they
cost about 5 s of CI. The drift tests are built from the tolerance tables
themselves, so they hold each stated tolerance exactly; widening a
tolerance in the table is a reviewed edit, not something a test can see.

Every worst, least or greatest value the project reports, judges or writes
to Liberty (the block's worst slew and capacitance over their limits, the
independent simulation's worse history and worst bit, the characterizer's
worst side vector, the reports' worst figures and ranges ...) is held to
hand-written answers on unequal inputs in both orders, so min and max
changing places fails CI; a scan in the same file fails, naming file and
line, on any min, max, sort or ngspice MIN/MAX pick in `rift/`, the tests'
helpers or `block/*.tcl` that is neither held by such a test nor listed
with why its result is not reported, judged or written
(`tests/test_worst_values.py`, about 2 s).

## Figures
The figures the README quotes, made by `python3 -m rift.report.readme
README.md` from the committed reports and the code that hold them (`make
report`, `make block`, `make gcd` and `make clusters` rewrite this section;
`python3 -m rift.report.readme --check README.md` only compares).
`tests/test_readme.py` holds the section to a fresh generation and names
each figure that moved, so a figure here cannot go stale while its report
moves on. The prose above gives history (labelled as measured before) and
bounds, not today's results.

<!-- figures: begin (made by python3 -m rift.report.readme README.md; edits here are overwritten) -->
| figure | value | from |
|---|---|---|
| cells in the library | 50 | `rift.cells` |
| Liberty corners | tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 | `rift.char.settings` |
| flops (characterized as flops) | 14 | `rift.char.kinds` |
| cells x corners characterized from scratch on every CI run (the same on every run), of all | 109 of 150 | `rift.checks.sample` |
| demo block: die (um) | 98.79 x 98.79 | `reports/block.json` |
| demo block: cell area (um^2), utilisation (%) | 2629, 36 | `reports/block.json` |
| demo block tt_025C_1v80: worst setup / hold slack (ns) at 4 ns | 1.177 / 0.302 | `reports/block.json` |
| demo block tt_025C_1v80: worst slew / capacitance over its limit | 0.53 / 0.81 | `reports/block.json` |
| demo block ss_100C_1v60: worst setup / hold slack (ns) at 4 ns | 0.719 / 0.401 | `reports/block.json` |
| demo block ss_100C_1v60: worst slew / capacitance over its limit | 0.92 / 0.81 | `reports/block.json` |
| demo block ff_n40C_1v95: worst setup / hold slack (ns) at 4 ns | 1.196 / 0.196 | `reports/block.json` |
| demo block ff_n40C_1v95: worst slew / capacitance over its limit | 0.39 / 0.81 | `reports/block.json` |
| demo block: drivers without parasitics, none with routed wires (block/sta.tcl), tt_025C_1v80 / ss_100C_1v60 / ff_n40C_1v95 | 5 / 5 / 5 | `reports/block.json` |
| gcd: standard-cell area (um^2), rift12t / sky130hd | 5495 / 5211 (1.055 x) | `reports/blocks/gcd.json` |
| gcd: worst setup slack (ns), rift12t / sky130hd | -1.327 / -1.670 | `reports/blocks/gcd.json` |
| gcd: total power, rift12t over sky130hd | 0.80 x | `reports/blocks/gcd.json` |
| gcd: drivers without parasitics, none with routed wires (block/orfs/measure.tcl), rift12t / sky130hd | 5 / 5 | `reports/blocks/gcd.json` |
| gcd on rift12t: route violations, Magic / KLayout DRC, LVS, rail fold | 0, 0 / 0, match, 0 unfolded | `reports/blocks/gcd.json` |
| rift_lanes, CLUSTER_FLOPS=1: flop bits in banks (%), banks | 25.0 of 128 bits (16 x 2-bit) | `reports/blocks/rift_lanes.json` |
| rift_lanes: clock power / flop area, clustered over unclustered | 0.830 x / 0.963 x | `reports/blocks/rift_lanes.json` |
| rift_lanes unclustered: flop area (um^2), clock power (mW) | 4084, 1.61 | `reports/blocks/rift_lanes.json` |
| rift_lanes: drivers without parasitics, none with routed wires, unclustered / clustered | 14 / 7 | `reports/blocks/rift_lanes.json` |
| Liberty entries in the independent simulation's record (cells x corners) | 15947 (141) | `reports/liberty_sim.tsv` |
| make libcheck: job hours (each job's wall time, summed), wall hours, workers | 15.9, 2.2, 8 | `reports/liberty_sim.tsv` |
| recorded jobs simulated again on every CI run: jobs (recorded seconds), cells x corners | 42 (170), dff_1 tt_025C_1v80, inv_1 tt_025C_1v80 | `reports/liberty_sim.tsv` |
| figures not yet met, of the targets in targets.toml | 50 of 222 | `reports/unmet.md` |
<!-- figures: end -->

## Releases and the figures not yet met
Every figure the library promises (area per bit, CLK to Q, hold, clock energy
...) is a target in `targets.toml` at the root: a bound with a direction
(`<=` or `>=`), the report it is measured in and the cells it applies to.
`make check` ends, after pytest's closing line, with
`python3 -m rift.report.unmet`, which reads the targets and the reports and
prints a table headed `figures not yet met:` (cell, quantity, bound, measured,
report), or `figures not yet met: none`; the same text is written to
`reports/unmet.md`, and a test keeps the committed copy equal to it. A figure
not yet met does not fail the run; a figure that cannot be measured (its
report, heading, row, column or number missing) does, naming the target and
the file. Targets named by open issues whose cell or report does not exist
yet wait in a comment block at the end of `targets.toml`.

A release -- a git tag `v*` and the version line below -- is cut only when
that list is empty (`tests/test_unmet.py` fails on a commit tagged `v*` while
the list holds a row, or whose tag the version line does not name). Today the
list is long: that is the honest state of the library, and it is unreleased.

Version: unreleased
