* Damaged decap_4: an extra on nfet across the rails. Must fail on leakage.
.subckt rift12t__decap_4 VGND VNB VPB VPWR
X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.87
X1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.87
X2 VPWR VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
