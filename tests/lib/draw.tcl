# Runs a drawing script through layout/draw.tcl in Magic batch mode.

namespace eval ::draw {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# {status output} of one drawing, written under build/tests/OUT
proc ::draw::run {script out} {
    variable root
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT names no process kit folder"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set folder [file join $root build tests $out]
    file delete -force $folder
    file mkdir $folder
    set saved [array get ::env]
    set ::env(ICDR_DRAW) [file join $root $script]
    set ::env(ICDR_OUT) $folder
    try {
        set status [catch {
            exec magic -dnull -noconsole -rcfile $rc [file join $root layout draw.tcl] \
                << "" 2>@1
        } output]
    } finally {
        array unset ::env ICDR_*
        array set ::env $saved
    }
    return [list $status $output]
}

proc ::draw::file_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# the template's own message, or the whole output if there is none
proc ::draw::message {output} {
    if {[regexp {template: [^\n]*} $output message]} {
        return $message
    }
    return $output
}
