# The switch benches' measurements, run on made-up stand-ins for the cells

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set cases [file join $root tests cases switch]
set work [file join $root build tests switch]
file mkdir $work

set figures {
    switch_llcr {ron_vss_ohm ron_vdd_ohm ioff_vss_pa ioff_vdd_pa ioff_pa load_leak_pa off_ratio
        vcr_v vvdd_drop_mv}
    switch_cr {ron_vss_ohm ioff_vss_pa ioff_pa load_leak_pa off_ratio vcr_v}
    switch_foot {ron_vss_ohm ioff_vss_pa ioff_pa load_leak_pa off_ratio}
}

# values of the runs so far
set runs {}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Every "name = value" line of a log, as a list of name and value
proc printed {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            lappend found $name $value
        }
    }
    return $found
}

# The names of BENCH's figures that a log prints, in order
proc printed_figures {text bench} {
    set names {}
    foreach {name value} [printed $text] {
        if {$name in [dict get $::figures $bench]} {
            lappend names $name
        }
    }
    return $names
}

# Runs benches/BENCH.sp on the stand-ins in tests/cases/switch, once for
# each NAME, in build/tests/switch/NAME, and returns its figures. A failed
# run, an Error line, or a figure that is missing, repeated or not a
# number is an error.
proc simulate {name bench standins {vdd 1.8}} {
    global cases work root runs figures
    if {[dict exists $runs $name]} {
        return [dict get $runs $name]
    }
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder

    set deck "* switch.test: $name, benches/$bench.sp on made-up stand-ins\n"
    foreach standin $standins {
        append deck [read_text [file join $cases $standin.sp]] \n
    }
    append deck [read_text [file join $root benches $bench.sp]]
    # The deck's own .param is its default for hand runs, so this one goes
    # last, where it wins.
    append deck "\n.param vdd=$vdd\n"
    write_text [file join $folder deck.sp] $deck
    file copy [file join $root benches switch_load.sp] $folder

    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.sp >& run.log} message]
    } finally {
        cd $here
    }
    if {$status} {
        error "$name: ngspice failed ($message), see $log"
    }
    set text [read_text $log]
    foreach line [split $text \n] {
        if {[regexp {^Error\M} $line]} {
            error "$name: ngspice reported: [string trim $line], see $log"
        }
    }

    set values {}
    foreach {figure value} [printed $text] {
        if {$figure ni [dict get $figures $bench]} {
            continue
        }
        if {[dict exists $values $figure]} {
            error "$name: $figure printed twice, see $log"
        }
        if {![is_number $value]} {
            error "$name: $figure reads '$value', not a number, see $log"
        }
        dict set values $figure $value
    }
    foreach figure [dict get $figures $bench] {
        if {![dict exists $values $figure]} {
            error "$name: $figure is missing, see $log"
        }
    }
    dict set runs $name $values
    return $values
}

# Figures of VALUES that differ from EXPECTED by more than TOLERANCE, a
# fraction of the expected value
proc disagree {values expected {tolerance 1e-9}} {
    set off {}
    dict for {name want} $expected {
        set got [dict get $values $name]
        if {abs($got - $want) > $tolerance * abs($want)} {
            lappend off [format "%s is %.10g, not %.10g" $name $got $want]
        }
    }
    return $off
}

# Status, whether ngspice was what failed, and the figures that the log printed
proc refused {name bench standins} {
    set status [catch {simulate $name $bench $standins} message]
    set log [file join $::work $name run.log]
    if {![file exists $log]} {
        return [list $status "no log: $message" {}]
    }
    list $status [regexp {: ngspice (failed|reported)} $message] \
        [printed_figures [read_text $log] $bench]
}

proc llcr {} {
    simulate llcr_nst_leakier switch_llcr {gates llcr_nst_leakier}
}

proc cr {} {
    simulate cr switch_cr {gates cr}
}

proc foot {} {
    simulate foot switch_foot {gates foot}
}

# Stand-in currents in nA. The island draws 1 + 4 from each chain stage
# (A low, B high), 1 + 2 + 4 from each gate of the group, and 8 + 16 and 8
# from the inverters with input high and low. The rated load draws one
# gate in each input state.
set island_na [expr {16 * (1 + 4) + 4 * (1 + 2 + 4) + (8 + 16) + 8}]
set rated_na [expr {1 + (1 + 4) + (1 + 2) + (1 + 2 + 4)}]

# NST's diode stand-in, 1 pA and 30 mV, carries the island's current
proc drowsy_vcr {} {
    expr {0.03 * log($::island_na * 1e-9 / 1e-12 + 1)}
}

# Figures

test switch-figures-1 {each deck prints its own figures, each once, and nothing else} -body {
    llcr
    cr
    foot
    lmap {name bench} {llcr_nst_leakier switch_llcr cr switch_cr foot switch_foot} {
        set names [dict keys [printed [read_text [file join $work $name run.log]]]]
        expr {[lsort $names] eq [lsort [dict get $figures $bench]]}
    }
} -result {1 1 1}

# On-resistance

test switch-ron-1 {LLCR: 250 Ohm in NST and 400 Ohm in PST read back exactly} -body {
    disagree [llcr] {ron_vss_ohm 250 ron_vdd_ohm 400}
} -result {}

test switch-ron-2 {CR and footer: 250 Ohm in NST reads back exactly} -body {
    concat [disagree [cr] {ron_vss_ohm 250}] [disagree [foot] {ron_vss_ohm 250}]
} -result {}

# Off current

test switch-ioff-1 {LLCR: with NST the leakier, ioff_pa is PST's} -body {
    disagree [llcr] {ioff_vss_pa 30 ioff_vdd_pa 20 ioff_pa 20}
} -result {}

test switch-ioff-2 {LLCR: with PST the leakier, ioff_pa is NST's} -body {
    disagree [simulate llcr_pst_leakier switch_llcr {gates llcr_pst_leakier}] \
        {ioff_vss_pa 20 ioff_vdd_pa 30 ioff_pa 20}
} -result {}

test switch-ioff-3 {CR and footer: ioff_pa is NST's} -body {
    concat [disagree [cr] {ioff_vss_pa 30 ioff_pa 30}] [disagree [foot] {ioff_vss_pa 30 ioff_pa 30}]
} -result {}

# 60 and 90 GOhm at 1.6 V instead of 1.8 V
test switch-ioff-4 {the held rails and the switch's VDD follow vdd} -body {
    disagree [simulate llcr_vdd_1v60 switch_llcr {gates llcr_nst_leakier} 1.6] \
        [dict create ioff_vss_pa [expr {1.6 / 60e9 * 1e12}] ioff_vdd_pa [expr {1.6 / 90e9 * 1e12}]]
} -result {}

# Rated load and ratio

test switch-ratio-1 {LLCR: the rated load sums four input states, off_ratio divides} -body {
    disagree [llcr] [dict create load_leak_pa [expr {$rated_na * 1e3}] \
        off_ratio [expr {20 / ($rated_na * 1e3)}]]
} -result {}

test switch-ratio-2 {CR and footer: off_ratio divides NST's off current} -body {
    set expected [dict create load_leak_pa [expr {$rated_na * 1e3}] \
        off_ratio [expr {30 / ($rated_na * 1e3)}]]
    concat [disagree [cr] $expected] [disagree [foot] $expected]
} -result {}

# Drowsy equilibrium

# The op stops within its own tolerance of the root, so the diode's
# voltage is compared to 1e-6.
test switch-vcr-1 {LLCR: VVSS where the diode stand-in carries the island, and PST's drop} -body {
    concat [disagree [llcr] [dict create vcr_v [drowsy_vcr]] 1e-6] \
        [disagree [llcr] [dict create vvdd_drop_mv [expr {400 * $island_na * 1e-9 * 1e3}]] 1e-6]
} -result {}

test switch-vcr-2 {CR: VVSS where the diode stand-in carries the island} -body {
    disagree [cr] [dict create vcr_v [drowsy_vcr]] 1e-6
} -result {}

# Runs that must fail

test switch-fail-1 {a missing switch subcircuit fails the run, with no figure} -body {
    refused missing_switch switch_llcr {gates}
} -result {1 1 {}}

test switch-fail-2 {a switch stand-in one port short fails the run, with no figure} -body {
    refused port_missing switch_llcr {gates llcr_port_missing}
} -result {1 1 {}}

test switch-fail-3 {a stand-in with no drowsy DC solution fails the run, with no figure} -body {
    refused no_solution switch_llcr {gates llcr_no_solution}
} -result {1 1 {}}

cleanupTests
