# Island drawing procedures that need no Magic: tap spacing, contact
# points on the cells' pins, strip positions and the rewritten .mag text
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root layout island.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests island]
file mkdir $work

# a fresh reading of the LEFs under folder
proc use_lefs {folder} {
    set ::env(ICDR_OUT) $folder
    set ::icdr::island::widths {}
    set ::icdr::island::pins {}
}

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted"
}

test island-taps-1 {taps exactly 28 um apart pass} -body {
    icdr::island::check_taps case {0 28.0 56.0} 0.92 56.92
} -result {}

test island-taps-2 {taps one grid step past 28 um apart fail} -body {
    refusal {icdr::island::check_taps case {0 28.005} 0.92 28.925}
} -result {template: taps of case at x 0.000 and 28.005 um are over 28 um apart}

test island-taps-3 {the wide gap fails wherever it lies} -body {
    list [refusal {icdr::island::check_taps case {0 10.0 38.5} 0.92 39.42}] \
        [refusal {icdr::island::check_taps case {0 28.5 38.5} 0.92 39.42}]
} -result {{template: taps of case at x 10.000 and 38.500 um are over 28 um apart} {template: taps of case at x 0.000 and 28.500 um are over 28 um apart}}

test island-taps-4 {a row that does not start or end in a tap fails} -body {
    list [refusal {icdr::island::check_taps case {0.46 20.0} 0.92 20.92}] \
        [refusal {icdr::island::check_taps case {0 20.0} 0.92 21.38}]
} -result {{template: case does not end in a tap at each side} {template: case does not end in a tap at each side}}

test island-taps-5 {a row with one tap fails} -body {
    refusal {icdr::island::check_taps case {0} 0.92 0.92}
} -result {template: case has 1 taps, not one at each end}

test island-point-1 {every contact point lies on its pin in the committed LEFs} -body {
    use_lefs [file join $root cells]
    set off {}
    dict for {cell names} $::icdr::island::points {
        set ::icdr::island::placed [dict create XU [list $cell 10.0]]
        dict for {name spot} $names {
            if {[catch {icdr::island::point XU $name} message]} {
                lappend off $message
            }
        }
    }
    set off
} -result {}

test island-point-2 {a contact 0.005 um past the end of its pin fails} -body {
    use_lefs [file join $cases island]
    set ::icdr::island::placed [dict create XC0 [list icdr_nand2_1 0.0]]
    list [refusal {icdr::island::point XC0 B}] [refusal {icdr::island::point XC0 A}]
} -result {accepted {template: contact of XC0 A at 1.48 1.175 um is off the li1 of pin A}}

test island-point-3 {a point is moved by its instance's origin} -body {
    use_lefs [file join $root cells]
    set ::icdr::island::placed [dict create XC3 [list icdr_nand2_1 5.52]]
    icdr::island::point XC3 A
} -result {7.0 1.175}

test island-lef-1 {a missing LEF fails} -body {
    use_lefs [file join $work nothing]
    refusal {icdr::island::width icdr_nand2_1}
} -match glob -result {template: no LEF of icdr_nand2_1 at */nothing/icdr_nand2_1/icdr_nand2_1.lef; draw the cell first}

test island-lef-2 {a garbled SIZE fails} -body {
    use_lefs [file join $cases island_garbled]
    refusal {icdr::island::width icdr_nand2_1}
} -match glob -result {template: */icdr_nand2_1.lef gives no SIZE}

test island-strips-1 {the LLCR switch's strips come from its LEF} -body {
    use_lefs [file join $root cells]
    list [icdr::island::strips icdr_llcr_sw_4 VSS] [icdr::island::strips icdr_llcr_sw_4 VDD] \
        [icdr::island::strips icdr_tap_aon VDD] [icdr::island::strips icdr_tap_aon VSS]
} -result {{2.99 5.75} {10.35 15.41} 0.23 0.69}

test island-strips-2 {a switch with no met2 strip fails} -body {
    use_lefs [file join $cases island_nostrip]
    refusal {icdr::island::strips icdr_llcr_sw_4 VSS}
} -result {template: icdr_llcr_sw_4 has no met2 strip of VSS}

# rewrite on a made-up .mag text of a block
proc rewritten {class} {
    set path [file join $::work block.mag]
    set handle [open $path w]
    puts $handle "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1766100000"
    puts $handle "use icdr_nand2_1  XC0 build/views/icdr_nand2_1\ntimestamp 1766100001"
    puts $handle "transform 1 0 0 0 1 0\nbox -38 -48 406 592\nuse icdr_nand2_1  XC1"
    puts $handle "timestamp 1766100001\ntransform 1 0 368 0 1 0\nbox -38 -48 406 592"
    puts $handle "<< properties >>\nstring FIXED_BBOX 0 0 736 544\n<< end >>"
    close $handle
    set ::icdr::width 3.68
    set ::icdr::hints {}
    set ::icdr::lef_class $class
    icdr::rewrite $path
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

test island-rewrite-1 {a subcell's folder is dropped and its timestamp fixed} -body {
    set text [rewritten BLOCK]
    list [regexp -all -line {^use icdr_nand2_1  XC[01]$} $text] \
        [regexp -all -line {^timestamp 0$} $text] [regexp {build/views} $text]
} -result {2 3 0}

test island-rewrite-2 {a block carries no site, a row cell does} -body {
    list [regexp {LEFsite} [rewritten BLOCK]] [regexp -line {^string LEFclass BLOCK$} [rewritten BLOCK]] \
        [regexp -line {^string LEFsite unithd$} [rewritten CORE]]
} -result {0 1 1}

cleanupTests
