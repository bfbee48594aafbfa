#!/usr/bin/env tclsh
# Characterises the library's cells in ngspice and writes Liberty for each
# corner. Every logic cell, arc and corner is one deck that sweeps its whole
# table in one ngspice session, and a power cell's pins share one deck at
# each corner; a fixed number of workers run the decks, each in its own
# folder with one thread. Every printed value is checked, and the first bad
# one stops the run with its cell, arc and point.

package require cmdline

set char_dir [file dirname [file normalize [info script]]]
foreach part {table logic deck gated results liberty pool} {
    source [file join $char_dir $part.tcl]
}

namespace eval char {
    variable pool
}

proc char::say {text} {
    puts $text
    flush stdout
}

# Decks of the run, each a dict: kind, cell, corner, arc, folder and what
# the deck measures
proc char::plan {cell_names corner_names netlists runs} {
    variable cells
    variable corners
    variable measures
    variable gated
    set decks {}
    foreach corner_name $corner_names {
        set corner [dict get $corners $corner_name]
        if {[dict size $gated] > 0} {
            set deck [rail_deck $corner_name $corner $netlists]
            lappend decks [dict merge $deck [dict create kind rail cell [dict get $deck island] \
                corner $corner_name arc "" label "[dict get $deck island] rail capacitance at $corner_name" \
                folder [file join $runs $corner_name [dict get $deck island] rail]]]
        }
        foreach cell $cell_names {
            set spec [dict get $cells $cell]
            set netlist [file normalize [file join $netlists $cell.spice]]
            switch -- [dict get $spec kind] {
                logic {}
                power {
                    lappend decks {*}[power_decks $cell $spec $corner_name $corner $netlist $runs]
                    continue
                }
                default {
                    error "$cell: kind [dict get $spec kind] is neither logic nor power"
                }
            }
            foreach arc [dict get $spec arcs] {
                check_sides $cell [dict get $spec function] [dict get $spec inputs] \
                    [dict get $arc pin] [dict get $arc side]
            }

            set deck [leakage_deck $cell $spec $corner_name $corner $netlist]
            set names {}
            foreach code [dict keys [dict get $deck states]] {
                lappend names s${code}_i s${code}_v
            }
            lappend decks [dict merge $deck [dict create kind leakage cell $cell corner $corner_name \
                arc "" label "$cell leakage at $corner_name" names $names \
                folder [file join $runs $corner_name $cell leakage]]]

            foreach arc [dict get $spec arcs] {
                set pin [dict get $arc pin]
                set deck [arc_deck $cell $spec $corner_name $corner $arc $netlist]
                set names {}
                foreach point [dict keys [dict get $deck points]] {
                    foreach name $measures {
                        lappend names p${point}_$name
                    }
                }
                lappend decks [dict merge $deck [dict create kind arc cell $cell corner $corner_name \
                    arc $arc label "$cell arc $pin at $corner_name" names $names \
                    folder [file join $runs $corner_name $cell arc_$pin]]]
            }
        }
    }
    return $decks
}

# A power cell's one capacitance deck, or none for a cell with no signal
# pin, whose netlist is still checked against the table
proc char::power_decks {cell spec corner_name corner netlist runs} {
    if {[dict size [dict get $spec pins]] == 0} {
        power_ports $cell $spec $netlist
        return {}
    }
    set deck [capacitance_deck $cell $spec $corner_name $corner $netlist]
    set names {}
    foreach index [dict keys [dict get $deck pins]] {
        foreach name {q1 q2 r1 r2} {
            lappend names c${index}_$name
        }
    }
    return [list [dict merge $deck [dict create kind capacitance cell $cell corner $corner_name \
        arc "" label "$cell pin capacitance at $corner_name" names $names \
        folder [file join $runs $corner_name $cell capacitance]]]]
}

proc char::write_deck {deck} {
    set folder [dict get $deck folder]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle [dict get $deck text]
    close $handle

    # the kit's ngspice set-up, on one thread
    set handle [open [file join [file dirname [models]] spinit] r]
    set init [read $handle]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts -nonewline $handle $init
    puts $handle "set num_threads=1"
    close $handle
}

# The point that a measure name belongs to, in words
proc char::describe {deck name} {
    set where [dict get $deck label]
    if {[dict get $deck kind] eq "arc" && [regexp {^p([0-9]+)_} $name -> point]
            && [dict exists $deck points $point]} {
        set info [dict get $deck points $point]
        set side [dict get $info levels]
        append where ": point side {$side} slew [dict get $info slew] ns load [dict get $info load] pF"
    } elseif {[dict get $deck kind] eq "leakage" && [regexp {^s([0-9]+)_} $name -> code]
            && [dict exists $deck states $code]} {
        append where ": inputs [when_text [dict get $deck states $code]]"
    } elseif {[dict get $deck kind] eq "capacitance" && [regexp {^c([0-9]+)_} $name -> index]
            && [dict exists $deck pins $index]} {
        append where ": pin [dict get $deck pins $index]"
    }
    return $where
}

# JOBS ngspice processes at most, each in its deck's folder. Values are
# read as each deck ends; the first failure stops all.
proc char::run_decks {decks jobs} {
    variable pool
    set pool [dict create queue [lsearch -all $decks *] decks $decks \
        done 0 total [llength $decks] failure "" values {}]
    foreach deck $decks {
        write_deck $deck
    }
    say "char: [llength $decks] decks on $jobs workers"
    ::pool::run $jobs char::next_deck char::deck_ended
    if {[dict get $pool failure] ne ""} {
        error [dict get $pool failure]
    }
    return [dict get $pool values]
}

proc char::next_deck {} {
    variable pool
    set queue [dict get $pool queue]
    if {[dict get $pool failure] ne "" || [llength $queue] == 0} {
        return ""
    }
    set index [lindex $queue 0]
    dict set pool queue [lrange $queue 1 end]
    return [list $index [dict get [lindex [dict get $pool decks] $index] folder]]
}

proc char::deck_ended {index folder problem seconds} {
    variable pool
    set deck [lindex [dict get $pool decks] $index]
    set log [file join $folder run.log]
    if {$problem ne ""} {
        fail "[dict get $deck label]: $problem"
    } elseif {[catch {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        parse_log $text [dict get $deck names] [list char::describe $deck]
    } values]} {
        fail "[dict get $deck label]: $values (see $log)"
    } else {
        dict set pool values $index $values
        dict incr pool done
        say "char: [dict get $pool done]/[dict get $pool total] decks done\
            ([dict get $deck label], [format %.1f $seconds] s)"
    }
}

proc char::fail {message} {
    variable pool
    if {[dict get $pool failure] ne ""} {
        return
    }
    dict set pool failure $message
    dict set pool queue {}
    ::pool::stop
}

# Liberty content of one cell at one corner from its decks' values
proc char::assemble {cell corner_name decks values views} {
    variable cells
    variable corners
    variable limits
    set spec [dict get $cells $cell]
    set corner [dict get $corners $corner_name]
    if {[dict get $spec kind] eq "power"} {
        return [assemble_power $cell $spec $corner_name $corner $decks $values $views]
    }
    set result [dict create name $cell spec $spec arcs {} pins {} probes {}]

    foreach deck $decks index [lsearch -all $decks *] {
        if {[dict get $deck cell] eq $cell && [dict get $deck corner] eq $corner_name
                && [dict get $deck kind] eq "leakage"} {
            dict set result leakage [leakage_states $cell $spec $corner $deck [dict get $values $index]]
        }
    }
    if {![dict exists $result leakage]} {
        error "$cell at $corner_name: no leakage deck"
    }
    set leaks [dict get $result leakage]

    set max_load ""
    foreach deck $decks index [lsearch -all $decks *] {
        if {[dict get $deck cell] ne $cell || [dict get $deck corner] ne $corner_name
                || [dict get $deck kind] ne "arc"} {
            continue
        }
        set arc [dict get $deck arc]
        set pin [dict get $arc pin]
        set per_point {}
        dict for {point info} [dict get $deck points] {
            set where [describe $deck p${point}_]
            dict lappend per_point [dict get $info i],[dict get $info j] \
                [point_values $where $spec $corner $info [dict get $values $index] p$point $leaks]
        }
        set grid {}
        dict for {key results} $per_point {
            dict set grid $key [worst $results]
        }
        set slews [dict get $deck slews]
        set loads [dict get $deck loads]
        lassign [choose_index $grid $slews $loads] chosen_i chosen_j
        set tables {}
        foreach table {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set rows {}
            foreach i $chosen_i {
                set row {}
                foreach j $chosen_j {
                    lappend row [dict get $grid $i,$j $table]
                }
                lappend rows $row
            }
            dict set tables $table $rows
        }
        set arc_slews {}
        foreach i $chosen_i { lappend arc_slews [lindex $slews $i] }
        set arc_loads {}
        foreach j $chosen_j { lappend arc_loads [lindex $loads $j] }
        dict lappend result arcs [dict create pin $pin \
            sense [sense [dict get $spec function] $pin [dict get $arc side]] \
            slews $arc_slews loads $arc_loads tables $tables]
        set added_slews [lmap i $chosen_i {expr {$i % 2 ? [lindex $slews $i] : [continue]}}]
        set added_loads [lmap j $chosen_j {expr {$j % 2 ? [lindex $loads $j] : [continue]}}]
        say "char: $cell arc $pin at $corner_name: points added at slews {$added_slews} ns, loads {$added_loads} pF"

        # capacitance at the kit's third slew and load, first side state
        set capacitance_point [dict get $per_point 4,4]
        dict set result pins $pin [list [dict get [lindex $capacitance_point 0] rise_capacitance] \
            [dict get [lindex $capacitance_point 0] fall_capacitance]]
        dict set result probes $pin [worst [dict get $per_point probe,probe]]

        set load [max_capacitance $grid $slews $loads $chosen_i $chosen_j 1.5]
        if {$max_load eq "" || $load < $max_load} {
            set max_load $load
        }
    }
    foreach pin [dict get $spec inputs] {
        if {![dict exists $result pins $pin]} {
            error "$cell: input $pin has no arc, so no capacitance"
        }
    }
    dict set result max_capacitance $max_load
    if {![dict exists $spec reference]} {
        dict set result area [lef_area [file join $views $cell $cell.lef] $cell]
    }
    return $result
}

# A power cell has its area and its pins' capacitance, and no arc or leakage
proc char::assemble_power {cell spec corner_name corner decks values views} {
    set result [dict create name $cell spec $spec arcs {} pins {} probes {} leakage {}]
    if {[dict size [dict get $spec pins]] > 0} {
        set found 0
        foreach deck $decks index [lsearch -all $decks *] {
            if {[dict get $deck cell] eq $cell && [dict get $deck corner] eq $corner_name
                    && [dict get $deck kind] eq "capacitance"} {
                dict set result pins [pin_capacitances $cell $corner_name $corner $deck \
                    [dict get $values $index]]
                set found 1
            }
        }
        if {!$found} {
            error "$cell at $corner_name: no capacitance deck"
        }
    }
    dict set result area [lef_area [file join $views $cell $cell.lef] $cell]
    return $result
}

proc char::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

# Figures at the probe point and leakage, one line each, for comparisons
proc char::summary_text {results} {
    set lines [list "# written by char/char.tcl: cell, corner, arc, figure, value" \
        "# probe point: input slew 0.05 ns, load 0.02 pF, slowest side state"]
    foreach {corner_name result} $results {
        set cell [dict get $result name]
        dict for {pin figures} [dict get $result probes] {
            foreach figure {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                lappend lines [join [list $cell $corner_name $pin $figure [fixed [dict get $figures $figure]]] \t]
            }
        }
        dict for {pin capacitances} [dict get $result pins] {
            lappend lines [join [list $cell $corner_name $pin capacitance \
                [fixed [expr {([lindex $capacitances 0] + [lindex $capacitances 1]) / 2.0}]]] \t]
        }
        dict for {key state} [dict get $result leakage] {
            lappend lines [join [list $cell $corner_name [when_text [lindex $state 0]] leakage_nw \
                [fixed [lindex $state 1]]] \t]
        }
    }
    return [join $lines \n]\n
}

proc char::main {argv} {
    variable cells
    variable corners
    set options {
        {out.arg build/lib "folder for the Liberty files"}
        {runs.arg build/char "folder for the run folders"}
        {netlists.arg build/extracted "folder of the extracted netlists"}
        {views.arg cells "folder of the cell views, for the area"}
        {cells.arg "" "cells to characterise (default: the library's)"}
        {corners.arg "" "corners (default: all)"}
        {summary.arg "" "file for the probe-point figures"}
        {gated.arg "" "signoff configuration of a switch, for its gated library"}
    }
    set usage "tclsh char/char.tcl ?options?"
    array set option [::cmdline::getoptions argv $options $usage]
    if {[llength $argv]} {
        error "unexpected arguments: $argv"
    }

    variable gated
    set library icdrowse
    if {$option(gated) ne ""} {
        set gated [gated_setup $option(gated)]
        set library [file rootname [file tail $option(gated)]]
    }

    # a gated library holds the logic cells alone
    set cell_names $option(cells)
    if {$cell_names eq ""} {
        dict for {cell spec} $cells {
            if {![dict exists $spec reference]
                    && ([dict size $gated] == 0 || [dict get $spec kind] eq "logic")} {
                lappend cell_names $cell
            }
        }
    }
    foreach cell $cell_names {
        if {![dict exists $cells $cell]} {
            error "no cell $cell in the table"
        }
    }
    set corner_names [expr {$option(corners) eq "" ? [dict keys $corners] : $option(corners)}]
    foreach corner_name $corner_names {
        if {![dict exists $corners $corner_name]} {
            error "no corner $corner_name in the table"
        }
    }

    set jobs [expr {[info exists ::env(ICDR_JOBS)] ? $::env(ICDR_JOBS) : [exec nproc]}]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "ICDR_JOBS must be a whole number of workers, not '$jobs'"
    }

    set started [clock milliseconds]
    set decks [plan $cell_names $corner_names $option(netlists) [file normalize $option(runs)]]
    set values [run_decks $decks $jobs]

    set summary {}
    foreach corner_name $corner_names {
        set rails {}
        foreach deck $decks index [lsearch -all $decks *] {
            if {[dict get $deck kind] eq "rail" && [dict get $deck corner] eq $corner_name} {
                set rails [rail_capacitances $corner_name $deck [dict get $values $index]]
            }
        }
        set results {}
        foreach cell $cell_names {
            set result [assemble $cell $corner_name $decks $values $option(views)]
            lappend results $result
            lappend summary $corner_name $result
        }
        if {$option(summary) eq ""} {
            set path [file join $option(out) ${library}__$corner_name.lib]
            write_file $path [liberty_text $corner_name [dict get $corners $corner_name] $results \
                $library $rails]
            say "char: wrote $path"
        }
    }
    if {$option(summary) ne ""} {
        write_file $option(summary) [summary_text $summary]
        say "char: wrote $option(summary)"
    }
    say "char: [llength $decks] decks on $jobs workers in\
        [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

if {[info script] eq $argv0} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
