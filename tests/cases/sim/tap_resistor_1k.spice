* Damaged tap: the wells reach the rails through 1 kohm, not a short. Must fail.
.subckt rift12t__tap_1 VGND VNB VPB VPWR
R0 VPB VPWR 1k
R1 VNB VGND 1k
.ends
