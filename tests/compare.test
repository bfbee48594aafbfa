# The kit comparison page, on the made-up summary and Liberty in
# tests/cases/compare

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char compare.tcl]

set cases tests/cases/compare
set work [file join build tests compare]
file mkdir $work

set run_facts {-date 2026-12-19 -signoff 1.6c -closing "char: 20 decks on 8 workers in 93.1 s"}

proc file_bytes {path} {
    set handle [open $path r]
    fconfigure $handle -translation binary
    set bytes [read $handle]
    close $handle
    return $bytes
}

# {exit_code message output_written} of one run on the made-up inputs;
# options in ARGS take the place of the defaults
proc run {summary output args} {
    file delete $output
    set status [catch {
        exec [info nameofexecutable] char/compare.tcl -summary $summary \
            -kit $::cases/kit -views $::cases/views -corners tt_025C_1v80 \
            {*}$::run_facts {*}$args -out $output 2>@1
    } message options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code [lindex $error 2]
        regsub {\n?child process exited abnormally$} $message {} message
    }
    return [list $code $message [file exists $output]]
}

# The made-up summary with one change, written into the work folder
proc variant {name from to} {
    set text [file_bytes $::cases/compare.tsv]
    if {[string first $from $text] < 0} {
        error "variant $name: '$from' is not in the summary"
    }
    set path [file join $::work $name.tsv]
    set handle [open $path w]
    fconfigure $handle -translation binary
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

proc kit_inverter {} {
    set library [compare::read_kit $::cases/kit/sky130_fd_sc_hd__tt_025C_1v80.lib \
        {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}]
    return [compare::kit_cell $library sky130_fd_sc_hd__inv_1 A 0.05 0.02]
}

# kit tables

# Slew 0.05 lies a quarter of the way from 0.04 to 0.08, and load 0.02
# halfway from 0.01 to 0.03. Along the load, the 0.04 row of cell_rise gives
# (0.12 + 0.16) / 2 = 0.14 and the 0.08 row (0.20 + 0.28) / 2 = 0.24; a
# quarter of the way between them is 0.165. sky130_fd_sc_hd__inv_12, whose
# tables hold 0.9 throughout, follows inv_1 in the file and must not be read.
test compare-kit-1 {cell_rise between grid points, against the hand figure} -body {
    format %.6f [dict get [kit_inverter] arcs A cell_rise]
} -result 0.165000

# The rise_power rows give (0.036 + 0.046) / 2 = 0.041 and (0.040 + 0.052) / 2
# = 0.046, and a quarter of the way between them is 0.04225. The fall_power
# rows give -0.038 and -0.041, so -0.03875.
test compare-kit-2 {power tables on a power_lut_template} -body {
    set arcs [dict get [kit_inverter] arcs A]
    list [format %.6f [dict get $arcs rise_power]] [format %.6f [dict get $arcs fall_power]] \
        [dict get $arcs capacitance]
} -result {0.042250 -0.038750 0.0023}

test compare-kit-3 {leakage states, area and the inputs with their own internal power} -body {
    set library [compare::read_kit $cases/kit/sky130_fd_sc_hd__tt_025C_1v80.lib \
        {sky130_fd_sc_hd__nand2_1}]
    set cell [compare::kit_cell $library sky130_fd_sc_hd__nand2_1 {A B} 0.05 0.02]
    set states {}
    foreach state [lsort [dict keys [dict get $cell leakage]]] {
        lappend states $state [format %g [dict get $cell leakage $state]]
    }
    list $states [dict get $cell area] [dict get $cell input_power]
} -result {{!A&!B 3e-05 !A&B 0.0003 A&!B 0.0002 A&B 0.0079} 3.7536 {A B}}

test compare-kit-4 {a cell absent from the kit's Liberty fails and writes nothing} -body {
    run $cases/compare.tsv [file join $work absent.rst] -kit $cases/kit_absent
} -result {1 {compare: tests/cases/compare/kit_absent/sky130_fd_sc_hd__tt_025C_1v80.lib: cell sky130_fd_sc_hd__nand2_1 is not in the Liberty file} 0}

test compare-state-1 {input states in any order, and a state naming no input} -body {
    list [compare::state_key "B & !A" {A B}] [compare::state_key A&B {A B}] \
        [catch {compare::state_key A&C {A B}} message] $message
} -result {!A&B A&B 1 {'A&C' names C, which is not an input}}

# bench summary

test compare-summary-1 {a missing line fails and writes nothing} -body {
    set summary [variant missing_line "icdr_nand2_1\ttt_025C_1v80\tB\tfall_transition\t0.169\n" ""]
    run $summary [file join $work missing_line.rst]
} -result {1 {compare: build/tests/compare/missing_line.tsv has no fall_transition of icdr_nand2_1 B at tt_025C_1v80} 0}

test compare-summary-2 {a garbled value fails and writes nothing} -body {
    set summary [variant garbled_value "A\tcell_rise\t0.14\n" "A\tcell_rise\t0,14\n"]
    run $summary [file join $work garbled_value.rst]
} -result {1 {compare: build/tests/compare/garbled_value.tsv line 3, cell_rise of icdr_inv_1 A at tt_025C_1v80: '0,14' is not a number} 0}

test compare-summary-3 {a line short of a field fails} -body {
    set summary [variant garbled_line "icdr_inv_1\ttt_025C_1v80\tA\tcapacitance\t0.0022\n" \
        "icdr_inv_1\ttt_025C_1v80\tA capacitance\t0.0022\n"]
    lrange [run $summary [file join $work garbled_line.rst]] 0 1
} -result {1 {compare: build/tests/compare/garbled_line.tsv line 9 has 4 tab-separated fields, not 5: 'icdr_inv_1	tt_025C_1v80	A capacitance	0.0022'}}

test compare-summary-4 {a leakage state missing fails} -body {
    set summary [variant missing_state "sky130_fd_sc_hd__nand2_1\ttt_025C_1v80\tA&!B\tleakage_nw\t0.00017\n" ""]
    lrange [run $summary [file join $work missing_state.rst]] 0 1
} -result {1 {compare: build/tests/compare/missing_state.tsv has no leakage_nw of sky130_fd_sc_hd__nand2_1 in state A&!B at tt_025C_1v80}}

test compare-summary-5 {a summary taken at another probe point fails} -body {
    set summary [variant probe "input slew 0.05 ns" "input slew 0.1 ns"]
    lrange [run $summary [file join $work probe.rst]] 0 1
} -result {1 {compare: build/tests/compare/probe.tsv was taken at input slew 0.1 ns and load 0.02 pF, not at 0.05 ns and 0.02 pF}}

test compare-summary-6 {a line given twice fails} -body {
    set line "icdr_inv_1\ttt_025C_1v80\tA\tcell_fall\t0.1\n"
    set summary [variant twice $line $line$line]
    lrange [run $summary [file join $work twice.rst]] 0 1
} -result {1 {compare: build/tests/compare/twice.tsv line 5 gives cell_fall of icdr_inv_1 A at tt_025C_1v80 again (first on line 4)}}

test compare-summary-7 {a zero delay fails} -body {
    set summary [variant zero "A\tcell_rise\t0.14\n" "A\tcell_rise\t0\n"]
    lrange [run $summary [file join $work zero.rst]] 0 1
} -result {1 {compare: build/tests/compare/zero.tsv line 3, cell_rise of icdr_inv_1 A at tt_025C_1v80: 0.0 is not above zero}}

# page

test compare-page-1 {the page on the made-up inputs} -body {
    set output [file join $work page.rst]
    lassign [run $cases/compare.tsv $output] code message
    list $code $message [string equal [file_bytes $output] [file_bytes $cases/expected.rst]]
} -result {0 {} 1}

test compare-page-2 {a second run gives the same bytes} -body {
    set first [file join $work first.rst]
    set second [file join $work second.rst]
    run $cases/compare.tsv $first
    run $cases/compare.tsv $second
    string equal [file_bytes $first] [file_bytes $second]
} -result 1

test compare-page-3 {the kit Liberty row carries the hand figures} -body {
    set output [file join $work page.rst]
    run $cases/compare.tsv $output
    regexp {\* - sky130_fd_sc_hd__inv_1\n     - A\n     - kit Liberty\n     - 3.7536\n     - 165.0\n(?:     - [^\n]*\n){3}     - 1.75\n} \
        [file_bytes $output]
} -result 1

test compare-options-1 {a run with no date fails} -body {
    set output [file join $work no_date.rst]
    file delete $output
    set status [catch {
        exec [info nameofexecutable] char/compare.tcl -summary $cases/compare.tsv \
            -kit $cases/kit -views $cases/views -corners tt_025C_1v80 \
            -signoff 1.6c -closing "char: 20 decks on 8 workers in 93.1 s" -out $output 2>@1
    } message]
    regsub {\n?child process exited abnormally$} $message {} message
    list $status $message [file exists $output]
} -result {1 {compare: -date '' is not a date such as 2026-12-19} 0}

cleanupTests
