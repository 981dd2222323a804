* Hand-written test input for the rail-fold proof: a two-level block whose
* rails reach the top VGND/VPWR by metal everywhere. The half cell has two
* ground rails, VGND and VGND_1, joined one level up (the naming scheme of
* shared/references/002).
.subckt half A Y VGND VGND_1 VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 Y A VGND_1 VGND_1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt pair A Y VGND VPWR
Xa A m VGND VGND VPWR half
Xb m Y VGND VGND VPWR half
.ends
.subckt top A Y VGND VPWR
Xp0 A n VGND VPWR pair
Xp1 n Y VGND VPWR pair
.ends
