# Runs every tests/*.test in its own tclsh and sums the results. A test
# named in tests/misses is a known miss: its failure is listed and does not
# fail the run, and its passing is reported so that the row can go.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

proc read_misses {path} {
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "tests/misses: a row needs a test name and a reason: $line"
            exit 1
        }
        dict set misses $name $reason
    }
    return $misses
}

set misses [read_misses [file join $here misses]]
set totals {passed 0 failed 0 skipped 0}
set failed {}
set broken {}

foreach test [lsort [glob -directory $here *.test]] {
    set name [file tail $test]
    set status [catch {exec [info nameofexecutable] $test 2>@1} output]
    puts $output
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total passed skipped failures]} {
        lappend broken "$name ended with no tcltest summary"
        continue
    }
    if {$total == 0} {
        lappend broken "$name ran no test"
    }
    dict incr totals passed $passed
    dict incr totals skipped $skipped
    # tcltest prints a failed test's name on its opening and closing lines
    set names {}
    foreach {- test_name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        lappend names $test_name
    }
    set names [lsort -unique $names]
    if {[llength $names] != $failures} {
        lappend broken "$name reports $failures failed tests but names [llength $names]"
    }
    lappend failed {*}$names
}

set missed {}
set real {}
foreach test_name $failed {
    if {[dict exists $misses $test_name]} {
        lappend missed $test_name
    } else {
        lappend real $test_name
    }
}
foreach test_name [dict keys $misses] {
    if {$test_name ni $failed} {
        lappend broken "$test_name is listed as a miss but did not fail; remove its row"
    }
}

puts ""
foreach test_name $missed {
    puts "known miss: $test_name ([dict get $misses $test_name])"
}
foreach test_name $real {
    puts "FAILED: $test_name"
}
foreach line $broken {
    puts "ERROR: $line"
}
set skipped [dict get $totals skipped]
if {$skipped > 0} {
    lappend broken "$skipped tests were skipped"
    puts "ERROR: $skipped tests were skipped"
}
puts "[llength $missed] known misses, listed in tests/misses"
puts "[dict get $totals passed] passed, [llength $real] failed"
exit [expr {[llength $real] > 0 || [llength $broken] > 0}]
