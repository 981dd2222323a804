figures not yet met:

| cell | quantity | bound | measured | report |
|---|---|---|---|---|
| rift_lanes | flop bits in banks with CLUSTER_FLOPS=1 | >= 70 % | 25.0 % | reports/blocks.md |
| rift_lanes | clock power, clustered over unclustered | <= 0.80 x | 0.83 x | reports/blocks.md |
| rift_lanes | flop area, clustered over unclustered | <= 0.85 x | 0.96 x | reports/blocks.md |
| dff_1 | width | <= 11 sites | 14 sites | reports/area.md |
| dff2_1 | area per bit | <= 0.90 x dfxtp_1 | 1.12 x dfxtp_1 | reports/area.md |
| dff4_1 | area per bit | <= 0.80 x dfxtp_1 | 1.15 x dfxtp_1 | reports/area.md |
| dff8_1 | area per bit | <= 0.75 x dfxtp_1 | 1.16 x dfxtp_1 | reports/area.md |
| dedff_1 | area per bit | <= 1.50 x dfxtp_1 | 1.69 x dfxtp_1 | reports/area.md |
| dffr_1 | area per bit | <= 1.00 x dfrtp_1 | 1.50 x dfrtp_1 | reports/area.md |
| dffr2_1 | area per bit | <= 0.90 x dfrtp_1 | 1.31 x dfrtp_1 | reports/area.md |
| dffr4_1 | area per bit | <= 0.80 x dfrtp_1 | 1.24 x dfrtp_1 | reports/area.md |
| dffr8_1 | area per bit | <= 0.75 x dfrtp_1 | 1.24 x dfrtp_1 | reports/area.md |
| dedffr_1 | area per bit | <= 1.50 x dfrtp_1 | 2.55 x dfrtp_1 | reports/area.md |
| edff_1 | area per bit | <= 1.20 x edfxtp_1 | 1.44 x edfxtp_1 | reports/area.md |
| edff2_1 | area per bit | <= 1.00 x edfxtp_1 | 1.06 x edfxtp_1 | reports/area.md |
| edff4_1 | area per bit | <= 0.85 x edfxtp_1 | 0.88 x edfxtp_1 | reports/area.md |
| edff8_1 | area per bit | <= 0.75 x edfxtp_1 | 0.87 x edfxtp_1 | reports/area.md |
| dedff_1 | CLK to Q, Q falling, tt_025C_1v80 | <= 1.10 x kit cell | 1.23 x kit cell | reports/compare.md |
| dedff_1 | CLK to Q, Q falling, ss_100C_1v60 | <= 1.10 x kit cell | 1.20 x kit cell | reports/compare.md |
| dedffr_1 | hold, D rising, tt_025C_1v80 | <= 30 ps | 108.0 ps | reports/compare.md |
| dedffr_1 | hold, D rising, ss_100C_1v60 | <= 30 ps | 132.7 ps | reports/compare.md |
| dedffr_1 | hold, D rising, ff_n40C_1v95 | <= 30 ps | 96.4 ps | reports/compare.md |
| dff4_1 | clock energy per cycle per bit, tt_025C_1v80 | <= 0.80 x dfxtp_1 | 0.81 x dfxtp_1 | reports/compare.md |
| dff8_1 | clock energy per cycle per bit, tt_025C_1v80 | <= 0.65 x dfxtp_1 | 0.81 x dfxtp_1 | reports/compare.md |
| dff8_1 | clock energy per cycle per bit, ss_100C_1v60 | <= 0.65 x dfxtp_1 | 0.80 x dfxtp_1 | reports/compare.md |
| fa_1 | area | <= 1.50 x the kit cell | 1.59 x the kit cell | reports/area.md |
| dlygate_1 | area | <= 1.50 x the kit cell | 1.69 x the kit cell | reports/area.md |
| rift12t | cells x corners of the Liberty recorded by the independent simulation | >= 150 cells x corners | 141 cells x corners | reports/liberty_sim.md |
| aoi21_1 | Liberty entry off its independent simulation: aoi21_1 ss_100C_1v60 pin Y related A1 combinational (negative_unate) cell_rise [2,0] | <= 1.00 x its tolerance | 1.117 x its tolerance | reports/liberty_sim.md |
| aoi22_1 | Liberty entry off its independent simulation: aoi22_1 ss_100C_1v60 pin Y related A1 combinational (negative_unate) cell_rise [2,0] | <= 1.00 x its tolerance | 1.285 x its tolerance | reports/liberty_sim.md |
| aoi22_1 | Liberty entry off its independent simulation: aoi22_1 ss_100C_1v60 pin Y related A2 combinational (negative_unate) cell_rise [2,0] | <= 1.00 x its tolerance | 1.092 x its tolerance | reports/liberty_sim.md |
| dedffr_1 | Liberty entry off its independent simulation: dedffr_1 ss_100C_1v60 pin D related CLK setup_falling rise_constraint [0,1] | <= 1.00 x its tolerance | 1.118 x its tolerance | reports/liberty_sim.md |
| dedffr_1 | Liberty entry off its independent simulation: dedffr_1 ss_100C_1v60 pin RESET_B related CLK recovery_falling rise_constraint [0,0] | <= 1.00 x its tolerance | 1.095 x its tolerance | reports/liberty_sim.md |
| dffr_1 | Liberty entry off its independent simulation: dffr_1 ff_n40C_1v95 pin RESET_B related CLK recovery_rising rise_constraint [0,1] | <= 1.00 x its tolerance | 1.065 x its tolerance | reports/liberty_sim.md |
| edff2_1 | Liberty entry off its independent simulation: edff2_1 ff_n40C_1v95 pin DE related CLK hold_rising fall_constraint [0,1] | <= 1.00 x its tolerance | 3.117 x its tolerance | reports/liberty_sim.md |
| edff2_1 | Liberty entry off its independent simulation: edff2_1 ff_n40C_1v95 pin DE related CLK setup_rising rise_constraint [0,1] | <= 1.00 x its tolerance | 2.683 x its tolerance | reports/liberty_sim.md |
| edff2_1 | Liberty entry off its independent simulation: edff2_1 ss_100C_1v60 pin DE related CLK hold_rising fall_constraint [0,1] | <= 1.00 x its tolerance | 1.875 x its tolerance | reports/liberty_sim.md |
| edff2_1 | Liberty entry off its independent simulation: edff2_1 tt_025C_1v80 pin DE related CLK hold_rising fall_constraint [0,1] | <= 1.00 x its tolerance | 3.152 x its tolerance | reports/liberty_sim.md |
| edff4_1 | Liberty entry off its independent simulation: edff4_1 ff_n40C_1v95 pin DE related CLK hold_rising fall_constraint [0,1] | <= 1.00 x its tolerance | 3.365 x its tolerance | reports/liberty_sim.md |
| edff4_1 | Liberty entry off its independent simulation: edff4_1 ff_n40C_1v95 pin DE related CLK setup_rising rise_constraint [0,1] | <= 1.00 x its tolerance | 2.406 x its tolerance | reports/liberty_sim.md |
| edff4_1 | Liberty entry off its independent simulation: edff4_1 tt_025C_1v80 pin DE related CLK hold_rising fall_constraint [0,1] | <= 1.00 x its tolerance | 1.929 x its tolerance | reports/liberty_sim.md |
| edff_1 | Liberty entry off its independent simulation: edff_1 ss_100C_1v60 pin DE related CLK hold_rising fall_constraint [0,1] | <= 1.00 x its tolerance | 1.504 x its tolerance | reports/liberty_sim.md |
| edff_1 | Liberty entry off its independent simulation: edff_1 tt_025C_1v80 pin DE related CLK hold_rising fall_constraint [0,1] | <= 1.00 x its tolerance | 1.296 x its tolerance | reports/liberty_sim.md |
| inv_2 | Liberty entry off its independent simulation: inv_2 tt_025C_1v80 pin Y related A combinational (negative_unate) fall_transition [2,0] | <= 1.00 x its tolerance | 1.374 x its tolerance | reports/liberty_sim.md |
| nand3_1 | Liberty entry off its independent simulation: nand3_1 ss_100C_1v60 pin Y related A combinational (negative_unate) cell_fall [2,0] | <= 1.00 x its tolerance | 1.214 x its tolerance | reports/liberty_sim.md |
| nor3_1 | Liberty entry off its independent simulation: nor3_1 ss_100C_1v60 pin Y related A combinational (negative_unate) cell_rise [2,0] | <= 1.00 x its tolerance | 1.273 x its tolerance | reports/liberty_sim.md |
| oai21_1 | Liberty entry off its independent simulation: oai21_1 ss_100C_1v60 pin B1 internal_power rise_power [0] | <= 1.00 x its tolerance | 1.003 x its tolerance | reports/liberty_sim.md |
| xnor2_1 | Liberty entry off its independent simulation: xnor2_1 ss_100C_1v60 pin Y related B combinational (negative_unate) cell_fall [0,0] | <= 1.00 x its tolerance | 1.074 x its tolerance | reports/liberty_sim.md |
| xnor2_1 | Liberty entry off its independent simulation: xnor2_1 ss_100C_1v60 pin Y related B combinational (negative_unate) cell_fall [2,0] | <= 1.00 x its tolerance | 1.010 x its tolerance | reports/liberty_sim.md |
| xor2_1 | Liberty entry off its independent simulation: xor2_1 ff_n40C_1v95 pin X related B combinational (negative_unate) cell_fall [2,0] | <= 1.00 x its tolerance | 1.254 x its tolerance | reports/liberty_sim.md |

50 of 222 figures in `targets.toml` not yet met (`python3 -m rift.report.unmet`); no release while this list holds a row.
