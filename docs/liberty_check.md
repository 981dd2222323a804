# The Liberty against an independent simulation (issue 19)

`rift/checks/liberty_sim.py` re-measures Liberty entries with decks of its
own: its own sources and `.meas` lines, the cell's own Magic RC extraction,
every definition (thresholds, units, the 10 % push-out of a constraint) read
from the Liberty header, and nothing of `rift.char` (a test checks that it
loads none of it). `rift/checks/liberty_record.py` runs it over every cell
at every corner and records what it found.

## What runs where

| what | command | when |
|---|---|---|
| one cell at one corner, every entry type | `python3 -m rift.checks.liberty_sim lib/rift12t__ss_100C_1v60.lib --cell dff_1` | by hand |
| every cell at every corner, recorded in `reports/liberty_sim.tsv`, summary `reports/liberty_sim.md` | `make libcheck` (`python3 -m rift.checks.liberty_record run`) | after `make lib`; hours of CPU |
| the committed Liberty files against the record, every problem printed | `python3 -m rift.checks.liberty_record check` | by hand |
| the same, as CI holds it (below) | `tests/test_liberty_types.py::test_library_against_the_record` | CI, every run |
| every recorded job of dff_1 tt and inv_1 tt simulated again, held to the record and to the Liberty | `tests/test_liberty_types.py::test_resimulated_jobs_reproduce_the_record` | CI, the same units every run (`rift.checks.sample`) |
| every group in the filed case `c-libtypes` against the record of its own cell and corner, and damages of dff_1's tt group | `tests/test_liberty_types.py` | CI, every run |
| the record's coverage and disagreements, `reports/liberty_sim.md`, equal to what the record gives; each entry off its simulation a figure of its own in `reports/unmet.md` | `tests/test_liberty_types.py::test_summary_is_the_record`, `python3 -m rift.report.unmet` | CI, every run |

The record holds, per cell and corner, the digests of what the simulation
read: the checker's code (the source of `rift.checks.liberty_sim` and the
rift modules it imports, docstrings and comment lines left out, the cells'
descriptions cut), ngspice's and Magic's versions, the kit's model files,
the cell's Magic view, pins and Verilog, and the conditions of the Liberty
header. `check` fails, saying what moved, when any of these differs from
today's; it fails on a cell of a Liberty file that has no record, on a
table or capacitance or leakage group no recorded entry reaches (except
`NOT_COMPARED`: the output pin capacitance, which has its own AC bench),
on an entry recorded at other
index values than the committed table has, and on every committed value off
its simulated one by more than the tolerance. Each failure names the file,
the cell, the pin, the group, the table and the index.

What CI holds. CI fails when the record is older than any of its inputs,
when a simulation of it failed, when a committed file lacks a recorded
entry or has moved an index, when a table or group no recorded entry
reaches, and on every committed value off its simulated one by more than
the tolerance, with one exception: an entry that `targets.toml` names by
its cell, corner and entry (one figure each, bound: within its tolerance,
read from the table "Entries off their simulation" of
`reports/liberty_sim.md`) is a row of `reports/unmet.md` instead, so no
release is cut while it stands. A cell and corner not in the record is
counted by one figure (cells and corners recorded). At dff_1 tt, the filed
case's cell, nothing is excepted. So a change of the characterizer or its
writer that moves any recorded entry off its simulation fails CI, wherever
it lands, until the entry is mended or a figure in `targets.toml` names it;
rewriting `reports/liberty_sim.md` does not let it pass (it only lists),
and a figure naming an entry that agrees fails too, so the list cannot go
stale either way. Section 6 gives the entries named now and why each is
off.
On
copies of the committed files CI checks that the comparison catches what
it is for: the issue's swapped hold tables, applied to every cell of all
three files, make a new problem at every recorded flop and corner and
nowhere else (`test_hold_tables_swapped_everywhere_fail`), each recorded
entry doubled or halved is caught wherever the scaled value lies beyond
twice its tolerance (`test_every_recorded_entry_doubled_or_halved_fails`),
and every recorded timing table written transposed is caught where two
entries so exchanged lie more than twice the tolerance apart
(`test_timing_tables_transposed_fail`).

What is compared, per cell: every clock-to-Q (and clear) `cell_rise`,
`cell_fall`, `rise_transition`, `fall_transition` and every logic arc's four
tables at every point of the table; setup, hold, recovery and removal, rise
and fall, at every point, and the minimum pulse widths at both index points; every input's
rise and fall capacitance, its plain `capacitance` against the span of the
two, and its own internal power for each `when` at the first slew; the
arcs' internal power at the middle point; leakage per state and the cell's total. Tolerances
(`TOLERANCE` in liberty_sim): delay 2 ps + 4 %, transition 2 ps + 5 %,
constraint and pulse width 10 ps + 5 %, capacitance 5 %, leakage 10 %, arc
power 1 fJ + 10 %, pin power 0.2 fJ + 10 % (leakage: 1e-4 nW + 10 % since
section 6).

Also compared since section 6: an enable flop's DE setup and hold, a
reset flop's clear-arc internal power, and the support cells (the leakage
of tap, fill, decap and tie; diode_2's pin capacitance and power). Not
compared: an internal power table's other points, `rift_output_capacitance`
(held to its own AC bench by `tests/test_liberty.py`).

## What the comparison found, and what was mended

### 1. Pin charge and energy integrated short (characterizer; mended)

The characterizer measured a charge or an energy as `meas tran ... integ
i(source)`, a trapezoidal sum of the current over ngspice's printed time
points. ngspice takes a backward-Euler step at each breakpoint of the PWL
sources, which that sum does not reproduce, and with steps up to 200 ps the
error reached 12 %: dff_1's D falling edge at ss read 2.567 fC where a 2 ps
run gives 2.920. The committed ss file had 54 of 127 pins with rise and
fall capacitance more than 5 % apart (tt: 4, ff: 2), the fall lower in 52.

Mended in `rift/char/bench.py`: a source's charge is now ngspice's own
integral of its current, a 1 fF capacitor fed by a current-controlled copy
of it, integrated with the same formula at the same time points as the
cell's charges. On the dff_1 ss bench with 200 ps steps it gives 2.92004
and 2.92001 fC for the rising and falling D edge (2 ps run: 2.92003 and
2.92001), and every supply energy of that bench within 0.6 % of the 2 ps
run. After `make lib FULL=1`, one pin in each of the tt and ss files has
rise and fall capacitance more than 5 % apart, none at ff (ss before: 54 of
127): nor3_1's B, the middle input of a three-high stack, 5.5 % at tt and
6.3 % at ss, the fall the lower; the independent simulation agrees with
both (`reports/liberty_sim.md`).

### 2. Constraint trials in 200 ps steps (characterizer; mended)

dffr8_1's setup_rising rise_constraint [0,0] at ss was 0.242 ns committed
against 0.274 ns from the checker. The characterizer's trial at 0.243 ns
had a margin of +2 mV with 200 ps steps; the same deck gives -25 mV with
50 ps, -74 with 20, -66 with 10 and -84 with 5 ps steps. A trial near its
root leaves the master latch near its balance point, where ngspice's error
estimate allows long steps through a slow divergence. Mended: constraint
trials take steps of at most 20 ps (`search_max_step_ps`), about 1.6 times
the time of 200 ps on that deck.

The same runs show what no step size removes. Near such a root the margin
is flat (the characterizer's trace: +2, +36, +48, +192 mV at 0.243, 0.258,
0.286, 0.344 ns) and the trials' margins scatter by about 25 mV between
step sizes and between `reltol` 1e-3 and 1e-4 (5 trials of one deck: -84 to
+3 mV at 5 ps, -79 to -28 mV at 10 ps with reltol 1e-4): the criterion
crosses zero more than once over a zone about 50 ps wide. The checker
therefore searches a constraint first between the table's value and its
tolerance either side (two trials, then bisection to 5 ps); when that
bracket holds a crossing, that crossing is the simulated value, otherwise
its wide search finds one. A constraint on such a zone agrees when the
table's value is one of its crossings; the zone's width, not the 5 ps
resolution, is then the accuracy of that number.

### 3. Zero-ohm resistors in the checker's decks (checker; mended)

Magic writes the taps' VPWR-VPB and VNB-VGND shorts as `R0 VPWR VPB 0`.
ngspice makes that 1e-12 ohm; on a node both ends share, its 1e12 S stamps
cancel to a rounding error of everything else on it, and the checker's
leakage deck read 82 uA flowing back into the supply of dffr8_1 at ff in
every state (committed 0.93 to 2.2 nW). The checker now simulates a zero
resistor as 1 milliohm: dffr8_1 ff total leakage 1.598 nW against 1.601
committed. (The characterizer merges such nodes, rift/char/netlist.py.)

### 4. Constraint trials not converged at 20 ps (characterizer; not mended)

A probe of an enable flop's DE setup and hold written for the checker (DE
moves with D the complement of Q; Q must take D where DE counts as 1 at the
edge and keep its value where DE counts as 0; the worse of Q = 0 and 1),
run on edff_1 at tt, agreed with 15 of the 16 committed DE entries and not
with `hold_rising fall_constraint [0,1]` (fast clock, DE falling in 1 ns):
committed 0.182 ns, checker 0.208 ns. The margin of its trials at one
offset moves with the time step far beyond the criterion's resolution: at
0.18 ns, Q holding 1, it is +164 mV with steps of at most 20 ps (the
characterizer's), -44 mV at 10 ps (the checker's), -76 mV at 5 ps and -69 mV
at 2 ps; the root is 0.21 ns at 10 ps, 0.23 at 5 and 0.226 at 2 ps. No
tolerance option moved the 20 ps result (`trtol=1`, `reltol=1e-4`, gear:
+95 to +157 mV). So the committed value is about 45 ps short of a
converged simulation there, and the checker's 10 ps steps carry up to about
17 ps of their own error on such a point. The probe is in the checker
since section 6. A later diagnosis on edff2_1 at ff (DE [0,1], clock slew
0.02 ns, DE slew 1 ns) found the same cause and nothing else: the
characterizer's own trial, with only its step changed, at x = 0.287 ns
(Q = 1) has a margin of +34 mV at 20 ps, -170 at 10, -150 at 5, -159 at 2;
with 1 ps steps the characterizer's trial and the checker's find the same
roots (setup rise 0.3656 ns, committed 0.2955, checker at 10 ps 0.3723;
hold fall at 2 ps 0.2010 both, committed 0.1446, checker 0.2082). Exchanging
the history before the trial, the reference delay, the window or the netlist
moved the margin by at most 6 mV. Near such a root Q's delay grows about
0.1 ps per ps of DE offset, so each ps of Q error moves the root by about
10 ps. Converging the characterizer takes trials in steps of 1 to 2 ps near
the root (a single-trial deck: 1.07 s at 20 ps, 1.97 s at 5, 3.37 s at 2),
a regeneration and a new record; not done in this change, so these
entries are named in `targets.toml` (section 6).

### 5. What the first record found (history: section 6 is today's)

`make libcheck` recorded 142 of the 150 cells and corners (dff8_1 and
edff8_1 not reached in this change's time; dffr8_1 at ss and tt: the pin
capacitance deck, 2 ps steps on an eight-bit bank, ran past the checker's
900 s limit, and the runner then stopped without saving the units in
flight, which it now records as an error instead). 15,855 entries were
compared, 11.3 job hours. Against the committed files (the full list is
in `reports/liberty_sim.md`):

- 4 constraints off: dedffr_1 `recovery_falling` at tt [0,0] and [1,1]
  and at ss [0,0], `setup_falling rise_constraint` at ss [0,1]. A 2 ps run
  of dedffr_1's tt recovery [1,1] puts the root at -0.105 ns, the
  checker's 10 ps at -0.111 and the characterizer's 20 ps at -0.089: the
  characterizer's value is the one off (section 4).
- 15 delays and transitions of logic cells, 13 at [2,0] (the slowest input
  slew, the smallest load), mostly `fall_transition` 7 to 11 % above the
  simulation (inv_2 tt: 0.1187 ns committed, 0.1086 simulated at 10 ps
  steps, 0.1084 at 2 ps, so the checker is converged there). Both benches
  drive a linear ramp of the same 20-80 % time; the difference is between
  the two netlists or sequences and is not found yet.
- 1 pin energy (oai21_1 ss B1 rise, 0.56 fJ off against a 0.558 fJ
  tolerance).
- 18 leakage states between 1e-6 and 7e-5 nW (fW), at ff and tt, some
  simulated negative: the resolution of both simulations (the header says
  the characterizer writes values under ngspice's abstol times VDD as 0),
  where a 10 % tolerance with no absolute floor cannot be met by either.
- 33 groups no recorded entry reaches: the support cells' (tap, fill,
  decap, tie: `cell_leakage_power`; diode_2: its pin's capacitance and
  power), which the checker does not measure.

### 6. The checker made whole; CI holds every entry (this change)

What the checker compares now that it did not, each tried on one cell
before the record:

- an enable flop's DE setup and hold (the probe of section 4: DE moves
  with D the complement of Q; Q must take D where DE counts as 1 at the
  edge and keep its value where DE counts as 0; the worse of Q = 0 and 1);
- a reset flop's clear-arc internal power at the middle point: the energy
  of RESET_B's falling edge that clears Q, less RESET_B's own falling edge
  with Q already 0, per bit, the span of the clock's two levels (dffr_1 tt
  [1,1]: 0.03679 pJ committed, 0.0346 to 0.03673 simulated);
- the support cells: the total leakage of a cell that lists no state (tap,
  fill, decap: 0 committed, 0 simulated), tie_1's outputs read from its
  Verilog constants (`1'b1` was not read before), diode_2's pin
  capacitance and own energy (tt: 0.6039 fF committed, 0.6025 to 0.6044
  simulated).

What the checker now does differently, each because of a measured
disagreement that was the checker's own:

- leakage tolerance 1e-4 nW + 10 % (was 10 % alone): the 18 leakage
  states of the first record were 1e-6 to 7e-5 nW, some simulated
  negative; 1e-4 nW is four times the widest of them and 0.4 % of the
  smallest total of a cell with a transistor (dff_1 ss, 0.026 nW);
- delay and transition decks take steps of at most 5 ps (constraint
  trials keep 10 ps): with 10 ps a 10 ps output edge spans one or two
  steps, and and2_1 ff's A to X fall_transition [0,0] read 0.01339 ns
  against 0.01105 at 5 ps and 0.01071 at 2 ps (committed 0.01072), at 1.2
  and 1.9 times the time of 10 ps;
- a logic edge is simulated after a long rest (from the DC solution) and
  one settle after the pin's previous edge, and the worse is kept: stack
  nodes between two off devices float, the library does not state their
  history, and it moves the edge (nand3_1 ss, A rising [2,0], 0.5 ps
  steps: cell_fall 0.2754 ns from rest, 0.2620 four ns after A fell, 0.2665
  after 40 ns, 0.2710 after 400 ns; fall_transition 0.1303, 0.1406, 0.1369,
  0.1340);
- recovery and removal are tried with the clock still under RESET_B (the
  clock's last edge before RESET_B fell) and with a whole clock cycle run
  under RESET_B, and the worse is kept. The characterizer runs its
  initializing edges under RESET_B; the checker ran only the first, milder
  history, and the root moved with it, not with the step (dedffr_1 tt
  recovery_falling [1,1]: -0.1103 ns the first history, -0.0900 the
  second, committed -0.0886; [0,0]: 0.0806 and 0.0951, committed 0.0963;
  the same checker deck with only the history exchanged). With both, all
  16 recovery and removal entries of dedffr_1 tt agree.

What the record found against the committed files, and why (the entries
`targets.toml` names, each a row of `reports/unmet.md`):

- DE setup and hold at [0,1] (clock slew 0.02 ns, DE slew 1 ns) of the
  enable flops (9 entries: edff_1 tt and ss, edff2_1 ff, ss and tt,
  edff4_1 ff and tt; `hold_rising fall_constraint` and at ff `setup_rising
  rise_constraint`): the characterizer's 20 ps trial steps (section 4). On
  edff2_1 ff the characterizer's trial and the checker's find the same
  roots with 1 ps steps (setup 0.3656 ns, committed 0.2955; hold 0.2010 at
  2 ps, committed 0.1446). The committed values are short by 26 to 77 ps:
  optimistic for STA.
- Recovery and a setup of the reset flops (3: dedffr_1 ss
  `recovery_falling [0,0]` and `setup_falling rise_constraint [0,1]`,
  dffr_1 ff `recovery_rising [0,1]`, 14 to 41 ps short): at dedffr_1 ss
  the characterizer stopped its search at a trial inside its 8 mV margin
  band (g = -4.8 mV at 0.197 ns) and interpolated to 0.1982, where the
  same trial alone fails clearly (-39 mV at 0.20 ns) and the margin stays
  within 5 mV of zero from 0.21 to 0.23 ns, where the checker's root is;
  trials run one after another in one deck passed 10 to 20 ps earlier than
  alone. A likely cause (the previous trial in the deck, on a flat
  margin), not proven; dffr_1 ff not diagnosed.
- Logic delays after a long rest (5: aoi21_1, aoi22_1 twice, nand3_1 and
  nor3_1, all at ss, [2,0], 5 to 6 % short): the characterizer measures
  each edge one settle (2 to 4 ns) after the pin's previous edge; from
  rest the stack nodes stand elsewhere (nand3_1: 1.22 V against 0.93 V)
  and the edge is slower, so the library's delay is not the worse of the
  two histories (nand3_1 ss A [2,0]: 0.2596 ns committed, 0.2754 from
  rest). Three more logic delays, of xnor2_1 ss (B to Y fall, [0,0] and
  [2,0], 7 % and 5 % short) and xor2_1 ff (B to X fall [2,0], a negative
  delay: -0.01179 ns committed, -0.00884 simulated), are not diagnosed.
- inv_2 tt `fall_transition [2,0]` (0.1187 ns committed, 0.1085
  simulated): the characterizer's delay decks take steps up to 200 ps, and
  an output edge in the middle of a slow input ramp, with no source
  breakpoint near it, spans three time points. The characterizer's own
  deck with only its step changed: 0.1187 at 200 ps, 0.1126 at 50, 0.1094
  at 20, 0.1087 at 10, 0.1084 at 2 and at 0.5 ps. At [2,1] and [2,2] the
  same error is 2.8 % and 1.5 %, inside the tolerance. Steps of 10 ps keep
  every delay and transition of inv_2 tt and nand3_1 ss within 2 % of 0.5
  ps runs, at 5.3 times the time of the delay deck (nand3_1 ss: 8.3 s
  against 1.55 s).
- oai21_1 ss B1 `rise_power [0]`: -3.02 fJ committed against a span of
  -5.34 to -3.58 fJ over the two stack histories, 0.56 fJ off against a
  0.558 fJ tolerance.

Mending these is a characterizer change (constraint trials near a root in
steps of 1 to 2 ps, delay decks in steps of 10 ps, each logic edge in both
histories), a regeneration and a new record: not done in this change.
Each entry stays a figure of `reports/unmet.md` until then.

The record of this change: 141 of 150 cells and corners, 15,947
entries, 15.9 job hours, run in parallel parts on eight cores over 2.2
hours (`make libcheck` runs it as one). Under that load two decks ran
past the checker's 900 s limit (edff4_1 ss's pin capacitance, dffr_1 ss's
middle-point delays) and their units were run again on a quieter machine:
edff4_1 ss then completed; dffr_1 ss's deck, which now also measures the
clear arc's energy in 1 ps steps, ran past the limit again (529 s in the
first record, before that energy), so dffr_1 at ss is not in the record
(with the 8-bit banks dff8_1, edff8_1 and dffr8_1 at ss and tt, not run in
this change's time). dffr8_1 ff's pin capacitance took 806 s of its 900:
the limit is near for the largest decks, and raising it, or splitting
those decks, is the next change to the checker.
