* rift12t__dff_1: Q takes D at the rising edge of CLK
* C2MOS master-slave, rising edge. ckb = !CLK, ck = !ckb.
*  I1 master input  clocked inverter  m1 = !D   while CLK=0 (p: VPWR-[D]-a1-[ck]-m1, n: m1-[ckb]-b1-[D]-VGND)
*  I2 inverter                          m2 = !m1
*  I3 master keeper clocked inverter  m1 = !m2  while CLK=1 (p: VPWR-[m2]-a3-[ckb]-m1, n: m1-[ck]-b3-[m2]-VGND)
*  I4 slave input   clocked inverter  s1 = !m2  while CLK=1 (p: VPWR-[m2]-a4-[ckb]-s1, n: s1-[ck]-b4-[m2]-VGND)
*  I5 output inverter                   Q = !s1
*  I6 slave keeper  clocked inverter  s1 = !Q   while CLK=0 (p: VPWR-[Q]-a6-[ck]-s1, n: s1-[ckb]-b6-[Q]-VGND)
* Every device L=0.15; W=0.625 (nfet) and 0.58 (pfet), the widest the layout
* plan allows; the clock driver W=0.965 (nfet) and 0.92 (pfet).
.subckt rift12t__dff_1 CLK D Q VGND VNB VPB VPWR
* clock driver: one per cell, shared by every bit
XCK0N ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XCK0P ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
XCK1N ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XCK1P ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
* bit 0: master (transparent while CLK=0)
XI1P0 a1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI1P1 m1 ck a1 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI1N1 m1 ckb b1 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI1N0 b1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI2N m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI2P m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI3P0 a3 m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI3P1 m1 ckb a3 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI3N1 m1 ck b3 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI3N0 b3 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
* bit 0: slave (transparent while CLK=1)
XI4P0 a4 m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI4P1 s1 ckb a4 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI4N1 s1 ck b4 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI4N0 b4 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI5N Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI5P Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI6P0 a6 Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI6P1 s1 ck a6 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI6N1 s1 ckb b6 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI6N0 b6 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
.ends
