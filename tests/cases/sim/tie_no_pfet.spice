* Damaged tie: the pfet is missing, HI is undriven. Must fail.
.subckt rift12t__tie_1 HI LO VGND VNB VPB VPWR
X1 VGND HI LO VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
