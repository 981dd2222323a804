* Damaged fill: 1 Gohm between the rails (1.8 nA). Must fail on both element and leakage.
.subckt rift12t__fill_2 VGND VNB VPB VPWR
R0 VPWR VGND 1G
.ends
