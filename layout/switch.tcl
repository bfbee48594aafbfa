# Power-switch columns for the icdrowse switch cells, drawn on the row
# template. A switch is a row of fingers at one pitch: the footer NST in the
# p-well and, for the LLCR switch, the header PST in the n-well above it.
# Sources (even columns) reach the true supplies through a met1 bus and
# via1 onto met2 strips; drains (odd columns) run on li1 into the virtual
# rails. Each device's gates join in a poly bar next to the n-well edge.
source [file join [file dirname [info script]] template.tcl]

namespace eval ::icdr::switch {
    # finger pitch: gate 0.15, a 0.17 contact and 0.055 between them
    variable pitch 0.43
    variable gate 0.15
    variable gate_gap 0.14

    # NST in the p-well
    variable ndiff {0.235 0.885}
    variable ncuts {0.42 0.76}
    variable nbar {0.96 1.11}
    variable nbus {0.40 0.74}

    # PST in the n-well, kept clear of the NST bar's contact pad
    variable pdiff {1.545 2.485}
    variable pcuts {1.67 2.01 2.35}
    # source columns take the lower two, so that their li1 keeps clear of
    # the rail
    variable psources {1.67 2.01}
    variable pbar {1.32 1.47}
    variable pbus {1.86 2.16}

    # poly contacts sit in the template's npc band
    variable contact_y 1.16
    # poly pads reach 0.08 past the contact along y (licon.8a)
    variable pad 0.27
    variable pad_reach 0.165
    variable poly_end 0.105
    variable poly_top 2.615
}

# Contact columns of a device: first column's x, count of fingers
proc ::icdr::switch::columns {first fingers} {
    variable pitch
    set xs {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend xs [expr {$first + $k * $pitch}]
    }
    return $xs
}

# Diffusion over every column with a gate of device between each pair, the
# gate's poly running from low to high; gives the columns' x
proc ::icdr::switch::fingers {diffusion device first count span low high} {
    variable gate
    variable gate_gap
    set xs [columns $first $count]
    lassign $span bottom top
    icdr::rect $diffusion [expr {[lindex $xs 0] - 0.145}] $bottom [expr {[lindex $xs end] + 0.145}] $top
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {[lindex $xs $k] + $gate_gap}]
        icdr::rect $device $x $bottom [expr {$x + $gate}] $top
        icdr::rect poly $x $low [expr {$x + $gate}] $bottom
        icdr::rect poly $x $top [expr {$x + $gate}] $high
    }
    return $xs
}

proc ::icdr::switch::poly_pad {x {top ""}} {
    variable contact_y
    variable pad
    variable pad_reach
    set half [expr {$pad / 2.0}]
    if {$top eq ""} {
        set top [expr {$contact_y + $pad_reach}]
    }
    icdr::rect poly [expr {$x - $half}] [expr {$contact_y - $pad_reach}] [expr {$x + $half}] $top
    icdr::cut polycont $x $contact_y
}

# NST: fingers, gates joined by a bar to the pad at pad_x (on VG), sources
# on the VSS bus, drains into the bottom rail
proc ::icdr::switch::footer {first fingers pad_x} {
    variable gate
    variable gate_gap
    variable ndiff
    variable ncuts
    variable nbar
    variable nbus
    variable poly_end

    set xs [fingers ndiff nfet $first $fingers $ndiff $poly_end [lindex $nbar 1]]
    set last [expr {[lindex $xs end-1] + $gate_gap + $gate}]
    icdr::rect poly [expr {min($pad_x, [lindex $xs 0])}] [lindex $nbar 0] $last [lindex $nbar 1]
    poly_pad $pad_x

    set k 0
    foreach x $xs {
        foreach y $ncuts {
            icdr::cut ndiffc $x $y
        }
        set top [expr {[lindex $ncuts end] + 0.165}]
        if {$k % 2 == 0} {
            icdr::rect locali [expr {$x - 0.085}] [expr {[lindex $ncuts 0] - 0.165}] \
                [expr {$x + 0.085}] $top
            icdr::cut viali $x [expr {([lindex $nbus 0] + [lindex $nbus 1]) / 2.0}]
        } else {
            icdr::rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $top
        }
        incr k
    }
    icdr::rect metal1 [expr {[lindex $xs 0] - 0.115}] [lindex $nbus 0] \
        [expr {[lindex $xs end] + 0.115}] [lindex $nbus 1]
    return $xs
}

# PST: fingers, gates joined by a bar to the pad at pad_x (on SLEEPB),
# sources on the VDD bus, drains into the top rail
proc ::icdr::switch::header {first fingers pad_x} {
    variable gate
    variable gate_gap
    variable pdiff
    variable pcuts
    variable psources
    variable pbar
    variable pbus
    variable poly_top

    set xs [fingers pdiff pfethvt $first $fingers $pdiff [lindex $pbar 0] $poly_top]
    set last [expr {[lindex $xs end-1] + $gate_gap + $gate}]
    icdr::rect poly [expr {[lindex $xs 0] + $gate_gap}] [lindex $pbar 0] $last [lindex $pbar 1]
    poly_pad $pad_x [lindex $pbar 0]

    set k 0
    foreach x $xs {
        set bottom [expr {[lindex $pcuts 0] - 0.165}]
        if {$k % 2 == 0} {
            foreach y $psources {
                icdr::cut pdiffc $x $y
            }
            icdr::rect locali [expr {$x - 0.085}] $bottom \
                [expr {$x + 0.085}] [expr {[lindex $psources end] + 0.165}]
            icdr::cut viali $x [expr {([lindex $pbus 0] + [lindex $pbus 1]) / 2.0}]
        } else {
            foreach y $pcuts {
                icdr::cut pdiffc $x $y
            }
            icdr::rect locali [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $::icdr::height
        }
        incr k
    }
    icdr::rect metal1 [expr {[lindex $xs 0] - 0.115}] [lindex $pbus 0] \
        [expr {[lindex $xs end] + 0.115}] [lindex $pbus 1]
    return $xs
}

# PT between VG (its right column) and VVSS (its left column, into the
# bottom rail), gate on a pad above it
proc ::icdr::switch::pass {x} {
    variable pitch
    variable gate
    variable gate_gap
    variable poly_end
    set right [expr {$x + $pitch}]
    icdr::rect ndiff [expr {$x - 0.145}] 0.235 [expr {$right + 0.145}] 0.735
    set g [expr {$x + $gate_gap}]
    icdr::rect nfet $g 0.235 [expr {$g + $gate}] 0.735
    icdr::rect poly $g $poly_end [expr {$g + $gate}] 0.235
    icdr::rect poly $g 0.735 [expr {$g + $gate}] 1.025
    poly_pad [expr {$g + $gate / 2.0}]
    icdr::cut ndiffc $x 0.485
    icdr::cut ndiffc $right 0.485
    icdr::rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.65
    return [list [expr {$g + $gate / 2.0}] $right]
}

# A control pin on a poly pad at x (the contact's centre), labelled on li1
# at the track pin_x. The li1 reaches 0.08 past the contact along x, or
# along y where a neighbour leaves no room beside it.
proc ::icdr::switch::control {name x pin_x {bottom ""} {direction input} {along x}} {
    variable contact_y
    if {$bottom eq ""} {
        set bottom [expr {$contact_y - 0.085}]
    }
    set reach [expr {$along eq "x" ? 0.165 : 0.085}]
    set left [expr {min($x - $reach, $pin_x - 0.085)}]
    set right [expr {max($x + $reach, $pin_x + 0.085)}]
    set top [expr {$along eq "x" ? 1.275 : $contact_y + 0.165}]
    icdr::rect locali $left $bottom $right $top
    icdr::pin $name locali $pin_x 1.19 $direction
}

# true-supply strips, each with a via1 at y onto the met1 beneath
proc ::icdr::switch::strips {name y xs} {
    foreach x $xs {
        icdr::strip $name $x
        icdr::via1 $x $y
    }
}
