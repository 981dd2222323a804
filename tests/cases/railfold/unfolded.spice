* Hand-written test input for the rail-fold proof: as folded.spice, but in
* instance p1/b the VGND_1 rail is left on a local net of pair (gnd_strap)
* that no metal joins to VGND, and p1's VPWR is a top-level net VPWR_2 that
* only shares the base name. Expected paths: p1/b/VGND_1 (and the local
* net p1/gnd_strap is not a rail name, so only the pin is named), p1/VPWR,
* p1/a/VPWR, p1/b/VPWR, and the top-level node VPWR_2 itself.
.subckt half A Y VGND VGND_1 VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 Y A VGND_1 VGND_1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt pair A Y VGND VPWR
Xa A m VGND VGND VPWR half
Xb m Y VGND gnd_strap VPWR half
.ends
.subckt pair_ok A Y VGND VPWR
Xa A m VGND VGND VPWR half
Xb m Y VGND VGND VPWR half
.ends
.subckt top A Y VGND VPWR
Xp0 A n VGND VPWR pair_ok
Xp1 n Y VGND VPWR_2 pair
.ends
