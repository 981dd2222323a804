* Control, not the cell: a tie with each gate on the opposite rail (no loop,
* so one state) and 1 um devices. Shows the tie check can pass.
.subckt rift12t__tie_1 HI LO VGND VNB VPB VPWR
X0 HI VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 LO VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
