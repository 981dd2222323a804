* Damaged tap: the zero-ohm shorts VPWR-VPB and VGND-VNB are gone. Must fail.
.subckt rift12t__tap_1 VGND VNB VPB VPWR
.ends
