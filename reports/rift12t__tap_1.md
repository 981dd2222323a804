# rift12t__tap_1

- size: 1 sites
- pin order (every view): VGND VNB VPB VPWR
- Magic DRC drc(full), between taps: 0 errors
- KLayout sky130A_mr.drc feol/beol/offgrid, between taps: 0 errors
- LVS (no devices: ports and empty extraction compared): pass
- port order across schematic, extracted, Magic, LEF, Verilog: one order
- labels: pins only
- Magic view vs GDS XOR: 0 differences
- LEF pin shapes off their layout net: 0
