# Runs one drawing script in Magic batch mode and exits with its status.
if {![info exists ::env(ICDR_DRAW)]} {
    puts stderr "draw: set ICDR_DRAW to the drawing script"
    exit 2
}
if {[catch {source $::env(ICDR_DRAW)} message]} {
    puts stderr "draw: $::env(ICDR_DRAW): $message"
    exit 1
}
exit 0
