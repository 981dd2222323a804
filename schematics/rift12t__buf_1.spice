* rift12t__buf_1: X = A through two inverters (n1 is the inner node).
.subckt rift12t__buf_1 A VGND VNB VPB VPWR X
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
