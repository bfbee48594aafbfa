# ngspice decks: one for each cell, arc and corner, and one for leakage

namespace eval char {
    # A generous pull resistance for drive-1 cells at the slow corner. The
    # half window is sized from it, and every point checks that the output
    # really settled, so a weak cell fails rather than reads short.
    variable settle_ohm 15e3
    variable settle_taus 8
    variable start_ns 0.1
    # what each arc point prints: delay, transition, supply charge and
    # input charge of each half, and the output level at each half's ends
    variable measures {d1 d2 t1 t2 e1 e2 q1 q2 v0 v1 v2}
    # one more point off the grid, at the slew and load where cells are
    # compared: 50 ps and 20 fF
    variable probe {0.05 0.02}
    # A power cell's pin is measured at the kit's third slew, like a logic
    # cell's. The poly gates of a wide switch charge through their own
    # resistance (SLEEPB of the LLCR switch with a time constant near
    # 0.25 ns), so each half window allows 2 ns after the ramp, and its last
    # 0.25 ns must carry almost none of the half's charge.
    variable capacitance_slew 2
    variable capacitance_settle_ns 2.0
    variable tail_ns 0.25
}

# Deck numbers, short and the same on every run
proc char::num {value} {
    return [format %.6g $value]
}

proc char::models {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A]} {
        error "PDK_ROOT must name the folder that holds sky130A"
    }
    set models $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
    if {![file readable $models]} {
        error "no combined models at $models"
    }
    return $models
}

# The kit's index with a geometric midpoint between each pair, so that
# points can be added where the delay bends
proc char::candidates {base} {
    set grid [list [lindex $base 0]]
    foreach low [lrange $base 0 end-1] high [lrange $base 1 end] {
        lappend grid [format %.6g [expr {sqrt($low * $high)}]] $high
    }
    return $grid
}

# Ports of the cell's .subckt line
proc char::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "$cell: no netlist at $netlist (run signoff extract first)"
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$cell: $netlist has no .subckt $cell"
    }
    return [string trim $ports]
}

# Rail of a supply port, or "" for a signal
proc char::rail {port} {
    switch -- $port {
        VPWR - VPB { return vdd }
        VGND - VNB { return gnd }
        default { return "" }
    }
}

# The sum of the currents of the supplies at VDD, as ngspice names them
proc char::supply_sum {ports} {
    set supplies {}
    foreach port $ports {
        if {[rail $port] eq "vdd" && ![is_open $port]} {
            lappend supplies "i(v[string tolower $port])"
        }
    }
    return [join $supplies +]
}

# Input ramp, half window and print step of one point, in ns
proc char::window {slew load} {
    variable settle_ohm
    variable settle_taus
    variable gated
    set ramp [expr {$slew / 0.6}]
    set half [expr {$ramp + 0.5 + $settle_taus * $settle_ohm * $load * 1e-3}]
    set steps [expr {[dict size $gated] > 0 ? [dict get $gated steps] : 4000}]
    set step [expr {max(0.001, 2.0 * $half / $steps)}]
    return [list $ramp $half $step]
}

# A gated deck leaves the open rails to the switch of its fixture.
proc char::deck_head {title cell corner_name corner netlist ports vdd} {
    variable gated
    set lines [list "* $title" \
        "* written by char/char.tcl; the run folder is scratch" \
        ".lib \"[models]\" [dict get $corner process]" \
        ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" \
        ".option gmin=1e-15" \
        ""]
    foreach port $ports {
        if {[is_open $port]} {
            continue
        }
        switch -- [rail $port] {
            vdd { lappend lines "V$port $port 0 $vdd" }
            gnd { lappend lines "V$port $port 0 0" }
        }
    }
    if {[dict size $gated] > 0} {
        lappend lines ".option klu"
        foreach port [dict get $gated open] {
            if {$port ni $ports} {
                error "$cell: the fixture's rail $port is no port of $netlist"
            }
        }
        lappend lines {*}[gated_lines $corner_name]
    }
    return $lines
}

# The deck of one arc: every side state, slew and load of the candidate
# grid in one session. Returns the deck text and the points it measures.
proc char::arc_deck {cell spec corner_name corner arc netlist} {
    variable start_ns
    variable measures
    variable probe
    set ports [ports $netlist $cell]
    set vdd [dict get $corner vdd]
    set pin [dict get $arc pin]
    set output [dict get $spec output]
    set function [dict get $spec function]
    set sides [dict get $arc side]
    set slews [candidates [dict get $corner slews]]
    set loads [candidates [dict get $corner loads]]

    set lines [deck_head "$cell, arc $pin to $output at $corner_name" \
        $cell $corner_name $corner $netlist $ports $vdd]
    foreach port $ports {
        if {[rail $port] ne ""} {
            continue
        }
        if {$port eq $pin} {
            lappend lines "V$port $port 0 pulse(0 $vdd 1n 0.1n 0.1n 1n 10n)"
        } elseif {$port eq $output} {
            lappend lines "CLOAD $port 0 1f"
        } elseif {$port in [dict get $spec inputs]} {
            lappend lines "V$port $port 0 0"
        } else {
            error "$cell: port $port is no supply, input or output of the table"
        }
    }
    lappend lines "XCELL [join $ports] $cell" "" ".control" "set numdgt=10"
    set supplies [supply_sum $ports]

    set mid [num [expr {$vdd / 2.0}]]
    set low [num [expr {0.2 * $vdd}]]
    set high [num [expr {0.8 * $vdd}]]
    set cases {}
    foreach slew $slews i [lsearch -all $slews *] {
        foreach load $loads j [lsearch -all $loads *] {
            lappend cases $slew $load $i $j
        }
    }
    lappend cases {*}$probe probe probe

    set points {}
    set point 0
    set in [string tolower $pin]
    set out [string tolower $output]
    foreach levels $sides side_index [lsearch -all $sides *] {
        set first [evaluate $function [dict merge $levels [list $pin 1]]]
        set edge1 [expr {$first ? "rise" : "fall"}]
        set edge2 [expr {$first ? "fall" : "rise"}]
        foreach {slew load i j} $cases {
            lassign [window $slew $load] ramp half step
            set t0 [num $start_ns]
            set t1 [num [expr {$t0 + $half}]]
            set t2 [num [expr {$t1 + $half}]]
            set p p$point
            lappend lines "" "* side $side_index slew $slew load $load"
            dict for {other level} $levels {
                lappend lines "alter v[string tolower $other] dc = [expr {$level ? $vdd : 0}]"
            }
            lappend lines \
                "alter @v$in\[pulse\] = \[ 0 $vdd ${t0}n [num $ramp]n [num $ramp]n [num [expr {$t1 - $t0 - $ramp}]]n [num [expr {4 * $half}]]n \]" \
                "alter cload = ${load}p" \
                "tran [num $step]n [num [expr {$t2 + 0.01 * $half}]]n" \
                "let isup = $supplies"
            lappend lines "meas tran ${p}_v0 find v($out) at=${t0}n"
            foreach half_index {1 2} edge [list $edge1 $edge2] start [list $t0 $t1] stop [list $t1 $t2] \
                    in_edge {rise fall} {
                if {$edge eq "rise"} {
                    set from $low; set to $high
                } else {
                    set from $high; set to $low
                }
                lappend lines \
                    "meas tran ${p}_d$half_index trig v($in) val=$mid td=${start}n $in_edge=1 targ v($out) val=$mid td=${start}n $edge=1" \
                    "meas tran ${p}_t$half_index trig v($out) val=$from td=${start}n $edge=1 targ v($out) val=$to td=${start}n $edge=1" \
                    "meas tran ${p}_e$half_index integ isup from=${start}n to=${stop}n" \
                    "meas tran ${p}_q$half_index integ i(v$in) from=${start}n to=${stop}n" \
                    "meas tran ${p}_v$half_index find v($out) at=${stop}n"
            }
            set names {}
            foreach name $measures {
                lappend names ${p}_$name
            }
            lappend lines "print [join $names]" "destroy all"
            dict set points $point [dict create side $side_index levels $levels pin $pin i $i j $j slew $slew load $load \
                ramp [num $ramp] t0 $t0 t1 $t1 t2 $t2 edge1 $edge1 edge2 $edge2]
            incr point
        }
    }
    lappend lines "" "echo icdr_deck_done" ".endc" ".end"
    return [dict create text [join $lines \n]\n points $points slews $slews loads $loads]
}

# The leakage deck: an operating point for every input vector
proc char::leakage_deck {cell spec corner_name corner netlist} {
    set ports [ports $netlist $cell]
    set vdd [dict get $corner vdd]
    set inputs [dict get $spec inputs]
    set output [dict get $spec output]
    set lines [deck_head "$cell, leakage at $corner_name" $cell $corner_name $corner $netlist $ports $vdd]
    foreach port $ports {
        if {[rail $port] ne ""} {
            continue
        }
        if {$port in $inputs} {
            lappend lines "V$port $port 0 0"
        } elseif {$port ne $output} {
            error "$cell: port $port is no supply, input or output of the table"
        }
    }
    lappend lines "XCELL [join $ports] $cell" "" ".control" "set numdgt=10"
    set supplies [supply_sum $ports]
    set states {}
    set code 0
    foreach levels [vectors $inputs] {
        lappend lines "" "* inputs $levels"
        dict for {pin level} $levels {
            lappend lines "alter v[string tolower $pin] dc = [expr {$level ? $vdd : 0}]"
        }
        lappend lines "op" \
            "let s${code}_i = $supplies" \
            "let s${code}_v = v([string tolower $output])" \
            "print s${code}_i s${code}_v" \
            "destroy all"
        dict set states $code $levels
        incr code
    }
    lappend lines "" "echo icdr_deck_done" ".endc" ".end"
    return [dict create text [join $lines \n]\n states $states]
}

# The ports of a power cell's netlist against its table entry, each port
# once a pg pin or a signal pin and every pin of the table a port
proc char::power_ports {cell spec netlist} {
    set ports [ports $netlist $cell]
    set named [concat [dict keys [dict get $spec pg_pins]] [dict keys [dict get $spec pins]]]
    foreach port $ports {
        if {$port ni $named} {
            error "$cell: port $port of $netlist is no pg pin or pin of the table"
        }
    }
    foreach pin $named {
        if {$pin ni $ports} {
            error "$cell: the table's pin $pin is no port of $netlist"
        }
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "$cell: $netlist names a port twice"
    }
    return $ports
}

# The capacitance deck of a power cell: each signal pin in turn rises and
# falls while every other port stays at its active-mode level. Every pin
# source is a pulse, so each measurement sets all of them afresh.
proc char::capacitance_deck {cell spec corner_name corner netlist} {
    variable capacitance_slew
    variable capacitance_settle_ns
    variable tail_ns
    set ports [power_ports $cell $spec $netlist]
    set vdd [dict get $corner vdd]
    set pins [dict get $spec pins]
    set slew [lindex [dict get $corner slews] $capacitance_slew]
    set ramp [expr {$slew / 0.6}]
    set half [expr {$ramp + $capacitance_settle_ns}]
    set t0 [num 0.1]
    set t1 [num [expr {$t0 + $half}]]
    set t2 [num [expr {$t1 + $half}]]
    set tail1 [num [expr {$t1 - $tail_ns}]]
    set tail2 [num [expr {$t2 - $tail_ns}]]
    set ramp [num $ramp]
    set width [num [expr {$t1 - $t0 - $ramp}]]
    set period [num [expr {4 * $half}]]

    set lines [deck_head "$cell, pin capacitance at $corner_name" $cell $corner_name $corner $netlist {} $vdd]
    foreach port $ports {
        if {[dict exists $spec pg_pins $port]} {
            set level [expr {[dict get $spec pg_pins $port level] ? $vdd : 0}]
            lappend lines "V$port $port 0 $level"
        } else {
            set level [expr {[dict get $pins $port level] ? $vdd : 0}]
            lappend lines "V$port $port 0 pulse($level $level 1n 0.1n 0.1n 1n 10n)"
        }
    }
    lappend lines "XCELL [join $ports] $cell" "" ".control" "set numdgt=10"

    set measured {}
    set index 0
    dict for {pin info} $pins {
        set c c$index
        set source v[string tolower $pin]
        lappend lines "" "* pin $pin"
        dict for {other other_info} $pins {
            if {$other eq $pin} {
                set levels [list 0 $vdd]
            } else {
                set level [expr {[dict get $other_info level] ? $vdd : 0}]
                set levels [list $level $level]
            }
            lappend lines "alter @v[string tolower $other]\[pulse\] = \[ [join $levels] ${t0}n ${ramp}n ${ramp}n ${width}n ${period}n \]"
        }
        lappend lines \
            "tran 0.001n [num [expr {$t2 + 0.01 * $half}]]n" \
            "meas tran ${c}_q1 integ i($source) from=${t0}n to=${t1}n" \
            "meas tran ${c}_q2 integ i($source) from=${t1}n to=${t2}n" \
            "meas tran ${c}_r1 integ i($source) from=${tail1}n to=${t1}n" \
            "meas tran ${c}_r2 integ i($source) from=${tail2}n to=${t2}n" \
            "print ${c}_q1 ${c}_q2 ${c}_r1 ${c}_r2" \
            "destroy all"
        dict set measured $index $pin
        incr index
    }
    lappend lines "" "echo icdr_deck_done" ".endc" ".end"
    return [dict create text [join $lines \n]\n pins $measured slew $slew tail $tail_ns]
}
