# The block flow's own track definitions, so both flows route on the same grid.
source $::env(RIFT_HOME)/block/tracks.tcl
