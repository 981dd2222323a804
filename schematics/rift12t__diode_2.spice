* rift12t__diode_2: antenna diode, n+ diffusion 0.43 x 0.65 um in the p-well.
* perim and area in the units the kit's own diode netlists use (um * 1e6, um^2 * 1e12).
.subckt rift12t__diode_2 DIODE VGND VNB VPB VPWR
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.16e+06 area=2.795e+11
.ends
