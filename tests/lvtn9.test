# lvtn.9 spacing check, on layouts built from tests/cases/lvtn9

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root layout lvtn9.py]
set rects2gds [file join $root tests lib rects2gds.py]
set cases [file join $root tests cases lvtn9]
set work [file join $root build tests lvtn9]
file mkdir $work

if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python python3
}

proc case_gds {name} {
    global python rects2gds cases work
    set gds [file join $work $name.gds]
    exec $python $rects2gds [file join $cases $name.rects] $gds
    return $gds
}

# Runs the check and returns {exit_code output}
proc run_check {path args} {
    global python script
    set status [catch {exec $python $script $path {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $error 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Exit code, figure after "min_um =" and verdict word, for one case
proc verdict {name args} {
    lassign [run_check [case_gds $name] {*}$args] code output
    set figure -
    regexp -line {^lvtn9 min_um = (.*?)(?: at \(.*\))?$} $output -> figure
    set word -
    regexp -line {^lvtn9 (PASS|FAIL)} $output -> word
    return [list $code $figure $word]
}

# Exit code and the FAIL message, for inputs with nothing to measure
proc refusal {path args} {
    lassign [run_check $path {*}$args] code output
    set message -
    regexp -line {^lvtn9 FAIL: (.*)$} $output -> message
    return [list $code $message]
}

# Side by side

test lvtn9-gap-1 {gap of 0.37 um fails} -body {
    verdict gap-0.37
} -result {1 0.37 FAIL}

test lvtn9-gap-2 {gap of exactly 0.38 um passes} -body {
    verdict gap-0.38
} -result {0 0.38 PASS}

test lvtn9-gap-3 {gap of 0.37 um below LVTN fails} -body {
    verdict gap-below-0.37
} -result {1 0.37 FAIL}

test lvtn9-gap-4 {failing line names the spacing and the rule} -body {
    lassign [run_check [case_gds gap-0.37]] code output
    lindex [split $output \n] end
} -result {lvtn9 FAIL: LVTN to HVTP spacing 0.37 um is below 0.38 um}

# Corner to corner

test lvtn9-corner-1 {diagonal 0.3726 um fails} -body {
    verdict corner-0.24x0.285
} -result {1 0.3725 FAIL}

test lvtn9-corner-2 {diagonal 0.3824 um passes} -body {
    verdict corner-0.255x0.285
} -result {0 0.3824 PASS}

test lvtn9-corner-3 {diagonal of exactly 0.38 um passes} -body {
    verdict corner-0.228x0.304
} -result {0 0.38 PASS}

test lvtn9-corner-4 {diagonal of 0.3798 um fails though it rounds to 380 dbu} -body {
    verdict corner-0.229x0.303
} -result {1 0.3798 FAIL}

test lvtn9-corner-5 {location is the midpoint of the closest corners} -body {
    lassign [run_check [case_gds corner-0.255x0.285]] code output
    lindex [split $output \n] 0
} -result {lvtn9 min_um = 0.3824 at (1.1275, 1.1425)}

# Two pairs

test lvtn9-pairs-1 {wider pair first, the narrower one decides} -body {
    verdict two-pairs-wide-first
} -result {1 0.37 FAIL}

test lvtn9-pairs-2 {narrower pair first, the narrower one decides} -body {
    verdict two-pairs-narrow-first
} -result {1 0.37 FAIL}

# Overlap and touch

test lvtn9-contact-1 {overlap fails at 0} -body {
    verdict overlap
} -result {1 0 FAIL}

test lvtn9-contact-2 {HVTP inside LVTN fails at 0} -body {
    verdict enclosed
} -result {1 0 FAIL}

test lvtn9-contact-3 {shared edge fails at 0} -body {
    verdict touch-edge
} -result {1 0 FAIL}

test lvtn9-contact-4 {shared corner fails at 0} -body {
    verdict touch-corner
} -result {1 0 FAIL}

# Hierarchy

test lvtn9-hierarchy-1 {LVTN and HVTP in sibling cells 0.37 um apart fail} -body {
    verdict hierarchy-0.37
} -result {1 0.37 FAIL}

test lvtn9-hierarchy-2 {HVTP two levels down 0.37 um away fails} -body {
    verdict hierarchy-nested-0.37
} -result {1 0.37 FAIL}

# Search window

test lvtn9-window-1 {gap of 4.99 um is measured} -body {
    verdict gap-4.99
} -result {0 4.99 PASS}

test lvtn9-window-2 {gap of exactly 5 um is measured} -body {
    verdict gap-5
} -result {0 5 PASS}

test lvtn9-window-3 {gap of 6 um passes as beyond the window} -body {
    verdict gap-6
} -result {0 {> 5} PASS}

test lvtn9-window-4 {diagonal of 5.66 um inside a 5 um box passes as beyond the window} -body {
    verdict corner-4x4
} -result {0 {> 5} PASS}

# Limit option

test lvtn9-min-1 {--min 0.4 fails a 0.38 um gap} -body {
    verdict gap-0.38 --min 0.4
} -result {1 0.38 FAIL}

test lvtn9-min-2 {--min 0.37 passes a 0.37 um gap} -body {
    verdict gap-0.37 --min 0.37
} -result {0 0.37 PASS}

test lvtn9-min-3 {--min at the search window is refused} -body {
    refusal [case_gds gap-0.37] --min 5
} -match glob -result {2 {*search window*}}

test lvtn9-min-4 {--min that is not a number is refused} -body {
    lindex [run_check [case_gds gap-0.37] --min wide] 0
} -result 2

# Nothing to measure

test lvtn9-input-1 {missing file fails} -body {
    refusal [file join $work missing.gds]
} -match glob -result {2 {*missing.gds: no such file}}

test lvtn9-input-2 {empty file fails} -setup {
    close [open [file join $work empty.gds] w]
} -body {
    refusal [file join $work empty.gds]
} -match glob -result {2 {*empty.gds: cannot read layout:*}}

test lvtn9-input-3 {text file fails} -setup {
    set channel [open [file join $work garbled.gds] w]
    puts $channel "not a layout\n125 44 0 0 1 1"
    close $channel
} -body {
    refusal [file join $work garbled.gds]
} -match glob -result {2 {*garbled.gds: cannot read layout:*}}

test lvtn9-input-4 {truncated GDS fails} -setup {
    set channel [open [case_gds gap-0.38] rb]
    set data [read $channel]
    close $channel
    set channel [open [file join $work truncated.gds] wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
} -body {
    refusal [file join $work truncated.gds]
} -match glob -result {2 {*truncated.gds: cannot read layout:*}}

test lvtn9-input-5 {directory fails} -body {
    refusal $work
} -match glob -result {2 {*cannot read layout:*}}

test lvtn9-input-6 {GDS with no cells fails} -body {
    refusal [case_gds no-cell]
} -match glob -result {2 {*no-cell.gds: no top cell}}

test lvtn9-input-7 {top cell with no shapes fails} -body {
    refusal [case_gds no-shapes]
} -match glob -result {2 {*top cell TOP holds no shapes}}

test lvtn9-input-8 {several top cells fail and are named} -body {
    refusal [case_gds two-tops]
} -match glob -result {2 {*2 top cells, expected one: LEFT, RIGHT}}

test lvtn9-input-9 {no LVTN on 125/44 fails} -body {
    refusal [case_gds no-lvtn]
} -match glob -result {2 {no LVTN (125/44) shapes under TOP*}}

test lvtn9-input-10 {no HVTP on 78/44 fails} -body {
    refusal [case_gds no-hvtp]
} -match glob -result {2 {no HVTP (78/44) shapes under TOP*}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
