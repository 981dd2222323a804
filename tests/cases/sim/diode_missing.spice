* Damaged diode: no device. Must fail (no forward current).
.subckt rift12t__diode_2 DIODE VGND VNB VPB VPWR
.ends
