# Chain bench procedures, on small texts, the report in tests/cases/chain and OpenSTA

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches chain.tcl]

set cases [file join $root tests cases chain]
set work [file join $root build tests chain]
file mkdir $work

# Each value of dict TOTALS times SCALE, to six digits
proc shown {totals scale} {
    dict map {name value} $totals {
        format %.6g [expr {$value * $scale}]
    }
}

# Net capacitances

test chain-capacitance-1 {pieces of a net are summed in either case, and C10 is no piece of C1} -body {
    set text "Cw0 C1 0 1e-15\nCw1 c1__a_1t0 VSS 2e-15\nCw2 C1__label3xn0 EN 4e-15\nCw3 C10 0 8e-15"
    shown [chain::net_capacitances $text C1 island] 1e15
} -result {c1 7}

test chain-capacitance-2 {a capacitor between two listed nets counts on both} -body {
    shown [chain::net_capacitances "Cw0 C1 C2__a_1t0 3e-15\nCw1 C2 0 1e-15" {C1 C2} island] 1e15
} -result {c1 3 c2 4}

test chain-capacitance-3 {a net with no capacitor fails} -body {
    chain::net_capacitances "Cw0 C1 0 3e-15\nR0 C2__a C2__b 12.5" {C1 C2} island
} -returnCodes error -result {island: no capacitor on net c2}

test chain-capacitance-4 {a garbled value fails} -body {
    chain::net_capacitances "Cw0 C1 0 3.7e-1x7" C1 island
} -returnCodes error -result {island: capacitor Cw0 has the value '3.7e-1x7'}

test chain-capacitance-5 {lines continued with + are joined} -body {
    shown [chain::net_capacitances "Cw0 C1\n+ VSS\n+ 5e-15\nCw1 C1 0 1e-15" C1 island] 1e15
} -result {c1 6}

# Wire loads

# The cell's own A holds 0.75 fF and its Y 1 fF, with 0.25 fF between them
set cell "Cw0 A VNB 0.5e-15\nCw1 A Y 0.25e-15\nCw2 Y VGND 0.75e-15\nCw3 B VNB 0.5e-15"

# An island whose chain nets hold 3 fF each in two pieces, or the values
# in dict OWN
proc island_text {{own {}}} {
    set lines {}
    foreach net [lrange [chain::nets] 1 end] {
        set total [expr {[dict exists $own $net] ? [dict get $own $net] : 3e-15}]
        lappend lines "Cw[llength $lines] $net VSS [expr {$total / 3}]" \
            "Cw[llength $lines]x [string tolower $net]__a_1t0 EN [expr {2 * $total / 3}]"
    }
    join $lines \n
}

test chain-wire-1 {a stage's wire load is its net less the cell's Y and A, CO's less Y only, in pF} -body {
    set loads [chain::wire_loads [island_text] $cell island cell]
    list [dict keys $loads] [shown [dict filter $loads key C1 C15 CO] 1.0]
} -result {{C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 CO} {C1 0.00125 C15 0.00125 CO 0.002}}

test chain-wire-2 {a net no larger than the cell's own fails} -body {
    set outcomes {}
    foreach own {{C4 1.75e-15} {C4 1.5e-15} {CO 1e-15}} {
        catch {chain::wire_loads [island_text $own] $cell island cell} message
        lappend outcomes $message
    }
    set outcomes
} -result {{island: net C4 holds 1.75e-15 F, no more than the cells' own 1.75e-15 F}\
    {island: net C4 holds 1.5e-15 F, no more than the cells' own 1.75e-15 F}\
    {island: net CO holds 1e-15 F, no more than the cells' own 1e-15 F}}

test chain-wire-3 {unequal nets keep their own loads, in both orders} -body {
    list [shown [dict filter [chain::wire_loads [island_text {C1 3e-15 C2 4e-15}] $cell island cell] key C1 C2] 1e3] \
        [shown [dict filter [chain::wire_loads [island_text {C1 4e-15 C2 3e-15}] $cell island cell] key C1 C2] 1e3]
} -result {{C1 1.25 C2 2.25} {C1 2.25 C2 1.25}}

# OpenSTA reports

# tests/cases/chain/report.log: chain::run_sta on lib/icdrowse__tt_025C_1v80.lib
# with the LLCR island's wire loads, stages XC2 to XC13 cut from each path
set report [chain::read_text [file join $cases report.log]]

test chain-arrivals-1 {a report with both edges parses} -body {
    chain::sta_arrivals $report report
} -result {rise 0.733422 fall 0.741802}

test chain-arrivals-2 {a missing edge fails} -body {
    chain::sta_arrivals [string range $report 0 [string first "chain edge fall" $report]-1] report
} -returnCodes error -result {report: no arrival for the fall edge}

test chain-arrivals-3 {two arrivals for one edge fail} -body {
    chain::sta_arrivals [string map {"chain edge fall" "chain edge rise"} $report] report
} -returnCodes error -result {report: two arrivals for the rise edge}

test chain-arrivals-4 {a garbled number fails} -body {
    chain::sta_arrivals [string map {"0.741802   data" "0.74l802   data"} $report] report
} -returnCodes error -result {report: arrival '0.74l802' is no number}

test chain-arrivals-5 {a line starting with Error or Warning fails} -body {
    set outcomes {}
    foreach line {"Warning 361: sta_gated.tcl line 1, net 'C16' not found." "Error: cannot read file chain.v."} {
        catch {chain::sta_arrivals "$line\n$report" report} message
        lappend outcomes $message
    }
    set outcomes
} -result {{report: OpenSTA said 'Warning 361: sta_gated.tcl line 1, net 'C16' not found.'}\
    {report: OpenSTA said 'Error: cannot read file chain.v.'}}

# Simulated delays

set settled {rise_s 7.3e-10 fall_s 7.4e-10 co_start 0.001 co_high 1.799 co_end 0.0}

test chain-delays-1 {settled edges give the delays in ns} -body {
    shown [chain::delays $settled 1.8 deck] 1.0
} -result {rise 0.73 fall 0.74}

test chain-delays-2 {CO just past 1% of VDD from its rail at any check fails} -body {
    set outcomes {}
    foreach {name value} {co_start 0.0181 co_high 1.7819 co_end -0.0181} {
        catch {chain::delays [dict replace $settled $name $value] 1.8 deck} message
        lappend outcomes $message
    }
    set outcomes
} -result {{deck: CO at 0.0181 V where it should rest at 0 V} {deck: CO at 1.782 V where it should rest at 1.8 V}\
    {deck: CO at -0.0181 V where it should rest at 0 V}}

test chain-delays-3 {CO just within 1% of VDD from its rail passes} -body {
    shown [chain::delays [dict replace $settled co_start 0.0179 co_high 1.7821 co_end -0.0179] 1.8 deck] 1.0
} -result {rise 0.73 fall 0.74}

test chain-delays-4 {a delay of zero or less fails} -body {
    set outcomes {}
    foreach {name value} {rise_s 0 fall_s -2e-12} {
        catch {chain::delays [dict replace $settled $name $value] 1.8 deck} message
        lappend outcomes $message
    }
    set outcomes
} -result {{deck: the rise delay reads 0 ns} {deck: the fall delay reads -0.002 ns}}

# Figures

# Delays in ns: the island, the ideal rails, the gated and the ideal Liberty
set timed {
    {rise 1.0 fall 1.1} {rise 0.9 fall 1.0} {rise 1.05 fall 1.1} {rise 0.92 fall 0.99}
}

proc figures {island ideal gated plain} {
    set figures [chain::errors $island $ideal $gated $plain]
    lmap name {gated_error_pct ideal_error_pct ideal_rails_error_pct cost_error_pct} {
        format %.4f [dict get $figures $name]
    }
}

# Each dict of TIMED with its rise and fall exchanged
proc swapped {timed} {
    lmap delays $timed {
        dict create rise [dict get $delays fall] fall [dict get $delays rise]
    }
}

# Expected, rise then fall: gated 5% and 0%, ideal 8% and 10%, ideal rails
# 2.2222% and 1%, cost |0.13 - 0.1| / 0.1 = 30% and |0.11 - 0.1| / 0.1 = 10%
test chain-errors-1 {each figure against the arithmetic above, worst on the rise edge but ideal_error_pct on the fall} -body {
    figures {*}$timed
} -result {5.0000 10.0000 2.2222 30.0000}

test chain-errors-2 {the same with rise and fall exchanged} -body {
    figures {*}[swapped $timed]
} -result {5.0000 10.0000 2.2222 30.0000}

test chain-errors-3 {the switch's cost in ps of each edge, simulated and timed} -body {
    shown [dict filter [chain::errors {*}$timed] key *_ps] 1.0
} -result {cost_rise_ps 100 sta_cost_rise_ps 130 cost_fall_ps 100 sta_cost_fall_ps 110}

test chain-errors-4 {a switch cost of zero or below fails} -body {
    set outcomes {}
    foreach ideal {{rise 1.0 fall 1.0} {rise 0.9 fall 1.2}} {
        catch {chain::errors {rise 1.0 fall 1.1} $ideal {rise 1.05 fall 1.1} {rise 0.92 fall 0.99}} message
        lappend outcomes $message
    }
    set outcomes
} -result {{the switch costs the rise edge 0 ps, so no cost error can be read}\
    {the switch costs the fall edge -100 ps, so no cost error can be read}}

test chain-errors-5 {a gated library equal to the ideal one gives cost_error_pct 100} -body {
    lindex [figures {rise 1.0 fall 1.1} {rise 0.9 fall 1.0} {rise 0.95 fall 1.02} {rise 0.95 fall 1.02}] 3
} -result 100.0000

# Decks

set ports {
    icdr_isl_llcr {CI EN GA GB DROWSY SLEEPB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVDD VVSS}
    icdr_isl_cr {CI EN GA GB DROWSY VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVSS}
}

# Lines of the deck of KIND on ISLAND at 1.8 V that start with PATTERN
proc deck_lines {kind island pattern {island_ports ""}} {
    if {$island_ports eq ""} {
        set island_ports [dict get $::ports $island]
    }
    set text [chain::deck_text $kind $island tt_025C_1v80 1.8 header.spice island.spice $island_ports]
    lsearch -all -inline -glob [split $text \n] $pattern
}

test chain-deck-1 {the LLCR island's ideal deck holds VVDD at VDD and VVSS at 0} -body {
    deck_lines ideal icdr_isl_llcr VIDEAL_*
} -result {{VIDEAL_VVDD vvdd 0 1.8} {VIDEAL_VVSS vvss 0 0}}

test chain-deck-2 {the CR island's ideal deck holds VVSS only} -body {
    deck_lines ideal icdr_isl_cr VIDEAL_*
} -result {{VIDEAL_VVSS vvss 0 0}}

test chain-deck-3 {the island deck holds no rail source} -body {
    list [deck_lines island icdr_isl_llcr VIDEAL_*] [deck_lines island icdr_isl_cr VIDEAL_*]
} -result {{} {}}

test chain-deck-4 {an ideal deck on a netlist without a virtual rail fails} -body {
    deck_lines ideal icdr_isl_llcr VIDEAL_* [lrange [dict get $ports icdr_isl_llcr] 0 end-2]
} -returnCodes error -result {island.spice: icdr_isl_llcr has no port VVDD}

# The deck writes its times to six digits, so the fall ramp reads 83.30 ps
test chain-deck-5 {CI's ramps take slew / 0.6, from rail to rail} -body {
    regexp {PWL\((.*)\)} [lindex [deck_lines island icdr_isl_llcr VCI*] 0] -> points
    set times [lmap {time level} $points {set time}]
    set levels [lmap {time level} $points {set level}]
    list [format %.1f [expr {([lindex $times 2] - [lindex $times 1]) * 1e12}]] \
        [format %.1f [expr {([lindex $times 4] - [lindex $times 3]) * 1e12}]] $levels \
        [format %.1f [expr {$chain::slew / 0.6 * 1e3}]]
} -result {83.3 83.3 {0 0 1.8 1.8 0} 83.3}

# Entry

set signoff_names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR}

test chain-main-1 {an unknown island or none fails} -body {
    set outcomes {}
    foreach arguments {icdr_isl_none {}} {
        catch {chain::main $arguments} message
        lappend outcomes $message
    }
    set outcomes
} -result [lrepeat 2 {usage: tclsh benches/chain.tcl ISLAND ?options?, with ISLAND one of icdr_isl_llcr icdr_isl_cr icdr_isl_foot}]

test chain-main-2 {the SIGNOFF_* variables must all be set} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
} -body {
    set outcomes {}
    catch {chain::main icdr_isl_llcr} message
    lappend outcomes $message
    foreach name [lrange $signoff_names 0 end-1] {
        set env($name) x
    }
    catch {chain::main icdr_isl_cr} message
    lappend outcomes $message
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -result {{SIGNOFF_HEADER is not set; run under signoff} {SIGNOFF_DIR is not set; run under signoff}}

test chain-capacitance-6 {a capacitor line of other than four fields fails} -body {
    chain::net_capacitances "Cw0 C1 0 3e-15 m=2" C1 island
} -returnCodes error -result {island: capacitor line 'Cw0 C1 0 3e-15 m=2' is not NAME NODE NODE VALUE}

# Missing or garbled inputs of a whole run

# chain::main with the SIGNOFF_* variables of a run in FOLDER, and NETLIST
proc main_outcome {folder netlist args} {
    global env
    set saved [array get env SIGNOFF_*]
    file mkdir $folder
    set header [file join $folder header.sp]
    chain::write_text $header "* header\n"
    array set env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_CORNER tt_025C_1v80 \
        SIGNOFF_VDD 1.8 SIGNOFF_DIR $folder]
    set status [catch {chain::main [list icdr_isl_llcr {*}$args]} message]
    array unset env SIGNOFF_*
    array set env $saved
    list $status $message
}

test chain-main-3 {a folder with no gated library fails and names the file} -body {
    set folder [file join $work nolib]
    file mkdir [file join $folder lib]
    main_outcome $folder [file join $folder absent.spice] -lib [file join $folder lib]
} -result [list 1 "no file [file join $work nolib lib icdrowse_llcr__tt_025C_1v80.lib]"]

test chain-main-4 {a missing netlist fails and names it} -body {
    set folder [file join $work nonetlist]
    main_outcome $folder [file join $folder absent.spice]
} -result [list 1 "no file [file join $work nonetlist absent.spice]"]

test chain-sta-1 {a garbled library stops OpenSTA's timing with its own message} -body {
    set text [chain::read_text [file join $root lib icdrowse__tt_025C_1v80.lib]]
    set cut [string range $text 0 [expr {[string first {pin ("A")} $text] + 40}]]
    set path [file join $work garbled.lib]
    chain::write_text $path $cut
    set folder [file join $work garbled]
    file mkdir $folder
    set loads [dict create]
    foreach net [lrange [chain::nets] 1 end] {
        dict set loads $net 0.001
    }
    catch {chain::run_sta $path $folder $loads sta_garbled} message
    string match "*OpenSTA*" $message
} -result 1

# Second look at OpenSTA

# A second reading of the Liberty, kept apart from char/ and OpenSTA: pin
# A's capacitances and the A to Y tables of icdr_nand2_1, each table as
# {index_1 index_2 rows}. The templates put the input slew on index_1 and
# the load on index_2.

# Body of the first group HEADER (a regexp) in TEXT, and where it ends
proc group {text header} {
    if {![regexp -indices "$header\\s*\[\{\]" $text found]} {
        error "no group $header"
    }
    set open [lindex $found 1]
    set depth 0
    for {set i $open} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [list [string range $text $open+1 $i-1] $i]
                }
            }
        }
    }
    error "group $header is not closed"
}

# Bodies of every group HEADER in TEXT
proc groups {text header} {
    set bodies {}
    while {![catch {group $text $header} found]} {
        lassign $found body end
        lappend bodies $body
        set text [string range $text $end+1 end]
    }
    return $bodies
}

proc numbers {text} {
    string map {, " "} $text
}

proc nand2_tables {path} {
    set text [regsub -all {/\*.*?\*/} [regsub -all {\\\n} [chain::read_text $path] ""] ""]
    set cell [lindex [group $text {cell \("icdr_nand2_1"\)}] 0]
    set pin [lindex [group $cell {pin \("A"\)}] 0]
    set found {}
    foreach name {rise_capacitance fall_capacitance} {
        regexp "$name : (\\S+);" $pin -> value
        dict set found $name $value
    }
    foreach timing [groups [lindex [group $cell {pin \("Y"\)}] 0] {timing \(\)}] {
        if {![regexp {related_pin : "A";} $timing]} {
            continue
        }
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            set table [lindex [group $timing "$name \\(\[^)\]*\\)"] 0]
            regexp {index_1 \("([^"]*)"\)} $table -> index_1
            regexp {index_2 \("([^"]*)"\)} $table -> index_2
            regexp {values \(([^)]*)\)} $table -> values
            set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {numbers [string trim $row \"]}]
            dict set found $name [list [numbers $index_1] [numbers $index_2] $rows]
        }
    }
    if {[dict size $found] != 6} {
        error "$path: icdr_nand2_1 holds [dict keys $found]"
    }
    return $found
}

# Lower point of the pair of AXIS around X
proc bracket {axis x} {
    if {$x < [lindex $axis 0] || $x > [lindex $axis end]} {
        error "$x is off the axis $axis"
    }
    set i 0
    while {$i < [llength $axis] - 2 && $x > [lindex $axis $i+1]} {
        incr i
    }
    return $i
}

# TABLE at SLEW and LOAD, linear in each index between the points around it
proc lookup {table slew load} {
    lassign $table index_1 index_2 rows
    set i [bracket $index_1 $slew]
    set j [bracket $index_2 $load]
    set u [expr {($slew - [lindex $index_1 $i]) / ([lindex $index_1 $i+1] - [lindex $index_1 $i])}]
    set v [expr {($load - [lindex $index_2 $j]) / ([lindex $index_2 $j+1] - [lindex $index_2 $j])}]
    expr {(1 - $u) * (1 - $v) * [lindex $rows $i $j] + $u * (1 - $v) * [lindex $rows $i+1 $j]
        + (1 - $u) * $v * [lindex $rows $i $j+1] + $u * $v * [lindex $rows $i+1 $j+1]}
}

# Wire loads in pF. C1 and C2 sit between the load points of both corners'
# tables, as do the slews that reach XC1. CO carries no pin, so its load
# is kept above the tables' least point of 0.5 fF.
set second_loads {}
foreach net [lrange [chain::nets] 1 end] {
    dict set second_loads $net 0.0008
}
dict set second_loads C1 0.00081
dict set second_loads C2 0.00312
dict set second_loads CO 0.0006

# Arrival in ns at the output of stage LAST for CI's EDGE, stage by stage
# from the tables of LIBRARY. A net is loaded with its wire and the next A
# pin's capacitance for the net's own edge, rise_capacitance as it rises,
# as OpenSTA does. MISTAKE gives a wrong reading: the other edge's tables
# in XC0, the other edge's pin capacitance, or twice the wire loads. The
# other edge's tables in every stage would only swap two stages' delays,
# which nearly cancel (0.1 ps at tt).
proc table_arrival {library edge last {mistake ""}} {
    global second_loads
    set tables [nand2_tables $library]
    set slew $chain::slew
    set arrival 0.0
    set nets [lrange [chain::nets] 1 end]
    for {set k 0} {$k <= $last} {incr k} {
        set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        set other [expr {$edge eq "rise" ? "fall" : "rise"}]
        set net [lindex $nets $k]
        set load [expr {[dict get $second_loads $net] * ($mistake eq "twice" ? 2 : 1)}]
        if {$net ne "CO"} {
            set load [expr {$load + [dict get $tables [expr {$mistake eq "pin" ? $other : $edge}]_capacitance]}]
        }
        set table_edge [expr {$mistake eq "tables" && $k == 0 ? $other : $edge}]
        set arrival [expr {$arrival + [lookup [dict get $tables cell_$table_edge] $slew $load]}]
        set slew [lookup [dict get $tables ${table_edge}_transition] $slew $load]
    }
    return $arrival
}

# OpenSTA's report of the chain from chain::run_sta on LIBRARY
proc sta_report {library} {
    global work second_loads
    set folder [file join $work [file rootname [file tail $library]]]
    file mkdir $folder
    chain::run_sta $library $folder $second_loads sta
    chain::read_text [file join $folder sta.log]
}

# OpenSTA's arrival in ns at PIN for CI's EDGE
proc sta_time {report edge pin} {
    set part [lindex [split [string map {"chain edge fall" \x01} $report] \x01] [expr {$edge eq "fall"}]]
    if {![regexp -line "^\\s*\\S+\\s+(\\S+) \[v^\] $pin \\(" $part -> time]} {
        error "no arrival at $pin for the $edge edge"
    }
    return $time
}

# "agrees" within 0.1 ps, or how far the tables' arrival is off OpenSTA's
proc compare {what sta tables} {
    set off [expr {($tables - $sta) * 1e3}]
    puts [format "%s: OpenSTA %.6f ns, tables %.6f ns" $what $sta $tables]
    if {abs($off) <= 0.1} {
        return agrees
    }
    format "off by %+.4f ps, over 0.1 ps" $off
}

# CI's EDGE to C2 at the output of XC1, on LIBRARY in lib/
proc second_look {library edge {mistake ""}} {
    set path [file join $::root lib $library]
    compare "$library, CI $edge to XC1/Y" [sta_time [sta_report $path] $edge XC1/Y] \
        [table_arrival $path $edge 1 $mistake]
}

# OpenSTA 3.1.0 merges the slew of pin B's arc into Y although
# set_case_analysis holds EN, so a rising output takes B's rise_transition
# at zero input slew, which is above A's here. The falling cases and CO
# agree only once the bench disables the arc from B to Y.
test chain-second-1 {CI rising to C2 at tt, OpenSTA against the tables read here} -body {
    second_look icdrowse__tt_025C_1v80.lib rise
} -result agrees

test chain-second-2 {CI falling to C2 at tt} -body {
    second_look icdrowse__tt_025C_1v80.lib fall
} -result agrees

test chain-second-3 {CI rising to C2 at ss} -body {
    second_look icdrowse__ss_100C_1v60.lib rise
} -result agrees

test chain-second-4 {CI falling to C2 at ss} -body {
    second_look icdrowse__ss_100C_1v60.lib fall
} -result agrees

test chain-second-5 {the other edge's tables or twice the wire loads misses OpenSTA} -body {
    list [second_look icdrowse__tt_025C_1v80.lib rise tables] [second_look icdrowse__tt_025C_1v80.lib rise twice] \
        [second_look icdrowse__ss_100C_1v60.lib rise tables]
} -match glob -result [lrepeat 3 {off by *}]

# Pin A's two capacitances differ by under 0.001 fF in lib/, too little to
# move a delay by 0.1 ps, so this copy of tt sets them 2.5 fF apart
test chain-second-6 {OpenSTA takes rise_capacitance for a rising net, fall_capacitance for a falling one} -body {
    set text [chain::read_text [file join $root lib icdrowse__tt_025C_1v80.lib]]
    set start [string first {cell ("icdr_nand2_1")} $text]
    set start [string first {pin ("A")} $text $start]
    set end [string first "\}" $text $start]
    set pin [string range $text $start $end]
    set pin [regsub {rise_capacitance : [0-9.e-]+;} $pin {rise_capacitance : 0.0035;}]
    set pin [regsub {fall_capacitance : [0-9.e-]+;} $pin {fall_capacitance : 0.001;}]
    set apart [string replace $text $start $end $pin]
    set path [file join $work apart.lib]
    chain::write_text $path $apart
    set report [sta_report $path]
    list [dict filter [nand2_tables $path] key *_capacitance] \
        [compare "A set apart, CI rise" [sta_time $report rise XC1/Y] [table_arrival $path rise 1]] \
        [compare "A set apart, other edge's pin" [sta_time $report rise XC1/Y] [table_arrival $path rise 1 pin]]
} -match glob -result {{rise_capacitance 0.0035 fall_capacitance 0.001} agrees {off by *}}

test chain-second-7 {the bench's arrivals at CO at tt against the tables, both edges} -body {
    set path [file join $root lib icdrowse__tt_025C_1v80.lib]
    set arrivals [chain::sta_arrivals [sta_report $path] sta.log]
    lmap edge {rise fall} {
        compare "CI $edge to CO" [dict get $arrivals $edge] [table_arrival $path $edge 15]
    }
} -result {agrees agrees}

cleanupTests
