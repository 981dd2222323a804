* rift12t__fill_2: two sites of rails, wells and implants; no devices.
.subckt rift12t__fill_2 VGND VNB VPB VPWR
.ends
