# Streams the routed block to GDS in Magic batch mode:
#   magic -dnull -noconsole -rcfile MAGICRC block/gds.tcl
# Our cells come from their .mag views in cells/, kit cells from the kit's
# GDS unchanged, and the wiring from the block's DEF.
set root [file normalize [file join [file dirname [info script]] ..]]
set out [expr {[info exists ::env(ICDR_BLOCK_OUT)] ? $::env(ICDR_BLOCK_OUT) : [file join $root build block]}]
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set def [file join $out 6_final.def]

proc fail {message} {
    puts stderr "gds: $message"
    exit 1
}

if {![file readable $def]} {
    fail "no DEF at $def; run make block first"
}

drc off
crashbackups stop
gds readonly true
gds rescale false
if {[catch {gds read [file join $kit gds sky130_fd_sc_hd.gds]} message]} {
    fail "the kit's GDS could not be read: $message"
}
foreach folder [glob -directory [file join $root cells] -type d icdr_*] {
    addpath $folder
}
lef read [file join $kit techlef sky130_fd_sc_hd__nom.tlef]
if {[catch {def read $def} message]} {
    fail "the DEF could not be read: $message"
}
load icdr_block
select top cell
gds write [file join $out 6_final.gds]
exit 0
