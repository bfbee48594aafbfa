# The mode walk's measurements, on made-up tables and logs and on the
# schematic stand-in of the islands

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches walk.tcl]

set cases [file join $root tests cases walk]
set work [file join $root build tests walk]
file mkdir $work

# outputs of the walks run so far
set walks {}

proc read_case {name} {
    set text [walk::read_text [file join $::cases $name]]
    # the first line says that the input is made up
    string range $text [expr {[string first \n $text] + 1}] end
}

# A made-up table with the LLCR island's columns, and EXTRA before the currents
proc case_table {name {extra {}}} {
    set text [read_case $name]
    walk::parse_table $text [walk::columns icdr_isl_llcr $extra] 0 $name
}

# TABLE with COLUMN at row INDEX set to VALUE
proc with_value {table column index value} {
    dict set table $column [lreplace [dict get $table $column] $index $index $value]
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# The schematic stand-in at CORNER: the header, and the island's netlist
# from NETLISTS (files of tests/cases/walk, or cells' CDLs) and CELLS
proc standin {name island corner netlists cells} {
    global work root
    set folder [file join $work $name]
    set built [walk::schematic $island $corner $root $folder]
    set text ""
    foreach netlist $netlists {
        append text [read_case $netlist] \n
    }
    foreach cell $cells {
        append text [walk::read_text [file join $root cells $cell $cell.cdl]] \n
    }
    if {[llength $netlists] + [llength $cells] > 0} {
        walk::write_text [dict get $built netlist] $text
    }
    return $built
}

# Runs benches/walk.tcl with ARGUMENTS under the environment of SETTINGS,
# and returns its exit status and output
proc run_bench {settings arguments} {
    global env root
    set saved {}
    dict for {name value} $settings {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        set env($name) $value
    }
    try {
        set status [catch {exec tclsh [file join $root benches walk.tcl] {*}$arguments 2>@1} output]
    } finally {
        dict for {name value} $settings {
            if {[dict exists $saved $name]} {
                set env($name) [dict get $saved $name]
            } else {
                unset env($name)
            }
        }
    }
    list $status $output
}

# The environment under which signoff would run the walk on a stand-in
proc walk_settings {name island corner netlists cells} {
    global work
    set built [standin $name $island $corner $netlists $cells]
    set folder [file join $work $name runs]
    file mkdir $folder
    dict create SIGNOFF_HEADER [dict get $built header] SIGNOFF_NETLIST [dict get $built netlist] \
        SIGNOFF_CORNER $corner SIGNOFF_VDD [dict get $built vdd] SIGNOFF_DIR $folder
}

proc read_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> figure value]} {
            dict lappend figures $figure $value
        }
    }
    return $figures
}

# Runs benches/walk.tcl on ISLAND as signoff does, with the environment
# pointing at a stand-in, once for each NAME. Returns the exit status, the
# output, and the figures as a dict of name to list of values.
proc walk_run {name island corner {netlists {}} {cells {}}} {
    global walks
    if {$name in {llcr foot} && ![dict exists $walks $name]} {
        walks_side_by_side [list llcr icdr_isl_llcr {icdr_isl_llcr icdr_nand2_1 icdr_inv_1 icdr_tap_aon
            icdr_llcr_sw_4} foot icdr_isl_foot {icdr_isl_foot icdr_nand2_1 icdr_inv_1 icdr_tap_aon icdr_foot_sw_4}]
    }
    if {![dict exists $walks $name]} {
        lassign [run_bench [walk_settings $name $island $corner $netlists $cells] [list $island -jobs 8]] \
            status output
        dict set walks $name [list $status $output [read_figures $output]]
    }
    dict get $walks $name
}

# Runs the stand-in walks of SPECS (name, island, cells) side by side at
# tt, four workers each, and keeps their results for walk_run
proc walks_side_by_side {specs} {
    global walks env root
    set channels {}
    foreach {name island cells} $specs {
        set settings [walk_settings $name $island tt_025C_1v80 {} $cells]
        set saved [array get env SIGNOFF_*]
        dict for {key value} $settings {
            set env($key) $value
        }
        lappend channels $name [open "|[list tclsh [file join $root benches walk.tcl] $island 2>@1]" r]
        dict for {key value} $settings {
            unset env($key)
        }
        array set env $saved
    }
    foreach {name channel} $channels {
        set output [read $channel]
        set status [catch {close $channel}]
        dict set walks $name [list $status [string trimright $output] [read_figures $output]]
    }
}

# Figure names that signoff/icdrowse.limits.toml reads from BENCH
proc limit_figures {bench} {
    set names {}
    foreach {- name} [regexp -all -inline "figure = \"$bench\\.(\\w+)\"" \
            [walk::read_text [file join $::root signoff icdrowse.limits.toml]]] {
        lappend names $name
    }
    lsort -unique $names
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the walk printed no $name"
    }
    dict get $figures $name
}

# Set-up and netlist

test walk-setup-1 {corner names give process, temperature and supply} -body {
    list [walk::corner_figures tt_025C_1v80] [walk::corner_figures ss_100C_1v60] \
        [walk::corner_figures ff_n40C_1v95]
} -result {{process tt temp 25 vdd 1.8} {process ss temp 100 vdd 1.6} {process ff temp -40 vdd 1.95}}

test walk-setup-2 {a garbled corner name is refused} -body {
    walk::corner_figures tt_25C_1.8
} -returnCodes error -match glob -result {corner 'tt_25C_1.8' is not of the form*}

test walk-netlist-1 {ports are read across continuation lines} -body {
    walk::subckt_ports ".subckt icdr_isl_foot CI EN GA GB VG CO\n+ Y0 Y1 Y2 Y3 Q QB VDD VSS VVSS\n.ends" \
        icdr_isl_foot here
} -result {CI EN GA GB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVSS}

test walk-netlist-2 {an island one port short is refused} -body {
    set path [file join $work island_short.spice]
    walk::write_text $path [read_case island_short.spice]
    walk::check_netlist icdr_isl_llcr $path
} -returnCodes error -match glob -result {*icdr_isl_llcr has ports {* VVDD}, not {* VVDD VVSS}}

test walk-netlist-3 {a netlist without the island is refused} -body {
    set path [file join $work island_short.spice]
    walk::write_text $path [read_case island_short.spice]
    walk::check_netlist icdr_isl_cr $path
} -returnCodes error -match glob -result {*holds no subcircuit icdr_isl_cr}

# Logs

set log_names {op_vvss op_q op_qb op_i_vdd gmin20_i_vdd}

test walk-log-1 {a good log gives every value} -body {
    walk::parse_log [read_case log_good.log] $log_names good
} -result {op_vvss 3.7420300000e-01 op_q 3.7420300000e-01 op_qb 1.2232700000e+00 op_i_vdd 1.2952600000e-12 gmin20_i_vdd 1.2954100000e-12}

test walk-log-2 {an Error line or an aborted analysis fails the deck} -body {
    set good [read_case log_good.log]
    set error_line "Error: The operating point could not be simulated successfully."
    set aborted "tran simulation(s) aborted"
    list [catch {walk::parse_log [read_case log_error.log] $log_names error} message] $message \
        [catch {walk::parse_log [string map [list icdr_deck_done "$error_line\nicdr_deck_done"] $good] \
            $log_names error} message] $message \
        [catch {walk::parse_log [string map [list icdr_deck_done "$aborted\nicdr_deck_done"] $good] \
            $log_names aborted} message] $message
} -result {1 {error: ngspice reported 'op simulation(s) aborted'} 1 {ngspice reported: Error: The operating point could not be simulated successfully.} 1 {aborted: ngspice reported 'tran simulation(s) aborted'}}

test walk-log-3 {a log that stops before the deck's end fails} -body {
    walk::parse_log [read_case log_unfinished.log] $log_names unfinished
} -returnCodes error -result {ngspice did not finish the deck (no error line)}

test walk-log-4 {a garbled value fails} -body {
    walk::parse_log [read_case log_garbled.log] $log_names garbled
} -returnCodes error -result {garbled: measure op_q reads '3.74203e-01x', not a number}

test walk-log-5 {a value printed twice fails} -body {
    walk::parse_log [read_case log_twice.log] $log_names twice
} -returnCodes error -result {twice: op_qb printed twice}

test walk-log-6 {a missing value fails} -body {
    walk::parse_log [read_case log_good.log] [concat $log_names op_vg] missing
} -returnCodes error -result {missing: measure op_vg is missing}

# Tables

test walk-table-1 {a table reads back by column} -body {
    set table [case_table wake.txt]
    list [llength [dict get $table time]] [lindex [dict get $table vvss] 2] [lindex [dict get $table i_up] end]
} -result {6 2.0000000000e-01 0.0000000000e+00}

test walk-table-2 {a garbled number fails} -body {
    walk::parse_table [string map {2.0000000000e-01 2.0000000000e-0l} [read_case wake.txt]] \
        [walk::columns icdr_isl_llcr] 0 garbled
} -returnCodes error -match glob -result {garbled: line 4 holds '2.0000000000e-0l', not a number}

test walk-table-3 {a missing column fails} -body {
    walk::parse_table [read_case wake.txt] [walk::columns icdr_isl_cr] 0 columns
} -returnCodes error -match glob -result {columns: the table's columns are *, not *}

test walk-table-4 {a table that ends before the run's end fails} -body {
    walk::parse_table [read_case wake.txt] [walk::columns icdr_isl_llcr] 3e-9 short
} -returnCodes error -result {short: the table ends at 2.0000000000e-09 s, before the run's 3e-9 s}

test walk-table-5 {time that does not rise fails} -body {
    walk::parse_table [string map {1.3000000000e-09 1.0000000000e-09} [read_case wake.txt]] \
        [walk::columns icdr_isl_llcr] 0 time
} -returnCodes error -result {time: time does not rise at line 6}

test walk-table-6 {interpolation between points, and a time outside the table fails} -body {
    set table [case_table wake.txt]
    list [near [walk::value_at $table vvss 1.25e-9] 0.05] [catch {walk::value_at $table vvss 3e-9}]
} -result {1 1}

# Wake: the case is awake at 1.27 ns, where VVSS crosses 0.03 V, 90% of its
# 0.3 V fall; QB is under 0.18 V from 1.12 ns and VVDD never under 1.62 V

test walk-wake-1 {the last condition to hold sets the wake} -body {
    near [walk::wake [case_table wake.txt] 1e-9 1.8] 0.27
} -result 1

test walk-wake-2 {VVSS that settles 1 mV above its 90% level moves the wake to its last crossing} -body {
    # VVSS ends at 0.0: put the 1.3 ns point 1 mV above 0.03 V, so the
    # crossing moves to between 1.3 and 2 ns
    set table [with_value [case_table wake.txt] vvss 4 0.031]
    set wake [walk::wake $table 1e-9 1.8]
    list [expr {$wake > 0.3}] [near $wake [expr {0.3 + 0.7 * 0.001 / 0.031}]]
} -result {1 1}

test walk-wake-3 {VVDD under 90% of VDD late in the run sets the wake} -body {
    # 1.619 V at 1.3 ns, just under 1.62 V, then 1.8 V at 2 ns
    set table [with_value [case_table wake.txt] vvdd 4 1.619]
    near [walk::wake $table 1e-9 1.8] [expr {0.3 + 0.7 * 0.001 / 0.181}]
} -result 1

test walk-wake-4 {VVDD at 90% of VDD and 1 mV over leaves the wake alone} -body {
    set table [with_value [case_table wake.txt] vvdd 4 1.621]
    near [walk::wake $table 1e-9 1.8] 0.27
} -result 1

test walk-wake-5 {a latch node that ends 1 mV outside 10% of its rail is never awake} -body {
    set table [with_value [with_value [case_table wake.txt] qb 4 0.181] qb 5 0.181]
    walk::wake $table 1e-9 1.8
} -returnCodes error -match glob -result {the island is not awake at the end of the table*}

test walk-wake-6 {a latch node that ends 1 mV inside 10% of its rail is awake} -body {
    set table [with_value [with_value [case_table wake.txt] qb 4 0.179] qb 5 0.179]
    near [walk::wake $table 1e-9 1.8] 0.27
} -result 1

# A strapped VVSS stays on chip VSS: within 1 mV it never left its level,
# and QB alone sets the wake, under 0.18 V from 1.12 ns
proc vvss_column {table values} {
    dict set table vvss $values
}

test walk-wake-7 {VVSS that moves 0.9 mV counts as settled, and QB sets the wake} -body {
    set table [vvss_column [case_table wake.txt] {0.0009 0.0009 0.0009 0.0009 0 0}]
    near [walk::wake $table 1e-9 1.8] 0.12
} -result 1

test walk-wake-10 {VVSS that falls 1.1 mV is a fall, and its 90% crossing sets the wake} -body {
    # 0.0011 V to 1.2 ns, 0 at 1.3 ns: 90% of the fall at 1.29 ns
    set table [vvss_column [case_table wake.txt] {0.0011 0.0011 0.0011 0.0011 0 0}]
    near [walk::wake $table 1e-9 1.8] 0.29
} -result 1

test walk-wake-11 {VVSS that rises 1.1 mV after the change is an error} -body {
    walk::wake [vvss_column [case_table wake.txt] {0 0 0 0 0 0.0011}] 1e-9 1.8
} -returnCodes error -match glob -result {VVSS rises after the change*}

test walk-wake-12 {VVSS that ends at 0.4 V, over its 0.3 V at the change, is an error} -body {
    walk::wake [with_value [case_table wake.txt] vvss 5 0.4] 1e-9 1.8
} -returnCodes error -match glob -result {VVSS rises after the change*}

# A VVSS strapped to VSS through 100 Ohm, kicked down 4.5 mV halfway up the
# mode inputs' edges (1.1 ns here) and flat before and after them
test walk-wake-13 {VVSS's level is read as the edges begin, so a kick halfway up them is no rise} -body {
    set table [vvss_column [case_table wake.txt] {0 0 -0.0045 0 0 0}]
    list [catch {walk::wake $table 1.1e-9 1.8 1e-9} before] [catch {walk::wake $table 1.1e-9 1.8} halfway] \
        [string match "VVSS rises after the change*" $halfway]
} -result {0 1 1}

test walk-wake-14 {a VVSS that ends 1.1 mV over its level as the edges begin still fails} -body {
    walk::wake [vvss_column [case_table wake.txt] {0 0 -0.0045 0 0 0.0011}] 1.1e-9 1.8 1e-9
} -returnCodes error -match glob -result {VVSS rises after the change*}

test walk-wake-8 {package ringing that moves chip VSS and the island together leaves the wake alone} -body {
    # 50 mV on chip VSS and on every island node from 1.3 ns: against the
    # board, VVSS would sit over its 0.03 V level to the end
    set table [case_table wake.txt]
    foreach column {vss_chip vvss vvdd q qb} {
        foreach row {4 5} {
            set table [with_value $table $column $row \
                [expr {[lindex [dict get $table $column] $row] + 0.05}]]
        }
    }
    near [walk::wake $table 1e-9 1.8] 0.27
} -result 1

test walk-wake-9 {chip VSS 50 mV under the island's VVSS at 1.3 ns moves the wake} -body {
    # VVSS stands 0.05 V over chip VSS at 1.3 ns and 0 V at 2 ns, so it
    # crosses 0.03 V at 1.58 ns
    set table [with_value [case_table wake.txt] vss_chip 4 -0.05]
    near [walk::wake $table 1e-9 1.8] 0.58
} -result 1

# Bounce and bump, with the worse side in each order

test walk-bounce-1 {VDD the worse: 12 mV against 8 mV on VSS} -body {
    set bounce [walk::bounce [case_table bounce_vdd_worse.txt] 5e-9 205e-9 1.8]
    lmap key {vdd_mv vss_mv worst_mv} {format %.6f [dict get $bounce $key]}
} -result {12.000000 8.000000 12.000000}

test walk-bounce-2 {VSS the worse: 12 mV against 8 mV on VDD} -body {
    set bounce [walk::bounce [case_table bounce_vss_worse.txt] 5e-9 205e-9 1.8]
    lmap key {vdd_mv vss_mv worst_mv} {format %.6f [dict get $bounce $key]}
} -result {8.000000 12.000000 12.000000}

test walk-bump-1 {VVSS the worse: 60 mV rise against a 40 mV dip} -body {
    set bump [walk::bump [case_table bump_vvss_worse.txt] 5e-9 25e-9]
    lmap key {vvss_mv vvdd_mv worst_mv} {format %.6f [dict get $bump $key]}
} -result {60.000000 40.000000 60.000000}

test walk-bump-2 {VVDD the worse: 60 mV dip against a 40 mV rise} -body {
    set bump [walk::bump [case_table bump_vvdd_worse.txt] 5e-9 25e-9]
    lmap key {vvss_mv vvdd_mv worst_mv} {format %.6f [dict get $bump $key]}
} -result {40.000000 60.000000 60.000000}

test walk-bump-3 {an island without VVDD has the VVSS rise alone} -body {
    set bump [walk::bump [dict remove [case_table bump_vvdd_worse.txt] vvdd] 5e-9 25e-9]
    list [dict keys $bump] [format %.6f [dict get $bump worst_mv]]
} -result {{vvss_mv worst_mv} 40.000000}

# Charge-sharing estimate: 1 pC out of VDD and back, 1 pC into VSS

test walk-charge-1 {the greatest charge either way, on 5.32 pF} -body {
    set table [case_table charge.txt]
    set estimate [walk::bounce_estimate $table 0 10e-9 {vvss 1e-15 vg 1e-15 vvdd 1e-15}]
    list [near [dict get $estimate vdd_mv] [expr {0.999e-12 / 5.32e-12 * 1e3}] 1e-3] \
        [near [dict get $estimate vss_mv] [expr {0.9995e-12 / 5.32e-12 * 1e3}] 1e-3]
} -result {1 1}

# Each rail at 5.32 pF: the rails' share is their capacitance times their step
test walk-charge-2 {the rails' share: capacitance times step} -body {
    set table [with_value [with_value [case_table charge.txt] vvss 0 0.3] vvdd 0 1.5]
    set table [with_value [with_value $table vvss 1 0.3] vvdd 1 1.5]
    set estimate [walk::bounce_estimate $table 0 10e-9 {vvss 10e-15 vg 1e-15 vvdd 20e-15}]
    list [near [dict get $estimate rail_vss_mv] [expr {10e-15 * 0.3 / 5.32e-12 * 1e3}]] \
        [near [dict get $estimate rail_vdd_mv] [expr {20e-15 * 0.3 / 5.32e-12 * 1e3}]]
} -result {1 1}

proc bounce_figures {vdd vss estimate_vdd estimate_vss} {
    dict create change_bounce_vdd_mv $vdd change_bounce_vss_mv $vss \
        change_bounce_vdd_estimate_mv $estimate_vdd change_bounce_vss_estimate_mv $estimate_vss
}

test walk-charge-3 {a bounce at half and at 1.6 times its estimate passes} -body {
    walk::check_bounce [bounce_figures 10.0 2.0 20.0 40.0] change
    walk::check_bounce [bounce_figures 2.0 16.0 40.0 10.0] change
} -result {}

test walk-charge-4 {a bounce just under half or just over 1.6 times its estimate fails} -body {
    list [catch {walk::check_bounce [bounce_figures 9.99 2.0 20.0 40.0] change}] \
        [catch {walk::check_bounce [bounce_figures 2.0 16.01 40.0 10.0] change}]
} -result {1 1}

test walk-charge-5 {the worse side is judged, against its own estimate} -body {
    # VDD's 5 mV would miss VSS's estimate and VSS's 8 mV misses VDD's
    list [catch {walk::check_bounce [bounce_figures 5.0 8.0 5.0 8.0] change}] \
        [catch {walk::check_bounce [bounce_figures 8.0 5.0 50.0 5.0] change} message] $message
} -result {0 1 {change: bounce on VDD 8 mV against a charge-sharing estimate of 50 mV}}

test walk-worst-1 {the change with the larger bounce is judged, in either order} -body {
    set figures [dict create a_bounce_vdd_mv 3.0 a_bounce_vss_mv 9.0 b_bounce_vdd_mv 8.0 b_bounce_vss_mv 1.0]
    list [walk::worst_change $figures {a b}] [walk::worst_change $figures {b a}] \
        [walk::worst_change [dict set figures b_bounce_vdd_mv 9.5] {a b}]
} -result {a a b}

test walk-worst-2 {no change to judge is an error} -body {
    walk::worst_change {} {}
} -returnCodes error -result {no mode change to judge the bounce on}

test walk-charge-6 {a bounce under 1 mV is printed and not judged} -body {
    walk::check_bounce [bounce_figures 0.99 0.5 0.1 0.1] change
} -result {}

# Stage delay and its penalty, with the worse edge in each order

test walk-delay-1 {the fall the worse: Y2 at 112 ps against 100 ps} -body {
    set delays [walk::delays [case_table delay_fall_worse.txt {ga en y0 y1 y2 y3}] \
        [case_table delay_ideal.txt {ga en y0 y1 y2 y3}] 5e-9 25e-9 1.8]
    list [format %.4f [dict get $delays delay_penalty_pct]] [format %.4f [dict get $delays delay_fall_y2_ps]] \
        [format %.4f [dict get $delays delay_rise_y0_ideal_ps]]
} -result {12.0000 112.0000 100.0000}

test walk-delay-2 {the rise the worse: Y1 at 115 ps against 100 ps} -body {
    set delays [walk::delays [case_table delay_rise_worse.txt {ga en y0 y1 y2 y3}] \
        [case_table delay_ideal.txt {ga en y0 y1 y2 y3}] 5e-9 25e-9 1.8]
    list [format %.4f [dict get $delays delay_penalty_pct]] [format %.4f [dict get $delays delay_rise_y1_ps]]
} -result {15.0000 115.0000}

test walk-delay-3 {an output that never crosses fails} -body {
    set table [case_table delay_fall_worse.txt {ga en y0 y1 y2 y3}]
    dict set table y3 [lmap value [dict get $table y3] {expr 1.8}]
    walk::delays $table [case_table delay_ideal.txt {ga en y0 y1 y2 y3}] 5e-9 25e-9 1.8
} -returnCodes error -result {y3 does not fall through 0.9 V after 5e-9 s}

# Latch, retention and agreement

test walk-latch-1 {nodes 79% apart from VVSS pass, 81% fail} -body {
    list [catch {walk::check_latch [walk::latch_ratio 1.02 1.3 0.0] here}] \
        [catch {walk::check_latch [walk::latch_ratio 1.054 1.3 0.0] here} message] $message
} -result {0 1 {here: the latch nodes lie within 81.1% of each other, a metastable solution}}

test walk-latch-2 {the ratio is taken from VVSS} -body {
    # 0.9 and 1.8 above 0 are half apart, but 0.9 and 1.8 above 0.7 V are not
    list [format %.4f [walk::latch_ratio 0.9 1.8 0.0]] [format %.4f [walk::latch_ratio 0.9 1.8 0.7]] \
        [format %.4f [walk::latch_ratio 1.8 0.9 0.7]]
} -result {0.5000 0.1818 0.1818}

test walk-retain-1 {a stored 1 reads back 1 mV either side of the rails' middle} -body {
    # rails 1.8 and 0.2: the middle is 1.0 V
    list [walk::retained 1 1.001 0.2 1.8 0.2] [walk::retained 1 0.999 0.2 1.8 0.2] \
        [walk::retained 1 1.8 1.001 1.8 0.2] [walk::retained 1 1.8 0.999 1.8 0.2]
} -result {1 0 0 1}

test walk-retain-2 {a stored 0 reads back, and a flipped latch does not} -body {
    list [walk::retained 0 0.2 1.8 1.8 0.2] [walk::retained 0 1.8 0.2 1.8 0.2]
} -result {1 0}

test walk-retain-3 {nodes either side of the middle read back 79% apart from VVSS, not 81%} -body {
    # rails 1.8 and 0.2: Q 0.9 V over VVSS, QB 0.711 V or 0.729 V over it
    list [walk::retained 1 1.1 0.911 1.8 0.2] [walk::retained 1 1.1 0.929 1.8 0.2] \
        [walk::retained 0 0.929 1.1 1.8 0.2]
} -result {1 0 0}

# Settling: the largest op-against-transient difference, which the locked
# rows settle_* bound at 5 mV

# the max of row NAME in FILE of signoff/
proc row_max {file name} {
    set text [walk::read_text [file join $::root signoff $file]]
    # a row's lines end in a newline; without it, the non-greedy start would
    # make the value one character long
    if {![regexp "name = \"$name\"\n(?:\[^\n\]*\n)*?max = (\\S+)\n" $text -> max]} {
        error "no max for $name in $file"
    }
    return $max
}

test walk-settle-1 {the larger difference is picked in either order} -body {
    set pairs {{"V_cr" 0.2234 0.2283} {"sleep vvss" 0.15 0.151}}
    lassign [walk::settle $pairs] first first_name
    lassign [walk::settle [lreverse $pairs]] second second_name
    list [format %.3f $first] $first_name [format %.3f $second] $second_name
} -result {4.900 V_cr 4.900 V_cr}

test walk-settle-2 {4.9 mV lies under every locked settle row, 5.1 mV past it} -body {
    lassign [walk::settle {{"V_cr" 0.2234 0.2283}}] under
    lassign [walk::settle {{"V_cr" 0.2285 0.2234}}] past
    lmap row {settle_llcr settle_cr settle_foot} {
        set max [row_max icdrowse.limits.toml $row]
        list [expr {$under <= $max}] [expr {$past <= $max}]
    }
} -result {{1 0} {1 0} {1 0}}

test walk-settle-3 {no pair, a garbled voltage or a short pair fails} -body {
    list [catch {walk::settle {}} one] $one \
        [catch {walk::settle {{"V_cr" 0.2234 nan}}} two] $two \
        [catch {walk::settle {{"V_cr" 0.2234}}} three] $three
} -result {1 {settle: nothing to compare} 1 {settle: V_cr has '0.2234' against 'nan', not two numbers} 1 {settle: '"V_cr" 0.2234' is not a name and two values}}

# gmin: the largest change of a leakage reading, which the rows gmin_* of
# signoff/icdrowse.toml bound at 1%

test walk-gmin-1 {the larger change is picked in either order} -body {
    set pairs {{"sleep leakage" 100.0 101.2} {"active leakage" 147.0 147.1}}
    lassign [walk::off_pct $pairs] first first_name
    lassign [walk::off_pct [lreverse $pairs]] second second_name
    list [format %.3f $first] $first_name [format %.3f $second] $second_name
} -result {1.200 {sleep leakage} 1.200 {sleep leakage}}

test walk-gmin-2 {0.99% lies under every gmin row, 1.01% past it, either way} -body {
    lassign [walk::off_pct {{"sleep" 100.0 100.99}}] under
    lassign [walk::off_pct {{"sleep" 100.0 98.99}}] past
    lmap row {gmin_llcr gmin_cr gmin_foot} {
        set max [row_max icdrowse.toml $row]
        list [expr {$under <= $max}] [expr {$past <= $max}]
    }
} -result {{1 0} {1 0} {1 0}}

test walk-gmin-3 {no pair, a garbled or a zero reading fails} -body {
    list [catch {walk::off_pct {}} one] $one \
        [catch {walk::off_pct {{"sleep" 0.2358 garbled}}} two] $two \
        [catch {walk::off_pct {{"sleep" 0 0.2358}}} three] $three
} -result {1 {gmin: nothing to compare} 1 {gmin: sleep has '0.2358' against 'garbled', not two numbers} 1 {gmin: sleep reads 0 at gmin 1e-18}}

# An op against the end of its hold, latch nodes taken from VVSS at 0 V
proc latch_op {q qb} {
    dict create op_q $q op_qb $qb op_vvss 0.0
}
proc latch_end {q qb} {
    dict create q $q qb $qb vvss 0.0
}

test walk-latch-3 {an op and a hold's end that agree on the latch add nothing, at 79% and 81%} -body {
    list [walk::latch_settle held [latch_op 1.02 1.3] [latch_end 1.3 0.0]] \
        [walk::latch_settle lost [latch_op 1.054 1.3] [latch_end 1.3 1.3]]
} -result {{} {}}

test walk-latch-4 {an op whose nodes lie within 81% of each other, where the end keeps them apart, adds Q and QB, and the other way round} -body {
    set meets [walk::latch_settle here [latch_op 1.054 1.3] [latch_end 1.3 0.0]]
    set apart [walk::latch_settle here [latch_op 1.02 1.3] [latch_end 1.3 1.3]]
    list $meets [lindex [walk::settle $meets] 0] $apart [format %.1f [lindex [walk::settle $apart] 0]]
} -result {{{{here, Q} 1.054 1.3} {{here, QB} 1.3 0.0}} 1300.0 {{{here, Q} 1.02 1.3} {{here, QB} 1.3 1.3}} 280.0}

# Kirchhoff: the current in from VDD against the current out by VSS at one
# operating point, which the rows kcl_* of signoff/icdrowse.toml bound at 1%

test walk-kcl-1 {the larger imbalance is picked in either order} -body {
    set pairs {{"sleep" 0.2890 0.2880} {"active" 147.0 148.5}}
    lassign [walk::kcl_pct $pairs] first first_name
    lassign [walk::kcl_pct [lreverse $pairs]] second second_name
    list [format %.3f $first] $first_name [format %.3f $second] $second_name
} -result {1.010 active 1.010 active}

test walk-kcl-2 {0.99% lies under every kcl row, 1.01% past it, either way} -body {
    lassign [walk::kcl_pct {{"sleep" 100.99 100.0}}] under
    lassign [walk::kcl_pct {{"sleep" 98.99 100.0}}] past
    lmap row {kcl_llcr kcl_cr kcl_foot} {
        set max [row_max icdrowse.toml $row]
        list [expr {$under <= $max}] [expr {$past <= $max}]
    }
} -result {{1 0} {1 0} {1 0}}

# The LLCR island at tt in sleep, read from VDD with ground on VSS as the
# walk read it before: 0.2464 pA in against 0.1993 + 0.0059 pA out
test walk-kcl-3 {the reading that ground on VSS rounds fails the row} -body {
    lassign [walk::kcl_pct {{"sleep, ground on VSS" 0.2464 0.2052}}] off
    list [format %.1f $off] [expr {$off <= [row_max icdrowse.toml kcl_llcr]}]
} -result {20.1 0}

test walk-kcl-4 {no pair, a garbled reading or nothing out fails} -body {
    list [catch {walk::kcl_pct {}} one] $one \
        [catch {walk::kcl_pct {{"sleep" 0.2890 garbled}}} two] $two \
        [catch {walk::kcl_pct {{"sleep" 0.2890 0}}} three] $three
} -result {1 {kcl: nothing to compare} 1 {kcl: sleep has '0.2890' against 'garbled', not two numbers} 1 {kcl: sleep: 0 pA leaves, not a leakage}}

# The currents of an op: the island and the VG driver from VDD, in pA,
# read with ground moved to VDD where a read deck gives them

test walk-leakage-1 {the driver's current from VDD is counted, and the pairs are kept} -body {
    set gmin {}
    set balance {}
    set read {op_i_vdd 1.899e-13 op_i_up 8.32e-14 op_i_vss 1.998e-13 op_i_down 8.91e-14 op_i_well 5e-16
        in_i_vdd 2.049e-13 in_i_up 8.32e-14 in20_i_vdd 2.048e-13 in20_i_up 8.32e-14}
    set leak [walk::leakage "sleep" [walk::currents $read] gmin balance]
    list [format %.4f [dict get $leak leak_pa]] [format %.4f [dict get $leak island_pa]] \
        [format %.4f [dict get $leak driver_pa]] [format %.4f [dict get $leak out_pa]] \
        [format %.4f [dict get $leak leak_gmin20_pa]] [llength $gmin] \
        [format %.3f [lindex [walk::kcl_pct $balance] 0]]
} -result {0.2881 0.2049 0.0832 0.2889 0.2880 1 0.277}

test walk-leakage-2 {an op with ground on VSS gives its own reading; left out, the driver fails Kirchhoff} -body {
    set gmin {}
    set balance {}
    set op {op_i_vdd 1.4770e-10 op_i_up 2.55e-13 op_i_vss 1.4779e-10 op_i_down 1.86e-13 op_i_well 5e-16
        gmin20_i_vdd 1.4771e-10 gmin20_i_up 2.55e-13}
    set leak [walk::leakage "active" [walk::currents $op] gmin balance]
    set apart {}
    walk::leakage "sleep" [walk::currents {op_i_vdd 2.049e-13 op_i_up 0 op_i_vss 1.998e-13 op_i_down 8.91e-14
        op_i_well 0}] gmin apart
    list [format %.3f [dict get $leak leak_pa]] [format %.3f [dict get $leak leak_gmin20_pa]] \
        [expr {[lindex [walk::kcl_pct $apart] 0] > [row_max icdrowse.toml kcl_llcr]}]
} -result {147.955 147.965 1}

test walk-leakage-3 {a reading missing from the log fails} -body {
    walk::currents {op_i_vdd 1e-13 op_i_vss 1e-13 op_i_down 0 op_i_well 0}
} -returnCodes error -match glob -result {*op_i_up*}

# The reduced netlist against the full one, which the rows reduced_* of
# signoff/icdrowse.toml judge at tt, in percent of the full one's figure

test walk-compare-1 {the larger difference is picked in either order} -body {
    set pairs {{"wake from drowsy, stored 0" 0.2265 0.2320} {"wake from drowsy, stored 1" 0.1688 0.1740}}
    lassign [walk::compare wake $pairs] first first_name
    lassign [walk::compare wake [lreverse $pairs]] second second_name
    list [format %.2f $first] $first_name [format %.2f $second] $second_name
} -result {2.99 {wake from drowsy, stored 1} 2.99 {wake from drowsy, stored 1}}

test walk-compare-2 {just under and just past each reduced row} -body {
    set looks {}
    foreach {kind row under past} {vcr reduced_vcr_llcr 0.9 1.1 leak reduced_leak_foot 0.9 1.1
            wake reduced_wake_cr 4.9 5.1} {
        lassign [walk::compare $kind [list [list x [expr {100 + $under}] 100.0]]] low
        lassign [walk::compare $kind [list [list x [expr {100 - $past}] 100.0]]] high
        set max [row_max icdrowse.toml $row]
        lappend looks [list [expr {$low <= $max}] [expr {$high <= $max}]]
    }
    set looks
} -result {{1 0} {1 0} {1 0}}

test walk-compare-3 {no pair or a garbled figure fails} -body {
    list [catch {walk::compare vcr {}} one] $one \
        [catch {walk::compare vcr {{"V_cr" 0.2236 garbled}}} two] $two
} -result {1 {vcr: nothing to compare} 1 {vcr: V_cr has '0.2236' against 'garbled', not two numbers}}

# PT deleted: VG stays high in drowsy and the wake from drowsy is 0 ns on
# both netlists
test walk-compare-4 {zero on both netlists agrees; zero on the full one alone is 100% apart} -body {
    list [lindex [walk::compare wake {{"wake" 0.0 0.0}}] 0] [lindex [walk::compare wake {{"wake" 0.1 0.0}}] 0] \
        [lindex [walk::compare wake {{"wake" 0.0 0.0} {"wake 2" 0.1 0.0}}] 1]
} -result {0.0 100.0 {wake 2}}

# Reduction of an RC netlist

proc reduced_case {name} {
    walk::reduce [read_case $name] icdr_isl_foot $name
}

test walk-reduce-1 {pieces merge into their port or their least piece, and capacitors are summed} -body {
    set text [reduced_case rc_island.spice]
    set body [lrange [split [string trim $text] \n] [lsearch [split [string trim $text] \n] ".subckt icdr_isl_foot*"] end]
    set devices [lsearch -all -inline -regexp $body {^[XRC]}]
    join $devices \n
} -result {X0 VVSS VG VSS VSS sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93 as=0.091 ps=0.93 w=0.65 l=0.15
X1 c1 CI VVSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
X2 c1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
R0 Y0 Y1 sky130_fd_pr__res_generic_m1 w=0.26 l=0.12
Cr1 VSS c1 6e-17
Cr2 CI VVSS 4e-18}

test walk-reduce-2 {the other subcircuit stays, and the line before it} -body {
    set text [reduced_case rc_island.spice]
    list [string match "*.subckt other A B\nRw0 A B 10\n.ends other*" $text] \
        [string match "*reduced by benches/walk.tcl: 4 parasitic resistors shorted*" $text]
} -result {1 1}

test walk-reduce-3 {wiring that joins two ports fails} -body {
    reduced_case rc_ports_joined.spice
} -returnCodes error -result {rc_ports_joined.spice: wiring joins ports VVSS and VSS of icdr_isl_foot}

test walk-reduce-4 {an element of no known kind, or no island, fails} -body {
    list [catch {reduced_case rc_unknown_element.spice} one] $one \
        [catch {walk::reduce [read_case rc_island.spice] icdr_isl_cr here} two] $two
} -result {1 {rc_unknown_element.spice: element 'BNST' is of no kind the reduction knows} 1 {here holds no whole subcircuit icdr_isl_cr}}

# The island's devices, NST's fingers and the wells

# The LLCR island's schematic holds 20 NAND2 of four devices, two inverters
# of two and the switch's three, 87 device lines
test walk-devices-1 {NST's fingers in a flat netlist and in the schematic's hierarchy} -body {
    set flat [walk::nst_fingers [walk::devices [reduced_case rc_island.spice] icdr_isl_foot flat] flat]
    set text ""
    foreach cell {icdr_isl_llcr icdr_nand2_1 icdr_inv_1 icdr_tap_aon icdr_llcr_sw_4} {
        append text [walk::read_text [file join $root cells $cell $cell.cdl]] \n
    }
    set devices [walk::devices $text icdr_isl_llcr schematic]
    list $flat [walk::nst_fingers $devices schematic] [llength $devices]
} -result {m.xisland.x0.msky130_fd_pr__nfet_01v8 m.xisland.xsw.xnst.msky130_fd_pr__nfet_01v8 87}

test walk-devices-2 {no NST, an undefined cell, or a pfet body off VDD fails} -body {
    set text [read_case rc_island.spice]
    set no_nst [string map {"VG__x1 VSS VSS" "EN VSS VSS"} $text]
    set body [string map {"EN VDD VDD sky130" "EN VDD VVSS sky130"} $text]
    list [catch {walk::nst_fingers [walk::devices $no_nst icdr_isl_foot here] here} one] $one \
        [catch {walk::devices "[read_case island_unknown_cell.spice]" icdr_isl_foot here} two] $two \
        [catch {walk::check_wells [walk::devices [walk::reduce $body icdr_isl_foot here] icdr_isl_foot here] \
            here} three] $three
} -result {1 {here: no nfet_01v8 joins VVSS to VSS with its gate on VG} 1 {here: xsw is a icdr_foot_sw_9, which the netlist does not define} 1 {here: m.xisland.x2.msky130_fd_pr__pfet_01v8 has its body on VVSS, not VDD}}

# The hand figure of the LLCR island's n-well: one strip over the island's
# 134 sites of 0.46 um with the template's 0.19 um overhang at each end,
# from y 1.305 to 2.91 um
test walk-well-1 {the LLCR island's n-well against its hand figure} -body {
    lassign [walk::union_figures [walk::mag_rects $root icdr_isl_llcr nwell]] area perimeter
    set width [expr {134 * 0.46 + 2 * 0.19}]
    set height [expr {2.91 - 1.305}]
    list [near $area [expr {$width * $height}] 1e-9] [near $perimeter [expr {2 * ($width + $height)}] 1e-9] \
        [format %.4f $area] [format %.4f $perimeter]
} -result {1 1 99.5421 127.2500}

# A well diode with the wrong area: the island with one tap left out has a
# gap in its n-well and misses the hand figure
test walk-well-2 {the island with a tap left out misses the hand figure} -body {
    set text [walk::read_text [file join $root cells icdr_isl_llcr icdr_isl_llcr.mag]]
    if {![regexp {\nuse icdr_tap_aon  XT1\n[^\n]*\n[^\n]*\n[^\n]*\n} $text block]} {
        error "the island's .mag holds no tap XT1"
    }
    set folder [file join $work gap cells icdr_isl_llcr]
    walk::write_text [file join $folder icdr_isl_llcr.mag] [string map [list $block \n] $text]
    foreach cell {icdr_nand2_1 icdr_inv_1 icdr_tap_aon icdr_llcr_sw_4} {
        file mkdir [file join $work gap cells $cell]
        file copy -force [file join $root cells $cell $cell.mag] [file join $work gap cells $cell $cell.mag]
    }
    lassign [walk::union_figures [walk::mag_rects [file join $work gap] icdr_isl_llcr nwell]] area perimeter
    list [expr {abs($area - 99.5421) > 0.1}] [expr {abs($perimeter - 127.25) > 0.1}]
} -result {1 1}

test walk-well-3 {overlapping and apart rectangles: area and perimeter of their union} -body {
    set folder [file join $work wells cells wells]
    walk::write_text [file join $folder wells.mag] [read_case wells.mag]
    lassign [walk::union_figures [walk::mag_rects [file join $work wells] wells nwell]] area perimeter
    list [format %.6f $area] [format %.6f $perimeter]
} -result {1.125000 6.500000}

test walk-well-4 {a .mag with no magscale, no rectangle or a flat one fails} -body {
    set folder [file join $work wells_garbled cells wells_garbled]
    walk::write_text [file join $folder wells_garbled.mag] [read_case wells_garbled.mag]
    list [catch {walk::mag_rects [file join $work wells_garbled] wells_garbled nwell} one] \
        [string match "*has no magscale line" $one] \
        [catch {walk::union_figures {}} two] $two [catch {walk::union_figures {{0 0 1 0}}} three] $three
} -result {1 1 1 {no rectangle to measure} 1 {rectangle {0 0 1 0} has no area}}

test walk-well-5 {the diode's parameters come from the kit's corner, and a wrong process fails} -body {
    set path [walk::well_models tt [file join $work well_tt]]
    set text [walk::read_text $path]
    list [regexp -line {^\.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=[0-9.e+-]+$} $text] \
        [regexp {\.include ".*/sky130_fd_pr__model__parasitic__diode_ps2nw\.model\.spice"} $text] \
        [catch {walk::well_models nokit [file join $work well_nokit]} message] \
        [string match "no file */corners/nokit/nonfet.spice" $message]
} -result {1 1 1 1}

# The schematic stand-in

# A drowsy operating point of the LLCR island at tt, with a nodeset on the
# latch from NODESET, run by the walk's own workers
proc drowsy_op {name nodeset} {
    global work root
    set built [standin $name icdr_isl_llcr tt_025C_1v80 {} {}]
    set walk::setup [walk::prepare icdr_isl_llcr tt_025C_1v80 1.8 [dict get $built header] \
        [dict get $built netlist] [file join $work $name] $root]
    set deck [dict create name $name kind wake value 0 from drowsy to drowsy gmin 0 ac 0 write "" \
        after {} nodeset $nodeset stop 0 columns {} reference vss netlist reduced nst {} save 0]
    set results [walk::run_decks [list $deck] 1 [file join $work $name runs]]
    set op [dict get $results $name values]
    walk::latch_ratio [dict get $op op_q] [dict get $op op_qb] [dict get $op op_vvss]
}

test walk-standin-1 {a drowsy op from mid-rail lands on the metastable point and is refused} -body {
    set ratio [drowsy_op metastable {q 0.9 qb 0.9}]
    list [expr {$ratio > 0.99}] [catch {walk::check_latch $ratio "drowsy op"}]
} -result {1 1}

test walk-standin-2 {the same op from a held bit keeps it} -body {
    set ratio [drowsy_op held {q 1.8 qb 0.22 vvss 0.22 vvdd 1.8 vg 0.22}]
    list [expr {$ratio < 0.01}] [catch {walk::check_latch $ratio "drowsy op"}]
} -result {1 0}

test walk-standin-3 {the LLCR walk at tt prints every figure its rows read} -body {
    lassign [walk_run llcr icdr_isl_llcr tt_025C_1v80 {} \
        {icdr_isl_llcr icdr_nand2_1 icdr_inv_1 icdr_tap_aon icdr_llcr_sw_4}] status output figures
    if {$status} {
        error "the walk failed: $output"
    }
    set missing {}
    foreach name [concat [limit_figures walk_llcr] vvdd_v sleep_vvdd_v sleep_vvss_v drop_mv enable_bump_mv \
            active_leak_pa walk_wall_s] {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test walk-standin-4 {LLCR at tt: both bits kept, and each figure a number} -body {
    lassign [walk_run llcr icdr_isl_llcr tt_025C_1v80 {} \
        {icdr_isl_llcr icdr_nand2_1 icdr_inv_1 icdr_tap_aon icdr_llcr_sw_4}] status output figures
    set bad {}
    dict for {name values} $figures {
        foreach value $values {
            if {![char::is_number $value]} {
                lappend bad $name
            }
        }
    }
    list [figure $figures retain0] [figure $figures retain1] $bad
} -result {1 1 {}}

test walk-standin-5 {LLCR at tt: the figures add up} -body {
    lassign [walk_run llcr icdr_isl_llcr tt_025C_1v80 {} \
        {icdr_isl_llcr icdr_nand2_1 icdr_inv_1 icdr_tap_aon icdr_llcr_sw_4}] status output figures
    set sleep [figure $figures sleep_leak_pa]
    set active [figure $figures active_leak_pa]
    list [near [figure $figures sleep_ratio] [expr {$sleep / $active}] 1e-5] \
        [near [figure $figures drop_pct] [expr {[figure $figures drop_mv] / 18.0}] 1e-5] \
        [expr {[figure $figures bounce_mv] >= [figure $figures bounce_sleep_drowsy_mv]}] \
        [llength [figure $figures vcr_v]] [llength [figure $figures vvdd_drop_mv]]
} -result {1 1 1 4 4}

# The second looks are printed beside the figures, with settle_mv and
# gmin_off_pct over them all, which the rows judge; on the stand-in they
# agree within the rows' 5 mV and 1%
test walk-standin-6 {LLCR at tt: the second looks are printed beside the figures, and agree} -body {
    lassign [walk_run llcr icdr_isl_llcr tt_025C_1v80 {} \
        {icdr_isl_llcr icdr_nand2_1 icdr_inv_1 icdr_tap_aon icdr_llcr_sw_4}] status output figures
    set looks {}
    foreach {first second} {vcr_active0_v vcr_active0_tran_v vcr_sleep1_v vcr_sleep1_tran_v
            sleep0_vvss_v sleep0_vvss_tran_v sleep1_vvdd_v sleep1_vvdd_tran_v} {
        lappend looks [expr {abs([figure $figures $second] - [figure $figures $first]) <= 5e-3}]
    }
    foreach {first second} {sleep0_leak_pa sleep0_leak_gmin20_pa active1_leak_pa active1_leak_gmin20_pa} {
        lappend looks [expr {abs([figure $figures $second] / [figure $figures $first] - 1) <= 0.01}]
    }
    set ratio [expr {[figure $figures drowsy_sleep_0_bounce_vdd_mv]
        / [figure $figures drowsy_sleep_0_bounce_vdd_estimate_mv]}]
    lappend looks [expr {$ratio >= 0.5 && $ratio <= 1.6}]
    lappend looks [expr {[figure $figures settle_mv] <= 5}] [expr {[figure $figures gmin_off_pct] <= 1}] \
        [expr {[figure $figures kcl_off_pct] <= 1}]
    # The stand-in's full netlist is its reduced one. The sleep currents
    # compared come from two decks whose ops differ only in the small-signal
    # sources of one, and agree within 0.01%.
    foreach name {reduced_vcr_pct reduced_leak_pct reduced_wake_pct} {
        lappend looks [expr {[figure $figures $name] <= 0.01}]
    }
    set looks
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

# The sleep and active currents hold the VG driver's stack and the well
# diode, read from VDD; NST's own drowsy current is less than all that
# leaves by VSS and most of it at tt
test walk-standin-8 {LLCR at tt: the driver is counted, and NST carries most of the drowsy current} -body {
    lassign [walk_run llcr icdr_isl_llcr tt_025C_1v80 {} \
        {icdr_isl_llcr icdr_nand2_1 icdr_inv_1 icdr_tap_aon icdr_llcr_sw_4}] status output figures
    set sum [expr {[figure $figures sleep0_island_pa] + [figure $figures sleep0_driver_pa]}]
    set nst [figure $figures nst_active0_drowsy_pa]
    set all [figure $figures island_vss_active0_drowsy_pa]
    list [near [figure $figures sleep0_leak_pa] $sum 1e-5] [expr {[figure $figures sleep0_driver_pa] > 0.05}] \
        [expr {[figure $figures sleep0_well_pa] > 0}] [expr {$nst < $all && $nst > 0.9 * $all}]
} -result {1 1 1 1}

test walk-standin-7 {the footer walk prints its figures and none of drowsy} -body {
    lassign [walk_run foot icdr_isl_foot tt_025C_1v80 {} \
        {icdr_isl_foot icdr_nand2_1 icdr_inv_1 icdr_tap_aon icdr_foot_sw_4}] status output figures
    if {$status} {
        error "the walk failed: $output"
    }
    set missing {}
    foreach name [limit_figures walk_foot] {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    set drowsy {}
    foreach name {vcr_v vvdd_v vvdd_drop_mv retain0 retain1 wake_drowsy_ns driver_ratio
            bounce_sleep_drowsy_mv sleep_vvdd_v} {
        if {[dict exists $figures $name]} {
            lappend drowsy $name
        }
    }
    list $missing $drowsy
} -result {{} {}}

# Runs that must fail

test walk-fail-1 {a switch cell that no netlist defines fails the walk before any run, with no figure} -body {
    lassign [walk_run unknown_cell icdr_isl_foot tt_025C_1v80 island_unknown_cell.spice \
        {icdr_nand2_1 icdr_inv_1 icdr_tap_aon}] status output figures
    list $status [string match "*xsw is a icdr_foot_sw_9, which the netlist does not define*" $output] \
        [dict size $figures]
} -result {1 1 0}

test walk-fail-2 {a switch stand-in with no DC solution fails the walk, with no figure} -body {
    lassign [walk_run no_solution icdr_isl_foot tt_025C_1v80 switch_no_solution.spice \
        {icdr_isl_foot icdr_nand2_1 icdr_inv_1 icdr_tap_aon}] status output figures
    list $status [regexp {walk: \S+: ngspice (ended with status|reported)} $output] [dict size $figures]
} -result {1 1 0}

test walk-fail-3 {an island one port short fails before any run} -body {
    lassign [walk_run short icdr_isl_llcr tt_025C_1v80 island_short.spice \
        {icdr_nand2_1 icdr_inv_1 icdr_tap_aon icdr_llcr_sw_4}] status output figures
    list $status [string match {*icdr_isl_llcr has ports*} $output] [dict size $figures]
} -result {1 1 0}

test walk-fail-4 {a missing header fails} -body {
    run_bench [dict create SIGNOFF_HEADER [file join $work no_such_header.spice] \
        SIGNOFF_NETLIST [file join $root cells icdr_isl_llcr icdr_isl_llcr.cdl] SIGNOFF_CORNER tt_025C_1v80 \
        SIGNOFF_VDD 1.8 SIGNOFF_DIR [file join $work no_header]] icdr_isl_llcr
} -match glob -result {1 {walk: no file */no_such_header.spice*}}

test walk-fail-5 {a run outside signoff without -schematic fails} -body {
    run_bench [dict create SIGNOFF_HEADER ""] icdr_isl_cr
} -match glob -result {1 {walk: SIGNOFF_HEADER is not set; run under signoff, or with -schematic*}}

cleanupTests
