* rift12t__dedff_1: dual-edge: Q takes D at both edges of CLK
* Two latches from D and a clocked output mux; ckb = !CLK, ck = !ckb.
*  Negative latch (transparent while CLK=0, holds the D of the rising edge):
*   NI  input  clocked inverter n1 = !D  while CLK=0 (p: VPWR-[D]-na1-[ck]-n1, n: n1-[ckb]-nb1-[D]-VGND)
*   N2  inverter n2 = !n1
*   NK  keeper clocked inverter n1 = !n2 while CLK=1 (p: VPWR-[n2]-na3-[ckb]-n1, n: n1-[ck]-nb3-[n2]-VGND)
*  Positive latch (transparent while CLK=1, holds the D of the falling edge):
*   PI  input  clocked inverter p1 = !D  while CLK=1 (p: VPWR-[D]-pa1-[ckb]-p1, n: p1-[ck]-pb1-[D]-VGND)
*   P2  inverter p2 = !p1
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
.subckt rift12t__dedff_1 CLK D Q VGND VNB VPB VPWR
* clock driver: one per cell, shared by every bit
XCK0N ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XCK0P ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
XCK1N ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.965 l=0.15
XCK1P ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
* negative latch
XNIP0 na1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XNIP1 n1 ck na1 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XNIN1 n1 ckb nb1 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XNIN0 nb1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XN2N n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XN2P n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XNKP0 na3 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XNKP1 n1 ckb na3 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XNKN1 n1 ck nb3 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XNKN0 nb3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
* positive latch
XPIP0 pa1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XPIP1 p1 ckb pa1 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
XPIN1 p1 ck pb1 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XPIN0 pb1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XP2N p2 p1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XP2P p2 p1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15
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
.ends
