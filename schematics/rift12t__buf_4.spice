* rift12t__buf_4: X = A; a one-finger input inverter drives a four-finger output stage.
.subckt rift12t__buf_4 A VGND VNB VPB VPWR X
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
