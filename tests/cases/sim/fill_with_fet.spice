* Damaged fill: an off nfet between the rails. Must fail (an element is present).
.subckt rift12t__fill_1 VGND VNB VPB VPWR
X0 VPWR VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
