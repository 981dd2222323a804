# magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc block/magic_block.tcl
# Merge the routed DEF with the cells' layout into one GDS, and extract the
# block for LVS with the DEF's instance names kept.
# Environment: MAG_DIR (our Magic views), TECH_LEF (kit tech LEF: layers and
# vias only, no cells), DEF, TOP, STAGE, and for STAGE=lvs OUT_GDS,
# EXTRACT_DIR, OUT_SPICE, for STAGE=proof (the rail proof) PROOF_DIR,
# PROOF_SPICE. The two stages share only their inputs, so
# rift.block.flow.magic_block runs them as two Magic processes at once.
# Cells are loaded from our Magic views before the DEF, so def read places
# the real layout (never a LEF abstract) and every cell keeps the port order
# of its view.
if {![info exists env(STAGE)] || $env(STAGE) ni {lvs proof}} {
    puts "RIFT_BLOCK ERROR: STAGE must be lvs or proof"
    quit -noprompt
}
# Both stages read the same views at once, and Magic opens a view another
# process has locked read-only, where the proof's erase does nothing: the
# views are only read, never written, so no lock is needed.
locking disable
addpath $env(MAG_DIR)
foreach mag [glob -directory $env(MAG_DIR) *.mag] {
    load [file rootname [file tail $mag]]
}
lef read $env(TECH_LEF)
def read $env(DEF)

if {$env(STAGE) eq "lvs"} {
    load $env(TOP)
    select top cell
    gds write $env(OUT_GDS)
    extract path $env(EXTRACT_DIR)
    extract all
    ext2spice lvs
    ext2spice cthresh infinite
    # Tapped cells keep VPWR-VPB and VGND-VNB as zero-ohm resistors, as their schematics do.
    ext2spice short resistor
    ext2spice -p $env(EXTRACT_DIR) -o $env(OUT_SPICE)
} else {
    # Rail proof netlist: the same block with every well and substrate tap
    # erased from the cells (in memory only), so nets join through li1,
    # metal and contacts alone. A rail that reaches the grid only through a
    # tap, the well and another row's tap is a floating rail, and must show
    # as one.
    foreach mag [glob -directory $env(MAG_DIR) *.mag] {
        set cell [file rootname [file tail $mag]]
        load $cell
        # a cell that cannot be edited keeps its taps: the proof would pass
        # without proving anything
        if {[cellname list writeable $cell] ne "writeable"} {
            puts "RIFT_BLOCK ERROR: $cell is [cellname list writeable $cell]: its taps cannot be erased"
            quit -noprompt
        }
        box values -100000000 -100000000 100000000 100000000
        foreach type {psc nsc psd nsd} { erase $type }
    }
    load $env(TOP)
    select top cell
    extract path $env(PROOF_DIR)
    extract all
    ext2spice lvs
    ext2spice cthresh infinite
    ext2spice short none
    ext2spice -p $env(PROOF_DIR) -o $env(PROOF_SPICE)
}
puts "RIFT_BLOCK $env(STAGE) DONE"
quit -noprompt
