# Committed Liberty entries an independent simulation disagrees with

Written by hand from runs of `tests/test_liberty_types.py` and of
`rift.checks.liberty_sim` (issue 19), 2026-12-17. Nothing here is excused.
CI compares every entry type of dff_1 at tt (and the filed groups) on every
run; it does not yet run the other cells and corners, because the entries
below would fail that run until the characterizer is mended and the library
regenerated. Run any cell by hand:
`python3 -m rift.checks.liberty_sim lib/rift12t__ss_100C_1v60.lib --cell dff_1`.

## 1. Falling-edge pin capacitance integrated short at ss (characterizer fault)

Definition (rift/char/measure.py, the Liberty header's measure): the charge
the input source delivers over a transition that switches no output, over
VDD, at the smallest slew and load. The characterizer measures it in its
clock-to-Q (flops) or delay (logic) bench, `.option klu trtol=2
chgtol=1e-16`, `tran 200p ... 0 200p`. Run again with steps of at most 2 ps,
the same bench (its own .cir, nothing else changed) gives the checker's
value; the falling edge's charge was integrated about 10 % short, the
rising edge's within 0.5 %:

| cell, corner, pin, entry | committed | characterizer's bench at 2 ps | liberty_sim |
|---|---|---|---|
| dff_1 ss_100C_1v60 D fall_capacitance | 0.001630 pF | 0.001820 (2.9127 fC / 1.6 V) | 0.001836 (Q held 0 or 1; 0.001824 with 1 ps steps) |
| dff_1 ss_100C_1v60 D rise_capacitance | 0.001824 | 0.001825 | 0.001824 |
| dff_1 ss_100C_1v60 CLK fall_capacitance | 0.001773 | 0.001830 | 0.001836 (3.4 %: within 5 %) |
| mux2_1 ss_100C_1v60 A1 fall_capacitance | 0.002101 | 0.002254 ((3.7999 + 3.4133) / 2 fC / 1.6 V) | 0.002253..0.002254 |
| mux2_1 ss_100C_1v60 A1 rise_capacitance | 0.002243 | 0.002259 | 0.002242..0.002252 |

Tolerance: 5 % of the simulated value. A pin's rise and fall charge over a
cycle are equal in every simulation here; in the committed ss file 54 of
127 pins' rise and fall capacitance differ by more than 5 % (tt: 4, ff: 2),
the fall lower in 52 of them, e.g. dff2_1 D0 11.6 %, dffr_1 D 11.3 %, the
dff8_1 D pins 10.9 %, nand2_1 A 9.1 %, diode_2 8.7 %. Each would fail the
comparison of its cell at ss. Mend: a charge's bench needs steps short enough for
the charge (the settings' 200 ps was validated on delays only), then `make
lib FULL=1` (80 CPU-minutes).

## 2. dffr8_1 ss setup_rising rise_constraint [0,0] (not yet explained)

Committed 0.2422 ns; liberty_sim 0.2743 ns (searched after the bracket
0.2422 +- 0.0237 failed), every D pin alike; the other 15 setup entries of
its slot agree. Not investigated further: which of the two is right is open.

## 3. dffr8_1 ff leakage (checker deck not credible yet)

liberty_sim's leakage deck for dffr8_1 at ff reads 82.35 uA flowing back
into VPWR (-161 uW) in every one of its 12 states (committed: 0.93 to 2.2 nW);
before VPB was joined to VPWR's source it read 53.8 uW. ngspice needed
dynamic gmin stepping there; the extraction holds `R0 VPWR VPB 0` and
`R1 VNB VGND 0` (the cell's own taps). This is the checker's problem until
shown otherwise; the dffr8_1 ff timing part fails on it, and every cell with
taps inside (dffr4_1, dffr8_1 ...) is suspect at every corner.

## What has been run beyond dff_1 at tt

By hand, 22 (cell, corner, part) units, constraints checked by two trials
around the table value (at the table value +- its tolerance) rather than
searched: dffr8_1 ss setup [0,0] fails (section 2); dff_1 ss timing and
mux2_1 ss logic fail (section 1); dffr8_1 ff timing fails on the leakage
deck (section 3); the rest pass, among them dff4_1 ss setup [0,0], edff4_1
ss pulse width [1], dedff_1 tt setup [0,0], dffr8_1 ff hold [0,0] and its
recovery and removal, and inv_8 ss. From section 1's scan, most ss timing
parts of the flops and many ss logic parts are expected to fail as well.
