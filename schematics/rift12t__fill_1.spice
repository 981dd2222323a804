* rift12t__fill_1: one site of rails, wells and implants; no devices.
.subckt rift12t__fill_1 VGND VNB VPB VPWR
.ends
