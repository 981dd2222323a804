* rift12t__tap_1: substrate tap (VGND to the p-well) and well tap (VPWR to the nwell).
* The taps short the rails to the bodies; the zero-ohm resistors keep both
* names of each net, as the LVS extraction does with 'ext2spice short resistor'.
.subckt rift12t__tap_1 VGND VNB VPB VPWR
R0 VPWR VPB 0
R1 VGND VNB 0
.ends
