# Every Liberty entry against an independent simulation

Written by `make libcheck` (`python3 -m rift.checks.liberty_record run`; `... report` rewrites it
from the record against the Liberty files as they are now); CI holds the committed
Liberty files to its record, `reports/liberty_sim.tsv`, and simulates every job of the same
few units again on every run (rift.checks.sample; tests/test_liberty_types.py, README
"The Liberty"). Tolerances:
rift.checks.liberty_sim.TOLERANCE.

## Coverage

| figure | value |
|---|---|
| cells and corners in the Liberty files | 150 |
| cells and corners recorded | 141 |
| entries compared | 15947 |
| constraint and pulse-width entries off by more than their tolerance | 12 |
| delay and transition entries off by more than their tolerance | 9 |
| capacitance and power entries off by more than their tolerance | 1 |
| leakage entries off by more than their tolerance | 0 |
| tables and groups no recorded entry reaches | 0 |
| other problems (a failed simulation, an entry the file lacks) | 0 |
| job hours (the sum of each job's wall time) | 15.9 |
| wall minutes, workers | 134, 8 |
| cells and corners CI simulates again on every run | 2 |

## Per cell and corner

| cell | corner | entries | worst difference / tolerance | at | simulation (s) |
|---|---|---|---|---|---|
| and2_1 | ff_n40C_1v95 | 91 | 0.63 | pin X related B combinational (positive_unate) fall_transition [2,0] | 34 |
| and2_1 | ss_100C_1v60 | 91 | 0.59 | pin X related A combinational (positive_unate) fall_transition [2,0] | 32 |
| and2_1 | tt_025C_1v80 | 91 | 0.47 | pin X related A combinational (positive_unate) rise_transition [2,0] | 35 |
| aoi21_1 | ff_n40C_1v95 | 138 | 0.57 | pin Y related B1 combinational (negative_unate) cell_fall [2,0] | 68 |
| aoi21_1 | ss_100C_1v60 | 138 | 1.12 | pin Y related A1 combinational (negative_unate) cell_rise [2,0] | 67 |
| aoi21_1 | tt_025C_1v80 | 138 | 0.80 | pin Y related A1 combinational (negative_unate) cell_rise [1,0] | 60 |
| aoi22_1 | ff_n40C_1v95 | 189 | 0.60 | pin Y related A1 combinational (negative_unate) cell_rise [1,0] | 267 |
| aoi22_1 | ss_100C_1v60 | 189 | 1.28 | pin Y related A1 combinational (negative_unate) cell_rise [2,0] | 273 |
| aoi22_1 | tt_025C_1v80 | 189 | 0.97 | pin Y related A1 combinational (negative_unate) cell_rise [1,0] | 219 |
| buf_1 | ff_n40C_1v95 | 44 | 0.33 | pin X related A combinational (positive_unate) fall_transition [2,0] | 10 |
| buf_1 | ss_100C_1v60 | 44 | 0.65 | pin X related A combinational (positive_unate) fall_transition [2,0] | 9 |
| buf_1 | tt_025C_1v80 | 44 | 0.25 | pin X related A combinational (positive_unate) rise_transition [2,1] | 9 |
| buf_2 | ff_n40C_1v95 | 44 | 0.36 | pin X related A combinational (positive_unate) fall_transition [2,0] | 12 |
| buf_2 | ss_100C_1v60 | 44 | 0.81 | pin X related A combinational (positive_unate) fall_transition [2,0] | 11 |
| buf_2 | tt_025C_1v80 | 44 | 0.51 | pin X related A combinational (positive_unate) fall_transition [2,0] | 14 |
| buf_4 | ff_n40C_1v95 | 44 | 0.47 | pin X related A combinational (positive_unate) fall_transition [2,0] | 23 |
| buf_4 | ss_100C_1v60 | 44 | 0.53 | pin X related A combinational (positive_unate) rise_transition [2,0] | 21 |
| buf_4 | tt_025C_1v80 | 44 | 0.51 | pin X related A combinational (positive_unate) fall_transition [2,0] | 19 |
| buf_8 | ff_n40C_1v95 | 44 | 0.42 | pin X related A combinational (positive_unate) fall_transition [2,0] | 46 |
| buf_8 | ss_100C_1v60 | 44 | 0.59 | pin X related A combinational (positive_unate) rise_transition [2,0] | 55 |
| buf_8 | tt_025C_1v80 | 44 | 0.29 | pin X related A combinational (positive_unate) rise_transition [2,0] | 50 |
| clkbuf_2 | ff_n40C_1v95 | 44 | 0.28 | pin X related A combinational (positive_unate) fall_transition [2,0] | 12 |
| clkbuf_2 | ss_100C_1v60 | 44 | 0.57 | pin X related A combinational (positive_unate) rise_transition [2,0] | 13 |
| clkbuf_2 | tt_025C_1v80 | 44 | 0.39 | pin X related A combinational (positive_unate) fall_transition [2,0] | 14 |
| clkbuf_4 | ff_n40C_1v95 | 44 | 0.40 | pin X related A combinational (positive_unate) fall_transition [2,0] | 21 |
| clkbuf_4 | ss_100C_1v60 | 44 | 0.98 | pin X related A combinational (positive_unate) fall_transition [2,0] | 19 |
| clkbuf_4 | tt_025C_1v80 | 44 | 0.49 | pin X related A combinational (positive_unate) fall_transition [2,0] | 20 |
| clkbuf_8 | ff_n40C_1v95 | 44 | 0.28 | pin X related A combinational (positive_unate) fall_transition [2,0] | 51 |
| clkbuf_8 | ss_100C_1v60 | 44 | 0.56 | pin X related A combinational (positive_unate) fall_transition [2,0] | 45 |
| clkbuf_8 | tt_025C_1v80 | 44 | 0.27 | pin X related A combinational (positive_unate) rise_transition [2,0] | 44 |
| decap_4 | ff_n40C_1v95 | 1 | 0.00 | pin  cell cell_leakage_power | 0 |
| decap_4 | ss_100C_1v60 | 1 | 0.00 | pin  cell cell_leakage_power | 0 |
| decap_4 | tt_025C_1v80 | 1 | 0.00 | pin  cell cell_leakage_power | 0 |
| decap_8 | ff_n40C_1v95 | 1 | 0.00 | pin  cell cell_leakage_power | 1 |
| decap_8 | ss_100C_1v60 | 1 | 0.00 | pin  cell cell_leakage_power | 1 |
| decap_8 | tt_025C_1v80 | 1 | 0.00 | pin  cell cell_leakage_power | 1 |
| dedff_1 | ff_n40C_1v95 | 131 | 0.62 | pin CLK internal_power rise_power [1] | 353 |
| dedff_1 | ss_100C_1v60 | 131 | 0.55 | pin Q related CLK rising_edge fall_transition [1,0] | 697 |
| dedff_1 | tt_025C_1v80 | 131 | 0.56 | pin CLK internal_power rise_power [1] | 460 |
| dedffr_1 | ff_n40C_1v95 | 177 | 0.47 | pin Q related CLK internal_power rise_power [1,1] | 1036 |
| dedffr_1 | ss_100C_1v60 | 177 | 1.12 | pin D related CLK setup_falling rise_constraint [0,1] | 1724 |
| dedffr_1 | tt_025C_1v80 | 177 | 0.97 | pin D related CLK setup_falling rise_constraint [0,0] | 1111 |
| dff2_1 | ff_n40C_1v95 | 140 | 0.19 | pin D0 related CLK setup_rising fall_constraint [0,1] | 217 |
| dff2_1 | ss_100C_1v60 | 140 | 0.42 | pin Q1 related CLK rising_edge fall_transition [1,0] | 783 |
| dff2_1 | tt_025C_1v80 | 140 | 0.32 | pin CLK related CLK min_pulse_width rise_constraint [1] | 322 |
| dff4_1 | ff_n40C_1v95 | 262 | 0.38 | pin CLK related CLK min_pulse_width rise_constraint [1] | 518 |
| dff4_1 | ss_100C_1v60 | 262 | 0.38 | pin D0 related CLK setup_rising fall_constraint [1,0] | 2290 |
| dff4_1 | tt_025C_1v80 | 262 | 0.37 | pin D0 related CLK setup_rising fall_constraint [0,0] | 1014 |
| dff_1 | ff_n40C_1v95 | 79 | 0.16 | pin Q related CLK rising_edge rise_transition [1,2] | 105 |
| dff_1 | ss_100C_1v60 | 79 | 0.44 | pin Q related CLK rising_edge fall_transition [0,0] | 241 |
| dff_1 | tt_025C_1v80 | 79 | 0.84 | pin D related CLK setup_rising fall_constraint [1,0] | 164 |
| dffr2_1 | ff_n40C_1v95 | 197 | 0.61 | pin RESET_B internal_power rise_power [0] | 987 |
| dffr2_1 | ss_100C_1v60 | 197 | 0.70 | pin RESET_B internal_power rise_power [0] | 1560 |
| dffr2_1 | tt_025C_1v80 | 197 | 0.66 | pin RESET_B internal_power rise_power [0] | 1104 |
| dffr4_1 | ff_n40C_1v95 | 357 | 0.63 | pin RESET_B internal_power rise_power [0] | 3028 |
| dffr4_1 | ss_100C_1v60 | 357 | 0.72 | pin RESET_B internal_power rise_power [0] | 3874 |
| dffr4_1 | tt_025C_1v80 | 357 | 0.68 | pin RESET_B internal_power rise_power [0] | 2647 |
| dffr8_1 | ff_n40C_1v95 | 677 | 0.64 | pin RESET_B internal_power rise_power [0] | 8566 |
| dffr_1 | ff_n40C_1v95 | 117 | 1.06 | pin RESET_B related CLK recovery_rising rise_constraint [0,1] | 528 |
| dffr_1 | tt_025C_1v80 | 117 | 0.61 | pin RESET_B internal_power rise_power [0] | 767 |
| diode_2 | ff_n40C_1v95 | 8 | 0.05 | pin DIODE capacitance fall_capacitance | 1 |
| diode_2 | ss_100C_1v60 | 8 | 0.04 | pin DIODE capacitance fall_capacitance | 1 |
| diode_2 | tt_025C_1v80 | 8 | 0.05 | pin DIODE capacitance fall_capacitance | 1 |
| dlygate_1 | ff_n40C_1v95 | 44 | 0.25 | pin X related A combinational (positive_unate) rise_transition [2,2] | 14 |
| dlygate_1 | ss_100C_1v60 | 44 | 0.64 | pin X related A combinational (positive_unate) rise_transition [2,0] | 14 |
| dlygate_1 | tt_025C_1v80 | 44 | 0.42 | pin X related A combinational (positive_unate) rise_transition [0,0] | 14 |
| edff2_1 | ff_n40C_1v95 | 169 | 3.12 | pin DE related CLK hold_rising fall_constraint [0,1] | 727 |
| edff2_1 | ss_100C_1v60 | 169 | 1.87 | pin DE related CLK hold_rising fall_constraint [0,1] | 1658 |
| edff2_1 | tt_025C_1v80 | 169 | 3.15 | pin DE related CLK hold_rising fall_constraint [0,1] | 1093 |
| edff4_1 | ff_n40C_1v95 | 295 | 3.36 | pin DE related CLK hold_rising fall_constraint [0,1] | 1763 |
| edff4_1 | ss_100C_1v60 | 295 | 0.43 | pin D0 related CLK setup_rising fall_constraint [0,0] | 3673 |
| edff4_1 | tt_025C_1v80 | 295 | 1.93 | pin DE related CLK hold_rising fall_constraint [0,1] | 4343 |
| edff_1 | ff_n40C_1v95 | 106 | 0.55 | pin DE related CLK setup_rising rise_constraint [0,1] | 409 |
| edff_1 | ss_100C_1v60 | 106 | 1.50 | pin DE related CLK hold_rising fall_constraint [0,1] | 1243 |
| edff_1 | tt_025C_1v80 | 106 | 1.30 | pin DE related CLK hold_rising fall_constraint [0,1] | 652 |
| fa_1 | ff_n40C_1v95 | 354 | 0.56 | pin SUM related A combinational (negative_unate) cell_rise [0,0] | 892 |
| fa_1 | ss_100C_1v60 | 354 | 0.78 | pin SUM related A combinational (negative_unate) cell_rise [0,0] | 863 |
| fa_1 | tt_025C_1v80 | 354 | 0.97 | pin SUM related A combinational (positive_unate) fall_transition [2,0] | 905 |
| fill_1 | ff_n40C_1v95 | 1 | 0.00 | pin  cell cell_leakage_power | 1 |
| fill_1 | ss_100C_1v60 | 1 | 0.00 | pin  cell cell_leakage_power | 1 |
| fill_1 | tt_025C_1v80 | 1 | 0.00 | pin  cell cell_leakage_power | 0 |
| fill_2 | ff_n40C_1v95 | 1 | 0.00 | pin  cell cell_leakage_power | 0 |
| fill_2 | ss_100C_1v60 | 1 | 0.00 | pin  cell cell_leakage_power | 0 |
| fill_2 | tt_025C_1v80 | 1 | 0.00 | pin  cell cell_leakage_power | 0 |
| ha_1 | ff_n40C_1v95 | 235 | 0.37 | pin COUT related A combinational (positive_unate) fall_transition [2,0] | 86 |
| ha_1 | ss_100C_1v60 | 235 | 0.67 | pin SUM related B combinational (positive_unate) cell_rise [0,0] | 93 |
| ha_1 | tt_025C_1v80 | 235 | 0.50 | pin SUM related B combinational (positive_unate) cell_rise [0,0] | 108 |
| inv_1 | ff_n40C_1v95 | 44 | 0.81 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 7 |
| inv_1 | ss_100C_1v60 | 44 | 0.55 | pin Y related A combinational (negative_unate) rise_transition [2,0] | 5 |
| inv_1 | tt_025C_1v80 | 44 | 0.72 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 7 |
| inv_2 | ff_n40C_1v95 | 44 | 0.48 | pin Y related A combinational (negative_unate) rise_transition [2,0] | 7 |
| inv_2 | ss_100C_1v60 | 44 | 0.79 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 8 |
| inv_2 | tt_025C_1v80 | 44 | 1.37 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 10 |
| inv_4 | ff_n40C_1v95 | 44 | 0.56 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 16 |
| inv_4 | ss_100C_1v60 | 44 | 0.67 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 15 |
| inv_4 | tt_025C_1v80 | 44 | 0.76 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 12 |
| inv_8 | ff_n40C_1v95 | 44 | 0.58 | pin Y related A internal_power fall_power [1,1] | 31 |
| inv_8 | ss_100C_1v60 | 44 | 0.68 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 30 |
| inv_8 | tt_025C_1v80 | 44 | 0.79 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 32 |
| mux2_1 | ff_n40C_1v95 | 174 | 0.44 | pin X related A1 combinational (positive_unate) rise_transition [2,0] | 188 |
| mux2_1 | ss_100C_1v60 | 174 | 0.60 | pin X related S combinational (positive_unate) rise_transition [2,0] | 259 |
| mux2_1 | tt_025C_1v80 | 174 | 0.41 | pin A0 internal_power rise_power [0] | 188 |
| nand2_1 | ff_n40C_1v95 | 91 | 0.75 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 26 |
| nand2_1 | ss_100C_1v60 | 91 | 0.97 | pin Y related B combinational (negative_unate) fall_transition [2,0] | 25 |
| nand2_1 | tt_025C_1v80 | 91 | 0.76 | pin Y related B combinational (negative_unate) fall_transition [2,0] | 24 |
| nand2_2 | ff_n40C_1v95 | 91 | 0.71 | pin Y related B combinational (negative_unate) fall_transition [2,0] | 45 |
| nand2_2 | ss_100C_1v60 | 91 | 0.82 | pin Y related A combinational (negative_unate) cell_fall [2,0] | 42 |
| nand2_2 | tt_025C_1v80 | 91 | 0.63 | pin Y related B combinational (negative_unate) fall_transition [2,0] | 42 |
| nand3_1 | ff_n40C_1v95 | 138 | 0.70 | pin Y related B combinational (negative_unate) fall_transition [2,0] | 78 |
| nand3_1 | ss_100C_1v60 | 138 | 1.21 | pin Y related A combinational (negative_unate) cell_fall [2,0] | 84 |
| nand3_1 | tt_025C_1v80 | 138 | 0.87 | pin Y related A combinational (negative_unate) cell_fall [2,0] | 69 |
| nor2_1 | ff_n40C_1v95 | 91 | 0.77 | pin Y related A combinational (negative_unate) cell_fall [2,0] | 22 |
| nor2_1 | ss_100C_1v60 | 91 | 0.68 | pin Y related B combinational (negative_unate) fall_transition [2,0] | 21 |
| nor2_1 | tt_025C_1v80 | 91 | 0.51 | pin Y related A combinational (negative_unate) cell_fall [2,0] | 19 |
| nor2_2 | ff_n40C_1v95 | 91 | 0.53 | pin Y related B combinational (negative_unate) fall_transition [2,0] | 40 |
| nor2_2 | ss_100C_1v60 | 91 | 0.56 | pin Y related A combinational (negative_unate) cell_rise [2,0] | 37 |
| nor2_2 | tt_025C_1v80 | 91 | 0.69 | pin Y related B combinational (negative_unate) fall_transition [2,0] | 38 |
| nor3_1 | ff_n40C_1v95 | 138 | 0.82 | pin Y related A combinational (negative_unate) cell_fall [2,0] | 72 |
| nor3_1 | ss_100C_1v60 | 138 | 1.27 | pin Y related A combinational (negative_unate) cell_rise [2,0] | 71 |
| nor3_1 | tt_025C_1v80 | 138 | 0.83 | pin Y related A combinational (negative_unate) cell_rise [1,0] | 67 |
| oai21_1 | ff_n40C_1v95 | 138 | 0.83 | pin B1 internal_power rise_power [0] | 73 |
| oai21_1 | ss_100C_1v60 | 138 | 1.00 | pin B1 internal_power rise_power [0] | 83 |
| oai21_1 | tt_025C_1v80 | 138 | 0.90 | pin B1 internal_power rise_power [0] | 88 |
| oai22_1 | ff_n40C_1v95 | 189 | 0.43 | pin Y related A1 combinational (negative_unate) cell_fall [1,0] | 231 |
| oai22_1 | ss_100C_1v60 | 189 | 0.83 | pin Y related A1 combinational (negative_unate) cell_fall [2,0] | 228 |
| oai22_1 | tt_025C_1v80 | 189 | 0.77 | pin Y related A1 combinational (negative_unate) cell_fall [2,0] | 250 |
| or2_1 | ff_n40C_1v95 | 91 | 0.28 | pin X related A combinational (positive_unate) fall_transition [2,0] | 31 |
| or2_1 | ss_100C_1v60 | 91 | 0.51 | pin X related B combinational (positive_unate) rise_transition [2,0] | 34 |
| or2_1 | tt_025C_1v80 | 91 | 0.34 | pin X related A combinational (positive_unate) rise_transition [2,0] | 34 |
| tap_1 | ff_n40C_1v95 | 1 | 0.00 | pin  cell cell_leakage_power | 0 |
| tap_1 | ss_100C_1v60 | 1 | 0.00 | pin  cell cell_leakage_power | 0 |
| tap_1 | tt_025C_1v80 | 1 | 0.00 | pin  cell cell_leakage_power | 1 |
| tie_1 | ff_n40C_1v95 | 1 | 0.00 | pin  cell cell_leakage_power | 0 |
| tie_1 | ss_100C_1v60 | 1 | 0.00 | pin  cell cell_leakage_power | 1 |
| tie_1 | tt_025C_1v80 | 1 | 0.00 | pin  cell cell_leakage_power | 0 |
| xnor2_1 | ff_n40C_1v95 | 159 | 0.69 | pin Y related B combinational (negative_unate) rise_transition [2,0] | 70 |
| xnor2_1 | ss_100C_1v60 | 159 | 1.07 | pin Y related B combinational (negative_unate) cell_fall [0,0] | 69 |
| xnor2_1 | tt_025C_1v80 | 159 | 0.71 | pin Y related B combinational (negative_unate) cell_fall [2,0] | 67 |
| xor2_1 | ff_n40C_1v95 | 159 | 1.25 | pin X related B combinational (negative_unate) cell_fall [2,0] | 69 |
| xor2_1 | ss_100C_1v60 | 159 | 0.91 | pin X related B combinational (negative_unate) fall_transition [2,0] | 79 |
| xor2_1 | tt_025C_1v80 | 159 | 0.92 | pin X related B combinational (negative_unate) fall_transition [2,0] | 75 |

## Disagreements

- lib/rift12t__ss_100C_1v60.lib: rift12t__aoi21_1 pin Y related A1 combinational (negative_unate) cell_rise [2,0]: committed 0.2212, simulated 0.23388, off by 0.0127 > tolerance 0.0114 (delay)
- lib/rift12t__ss_100C_1v60.lib: rift12t__aoi22_1 pin Y related A1 combinational (negative_unate) cell_rise [2,0]: committed 0.3627, simulated 0.38505, off by 0.0223 > tolerance 0.0174 (delay)
- lib/rift12t__ss_100C_1v60.lib: rift12t__aoi22_1 pin Y related A2 combinational (negative_unate) cell_rise [2,0]: committed 0.3963, simulated 0.41667, off by 0.0204 > tolerance 0.0187 (delay)
- lib/rift12t__ss_100C_1v60.lib: rift12t__dedffr_1 pin D related CLK setup_falling rise_constraint [0,1]: committed 0.4864, simulated 0.527017, off by 0.0406 > tolerance 0.0364 (constraint)
- lib/rift12t__ss_100C_1v60.lib: rift12t__dedffr_1 pin RESET_B related CLK recovery_falling rise_constraint [0,0]: committed 0.1982, simulated 0.22126, off by 0.0231 > tolerance 0.0211 (constraint)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__dffr_1 pin RESET_B related CLK recovery_rising rise_constraint [0,1]: committed 0.0432, simulated 0.0568756, off by 0.0137 > tolerance 0.0128 (constraint)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__edff2_1 pin DE related CLK hold_rising fall_constraint [0,1]: committed 0.1446, simulated 0.208216, off by 0.0636 > tolerance 0.0204 (constraint)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__edff2_1 pin DE related CLK setup_rising rise_constraint [0,1]: committed 0.2955, simulated 0.372266, off by 0.0768 > tolerance 0.0286 (constraint)
- lib/rift12t__ss_100C_1v60.lib: rift12t__edff2_1 pin DE related CLK hold_rising fall_constraint [0,1]: committed 0.1811, simulated 0.220508, off by 0.0394 > tolerance 0.021 (constraint)
- lib/rift12t__tt_025C_1v80.lib: rift12t__edff2_1 pin DE related CLK hold_rising fall_constraint [0,1]: committed 0.1463, simulated 0.211071, off by 0.0648 > tolerance 0.0206 (constraint)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__edff4_1 pin DE related CLK hold_rising fall_constraint [0,1]: committed 0.1184, simulated 0.1828, off by 0.0644 > tolerance 0.0191 (constraint)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__edff4_1 pin DE related CLK setup_rising rise_constraint [0,1]: committed 0.3327, simulated 0.405521, off by 0.0728 > tolerance 0.0303 (constraint)
- lib/rift12t__tt_025C_1v80.lib: rift12t__edff4_1 pin DE related CLK hold_rising fall_constraint [0,1]: committed 0.1375, simulated 0.173521, off by 0.036 > tolerance 0.0187 (constraint)
- lib/rift12t__ss_100C_1v60.lib: rift12t__edff_1 pin DE related CLK hold_rising fall_constraint [0,1]: committed 0.1948, simulated 0.226895, off by 0.0321 > tolerance 0.0213 (constraint)
- lib/rift12t__tt_025C_1v80.lib: rift12t__edff_1 pin DE related CLK hold_rising fall_constraint [0,1]: committed 0.1818, simulated 0.20824, off by 0.0264 > tolerance 0.0204 (constraint)
- lib/rift12t__tt_025C_1v80.lib: rift12t__inv_2 pin Y related A combinational (negative_unate) fall_transition [2,0]: committed 0.1187, simulated 0.1085, off by 0.0102 > tolerance 0.00743 (transition)
- lib/rift12t__ss_100C_1v60.lib: rift12t__nand3_1 pin Y related A combinational (negative_unate) cell_fall [2,0]: committed 0.2596, simulated 0.27539, off by 0.0158 > tolerance 0.013 (delay)
- lib/rift12t__ss_100C_1v60.lib: rift12t__nor3_1 pin Y related A combinational (negative_unate) cell_rise [2,0]: committed 0.2735, simulated 0.29085, off by 0.0173 > tolerance 0.0136 (delay)
- lib/rift12t__ss_100C_1v60.lib: rift12t__oai21_1 pin B1 internal_power rise_power [0]: committed -0.00302, simulated -0.00533736..-0.00357963, off by 0.00056 > tolerance 0.000558 (pin_power)
- lib/rift12t__ss_100C_1v60.lib: rift12t__xnor2_1 pin Y related B combinational (negative_unate) cell_fall [0,0]: committed 0.07799, simulated 0.0837333, off by 0.00574 > tolerance 0.00535 (delay)
- lib/rift12t__ss_100C_1v60.lib: rift12t__xnor2_1 pin Y related B combinational (negative_unate) cell_fall [2,0]: committed 0.3119, simulated 0.32713, off by 0.0152 > tolerance 0.0151 (delay)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__xor2_1 pin X related B combinational (negative_unate) cell_fall [2,0]: committed -0.01179, simulated -0.00884, off by 0.00295 > tolerance 0.00235 (delay)

## Entries off their simulation

| entry | committed | simulated | off / tolerance |
|---|---|---|---|
| aoi21_1 ss_100C_1v60 pin Y related A1 combinational (negative_unate) cell_rise [2,0] | 0.2212 | 0.23388 | 1.117 |
| aoi22_1 ss_100C_1v60 pin Y related A1 combinational (negative_unate) cell_rise [2,0] | 0.3627 | 0.38505 | 1.285 |
| aoi22_1 ss_100C_1v60 pin Y related A2 combinational (negative_unate) cell_rise [2,0] | 0.3963 | 0.41667 | 1.092 |
| dedffr_1 ss_100C_1v60 pin D related CLK setup_falling rise_constraint [0,1] | 0.4864 | 0.527017 | 1.118 |
| dedffr_1 ss_100C_1v60 pin RESET_B related CLK recovery_falling rise_constraint [0,0] | 0.1982 | 0.22126 | 1.095 |
| dffr_1 ff_n40C_1v95 pin RESET_B related CLK recovery_rising rise_constraint [0,1] | 0.0432 | 0.0568756 | 1.065 |
| edff2_1 ff_n40C_1v95 pin DE related CLK hold_rising fall_constraint [0,1] | 0.1446 | 0.208216 | 3.117 |
| edff2_1 ff_n40C_1v95 pin DE related CLK setup_rising rise_constraint [0,1] | 0.2955 | 0.372266 | 2.683 |
| edff2_1 ss_100C_1v60 pin DE related CLK hold_rising fall_constraint [0,1] | 0.1811 | 0.220508 | 1.875 |
| edff2_1 tt_025C_1v80 pin DE related CLK hold_rising fall_constraint [0,1] | 0.1463 | 0.211071 | 3.152 |
| edff4_1 ff_n40C_1v95 pin DE related CLK hold_rising fall_constraint [0,1] | 0.1184 | 0.1828 | 3.365 |
| edff4_1 ff_n40C_1v95 pin DE related CLK setup_rising rise_constraint [0,1] | 0.3327 | 0.405521 | 2.406 |
| edff4_1 tt_025C_1v80 pin DE related CLK hold_rising fall_constraint [0,1] | 0.1375 | 0.173521 | 1.929 |
| edff_1 ss_100C_1v60 pin DE related CLK hold_rising fall_constraint [0,1] | 0.1948 | 0.226895 | 1.504 |
| edff_1 tt_025C_1v80 pin DE related CLK hold_rising fall_constraint [0,1] | 0.1818 | 0.20824 | 1.296 |
| inv_2 tt_025C_1v80 pin Y related A combinational (negative_unate) fall_transition [2,0] | 0.1187 | 0.1085 | 1.374 |
| nand3_1 ss_100C_1v60 pin Y related A combinational (negative_unate) cell_fall [2,0] | 0.2596 | 0.27539 | 1.214 |
| nor3_1 ss_100C_1v60 pin Y related A combinational (negative_unate) cell_rise [2,0] | 0.2735 | 0.29085 | 1.273 |
| oai21_1 ss_100C_1v60 pin B1 internal_power rise_power [0] | -0.00302 | -0.00533736..-0.00357963 | 1.003 |
| xnor2_1 ss_100C_1v60 pin Y related B combinational (negative_unate) cell_fall [0,0] | 0.07799 | 0.0837333 | 1.074 |
| xnor2_1 ss_100C_1v60 pin Y related B combinational (negative_unate) cell_fall [2,0] | 0.3119 | 0.32713 | 1.010 |
| xor2_1 ff_n40C_1v95 pin X related B combinational (negative_unate) cell_fall [2,0] | -0.01179 | -0.00884 | 1.254 |

## Not recorded

- dff8_1 ff_n40C_1v95
- dff8_1 ss_100C_1v60
- dff8_1 tt_025C_1v80
- dffr8_1 ss_100C_1v60
- dffr8_1 tt_025C_1v80
- dffr_1 ss_100C_1v60
- edff8_1 ff_n40C_1v95
- edff8_1 ss_100C_1v60
- edff8_1 tt_025C_1v80

## Simulated again on every CI run (every other job only by `make libcheck`)

- dff_1 tt_025C_1v80: 31 jobs, 164 s recorded
- inv_1 tt_025C_1v80: 11 jobs, 7 s recorded
