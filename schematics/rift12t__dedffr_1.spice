* rift12t__dedffr_1: dual-edge: Q takes D at both edges of CLK; Q=0 while RESET_B=0
* Two latches from D and a clocked output mux; ckb = !CLK, ck = !ckb.
*  Negative latch (transparent while CLK=0, holds the D of the rising edge):
*   NI  input  clocked inverter n1 = !D  while CLK=0 (p: VPWR-[D]-na1-[ck]-n1, n: n1-[ckb]-nb1-[D]-VGND)
*   N2  NOR2 n2 = !(n1 | rst) (p: VPWR-[rst]-nc2-[n1]-n2; n: n1 and rst in parallel)
*   NK  keeper clocked inverter n1 = !n2 while CLK=1 (p: VPWR-[n2]-na3-[ckb]-n1, n: n1-[ck]-nb3-[n2]-VGND)
*  Positive latch (transparent while CLK=1, holds the D of the falling edge):
*   PI  input  clocked inverter p1 = !D  while CLK=1 (p: VPWR-[D]-pa1-[ckb]-p1, n: p1-[ck]-pb1-[D]-VGND)
*   P2  NOR2 p2 = !(p1 | rst) (p: VPWR-[rst]-pc2-[p1]-p2; n: p1 and rst in parallel)
*   PK  keeper clocked inverter p1 = !p2 while CLK=0 (p: VPWR-[p2]-pa3-[ck]-p1, n: p1-[ckb]-pb3-[p2]-VGND)
*  Output mux into y, always driven by exactly one branch (the latch that is holding):
*   MN  clocked inverter y = !n2 while CLK=1 (p: VPWR-[n2]-ya-[ckb]-y, n: y-[ck]-yb-[n2]-VGND)
*   MP  clocked inverter y = !p2 while CLK=0 (p: VPWR-[p2]-yc-[ck]-y,  n: y-[ckb]-yd-[p2]-VGND)
*   QO  static output inverter Q = !y
*  At an edge the mux hands y from one latch to the other; when both hold the same
*  value y is never left to a fight or a float of opposite sign, so Q moves only
*  when D at the edge differs from Q.
* Every device L=0.15; W=0.625 (nfet) and 0.58 (pfet), the widest the layout
* plan allows; the clock driver W=0.965 (nfet) and 0.92 (pfet).
* Reset: rst = !RESET_B (one inverter) forces n2=0 and p2=0 through the NORs, so y=1 and
* Q=0 whichever branch the mux selects; the keepers hold n1=1 and p1=1, agreeing with
* the forced 0s. After RESET_B rises the holding latch keeps 0 and Q stays 0 until the
* next edge of either direction hands Q the latch that was transparent.
.subckt rift12t__dedffr_1 CLK D Q RESET_B VGND VNB VPB VPWR
* clock driver: one per cell, shared by every bit
XCK0N ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XCK0P ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
XCK1N ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XCK1P ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
* reset driver: rst = !RESET_B, active high, one per cell
XRS0N rst RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XRS0P rst RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
* negative latch
XNIP0 na1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XNIP1 n1 ck na1 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XNIN1 n1 ckb nb1 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XNIN0 nb1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XN2P0 nc2 rst VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XN2P1 n2 n1 nc2 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XN2NA n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XN2NR n2 rst VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XNKP0 na3 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XNKP1 n1 ckb na3 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XNKN1 n1 ck nb3 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XNKN0 nb3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
* positive latch
XPIP0 pa1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XPIP1 p1 ckb pa1 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XPIN1 p1 ck pb1 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XPIN0 pb1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XP2P0 pc2 rst VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XP2P1 p2 p1 pc2 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XP2NA p2 p1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XP2NR p2 rst VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XPKP0 pa3 p2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XPKP1 p1 ck pa3 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XPKN1 p1 ckb pb3 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XPKN0 pb3 p2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
* output mux and output inverter
XMNP0 ya n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XMNP1 y ckb ya VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XMNN1 y ck yb VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XMNN0 yb n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XMPP0 yc p2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XMPP1 y ck yc VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XMPN1 y ckb yd VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XMPN0 yd p2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XQON Q y VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XQOP Q y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
* well and substrate taps inside the cell (its tap policy): the taps tie the
* bodies to the rails, kept as zero-ohm resistors as the LVS extraction keeps them
R0 VPWR VPB 0
R1 VGND VNB 0
.ends
