# Every Liberty entry against an independent simulation

Written by `make libcheck` (`python3 -m rift.checks.liberty_record run`; `... report` rewrites it
from the record against the Liberty files as they are now); CI holds the committed
Liberty files to its record, `reports/liberty_sim.tsv`, and re-simulates one slot of its jobs
per run (tests/test_liberty_types.py, README "The Liberty"). Tolerances:
rift.checks.liberty_sim.TOLERANCE.

## Coverage

| figure | value |
|---|---|
| cells and corners in the Liberty files | 150 |
| cells and corners recorded | 142 |
| entries compared | 15855 |
| constraint and pulse-width entries off by more than their tolerance | 4 |
| delay and transition entries off by more than their tolerance | 15 |
| capacitance and power entries off by more than their tolerance | 1 |
| leakage entries off by more than their tolerance | 18 |
| tables and groups no recorded entry reaches | 33 |
| other problems (a failed simulation, an entry the file lacks) | 0 |
| job hours (the sum of each job's wall time) | 11.3 |
| wall minutes, workers | 98, 8 |
| jobs CI's rotation leaves to make libcheck (over 100 s) | 60 |

## Per cell and corner

| cell | corner | entries | worst difference / tolerance | at | simulation (s) |
|---|---|---|---|---|---|
| and2_1 | ff_n40C_1v95 | 91 | 1.00 | pin X related A combinational (positive_unate) fall_transition [0,0] | 14 |
| and2_1 | ss_100C_1v60 | 91 | 0.49 | pin X related A combinational (positive_unate) fall_transition [2,0] | 14 |
| and2_1 | tt_025C_1v80 | 91 | 0.73 | pin X related A combinational (positive_unate) fall_transition [0,0] | 12 |
| aoi21_1 | ff_n40C_1v95 | 138 | 0.53 | pin Y related B1 combinational (negative_unate) cell_fall [2,0] | 39 |
| aoi21_1 | ss_100C_1v60 | 138 | 0.84 | pin Y related B1 combinational (negative_unate) rise_transition [2,0] | 41 |
| aoi21_1 | tt_025C_1v80 | 138 | 0.63 | pin Y related A1 combinational (negative_unate) fall_transition [2,0] | 40 |
| aoi22_1 | ff_n40C_1v95 | 189 | 4.52 | pin  leakage_power when !A1&!A2&!B1&!B2 value | 131 |
| aoi22_1 | ss_100C_1v60 | 189 | 0.56 | pin Y related B1 combinational (negative_unate) fall_transition [0,0] | 107 |
| aoi22_1 | tt_025C_1v80 | 189 | 0.51 | pin B1 internal_power rise_power [0] | 101 |
| buf_1 | ff_n40C_1v95 | 44 | 0.66 | pin X related A combinational (positive_unate) rise_transition [1,0] | 5 |
| buf_1 | ss_100C_1v60 | 44 | 0.46 | pin X related A combinational (positive_unate) fall_transition [2,0] | 5 |
| buf_1 | tt_025C_1v80 | 44 | 0.61 | pin X related A combinational (positive_unate) fall_transition [0,0] | 6 |
| buf_2 | ff_n40C_1v95 | 44 | 0.85 | pin X related A combinational (positive_unate) rise_transition [0,0] | 6 |
| buf_2 | ss_100C_1v60 | 44 | 0.69 | pin X related A combinational (positive_unate) fall_transition [2,0] | 6 |
| buf_2 | tt_025C_1v80 | 44 | 0.73 | pin X related A combinational (positive_unate) fall_transition [0,0] | 5 |
| buf_4 | ff_n40C_1v95 | 44 | 0.48 | pin X related A combinational (positive_unate) fall_transition [0,0] | 8 |
| buf_4 | ss_100C_1v60 | 44 | 0.41 | pin X related A combinational (positive_unate) rise_transition [2,0] | 10 |
| buf_4 | tt_025C_1v80 | 44 | 0.37 | pin X related A combinational (positive_unate) fall_transition [2,0] | 10 |
| buf_8 | ff_n40C_1v95 | 44 | 0.59 | pin X related A combinational (positive_unate) fall_transition [0,0] | 16 |
| buf_8 | ss_100C_1v60 | 44 | 0.46 | pin X related A combinational (positive_unate) rise_transition [2,0] | 16 |
| buf_8 | tt_025C_1v80 | 44 | 0.31 | pin X related A combinational (positive_unate) rise_transition [0,0] | 19 |
| clkbuf_2 | ff_n40C_1v95 | 44 | 0.79 | pin X related A combinational (positive_unate) rise_transition [0,0] | 5 |
| clkbuf_2 | ss_100C_1v60 | 44 | 0.43 | pin X related A combinational (positive_unate) rise_transition [2,0] | 6 |
| clkbuf_2 | tt_025C_1v80 | 44 | 0.63 | pin X related A combinational (positive_unate) rise_transition [0,0] | 8 |
| clkbuf_4 | ff_n40C_1v95 | 44 | 0.37 | pin X related A combinational (positive_unate) rise_transition [0,0] | 8 |
| clkbuf_4 | ss_100C_1v60 | 44 | 0.86 | pin X related A combinational (positive_unate) fall_transition [2,0] | 7 |
| clkbuf_4 | tt_025C_1v80 | 44 | 0.38 | pin X related A combinational (positive_unate) fall_transition [2,0] | 6 |
| clkbuf_8 | ff_n40C_1v95 | 44 | 0.39 | pin X related A combinational (positive_unate) fall_transition [1,0] | 13 |
| clkbuf_8 | ss_100C_1v60 | 44 | 0.43 | pin X related A combinational (positive_unate) fall_transition [2,0] | 12 |
| clkbuf_8 | tt_025C_1v80 | 44 | 0.24 | pin X related A combinational (positive_unate) rise_transition [0,2] | 16 |
| decap_4 | ff_n40C_1v95 | 0 | 0.00 | - | 0 |
| decap_4 | ss_100C_1v60 | 0 | 0.00 | - | 0 |
| decap_4 | tt_025C_1v80 | 0 | 0.00 | - | 0 |
| decap_8 | ff_n40C_1v95 | 0 | 0.00 | - | 0 |
| decap_8 | ss_100C_1v60 | 0 | 0.00 | - | 0 |
| decap_8 | tt_025C_1v80 | 0 | 0.00 | - | 0 |
| dedff_1 | ff_n40C_1v95 | 131 | 0.65 | pin CLK related CLK min_pulse_width rise_constraint [1] | 387 |
| dedff_1 | ss_100C_1v60 | 131 | 0.51 | pin Q related CLK rising_edge fall_transition [1,0] | 726 |
| dedff_1 | tt_025C_1v80 | 131 | 0.56 | pin CLK internal_power rise_power [1] | 557 |
| dedffr_1 | ff_n40C_1v95 | 176 | 0.61 | pin D related CLK setup_rising fall_constraint [1,0] | 875 |
| dedffr_1 | ss_100C_1v60 | 176 | 1.11 | pin D related CLK setup_falling rise_constraint [0,1] | 1559 |
| dedffr_1 | tt_025C_1v80 | 176 | 1.42 | pin RESET_B related CLK recovery_falling rise_constraint [1,1] | 1028 |
| dff2_1 | ff_n40C_1v95 | 140 | 0.21 | pin Q0 related CLK rising_edge fall_transition [0,0] | 283 |
| dff2_1 | ss_100C_1v60 | 140 | 0.37 | pin  leakage_power when CLK&D0&D1&Q0&Q1 value | 586 |
| dff2_1 | tt_025C_1v80 | 140 | 0.32 | pin CLK related CLK min_pulse_width rise_constraint [1] | 365 |
| dff4_1 | ff_n40C_1v95 | 262 | 0.38 | pin CLK related CLK min_pulse_width rise_constraint [1] | 462 |
| dff4_1 | ss_100C_1v60 | 262 | 0.38 | pin  leakage_power when CLK&!D0&!D1&!D2&!D3&Q0&Q1&Q2&Q3 value | 1147 |
| dff4_1 | tt_025C_1v80 | 262 | 0.37 | pin D0 related CLK setup_rising fall_constraint [0,0] | 653 |
| dff_1 | ff_n40C_1v95 | 79 | 0.24 | pin Q related CLK rising_edge fall_transition [0,0] | 152 |
| dff_1 | ss_100C_1v60 | 79 | 0.43 | pin D related CLK setup_rising fall_constraint [0,0] | 304 |
| dff_1 | tt_025C_1v80 | 79 | 0.84 | pin D related CLK setup_rising fall_constraint [1,0] | 182 |
| dffr2_1 | ff_n40C_1v95 | 195 | 0.65 | pin RESET_B related CLK recovery_rising rise_constraint [1,1] | 892 |
| dffr2_1 | ss_100C_1v60 | 195 | 0.70 | pin RESET_B internal_power rise_power [0] | 2472 |
| dffr2_1 | tt_025C_1v80 | 195 | 0.66 | pin RESET_B internal_power rise_power [0] | 1681 |
| dffr4_1 | ff_n40C_1v95 | 353 | 0.63 | pin RESET_B internal_power rise_power [0] | 2111 |
| dffr4_1 | ss_100C_1v60 | 353 | 0.72 | pin RESET_B internal_power rise_power [0] | 3471 |
| dffr4_1 | tt_025C_1v80 | 353 | 0.68 | pin RESET_B internal_power rise_power [0] | 2339 |
| dffr8_1 | ff_n40C_1v95 | 669 | 0.64 | pin RESET_B internal_power rise_power [0] | 5770 |
| dffr_1 | ff_n40C_1v95 | 116 | 0.57 | pin RESET_B internal_power rise_power [0] | 437 |
| dffr_1 | ss_100C_1v60 | 116 | 0.84 | pin RESET_B related CLK recovery_rising rise_constraint [0,0] | 1222 |
| dffr_1 | tt_025C_1v80 | 116 | 0.61 | pin RESET_B internal_power rise_power [0] | 1000 |
| diode_2 | ff_n40C_1v95 | 3 | 10.00 | pin  cell cell_leakage_power | 0 |
| diode_2 | ss_100C_1v60 | 3 | 0.00 | pin  cell cell_leakage_power | 0 |
| diode_2 | tt_025C_1v80 | 3 | 0.03 | pin  cell cell_leakage_power | 0 |
| dlygate_1 | ff_n40C_1v95 | 44 | 0.25 | pin X related A combinational (positive_unate) rise_transition [2,2] | 7 |
| dlygate_1 | ss_100C_1v60 | 44 | 0.55 | pin X related A combinational (positive_unate) fall_transition [0,0] | 8 |
| dlygate_1 | tt_025C_1v80 | 44 | 0.27 | pin X related A combinational (positive_unate) fall_transition [2,2] | 8 |
| edff2_1 | ff_n40C_1v95 | 153 | 0.61 | pin D0 related CLK setup_rising fall_constraint [1,0] | 371 |
| edff2_1 | ss_100C_1v60 | 153 | 0.38 | pin D0 related CLK setup_rising fall_constraint [1,0] | 722 |
| edff2_1 | tt_025C_1v80 | 153 | 0.43 | pin D0 related CLK setup_rising fall_constraint [1,1] | 415 |
| edff4_1 | ff_n40C_1v95 | 279 | 0.35 | pin DE capacitance rise_capacitance | 923 |
| edff4_1 | ss_100C_1v60 | 279 | 0.43 | pin D0 related CLK setup_rising fall_constraint [0,0] | 1801 |
| edff4_1 | tt_025C_1v80 | 279 | 0.38 | pin DE capacitance rise_capacitance | 852 |
| edff_1 | ff_n40C_1v95 | 90 | 0.20 | pin DE internal_power when !CLK rise_power [0] | 244 |
| edff_1 | ss_100C_1v60 | 90 | 0.25 | pin Q related CLK rising_edge fall_transition [1,0] | 565 |
| edff_1 | tt_025C_1v80 | 90 | 0.19 | pin D related CLK setup_rising fall_constraint [1,1] | 333 |
| fa_1 | ff_n40C_1v95 | 354 | 0.46 | pin SUM related A combinational (negative_unate) rise_transition [1,0] | 497 |
| fa_1 | ss_100C_1v60 | 354 | 0.64 | pin SUM related A combinational (positive_unate) rise_transition [2,0] | 591 |
| fa_1 | tt_025C_1v80 | 354 | 0.90 | pin SUM related A combinational (positive_unate) fall_transition [2,0] | 433 |
| fill_1 | ff_n40C_1v95 | 0 | 0.00 | - | 0 |
| fill_1 | ss_100C_1v60 | 0 | 0.00 | - | 0 |
| fill_1 | tt_025C_1v80 | 0 | 0.00 | - | 0 |
| fill_2 | ff_n40C_1v95 | 0 | 0.00 | - | 0 |
| fill_2 | ss_100C_1v60 | 0 | 0.00 | - | 0 |
| fill_2 | tt_025C_1v80 | 0 | 0.00 | - | 0 |
| ha_1 | ff_n40C_1v95 | 235 | 0.84 | pin SUM related A combinational (negative_unate) fall_transition [1,0] | 34 |
| ha_1 | ss_100C_1v60 | 235 | 0.69 | pin SUM related B combinational (positive_unate) rise_transition [2,0] | 33 |
| ha_1 | tt_025C_1v80 | 235 | 0.55 | pin COUT related B combinational (positive_unate) fall_transition [0,0] | 31 |
| inv_1 | ff_n40C_1v95 | 44 | 0.78 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 6 |
| inv_1 | ss_100C_1v60 | 44 | 0.54 | pin Y related A combinational (negative_unate) rise_transition [2,0] | 4 |
| inv_1 | tt_025C_1v80 | 44 | 0.70 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 4 |
| inv_2 | ff_n40C_1v95 | 44 | 0.84 | pin Y related A combinational (negative_unate) fall_transition [0,0] | 5 |
| inv_2 | ss_100C_1v60 | 44 | 0.77 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 6 |
| inv_2 | tt_025C_1v80 | 44 | 1.36 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 6 |
| inv_4 | ff_n40C_1v95 | 44 | 0.85 | pin  leakage_power when !A value | 8 |
| inv_4 | ss_100C_1v60 | 44 | 0.67 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 7 |
| inv_4 | tt_025C_1v80 | 44 | 0.74 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 9 |
| inv_8 | ff_n40C_1v95 | 44 | 0.94 | pin  leakage_power when !A value | 14 |
| inv_8 | ss_100C_1v60 | 44 | 0.66 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 12 |
| inv_8 | tt_025C_1v80 | 44 | 0.77 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 9 |
| mux2_1 | ff_n40C_1v95 | 174 | 0.71 | pin X related S combinational (positive_unate) rise_transition [0,0] | 82 |
| mux2_1 | ss_100C_1v60 | 174 | 0.58 | pin X related S combinational (positive_unate) rise_transition [2,0] | 57 |
| mux2_1 | tt_025C_1v80 | 174 | 0.41 | pin A0 internal_power rise_power [0] | 58 |
| nand2_1 | ff_n40C_1v95 | 91 | 6.56 | pin  leakage_power when !A&!B value | 10 |
| nand2_1 | ss_100C_1v60 | 91 | 1.28 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 10 |
| nand2_1 | tt_025C_1v80 | 91 | 0.74 | pin Y related B combinational (negative_unate) fall_transition [2,0] | 10 |
| nand2_2 | ff_n40C_1v95 | 91 | 31.08 | pin  leakage_power when !A&!B value | 16 |
| nand2_2 | ss_100C_1v60 | 91 | 1.01 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 16 |
| nand2_2 | tt_025C_1v80 | 91 | 4.82 | pin  leakage_power when !A&!B value | 16 |
| nand3_1 | ff_n40C_1v95 | 138 | 32.67 | pin  leakage_power when !A&!B&C value | 35 |
| nand3_1 | ss_100C_1v60 | 138 | 1.73 | pin Y related A combinational (negative_unate) fall_transition [2,0] | 35 |
| nand3_1 | tt_025C_1v80 | 138 | 1.55 | pin  leakage_power when !A&!B&!C value | 35 |
| nor2_1 | ff_n40C_1v95 | 91 | 0.72 | pin Y related A combinational (negative_unate) cell_fall [2,0] | 10 |
| nor2_1 | ss_100C_1v60 | 91 | 0.67 | pin Y related B combinational (negative_unate) fall_transition [2,0] | 10 |
| nor2_1 | tt_025C_1v80 | 91 | 0.48 | pin Y related A combinational (negative_unate) cell_fall [2,0] | 12 |
| nor2_2 | ff_n40C_1v95 | 91 | 0.51 | pin Y related B combinational (negative_unate) fall_transition [2,0] | 20 |
| nor2_2 | ss_100C_1v60 | 91 | 0.53 | pin Y related B combinational (negative_unate) rise_transition [2,0] | 19 |
| nor2_2 | tt_025C_1v80 | 91 | 0.68 | pin Y related B combinational (negative_unate) fall_transition [2,0] | 16 |
| nor3_1 | ff_n40C_1v95 | 138 | 0.79 | pin Y related A combinational (negative_unate) cell_fall [2,0] | 34 |
| nor3_1 | ss_100C_1v60 | 138 | 0.82 | pin B capacitance rise_capacitance | 34 |
| nor3_1 | tt_025C_1v80 | 138 | 0.79 | pin B capacitance rise_capacitance | 34 |
| oai21_1 | ff_n40C_1v95 | 138 | 8.53 | pin  leakage_power when !A1&!A2&!B1 value | 32 |
| oai21_1 | ss_100C_1v60 | 138 | 1.08 | pin Y related A1 combinational (negative_unate) fall_transition [2,0] | 32 |
| oai21_1 | tt_025C_1v80 | 138 | 0.91 | pin Y related A1 combinational (negative_unate) fall_transition [2,0] | 32 |
| oai22_1 | ff_n40C_1v95 | 189 | 1.81 | pin  leakage_power when !A1&!A2&!B1&!B2 value | 107 |
| oai22_1 | ss_100C_1v60 | 189 | 1.38 | pin Y related A1 combinational (negative_unate) fall_transition [2,0] | 109 |
| oai22_1 | tt_025C_1v80 | 189 | 0.99 | pin Y related A1 combinational (negative_unate) fall_transition [2,0] | 121 |
| or2_1 | ff_n40C_1v95 | 91 | 0.77 | pin X related B combinational (positive_unate) rise_transition [1,0] | 13 |
| or2_1 | ss_100C_1v60 | 91 | 0.43 | pin X related B combinational (positive_unate) rise_transition [2,0] | 11 |
| or2_1 | tt_025C_1v80 | 91 | 0.56 | pin X related B combinational (positive_unate) rise_transition [0,0] | 14 |
| tap_1 | ff_n40C_1v95 | 0 | 0.00 | - | 0 |
| tap_1 | ss_100C_1v60 | 0 | 0.00 | - | 0 |
| tap_1 | tt_025C_1v80 | 0 | 0.00 | - | 0 |
| tie_1 | ff_n40C_1v95 | 0 | 0.00 | - | 0 |
| tie_1 | ss_100C_1v60 | 0 | 0.00 | - | 0 |
| tie_1 | tt_025C_1v80 | 0 | 0.00 | - | 0 |
| xnor2_1 | ff_n40C_1v95 | 159 | 0.66 | pin Y related B combinational (negative_unate) rise_transition [2,0] | 27 |
| xnor2_1 | ss_100C_1v60 | 159 | 1.76 | pin Y related B combinational (negative_unate) fall_transition [2,0] | 27 |
| xnor2_1 | tt_025C_1v80 | 159 | 0.93 | pin Y related B combinational (negative_unate) fall_transition [2,0] | 25 |
| xor2_1 | ff_n40C_1v95 | 159 | 1.26 | pin X related B combinational (negative_unate) cell_fall [2,0] | 25 |
| xor2_1 | ss_100C_1v60 | 159 | 0.90 | pin X related B combinational (negative_unate) fall_transition [2,0] | 26 |
| xor2_1 | tt_025C_1v80 | 159 | 0.90 | pin X related B combinational (negative_unate) fall_transition [2,0] | 27 |

## Disagreements

- lib/rift12t__ff_n40C_1v95.lib: rift12t__and2_1 pin X related A combinational (positive_unate) fall_transition [0,0]: committed 0.01072, simulated 0.01339, off by 0.00267 > tolerance 0.00267 (transition)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__aoi22_1 pin  leakage_power when !A1&!A2&!B1&!B2 value: committed 1.302e-06, simulated 2.37466e-06, off by 1.07e-06 > tolerance 2.37e-07 (leakage)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__decap_4 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ss_100C_1v60.lib: rift12t__decap_4 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__tt_025C_1v80.lib: rift12t__decap_4 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__decap_8 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ss_100C_1v60.lib: rift12t__decap_8 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__tt_025C_1v80.lib: rift12t__decap_8 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ss_100C_1v60.lib: rift12t__dedffr_1 pin D related CLK setup_falling rise_constraint [0,1]: committed 0.4864, simulated 0.526912, off by 0.0405 > tolerance 0.0363 (constraint)
- lib/rift12t__ss_100C_1v60.lib: rift12t__dedffr_1 pin RESET_B related CLK recovery_falling rise_constraint [0,0]: committed 0.1982, simulated 0.221164, off by 0.023 > tolerance 0.0211 (constraint)
- lib/rift12t__tt_025C_1v80.lib: rift12t__dedffr_1 pin RESET_B related CLK recovery_falling rise_constraint [0,0]: committed 0.09629, simulated 0.0820396, off by 0.0143 > tolerance 0.0141 (constraint)
- lib/rift12t__tt_025C_1v80.lib: rift12t__dedffr_1 pin RESET_B related CLK recovery_falling rise_constraint [1,1]: committed -0.08864, simulated -0.110663, off by 0.022 > tolerance 0.0155 (constraint)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__diode_2 pin  cell cell_leakage_power: committed 0, simulated 6.76542e-09, off by 6.77e-09 > tolerance 6.77e-10 (leakage)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__diode_2 pin  leakage_power when DIODE value: committed 0, simulated 1.35308e-08, off by 1.35e-08 > tolerance 1.35e-09 (leakage)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__diode_2 pin DIODE capacitance capacitance: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__diode_2 pin DIODE capacitance rise_capacitance: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__diode_2 pin DIODE capacitance fall_capacitance: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__diode_2 pin DIODE internal_power rise_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__diode_2 pin DIODE internal_power fall_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ss_100C_1v60.lib: rift12t__diode_2 pin DIODE capacitance capacitance: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ss_100C_1v60.lib: rift12t__diode_2 pin DIODE capacitance rise_capacitance: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ss_100C_1v60.lib: rift12t__diode_2 pin DIODE capacitance fall_capacitance: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ss_100C_1v60.lib: rift12t__diode_2 pin DIODE internal_power rise_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ss_100C_1v60.lib: rift12t__diode_2 pin DIODE internal_power fall_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__tt_025C_1v80.lib: rift12t__diode_2 pin DIODE capacitance capacitance: no recorded simulation reaches it (make libcheck)
- lib/rift12t__tt_025C_1v80.lib: rift12t__diode_2 pin DIODE capacitance rise_capacitance: no recorded simulation reaches it (make libcheck)
- lib/rift12t__tt_025C_1v80.lib: rift12t__diode_2 pin DIODE capacitance fall_capacitance: no recorded simulation reaches it (make libcheck)
- lib/rift12t__tt_025C_1v80.lib: rift12t__diode_2 pin DIODE internal_power rise_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__tt_025C_1v80.lib: rift12t__diode_2 pin DIODE internal_power fall_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__fill_1 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ss_100C_1v60.lib: rift12t__fill_1 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__tt_025C_1v80.lib: rift12t__fill_1 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__fill_2 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ss_100C_1v60.lib: rift12t__fill_2 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__tt_025C_1v80.lib: rift12t__fill_2 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__tt_025C_1v80.lib: rift12t__inv_2 pin Y related A combinational (negative_unate) fall_transition [2,0]: committed 0.1187, simulated 0.10859, off by 0.0101 > tolerance 0.00743 (transition)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__nand2_1 pin  leakage_power when !A&!B value: committed 6.09e-07, simulated 1.76916e-06, off by 1.16e-06 > tolerance 1.77e-07 (leakage)
- lib/rift12t__ss_100C_1v60.lib: rift12t__nand2_1 pin Y related A combinational (negative_unate) fall_transition [2,0]: committed 0.1299, simulated 0.11965, off by 0.0102 > tolerance 0.00798 (transition)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__nand2_2 pin  leakage_power when !A&!B value: committed 1.434e-05, simulated -6.80263e-06, off by 2.11e-05 > tolerance 6.8e-07 (leakage)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__nand2_2 pin  leakage_power when !A&B value: committed 5.739e-05, simulated 3.47912e-05, off by 2.26e-05 > tolerance 3.48e-06 (leakage)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__nand2_2 pin  leakage_power when A&!B value: committed 7.171e-05, simulated 4.85656e-05, off by 2.31e-05 > tolerance 4.86e-06 (leakage)
- lib/rift12t__ss_100C_1v60.lib: rift12t__nand2_2 pin Y related A combinational (negative_unate) fall_transition [2,0]: committed 0.1241, simulated 0.1162, off by 0.0079 > tolerance 0.00781 (transition)
- lib/rift12t__tt_025C_1v80.lib: rift12t__nand2_2 pin  leakage_power when !A&!B value: committed 7.281e-05, simulated 4.91419e-05, off by 2.37e-05 > tolerance 4.91e-06 (leakage)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__nand3_1 pin  leakage_power when !A&!B&!C value: committed 1.764e-06, simulated -7.84789e-07, off by 2.55e-06 > tolerance 7.85e-08 (leakage)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__nand3_1 pin  leakage_power when !A&!B&C value: committed 1.764e-06, simulated -7.78023e-07, off by 2.54e-06 > tolerance 7.78e-08 (leakage)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__nand3_1 pin  leakage_power when !A&B&!C value: committed 1.758e-06, simulated -7.94937e-07, off by 2.55e-06 > tolerance 7.95e-08 (leakage)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__nand3_1 pin  leakage_power when !A&B&C value: committed 9.697e-06, simulated 7.86819e-06, off by 1.83e-06 > tolerance 7.87e-07 (leakage)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__nand3_1 pin  leakage_power when A&!B&!C value: committed 1.761e-06, simulated -7.78023e-07, off by 2.54e-06 > tolerance 7.78e-08 (leakage)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__nand3_1 pin  leakage_power when A&!B&C value: committed 1.058e-05, simulated 7.87495e-06, off by 2.71e-06 > tolerance 7.87e-07 (leakage)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__nand3_1 pin  leakage_power when A&B&!C value: committed 1.499e-05, simulated 1.22014e-05, off by 2.79e-06 > tolerance 1.22e-06 (leakage)
- lib/rift12t__ss_100C_1v60.lib: rift12t__nand3_1 pin Y related A combinational (negative_unate) cell_fall [2,0]: committed 0.2596, simulated 0.27536, off by 0.0158 > tolerance 0.013 (delay)
- lib/rift12t__ss_100C_1v60.lib: rift12t__nand3_1 pin Y related A combinational (negative_unate) fall_transition [2,0]: committed 0.1452, simulated 0.13045, off by 0.0147 > tolerance 0.00852 (transition)
- lib/rift12t__ss_100C_1v60.lib: rift12t__nand3_1 pin Y related B combinational (negative_unate) fall_transition [2,0]: committed 0.1692, simulated 0.15893, off by 0.0103 > tolerance 0.00995 (transition)
- lib/rift12t__tt_025C_1v80.lib: rift12t__nand3_1 pin  leakage_power when !A&!B&!C value: committed 1.059e-05, simulated 9.17079e-06, off by 1.42e-06 > tolerance 9.17e-07 (leakage)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__oai21_1 pin  leakage_power when !A1&!A2&!B1 value: committed 1.197e-06, simulated 6.46098e-07, off by 5.51e-07 > tolerance 6.46e-08 (leakage)
- lib/rift12t__ss_100C_1v60.lib: rift12t__oai21_1 pin B1 internal_power rise_power [0]: committed -0.00302, simulated -0.00533736..-0.00357963, off by 0.00056 > tolerance 0.000558 (pin_power)
- lib/rift12t__ss_100C_1v60.lib: rift12t__oai21_1 pin Y related A1 combinational (negative_unate) fall_transition [2,0]: committed 0.1787, simulated 0.16745, off by 0.0113 > tolerance 0.0104 (transition)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__oai22_1 pin  leakage_power when !A1&!A2&!B1&!B2 value: committed 1.167e-06, simulated 9.87752e-07, off by 1.79e-07 > tolerance 9.88e-08 (leakage)
- lib/rift12t__ss_100C_1v60.lib: rift12t__oai22_1 pin Y related A1 combinational (negative_unate) fall_transition [2,0]: committed 0.1952, simulated 0.18004, off by 0.0152 > tolerance 0.011 (transition)
- lib/rift12t__ss_100C_1v60.lib: rift12t__oai22_1 pin Y related A2 combinational (negative_unate) fall_transition [2,0]: committed 0.2079, simulated 0.19502, off by 0.0129 > tolerance 0.0118 (transition)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__tap_1 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ss_100C_1v60.lib: rift12t__tap_1 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__tt_025C_1v80.lib: rift12t__tap_1 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__tie_1 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ss_100C_1v60.lib: rift12t__tie_1 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__tt_025C_1v80.lib: rift12t__tie_1 cell_leakage_power: no recorded simulation reaches it (make libcheck)
- lib/rift12t__ss_100C_1v60.lib: rift12t__xnor2_1 pin Y related A combinational (negative_unate) fall_transition [2,0]: committed 0.1667, simulated 0.1553, off by 0.0114 > tolerance 0.00976 (transition)
- lib/rift12t__ss_100C_1v60.lib: rift12t__xnor2_1 pin Y related B combinational (negative_unate) cell_fall [0,0]: committed 0.07799, simulated 0.0833233, off by 0.00533 > tolerance 0.00533 (delay)
- lib/rift12t__ss_100C_1v60.lib: rift12t__xnor2_1 pin Y related B combinational (negative_unate) cell_fall [2,0]: committed 0.3119, simulated 0.32708, off by 0.0152 > tolerance 0.0151 (delay)
- lib/rift12t__ss_100C_1v60.lib: rift12t__xnor2_1 pin Y related B combinational (negative_unate) fall_transition [2,0]: committed 0.1615, simulated 0.14517, off by 0.0163 > tolerance 0.00926 (transition)
- lib/rift12t__ff_n40C_1v95.lib: rift12t__xor2_1 pin X related B combinational (negative_unate) cell_fall [2,0]: committed -0.01179, simulated -0.00883, off by 0.00296 > tolerance 0.00235 (delay)

## Not recorded

- dff8_1 ff_n40C_1v95
- dff8_1 ss_100C_1v60
- dff8_1 tt_025C_1v80
- dffr8_1 ss_100C_1v60
- dffr8_1 tt_025C_1v80
- edff8_1 ff_n40C_1v95
- edff8_1 ss_100C_1v60
- edff8_1 tt_025C_1v80

## Jobs CI does not re-simulate (over 100 s recorded; `make libcheck` does)

- dedffr_1 ss_100C_1v60 delays [1,1]: 103 s
- dedffr_1 ss_100C_1v60 pin capacitance: 130 s
- dff4_1 ss_100C_1v60 delays [1,1]: 118 s
- dff4_1 ss_100C_1v60 pin capacitance: 199 s
- dffr2_1 ff_n40C_1v95 pin capacitance: 113 s
- dffr2_1 ss_100C_1v60 delays [1,1]: 265 s
- dffr2_1 ss_100C_1v60 min_pulse_width RESET_B [0]: 110 s
- dffr2_1 ss_100C_1v60 min_pulse_width RESET_B [1]: 116 s
- dffr2_1 ss_100C_1v60 pin capacitance: 332 s
- dffr2_1 tt_025C_1v80 pin capacitance: 112 s
- dffr4_1 ff_n40C_1v95 delays [1,1]: 166 s
- dffr4_1 ff_n40C_1v95 pin capacitance: 290 s
- dffr4_1 ss_100C_1v60 delays [1,1]: 318 s
- dffr4_1 ss_100C_1v60 min_pulse_width RESET_B [0]: 120 s
- dffr4_1 ss_100C_1v60 min_pulse_width RESET_B [1]: 116 s
- dffr4_1 ss_100C_1v60 pin capacitance: 497 s
- dffr4_1 ss_100C_1v60 setup_rising rise_constraint [0,0]: 109 s
- dffr4_1 ss_100C_1v60 setup_rising rise_constraint [0,1]: 128 s
- dffr4_1 ss_100C_1v60 setup_rising rise_constraint [1,1]: 113 s
- dffr4_1 tt_025C_1v80 delays [1,1]: 164 s
- dffr4_1 tt_025C_1v80 pin capacitance: 373 s
- dffr8_1 ff_n40C_1v95 delays [1,1]: 389 s
- dffr8_1 ff_n40C_1v95 hold_rising fall_constraint [0,1]: 147 s
- dffr8_1 ff_n40C_1v95 hold_rising fall_constraint [1,0]: 104 s
- dffr8_1 ff_n40C_1v95 hold_rising fall_constraint [1,1]: 179 s
- dffr8_1 ff_n40C_1v95 hold_rising rise_constraint [0,1]: 112 s
- dffr8_1 ff_n40C_1v95 hold_rising rise_constraint [1,1]: 122 s
- dffr8_1 ff_n40C_1v95 leakage: 164 s
- dffr8_1 ff_n40C_1v95 min_pulse_width RESET_B [0]: 168 s
- dffr8_1 ff_n40C_1v95 min_pulse_width RESET_B [1]: 183 s
- dffr8_1 ff_n40C_1v95 min_pulse_width low [1]: 101 s
- dffr8_1 ff_n40C_1v95 pin capacitance: 768 s
- dffr8_1 ff_n40C_1v95 recovery_rising [0,0]: 119 s
- dffr8_1 ff_n40C_1v95 recovery_rising [0,1]: 155 s
- dffr8_1 ff_n40C_1v95 recovery_rising [1,0]: 140 s
- dffr8_1 ff_n40C_1v95 recovery_rising [1,1]: 164 s
- dffr8_1 ff_n40C_1v95 removal_rising [0,0]: 134 s
- dffr8_1 ff_n40C_1v95 removal_rising [0,1]: 160 s
- dffr8_1 ff_n40C_1v95 removal_rising [1,0]: 147 s
- dffr8_1 ff_n40C_1v95 removal_rising [1,1]: 168 s
- dffr8_1 ff_n40C_1v95 setup_rising fall_constraint [0,0]: 154 s
- dffr8_1 ff_n40C_1v95 setup_rising fall_constraint [0,1]: 103 s
- dffr8_1 ff_n40C_1v95 setup_rising fall_constraint [1,1]: 125 s
- dffr8_1 ff_n40C_1v95 setup_rising rise_constraint [0,0]: 186 s
- dffr8_1 ff_n40C_1v95 setup_rising rise_constraint [0,1]: 201 s
- dffr8_1 ff_n40C_1v95 setup_rising rise_constraint [1,0]: 203 s
- dffr8_1 ff_n40C_1v95 setup_rising rise_constraint [1,1]: 196 s
- dffr_1 ss_100C_1v60 delays [1,1]: 529 s
- dffr_1 ss_100C_1v60 pin capacitance: 112 s
- dffr_1 tt_025C_1v80 delays [1,1]: 534 s
- edff2_1 ss_100C_1v60 pin capacitance: 195 s
- edff2_1 tt_025C_1v80 pin capacitance: 104 s
- edff4_1 ff_n40C_1v95 pin capacitance: 184 s
- edff4_1 ss_100C_1v60 delays [1,1]: 137 s
- edff4_1 ss_100C_1v60 pin capacitance: 428 s
- edff4_1 tt_025C_1v80 pin capacitance: 217 s
- edff_1 ss_100C_1v60 pin capacitance: 145 s
- fa_1 ff_n40C_1v95 pin capacitance: 275 s
- fa_1 ss_100C_1v60 pin capacitance: 302 s
- fa_1 tt_025C_1v80 pin capacitance: 185 s
