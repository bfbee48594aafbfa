# Specify blocks from Liberty, on the tables in tests/cases/specify

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char specify.tcl]

set cases tests/cases/specify
set work [file join build tests specify]
file mkdir $work

proc file_bytes {path} {
    set handle [open $path r]
    fconfigure $handle -translation binary
    set bytes [read $handle]
    close $handle
    return $bytes
}

# {exit_code message} of one run, and whether it wrote its output
proc run {liberty verilog output} {
    file delete $output
    set status [catch {
        exec [info nameofexecutable] char/specify.tcl $liberty $verilog $output 2>@1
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

# The specify lines of one cell, or the refusal
proc arcs_of {liberty cell} {
    set library [specify::read_liberty [file join $::cases $liberty]]
    try {
        set arcs [specify::arcs $library $cell $specify::slew $specify::load]
    } trap SPECIFY message {
        return $message
    }
    set lines {}
    foreach arc $arcs {
        lappend lines [format "(%s => %s) = (%.3f, %.3f)" {*}$arc]
    }
    return $lines
}

# interpolation

# Slew 0.05 lies halfway from 0.03 to 0.07 and load 0.02 a quarter of the way
# from 0.01 to 0.05. Along the load, the 0.03 row gives 0.1 + 0.25 * 0.2 = 0.15
# and the 0.07 row 0.2 + 0.25 * 0.4 = 0.3; halfway between them is 0.225.
test specify-interpolate-1 {a point between grid points, against the hand figure} -body {
    format %.6f [specify::interpolate {0.03 0.07} {0.01 0.05} \
        {{0.100 0.300} {0.200 0.600}} 0.05 0.02]
} -result 0.225000

test specify-interpolate-2 {a grid point gives its own value} -body {
    specify::interpolate {0.01 0.05 0.1} {0.01 0.02 0.04 0.08} \
        {{0.030 0.040 0.060 0.100} {0.045 0.057 0.077 0.117} {0.060 0.072 0.092 0.132}} \
        0.05 0.02
} -result 0.057

# Slew 0.05 is halfway from the fourth slew 0.04 to the fifth 0.06, and load
# 0.02 halfway from 0.01 to 0.03: (0.13 + 0.17) / 2 = 0.15, (0.15 + 0.21) / 2
# = 0.18, and halfway between those is 0.165.
test specify-interpolate-3 {a table with 8 slews} -body {
    format %.6f [specify::interpolate {0.01 0.02 0.03 0.04 0.06 0.08 0.1 0.2} {0.01 0.03} \
        {{0.100 0.140} {0.110 0.150} {0.120 0.160} {0.130 0.170}
         {0.150 0.210} {0.170 0.230} {0.190 0.250} {0.290 0.350}} 0.05 0.02]
} -result 0.165000

# whole files

# nand2.lib, A to Y. Rise: slew 0.05 halfway from 0.03 to 0.07, load 0.02 a
# quarter from 0.01 to 0.05; rows 0.08 + 0.25 * 0.16 = 0.12 and 0.12 + 0.25 *
# 0.32 = 0.2, halfway 0.16. Fall: both on the grid, 0.057.
# B to Y. Rise is the 8-slew table above, 0.165. Fall: slew 0.05 a quarter from
# 0.04 to 0.08, load 0.02 halfway from 0 to 0.04; rows 0.1 and 0.14, a quarter
# between them 0.11.
test specify-file-1 {nand2 gives the hand figures and keeps the rest of the file} -body {
    set output [file join $work case_nand2.v]
    lassign [run $cases/nand2.lib $cases/case_nand2.v $output] code message
    list $code $message [string equal [file_bytes $output] \
        [file_bytes $cases/case_nand2.expected.v]]
} -result {0 {} 1}

test specify-file-2 {rise comes from cell_rise and fall from cell_fall, in either order} -body {
    arcs_of nand2.lib case_nand2
} -result {{(A => Y) = (0.160, 0.057)} {(B => Y) = (0.165, 0.110)}}

test specify-file-3 {a second run on its own output gives the same bytes} -body {
    set first [file join $work once.v]
    set second [file join $work twice.v]
    run $cases/nand2.lib $cases/case_nand2.v $first
    lassign [run $cases/nand2.lib $first $second] code
    list $code [string equal [file_bytes $first] [file_bytes $second]]
} -result {0 1}

test specify-file-4 {only the named cell is read} -body {
    arcs_of nand2.lib case_inv
} -result {{(A => Y) = (0.900, 0.800)}}

# index range

test specify-range-1 {the first slew just below 0.05 ns} -body {
    arcs_of range.lib slew_low_inside
} -result {{(A => Y) = (0.200, 0.100)}}

test specify-range-2 {the first slew just above 0.05 ns fails} -body {
    arcs_of range.lib slew_low_past
} -result {cell slew_low_past, pin Y from A, cell_rise: slew 0.05 ns is outside the index range 0.0501 to 0.2}

test specify-range-3 {the last slew just above 0.05 ns} -body {
    arcs_of range.lib slew_high_inside
} -result {{(A => Y) = (0.200, 0.100)}}

test specify-range-4 {the last slew just below 0.05 ns fails} -body {
    arcs_of range.lib slew_high_past
} -result {cell slew_high_past, pin Y from A, cell_rise: slew 0.05 ns is outside the index range 0.01 to 0.0499}

test specify-range-5 {the first load just below 0.02 pF} -body {
    arcs_of range.lib load_low_inside
} -result {{(A => Y) = (0.200, 0.100)}}

test specify-range-6 {the first load just above 0.02 pF fails} -body {
    arcs_of range.lib load_low_past
} -result {cell load_low_past, pin Y from A, cell_fall: load 0.02 pF is outside the index range 0.0201 to 0.05}

test specify-range-7 {the last load just above 0.02 pF} -body {
    arcs_of range.lib load_high_inside
} -result {{(A => Y) = (0.200, 0.100)}}

test specify-range-8 {the last load just below 0.02 pF fails} -body {
    arcs_of range.lib load_high_past
} -result {cell load_high_past, pin Y from A, cell_fall: load 0.02 pF is outside the index range 0.005 to 0.0199}

# faulty tables

test specify-count-1 {a row short of index_2 fails and writes nothing} -body {
    run $cases/faults.lib $cases/case_count_row.v [file join $work case_count_row.v]
} -result {1 {specify: tests/cases/specify/faults.lib: cell case_count_row, pin Y from A, cell_rise: values row 2 counts 1, index_2 counts 2} 0}

test specify-count-2 {a row more than index_1 fails} -body {
    arcs_of faults.lib case_count_rows
} -result {cell case_count_rows, pin Y from A, cell_fall: values counts 3 rows, index_1 counts 2}

test specify-nan-1 {a nan value fails and writes nothing} -body {
    run $cases/faults.lib $cases/case_nan.v [file join $work case_nan.v]
} -result {1 {specify: tests/cases/specify/faults.lib: cell case_nan, pin Y from A, cell_rise: values row 2: 'nan' is not a number} 0}

test specify-number-1 {numbers are decimal, and inf and hex are refused} -body {
    list [specify::number 010] [specify::number " 1.5e-2 "] \
        [catch {specify::number inf} message] $message \
        [catch {specify::number 0x10} message] $message
} -result {10.0 0.015 1 {'inf' is not a number} 1 {'0x10' is not a number}}

test specify-index-1 {an index that falls fails} -body {
    arcs_of faults.lib case_index_order
} -result {cell case_index_order, pin Y from A, cell_fall: index_2 does not increase: 0.01 follows 0.05}

test specify-timing-1 {a timing group with no related_pin fails} -body {
    arcs_of faults.lib case_no_related
} -result {cell case_no_related, pin Y, timing group 1: no related_pin}

test specify-timing-2 {a timing group with no cell_fall fails} -body {
    arcs_of faults.lib case_no_fall
} -result {cell case_no_fall, pin Y from A, cell_fall: no cell_fall}

test specify-timing-3 {a rising_edge timing group is not supported} -body {
    arcs_of faults.lib case_rising_edge
} -result {cell case_rising_edge, pin Y from A: timing_type rising_edge is not supported}

test specify-timing-4 {a timing group with a when condition is not supported} -body {
    arcs_of faults.lib case_when
} -result {cell case_when, pin Y from A: a timing group with when is not supported}

test specify-timing-5 {two timing groups for one path are not supported} -body {
    arcs_of faults.lib case_non_unate
} -result {cell case_non_unate, pin X from A: second timing group for the same path is not supported}

test specify-timing-6 {a cell with no timing group fails} -body {
    arcs_of faults.lib case_no_arcs
} -result {cell case_no_arcs has no timing arc}

test specify-template-1 {a template with the load as variable_1 fails} -body {
    arcs_of faults.lib case_swapped
} -result {cell case_swapped, pin Y from A, cell_rise: template 'delay_swapped' has variables 'total_output_net_capacitance, input_net_transition', not input_net_transition, total_output_net_capacitance}

test specify-unit-1 {a time unit other than 1ns fails} -body {
    set library [lindex [specify::parse {library (l) { time_unit : "1ps"; cell (c) { } }}] 0]
    list [catch {specify::arcs $library c 0.05 0.02} message] $message
} -result {1 {time_unit is 1ps, not 1ns}}

# missing and garbled files

test specify-missing-1 {a missing Liberty file fails} -body {
    run $cases/nokit.lib $cases/case_nand2.v [file join $work missing.v]
} -result {1 {specify: Liberty file tests/cases/specify/nokit.lib does not exist} 0}

test specify-missing-2 {a missing Verilog file fails} -body {
    run $cases/nand2.lib $cases/case_none.v [file join $work missing.v]
} -result {1 {specify: Verilog file tests/cases/specify/case_none.v does not exist} 0}

test specify-missing-3 {a cell absent from the Liberty file fails} -body {
    run $cases/nand2.lib $cases/case_absent.v [file join $work case_absent.v]
} -result {1 {specify: tests/cases/specify/nand2.lib: cell case_absent is not in the Liberty file} 0}

test specify-missing-4 {a model with no specify block fails} -body {
    run $cases/nand2.lib $cases/no_specify.v [file join $work no_specify.v]
} -result {1 {specify: tests/cases/specify/no_specify.v has no specify block} 0}

test specify-missing-5 {a model with no module line fails} -body {
    run $cases/nand2.lib $cases/no_module.v [file join $work no_module.v]
} -result {1 {specify: tests/cases/specify/no_module.v has no module line} 0}

test specify-garbled-1 {a Liberty file with a brace left open fails} -body {
    run $cases/garbled.lib $cases/case_nand2.v [file join $work garbled.v]
} -result {1 {specify: tests/cases/specify/garbled.lib line 1: group library is not closed} 0}

test specify-garbled-2 {a brace that closes nothing fails} -body {
    list [catch {specify::parse "cell (x) \{ area : 1; \} \}"} message] $message
} -result [list 1 "line 1: '\}' closes no group"]

# tokens

test specify-tokens-1 {comments, continuations and several attributes on a line} -body {
    specify::tokenize "a : \"1, \\\n2\"; /* b : 3;\n */ c(4,\\\n 5);"
} -result {{word a 1} {: : 1} {string {1, 2} 1} {{;} {;} 2} {word c 3} {( ( 3} {word 4 3} {, , 3} {word 5 4} {) ) 4} {{;} {;} 4}}

test specify-tokens-2 {statements parse whatever their lines} -body {
    set body [specify::parse "g (\"n\") \{ a : 1; b : \"x\"; c (\"2, 3\"); \}"]
    set group [lindex $body 0]
    list [dict get $group name] [dict get $group arguments] \
        [specify::attribute $group a] [specify::attribute $group b] \
        [dict get [lindex [specify::statements [dict get $group body] complex c] 0] arguments]
} -result {g n 1 x {{2, 3}}}

cleanupTests
