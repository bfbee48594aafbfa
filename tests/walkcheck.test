# Second looks at the LLCR mode walk's figures at tt on the extracted island

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches walk.tcl]
source [file join $root char specify.tcl]

set cases [file join $root tests cases walkcheck]
set work [file join $root build tests walkcheck]
set liberty [file join $root lib icdrowse__tt_025C_1v80.lib]
set island icdr_isl_llcr
set corner tt_025C_1v80
set workers 8
file mkdir $work

# outcome of each run, {ok RESULT} or {error MESSAGE}, its wall time, and
# the group's figures from each extraction's load and ideal tables
set outcomes {}
set seconds {}
set group {}

# Extraction

# The island, the switch and icdr_nand2_1 as the configuration extracts
# them, the island with its wiring resistance
proc extract {} {
    global work island
    set folder [file join $work extraction]
    file delete -force $folder
    file mkdir $folder
    exec signoff extract signoff/icdrowse.toml $island icdr_llcr_sw_4 icdr_nand2_1 \
        --out [file join $folder extract] --to [file join $folder extracted] 2>@1

    set netlist [file join $folder extracted $island.spice]
    walk::check_netlist $island $netlist
    set resistors [regexp -all -line {^R} [walk::read_text $netlist]]
    if {$resistors == 0} {
        error "$netlist holds no wiring resistor"
    }
    return [file join $folder extracted]
}

# The walk's reduced netlist of the island, or the extracted netlist of
# another cell
proc netlist {cell} {
    global extraction island
    if {$cell eq $island} {
        walk_setup
        return [dict get $walk::setup reduced]
    }
    set path [file join $extraction $cell.spice]
    if {![file readable $path]} {
        error "signoff extract wrote no $path"
    }
    return $path
}

# Decks

# The walk's set-up at tt, with the header that benches/walk.tcl writes for
# its schematic stand-in and the netlist that it reduces from the extraction
proc walk_setup {} {
    global work island corner root header extraction
    if {[info exists header]} {
        return
    }
    set header [walk::schematic $island $corner $root [file join $work header]]
    set walk::setup [walk::prepare $island $corner [dict get $header vdd] [dict get $header header] \
        [file join $extraction $island.spice] [file join $work setup] $root]
}

# The walk's deck NAME, on the reduced netlist
proc planned {name} {
    global island
    walk_setup
    foreach deck [walk::plan $island] {
        if {[dict get $deck name] eq $name} {
            return [dict set deck netlist reduced]
        }
    }
    error "the walk plans no deck $name"
}

# The walk's own deck NAME, as a job for the runner. The ammeter copy of a
# deck senses the current from VVSS through VIDEAL_VVSS as column i_rail.
proc walk_job {job name ammeter} {
    global work island
    set found [planned $name]
    if {$ammeter} {
        dict set found columns [walk::columns $island {ga en y0 y1 y2 y3 i_rail}]
    }
    set text [walk::deck_text $found]
    if {$ammeter} {
        set line "VIDEAL_VVSS vvss 0 0\n"
        if {[string first $line $text] < 0} {
            error "the walk's $name deck has no '[string trim $line]'"
        }
        set text [string map [list $line "VIDEAL_VVSS vvss rail 0\nVSENSE_RAIL rail 0 0\n"] $text]
    }
    dict create name $job folder [file join $work runs $job] text $text \
        names [walk::expected_names $island $found] columns [dict get $found columns] \
        stop [dict get $found stop]
}

# The walk's deck NAME, a sleep-to-drowsy change, started from the sleep
# state of the LLCR island at tt that the walk reports (VVSS 0.157 V, VVDD
# 0.675 V). Its fine copy ends 100 ns after the walk's window, with steps of
# at most 0.2 ns where the walk's hold allows 100 ns, and prints ngspice's
# own mean of VVSS over that window.
proc mean_job {job name} {
    global work island
    set found [planned $name]
    dict set found nodeset [dict create q 0.157 qb 0.675 vvss 0.157 vvdd 0.675 vg 0]
    set names [walk::expected_names $island $found]
    set change [dict get $walk::timing change]
    set end [expr {$change + [dict get $walk::timing window]}]
    if {[string match *_fine $job]} {
        dict set found stop [expr {$end + 100e-9}]
        dict set found maximum 0.2e-9
    }
    set text [walk::deck_text $found]
    if {[string match *_fine $job]} {
        set done "echo icdr_deck_done\n"
        if {[string first $done $text] < 0} {
            error "the walk's $name deck has no end marker"
        }
        set text [string map [list $done "let vvss_chip = v(vvss) - v(vss_chip)\nmeas tran vvss_avg avg vvss_chip\
            from=[walk::num $change] to=[walk::num $end]\nprint vvss_avg\n$done"] $text]
        lappend names vvss_avg
    }
    dict create name $job folder [file join $work runs $job] text $text names $names \
        columns [dict get $found columns] stop [dict get $found stop]
}

# A deck of tests/cases/walkcheck on the reduced netlist, as a job
proc case_job {name names} {
    global work cases island
    walk_setup
    set text [walk::read_text [file join $cases $name.sp]]
    set text [string map [list @HEADER@ [dict get $walk::setup header] @ISLAND@ [netlist $island] \
        @SWITCH@ [netlist icdr_llcr_sw_4]] $text]
    dict create name $name folder [file join $work runs $name] text $text names $names columns {} stop 0
}

# Runner

# Runs JOBS with $workers ngspice processes at most, each on one thread in
# its own folder, and keeps each one's values and table, or its error
proc run_jobs {jobs} {
    global queue workers
    set queue $jobs
    ::pool::run $workers next_job job_ended
}

proc next_job {} {
    global queue
    if {[llength $queue] == 0} {
        return ""
    }
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    walk::write_run [dict get $job folder] [dict get $job text]
    return [list $job [dict get $job folder]]
}

proc job_ended {job folder problem time} {
    global outcomes seconds
    set name [dict get $job name]
    dict set seconds $name $time
    if {$problem ne ""} {
        dict set outcomes $name [list error "$name: $problem"]
    } elseif {[catch {walk::read_results $folder [dict get $job names] [dict get $job columns] \
            [dict get $job stop]} result]} {
        dict set outcomes $name [list error "$name: $result"]
    } else {
        dict set outcomes $name [list ok $result]
    }
}

# Every run of the file, once and side by side, the longest first. A run
# whose extraction or deck fails keeps the error.
proc run_all {} {
    global outcomes extraction started
    if {[info exists started]} {
        return
    }
    set started [clock milliseconds]
    set failed ""
    if {[catch {extract} result]} {
        set failed "extraction: $result"
    } else {
        set extraction $result
    }

    set jobs {}
    foreach {name deck ammeter} {
        load load 0
        ideal ideal 0
        ideal_ammeter ideal 1
        active_0 active_0 0
        active_1 active_1 0
        margins_drowsy margins_drowsy 0
        margins_active margins_active 0
        drowsy_sleep_0 drowsy_sleep_0 mean
        drowsy_sleep_fine drowsy_sleep_0 mean
        island_ron {ron_vss_ohm ron_vdd_ohm} case
        switch_share {switch_vdd_pa} case
    } {
        if {$failed ne ""} {
            dict set outcomes $name [list error $failed]
            continue
        }
        set status [catch {
            if {$ammeter eq "case"} {
                case_job $name $deck
            } elseif {$ammeter eq "mean"} {
                mean_job $name $deck
            } else {
                walk_job $name $deck $ammeter
            }
        } result]
        if {$status} {
            dict set outcomes $name [list error "$name: $result"]
        } else {
            lappend jobs $result
        }
    }
    run_jobs $jobs
}

# The values and table of run NAME
proc outcome {name} {
    global outcomes
    run_all
    if {![dict exists $outcomes $name]} {
        error "no run $name"
    }
    lassign [dict get $outcomes $name] status result
    if {$status ne "ok"} {
        error $result
    }
    return $result
}

proc value {name key} {
    dict get [outcome $name] values $key
}

proc table {name} {
    dict get [outcome $name] table
}

# Prints both figures; returns "agrees" within TOLERANCE (a fraction of the
# reference), or how far off the check is
proc compare {what reference check unit tolerance {names {walk second}}} {
    lassign $names reference_name check_name
    set off [expr {($check - $reference) / abs($reference)}]
    puts [format "%s: %s %.6g %s, %s %.6g %s, ratio %.4f" $what \
        $reference_name $reference $unit $check_name $check $unit [expr {$reference / $check}]]
    if {abs($off) <= $tolerance} {
        return agrees
    }
    return [format "off by %+.2f%%, over %g%%" [expr {100 * $off}] [expr {100 * $tolerance}]]
}

# The walk's figures

# Drop and delay penalty of the group of four, taken from the load and
# ideal tables as benches/walk.tcl takes them
proc group_figures {load ideal} {
    set start [dict get $walk::timing load_start]
    set step [dict get $walk::timing load_step]
    set fall [walk::bump $load $start [expr {$start + $step}]]
    set rise [walk::bump $load [expr {$start + $step}] [expr {$start + 2 * $step}]]
    set figures [walk::delays $load $ideal $start [expr {$start + $step}] [dict get $walk::setup vdd]]
    dict set figures fall_vvss_mv [dict get $fall vvss_mv]
    dict set figures drop_mv [expr {max([dict get $fall worst_mv], [dict get $rise worst_mv])}]
    return $figures
}

proc walk_figure {name} {
    global group
    if {[dict size $group] == 0} {
        walk_setup
        set group [group_figures [table load] [table ideal]]
    }
    dict get $group $name
}

# The island's own active leakage from VDD, without the VG driver, as the
# walk reads it: the less leaky of the two stored values. It holds the well
# diode's 0.0005 pA at tt.
proc active_leak {} {
    expr {min([value active_0 op_i_vdd], [value active_1 op_i_vdd]) * 1e12}
}

# Leakage

# Levels of the logic nets in the walk's active op of stored VALUE: the
# deck's steady inputs and the op's latch nodes, carried through the
# island's schematic. Returns {cell state} of every logic cell.
proc logic_states {value} {
    global root island
    run_all
    set text [walk::deck_text [planned active_$value]]
    set vdd [dict get $walk::setup vdd]
    set levels {}
    foreach port {CI EN GA GB} {
        set node [dict get $walk::nodes $port]
        if {![regexp -line "^V\\S+ $node 0 (\\S+)\$" $text -> level] || ![char::is_number $level]} {
            error "the active_$value deck does not hold $port steady"
        }
        dict set levels $port [expr {$level > $vdd / 2}]
    }
    set op [outcome active_$value]
    set q [dict get $op values op_q]
    set qb [dict get $op values op_qb]
    walk::check_latch [walk::latch_ratio $q $qb [dict get $op values op_vvss]] "active_$value op"
    dict set levels Q [expr {$q > $vdd / 2}]
    dict set levels QB [expr {$qb > $vdd / 2}]

    # the logic cells and their nets
    set functions {icdr_nand2_1 {{A B} {!($A && $B)}} icdr_inv_1 {{A} {!$A}}}
    set instances {}
    set schematic [file join $root cells $island $island.cdl]
    foreach line [split [regsub -all {\n\+} [walk::read_text $schematic] " "] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set cell [lindex $fields end]
        if {![string match -nocase x* [lindex $fields 0]] || ![dict exists $functions $cell]} {
            continue
        }
        set ports [walk::subckt_ports [walk::read_text [file join $root cells $cell $cell.cdl]] $cell $cell]
        set nets [lrange $fields 1 end-1]
        if {[llength $nets] != [llength $ports]} {
            error "$schematic: [lindex $fields 0] has [llength $nets] nets for the [llength $ports] ports of $cell"
        }
        set pins {}
        foreach port $ports net $nets {
            dict set pins $port [string toupper $net]
        }
        lappend instances [list [lindex $fields 0] $cell $pins]
    }

    # Each cell whose inputs are known sets its output, until none is left
    set states {}
    while {[llength $instances] > 0} {
        set waiting {}
        foreach instance $instances {
            lassign $instance name cell pins
            lassign [dict get $functions $cell] inputs function
            set known 1
            set state {}
            foreach pin $inputs {
                set net [dict get $pins $pin]
                if {![dict exists $levels $net]} {
                    set known 0
                    break
                }
                set $pin [dict get $levels $net]
                lappend state [expr {[dict get $levels $net] ? $pin : "!$pin"}]
            }
            if {!$known} {
                lappend waiting $instance
                continue
            }
            set output [dict get $pins Y]
            set level [expr $function]
            if {[dict exists $levels $output] && [dict get $levels $output] != $level} {
                error "$name drives $output to $level against the active_$value op"
            }
            dict set levels $output $level
            lappend states [list $cell [join $state &]]
        }
        if {[llength $waiting] == [llength $instances]} {
            error "the inputs of [join [lmap instance $waiting {lindex $instance 0}] {, }] are never known"
        }
        set instances $waiting
    }
    return $states
}

# leakage_power of CELL in state WHEN, in nW, from the committed Liberty
proc cell_leakage {cell when} {
    global liberty
    if {![info exists ::library]} {
        set ::library [specify::read_liberty $liberty]
    }
    set found {}
    foreach group [specify::children [specify::find_cell $::library $cell] leakage_power] {
        if {[specify::at_most_once $group when] eq $when} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "$liberty: $cell has [llength $found] leakage_power groups when $when, not one"
    }
    set value [specify::attribute [lindex $found 0] value]
    if {[llength $value] != 1} {
        error "$liberty: $cell's leakage_power when $when has [llength $value] values, not one"
    }
    specify::number [lindex $value 0]
}

# The Liberty's leakage of the cells in STATES, in pA. leakage_power is the
# power from VDD, so its current is the power over VDD.
proc liberty_leak {states} {
    set power 0.0
    foreach pair $states {
        set power [expr {$power + [cell_leakage {*}$pair]}]
    }
    expr {$power / [dict get $walk::setup vdd] * 1e3}
}

# Devices of a netlist, each counted m times, by model
proc device_count {path} {
    set counts {}
    foreach line [split [regsub -all {\n\+} [walk::read_text $path] " "] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $fields 0]]} {
            continue
        }
        set multiple 1
        set model ""
        foreach field [lrange $fields 1 end] {
            if {[regexp {^m=([0-9]+)$} $field -> multiple]} {
                continue
            }
            if {[string match sky130_fd_pr__* $field]} {
                set model $field
            }
        }
        if {$model ne ""} {
            dict incr counts $model $multiple
        }
    }
    return $counts
}

# Capacitance of every extracted capacitor on NET, in F
proc net_capacitance {path net} {
    set total 0.0
    foreach line [split [walk::read_text $path] \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            continue
        }
        if {$first ne $net && $second ne $net} {
            continue
        }
        if {![char::is_number $value]} {
            error "$path: '$line' has no value"
        }
        set total [expr {$total + $value}]
    }
    return $total
}

# The active op holds the chain at A&!B (CI high, EN low), the group at
# !A&B (GA low, GB high) and the latch with one inverter's A high, and the
# latch's leaking pfet carries 86% of the sum. The Liberty read 0.03% over
# the walk at tt. char's leakage decks run at gmin 1e-15, which adds 0.06%
# on these cells against the walk's 1e-18, and the cells leak 0.02% more in
# the island than alone. The switch's own share is a few femtoamperes.
# 0.5% leaves room for that and still catches the group in another state.
test walkcheck-leak-1 {the island's active leakage against the Liberty states of the active op, plus the switch} -body {
    set states [logic_states 0]
    if {abs([liberty_leak [logic_states 1]] / [liberty_leak $states] - 1) > 1e-9} {
        error "the two stored values give different Liberty sums"
    }
    set counts {}
    foreach pair $states {
        dict incr counts [join $pair " "]
    }
    set switch [value switch_share switch_vdd_pa]
    puts [format "active op: %s; switch's own share %.4g pA" \
        [join [lmap {pair count} $counts {string cat "$count $pair"}] {, }] $switch]
    compare "active leakage" [active_leak] [expr {[liberty_leak $states] + $switch}] pA 0.005 {walk Liberty}
} -result agrees

# The taps hold no device, and Magic extracts no well diode (the walk adds
# it from the layout), so the island's devices are those of its logic cells
# and switch.
test walkcheck-leak-2 {the extracted island holds exactly the devices of its cells' schematics} -body {
    run_all
    set expected {}
    foreach line [split [walk::read_text [file join $root cells $island $island.cdl]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $fields 0]]} {
            continue
        }
        set cell [lindex $fields end]
        dict for {model count} [device_count [file join $root cells $cell $cell.cdl]] {
            dict incr expected $model $count
        }
    }
    set extracted [device_count [netlist $island]]
    puts "extracted devices: $extracted"
    expr {[lsort -stride 2 $extracted] eq [lsort -stride 2 $expected]}
} -result 1

test walkcheck-leak-3 {twice, half, or the group with GA high misses the Liberty} -body {
    set states [logic_states 0]
    set sum [liberty_leak $states]
    set high [lmap pair $states {expr {$pair eq {icdr_nand2_1 !A&B} ? {icdr_nand2_1 A&B} : $pair}}]
    list [compare "twice active_leak_pa" [expr {2 * [active_leak]}] $sum pA 0.005 {walk Liberty}] \
        [compare "half active_leak_pa" [expr {[active_leak] / 2}] $sum pA 0.005 {walk Liberty}] \
        [compare "active_leak_pa against GA high" [active_leak] [liberty_leak $high] pA 0.005 {walk Liberty}]
} -match glob -result {{off by *} {off by *} {off by *}}

# Rail drop

# Peak current of the group into VVSS on ideal rails between START and
# END, in A. In the ideal deck NST still joins VVSS to chip-side VSS, which
# the package lets move by about 9 mV, so part of the group's current leaves
# through NST and not the ammeter. That part is chip-side VSS over NST's
# resistance.
proc group_peak {start end} {
    set table [table ideal_ammeter]
    set resistance [value island_ron ron_vss_ohm]
    set peak 0.0
    foreach time [dict get $table time] current [dict get $table i_rail] ground [dict get $table vss_chip] {
        if {$time >= $start && $time <= $end} {
            set peak [expr {max($peak, $current - $ground / $resistance)}]
        }
    }
    return $peak
}

proc hand_drop {edge} {
    set start [dict get $walk::timing load_start]
    set step [dict get $walk::timing load_step]
    if {$edge eq "fall"} {
        set peak [group_peak $start [expr {$start + $step}]]
    } else {
        set peak [group_peak [expr {$start + $step}] [expr {$start + 2 * $step}]]
    }
    expr {$peak * [value island_ron ron_vss_ohm] * 1e3}
}

test walkcheck-drop-1 {drop_mv is the rise of VVSS as the group falls} -body {
    expr {[walk_figure drop_mv] == [walk_figure fall_vvss_mv]}
} -result 1

test walkcheck-drop-2 {the ammeter copy of the ideal deck gives the walk's own ideal delays} -body {
    walk_setup
    set copy [group_figures [table load] [table ideal_ammeter]]
    set apart {}
    foreach name [dict keys $copy *_ideal_ps] {
        if {abs([dict get $copy $name] / [walk_figure $name] - 1) > 1e-3} {
            lappend apart $name
        }
    }
    set apart
} -result {}

# NST's resistance is taken in the walk's reduced netlist, which has no
# wiring resistance (95 Ohm at tt). VVSS carries about 40 fF, which NST
# drains in about 4 ps, so the rail follows the current closely. The group
# draws less once its sources rise, which lowers the bump, and chip-side VSS
# moves under the rail with the package, which raises it. The walk came out
# 2% over the hand figure at tt, and 20% still fails a factor of 2.
test walkcheck-drop-3 {drop_mv against the group's peak current on ideal rails times NST's resistance} -body {
    puts [format "NST on-resistance in the reduced netlist %.4g Ohm (PST %.4g Ohm); group peak %.4g mA" \
        [value island_ron ron_vss_ohm] [value island_ron ron_vdd_ohm] \
        [expr {[group_peak 5e-9 25e-9] * 1e3}]]
    compare "rail drop" [walk_figure drop_mv] [hand_drop fall] mV 0.2 {walk hand}
} -result agrees

test walkcheck-drop-4 {twice, half, or the rising edge's current misses the hand figure} -body {
    list [compare "twice drop_mv" [expr {2 * [walk_figure drop_mv]}] [hand_drop fall] mV 0.2 {walk hand}] \
        [compare "half drop_mv" [expr {[walk_figure drop_mv] / 2}] [hand_drop fall] mV 0.2 {walk hand}] \
        [compare "drop_mv against the rising edge" [walk_figure drop_mv] [hand_drop rise] mV 0.2 {walk hand}]
} -match glob -result {{off by *} {off by *} {off by *}}

# Stage delay on ideal rails

# The load: the bench's capacitor plus the island's wiring on the output
# beyond the cell's own, which the Liberty already holds (about 0.12 fF)
proc stage_load {output} {
    global island
    set text [walk::deck_text [planned ideal]]
    set node [string tolower $output]
    if {![regexp -line "^CLOAD_$output $node \\S+ (\\S+)f\$" $text -> load] || ![char::is_number $load]} {
        error "the ideal deck has no load on $output"
    }
    set wiring [expr {[net_capacitance [netlist $island] $output]
        - [net_capacitance [netlist icdr_nand2_1] Y]}]
    expr {$load * 1e-3 + $wiring * 1e12}
}

# {rise fall} of icdr_nand2_1's arc from PIN at the walk's input slew (20%
# to 80% of its straight ramp) and LOAD in pF, in ps
proc liberty_delay {pin load} {
    global liberty
    if {![info exists ::library]} {
        set ::library [specify::read_liberty $liberty]
    }
    set slew [expr {0.6 * [dict get $walk::timing ramp] * 1e9}]
    foreach arc [specify::arcs $::library icdr_nand2_1 $slew $load] {
        lassign $arc related output rise fall
        if {$related eq $pin && $output eq "Y"} {
            return [list [expr {$rise * 1e3}] [expr {$fall * 1e3}]]
        }
    }
    error "$liberty has no arc $pin to Y of icdr_nand2_1"
}

# Each output against the table at its own load. The walk read 0.5 to 1.0%
# under the table at tt. Its load capacitors return to chip-side VSS, which
# the package lets move by about 9 mV during the edge. With the capacitors
# on true ground, Y1 to Y3 came within 0.1% of the cell simulated alone.
proc delay_looks {edge pin {scale 1.0} {table_edge ""}} {
    run_all
    if {$table_edge eq ""} {
        set table_edge $edge
    }
    set looks {}
    foreach output {Y0 Y1 Y2 Y3} {
        set load [stage_load $output]
        lassign [liberty_delay $pin $load] rise fall
        set delay [expr {$scale * [walk_figure delay_${edge}_[string tolower $output]_ideal_ps]}]
        lappend looks [compare [format "GA to %s %s, %.4g fF" $output $edge [expr {$load * 1e3}]] \
            $delay [expr {$table_edge eq "rise" ? $rise : $fall}] ps 0.02 [list walk "$pin $table_edge"]]
    }
    return $looks
}

test walkcheck-delay-1 {ideal-rails fall delays against cell_fall of A to Y} -body {
    delay_looks fall A
} -result {agrees agrees agrees agrees}

test walkcheck-delay-2 {ideal-rails rise delays against cell_rise of A to Y} -body {
    delay_looks rise A
} -result {agrees agrees agrees agrees}

test walkcheck-delay-3 {twice, half, a swapped edge or pin B's rise misses the table} -body {
    list [delay_looks fall A 2.0] [delay_looks rise A 0.5] [delay_looks fall A 1.0 rise] \
        [delay_looks rise A 1.0 fall] [delay_looks rise B]
} -match glob -result [lrepeat 5 [lrepeat 4 {off by *}]]

# Noise margins

# The table of the walk's sweep DECK (margins_drowsy or margins_active)
proc sweep_table {deck} {
    global work island
    set values [dict get [outcome $deck] values]
    set sweep [walk::margin_columns $island]
    set path [file join $work runs $deck table.txt]
    walk::parse_table [walk::read_text $path] [dict get $sweep columns] [walk::sweep_end $values] $path \
        [dict get $sweep vectors]
}

# The walk's noise margins of the chain's first stage in drowsy, from its
# own deck, with the ends of its sweep
proc walk_margins {} {
    set values [dict get [outcome margins_drowsy] values]
    dict merge [walk::noise_margins [sweep_table margins_drowsy] "the walk's sweep"] \
        [dict create low [dict get $values margin_low] high [dict get $values margin_high]]
}

# The walk's sweep DECK with its sweep replaced: the stage's small-signal
# gain by an ac analysis at each input of POINTS, and its output at LOW and
# HIGH
proc gain_job {job points low high {deck margins_drowsy}} {
    global work island
    set text [walk::deck_text [planned $deck]]
    set first [lindex [walk::margin_lines $island] 0]
    set last [lindex [walk::margin_lines $island] end]
    set start [string first $first $text]
    set end [string first $last $text]
    if {$start < 0 || $end < 0 || [string first "\nVCI ci 0 0\n" $text] < 0} {
        error "the walk's $deck deck has no sweep of VCI"
    }
    set lines [list $first]
    set names {}
    set index 0
    set swept {margin_low margin_high margin_step}
    foreach point $points {
        incr index
        lappend lines "alter vci dc=[walk::num $point]" "ac lin 1 1 1" \
            "let gain_$index = real(v(xisland.$walk::stage_node))" "print gain_$index"
        lappend names gain_$index
    }
    foreach {name input} [list out_low $low out_high $high] {
        lappend lines "alter vci dc=[walk::num $input]" op "let $name = v(xisland.$walk::stage_node)" \
            "print $name"
        lappend names $name
    }
    set text [string replace $text $start [expr {$end + [string length $last] - 1}] [join $lines \n]]
    set text [string map [list "\nVCI ci 0 0\n" "\nVCI ci 0 0 AC 1\n"] $text]
    dict create name $job folder [file join $work runs $job] text $text \
        names [concat [lmap name [walk::expected_names $island [planned $deck]] {
            expr {$name in $swept ? [continue] : $name}
        }] $names] columns {} stop 0 \
        points $points
}

# Inputs from FROM to TO in steps of STEP, both ends included
proc grid {from to step} {
    set count [expr {int(round(($to - $from) / $step))}]
    set points {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend points [expr {$from + ($to - $from) * $i / $count}]
    }
    return $points
}

# The lowest and highest inputs at which the gains of job JOB pass -1,
# between its grid points
proc unity_inputs {job} {
    set values [dict get [outcome [dict get $job name]] values]
    set crossings {}
    set previous ""
    set index 0
    foreach point [dict get $job points] {
        incr index
        set gain [dict get $values gain_$index]
        if {$previous ne "" && ($previous + 1) * ($gain + 1) < 0} {
            lappend crossings [expr {$previous_point + (-1 - $previous) * ($point - $previous_point)
                / ($gain - $previous)}]
        }
        set previous $gain
        set previous_point $point
    }
    if {[llength $crossings] == 0} {
        error "[dict get $job name]: the gain never passes -1"
    }
    list [lindex $crossings 0] [lindex $crossings end]
}

# The second method: the gain on a 10 mV grid over the walk's sweep, then
# on a 0.5 mV grid 10 mV either side of its first and last crossings of -1
proc gain_margins {} {
    global gain_margins
    if {[info exists gain_margins]} {
        return $gain_margins
    }
    set walk [walk_margins]
    set low [dict get $walk low]
    set high [dict get $walk high]
    set coarse [gain_job gain_coarse [grid $low $high 0.01] $low $high]
    run_jobs [list $coarse]
    lassign [unity_inputs $coarse] vil vih
    set fine {}
    foreach name {gain_vil gain_vih} point [list $vil $vih] {
        lappend fine [gain_job $name [grid [expr {$point - 0.01}] [expr {$point + 0.01}] 0.0005] $low $high]
    }
    run_jobs $fine
    set vil [lindex [unity_inputs [lindex $fine 0]] 0]
    set vih [lindex [unity_inputs [lindex $fine 1]] end]
    set values [dict get [outcome gain_coarse] values]
    set voh [dict get $values out_low]
    set vol [dict get $values out_high]
    set gain_margins [dict create vil_v $vil vih_v $vih voh_v $voh vol_v $vol \
        nml_mv [expr {($vil - $vol) * 1e3}] nmh_mv [expr {($voh - $vih) * 1e3}]]
    puts [format "gain -1 at %.5f and %.5f V, sweep's slope -1 at %.5f and %.5f V" $vil $vih \
        [dict get $walk vil_v] [dict get $walk vih_v]]
    return $gain_margins
}

# The sweep's finite slopes and ngspice's small-signal gain find the same
# unity-gain points to about 0.3 mV (the sweep's 5 mV steps, LLCR island
# at tt, drowsy, where NML and NMH lie 211 mV apart), so 2 mV catches a
# margin read from the wrong side
test walkcheck-margins-1 {the walk's drowsy NML and NMH against the small-signal gain's} -body {
    set walk [walk_margins]
    set gain [gain_margins]
    list [compare NML [dict get $walk nml_mv] [dict get $gain nml_mv] mV 0] \
        [expr {abs([dict get $walk nml_mv] - [dict get $gain nml_mv]) <= 2}] \
        [expr {abs([dict get $walk nmh_mv] - [dict get $gain nmh_mv]) <= 2}]
} -match glob -result {* 1 1}

test walkcheck-margins-2 {twice, half, or NMH as NML misses the small-signal gain's NML by more than 2 mV} -body {
    set walk [walk_margins]
    set nml [dict get [gain_margins] nml_mv]
    lmap reading [list [expr {2 * [dict get $walk nml_mv]}] [expr {[dict get $walk nml_mv] / 2}] \
            [dict get $walk nmh_mv]] {
        expr {abs($reading - $nml) > 2}
    }
} -result {1 1 1}

# The stage's steepest gain: the walk takes the largest fall between two
# points of a sweep over their 5 mV, which is the mean of the stage's
# small-signal gain across them where the curve is smooth. The second look
# averages ngspice's ac gain at 21 points across that interval by the
# trapezoidal rule. In active the walk's steepest slope (14.76 on the LLCR
# island at tt) sets stage_gain.
proc gain_across_steepest {deck} {
    global gain_across
    if {[info exists gain_across($deck)]} {
        return $gain_across($deck)
    }
    set values [dict get [outcome $deck] values]
    set table [sweep_table $deck]
    lassign [walk::curve_slopes $table "the walk's $deck"] middles slopes
    set steepest [lsearch -exact $slopes [tcl::mathfunc::min {*}$slopes]]
    set from [lindex [dict get $table sweep] $steepest]
    set to [lindex [dict get $table sweep] [expr {$steepest + 1}]]
    set job [gain_job gain_steepest_$deck [grid $from $to [expr {($to - $from) / 20}]] \
        [dict get $values margin_low] [dict get $values margin_high] $deck]
    run_jobs [list $job]
    set gains [dict get [outcome gain_steepest_$deck] values]
    set points [dict get $job points]
    set area 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        set area [expr {$area - ([dict get $gains gain_$i] + [dict get $gains gain_[expr {$i + 1}]]) / 2.0
            * ([lindex $points $i] - [lindex $points [expr {$i - 1}]])}]
    }
    set gain_across($deck) [list [walk::steepest_gain $table "the walk's $deck"] [expr {$area / ($to - $from)}]]
    puts [format "%s, steepest interval %.5f to %.5f V: walk's slope %.4g, mean ac gain %.4g" $deck $from $to \
        {*}$gain_across($deck)]
    return $gain_across($deck)
}

test walkcheck-gain-1 {the active curve's steepest slope against the mean small-signal gain across it} -body {
    lassign [gain_across_steepest margins_active] walk second
    compare "steepest gain, active" $walk $second "" 0.05 {walk ac}
} -result agrees

test walkcheck-gain-2 {twice, half, or the drowsy curve's steepest slope misses the active gain} -body {
    lassign [gain_across_steepest margins_active] walk second
    set drowsy [walk::steepest_gain [sweep_table margins_drowsy] "the walk's margins_drowsy"]
    list [compare "twice" [expr {2 * $walk}] $second "" 0.05 {walk ac}] \
        [compare "half" [expr {$walk / 2}] $second "" 0.05 {walk ac}] \
        [compare "drowsy" $drowsy $second "" 0.05 {walk ac}]
} -match glob -result {{off by *} {off by *} {off by *}}

# In drowsy the steepest step of the sweep is where the chain's later stages
# flip together and VVSS falls back; ac operating points across it land on
# either of two DC solutions, so their gains do not average to the step.
# A listed miss: the drowsy curve's steepest slope is a snap, not a gain.
test walkcheck-gain-3 {the drowsy curve's steepest slope against the mean small-signal gain across it} -body {
    lassign [gain_across_steepest margins_drowsy] walk second
    compare "steepest gain, drowsy" $walk $second "" 0.05 {walk ac}
} -result agrees

# Mean VVSS over the sleep-to-drowsy change

# The walk's mean over its hold's own steps, against ngspice's mean over
# steps of at most 0.2 ns: 0.275802 V against 0.275401 V (LLCR island at
# tt), where the hold's steps in the window reach 48 ns
proc walk_mean {start end {column vvss}} {
    walk::mean_over [walk::from_chip_vss [table drowsy_sleep_0]] $column $start $end
}

test walkcheck-mean-1 {the walk's mean VVSS over its window against ngspice's own on fine steps} -body {
    run_all
    set change [dict get $walk::timing change]
    compare "mean VVSS, sleep to drowsy" [walk_mean $change [expr {$change + [dict get $walk::timing window]}]] \
        [value drowsy_sleep_fine vvss_avg] V 0.005 {walk ngspice}
} -result agrees

test walkcheck-mean-2 {twice, half, or the window before the change misses} -body {
    run_all
    set change [dict get $walk::timing change]
    set window [dict get $walk::timing window]
    set mean [walk_mean $change [expr {$change + $window}]]
    set reference [value drowsy_sleep_fine vvss_avg]
    list [compare "twice" [expr {2 * $mean}] $reference V 0.005 {walk ngspice}] \
        [compare "half" [expr {$mean / 2}] $reference V 0.005 {walk ngspice}] \
        [compare "before the change" [walk_mean 0 $change] $reference V 0.005 {walk ngspice}]
} -match glob -result {{off by *} {off by *} {off by *}}

run_all
puts [format "walkcheck: %.1f s of wall time; runs %s" [expr {([clock milliseconds] - $started) / 1000.0}] \
    [join [lmap {name time} $seconds {format "%s %.1f s" $name $time}] {, }]]

cleanupTests
