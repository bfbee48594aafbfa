# Island rails of the routed block. The procedures here work in database
# units on plain Tcl lists, so that tclsh can test them; block.tcl reads the
# rows and instances out of OpenROAD, hands them over and writes the shapes
# back as special wires.
#
# A plan is a dict: core {x0 y0 x1 y1}, rows (the number of rows, the first
# at core y0 in R0 and every other one flipped), supplies {VDD VSS}, nets
# (every supply net it may name) and islands, a list of dicts with name,
# row, x0, x1, vpwr and vgnd (the nets of the cells' VPWR and VGND pins in
# that island). Rows that no island uses and that are no island's halo are
# always-on and span the core.

namespace eval ::icdr::rails {
    variable site 460
    variable height 2720
    # empty row at each end of an island, rounded up to whole sites
    variable end_halo 1000
    variable rail_width 480
    # met3 straps of the true supplies across an island row, centred on the
    # met3 tracks 0.34 um above the row's lower edge and 0.34 um below its
    # upper edge
    variable strap_width 480
    variable strap_inset 340
    variable switches {icdr_llcr_sw_4 icdr_cr_sw_4 icdr_foot_sw_4}
    variable tap icdr_tap_aon
}

proc ::icdr::rails::fail {message} {
    return -code error -errorcode {ICDR RAILS} "rails: $message"
}

proc ::icdr::rails::um {units} {
    return [format %.3f [expr {$units / 1000.0}]]
}

proc ::icdr::rails::halo_sites {} {
    variable end_halo
    variable site
    return [expr {($end_halo + $site - 1) / $site}]
}

proc ::icdr::rails::row_y {plan row} {
    variable height
    return [expr {[lindex [dict get $plan core] 1] + $row * $height}]
}

proc ::icdr::rails::row_orient {row} {
    return [expr {$row % 2 ? "MX" : "R0"}]
}

# Nets of the lower and upper edge of a row, by the way its cells face
proc ::icdr::rails::edge_nets {row vpwr vgnd} {
    if {[row_orient $row] eq "R0"} {
        return [list $vgnd $vpwr]
    }
    return [list $vpwr $vgnd]
}

proc ::icdr::rails::island_rows {plan} {
    set used {}
    foreach island [dict get $plan islands] {
        dict set used [dict get $island row] [dict get $island name]
    }
    return $used
}

# Row use: island NAME, halo or ao, for every row of the core
proc ::icdr::rails::row_uses {plan} {
    set uses {}
    set islands [island_rows $plan]
    for {set row 0} {$row < [dict get $plan rows]} {incr row} {
        if {[dict exists $islands $row]} {
            lappend uses [list island [dict get $islands $row]]
        } elseif {[dict exists $islands [expr {$row - 1}]] || [dict exists $islands [expr {$row + 1}]]} {
            lappend uses halo
        } else {
            lappend uses ao
        }
    }
    return $uses
}

# Refuses a plan that breaks the island rules: edges on the site grid,
# whole empty rows above and below, empty row at each end, and nets that
# the plan declares.
proc ::icdr::rails::check_plan {plan} {
    variable site
    foreach key {core rows supplies islands nets} {
        if {![dict exists $plan $key]} {
            fail "the plan gives no $key"
        }
    }
    lassign [dict get $plan core] core_x0 core_y0 core_x1 core_y1
    set rows [dict get $plan rows]
    set nets [dict get $plan nets]
    foreach supply [dict get $plan supplies] {
        if {$supply ni $nets} {
            fail "supply $supply is not among the plan's nets"
        }
    }
    lassign [dict get $plan supplies] vdd vss
    set halo [expr {[halo_sites] * $site}]
    set seen {}
    set virtual {}
    foreach island [dict get $plan islands] {
        foreach key {name row x0 x1 vpwr vgnd} {
            if {![dict exists $island $key]} {
                fail "an island gives no $key"
            }
        }
        set name [dict get $island name]
        set row [dict get $island row]
        set x0 [dict get $island x0]
        set x1 [dict get $island x1]
        if {$name in $seen} {
            fail "island $name is planned twice"
        }
        lappend seen $name
        if {![string is integer -strict $row] || $row < 1 || $row > $rows - 2} {
            fail "island $name sits in row $row, which leaves no halo row inside the core's $rows rows"
        }
        foreach edge [list $x0 $x1] side {left right} {
            if {![string is integer -strict $edge] || ($edge - $core_x0) % $site != 0} {
                fail "the $side edge of island $name at x [um $edge] um is off the site grid"
            }
        }
        if {$x1 <= $x0} {
            fail "island $name ends before it starts"
        }
        foreach gap [list [expr {$x0 - $core_x0}] [expr {$core_x1 - $x1}]] side {left right} {
            if {$gap < $halo} {
                fail "island $name leaves [um $gap] um of empty row at its $side end, under the [um $halo] um halo"
            }
        }
        foreach key {vpwr vgnd} {
            set net [dict get $island $key]
            if {$net ni $nets} {
                fail "island $name names the unknown net $net"
            }
        }
        if {[dict get $island vgnd] in [list $vdd $vss]} {
            fail "island $name has its VGND rail on the true supply [dict get $island vgnd]"
        }
        if {[dict get $island vpwr] eq $vss} {
            fail "island $name has its VPWR rail on $vss"
        }
        foreach key {vpwr vgnd} {
            set net [dict get $island $key]
            if {$net in [list $vdd $vss]} {
                continue
            }
            if {[dict exists $virtual $net] && [dict get $virtual $net] ne $name} {
                fail "net $net is a virtual rail of both [dict get $virtual $net] and $name"
            }
            dict set virtual $net $name
        }
    }

    # halo rows hold no island of their own
    set islands [island_rows $plan]
    foreach island [dict get $plan islands] {
        set row [dict get $island row]
        foreach next [list [expr {$row - 1}] [expr {$row + 1}]] {
            if {[dict exists $islands $next]} {
                fail "islands [dict get $island name] and [dict get $islands $next] share no empty row between rows $row and $next"
            }
        }
    }
    return $plan
}

# Row segments {row y orient x0 x1} that the floorplan makes: always-on rows
# across the core, island rows over the island alone, halo rows none.
proc ::icdr::rails::segments {plan} {
    lassign [dict get $plan core] core_x0 core_y0 core_x1 core_y1
    set segments {}
    set row 0
    foreach use [row_uses $plan] {
        set y [row_y $plan $row]
        set orient [row_orient $row]
        if {$use eq "ao"} {
            lappend segments [list $row $y $orient $core_x0 $core_x1]
        } elseif {[lindex $use 0] eq "island"} {
            foreach island [dict get $plan islands] {
                if {[dict get $island name] eq [lindex $use 1]} {
                    lappend segments [list $row $y $orient [dict get $island x0] [dict get $island x1]]
                }
            }
        }
        incr row
    }
    return $segments
}

# The island that an instance at x0..x1 in a row belongs to, or ""
proc ::icdr::rails::island_at {plan row x0 x1} {
    foreach island [dict get $plan islands] {
        if {[dict get $island row] == $row
                && $x0 >= [dict get $island x0] && $x1 <= [dict get $island x1]} {
            return [dict get $island name]
        }
    }
    return ""
}

proc ::icdr::rails::island {plan name} {
    foreach island [dict get $plan islands] {
        if {[dict get $island name] eq $name} {
            return $island
        }
    }
    fail "no island is named $name"
}

# Row of an instance from its lower edge, or an error off the rows
proc ::icdr::rails::row_of {plan name y} {
    variable height
    set core_y0 [lindex [dict get $plan core] 1]
    if {($y - $core_y0) % $height != 0} {
        fail "instance $name at y [um $y] um is off the rows"
    }
    set row [expr {($y - $core_y0) / $height}]
    if {$row < 0 || $row >= [dict get $plan rows]} {
        fail "instance $name at y [um $y] um is outside the core's rows"
    }
    return $row
}

# Row of a placed instance {name master x0 y0 x1 orient}, which must face
# the way its row does or be mirrored within it
proc ::icdr::rails::placed_row {plan instance} {
    lassign $instance name master x0 y0 x1 orient
    set row [row_of $plan $name $y0]
    set allowed [dict get {R0 {R0 MY} MX {MX R180}} [row_orient $row]]
    if {$orient ni $allowed} {
        fail "instance $name ($master) faces $orient in row $row, which takes [join $allowed { or }]"
    }
    return $row
}

# x range of a span given in a master's own units, in a placed instance
proc ::icdr::rails::placed_span {instance span} {
    lassign $instance name master x0 y0 x1 orient
    lassign $span left right
    if {$orient in {MY R180}} {
        return [list [expr {$x1 - $right}] [expr {$x1 - $left}]]
    }
    return [list [expr {$x0 + $left}] [expr {$x0 + $right}]]
}

# Supply nets of every pin of a placed instance. instances are
# {name master x0 y0 x1 orient} in database units. A switch belongs in an
# island row, and every island row holds exactly one.
proc ::icdr::rails::connections {plan instances} {
    variable switches
    lassign [dict get $plan supplies] vdd vss
    set uses [row_uses $plan]
    set found {}
    set pins {}
    foreach instance $instances {
        lassign $instance name master x0 y0 x1
        set row [placed_row $plan $instance]
        set use [lindex $uses $row]
        if {$use eq "halo"} {
            fail "instance $name ($master) sits in halo row $row"
        }
        set vpwr $vdd
        set vgnd $vss
        if {[lindex $use 0] eq "island"} {
            set name_of [island_at $plan $row $x0 $x1]
            if {$name_of eq ""} {
                fail "instance $name ($master) crosses the edge of island [lindex $use 1]"
            }
            set island [island $plan $name_of]
            set vpwr [dict get $island vpwr]
            set vgnd [dict get $island vgnd]
        }
        if {$master in $switches} {
            if {[lindex $use 0] ne "island"} {
                fail "switch $name sits in always-on row $row"
            }
            dict lappend found [lindex $use 1] $name
            set map [list VDD $vdd VSS $vss VPB $vdd VNB $vss VVSS $vgnd]
            if {$vpwr ne $vdd} {
                lappend map VVDD $vpwr
            }
        } else {
            set map [list VPWR $vpwr VGND $vgnd VPB $vdd VNB $vss VDD $vdd VSS $vss]
        }
        lappend pins [list $name $map]
    }
    foreach island [dict get $plan islands] {
        set name [dict get $island name]
        set count [expr {[dict exists $found $name] ? [llength [dict get $found $name]] : 0}]
        if {$count == 0} {
            fail "island $name has no switch in row [dict get $island row]"
        }
        if {$count > 1} {
            fail "island $name has $count switches in row [dict get $island row]: [dict get $found $name]"
        }
    }
    return $pins
}

proc ::icdr::rails::box {use net layer x0 y0 x1 y1} {
    return [list $use $net $layer $x0 $y0 $x1 $y1]
}

proc ::icdr::rails::via {net via x y} {
    return [list via $net $via $x $y]
}

# Special wires of the islands and the always-on taps, each {rail NET LAYER
# x0 y0 x1 y1}, {strap NET LAYER x0 y0 x1 y1} or {via NET VIA x y}:
#   - met1 rails of every island row over the island's extent
#   - met3 straps of both true supplies across every island row, with
#     via2 onto each met2 strip of its taps and switch, and via3 onto every
#     met4 strap of the same net that crosses them
#   - via1 from each always-on tap's strips onto its row's rails
# strips is a dict master -> NET -> {{x0 x1} ...} of the met2 strips that
# span each master's height, in its own units, and straps a list
# {NET x0 x1} of met4 straps.
proc ::icdr::rails::shapes {plan instances strips straps} {
    variable rail_width
    variable strap_width
    variable strap_inset
    variable height
    variable switches
    variable tap
    set nets [dict get $plan nets]
    lassign [dict get $plan supplies] vdd vss
    foreach strap $straps {
        lassign $strap net
        if {$net ni $nets} {
            fail "a met4 strap is on the unknown net $net"
        }
    }
    set uses [row_uses $plan]
    set shapes {}
    set half [expr {$rail_width / 2}]
    set strap_half [expr {$strap_width / 2}]

    foreach island [dict get $plan islands] {
        set row [dict get $island row]
        set y [row_y $plan $row]
        set x0 [dict get $island x0]
        set x1 [dict get $island x1]
        lassign [edge_nets $row [dict get $island vpwr] [dict get $island vgnd]] lower upper
        lappend shapes [box rail $lower met1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]
        lappend shapes [box rail $upper met1 $x0 [expr {$y + $height - $half}] $x1 [expr {$y + $height + $half}]]

        set levels [dict create $vss [expr {$y + $strap_inset}] $vdd [expr {$y + $height - $strap_inset}]]
        dict for {net level} $levels {
            lappend shapes [box strap $net met3 $x0 [expr {$level - $strap_half}] $x1 [expr {$level + $strap_half}]]
            foreach strap $straps {
                lassign $strap strap_net left right
                if {$strap_net eq $net && $left >= $x0 && $right <= $x1} {
                    lappend shapes [via $net M3M4_PR [expr {($left + $right) / 2}] $level]
                }
            }
        }
    }

    set ties {}
    foreach instance $instances {
        lassign $instance name master x0 y0 x1
        if {$master ne $tap && $master ni $switches} {
            continue
        }
        if {![dict exists $strips $master]} {
            fail "no met2 strips are known for $master"
        }
        set row [placed_row $plan $instance]
        set use [lindex $uses $row]
        foreach net [list $vdd $vss] {
            if {![dict exists $strips $master $net] || [llength [dict get $strips $master $net]] == 0} {
                fail "$master has no met2 strip of $net"
            }
            foreach strip [dict get $strips $master $net] {
                lassign [placed_span $instance $strip] left right
                set x [expr {($left + $right) / 2}]
                if {[lindex $use 0] eq "island"} {
                    set level [expr {$net eq $vss ? $y0 + $strap_inset : $y0 + $height - $strap_inset}]
                    lappend shapes [via $net M2M3_PR $x $level]
                    continue
                }
                if {$master ne $tap} {
                    continue
                }

                # pdngen drops a via stack from every met4 strap onto the
                # followpins, and one over a strip of the other supply
                # would short the two
                foreach strap $straps {
                    lassign $strap strap_net strap_left strap_right
                    if {$strap_net ne $net && $strap_left < $right && $strap_right > $left} {
                        fail "the met4 $strap_net strap at x [um $strap_left] to [um $strap_right] um crosses the $net strip of tap $name in always-on row $row"
                    }
                }

                # the strip meets its own rail at one edge of the row
                lassign [edge_nets $row $vdd $vss] lower upper
                set level [expr {$net eq $lower ? $y0 : $y0 + $height}]
                if {![dict exists $ties $x,$level]} {
                    dict set ties $x,$level 1
                    lappend shapes [via $net M1M2_PR $x $level]
                }
            }
        }
    }
    return $shapes
}
