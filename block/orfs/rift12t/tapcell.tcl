# Well taps: tapcell -distance D places a tap every 2D in each row, the odd
# rows shifted by D (checkerboard); D is half the row's tap pitch from the
# rule table (RIFT_TAP_DISTANCE). No endcap cell exists in rift12t.
tapcell \
  -distance $::env(RIFT_TAP_DISTANCE) \
  -tapcell_master "$::env(TAP_CELL_NAME)"
