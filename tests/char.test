# Characteriser procedures, on the logs, netlists and LEFs in tests/cases/char

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char char.tcl]
source [file join $root char specify.tcl]

set cases tests/cases/char
set work [file join build tests char]
file mkdir $work

proc file_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# {status result} of a script run in the caller's frame
proc outcome {script} {
    set status [catch {uplevel 1 $script} result]
    return [list $status $result]
}

set tt [dict get $char::corners tt_025C_1v80]
set inv [dict get $char::cells icdr_inv_1]
set nand2 [dict get $char::cells icdr_nand2_1]

# Netlists

test char-ports-1 {a netlist that does not exist fails and names the cell} -body {
    outcome {char::ports $cases/absent.spice icdr_inv_1}
} -result {1 {icdr_inv_1: no netlist at tests/cases/char/absent.spice (run signoff extract first)}}

test char-ports-2 {a netlist with no .subckt of the cell fails, though one name starts with it} -body {
    outcome {char::ports $cases/other_cell.spice icdr_inv_1}
} -result {1 {icdr_inv_1: tests/cases/char/other_cell.spice has no .subckt icdr_inv_1}}

test char-ports-3 {a .subckt line continued with + gives every port} -body {
    list {*}[char::ports $cases/continued.spice icdr_nand2_1]
} -result {A B VGND VNB VPB VPWR Y}

# One real ngspice run, on a deck with no kit models

test char-run-1 {a deck that ngspice rejects stops the run and names the deck} -body {
    set folder [file join $work reject]
    set deck [dict create kind leakage label "rejected test deck" folder $folder \
        text [file_text $cases/reject.sp] names {s0_i s0_v}]
    lassign [outcome {char::run_decks [list $deck] 1}] status message
    list $status $message [regexp {unknown parameter \(onek\)} [file_text $folder/run.log]]
} -result {1 {rejected test deck: ngspice ended with status 1, see build/tests/char/reject/run.log} 1}

# Logs

set parse_deck [dict create kind arc label "icdr_nand2_1 arc A at tt_025C_1v80" points {
    0 {side 0 levels {B 1} pin A i 0 j 0 slew 0.01 load 0.0005}
    1 {side 0 levels {B 1} pin A i 0 j 1 slew 0.01 load 0.000817059}
}]
set parse_names {}
foreach point {0 1} {
    foreach name $char::measures {
        lappend parse_names p${point}_$name
    }
}
set point1 "icdr_nand2_1 arc A at tt_025C_1v80: point side {B 1} slew 0.01 ns load 0.000817059 pF"

proc parse {name} {
    outcome {char::parse_log [file_text $::cases/$name.log] $::parse_names [list char::describe $::parse_deck]}
}

test char-parse-1 {a clean log gives every value} -body {
    lassign [parse clean] status values
    list $status [dict size $values] [dict get $values p0_d1] [dict get $values p1_v1]
} -result {0 22 1.9124700000e-11 -7.220431000e-06}

test char-parse-2 {a missing measure with no error line names its point} -body {
    parse missing
} -result [list 1 "$point1: measure p1_t2 is missing"]

test char-parse-3 {a measure out of interval quotes ngspice's error line, and only that line} -body {
    parse missing_error
} -result [list 1 "$point1: measure p1_d1 is missing (Error: measure  p1_d1  trig(TARG) : out of interval)"]

test char-parse-4 {a garbled number fails} -body {
    parse garbled
} -result [list 1 "$point1: measure p1_e1 reads '1.2.3e-9', not a number"]

test char-parse-5 {a word in place of a number fails} -body {
    parse garbled_word
} -result [list 1 "$point1: measure p1_e1 reads 'abc', not a number"]

test char-parse-6 {nan fails} -body {
    parse nan
} -result [list 1 "$point1: measure p1_v1 is nan"]

test char-parse-7 {-nan fails} -body {
    parse minus_nan
} -result [list 1 "$point1: measure p1_v1 is -nan"]

test char-parse-8 {inf fails} -body {
    parse inf
} -result [list 1 "$point1: measure p1_q1 is inf"]

test char-parse-9 {a value printed twice fails} -body {
    parse twice
} -result [list 1 "$point1: p1_d1 printed twice"]

test char-parse-10 {a log with no icdr_deck_done line fails} -body {
    parse unfinished
} -result {1 {ngspice did not finish the deck (no error line)}}

# Leakage

set leakage_deck {states {0 {A 0 B 0} 1 {A 0 B 1} 2 {A 1 B 0} 3 {A 1 B 1}}}
set leakage_values {
    s0_i -1.2000000000e-12 s0_v 1.7999999960e+00
    s1_i -2.5000000000e-12 s1_v 1.7999999950e+00
    s2_i -3.1000000000e-11 s2_v 1.7999999970e+00
    s3_i -2.8000000000e-10 s3_v 4.6986984211e-07
}

proc leakage {changes} {
    outcome {char::leakage_states icdr_nand2_1 $::nand2 $::tt $::leakage_deck \
        [dict merge $::leakage_values $changes]}
}

test char-leakage-1 {every state, keyed by its levels, in nW} -body {
    lassign [leakage {}] status states
    list $status [dict keys $states] [lindex [dict get $states A=1,B=1] 0] \
        [format %.4g [lindex [dict get $states A=1,B=1] 1]]
} -result {0 {A=0,B=0 A=0,B=1 A=1,B=0 A=1,B=1} {A 1 B 1} 0.504}

# The current is negated, so a printed zero reads back as -0
test char-leakage-2 {a supply current of zero fails} -body {
    lassign [leakage {s2_i 0.0000000000e+00}] status message
    list $status [regexp {^icdr_nand2_1 leakage, inputs A&!B: the supplies deliver -?0 nW, not a positive leakage$} $message]
} -result {1 1}

test char-leakage-3 {a current into the supplies fails} -body {
    leakage {s2_i 1.0000000000e-12}
} -result {1 {icdr_nand2_1 leakage, inputs A&!B: the supplies deliver -0.0018 nW, not a positive leakage}}

test char-leakage-4 {1000.9 nW fails} -body {
    leakage {s2_i -5.5606000000e-07}
} -result {1 {icdr_nand2_1 leakage, inputs A&!B: 1000.91 nW is above 1000.0 nW}}

test char-leakage-5 {999.9 nW passes} -body {
    lassign [leakage {s2_i -5.5550000000e-07}] status states
    list $status [format %.5g [lindex [dict get $states A=1,B=0] 1]]
} -result {0 999.9}

test char-leakage-6 {an output level that disagrees with the function fails} -body {
    leakage {s3_v 1.8000000000e+00}
} -result {1 {icdr_nand2_1 leakage, inputs A&B: output at 1.8 V, not at the function's 0 V}}

# Arc points: icdr_nand2_1 from A with B high, slew 0.06 ns (a 0.1 ns ramp)
# and load 0.01 pF, so a half window of 1.8 ns. The output falls in the
# first half and rises in the second.

set point_deck [dict create kind arc label "icdr_nand2_1 arc A at tt_025C_1v80" points {
    7 {side 0 levels {B 1} pin A i 4 j 4 slew 0.06 load 0.01 ramp 0.1
        t0 0.1 t1 1.9 t2 3.7 edge1 fall edge2 rise}
}]
set point_where [char::describe $point_deck p7_]
set point_leaks {A=0,B=1 {{A 0 B 1} 1.8 1e-09} A=1,B=1 {{A 1 B 1} 3.6 2e-09}}
set point_values {
    p7_d1 20e-12 p7_d2 30e-12 p7_t1 40e-12 p7_t2 50e-12
    p7_e1 -2e-15 p7_e2 -20e-15 p7_q1 -3e-15 p7_q2 3e-15
    p7_v0 1.8 p7_v1 0 p7_v2 1.8
}

proc point {changes} {
    outcome {char::point_values $::point_where $::nand2 $::tt [dict get $::point_deck points 7] \
        [dict merge $::point_values $changes] p7 $::point_leaks}
}

# status of the first, then status and message of the second
proc inside_past {inside past} {
    list [lindex [point $inside] 0] {*}[point $past]
}

test char-point-1 {the values of one point against hand arithmetic} -body {
    # First half, output falls; A rises from 0.1 ns over 0.1 ns, d1 0.02 ns:
    #   supply    -1.8 V * -2e-15 C                          3.6e-15 J
    #   load      none, the output falls                     0
    #   crossing  0.1 + 0.05 + 0.02                          0.17 ns
    #   leakage   1.8 V * (1 nA * 0.07 ns + 2 nA * 1.73 ns)  6.354e-18 J
    #   energy    3.6e-15 - 6.354e-18                        3.593646e-3 pJ
    # Second half, output rises; A falls from 1.9 ns, d2 0.03 ns:
    #   supply    -1.8 V * -20e-15 C                         36e-15 J
    #   load      0.01 pF * 1.8 V * (1.8 - 0) V              32.4e-15 J
    #   crossing  1.9 + 0.05 + 0.03                          1.98 ns
    #   leakage   1.8 V * (2 nA * 0.08 ns + 1 nA * 1.72 ns)  3.384e-18 J
    #   energy    36e-15 - 32.4e-15 - 3.384e-18              3.596616e-3 pJ
    # Capacitance: 3e-15 C / 1.8 V either way, 1.666667e-3 pF
    lassign [point {}] status values
    set figures {}
    foreach name {cell_fall fall_transition fall_power cell_rise rise_transition rise_power
            rise_capacitance fall_capacitance} {
        lappend figures $name [format %.7g [dict get $values $name]]
    }
    list $status $figures
} -result {0 {cell_fall 0.02 fall_transition 0.04 fall_power 0.003593646 cell_rise 0.03 rise_transition 0.05 rise_power 0.003596616 rise_capacitance 0.001666667 fall_capacitance 0.001666667}}

test char-point-settle-1 {the output 0.0179 V from VDD at the start passes, 0.0181 V fails} -body {
    inside_past {p7_v0 1.7821} {p7_v0 1.7819}
} -result [list 0 1 "$point_where: output at 1.782 V at the start, more than 0.01 of VDD from 1.8 V (did not settle)"]

test char-point-settle-2 {the same at the end of the first half, near ground} -body {
    inside_past {p7_v1 0.0179} {p7_v1 0.0181}
} -result [list 0 1 "$point_where: output at 0.0181 V at the end of the first half, more than 0.01 of VDD from 0 V (did not settle)"]

test char-point-settle-3 {the same at the end of the second half} -body {
    inside_past {p7_v2 1.7821} {p7_v2 1.7819}
} -result [list 0 1 "$point_where: output at 1.782 V at the end of the second half, more than 0.01 of VDD from 1.8 V (did not settle)"]

test char-point-delay-1 {a delay just above minus half the ramp passes, just below fails} -body {
    concat [inside_past {p7_d1 -0.0499e-9} {p7_d1 -0.0501e-9}] \
        [inside_past {p7_d2 -0.0499e-9} {p7_d2 -0.0501e-9}]
} -result [list 0 1 "$point_where: delay of half 1 is -0.0501 ns, outside (-0.05, 1.8) ns" \
    0 1 "$point_where: delay of half 2 is -0.0501 ns, outside (-0.05, 1.8) ns"]

test char-point-delay-2 {a delay just under the half window passes, just over fails} -body {
    concat [inside_past {p7_d1 1.799e-9} {p7_d1 1.801e-9}] \
        [inside_past {p7_d2 1.799e-9} {p7_d2 1.801e-9}]
} -result [list 0 1 "$point_where: delay of half 1 is 1.801 ns, outside (-0.05, 1.8) ns" \
    0 1 "$point_where: delay of half 2 is 1.801 ns, outside (-0.05, 1.8) ns"]

test char-point-transition-1 {a transition just above 0 passes, 0 fails} -body {
    concat [inside_past {p7_t1 1e-15} {p7_t1 0}] [inside_past {p7_t2 1e-15} {p7_t2 -1e-15}]
} -result [list 0 1 "$point_where: transition of half 1 is 0 ns, outside (0, 1.8) ns" \
    0 1 "$point_where: transition of half 2 is -1e-06 ns, outside (0, 1.8) ns"]

test char-point-transition-2 {a transition just under the half window passes, just over fails} -body {
    concat [inside_past {p7_t1 1.799e-9} {p7_t1 1.801e-9}] \
        [inside_past {p7_t2 1.799e-9} {p7_t2 1.801e-9}]
} -result [list 0 1 "$point_where: transition of half 1 is 1.801 ns, outside (0, 1.8) ns" \
    0 1 "$point_where: transition of half 2 is 1.801 ns, outside (0, 1.8) ns"]

test char-point-capacitance-1 {a capacitance just above 0 passes, just below fails, rise and fall} -body {
    concat [inside_past {p7_q1 -1e-18} {p7_q1 1e-18}] [inside_past {p7_q2 1e-18} {p7_q2 -1e-18}]
} -result [list 0 1 "$point_where: rise capacitance of A is -5.556e-07 pF, outside (0, 0.1) pF" \
    0 1 "$point_where: fall capacitance of A is -5.556e-07 pF, outside (0, 0.1) pF"]

test char-point-capacitance-2 {0.0999 pF passes, 0.1001 pF fails, rise and fall} -body {
    concat [inside_past {p7_q1 -0.17982e-12} {p7_q1 -0.18018e-12}] \
        [inside_past {p7_q2 0.17982e-12} {p7_q2 0.18018e-12}]
} -result [list 0 1 "$point_where: rise capacitance of A is 0.1001 pF, outside (0, 0.1) pF" \
    0 1 "$point_where: fall capacitance of A is 0.1001 pF, outside (0, 0.1) pF"]

# With e1 at -2e-15 C the two energies sum to zero at e2 = -16.00541e-15 C:
# 1.8 V * 18.00541e-15 C = 32.4e-15 J of load and 9.738e-18 J of leakage.
test char-point-energy-1 {energies summing to just above zero pass, just below fail} -body {
    inside_past {p7_e2 -16.0060e-15} {p7_e2 -16.0048e-15}
} -result [list 0 1 "$point_where: rise and fall energy sum to -1.098e-06 pJ, below zero"]

# Slowest side state

set slow {cell_rise 0.031 cell_fall 0.024 rise_transition 0.052 fall_transition 0.041
    rise_power 0.0036 fall_power -0.0009 rise_capacitance 0.0018 fall_capacitance 0.0017}
set fast {cell_rise 0.029 cell_fall 0.022 rise_transition 0.048 fall_transition 0.037
    rise_power 0.0034 fall_power -0.0011 rise_capacitance 0.0016 fall_capacitance 0.0015}

proc figures {result} {
    lmap name [dict keys $::slow] {dict get $result $name}
}

test char-worst-1 {the first state slower in every quantity} -body {
    figures [char::worst [list $slow $fast]]
} -result {0.031 0.024 0.052 0.041 0.0036 -0.0009 0.0018 0.0017}

test char-worst-2 {the second state slower in every quantity} -body {
    figures [char::worst [list $fast $slow]]
} -result {0.031 0.024 0.052 0.041 0.0036 -0.0009 0.0018 0.0017}

test char-worst-3 {each state slower in half the quantities, in both orders} -body {
    set first [dict merge $slow [dict filter $fast key cell_fall fall_transition fall_power fall_capacitance]]
    set second [dict merge $fast [dict filter $slow key cell_fall fall_transition fall_power fall_capacitance]]
    list [figures [char::worst [list $first $second]]] [figures [char::worst [list $second $first]]]
} -result {{0.031 0.024 0.052 0.041 0.0036 -0.0009 0.0018 0.0017} {0.031 0.024 0.052 0.041 0.0036 -0.0009 0.0018 0.0017}}

# Bends and indexes

test char-bent-1 {a miss past both 5% and 2 ps is a bend, above or below the line} -body {
    list [char::bent 0.2106 0.1 0.3 0.5] [char::bent 0.1894 0.1 0.3 0.5] [char::bent 0.0121 0.01 0.01 0.5]
} -result {1 1 1}

test char-bent-2 {a miss within 5% is no bend, though it is past 2 ps} -body {
    list [char::bent 0.2104 0.1 0.3 0.5] [char::bent 0.1906 0.1 0.3 0.5]
} -result {0 0}

test char-bent-3 {a miss within 2 ps is no bend, though it is past 5%} -body {
    list [char::bent 0.0119 0.01 0.01 0.5] [char::bent 0.0081 0.01 0.01 0.5]
} -result {0 0}

set slews [char::candidates [dict get $tt slews]]
set loads [char::candidates [dict get $tt loads]]

# Tables linear in slew and load, which Liberty's interpolation meets exactly
proc flat_grid {} {
    set grid {}
    foreach slew $::slews i [lsearch -all $::slews *] {
        foreach load $::loads j [lsearch -all $::loads *] {
            dict set grid $i,$j [dict create \
                cell_rise [expr {0.02 + 0.6 * $slew + 4.0 * $load}] \
                cell_fall [expr {0.015 + 0.4 * $slew + 3.0 * $load}] \
                rise_transition [expr {0.01 + 0.2 * $slew + 8.0 * $load}] \
                fall_transition [expr {0.008 + 0.15 * $slew + 6.0 * $load}]]
        }
    }
    return $grid
}

proc bend {grid i j table miss} {
    dict set grid $i,$j $table [expr {[dict get $grid $i,$j $table] + $miss}]
    return $grid
}

test char-choose-1 {a flat grid keeps the kit's seven and no midpoint} -body {
    char::choose_index [flat_grid] $slews $loads
} -result {{0 2 4 6 8 10 12} {0 2 4 6 8 10 12}}

test char-choose-2 {a slew midpoint past both limits is kept, one within 5% is not} -body {
    set grid [flat_grid]
    # about 0.046 ns at the point, so 5% is past 2 ps
    set value [dict get $grid 3,4 cell_rise]
    list [lindex [char::choose_index [bend $grid 3 4 cell_rise 0.0030] $slews $loads] 0] \
        [lindex [char::choose_index [bend $grid 3 4 cell_rise 0.0024] $slews $loads] 0] \
        [expr {0.05 * $value > 0.002}]
} -result {{0 2 3 4 6 8 10 12} {0 2 4 6 8 10 12} 1}

test char-choose-3 {a slew midpoint within 2 ps is not kept, though past 5%} -body {
    set grid [flat_grid]
    # about 0.028 ns at the point, so 2 ps is past 5%
    set value [dict get $grid 1,0 cell_fall]
    list [lindex [char::choose_index [bend $grid 1 0 cell_fall 0.0021] $slews $loads] 0] \
        [lindex [char::choose_index [bend $grid 1 0 cell_fall 0.0019] $slews $loads] 0] \
        [expr {0.05 * $value < 0.0019}]
} -result {{0 1 2 4 6 8 10 12} {0 2 4 6 8 10 12} 1}

test char-choose-4 {a grid where only one load midpoint bends keeps exactly that one} -body {
    char::choose_index [bend [flat_grid] 6 7 rise_transition 0.01] $slews $loads
} -result {{0 2 4 6 8 10 12} {0 2 4 6 7 8 10 12}}

test char-choose-5 {midpoints come back sorted, among the kit's seven} -body {
    # Rows 11 and 1 rise as a whole, so only their slew midpoints bend; the
    # load midpoint 9 bends on row 11 alone, which is checked once 11 is kept.
    set grid [flat_grid]
    foreach i {11 1} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set grid [bend $grid $i $j cell_rise 0.2]
        }
    }
    char::choose_index [bend $grid 11 9 fall_transition 0.2] $slews $loads
} -result {{0 1 2 4 6 8 10 11 12} {0 2 4 6 8 9 10 12}}

# Centres of cells

test char-choose-6 {a centre past both limits keeps its slew and load, one within 5% keeps neither} -body {
    set grid [flat_grid]
    # about 0.092 ns at the centre, so 5% is past 2 ps
    set value [dict get $grid 5,5 cell_rise]
    list [char::choose_index [bend $grid 5 5 cell_rise 0.0050] $slews $loads] \
        [char::choose_index [bend $grid 5 5 cell_rise 0.0046] $slews $loads] \
        [expr {0.05 * $value > 0.002}]
} -result {{{0 2 4 5 6 8 10 12} {0 2 4 5 6 8 10 12}} {{0 2 4 6 8 10 12} {0 2 4 6 8 10 12}} 1}

test char-choose-7 {a centre past 2 ps keeps its slew and load, one within 2 ps keeps neither, though past 5%} -body {
    set grid [flat_grid]
    # about 0.024 ns at the centre, so 2 ps is past 5%
    set value [dict get $grid 1,1 cell_fall]
    list [char::choose_index [bend $grid 1 1 cell_fall 0.0021] $slews $loads] \
        [char::choose_index [bend $grid 1 1 cell_fall 0.0019] $slews $loads] \
        [expr {0.05 * $value < 0.0019}]
} -result {{{0 1 2 4 6 8 10 12} {0 1 2 4 6 8 10 12}} {{0 2 4 6 8 10 12} {0 2 4 6 8 10 12}} 1}

test char-choose-8 {a centre above the plane and one below are both kept} -body {
    list [char::choose_index [bend [flat_grid] 5 5 cell_rise 0.006] $slews $loads] \
        [char::choose_index [bend [flat_grid] 5 5 cell_rise -0.006] $slews $loads]
} -result {{{0 2 4 5 6 8 10 12} {0 2 4 5 6 8 10 12}} {{0 2 4 5 6 8 10 12} {0 2 4 5 6 8 10 12}}}

test char-choose-9 {a centre that bends in one table alone is kept, for each table} -body {
    set results {}
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        lappend results [char::choose_index [bend [flat_grid] 7 3 $table 0.01] $slews $loads]
    }
    lsort -unique $results
} -result {{{0 2 4 6 7 8 10 12} {0 2 3 4 6 8 10 12}}}

test char-choose-10 {a row kept for its centre brings in a load midpoint on the next pass} -body {
    # On row 5, 5,8 sits 5 ps above the plane and 5,9 sits 7 ps below it,
    # each within 5% of about 0.12 ns and 0.17 ns. Along the row, 5,9 is
    # 10 ps under the line from 5,8 to 5,10, which is past the limit.
    set grid [bend [bend [flat_grid] 5 8 cell_fall 0.005] 5 9 cell_fall -0.007]
    list [char::choose_index $grid $slews $loads] \
        [char::choose_index [bend $grid 5 5 cell_rise 0.01] $slews $loads]
} -result {{{0 2 4 6 8 10 12} {0 2 4 6 8 10 12}} {{0 2 4 5 6 8 10 12} {0 2 4 5 6 8 9 10 12}}}

test char-choose-11 {two centres with unequal misses are both kept, in either order} -body {
    set first [bend [bend [flat_grid] 3 3 cell_rise 0.03] 9 9 cell_rise 0.06]
    set second [bend [bend [flat_grid] 3 3 cell_rise 0.06] 9 9 cell_rise 0.03]
    list [char::choose_index $first $slews $loads] [char::choose_index $second $slews $loads]
} -result {{{0 2 3 4 6 8 9 10 12} {0 2 3 4 6 8 9 10 12}} {{0 2 3 4 6 8 9 10 12} {0 2 3 4 6 8 9 10 12}}}

test char-choose-12 {a centre missing from the grid, or not a number, fails} -body {
    set grid [flat_grid]
    set no_point [dict remove $grid 5,5]
    set no_table $grid
    dict unset no_table 5,5 fall_transition
    set garbled [dict replace $grid 5,5 [dict replace [dict get $grid 5,5] cell_fall 0.06x]]
    list [outcome {char::choose_index $no_point $slews $loads}] \
        [outcome {char::choose_index $no_table $slews $loads}] \
        [outcome {char::choose_index $garbled $slews $loads}]
} -result {{1 {the grid has no cell_rise at point 5,5}} {1 {the grid has no fall_transition at point 5,5}} {1 {cell_fall at point 5,5 reads '0.06x', not a number}}}

# Maximum capacitance

# A grid from rows of {rise_transition fall_transition} lists, one per load
proc transition_grid {rows} {
    set grid {}
    foreach row $rows i [lsearch -all $rows *] {
        lassign $row rises falls
        foreach rise $rises fall $falls j [lsearch -all $rises *] {
            dict set grid $i,$j [dict create rise_transition $rise fall_transition $fall]
        }
    }
    return $grid
}

set transition_slews {0.01 0.1 1.0 2.0}
set transition_loads {0.01 0.02 0.04 0.08}

test char-maxcap-1 {1.5 ns is crossed between the second and third loads} -body {
    # Worst over the slews up to 1.5 ns: 0.5, 1.0 (a fall), 2.0 (a rise) and
    # 4.0 ns; the 2 ns slew is past 1.5 ns and left out. 0.02 + 0.02 * (1.5 -
    # 1.0) / (2.0 - 1.0) = 0.03 pF.
    set grid [transition_grid {
        {{0.1 0.2 0.4 0.8} {0.1 0.2 0.4 0.8}}
        {{0.2 0.4 2.0 1.6} {0.2 0.3 0.6 1.2}}
        {{0.5 0.8 1.2 4.0} {0.4 1.0 1.6 2.4}}
        {{3.0 3.0 3.0 5.0} {3.0 3.0 3.0 5.0}}
    }]
    format %.6g [char::max_capacitance $grid $transition_slews $transition_loads {0 1 2 3} {0 1 2 3} 1.5]
} -result 0.03

test char-maxcap-2 {with nothing past 1.5 ns, the last load} -body {
    set grid [transition_grid {
        {{0.1 0.2 0.4 0.8} {0.1 0.2 0.4 0.8}}
        {{0.2 0.3 0.6 1.2} {0.2 0.3 0.6 1.2}}
        {{0.4 0.6 0.9 1.4} {0.4 0.6 0.9 1.5}}
        {{3.0 3.0 3.0 5.0} {3.0 3.0 3.0 5.0}}
    }]
    char::max_capacitance $grid $transition_slews $transition_loads {0 1 2 3} {0 1 2 3} 1.5
} -result 0.08

test char-maxcap-3 {past 1.5 ns at the smallest load fails} -body {
    set grid [transition_grid {
        {{0.1 0.2 0.4 0.8} {0.1 0.2 0.4 0.8}}
        {{0.2 0.3 0.6 1.2} {0.2 0.3 0.6 1.2}}
        {{0.4 0.6 0.9 1.4} {1.6 1.8 2.0 2.4}}
        {{3.0 3.0 3.0 5.0} {3.0 3.0 3.0 5.0}}
    }]
    outcome {char::max_capacitance $grid $transition_slews $transition_loads {0 1 2 3} {0 1 2 3} 1.5}
} -result {1 {the output transition exceeds 1.5 ns at the smallest load}}

# Logic

test char-logic-1 {each operator over its truth table} -body {
    set values {}
    foreach function {!A A&B A|B A^B (A)} {
        foreach a {0 1} {
            foreach b {0 1} {
                lappend values [char::evaluate $function [list A $a B $b]]
            }
        }
    }
    set values
} -result {1 1 0 0 0 0 0 1 0 1 1 1 0 1 1 0 0 0 1 1}

# Liberty's order: inversion, then XOR, then AND, then OR
test char-logic-2 {precedence and parentheses} -body {
    list [char::evaluate {A|B&C} {A 1 B 0 C 0}] \
        [char::evaluate {(A|B)&C} {A 1 B 0 C 0}] \
        [char::evaluate {!A&B} {A 0 B 0}] \
        [char::evaluate {!(A&B)} {A 0 B 0}] \
        [char::evaluate {A^B&C} {A 1 B 0 C 0}] \
        [char::evaluate {A^(B&C)} {A 1 B 0 C 0}] \
        [char::evaluate {!(A & (B | !C))} {A 1 B 0 C 1}]
} -result {1 0 0 1 0 1 1}

test char-logic-3 {a pin with no level fails} -body {
    outcome {char::evaluate {A&C} {A 1 B 0}}
} -result {1 {function 'A&C' names a pin with no level in {A 1 B 0}}}

test char-logic-4 {an operator outside the set fails} -body {
    outcome {char::evaluate {A+B} {A 1 B 0}}
} -result {1 {function 'A+B' holds an operator outside ! & | ^}}

test char-logic-5 {the table's arcs pass their side-state check} -body {
    set senses {}
    dict for {cell spec} [dict filter $char::cells script {cell spec} {expr {[dict get $spec kind] eq "logic"}}] {
        foreach arc [dict get $spec arcs] {
            lappend senses [char::check_sides $cell [dict get $spec function] [dict get $spec inputs] \
                [dict get $arc pin] [dict get $arc side]]
        }
    }
    set senses
} -result {negative_unate negative_unate negative_unate negative_unate negative_unate negative_unate}

test char-logic-6 {a side state that the table omits fails} -body {
    outcome {char::check_sides case_ao21 {A&(B|C)} {A B C} A {{B 1 C 0}}}
} -result {1 {case_ao21: arc A: side state {B 0 C 1} passes A but the table omits it}}

test char-logic-7 {a side state that does not pass the pin fails} -body {
    outcome {char::check_sides icdr_nand2_1 {!(A&B)} {A B} A {{B 0}}}
} -result {1 {icdr_nand2_1: arc A: side state {B 0} does not pass A to the output}}

test char-logic-8 {a side state that leaves an input with no level fails} -body {
    outcome {char::check_sides icdr_nand2_1 {!(A&B)} {A B} A {{}}}
} -result {1 {icdr_nand2_1: arc A: side state {} must give a level to every other input}}

test char-logic-9 {a non-unate arc fails} -body {
    outcome {char::check_sides case_xor2 {A^B} {A B} A {{B 0} {B 1}}}
} -result {1 {arc from A is not unate under 'A^B': non-unate arcs are not supported}}

test char-logic-10 {side states match whatever the order of the inputs} -body {
    list [char::check_sides case_nand3 {!(A&B&C)} {C B A} A {{B 1 C 1}}] \
        [char::check_sides case_nand3 {!(A&B&C)} {C B A} A {{C 1 B 1}}]
} -result {negative_unate negative_unate}

# Command line

# Runs char::main with ICDR_JOBS at JOBS and no netlists, so any deck fails
proc main_with_jobs {jobs} {
    set saved [array get ::env ICDR_JOBS]
    set ::env(ICDR_JOBS) $jobs
    file delete -force [file join $::work jobs]
    try {
        set result [outcome {char::main [list -cells icdr_inv_1 -corners tt_025C_1v80 \
            -netlists [file join $::work absent] -runs [file join $::work jobs]]}]
    } finally {
        unset ::env(ICDR_JOBS)
        array set ::env $saved
    }
    lappend result [file exists [file join $::work jobs]]
}

test char-main-1 {ICDR_JOBS of 0 fails before any deck} -body {
    main_with_jobs 0
} -result {1 {ICDR_JOBS must be a whole number of workers, not '0'} 0}

test char-main-2 {ICDR_JOBS of x fails} -body {
    main_with_jobs x
} -result {1 {ICDR_JOBS must be a whole number of workers, not 'x'} 0}

test char-main-3 {ICDR_JOBS of 2.5 fails} -body {
    main_with_jobs 2.5
} -result {1 {ICDR_JOBS must be a whole number of workers, not '2.5'} 0}

test char-main-4 {an unknown cell fails} -body {
    outcome {char::main {-cells icdr_nor2_1}}
} -result {1 {no cell icdr_nor2_1 in the table}}

test char-main-5 {an unknown corner fails} -body {
    outcome {char::main {-cells icdr_inv_1 -corners ff_n40C_1v95}}
} -result {1 {no corner ff_n40C_1v95 in the table}}

# Area

test char-area-1 {SIZE 1.380 BY 2.720 gives 3.7536} -body {
    format %.10g [char::lef_area $cases/area.lef icdr_inv_1]
} -result 3.7536

test char-area-2 {a LEF with no SIZE line fails} -body {
    outcome {char::lef_area $cases/no_size.lef icdr_inv_1}
} -result {1 {icdr_inv_1: tests/cases/char/no_size.lef has no SIZE line}}

test char-area-3 {a missing LEF fails} -body {
    outcome {char::lef_area $cases/absent.lef icdr_inv_1}
} -result {1 {icdr_inv_1: no LEF at tests/cases/char/absent.lef for the area}}

# Liberty, read back through specify.tcl. Each value's tenths digit names
# its table, its hundredths digit its slew and its thousandths its load.

set liberty_tables {
    cell_rise {{0.011 0.012 0.013} {0.021 0.022 0.023}}
    cell_fall {{0.111 0.112 0.113} {0.121 0.122 0.123}}
    rise_transition {{0.211 0.212 0.213} {0.221 0.222 0.223}}
    fall_transition {{0.311 0.312 0.313} {0.321 0.322 0.323}}
    rise_power {{0.411 0.412 0.413} {0.421 0.422 0.423}}
    fall_power {{0.511 0.512 0.513} {0.521 0.522 0.523}}
}
set liberty_cell [dict create name icdr_inv_1 spec $inv area 3.7536 \
    leakage {A=0 {{A 0} 1.25 6.944444e-10} A=1 {{A 1} 0.5 2.777778e-10}} \
    pins {A {0.0021 0.0019}} max_capacitance 0.15 \
    arcs [list [dict create pin A sense negative_unate slews {0.01 0.1} loads {0.001 0.01 0.1} \
        tables $liberty_tables]]]
set liberty_path [file join $work icdrowse__tt_025C_1v80.lib]
set handle [open $liberty_path w]
puts -nonewline $handle [char::liberty_text tt_025C_1v80 $tt [list $liberty_cell]]
close $handle
set library [specify::read_liberty $liberty_path]
set liberty_inv [specify::find_cell $library icdr_inv_1]

proc pin_group {name} {
    foreach pin [specify::children $::liberty_inv pin] {
        if {[dict get $pin arguments] eq $name} {
            return $pin
        }
    }
    error "no pin $name"
}

test char-liberty-1 {timing tables read back with slews as rows and loads as columns} -body {
    set timing [lindex [specify::children [pin_group Y] timing] 0]
    set templates [specify::templates $library]
    lmap name {cell_rise cell_fall rise_transition fall_transition} {
        lassign [specify::table [lindex [specify::children $timing $name] 0] $templates] slews loads rows
        expr {$slews eq {0.01 0.1} && $loads eq {0.001 0.01 0.1} && $rows eq [dict get $liberty_tables $name]}
    }
} -result {1 1 1 1}

test char-liberty-2 {the arc's rise and fall at three corners of the table} -body {
    list [specify::arcs $library icdr_inv_1 0.1 0.1] [specify::arcs $library icdr_inv_1 0.01 0.1] \
        [specify::arcs $library icdr_inv_1 0.1 0.001]
} -result {{{A Y 0.023 0.123}} {{A Y 0.013 0.113}} {{A Y 0.021 0.121}}}

test char-liberty-3 {energy tables read back in the same order} -body {
    set power [lindex [specify::children [pin_group Y] internal_power] 0]
    lmap name {rise_power fall_power} {
        set table [lindex [specify::children $power $name] 0]
        set rows [lmap text [specify::strings $table values] {specify::numbers $text values}]
        list [specify::index $table index_1] [specify::index $table index_2] $rows
    }
} -result {{{0.01 0.1} {0.001 0.01 0.1} {{0.411 0.412 0.413} {0.421 0.422 0.423}}} {{0.01 0.1} {0.001 0.01 0.1} {{0.511 0.512 0.513} {0.521 0.522 0.523}}}}

test char-liberty-4 {capacitance, leakage, area and sense keep their sides} -body {
    set input [pin_group A]
    set output [pin_group Y]
    set leakages [lmap group [specify::children $liberty_inv leakage_power] {
        list [specify::attribute $group when] [specify::attribute $group value]
    }]
    list [specify::attribute $input rise_capacitance] [specify::attribute $input fall_capacitance] \
        [specify::attribute $input capacitance] $leakages \
        [specify::attribute $liberty_inv cell_leakage_power] [specify::attribute $liberty_inv area] \
        [specify::attribute $output max_capacitance] [specify::attribute $output function] \
        [specify::attribute [lindex [specify::children $output timing] 0] timing_sense]
} -result {0.0021 0.0019 0.002 {{!A 1.25} {A 0.5}} 0.875 3.7536 0.15 !A negative_unate}

# Power cells

set cr_sw [dict get $char::cells icdr_cr_sw_4]
set llcr_sw [dict get $char::cells icdr_llcr_sw_4]
set tap [dict get $char::cells icdr_tap_aon]

test char-power-ports-1 {a switch's ports in the netlist's order} -body {
    char::power_ports icdr_llcr_sw_4 $llcr_sw $cases/llcr_sw.spice
} -result {DROWSY SLEEPB VG VDD VNB VPB VSS VVDD VVSS}

test char-power-ports-2 {a netlist without a pin of the table fails} -body {
    outcome {char::power_ports icdr_llcr_sw_4 $llcr_sw $cases/llcr_sw_no_vvdd.spice}
} -result {1 {icdr_llcr_sw_4: the table's pin VVDD is no port of tests/cases/char/llcr_sw_no_vvdd.spice}}

test char-power-ports-3 {a netlist port that the table lacks fails} -body {
    outcome {char::power_ports icdr_llcr_sw_4 $llcr_sw $cases/llcr_sw_sleep.spice}
} -result {1 {icdr_llcr_sw_4: port SLEEP of tests/cases/char/llcr_sw_sleep.spice is no pg pin or pin of the table}}

test char-power-ports-4 {the tap has no deck, but a missing netlist still fails} -body {
    outcome {char::power_decks icdr_tap_aon $tap tt_025C_1v80 $tt $cases/absent.spice $work}
} -result {1 {icdr_tap_aon: no netlist at tests/cases/char/absent.spice (run signoff extract first)}}

test char-power-deck-1 {each pin swings alone while the others hold their active-mode levels} -body {
    set deck [char::capacitance_deck icdr_llcr_sw_4 $llcr_sw tt_025C_1v80 $tt $cases/llcr_sw.spice]
    set lines [lsearch -all -inline -regexp [split [dict get $deck text] \n] {^(V|\* pin|alter)}]
    list [dict get $deck pins] [lmap line $lines {regsub { [0-9.]+n [0-9.]+n [0-9.]+n [0-9.]+n [0-9.]+n \]$} $line { ]}}]
} -result {{0 DROWSY 1 SLEEPB 2 VG} {{VDROWSY DROWSY 0 pulse(0 0 1n 0.1n 0.1n 1n 10n)} {VSLEEPB SLEEPB 0 pulse(0 0 1n 0.1n 0.1n 1n 10n)} {VVG VG 0 pulse(1.8 1.8 1n 0.1n 0.1n 1n 10n)} {VVDD VDD 0 1.8} {VVNB VNB 0 0} {VVPB VPB 0 1.8} {VVSS VSS 0 0} {VVVDD VVDD 0 1.8} {VVVSS VVSS 0 0} {* pin DROWSY} {alter @vdrowsy[pulse] = [ 0 1.8 ]} {alter @vsleepb[pulse] = [ 0 0 ]} {alter @vvg[pulse] = [ 1.8 1.8 ]} {* pin SLEEPB} {alter @vdrowsy[pulse] = [ 0 0 ]} {alter @vsleepb[pulse] = [ 0 1.8 ]} {alter @vvg[pulse] = [ 1.8 1.8 ]} {* pin VG} {alter @vdrowsy[pulse] = [ 0 0 ]} {alter @vsleepb[pulse] = [ 0 0 ]} {alter @vvg[pulse] = [ 0 1.8 ]}}}

test char-power-deck-2 {the ramp is the kit's third slew over 0.6, then 2 ns to settle and a 0.25 ns tail} -body {
    set deck [char::capacitance_deck icdr_cr_sw_4 $cr_sw tt_025C_1v80 $tt $cases/power/icdr_cr_sw_4.spice]
    set text [dict get $deck text]
    list [dict get $deck slew] [regexp -inline {alter @vvg\[pulse\] = \[ 0 1.8 [^\n]*} $text] \
        [regexp -all -inline {meas tran c1_\S+ integ i\(vvg\) from=\S+ to=\S+} $text]
} -result {0.0531329 {{alter @vvg[pulse] = [ 0 1.8 0.1n 0.0885548n 0.0885548n 2n 8.35422n ]}} {{meas tran c1_q1 integ i(vvg) from=0.1n to=2.18855n} {meas tran c1_q2 integ i(vvg) from=2.18855n to=4.2771n} {meas tran c1_r1 integ i(vvg) from=1.93855n to=2.18855n} {meas tran c1_r2 integ i(vvg) from=4.0271n to=4.2771n}}}

set capacitance_deck [dict create kind capacitance label "icdr_cr_sw_4 pin capacitance at tt_025C_1v80" \
    pins {0 DROWSY 1 VG} tail 0.25]
set capacitance_names {c0_q1 c0_q2 c0_r1 c0_r2 c1_q1 c1_q2 c1_r1 c1_r2}

proc capacitance_log {name} {
    outcome {char::parse_log [file_text $::cases/$name.log] $::capacitance_names \
        [list char::describe $::capacitance_deck]}
}

test char-power-log-1 {a clean log gives each pin's rise and fall, 1.8e-15 C over 1.8 V being 1 fF} -body {
    lassign [capacitance_log capacitance] status values
    list $status [char::pin_capacitances icdr_cr_sw_4 tt_025C_1v80 $tt $capacitance_deck $values]
} -result {0 {DROWSY {0.001 0.001} VG {0.01 0.01}}}

test char-power-log-2 {a missing value names its pin} -body {
    capacitance_log capacitance_missing
} -result {1 {icdr_cr_sw_4 pin capacitance at tt_025C_1v80: pin VG: measure c1_r2 is missing}}

test char-power-log-3 {a garbled value names its pin} -body {
    capacitance_log capacitance_garbled
} -result {1 {icdr_cr_sw_4 pin capacitance at tt_025C_1v80: pin VG: measure c1_q1 reads '-1.8.0e-14', not a number}}

set capacitance_values {
    c0_q1 -1.8e-15 c0_q2 1.8e-15 c0_r1 0 c0_r2 0
    c1_q1 -1.8e-14 c1_q2 1.8e-14 c1_r1 0 c1_r2 0
}

proc capacitances {changes} {
    outcome {char::pin_capacitances icdr_cr_sw_4 tt_025C_1v80 $::tt $::capacitance_deck \
        [dict merge $::capacitance_values $changes]}
}

# status of the first, then status and message of the second
proc capacitance_inside_past {inside past} {
    list [lindex [capacitances $inside] 0] {*}[capacitances $past]
}

set vg_where "icdr_cr_sw_4 pin VG at tt_025C_1v80"

test char-power-limit-1 {a capacitance just above 0 passes, just below fails, rise and fall} -body {
    concat [capacitance_inside_past {c1_q1 -1e-21} {c1_q1 1e-21}] \
        [capacitance_inside_past {c1_q2 1e-21} {c1_q2 -1e-21}]
} -result [list 0 1 "$vg_where: rise capacitance is -5.556e-10 pF, outside (0, 0.1) pF" \
    0 1 "$vg_where: fall capacitance is -5.556e-10 pF, outside (0, 0.1) pF"]

test char-power-limit-2 {0.0999 pF passes, 0.1001 pF fails, rise and fall} -body {
    concat [capacitance_inside_past {c1_q1 -0.17982e-12} {c1_q1 -0.18018e-12}] \
        [capacitance_inside_past {c1_q2 0.17982e-12} {c1_q2 0.18018e-12}]
} -result [list 0 1 "$vg_where: rise capacitance is 0.1001 pF, outside (0, 0.1) pF" \
    0 1 "$vg_where: fall capacitance is 0.1001 pF, outside (0, 0.1) pF"]

test char-power-limit-3 {a tail of 0.99% of the charge passes, 1.01% fails, either sign} -body {
    concat [capacitance_inside_past {c1_r1 -1.782e-16} {c1_r1 -1.818e-16}] \
        [capacitance_inside_past {c1_r2 -1.782e-16} {c1_r2 -1.818e-16}] \
        [capacitance_inside_past {c1_r2 1.782e-16} {c1_r2 1.818e-16}]
} -result [list 0 1 "$vg_where: the last 0.25 ns of the rise half carry 1.01% of its charge, more than 1% (the pin did not settle)" \
    0 1 "$vg_where: the last 0.25 ns of the fall half carry 1.01% of its charge, more than 1% (the pin did not settle)" \
    0 1 "$vg_where: the last 0.25 ns of the fall half carry 1.01% of its charge, more than 1% (the pin did not settle)"]

proc assemble_power {cell views decks values} {
    outcome {char::assemble_power $cell [dict get $::char::cells $cell] tt_025C_1v80 $::tt $decks $values $views}
}

set assembled_deck [dict merge $capacitance_deck {cell icdr_cr_sw_4 corner tt_025C_1v80}]

test char-power-assemble-1 {a switch gets its area and capacitances, and no arc or leakage} -body {
    lassign [assemble_power icdr_cr_sw_4 $cases/power [list $assembled_deck] [list 0 $capacitance_values]] \
        status result
    list $status [format %.6g [dict get $result area]] [dict get $result pins] [dict get $result arcs] \
        [dict get $result leakage]
} -result {0 15.0144 {DROWSY {0.001 0.001} VG {0.01 0.01}} {} {}}

test char-power-assemble-2 {a switch without its LEF fails} -body {
    assemble_power icdr_cr_sw_4 $cases/absent [list $assembled_deck] [list 0 $capacitance_values]
} -result {1 {icdr_cr_sw_4: no LEF at tests/cases/char/absent/icdr_cr_sw_4/icdr_cr_sw_4.lef for the area}}

test char-power-assemble-3 {a switch whose LEF lost its height fails} -body {
    assemble_power icdr_cr_sw_4 $cases/garbled_views [list $assembled_deck] [list 0 $capacitance_values]
} -result {1 {icdr_cr_sw_4: tests/cases/char/garbled_views/icdr_cr_sw_4/icdr_cr_sw_4.lef has no SIZE line}}

test char-power-assemble-4 {a switch with no capacitance deck fails} -body {
    assemble_power icdr_cr_sw_4 $cases/power {} {}
} -result {1 {icdr_cr_sw_4 at tt_025C_1v80: no capacitance deck}}

# Power cells in Liberty

set llcr_result [dict create name icdr_llcr_sw_4 spec $llcr_sw area 9.2 arcs {} probes {} leakage {} \
    pins {DROWSY {0.0006 0.0007} SLEEPB {0.036 0.038} VG {0.012 0.013}}]
set tap_result [dict create name icdr_tap_aon spec $tap area 2.5024 arcs {} probes {} leakage {} pins {}]
set power_path [file join $work power.lib]
set handle [open $power_path w]
puts -nonewline $handle [char::liberty_text tt_025C_1v80 $tt [list $liberty_cell $llcr_result $tap_result]]
close $handle
set power_library [specify::read_liberty $power_path]

proc group_named {parent kind name} {
    foreach group [specify::children $parent $kind] {
        if {[dict get $group arguments] eq $name} {
            return $group
        }
    }
    error "no $kind $name"
}

test char-power-liberty-1 {the logic cells' text is unchanged; a power cell adds its supplies and its cell} -body {
    set alone [split [char::liberty_text tt_025C_1v80 $tt [list $liberty_cell]] \n]
    set both [split [char::liberty_text tt_025C_1v80 $tt [list $liberty_cell $llcr_result $tap_result]] \n]
    # the added lines, in order, and the rest compared with the logic cell's library
    set start [lsearch -exact $both "    cell (\"icdr_llcr_sw_4\") \{"]
    set added [lrange $both $start-1 end-2]
    set kept [concat [lrange $both 0 $start-2] [lrange $both end-1 end]]
    set maps [lsearch -all -inline -regexp $kept {voltage_map \("(VDD|VSS|VVDD|VVSS)"}]
    set kept [lsearch -all -inline -not -regexp $kept {voltage_map \("(VDD|VSS|VVDD|VVSS)"}]
    list [expr {$kept eq $alone}] $maps [lindex $added 0] [lindex $added 1] \
        [llength [lsearch -all $added {    cell (*}]]
} -result [list 1 {{    voltage_map ("VDD", 1.8);} {    voltage_map ("VSS", 0.0);} {    voltage_map ("VVDD", 1.8);} {    voltage_map ("VVSS", 0.0);}} {} "    cell (\"icdr_llcr_sw_4\") \{" 2]

test char-power-liberty-2 {the LLCR switch's pg pins and their switch attributes read back} -body {
    set cell [specify::find_cell $power_library icdr_llcr_sw_4]
    set pg_pins {}
    foreach group [specify::children $cell pg_pin] {
        set entry [list [dict get $group arguments]]
        foreach name {pg_type voltage_name related_bias_pin physical_connection direction switch_function pg_function} {
            set value [specify::attribute $group $name]
            if {$value ne ""} {
                lappend entry $name $value
            }
        }
        lappend pg_pins $entry
    }
    list [specify::attribute $cell area] [specify::attribute $cell switch_cell_type] $pg_pins
} -result {9.2 coarse_grain {{VDD pg_type primary_power voltage_name VDD related_bias_pin VPB} {VNB pg_type pwell voltage_name VNB physical_connection device_layer} {VPB pg_type nwell voltage_name VPB physical_connection device_layer} {VSS pg_type primary_ground voltage_name VSS related_bias_pin VNB} {VVDD pg_type internal_power voltage_name VVDD direction output switch_function SLEEPB pg_function VDD} {VVSS pg_type internal_ground voltage_name VVSS direction output switch_function !VG pg_function VSS}}}

test char-power-liberty-3 {the LLCR switch's pins keep their capacitances, directions and supplies} -body {
    set cell [specify::find_cell $power_library icdr_llcr_sw_4]
    lmap group [specify::children $cell pin] {
        set entry [list [dict get $group arguments]]
        foreach name {direction switch_pin capacitance rise_capacitance fall_capacitance
                related_power_pin related_ground_pin function timing} {
            lappend entry [specify::attribute $group $name]
        }
        set entry
    }
} -result {{DROWSY input {} 0.00065 0.0006 0.0007 VDD VSS {} {}} {SLEEPB input true 0.037 0.036 0.038 VDD VSS {} {}} {VG inout true 0.0125 0.012 0.013 VDD VSS {} {}}}

test char-power-liberty-4 {the tap's whole text} -body {
    set lines [split [char::liberty_text tt_025C_1v80 $tt [list $tap_result]] \n]
    join [lrange $lines [lsearch -exact $lines "    cell (\"icdr_tap_aon\") \{"] end-2] \n
} -result {    cell ("icdr_tap_aon") {
        area : 2.5024;
        pg_pin ("VDD") {
            pg_type : primary_power;
            voltage_name : "VDD";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VSS") {
            pg_type : primary_ground;
            voltage_name : "VSS";
        }
    }}

test char-power-liberty-5 {a switch that turns off on a pin it lacks fails} -body {
    set spec [dict set cr_sw pg_pins VVSS switch_function !VGATE]
    outcome {char::power_cell_text [dict merge $llcr_result [list name icdr_cr_sw_4 spec $spec \
        pins {DROWSY {0.0006 0.0007} VG {0.012 0.013}}]]}
} -result {1 {icdr_cr_sw_4: VVSS turns off on VGATE, which is no pin of the cell}}

test char-power-liberty-6 {a signal pin with two primary powers to choose from fails} -body {
    set spec [dict set tap pins {SENSE {direction input level 0}}]
    outcome {char::power_cell_text [dict merge $tap_result [list spec $spec pins {SENSE {0.001 0.001}}]]}
} -result {1 {icdr_tap_aon: pin SENSE needs exactly one primary_power pg pin}}

test char-power-liberty-7 {two cells that give one supply two levels fail} -body {
    set spec [dict set tap pg_pins VDD level 0]
    outcome {char::power_voltages [list $llcr_result [dict merge $tap_result [list spec $spec]]]}
} -result {1 {icdr_tap_aon: VDD at level 0, another cell has it at 1}}

# One real run of a switch and the tap, on plain capacitors. The current
# into a plain capacitor steps at the ramp's start, and the integral misses
# about half a time step of it, so the rise reads 0.1% low. An extracted
# gate's current rises through its wiring and reads within 0.01%.

test char-power-run-1 {1 fF on DROWSY and 10 fF on VG come back from ngspice within 0.5%} -body {
    set saved [array get ::env ICDR_JOBS]
    set ::env(ICDR_JOBS) 2
    file delete -force [file join $work power_runs] [file join $work power_lib]
    try {
        char::main [list -cells {icdr_cr_sw_4 icdr_tap_aon} -corners tt_025C_1v80 \
            -netlists $cases/power -views $cases/power -runs [file join $work power_runs] \
            -out [file join $work power_lib]]
    } finally {
        unset -nocomplain ::env(ICDR_JOBS)
        array set ::env $saved
    }
    set library [specify::read_liberty [file join $work power_lib icdrowse__tt_025C_1v80.lib]]
    set cell [specify::find_cell $library icdr_cr_sw_4]
    set figures {}
    foreach pin {DROWSY VG} want {0.001 0.01} {
        set group [group_named $cell pin $pin]
        foreach name {rise_capacitance fall_capacitance} {
            lappend figures $pin $name [expr {abs([specify::attribute $group $name] / $want - 1) < 0.005}]
        }
    }
    list $figures [specify::attribute [specify::find_cell $library icdr_tap_aon] area] \
        [llength [specify::children [specify::find_cell $library icdr_tap_aon] pin]]
} -result {{DROWSY rise_capacitance 1 DROWSY fall_capacitance 1 VG rise_capacitance 1 VG fall_capacitance 1} 2.5024 0}

cleanupTests
