# Well taps: -distance 13.8 places a tap every 27.6 um in each row, the odd
# rows shifted by 13.8 (checkerboard), so no point of a row is farther than
# 13.8 um from a tap in its own row. No endcap cell exists in rift12t.
tapcell \
  -distance 13.8 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
