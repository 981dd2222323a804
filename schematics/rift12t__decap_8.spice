* rift12t__decap_8: as decap_4, eight sites wide.
.subckt rift12t__decap_8 VGND VNB VPB VPWR
XN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=2.71
XP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=2.71
.ends
