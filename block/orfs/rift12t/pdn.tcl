# Power grid for rift12t rows: met1 followpin rails (as wide as drawn in
# the cells) tied to vertical met4 straps. Nets are VPWR and VGND; the bulk
# pins VPB/VNB join them.
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width $::env(RIFT_RAIL_WIDTH) -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width $::env(RIFT_STRAP_WIDTH) \
  -pitch $::env(RIFT_STRAP_PITCH) -offset $::env(RIFT_STRAP_OFFSET)
add_pdn_connect -grid {grid} -layers {met1 met4}
