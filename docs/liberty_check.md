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
| the same, as CI holds it (below) | `tests/test_liberty_types.py::test_library_agrees_with_record` | CI, every run |
| one slot of the record's jobs simulated again, held to the record and to the Liberty | `tests/test_liberty_types.py::test_slot_reproduces_record` | CI, a slot per commit |
| the filed case `c-libtypes` and damages of dff_1's tt group, against the record of dff_1 at tt | `tests/test_liberty_types.py` | CI, every run |
| the record's coverage and disagreements, `reports/liberty_sim.md`, equal to what the record gives; its two figures in `reports/unmet.md` | `tests/test_liberty_types.py::test_summary_is_the_record`, `python3 -m rift.report.unmet` | CI, every run |

The record holds, per cell and corner, the digests of what the simulation
read: the checker's code (the source of `rift.checks.liberty_sim` and the
rift modules it imports, docstrings and comment lines left out, the cells'
descriptions cut), ngspice's and Magic's versions, the kit's model files,
the cell's Magic view, pins and Verilog, and the conditions of the Liberty
header. `check` fails, saying what moved, when any of these differs from
today's; it fails on a cell of a Liberty file that has no record, on a
table or capacitance or leakage group no recorded entry reaches (except
`NOT_COMPARED`: the output pin capacitance, an enable flop's DE constraints
and a reset flop's clear-arc internal power), on an entry recorded at other
index values than the committed table has, and on every committed value off
its simulated one by more than the tolerance. Each failure names the file,
the cell, the pin, the group, the table and the index.

What CI holds, and why not more. CI fails when the record is older than
any of its inputs, when a simulation of it failed, when a committed file
lacks a recorded entry or has moved an index, and on any disagreement at
dff_1 tt, the filed case's cell. Elsewhere a committed value off its
simulated one by more than the tolerance, a table no recorded entry
reaches and a cell and corner not recorded are listed in
`reports/liberty_sim.md` (which CI keeps equal to what the record gives)
and counted by kind in `reports/unmet.md`, so no release is cut while one
stands. They are listed rather than failed because the record measured
some (section 5): constraints the characterizer's 20 ps trials leave
unconverged (section 4), output transitions at the slowest input slew and
smallest load, leakage of states in the femtowatts, and the support cells
(tap, fill, decap, tie, diode), whose groups the checker does not measure.
Failing CI on them would stop every commit until the characterizer and the
checker are mended; listing them keeps the count visible and lets it only
be lowered by a regeneration and a record. The weak point: a writer fault
that lands outside dff_1 tt fails CI (`test_summary_is_the_record`) only
until `reports/liberty_sim.md` is rewritten (`python3 -m
rift.checks.liberty_record report`, no simulation); committed with it, it
shows as new rows there and a higher count in `reports/unmet.md`, not as a
failure. On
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
power 1 fJ + 10 %, pin power 0.2 fJ + 10 %.

Not compared: an internal power table's other points, an enable flop's DE
setup and hold, `rift_output_capacitance` (held to its own AC bench by
`tests/test_liberty.py`).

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
17 ps of their own error on such a point. Converging both (5 ps or less on
the trials near a root) costs a regeneration and a record beyond what was
run here; until then the DE constraints are not compared (the probe is not
in the checker), and the constraints the record finds off by more than
their tolerance are listed below.

### 5. What the record found (neither mended here)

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
