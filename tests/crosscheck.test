# The committed Liberty of icdr_inv_1 and icdr_llcr_sw_4 at tt against separately
# written ngspice decks

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char specify.tcl]

set cases [file join $root tests cases crosscheck]
set work [file join $root build tests crosscheck]
set liberty [file join $root lib icdrowse__tt_025C_1v80.lib]
file mkdir $work

# the grid point of the delay, slew and energy checks, and the corner
set slew 0.0531329
set load 0.0254232
set vdd 1.8

# values of the decks run so far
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

proc models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "no combined models at $models"
    }
    return $models
}

# A cell's netlist, extracted once for the whole file
proc netlist {cell} {
    global work
    set netlist [file join $work extracted $cell.spice]
    if {![dict exists $::extracted $cell]} {
        exec signoff extract signoff/icdrowse.toml $cell \
            --out [file join $work extract_$cell] --to [file join $work extracted] 2>@1
        if {![file readable $netlist]} {
            error "signoff extract wrote no $netlist"
        }
        dict set ::extracted $cell 1
    }
    return $netlist
}
set extracted {}

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Values of NAMES that the log prints as "name = value". A missing,
# repeated or non-numeric value is an error, and so is any Error line.
proc parse_log {text names where} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^Error\M} $line]} {
            error "$where: ngspice reported: [string trim $line]"
        }
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$where: $name printed twice"
        }
        if {![is_number $value]} {
            error "$where: $name reads '$value', not a number"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$where: $name is missing"
        }
    }
    return $values
}

# Runs tests/cases/crosscheck/NAME.sp once, in build/tests/crosscheck/NAME,
# on the netlist of CELL, and returns the values of NAMES
proc simulate {name names {cell icdr_inv_1}} {
    global cases work runs env
    if {[dict exists $runs $name]} {
        return [dict get $runs $name]
    }
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder

    set text [read_text [file join $cases $name.sp]]
    set fill [list @MODELS@ [models]]
    if {[string first @NETLIST@ $text] >= 0} {
        lappend fill @NETLIST@ [netlist $cell]
    }
    write_text [file join $folder deck.sp] [string map $fill $text]
    set init [read_text [file join [file dirname [models]] spinit]]
    write_text [file join $folder .spiceinit] "$init\nset num_threads=1\n"

    set log [file join $folder run.log]
    set env(OMP_NUM_THREADS) 1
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
    set values [parse_log [read_text $log] $names "$name deck, see $log"]
    dict set runs $name $values
    return $values
}

# Liberty

proc library_cell {name} {
    global liberty
    if {![info exists ::library]} {
        set ::library [specify::read_liberty $liberty]
    }
    specify::find_cell $::library $name
}

proc inverter {} {
    library_cell icdr_inv_1
}

proc one {groups what} {
    if {[llength $groups] != 1} {
        error "[llength $groups] $what, not one"
    }
    return [lindex $groups 0]
}

proc pin {name {cell icdr_inv_1}} {
    foreach pin [specify::children [library_cell $cell] pin] {
        if {[lindex [dict get $pin arguments] 0] eq $name} {
            return $pin
        }
    }
    error "$cell has no pin $name"
}

# The group KIND of pin Y whose related pin is A
proc arc_group {kind} {
    set found {}
    foreach group [specify::children [pin Y] $kind] {
        if {[specify::attribute $group related_pin] eq "A"} {
            lappend found $group
        }
    }
    one $found "$kind groups from A"
}

# A table's value at one of its own index points, never interpolated
proc grid_value {group name slew load} {
    set table [one [specify::children $group $name] "$name tables"]
    set slews [specify::index $table index_1]
    set loads [specify::index $table index_2]
    set i [lsearch -exact -real $slews $slew]
    set j [lsearch -exact -real $loads $load]
    if {$i < 0 || $j < 0} {
        error "$name: slew $slew ns and load $load pF is not a point of its index"
    }
    set row [specify::numbers [lindex [specify::strings $table values] $i] "$name row [expr {$i + 1}]"]
    if {[llength $row] != [llength $loads]} {
        error "$name: row [expr {$i + 1}] counts [llength $row], index_2 counts [llength $loads]"
    }
    return [lindex $row $j]
}

proc attribute_value {group name} {
    specify::number [one [specify::attribute $group $name] "$name attributes"]
}

proc leakage {when} {
    set found {}
    foreach group [specify::children [inverter] leakage_power] {
        if {[specify::attribute $group when] eq $when} {
            lappend found $group
        }
    }
    attribute_value [one $found "leakage_power groups when $when"] value
}

# Comparison

# Prints both figures; returns "agrees" within TOLERANCE (a fraction of the
# reference) or how far off the check is
proc compare {what reference check unit tolerance {names {Liberty deck}}} {
    lassign $names reference_name check_name
    set off [expr {($check - $reference) / abs($reference)}]
    puts [format "%s: %s %.7g %s, %s %.7g %s, %+.3f%%" $what \
        $reference_name $reference $unit $check_name $check $unit [expr {100 * $off}]]
    if {abs($off) <= $tolerance} {
        return agrees
    }
    return [format "off by %+.2f%%, over %g%%" [expr {100 * $off}] [expr {100 * $tolerance}]]
}

set transient_names {input_rise input_fall delay_fall delay_rise transition_fall transition_rise
    output_start output_low output_end charge_vpwr charge_vpb}
set capacitance_names {time_up time_down time_held output_up output_down}
set leakage_names {pfet_fine nfet_fine pfet_finer nfet_finer}

proc transient {name} {
    dict get [simulate transient $::transient_names] $name
}

proc capacitance {name} {
    dict get [simulate capacitance $::capacitance_names] $name
}

proc leaking {name} {
    dict get [simulate leakage $::leakage_names] $name
}

# Input ramp

test crosscheck-ramp-1 {the deck's ramps have the table's 20-80% slew} -body {
    set names {table deck}
    list [compare "input rise, 20-80%" $slew [expr {[transient input_rise] * 1e9}] ns 0.001 $names] \
        [compare "input fall, 80-20%" $slew [expr {[transient input_fall] * 1e9}] ns 0.001 $names]
} -result {agrees agrees}

# Delay and transition

test crosscheck-delay-1 {cell_fall against the deck} -body {
    compare "cell_fall at $slew ns, $load pF" [grid_value [arc_group timing] cell_fall $slew $load] \
        [expr {[transient delay_fall] * 1e9}] ns 0.02
} -result agrees

test crosscheck-delay-2 {cell_rise against the deck} -body {
    compare "cell_rise at $slew ns, $load pF" [grid_value [arc_group timing] cell_rise $slew $load] \
        [expr {[transient delay_rise] * 1e9}] ns 0.02
} -result agrees

test crosscheck-delay-3 {cell_rise does not match the deck's fall, so a swap fails} -body {
    compare "cell_rise against the deck's fall" [grid_value [arc_group timing] cell_rise $slew $load] \
        [expr {[transient delay_fall] * 1e9}] ns 0.02
} -match glob -result {off by *}

test crosscheck-slew-1 {fall_transition against the deck} -body {
    compare "fall_transition at $slew ns, $load pF" \
        [grid_value [arc_group timing] fall_transition $slew $load] \
        [expr {[transient transition_fall] * 1e9}] ns 0.03
} -result agrees

test crosscheck-slew-2 {rise_transition against the deck} -body {
    compare "rise_transition at $slew ns, $load pF" \
        [grid_value [arc_group timing] rise_transition $slew $load] \
        [expr {[transient transition_rise] * 1e9}] ns 0.03
} -result agrees

# Pin capacitance

# C = I * t / V: 1 uA from the middle of its 1 ps step at 0.1 ns until the
# input reaches the far rail, over 1.8 V. Both this and the Liberty's figure
# are the input charge between the same two settled states, and the model's
# charge is a function of the node voltages, so they should agree to the
# time step and to what the output still lacks of its rail at the end. 2%
# allows for that and is well inside the Miller charge of the output swing,
# which capacitance-3 shows by holding the output.
proc charged {name} {
    expr {1e-6 * ([capacitance $name] - 0.1005e-9) / $::vdd * 1e12}
}

test crosscheck-capacitance-1 {rise_capacitance of A against a constant current} -body {
    if {abs([capacitance output_up]) > 0.01 * $vdd} {
        error "output at [capacitance output_up] V when the input reached VDD, not at 0"
    }
    compare "rise_capacitance of A" [attribute_value [pin A] rise_capacitance] \
        [charged time_up] pF 0.02
} -result agrees

test crosscheck-capacitance-2 {fall_capacitance of A against a constant current} -body {
    if {abs([capacitance output_down] - $vdd) > 0.01 * $vdd} {
        error "output at [capacitance output_down] V when the input reached 0, not at VDD"
    }
    compare "fall_capacitance of A" [attribute_value [pin A] fall_capacitance] \
        [charged time_down] pF 0.02
} -result agrees

test crosscheck-capacitance-3 {with the output held the charge misses the tolerance} -body {
    compare "rise_capacitance, output held" [attribute_value [pin A] rise_capacitance] \
        [charged time_held] pF 0.02
} -match glob -result {off by *}

# Leakage

# P = VDD * I, in nW
test crosscheck-leakage-1 {state A against the off pfet alone} -body {
    compare "leakage_power when A" [leakage A] [expr {$vdd * [leaking pfet_fine] * 1e9}] nW 0.10
} -result agrees

test crosscheck-leakage-2 {state !A against the off nfet alone} -body {
    compare "leakage_power when !A" [leakage !A] [expr {$vdd * [leaking nfet_fine] * 1e9}] nW 0.10
} -result agrees

# gmin shunts each junction, so 1e-15 S on a drain at 1.8 V carries 1.8 fA,
# about 0.2% of the nfet's leakage
test crosscheck-leakage-3 {the single-device leakage has converged in gmin} -body {
    set gmins {{gmin 1e-15} {gmin 1e-18}}
    list [compare "off pfet" [expr {$vdd * [leaking pfet_fine] * 1e9}] \
            [expr {$vdd * [leaking pfet_finer] * 1e9}] nW 0.01 $gmins] \
        [compare "off nfet" [expr {$vdd * [leaking nfet_fine] * 1e9}] \
            [expr {$vdd * [leaking nfet_finer] * 1e9}] nW 0.01 $gmins]
} -result {agrees agrees}

# Energy

test crosscheck-energy-1 {the cycle starts, turns and ends settled} -body {
    list [expr {abs([transient output_start] - $vdd) < 1e-3}] \
        [expr {abs([transient output_low]) < 1e-3}] \
        [expr {abs([transient output_end] - $vdd) < 1e-3}]
} -result {1 1 1}

# Over the whole 7 ns cycle the supplies give the load C * VDD^2, the cell's
# internal energy and its leakage, so
#   E = -VDD * (Q_VPWR + Q_VPB) - C * VDD^2 - VDD * (4 ns * I_!A + 3 ns * I_A)
# with the input low for 4 ns and high for 3 ns, mid-ramp to mid-ramp, and
# each state's current from the single-device leakage deck.
test crosscheck-energy-2 {rise_power + fall_power against a whole cycle} -body {
    set supply [expr {-$vdd * ([transient charge_vpwr] + [transient charge_vpb])}]
    set stored [expr {$load * 1e-12 * $vdd * $vdd}]
    set leaked [expr {$vdd * (4e-9 * [leaking nfet_fine] + 3e-9 * [leaking pfet_fine])}]
    puts [format "whole cycle: supply %.7g pJ, load C*V^2 %.7g pJ, leakage %.3g pJ" \
        [expr {$supply * 1e12}] [expr {$stored * 1e12}] [expr {$leaked * 1e12}]]
    set power [arc_group internal_power]
    compare "rise_power + fall_power at $slew ns, $load pF" \
        [expr {[grid_value $power rise_power $slew $load] + [grid_value $power fall_power $slew $load]}] \
        [expr {($supply - $stored - $leaked) * 1e12}] pJ 0.10
} -result agrees

# Gate capacitance of the LLCR switch

set switch_names {time_up time_down}

# C = I * t / V: 10 uA from the middle of its 1 ps step at 0.1 ns until VG
# reaches the far rail, over 1.8 V. Both this and the Liberty's figure are
# VG's charge between the same two settled states in active mode. The deck
# stops when the pin reaches the rail, while the gates behind VG's wiring
# still lag a little, so it reads up to about 1% low.
proc switch_charged {name} {
    set time [dict get [simulate switch_capacitance $::switch_names icdr_llcr_sw_4] $name]
    expr {10e-6 * ($time - 0.1005e-9) / $::vdd * 1e12}
}

proc switch_figure {name} {
    attribute_value [pin VG icdr_llcr_sw_4] $name
}

test crosscheck-switch-1 {rise_capacitance of the LLCR switch's VG against a constant current} -body {
    compare "rise_capacitance of VG" [switch_figure rise_capacitance] [switch_charged time_up] pF 0.03
} -result agrees

test crosscheck-switch-2 {fall_capacitance of the LLCR switch's VG against a constant current} -body {
    compare "fall_capacitance of VG" [switch_figure fall_capacitance] [switch_charged time_down] pF 0.03
} -result agrees

test crosscheck-switch-3 {half or twice the Liberty's figure misses the tolerance} -body {
    set figure [switch_figure rise_capacitance]
    list [compare "half of rise_capacitance of VG" [expr {$figure / 2}] [switch_charged time_up] pF 0.03] \
        [compare "twice rise_capacitance of VG" [expr {$figure * 2}] [switch_charged time_up] pF 0.03]
} -match glob -result {{off by *} {off by *}}

cleanupTests
