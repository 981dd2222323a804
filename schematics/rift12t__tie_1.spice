* rift12t__tie_1: constant outputs through devices, never a bare rail.
* The pfet (gate strapped to VGND) holds HI at VPWR; the nfet (gate strapped
* to VPWR) holds LO at VGND. One stable state, whatever loads the outputs.
.subckt rift12t__tie_1 HI LO VGND VNB VPB VPWR
XN0 LO VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 HI VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
