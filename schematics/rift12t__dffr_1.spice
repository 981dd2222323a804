* rift12t__dffr_1: Q takes D at the rising edge of CLK; Q=0 while RESET_B=0
* C2MOS master-slave, rising edge. ckb = !CLK, ck = !ckb.
*  I1 master input  clocked inverter  m1 = !D   while CLK=0 (p: VPWR-[D]-a1-[ck]-m1, n: m1-[ckb]-b1-[D]-VGND)
*  I2 NOR2 m2 = !(m1 | rst)  (p: VPWR-[rst]-c2-[m1]-m2; n: m1 and rst in parallel)
*  I3 master keeper clocked inverter  m1 = !m2  while CLK=1 (p: VPWR-[m2]-a3-[ckb]-m1, n: m1-[ck]-b3-[m2]-VGND)
*  I4 slave input   clocked inverter  s1 = !m2  while CLK=1 (p: VPWR-[m2]-a4-[ckb]-s1, n: s1-[ck]-b4-[m2]-VGND)
*  I5 NOR2 Q = !(s1 | rst)   (p: VPWR-[rst]-c5-[s1]-Q;  n: s1 and rst in parallel)
*  I6 slave keeper  clocked inverter  s1 = !Q   while CLK=0 (p: VPWR-[Q]-a6-[ck]-s1, n: s1-[ckb]-b6-[Q]-VGND)
* Every device L=0.15; W=0.625 (nfet) and 0.58 (pfet), the widest the layout
* plan allows; the clock driver W=0.965 (nfet) and 0.92 (pfet).
* Reset: rst = !RESET_B (one inverter). rst=1 forces m2=0 and Q=0 through the two NORs,
* whatever CLK does; the keepers then hold m1=1 (I3) and s1=1 (I6, or I4 from m2=0),
* which agree with the forced outputs, so no device fights. After RESET_B rises the
* stages keep 0 until the next rising edge loads D.
.subckt rift12t__dffr_1 CLK D Q RESET_B VGND VNB VPB VPWR
* clock driver: one per cell, shared by every bit
XCK0N ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XCK0P ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
XCK1N ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XCK1P ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
* reset driver: rst = !RESET_B, active high, one per cell
XRS0N rst RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XRS0P rst RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
* bit 0: master (transparent while CLK=0)
XI1P0 a1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI1P1 m1 ck a1 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI1N1 m1 ckb b1 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI1N0 b1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI2P0 c2 rst VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI2P1 m2 m1 c2 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI2NA m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI2NR m2 rst VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI3P0 a3 m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI3P1 m1 ckb a3 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI3N1 m1 ck b3 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI3N0 b3 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
* bit 0: slave (transparent while CLK=1)
XI4P0 a4 m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI4P1 s1 ckb a4 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI4N1 s1 ck b4 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI4N0 b4 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI5P0 c5 rst VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI5P1 Q s1 c5 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI5NA Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI5NR Q rst VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI6P0 a6 Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI6P1 s1 ck a6 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XI6N1 s1 ckb b6 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XI6N0 b6 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
.ends
