* rift12t__tie_1: constant outputs through devices, never a bare rail.
* The pfet (gate LO) holds HI high; the nfet (gate HI) holds LO low.
.subckt rift12t__tie_1 HI LO VGND VNB VPB VPWR
XN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
