# The ngspice worker pool
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char pool.tcl]

set cases [file join $root tests cases pool]
set work [file join $root build tests pool]

# Writes each case deck into its own folder and queues it
proc queue_cases {names} {
    global cases work queue ended
    set queue {}
    set ended {}
    foreach name $names {
        set folder [file join $work $name]
        file delete -force $folder
        file mkdir $folder
        file copy [file join $cases [string trimright $name 0123456789].sp] [file join $folder deck.sp]
        lappend queue [list $name $folder]
    }
}

proc next_case {} {
    global queue
    if {[llength $queue] == 0} {
        return ""
    }
    set item [lindex $queue 0]
    set queue [lrange $queue 1 end]
    return $item
}

proc case_ended {name folder problem seconds} {
    global ended
    dict set ended $name $problem
}

test pool-1 {every deck runs once, on one worker or three} -body {
    set counts {}
    foreach jobs {1 3} {
        queue_cases {good1 good2 good3}
        pool::run $jobs next_case case_ended
        lappend counts [dict size $ended] [lsort -unique [dict values $ended]]
    }
    set counts
} -result {3 {{}} 3 {{}}}

test pool-2 {a deck that ngspice refuses ends with its status} -body {
    queue_cases {good1 bad1}
    pool::run 2 next_case case_ended
    list [dict get $ended good1] [dict get $ended bad1]
} -match glob -result {{} {ngspice ended with status 1, see */build/tests/pool/bad1/run.log}}

test pool-3 {an error in the ended command stops the pool and is raised} -body {
    queue_cases {good1 good2 good3}
    pool::run 1 next_case {apply {{name folder problem seconds} {error "no reading of $name"}}}
} -returnCodes error -result {no reading of good1}

test pool-4 {an error in the next command is raised} -body {
    pool::run 2 {apply {{} {error "no deck"}}} case_ended
} -returnCodes error -result {no deck}

cleanupTests
