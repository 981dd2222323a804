# Wire parasitics for estimation before extraction. No correlated table is
# set: OpenROAD takes each layer's RESISTANCE RPERSQ and CAPACITANCE
# CPERSQDIST / EDGECAPACITANCE and each via's RESISTANCE from the kit tech
# LEF as read (sky130_fd_sc_hd__nom.tlef). The final report uses OpenRCX.
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
