* Damaged decap_8: the nfet gate is strapped to VGND (no capacitance). Must fail.
.subckt rift12t__decap_8 VGND VNB VPB VPWR
X0 VGND VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=2.71
X1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=2.71
.ends
