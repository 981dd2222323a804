* Damaged diode: anode and cathode swapped. Must fail (forward at +1.8 V, none at -0.7 V).
.subckt rift12t__diode_2 DIODE VGND VNB VPB VPWR
X0 DIODE VNB sky130_fd_pr__diode_pw2nd_05v5 perim=2.16e+06 area=2.795e+11
.ends
