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
| rift12t | cells x corners of the Liberty recorded by the independent simulation | >= 150 cells x corners | 142 cells x corners | reports/liberty_sim.md |
| rift12t | constraint and pulse-width entries off the independent simulation beyond tolerance | <= 0 entries | 4 entries | reports/liberty_sim.md |
| rift12t | delay and transition entries off the independent simulation beyond tolerance | <= 0 entries | 15 entries | reports/liberty_sim.md |
| rift12t | capacitance and power entries off the independent simulation beyond tolerance | <= 0 entries | 1 entries | reports/liberty_sim.md |
| rift12t | leakage entries off the independent simulation beyond tolerance | <= 0 entries | 18 entries | reports/liberty_sim.md |
| rift12t | Liberty tables and groups no recorded simulation reaches | <= 0 tables | 33 tables | reports/liberty_sim.md |

33 of 205 figures in `targets.toml` not yet met (`python3 -m rift.report.unmet`); no release while this list holds a row.
