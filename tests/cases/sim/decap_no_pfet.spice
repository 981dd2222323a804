* Damaged decap_4: the pfet is missing. Must fail (below 80 % of the schematic's W*L*Cox).
.subckt rift12t__decap_4 VGND VNB VPB VPWR
X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.87
.ends
