* rift12t__dff2_1: Qi takes Di at the rising edge of CLK, i = 0..1
* 2 bits share one clock driver; bit i has nets suffixed _i (m1_i, s1_i, ...).
* C2MOS master-slave, rising edge. ckb = !CLK, ck = !ckb.
*  I1 master input  clocked inverter  m1 = !D   while CLK=0 (p: VPWR-[D]-a1-[ck]-m1, n: m1-[ckb]-b1-[D]-VGND)
*  I2 inverter                          m2 = !m1
*  I3 master keeper clocked inverter  m1 = !m2  while CLK=1 (p: VPWR-[m2]-a3-[ckb]-m1, n: m1-[ck]-b3-[m2]-VGND)
*  I4 slave input   clocked inverter  s1 = !m2  while CLK=1 (p: VPWR-[m2]-a4-[ckb]-s1, n: s1-[ck]-b4-[m2]-VGND)
*  I5 output inverter                   Q = !s1
*  I6 slave keeper  clocked inverter  s1 = !Q   while CLK=0 (p: VPWR-[Q]-a6-[ck]-s1, n: s1-[ckb]-b6-[Q]-VGND)
* Every device L=0.15; W=0.625 (nfet) and 0.58 (pfet), the widest the layout
* plan allows; the clock driver W=0.965 (nfet) and 0.92 (pfet).
.subckt rift12t__dff2_1 CLK D0 D1 Q0 Q1 VGND VNB VPB VPWR
* clock driver: one per cell, shared by every bit
XCK0N ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XCK0P ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
XCK1N ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XCK1P ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
* bit 0: master (transparent while CLK=0)
XI1_0P0 a1_0 D0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI1_0P1 m1_0 ck a1_0 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI1_0N1 m1_0 ckb b1_0 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI1_0N0 b1_0 D0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI2_0N m2_0 m1_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI2_0P m2_0 m1_0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI3_0P0 a3_0 m2_0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI3_0P1 m1_0 ckb a3_0 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI3_0N1 m1_0 ck b3_0 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI3_0N0 b3_0 m2_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
* bit 0: slave (transparent while CLK=1)
XI4_0P0 a4_0 m2_0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI4_0P1 s1_0 ckb a4_0 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI4_0N1 s1_0 ck b4_0 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI4_0N0 b4_0 m2_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI5_0N Q0 s1_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI5_0P Q0 s1_0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI6_0P0 a6_0 Q0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI6_0P1 s1_0 ck a6_0 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI6_0N1 s1_0 ckb b6_0 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI6_0N0 b6_0 Q0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
* bit 1: master (transparent while CLK=0)
XI1_1P0 a1_1 D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI1_1P1 m1_1 ck a1_1 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI1_1N1 m1_1 ckb b1_1 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI1_1N0 b1_1 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI2_1N m2_1 m1_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI2_1P m2_1 m1_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI3_1P0 a3_1 m2_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI3_1P1 m1_1 ckb a3_1 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI3_1N1 m1_1 ck b3_1 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI3_1N0 b3_1 m2_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
* bit 1: slave (transparent while CLK=1)
XI4_1P0 a4_1 m2_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI4_1P1 s1_1 ckb a4_1 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI4_1N1 s1_1 ck b4_1 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI4_1N0 b4_1 m2_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI5_1N Q1 s1_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI5_1P Q1 s1_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI6_1P0 a6_1 Q1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI6_1P1 s1_1 ck a6_1 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI6_1N1 s1_1 ckb b6_1 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI6_1N0 b6_1 Q1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
* well and substrate taps inside the bank (its tap policy): the taps tie the
* bodies to the rails, kept as zero-ohm resistors as the LVS extraction keeps them
R0 VPWR VPB 0
R1 VGND VNB 0
.ends
