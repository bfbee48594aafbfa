# The island rules on the routed block's DEF: rows only where the plan puts
# them, no instance in a halo, one switch in every island row, and met1
# special wires on row edges only, with nothing but the island's own rails
# over an island's edges and their halo. The LVS of the routed block cannot
# see a followpin that reaches into a halo and touches nothing, so this
# reads the geometry itself.
#   tclsh block/defcheck.tcl DEF
source [file join [file dirname [info script]] rails.tcl]

namespace eval ::icdr::def {
    variable orients {N R0 FS MX S R180 FN MY}
}

proc ::icdr::def::fail {message} {
    return -code error -errorcode {ICDR DEF} "defcheck: $message"
}

proc ::icdr::def::integer {value what} {
    if {![string is integer -strict $value]} {
        fail "garbled DEF: $what is '$value', not a whole number"
    }
    return $value
}

# Coordinates ( x y ) at tokens i..i+3, with * for the previous value
proc ::icdr::def::point {tokens i previous} {
    if {[lindex $tokens $i] ne "(" || [lindex $tokens $i+3] ne ")"} {
        fail "garbled DEF: a point near '[lrange $tokens $i $i+3]'"
    }
    set point {}
    foreach k {1 2} axis {0 1} {
        set value [lindex $tokens $i+$k]
        if {$value eq "*"} {
            if {[llength $previous] != 2} {
                fail "garbled DEF: '*' with no point before it"
            }
            set value [lindex $previous $axis]
        }
        lappend point [integer $value "a coordinate"]
    }
    return $point
}

# Statements of a section, each a list of tokens without its ';'
proc ::icdr::def::statements {tokens start name} {
    set count [integer [lindex $tokens $start+1] "the count of $name"]
    if {[lindex $tokens $start+2] ne ";"} {
        fail "garbled DEF: $name has no ';' after its count"
    }
    set end [lsearch -exact -start $start $tokens END]
    while {$end >= 0 && [lindex $tokens $end+1] ne $name} {
        set end [lsearch -exact -start [expr {$end + 1}] $tokens END]
    }
    if {$end < 0} {
        fail "garbled DEF: $name has no END"
    }
    set body [lrange $tokens $start+3 $end-1]
    set list {}
    set current {}
    foreach token $body {
        if {$token eq ";"} {
            lappend list $current
            set current {}
        } else {
            lappend current $token
        }
    }
    if {[llength $current]} {
        fail "garbled DEF: $name ends inside a statement"
    }
    if {[llength $list] != $count} {
        fail "garbled DEF: $name announces $count entries and holds [llength $list]"
    }
    return [list $list $end]
}

proc ::icdr::def::component {statement} {
    variable orients
    if {[lindex $statement 0] ne "-" || [llength $statement] < 3} {
        fail "garbled DEF: component '[join $statement]'"
    }
    lassign $statement dash name master
    set at [lsearch -regexp $statement {^(PLACED|FIXED|FIRM|COVER)$}]
    if {$at < 0} {
        return [list $name $master "" "" ""]
    }
    lassign [point $statement [expr {$at + 1}] {}] x y
    set orient [lindex $statement $at+5]
    if {![dict exists $orients $orient]} {
        fail "garbled DEF: component $name faces '$orient'"
    }
    return [list $name $master $x $y [dict get $orients $orient]]
}

# Wires of a special net: {box LAYER x0 y0 x1 y1} or {via NAME x y}
proc ::icdr::def::special_wires {statement} {
    set name [lindex $statement 1]
    set wires {}
    set i [lsearch -regexp $statement {^(ROUTED|FIXED|COVER|SHIELD)$}]
    if {$i < 0} {
        return [list $name {}]
    }
    while {$i < [llength $statement]} {
        set word [lindex $statement $i]
        if {$word eq "+"} {
            set next [lindex $statement $i+1]
            if {$next in {ROUTED FIXED COVER}} {
                incr i
                continue
            }
            if {$next in {USE SOURCE WEIGHT ORIGINAL PATTERN}} {
                incr i 3
                continue
            }
            fail "garbled DEF: special net $name has '+ $next'"
        }
        if {$word ni {ROUTED FIXED COVER NEW}} {
            fail "garbled DEF: special net $name has '$word' where a wire should start"
        }
        incr i
        if {[lindex $statement $i] eq "SHIELD"} {
            incr i 2
        }
        set layer [lindex $statement $i]
        set width [integer [lindex $statement $i+1] "the width of a wire of $name"]
        incr i 2
        while {[lindex $statement $i] eq "+"} {
            incr i 3
        }
        set points {}
        set previous {}
        while {[lindex $statement $i] eq "("} {
            set previous [point $statement $i $previous]
            lappend points $previous
            incr i 4
        }
        if {[llength $points] == 0} {
            fail "garbled DEF: a wire of $name on $layer has no point"
        }
        set next [lindex $statement $i]
        if {[llength $points] == 1 && $next ne "" && $next ni {NEW + ROUTED FIXED COVER}} {
            lassign [lindex $points 0] x y
            lappend wires [list via $next $x $y]
            incr i
            continue
        }
        set half [expr {$width / 2}]
        foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
            lassign $from ax ay
            lassign $to bx by
            if {$ax != $bx && $ay != $by} {
                fail "garbled DEF: a wire of $name on $layer runs askew"
            }
            set x0 [expr {min($ax, $bx)}]
            set x1 [expr {max($ax, $bx)}]
            set y0 [expr {min($ay, $by)}]
            set y1 [expr {max($ay, $by)}]
            if {$ay == $by} {
                lappend wires [list box $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y1 + $half}]]
            } else {
                lappend wires [list box $layer [expr {$x0 - $half}] $y0 [expr {$x1 + $half}] $y1]
            }
        }
    }
    return [list $name $wires]
}

# The parts of a DEF that the check needs: units, rows, components and
# special wires. A missing section or a statement that does not parse fails.
proc ::icdr::def::read {path} {
    if {![file readable $path]} {
        fail "no DEF at $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set tokens [regexp -all -inline {\S+} $text]
    if {[lrange $tokens end-1 end] ne {END DESIGN}} {
        fail "garbled DEF: $path does not end in END DESIGN"
    }
    set def [dict create units "" rows {} components {} specialnets {}]
    set found {}
    set i 0
    while {$i < [llength $tokens]} {
        switch -- [lindex $tokens $i] {
            UNITS {
                dict set def units [integer [lindex $tokens $i+3] "the units"]
                incr i 4
            }
            ROW {
                set end [lsearch -exact -start $i $tokens ";"]
                set row [lrange $tokens $i $end-1]
                lassign $row word name site x y orient do count by one step sx sy
                if {$do ne "DO" || $by ne "BY" || $step ne "STEP"} {
                    fail "garbled DEF: row '[join $row]'"
                }
                dict lappend def rows [list $name [integer $x "a row's x"] [integer $y "a row's y"] \
                    $orient [integer $count "a row's sites"] [integer $sx "a row's step"]]
                set i [expr {$end + 1}]
            }
            COMPONENTS {
                lassign [statements $tokens $i COMPONENTS] list end
                foreach statement $list {
                    dict lappend def components [component $statement]
                }
                lappend found COMPONENTS
                set i [expr {$end + 2}]
            }
            SPECIALNETS {
                lassign [statements $tokens $i SPECIALNETS] list end
                foreach statement $list {
                    lassign [special_wires $statement] name wires
                    dict set def specialnets $name $wires
                }
                lappend found SPECIALNETS
                set i [expr {$end + 2}]
            }
            default {
                incr i
            }
        }
    }
    foreach section {COMPONENTS SPECIALNETS} {
        if {$section ni $found} {
            fail "garbled DEF: $path has no $section"
        }
    }
    if {[dict get $def units] ne "1000"} {
        fail "the DEF has '[dict get $def units]' units a micron, not 1000"
    }
    return $def
}

# Holds a read DEF to the plan; gives a short summary or fails.
proc ::icdr::def::check {plan def} {
    ::icdr::rails::check_plan $plan
    set height $::icdr::rails::height
    set site $::icdr::rails::site
    set halo [expr {[::icdr::rails::halo_sites] * $site}]
    set core_y0 [lindex [dict get $plan core] 1]
    set uses [::icdr::rails::row_uses $plan]

    # rows
    set expected {}
    foreach segment [::icdr::rails::segments $plan] {
        lassign $segment row y orient x0 x1
        dict set expected $y [list $row $orient $x0 $x1]
    }
    set rows {}
    foreach row [dict get $def rows] {
        lassign $row name x y orient count step
        if {![dict exists $expected $y]} {
            set index [expr {($y - $core_y0) / $height}]
            fail "row $name at y [::icdr::rails::um $y] um is no row of the plan (row $index is [lindex $uses $index 0])"
        }
        lassign [dict get $expected $y] index want_orient x0 x1
        set end [expr {$x + $count * $step}]
        if {$x != $x0 || $end != $x1 || $step != $site} {
            fail "row $name spans x [::icdr::rails::um $x] to [::icdr::rails::um $end] um, where the plan has [::icdr::rails::um $x0] to [::icdr::rails::um $x1]"
        }
        dict set rows $y $name
    }
    foreach y [dict keys $expected] {
        if {![dict exists $rows $y]} {
            fail "the DEF has no row at y [::icdr::rails::um $y] um"
        }
    }

    # instances, and one switch in each island row
    set instances {}
    foreach component [dict get $def components] {
        lassign $component name master x y orient
        if {$x eq ""} {
            fail "instance $name ($master) is not placed"
        }
        lappend instances [list $name $master $x $y -1 $orient]
    }
    set instances [widths $instances $def]
    ::icdr::rails::connections $plan $instances

    # met1 special wires: on row edges, and only the island's own over an
    # island's edges and their halo
    set nets [dict get $plan nets]
    set rails 0
    set covered {}
    dict for {net wires} [dict get $def specialnets] {
        if {$net ni $nets} {
            fail "special net $net is no net of the plan"
        }
        foreach wire $wires {
            if {[lindex $wire 0] ne "box" || [lindex $wire 1] ne "met1"} {
                continue
            }
            lassign $wire kind layer x0 y0 x1 y1
            set y [expr {($y0 + $y1) / 2}]
            if {($y - $core_y0) % $height != 0} {
                fail "a met1 wire of $net at y [::icdr::rails::um $y] um lies off the row edges"
            }
            set edge [expr {($y - $core_y0) / $height}]
            foreach island [dict get $plan islands] {
                set row [dict get $island row]
                if {$edge != $row && $edge != $row + 1} {
                    continue
                }
                set left [expr {[dict get $island x0] - $halo}]
                set right [expr {[dict get $island x1] + $halo}]
                if {$x1 <= $left || $x0 >= $right} {
                    continue
                }
                lassign [::icdr::rails::edge_nets $row [dict get $island vpwr] [dict get $island vgnd]] lower upper
                set own [expr {$edge == $row ? $lower : $upper}]
                set name [dict get $island name]
                if {$net ne $own} {
                    fail "a met1 wire of $net at y [::icdr::rails::um $y] um reaches the [expr {$edge == $row ? "lower" : "upper"}] rail of island $name, which is $own"
                }
                if {$x0 < [dict get $island x0] || $x1 > [dict get $island x1]} {
                    fail "the $net rail at y [::icdr::rails::um $y] um runs past island $name into its halo"
                }
                incr rails
                dict lappend covered $name,$edge [list $x0 $x1]
            }
        }
    }
    foreach island [dict get $plan islands] {
        set name [dict get $island name]
        set row [dict get $island row]
        foreach edge [list $row [expr {$row + 1}]] {
            set reach [dict get $island x0]
            set spans [expr {[dict exists $covered $name,$edge] ? [lsort -integer -index 0 [dict get $covered $name,$edge]] : {}}]
            foreach span $spans {
                lassign $span a b
                if {$a <= $reach} {
                    set reach [expr {max($reach, $b)}]
                }
            }
            if {$reach < [dict get $island x1]} {
                fail "island $name has no rail of its own over its edge at y [::icdr::rails::um [::icdr::rails::row_y $plan $edge]] um from x [::icdr::rails::um $reach] um"
            }
        }
    }
    return [dict create rows [llength [dict get $def rows]] instances [llength $instances] \
        rails $rails islands [llength [dict get $plan islands]]]
}

# Right edges of the instances, from the masters' widths. The DEF holds no
# sizes, so each master's width comes from the LEF files named in
# ::icdr::def::lefs, a master -> width dict if they were read.
proc ::icdr::def::widths {instances def} {
    variable widths
    set sized {}
    foreach instance $instances {
        lassign $instance name master x0 y0 x1 orient
        if {![info exists widths] || ![dict exists $widths $master]} {
            fail "no width is known for $master"
        }
        lappend sized [list $name $master $x0 $y0 [expr {$x0 + [dict get $widths $master]}] $orient]
    }
    return $sized
}

# Widths of every macro in some LEF files, in database units
proc ::icdr::def::read_widths {paths} {
    variable widths
    set widths {}
    foreach path $paths {
        if {![file readable $path]} {
            fail "no LEF at $path"
        }
        set handle [open $path r]
        set text [::read $handle]
        close $handle
        set macro ""
        foreach line [split $text \n] {
            if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
                set macro $name
            } elseif {$macro ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY} $line -> width]} {
                dict set widths $macro [expr {round($width * 1000)}]
                set macro ""
            }
        }
    }
    return $widths
}

if {[info exists argv0] && [file tail $argv0] eq "defcheck.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh block/defcheck.tcl DEF"
        exit 2
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    source [file join $root block plan.tcl]
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set lefs [concat [list $kit] [glob [file join $root cells * *.lef]]]
    if {[catch {
        ::icdr::def::read_widths $lefs
        set summary [::icdr::def::check $::icdr::block::plan [::icdr::def::read [lindex $argv 0]]]
    } message]} {
        puts stderr $message
        puts "defcheck: FAIL"
        exit 1
    }
    puts "defcheck: [dict get $summary islands] islands, [dict get $summary rows] rows,\
        [dict get $summary instances] instances, [dict get $summary rails] island rail wires"
    puts "defcheck: PASS"
}
