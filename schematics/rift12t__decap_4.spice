* rift12t__decap_4: gate-oxide decoupling between VPWR and VGND.
* One long-gate nfet with its gate at VPWR and one pfet with its gate at VGND.
.subckt rift12t__decap_4 VGND VNB VPB VPWR
XN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.87
XP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.87
.ends
