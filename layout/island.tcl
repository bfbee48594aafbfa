# Gated islands for the mode walk: one row of library cells abutted in a
# top cell. The row is a tap, the switch, a tap, fourteen chain stages, a
# tap, the last two stages, the group of four, the latch and a closing tap,
# so that no two taps are more than 28 um apart. The top cell wires the
# chain on met1 with EN on met2, joins the met2 strips of the switch and
# taps with met3 straps, and labels every port on metal.
source [file join [file dirname [info script]] template.tcl]

namespace eval ::icdr::island {
    variable tap_limit 28.0

    # mcon pads, square to meet met1's least area (met1.6)
    variable pad_x 0.145
    variable pad_y 0.145
    variable wire 0.14

    # contact points on the cells' li1 pins, in each cell's own um
    variable points {
        icdr_nand2_1 {A {1.48 1.175} B {0.33 1.175} Y {1.1 0.6}}
        icdr_inv_1 {A {0.345 1.19} Y {0.905 1.19} Y_high {0.905 1.70}}
        icdr_llcr_sw_4 {DROWSY {0.585 1.175} VG {1.15 1.14} SLEEPB {8.585 1.175}}
        icdr_cr_sw_4 {DROWSY {0.585 1.175} VG {1.15 1.14}}
        icdr_foot_sw_4 {VG {0.69 1.175}}
    }

    # the chain's tracks: the link leaves Y low, climbs beside B and drops
    # onto A from above; EN runs on met2 through every B
    variable low {0.53 0.67}
    variable high {1.51 1.65}
    variable climb {0.63 0.77}
    variable drop {1.41 1.55}
    variable bus {1.045 1.305}

    # met3 straps of the true supplies and the EN hop over a tap
    variable vss_strap {0.1 0.7}
    variable vdd_strap {1.65 2.6}
    variable hop {1.005 1.345}
    variable vss_via 0.3
    variable vdd_via 2.3

    variable x 0.0
    variable placed {}
    variable widths {}
    variable pins {}
}

# Size and li1 pins of a built cell, from its LEF beside its .mag
proc ::icdr::island::read_lef {cell} {
    variable widths
    variable pins
    set path [file join $::env(ICDR_OUT) $cell $cell.lef]
    if {![file readable $path]} {
        icdr::fail "no LEF of $cell at $path; draw the cell first"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY} $text -> width]} {
        icdr::fail "$path gives no SIZE"
    }
    dict set widths $cell $width
    set pin ""
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
            continue
        }
        if {[regexp {^\s*LAYER\s+(\S+)} $line -> layer]} {
            continue
        }
        if {$pin ne "" && [regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b c d]} {
            dict lappend pins $cell [list $pin $layer $a $b $c $d]
        }
    }
}

proc ::icdr::island::width {cell} {
    variable widths
    if {![dict exists $widths $cell]} {
        read_lef $cell
    }
    return [dict get $widths $cell]
}

# x of the met2 strips of a supply pin that span the cell's height
proc ::icdr::island::strips {cell name} {
    variable pins
    width $cell
    set xs {}
    foreach rect [dict get $pins $cell] {
        lassign $rect pin layer a b c d
        if {$pin eq $name && $layer eq "met2" && $b <= 0 && $d >= $::icdr::height} {
            lappend xs [expr {($a + $c) / 2.0}]
        }
    }
    if {[llength $xs] == 0} {
        icdr::fail "$cell has no met2 strip of $name"
    }
    return $xs
}

# Places a cell at the cursor and moves the cursor past it
proc ::icdr::island::place {cell instance} {
    variable x
    variable placed
    set width [width $cell]
    box [icdr::units $x] 0 [icdr::units $x] 0
    getcell $cell child 0 0 parent [icdr::units $x] 0
    identify $instance
    select clear
    dict set placed $instance [list $cell $x]
    set x [expr {$x + $width}]
}

proc ::icdr::island::origin {instance} {
    variable placed
    return [lindex [dict get $placed $instance] 1]
}

# A contact point of an instance's pin, in the top cell's um. The cut must
# lie inside one of the pin's li1 rectangles.
proc ::icdr::island::point {instance name} {
    variable placed
    variable points
    variable pins
    lassign [dict get $placed $instance] cell x0
    width $cell
    lassign [dict get $points $cell $name] px py
    set pin [lindex [split $name _] 0]
    set half [expr {$::icdr::cut / 2.0}]
    set inside 0
    foreach rect [dict get $pins $cell] {
        lassign $rect label layer a b c d
        if {$label eq $pin && $layer eq "li1"
                && $px - $half >= $a - 1e-9 && $px + $half <= $c + 1e-9
                && $py - $half >= $b - 1e-9 && $py + $half <= $d + 1e-9} {
            set inside 1
        }
    }
    if {!$inside} {
        icdr::fail "contact of $instance $name at $px $py um is off the li1 of pin $pin"
    }
    return [list [expr {$x0 + $px}] $py]
}

# mcon onto the pin, with its met1 pad; gives the pad's rectangle
proc ::icdr::island::pad {instance name} {
    variable pad_x
    variable pad_y
    lassign [point $instance $name] px py
    icdr::cut viali $px $py
    set box [list [expr {$px - $pad_x}] [expr {$py - $pad_y}] \
        [expr {$px + $pad_x}] [expr {$py + $pad_y}]]
    icdr::rect metal1 {*}$box
    return $box
}

proc ::icdr::island::via2 {x y} {
    icdr::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    icdr::rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    icdr::rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc ::icdr::island::port {name layer box direction} {
    set class [dict get {input input output output inout bidirectional} $direction]
    icdr::label_port $name $layer [icdr::box_units {*}$box] signal $class
}

# Chain link from one stage's Y to the next stage's A. Between neighbours
# the link climbs beside the next stage's B; over a tap it climbs inside
# the tap, left of the tap's VSS pad and under its VDD pad.
proc ::icdr::island::link {from to} {
    variable low
    variable high
    variable climb
    variable drop
    variable wire
    lassign [pad $from Y] start
    set x_to [origin $to]
    set x_from [origin $from]
    if {abs($x_to - $x_from - [width icdr_nand2_1]) < 1e-6} {
        set up [list [expr {$x_to + [lindex $climb 0]}] [expr {$x_to + [lindex $climb 1]}]]
    } else {
        set tap [expr {$x_from + [width icdr_nand2_1]}]
        set up [list [expr {$tap + 0.2}] [expr {$tap + 0.2 + $wire}]]
    }
    icdr::rect metal1 $start [lindex $low 0] [lindex $up 1] [lindex $low 1]
    icdr::rect metal1 [lindex $up 0] [lindex $low 0] [lindex $up 1] [lindex $high 1]
    set a_box [pad $to A]
    set a_left [expr {$x_to + [lindex $drop 0]}]
    set a_right [expr {$x_to + [lindex $drop 1]}]
    icdr::rect metal1 [lindex $up 0] [lindex $high 0] $a_right [lindex $high 1]
    icdr::rect metal1 $a_left [lindex $a_box 1] $a_right [lindex $high 1]
}

# via1 on a stage's B, onto the met2 bus
proc ::icdr::island::bus_tap {instance} {
    lassign [point $instance B] bx by
    icdr::cut viali $bx $by
    icdr::via1 $bx $by
}

# met2 bus through the B of each stage in a run of neighbours
proc ::icdr::island::bus {instances} {
    variable bus
    foreach instance $instances {
        bus_tap $instance
    }
    set first [lindex [point [lindex $instances 0] B] 0]
    set last [lindex [point [lindex $instances end] B] 0]
    set half [expr {$::icdr::via1 / 2.0}]
    if {$last > $first} {
        icdr::rect metal2 [expr {$first - $half}] [lindex $bus 0] [expr {$last + $half}] [lindex $bus 1]
    }
    return [list [expr {$first - $half}] [expr {$last + $half}]]
}

# Taps at both ends of the row and never more than the limit apart
proc ::icdr::island::check_taps {name taps tap_width row_width} {
    variable tap_limit
    if {[llength $taps] < 2} {
        icdr::fail "$name has [llength $taps] taps, not one at each end"
    }
    if {abs([lindex $taps 0]) > 1e-9 || abs([lindex $taps end] + $tap_width - $row_width) > 1e-9} {
        icdr::fail "$name does not end in a tap at each side"
    }
    foreach left [lrange $taps 0 end-1] right [lrange $taps 1 end] {
        if {$right - $left > $tap_limit + 1e-9} {
            icdr::fail [format "taps of %s at x %.3f and %.3f um are over %.0f um apart" \
                $name $left $right $tap_limit]
        }
    }
}

# The whole island. kind is llcr, cr or foot.
proc ::icdr::island::draw {kind} {
    variable x
    variable placed
    variable bus
    variable hop
    variable high
    variable drop
    variable vss_strap
    variable vdd_strap
    variable vss_via
    variable vdd_via

    set switch [dict get {llcr icdr_llcr_sw_4 cr icdr_cr_sw_4 foot icdr_foot_sw_4} $kind]
    set name icdr_isl_$kind
    set controls [dict get {llcr {DROWSY SLEEPB VG} cr {DROWSY VG} foot {VG}} $kind]
    set ports {CI EN GA GB}
    foreach control $controls {
        if {$control ne "VG"} {
            lappend ports $control
        }
    }
    lappend ports VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS
    if {$kind eq "llcr"} {
        lappend ports VVDD
    }
    lappend ports VVSS

    # the row
    foreach cell [list icdr_tap_aon $switch icdr_nand2_1 icdr_inv_1] {
        addpath [file join $::env(ICDR_OUT) $cell]
        width $cell
    }
    set total [expr {4 * [width icdr_tap_aon] + [width $switch] \
        + 20 * [width icdr_nand2_1] + 2 * [width icdr_inv_1]}]
    icdr::start $name $total BLOCK
    icdr::ports $ports
    set x 0.0
    set placed {}
    place icdr_tap_aon XT0
    place $switch XSW
    place icdr_tap_aon XT1
    for {set k 0} {$k < 14} {incr k} {
        place icdr_nand2_1 XC$k
    }
    place icdr_tap_aon XT2
    place icdr_nand2_1 XC14
    place icdr_nand2_1 XC15
    for {set k 0} {$k < 4} {incr k} {
        place icdr_nand2_1 XG$k
    }
    place icdr_inv_1 XL0
    place icdr_inv_1 XL1
    place icdr_tap_aon XT3

    set taps {}
    foreach instance {XT0 XT1 XT2 XT3} {
        lappend taps [origin $instance]
    }
    check_taps $name $taps [width icdr_tap_aon] $x

    # chain
    for {set k 0} {$k < 15} {incr k} {
        link XC$k XC[expr {$k + 1}]
    }
    port CI metal1 [pad XC0 A] input
    port CO metal1 [pad XC15 Y] output

    # EN: met2 through both runs, met3 over the tap between them
    set runs {}
    for {set k 0} {$k < 14} {incr k} {
        lappend runs XC$k
    }
    lassign [bus $runs] en_left en_right
    bus {XC14 XC15}
    set before [expr {[origin XC13] + 1.5}]
    set after [expr {[origin XC14] + 0.9}]
    icdr::rect metal2 $en_right [lindex $bus 0] [expr {$before + 0.14}] [lindex $bus 1]
    set y [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
    via2 $before $y
    via2 $after $y
    icdr::rect metal3 [expr {$before - 0.17}] [lindex $hop 0] [expr {$after + 0.17}] [lindex $hop 1]
    port EN metal2 [list $en_left [lindex $bus 0] [expr {$en_left + 0.26}] [lindex $bus 1]] input

    # group of four: GB on met2, GA on met1 above the B pads
    lassign [bus {XG0 XG1 XG2 XG3}] gb_left
    port GB metal2 [list $gb_left [lindex $bus 0] [expr {$gb_left + 0.26}] [lindex $bus 1]] input
    foreach k {0 1 2 3} {
        set a_box [pad XG$k A]
        set x0 [origin XG$k]
        icdr::rect metal1 [expr {$x0 + [lindex $drop 0]}] [lindex $a_box 1] \
            [expr {$x0 + [lindex $drop 1]}] [lindex $high 1]
        port Y$k metal1 [pad XG$k Y] output
    }
    set ga_left [expr {[origin XG0] + [lindex $drop 0]}]
    icdr::rect metal1 $ga_left [lindex $high 0] [expr {[origin XG3] + [lindex $drop 1]}] [lindex $high 1]
    port GA metal1 [list $ga_left [lindex $high 0] [expr {$ga_left + 0.14}] [lindex $high 1]] input

    # latch: QB straight across at the pins, Q over the top
    set qb_left [pad XL0 Y]
    set qb_right [pad XL1 A]
    icdr::rect metal1 [lindex $qb_left 0] [lindex $qb_left 1] [lindex $qb_right 2] [lindex $qb_right 3]
    port QB metal1 $qb_left inout
    set q_left [pad XL0 A]
    set q_right [pad XL1 Y_high]
    set q_x [lindex [point XL0 A] 0]
    icdr::rect metal1 [expr {$q_x - 0.07}] [lindex $q_left 1] [expr {$q_x + 0.07}] [lindex $high 1]
    icdr::rect metal1 [expr {$q_x - 0.07}] [lindex $high 0] [lindex $q_right 2] [lindex $high 1]
    port Q metal1 $q_right inout

    # switch controls
    foreach control $controls {
        set direction [expr {$control eq "VG" ? "inout" : "input"}]
        port $control metal1 [pad XSW $control] $direction
    }

    # true supplies: met3 straps over every strip of the switch and taps
    foreach {supply strap via_y} [list VSS $vss_strap $vss_via VDD $vdd_strap $vdd_via] {
        icdr::rect metal3 0 [lindex $strap 0] $x [lindex $strap 1]
        foreach instance [list XT0 XSW XT1 XT2 XT3] {
            lassign [dict get $placed $instance] cell x0
            foreach strip [strips $cell $supply] {
                via2 [expr {$x0 + $strip}] $via_y
            }
        }
        icdr::power_pin $supply metal3 0 [lindex $strap 0] $x [lindex $strap 1]
    }

    # virtual rails, labelled over the first tap
    set tap [width icdr_tap_aon]
    icdr::rect metal1 0 -0.24 $tap 0.24
    icdr::power_pin VVSS metal1 0 -0.24 $tap 0.24
    if {$kind eq "llcr"} {
        icdr::rect metal1 0 2.48 $tap 2.96
        icdr::power_pin VVDD metal1 0 2.48 $tap 2.96
    }

    icdr::finish
}
