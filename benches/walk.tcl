#!/usr/bin/env tclsh
# Mode walk of one gated island at one corner. Each mode change of the walk
# is its own ngspice deck, started from the operating point of the mode
# before it, and a fixed number of workers run the decks as soon as the
# decks they start from have ended. The figures are printed as "name = value"
# lines, and any failed run, missing value or rejected solution stops the
# walk with a non-zero exit. An operating point that disagrees with the end
# of its transient does not stop it: the largest difference is printed as
# settle_mv, which the specification judges, the largest change of a
# leakage reading from gmin 1e-18 to 1e-20 as gmin_off_pct, and the largest
# imbalance of the current in from VDD against the current out by VSS as
# kcl_off_pct. The rated load runs on signoff's RC netlist and every other
# deck on a netlist that the walk reduces from it; at one corner the two are
# compared, and the differences printed as reduced_*. DC sweeps of a chain
# stage give its noise margins in drowsy and active, and the sleep current
# is taken apart into the model currents of every device.

package require Tcl 8.6
package require cmdline

# the characteriser's log parser and ngspice worker pool, and the walk's
# noise margins and sleep-current parts
foreach part {results pool} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] char $part.tcl]
}
foreach part {margins parts} {
    source [file join [file dirname [file normalize [info script]]] walk $part.tcl]
}

namespace eval walk {
    # package model on true VDD and VSS (217 mOhm, 8.18 nH, 5.32 pF)
    variable package {r 0.217 l 8.18e-9 c 5.32e-12}

    # Times in seconds. The sleep rails settle by leakage alone, which took
    # 0.6 s at tt on the schematic, so the sleep hold runs for 1 s. On the
    # extracted LLCR island at tt, VVSS was still 7.6 mV under its drowsy
    # operating point after 50 us, creeping up with a time constant of about
    # 20 us, so a drowsy hold runs for 100 us and the bit is read at its end.
    # A wake and the rated load cap their step at 1/10000 of their length
    # (20 ps on a wake): a cap twice as long moved a wake by 3% and the
    # delay penalty by 1.2 points, one half as long by up to 2.5% and 0.014
    # points (LLCR and CR islands at tt).
    # A hold caps it at 1/1000 (100 ns on a drowsy hold): against 1/10000,
    # the holds' ends moved by at most 0.08 mV and their bounce by 0.002 mV
    # on the LLCR island at tt and the CR island at ss. At ss the sleeping
    # latch lost its bit after 1 ms, and steps of 100 us held it on its
    # metastable point where steps of 10 us let it fall to one side by 10 ms,
    # so the sleep hold takes a time point every 10 us for its first 20 ms;
    # against 0.1 s of such points, the same two holds ended within 7 uV.
    variable timing {
        change 5e-9
        edge 100e-12
        ramp 83.333e-12
        write_end 2e-9
        write_after 200e-9
        write_length 10e-9
        drowsy 100e-6
        sleep 1.0
        sleep_fine 0.02
        sleep_fine_step 10e-6
        wake 200e-9
        window 200e-9
        steps 10000
        hold_steps 1000
        read_ramp 1e-6
        read_stop 3e-6
        read_step 10e-9
        load_start 5e-9
        load_step 20e-9
    }

    # Thresholds of the measurements and tolerances of the second looks
    variable limits {
        metastable 0.8
        wake_fall 0.9
        wake_rail 0.1
        rail_still 1e-3
        bounce_low 0.5
        bounce_high 1.6
        bounce_floor_mv 1.0
    }

    variable islands {
        icdr_isl_llcr {
            ports {CI EN GA GB DROWSY SLEEPB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVDD VVSS}
            vvdd 1 drowsy 1
        }
        icdr_isl_cr {
            ports {CI EN GA GB DROWSY VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVSS}
            vvdd 0 drowsy 1
        }
        icdr_isl_foot {
            ports {CI EN GA GB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVSS}
            vvdd 0 drowsy 0
        }
    }

    # Levels of the mode inputs and of the VG driver's gates, in VDD
    variable modes {
        active {sleepb 0 drowsy 0 up_b 0 clock_b 0 down 0 clock 1}
        sleep  {sleepb 1 drowsy 0 up_b 1 clock_b 0 down 1 clock 1}
        drowsy {sleepb 0 drowsy 1 up_b 1 clock_b 1 down 0 clock 0}
    }

    # Bench nodes for the island's ports
    variable nodes {
        CI ci EN en GA ga GB gb DROWSY drowsy SLEEPB sleepb VG vg CO co
        Y0 y0 Y1 y1 Y2 y2 Y3 y3 Q q QB qb VDD vdd_island VSS vss_island
        VVDD vvdd VVSS vvss
    }

    # the figures that the specification reads, printed first
    variable headline {
        vcr_v vvdd_v vvdd_drop_mv retain0 retain1 wake_drowsy_ns wake_sleep_ns drop_mv drop_pct
        delay_penalty_pct enable_bump_mv sleep_leak_pa active_leak_pa sleep_ratio driver_ratio
        bounce_mv bounce_sleep_drowsy_mv settle_mv gmin_off_pct kcl_off_pct reduced_vcr_pct
        reduced_leak_pct reduced_wake_pct parts_off_pct stage_gain nml_drowsy_mv nmh_drowsy_mv nml_held_mv
        nmh_held_mv nml_active_mv nmh_active_mv sleep_power_pw vvss_mean_sleep_drowsy_v
        group_delay_ps pdp_zj sleep_vvdd_v sleep_vvss_v walk_wall_s
    }

    # the corner at which the reduced netlist is compared with the full one
    variable compare_corner tt_025C_1v80

    variable setup
    variable pool
}

proc walk::say {text} {
    puts $text
    flush stdout
}

interp alias {} walk::read_text {} char::read_text
interp alias {} walk::write_text {} char::write_text

proc walk::num {value} {
    format %.10g $value
}

# Set-up

# Process, temperature and supply from a corner name such as ss_100C_1v60
proc walk::corner_figures {corner} {
    if {![regexp {^([a-z]{2})_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $corner -> process minus temp whole fraction]} {
        error "corner '$corner' is not of the form tt_025C_1v80"
    }
    set temp [scan $temp %d]
    if {$minus eq "n"} {
        set temp [expr {-$temp}]
    }
    dict create process $process temp $temp vdd [expr "$whole.$fraction"]
}

# The schematic stand-in: the island's CDL with the CDLs of its cells, and a
# header like the one signoff writes for the corner
proc walk::schematic {island corner root folder} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "no combined models at $models"
    }
    set figures [corner_figures $corner]
    set header [file join $folder schematic header.spice]
    write_text $header [join [list "* $corner, for the schematic stand-in" \
        ".lib \"$models\" [dict get $figures process]" \
        ".option seed=1" \
        ".temp [dict get $figures temp]" \
        ".param vdd=[dict get $figures vdd]"] \n]\n

    set text ""
    foreach cell [list $island icdr_nand2_1 icdr_inv_1 icdr_tap_aon icdr_llcr_sw_4 icdr_cr_sw_4 \
            icdr_foot_sw_4] {
        append text [read_text [file join $root cells $cell $cell.cdl]] \n
    }
    set netlist [file join $folder schematic $island.spice]
    write_text $netlist $text
    return [dict merge $figures [dict create header $header netlist $netlist]]
}

# The ports of subcircuit NAME in a netlist's text, or an error
proc walk::subckt_ports {text name where} {
    set joined [regsub -all {\n\+} $text " "]
    foreach line [split $joined \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt"
                && [string equal -nocase [lindex $fields 1] $name]} {
            set ports {}
            foreach field [lrange $fields 2 end] {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend ports [string toupper $field]
            }
            return $ports
        }
    }
    error "$where holds no subcircuit $name"
}

proc walk::check_netlist {island netlist} {
    variable islands
    set ports [subckt_ports [read_text $netlist] $island $netlist]
    set expected [dict get $islands $island ports]
    if {$ports ne $expected} {
        error "$netlist: $island has ports {$ports}, not {$expected}"
    }
}

# The island's kit devices

# Every kit device (a subcircuit sky130_fd_pr__*) under subcircuit ISLAND of
# netlist TEXT, as a list of dicts: its ngspice path below the deck's
# XISLAND, its model, and its nodes taken up to the island's ports where
# they reach one
proc walk::devices {text island where} {
    set joined [regsub -all {\n\+} $text " "]
    set subckts {}
    set name ""
    foreach line [split $joined \n] {
        set fields [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $fields 0]]
        if {$word eq ".subckt"} {
            set name [string tolower [lindex $fields 1]]
            set ports {}
            foreach field [lrange $fields 2 end] {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend ports $field
            }
            dict set subckts $name [dict create ports $ports body {}]
        } elseif {$word eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string toupper [string index $word 0]] eq "X"} {
            dict with subckts $name {
                lappend body $fields
            }
        }
    }
    set top [string tolower $island]
    if {![dict exists $subckts $top]} {
        error "$where holds no subcircuit $island"
    }
    set map {}
    foreach port [dict get $subckts $top ports] {
        dict set map $port [string toupper $port]
    }
    set found [expand_devices $subckts $top $map "xisland" $where]
    if {[llength $found] == 0} {
        error "$where: $island holds no kit device"
    }
    return $found
}

proc walk::expand_devices {subckts name map path where} {
    set found {}
    foreach fields [dict get $subckts $name body] {
        set nodes_count [node_fields $fields $where]
        set instance [string tolower [lindex $fields 0]]
        set model [string tolower [lindex $fields [expr {$nodes_count + 1}]]]
        set nodes {}
        foreach node [lrange $fields 1 $nodes_count] {
            lappend nodes [expr {[dict exists $map $node] ? [dict get $map $node] : "$path.$node"}]
        }
        if {[string match sky130_fd_pr__* $model]} {
            # the kit's resistors wrap an R element, its FETs an M element
            set letter [expr {[string match sky130_fd_pr__res_* $model] ? "r" : "m"}]
            lappend found [dict create path "$letter.$path.$instance.$letter$model" model $model nodes $nodes]
        } elseif {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $nodes]} {
                error "$where: $instance gives $model [llength $nodes] nodes, not [llength $ports]"
            }
            set inner {}
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            lappend found {*}[expand_devices $subckts $model $inner "$path.$instance" $where]
        } else {
            error "$where: $instance is a $model, which the netlist does not define"
        }
    }
    return $found
}

# NST's fingers among DEVICES, as ngspice paths: each nfet_01v8 with its
# gate on VG, one side on VVSS and the other on VSS. ngspice's channel
# current of a device already counts its instance's m.
proc walk::nst_fingers {devices where} {
    set fingers {}
    foreach device $devices {
        lassign [dict get $device nodes] drain gate source
        if {[dict get $device model] eq "sky130_fd_pr__nfet_01v8" && $gate eq "VG"
                && [lsort [list $drain $source]] eq {VSS VVSS}} {
            lappend fingers [dict get $device path]
        }
    }
    if {[llength $fingers] == 0} {
        error "$where: no nfet_01v8 joins VVSS to VSS with its gate on VG"
    }
    return $fingers
}

# Every pfet's body is on VDD, so that the island's n-well is one diode from
# VDD to VSS
proc walk::check_wells {devices where} {
    foreach device $devices {
        if {[string match sky130_fd_pr__pfet* [dict get $device model]]
                && [lindex [dict get $device nodes] 3] ne "VDD"} {
            error "$where: [dict get $device path] has its body on [lindex [dict get $device nodes] 3], not VDD"
        }
    }
}

# The chain's first stage drives the node that the noise margins read
proc walk::check_stage {devices where} {
    variable stage_node
    foreach device $devices {
        if {"xisland.$stage_node" in [string tolower [dict get $device nodes]]} {
            return
        }
    }
    error "$where: no device of the island is on its node $stage_node"
}

# The well diode

# Rectangles of LAYER in cell CELL's .mag under ROOT/cells, with its subcells
# placed, in um, as {x0 y0 x1 y1}
proc walk::mag_rects {root cell layer} {
    set path [file join $root cells $cell $cell.mag]
    set text [read_text $path]
    if {![regexp -line {^magscale ([0-9]+) ([0-9]+)$} $text -> numerator denominator]} {
        error "$path has no magscale line"
    }
    set unit [expr {0.01 * $numerator / $denominator}]
    set rects {}
    set section ""
    set use ""
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        switch -- [lindex $fields 0] {
            rect {
                if {$section eq $layer} {
                    if {[llength $fields] != 5} {
                        error "$path: '$line' is not a rectangle"
                    }
                    lappend rects [lmap value [lrange $fields 1 4] {expr {$value * $unit}}]
                }
            }
            use {
                set use [lindex $fields 1]
            }
            transform {
                if {$use eq "" || [llength $fields] != 7} {
                    error "$path: '$line' follows no use line"
                }
                lassign [lrange $fields 1 6] a b c d e f
                foreach rect [mag_rects $root $use $layer] {
                    lassign $rect x0 y0 x1 y1
                    set xs {}
                    set ys {}
                    foreach {x y} [list $x0 $y0 $x1 $y1] {
                        lappend xs [expr {$a * $x + $b * $y + $c * $unit}]
                        lappend ys [expr {$d * $x + $e * $y + $f * $unit}]
                    }
                    lappend rects [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
                }
                set use ""
            }
        }
    }
    return $rects
}

# Area and perimeter of the union of RECTS, on the grid of their edges
proc walk::union_figures {rects} {
    if {[llength $rects] == 0} {
        error "no rectangle to measure"
    }
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {!($x1 > $x0 && $y1 > $y0)} {
            error "rectangle {$rect} has no area"
        }
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
            set y [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
            set inside($i,$j) 0
            foreach rect $rects {
                lassign $rect x0 y0 x1 y1
                if {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1} {
                    set inside($i,$j) 1
                    break
                }
            }
        }
    }
    set area 0.0
    set perimeter 0.0
    for {set i 0} {$i < $columns} {incr i} {
        set width [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
        for {set j 0} {$j < $rows} {incr j} {
            if {!$inside($i,$j)} {
                continue
            }
            set height [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
            set area [expr {$area + $width * $height}]
            foreach {di dj length} [list -1 0 $height 1 0 $height 0 -1 $width 0 1 $width] {
                set neighbour "[expr {$i + $di}],[expr {$j + $dj}]"
                if {![info exists inside($neighbour)] || !$inside($neighbour)} {
                    set perimeter [expr {$perimeter + $length}]
                }
            }
        }
    }
    list $area $perimeter
}

# The kit's n-well to substrate diode for PROCESS, which the combined models
# lack: its parameters from the kit's corner file, and its model, as a file
# in FOLDER
proc walk::well_models {process folder} {
    global env
    set kit [file join $env(PDK_ROOT) sky130A libs.tech ngspice]
    set corner [file join $kit corners $process nonfet.spice]
    set text [read_text $corner]
    set lines [list "* the kit's n-well to substrate diode at process $process, for the walk"]
    foreach part {ajunction pjunction} {
        set name sky130_fd_pr__model__parasitic__diode_ps2nw__${part}_mult
        if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![char::is_number $value]} {
            error "$corner gives no number for $name"
        }
        lappend lines ".param $name=$value"
    }
    set model [file join $kit parasitics sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice]
    read_text $model
    lappend lines ".include \"$model\""
    set path [file join $folder well.spice]
    write_text $path [join $lines \n]\n
    return $path
}

# The walk's set-up for ISLAND at CORNER: the header, the full netlist and
# the reduced one written into FOLDER, NST's fingers, the well diode from
# the island's layout under ROOT, and whether this corner compares the two
# netlists
proc walk::prepare {island corner vdd header netlist folder root} {
    variable compare_corner
    check_netlist $island $netlist
    set text [read_text $netlist]
    set reduced [file join $folder reduced.spice]
    write_text $reduced [reduce $text $island $netlist]
    set devices [devices [read_text $reduced] $island $reduced]
    check_wells $devices $reduced
    check_stage $devices $reduced
    lassign [union_figures [mag_rects $root $island nwell]] area perimeter
    set process [dict get [corner_figures $corner] process]
    dict create island $island corner $corner vdd $vdd header $header full $netlist reduced $reduced \
        nst [nst_fingers $devices $reduced] parts [part_devices $devices $reduced] \
        well [dict create area [format %.4f $area] perimeter [format %.4f $perimeter] \
            models [well_models $process $folder]] \
        compare [expr {$corner eq $compare_corner}]
}

# The reduced netlist

# Node fields of an element line's fields, by its letter: an X line's nodes
# run up to its subcircuit, the last field without "="
proc walk::node_fields {fields where} {
    set letter [string toupper [string index [lindex $fields 0] 0]]
    switch -- $letter {
        R - C - D - L - V - I {set count 2}
        M {set count 4}
        X {
            set last [expr {[llength $fields] - 1}]
            while {$last > 0 && [string first = [lindex $fields $last]] >= 0} {
                incr last -1
            }
            set count [expr {$last - 1}]
        }
        default {error "$where: element '[lindex $fields 0]' is of no kind the reduction knows"}
    }
    if {$count < 1 || [llength $fields] < $count + 2} {
        error "$where: '[join $fields]' has too few fields"
    }
    return $count
}

# A parasitic resistor or capacitor: a name, two nodes and a number, no model
proc walk::parasitic {fields letter} {
    expr {[llength $fields] == 4 && [string toupper [string index [lindex $fields 0] 0]] eq $letter
        && [char::is_number [lindex $fields 3]]}
}

# The net of piece NAME in the forest of array PARENTS
proc walk::piece_root {parents name} {
    upvar 1 $parents parent
    while {[info exists parent($name)] && $parent($name) ne $name} {
        set name $parent($name)
    }
    return $name
}

# Subcircuit ISLAND of netlist TEXT with the pieces of each net merged: every
# parasitic resistor becomes a short, a net takes its port's name or else
# its least piece's, capacitors between two pieces of one net go, and those
# between two nets are summed. Devices, ports and other subcircuits stay as
# they are. Two ports joined by wiring are an error.
proc walk::reduce {text island where} {
    set joined [regsub -all {\n\+} $text " "]
    set lines [split $joined \n]
    set start -1
    set end -1
    for {set row 0} {$row < [llength $lines]} {incr row} {
        set fields [regexp -all -inline {\S+} [lindex $lines $row]]
        set word [string tolower [lindex $fields 0]]
        if {$start < 0 && $word eq ".subckt" && [string equal -nocase [lindex $fields 1] $island]} {
            set start $row
        } elseif {$start >= 0 && $word eq ".ends"} {
            set end $row
            break
        }
    }
    if {$start < 0 || $end < 0} {
        error "$where holds no whole subcircuit $island"
    }
    set ports [subckt_ports $joined $island $where]
    set body [lrange $lines [expr {$start + 1}] [expr {$end - 1}]]

    # pieces joined by parasitic resistors, as a forest of parents
    array set parent {}
    set resistors 0
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {[parasitic $fields R]} {
            set a [piece_root parent [lindex $fields 1]]
            set b [piece_root parent [lindex $fields 2]]
            incr resistors
            if {$a eq $b} {
                continue
            }
            # a port keeps its name; otherwise the shorter, then the lesser
            set a_port [expr {[string toupper $a] in $ports}]
            set b_port [expr {[string toupper $b] in $ports}]
            if {$a_port && $b_port} {
                error "$where: wiring joins ports $a and $b of $island"
            }
            set keep [expr {$a_port || (!$b_port && ([string length $a] < [string length $b]
                || ([string length $a] == [string length $b] && [string compare $a $b] < 0)))}]
            if {$keep} {
                set parent($b) $a
                set parent($a) $a
            } else {
                set parent($a) $b
                set parent($b) $b
            }
        }
    }

    set out [list [lindex $lines $start]]
    set caps {}
    set order {}
    set dropped 0
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        if {[string index [lindex $fields 0] 0] eq "."} {
            error "$where: '[lindex $fields 0]' inside $island is not reduced"
        }
        if {[parasitic $fields R]} {
            continue
        }
        set count [node_fields $fields $where]
        for {set i 1} {$i <= $count} {incr i} {
            lset fields $i [piece_root parent [lindex $fields $i]]
        }
        if {[parasitic $fields C]} {
            lassign $fields - a b value
            if {$a eq $b} {
                incr dropped
                continue
            }
            set key [lsort [list $a $b]]
            if {![dict exists $caps $key]} {
                lappend order $key
                dict set caps $key 0.0
            }
            dict set caps $key [expr {[dict get $caps $key] + $value}]
            continue
        }
        lappend out [join $fields]
    }
    set number 0
    foreach key $order {
        lappend out "Cr[incr number] [join $key] [format %.6g [dict get $caps $key]]"
    }
    lappend out [lindex $lines $end]
    set out [linsert $out 0 "* $island reduced by benches/walk.tcl: $resistors parasitic resistors\
        shorted, $dropped capacitors within one net dropped"]
    set before [join [lrange $lines 0 [expr {$start - 1}]] \n]
    set after [join [lrange $lines [expr {$end + 1}] end] \n]
    return "$before\n[join $out \n]\n$after"
}

# Decks

# A source that holds mode FROM's level of SIGNAL and moves to TO's at the
# change, or a steady one
proc walk::mode_source {name node signal from to vdd {ground 0}} {
    variable modes
    variable timing
    set before [expr {[dict get $modes $from $signal] * $vdd}]
    set after [expr {[dict get $modes $to $signal] * $vdd}]
    if {$before == $after} {
        return "$name $node $ground [num $before]"
    }
    set start [dict get $timing change]
    set end [expr {$start + [dict get $timing edge]}]
    return "$name $node $ground PWL(0 [num $before] [num $start] [num $before] [num $end] [num $after])"
}

# A source that is low, and high from each pair of start and end in PULSES
proc walk::pulse_source {name node pulses vdd edge {ground 0}} {
    set points [list 0 0]
    foreach {start end} $pulses {
        lappend points [num $start] 0 [num [expr {$start + $edge}]] [num $vdd] \
            [num $end] [num $vdd] [num [expr {$end + $edge}]] 0
    }
    return "$name $node $ground PWL([join $points])"
}

# The tables' columns for an island: node voltages, and the currents that
# leave chip-side VDD and reach chip-side VSS through the island and driver
proc walk::columns {island {extra {}}} {
    variable islands
    set columns {time vdd_chip vss_chip vvss vg q qb}
    if {[dict get $islands $island vvdd]} {
        lappend columns vvdd
    }
    concat $columns $extra {i_vdd i_vss i_up i_down}
}

# The ngspice vector of a column
proc walk::vector {column} {
    if {[regexp {^i_(.*)$} $column -> sense]} {
        return i(vsense_$sense)
    }
    return v($column)
}

# ngspice text of deck DECK: the package, the VG driver, the island, its
# inputs and the control block
proc walk::deck_text {deck} {
    variable setup
    variable package
    variable timing
    variable islands
    variable nodes
    set island [dict get $setup island]
    set vdd [dict get $setup vdd]
    set kind [dict get $deck kind]
    set from [dict get $deck from]
    set to [dict get $deck to]
    set info [dict get $islands $island]

    # A source's current is read to the solver's tolerance on the voltages
    # beside it, which is fine only near ground. Every deck starts with
    # ground on the board's VSS and reads the currents that leave there. A
    # read deck then moves ground to the board's VDD in a transient in which
    # the whole circuit rides on VREFERENCE, and reads the currents from VDD
    # at its end. An op with ground on VDD from the start fell onto the
    # latch's metastable point, and could not be given a nodeset on the
    # devices' inner nodes.
    set reference [dict get $deck reference]
    set g [expr {$reference eq "vdd" ? "board" : "0"}]
    set well [dict get $setup well]
    set lines [list "* walk of $island at [dict get $setup corner]: [dict get $deck name]" \
        ".include \"[dict get $setup header]\"" \
        ".include \"[dict get $well models]\"" \
        ".include \"[dict get $setup [dict get $deck netlist]]\"" \
        "" \
        "* Leakage decides V_cr and the sleep rails, so every analysis runs at" \
        "* gmin 1e-18. Gear integration, because the trapezoidal rule let the" \
        "* drowsy transient drift off its operating point on long steps. KLU," \
        "* which took half the time of ngspice's default solver on the RC" \
        "* netlist's rated load, with the same table to nine digits." \
        ".option gmin=1e-18 method=gear klu" \
        "" \
        [expr {$reference eq "vdd" ? "* package; VREFERENCE moves ground from the board's VSS to its VDD"
            : "* package, with ground on the board's VSS"}]]
    if {$reference eq "vdd"} {
        lappend lines "VREFERENCE 0 board PWL(0 0 [num [dict get $timing read_ramp]] [num $vdd])"
    }
    lappend lines \
        "VBOARD_VDD vdd_board $g [num $vdd]" \
        "RPACKAGE_VDD vdd_board vdd_package [dict get $package r]" \
        "LPACKAGE_VDD vdd_package vdd_chip [dict get $package l]" \
        "CPACKAGE_VDD vdd_chip $g [dict get $package c]" \
        "VBOARD_VSS vss_board $g 0" \
        "RPACKAGE_VSS vss_board vss_package [dict get $package r]" \
        "LPACKAGE_VSS vss_package vss_chip [dict get $package l]" \
        "CPACKAGE_VSS vss_chip $g [dict get $package c]" \
        "VSENSE_VDD vdd_chip vdd_island 0" \
        "VSENSE_VSS vss_island vss_chip 0" \
        "" \
        "* VG driver, a clocked tri-state stage on the chip-side rails" \
        "XUP_DATA up_middle up_b vdd_chip vdd_chip sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15" \
        "XUP_CLOCK vg_up clock_b up_middle vdd_chip sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15" \
        "VSENSE_UP vg_up vg 0" \
        "VSENSE_DOWN vg vg_down 0" \
        "XDOWN_CLOCK vg_down clock down_middle vss_chip sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
        "XDOWN_DATA down_middle down vss_chip vss_chip sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
        "" \
        "* the n-well to substrate diode of the island's wells, which the" \
        "* extraction leaves out: [dict get $well area] um2 and [dict get $well perimeter] um" \
        "DWELL vss_island vdd_island sky130_fd_pr__model__parasitic__diode_ps2nw area=[dict get $well area] pj=[dict get $well perimeter]" \
        ""

    set connections {}
    foreach port [dict get $info ports] {
        lappend connections [dict get $nodes $port]
    }
    lappend lines "* island" "XISLAND [join $connections] $island"
    foreach output {y0 y1 y2 y3} {
        lappend lines "CLOAD_[string toupper $output] $output vss_island 10f"
    }
    if {$kind eq "ideal"} {
        lappend lines "VIDEAL_VVSS vvss $g 0"
        if {[dict get $info vvdd]} {
            lappend lines "VIDEAL_VVDD vvdd $g [num $vdd]"
        }
    }
    if {[dict exists $deck held]} {
        dict for {rail value} [dict get $deck held] {
            lappend lines "VIDEAL_[string toupper $rail] $rail $g [num $value]"
        }
    }
    set rails {vvss vg}
    if {[dict get $info vvdd]} {
        lappend rails vvdd
    }
    if {[dict get $deck ac]} {
        foreach rail $rails {
            lappend lines "IAC_[string toupper $rail] $g $rail 0 AC 0"
        }
    }

    # inputs, idle in the walk: the chain's enable low, the group's A low
    lappend lines "" "* inputs"
    if {$kind eq "margins"} {
        lappend lines "* the chain's first stage with B high, swept on CI" "VCI ci $g 0" "VGB gb $g [num $vdd]" \
            "VGA ga $g 0" "VEN en $g [num $vdd]"
    } elseif {$kind in {load ideal}} {
        set start [dict get $timing load_start]
        set step [dict get $timing load_step]
        set ramp [dict get $timing ramp]
        lappend lines "VCI ci $g [num $vdd]" "VGB gb $g [num $vdd]" \
            [pulse_source VGA ga [list $start [expr {$start + $step}]] $vdd $ramp $g] \
            [pulse_source VEN en [list [expr {$start + 2 * $step}] [expr {$start + 4 * $step}]] $vdd $ramp $g]
    } else {
        lappend lines "VCI ci $g [num $vdd]" "VGB gb $g [num $vdd]" "VGA ga $g 0" "VEN en $g 0"
    }

    lappend lines "" "* mode"
    if {[dict get $info drowsy]} {
        lappend lines [mode_source VDROWSY drowsy drowsy $from $to $vdd $g]
    }
    if {[dict get $info vvdd]} {
        lappend lines [mode_source VSLEEPB sleepb sleepb $from $to $vdd $g]
    }
    foreach signal {up_b clock_b down clock} {
        lappend lines [mode_source V[string toupper $signal] $signal $signal $from $to $vdd $g]
    }

    # The bench's own write switches, on the latch nodes
    set write [dict get $deck write]
    if {$write ne ""} {
        # Each node is written to the island's own rail, because a node
        # pulled to true 0 in drowsy drags VVSS down through the latch.
        set top [expr {[dict get $info vvdd] ? "vvdd" : "vdd_island"}]
        set rails [expr {[dict get $deck value] ? [list $top vvss] : [list vvss $top]}]
        lappend lines "" "* write switches" \
            "SWRITE_Q q [lindex $rails 0] write $g writer" \
            "SWRITE_QB qb [lindex $rails 1] write $g writer" \
            ".model writer sw vt=[num [expr {$vdd / 2}]] vh=0 ron=1k roff=1e20"
        set edge [dict get $timing edge]
        if {$write eq "hold"} {
            lappend lines "VWRITE write $g [num $vdd]"
        } elseif {$write eq "before"} {
            set end [dict get $timing write_end]
            lappend lines "VWRITE write $g PWL(0 [num $vdd] [num $end] [num $vdd] [num [expr {$end + $edge}]] 0)"
        } else {
            set start [expr {[dict get $timing change] + [dict get $timing write_after]}]
            lappend lines [pulse_source VWRITE write [list $start [expr {$start + [dict get $timing write_length]}]] \
                $vdd $edge $g]
        }
    }

    # The edges of a source with no load force the sleep hold's fine steps
    if {$kind eq "hold" && $to eq "sleep"} {
        set step [dict get $timing sleep_fine_step]
        set count [expr {int(ceil([dict get $timing sleep_fine] / (4 * $step)))}]
        lappend lines "" "* time points every [num [expr {$step * 1e6}]] us" \
            "VFINE fine $g PULSE(0 1 0 [num $step] [num $step] [num $step] [num [expr {4 * $step}]] $count)" \
            "RFINE fine $g 1k"
    }

    set nodeset {}
    dict for {node value} [dict get $deck nodeset] {
        lappend nodeset "v($node)=[num $value]"
    }
    lappend lines ""
    for {set i 0} {$i < [llength $nodeset]} {incr i 6} {
        lappend lines "[expr {$i ? "+" : ".nodeset"}] [join [lrange $nodeset $i [expr {$i + 5}]]]"
    }

    lappend lines "" ".control" "set numdgt=10" \
        "* An op that fails to converge would fall back on a transient of fixed" \
        "* length, whose end need not be a DC solution. A step of 0 turns that off." \
        "optran 1 1 1 0 10u 0" \
        "* Currents of a few pA are read at the operating point: abstol 1e-15" \
        "* keeps the solver from ending while they still move by its default of" \
        "* 1 pA. A read deck's move of ground keeps it; a hold or a wake goes" \
        "* back to the default for its transient." \
        "option abstol=1e-15" "op"
    if {[dict get $deck save]} {
        lappend lines "print all > nodes.txt"
    }
    set printed {}
    foreach {name expression} [op_values $island [dict get $deck nst]] {
        lappend lines "let op_$name = $expression"
        lappend printed op_$name
    }
    lappend lines "print [join $printed]"
    if {[dict get $deck parts]} {
        lappend lines {*}[part_lines [dict get $setup parts]]
    }

    if {[dict get $deck gmin]} {
        lappend lines "option gmin=1e-20" "op" "let gmin20_i_vdd = i(vsense_vdd)" \
            "let gmin20_i_up = i(vsense_up)" "print gmin20_i_vdd gmin20_i_up" "option gmin=1e-18"
    }

    # the currents from VDD and the latch at the end of the move of ground,
    # at gmin 1e-18 and again at 1e-20
    if {$reference eq "vdd"} {
        set step [num [dict get $timing read_step]]
        foreach prefix {in in20} gmin {1e-18 1e-20} {
            if {$gmin ne "1e-18"} {
                lappend lines "option gmin=$gmin"
            }
            lappend lines "tran $step [num [dict get $timing read_stop]] 0 $step" "let last = length(time) - 1"
            set names {}
            foreach {name expression} {i_vdd i(vsense_vdd) i_up i(vsense_up) q v(q)-v(board)
                    qb v(qb)-v(board) vvss v(vvss)-v(board)} {
                if {$prefix eq "in20" && $name ni {i_vdd i_up}} {
                    continue
                }
                lappend lines "let ${prefix}_$name = ($expression)\[last\]"
                lappend names ${prefix}_$name
            }
            lappend lines "print [join $names]"
        }
        lappend lines "option gmin=1e-18"
    }
    lappend lines "option abstol=1e-12"

    # A current into one node at a time, at the sleep op where the rails
    # float, so the admittance's imaginary part is the node's capacitance
    if {[dict get $deck ac]} {
        foreach rail $rails {
            lappend lines "alter @iac_$rail\[acmag\]=1" "ac lin 1 1meg 1meg" \
                "let c_$rail = imag(1 / v($rail)) / (2 * pi * 1e6)" "print c_$rail" \
                "alter @iac_$rail\[acmag\]=0"
        }
    }

    if {$kind eq "margins"} {
        lappend lines {*}[margin_lines $island]
    }

    set stop [dict get $deck stop]
    if {$stop > 0} {
        set steps [dict get $timing [expr {$kind eq "hold" ? "hold_steps" : "steps"}]]
        set maximum [expr {[dict exists $deck maximum] ? [dict get $deck maximum] : $stop / $steps}]
        set vectors {}
        foreach column [lrange [dict get $deck columns] 1 end] {
            lappend vectors [vector $column]
        }
        lappend lines "tran [num $maximum] [num $stop] 0 [num $maximum]" \
            "set wr_singlescale" "set wr_vecnames" "wrdata table.txt [join $vectors]"
    }
    lappend lines "echo icdr_deck_done" ".endc" ".end"
    return [join $lines \n]\n
}

# Names and expressions of what every operating point prints: the island's
# nodes, the currents of the sense sources, the well diode's current from
# VDD to VSS, and where NST is given, the sum of its fingers' channel currents
proc walk::op_values {island {nst {}}} {
    variable islands
    set values {vvss v(vvss) vg v(vg) q v(q) qb v(qb) vdd_chip v(vdd_chip) vss_chip v(vss_chip)}
    if {[dict get $islands $island vvdd]} {
        lappend values vvdd v(vvdd)
    }
    lappend values i_vdd i(vsense_vdd) i_vss i(vsense_vss) i_up i(vsense_up) i_down i(vsense_down) \
        i_well -@dwell\[id\]
    if {[llength $nst]} {
        set terms {}
        foreach device $nst {
            lappend terms "abs(@$device\[id\])"
        }
        lappend values i_nst [join $terms " + "]
    }
    return $values
}

proc walk::op_names {island {nst {}}} {
    lmap {name expression} [op_values $island $nst] {string cat op_ $name}
}

# An op's values as a nodeset on the latch, the rails and VG
proc walk::op_state {values} {
    set state {}
    foreach column {q qb vvss vvdd vg} {
        if {[dict exists $values op_$column]} {
            dict set state $column [dict get $values op_$column]
        }
    }
    return $state
}

# The last values of a table as a nodeset on the latch, the rails and VG.
# A sleeping latch has three DC solutions as well, and a nodeset on Q and QB
# alone let the sleep op fall onto the symmetric one.
proc walk::last_state {table} {
    set state {}
    foreach column {q qb vvss vvdd vg} {
        if {[dict exists $table $column]} {
            dict set state $column [lindex [dict get $table $column] end]
        }
    }
    return $state
}

# The decks of the walk for ISLAND, each naming the decks it starts from.
# The walk active, drowsy, active, sleep, active, sleep, drowsy, active runs
# once for stored 0 and once for stored 1. Both active-to-sleep changes start
# from the same active operating point, so one sleep hold serves both, and
# the sleep-to-active wake and the sleep-to-drowsy hold start from its end.
# The footer island has no drowsy mode, so its walk is active, sleep,
# active, sleep, active, and it prints none of the drowsy figures.
# Each sleep operating point is taken twice: in a deck with ground on the
# board's VSS, and in a read deck that moves ground to the board's VDD. The
# rated load and the wakes from sleep run on the full RC netlist, every
# other deck on the reduced one; at the comparison corner the first wake
# from drowsy runs on the full netlist as well.
proc walk::plan {island} {
    variable islands
    variable timing
    variable setup
    set drowsy [dict get $islands $island drowsy]
    set vdd [dict get $setup vdd]
    set nst [dict get $setup nst]
    set decks {}
    set change [dict get $timing change]
    set read [dict create kind read reference vdd stop 0 columns {}]

    foreach value {0 1} {
        set written [dict create q [expr {$value * $vdd}] qb [expr {(1 - $value) * $vdd}]]
        set base [dict create value $value ac 0 write "" after {} nodeset $written \
            columns [columns $island] reference vss netlist reduced nst {} save 0 gmin 0 parts 0]

        # active to sleep, held until the rails settle
        lappend decks [dict merge $base [dict create name sleep_$value kind hold from active to sleep \
            stop [expr {$change + [dict get $timing sleep]}]]]

        # The sleep operating point, the sleep current read from VDD, and the
        # sleep-to-active wake. From sleep the whole rail discharges through
        # its wiring, and the wake took 6% longer on the full netlist than on
        # the reduced one (CR island at tt), so that wake runs on the full one.
        lappend decks [dict merge $base [dict create name op_sleep_$value kind active from sleep to sleep \
            after [list sleep_$value] ac 1 save 1 parts 1 stop 0 columns {}]]
        lappend decks [dict merge $base $read [dict create name read_sleep_$value from sleep to sleep \
            after [list op_sleep_$value]]]
        lappend decks [dict merge $base [dict create name wake_sleep_$value kind wake from sleep to active \
            after [list sleep_$value] netlist full stop [expr {$change + [dict get $timing wake]}]]]

        if {$drowsy} {
            # active to drowsy, written beforehand
            lappend decks [dict merge $base [dict create name drowsy_active_$value kind hold \
                from active to drowsy write before \
                stop [expr {$change + [dict get $timing drowsy]}]]]
            set wake [dict merge $base [dict create name wake_drowsy_active_$value kind wake \
                from drowsy to active after [list drowsy_active_$value] nst $nst \
                stop [expr {$change + [dict get $timing wake]}]]]
            lappend decks $wake
            if {$value == 0 && [dict get $setup compare]} {
                lappend decks [dict merge $wake [dict create name full_wake_drowsy_active_0 netlist full]]
            }

            # sleep to drowsy, written after the change
            set written_end [expr {$change + [dict get $timing write_after] + [dict get $timing write_length]}]
            lappend decks [dict merge $base [dict create name drowsy_sleep_$value kind hold \
                from sleep to drowsy write after after [list sleep_$value] \
                stop [expr {$written_end + [dict get $timing drowsy]}]]]
            lappend decks [dict merge $base [dict create name wake_drowsy_sleep_$value kind wake \
                from drowsy to active after [list drowsy_sleep_$value] nst $nst \
                stop [expr {$change + [dict get $timing wake]}]]]
        }

        # active leakage, in from VDD and out by VSS, at two gmin values
        lappend decks [dict merge $base [dict create name active_$value kind active from active to active \
            gmin 1 stop 0 columns {}]]
    }

    # The group of four and the chain's enable, on the switch, and the group
    # alone on ideal rails, which ends after the group's two edges with the
    # same longest step
    set stop [expr {[dict get $timing load_start] + 5 * [dict get $timing load_step]}]
    set maximum [expr {$stop / [dict get $timing steps]}]
    set extra {ga en y0 y1 y2 y3}
    foreach kind {load ideal} length [list $stop [expr {[dict get $timing load_start] + 2 * [dict get $timing load_step]}]] {
        lappend decks [dict create name $kind kind $kind value 0 from active to active ac 0 \
            write "" after {} nodeset [dict create q 0 qb $vdd] stop $length maximum $maximum \
            columns [columns $island $extra] reference vss netlist full nst {} save 0 gmin 0 parts 0]
    }

    # The first chain stage's transfer curve in drowsy and in active, on the
    # switch, with the latch held at stored 0 by the write switches; and in
    # drowsy again with both rails held at the drowsy op of the first
    if {$drowsy} {
        set margins [dict create kind margins value 0 ac 0 write hold after {} \
            nodeset [dict create q 0 qb $vdd] stop 0 columns {} reference vss netlist reduced nst {} \
            save 0 gmin 0 parts 0]
        lappend decks [dict merge $margins [dict create name margins_drowsy from drowsy to drowsy]] \
            [dict merge $margins [dict create name margins_held from drowsy to drowsy after margins_drowsy]] \
            [dict merge $margins [dict create name margins_active from active to active]]
    }

    # Longest chains first, so that the sleep holds start at once, then the
    # decks on the full netlist
    set order {sleep_0 sleep_1 load ideal wake_sleep_0 wake_sleep_1 drowsy_active_0 drowsy_active_1
        full_wake_drowsy_active_0 margins_drowsy margins_active margins_held drowsy_sleep_0 drowsy_sleep_1
        wake_drowsy_sleep_0 wake_drowsy_sleep_1 wake_drowsy_active_0 wake_drowsy_active_1
        op_sleep_0 op_sleep_1 active_0 active_1
        read_sleep_0 read_sleep_1}
    set sorted {}
    foreach name $order {
        foreach deck $decks {
            if {[dict get $deck name] eq $name} {
                lappend sorted $deck
            }
        }
    }
    if {[llength $sorted] != [llength $decks]} {
        error "the deck order misses some of the plan's decks"
    }
    return $sorted
}

# What a deck must print, besides its table
proc walk::expected_names {island deck} {
    set names [op_names $island [dict get $deck nst]]
    if {[dict get $deck gmin]} {
        lappend names gmin20_i_vdd gmin20_i_up
    }
    if {[dict get $deck reference] eq "vdd"} {
        lappend names in_i_vdd in_i_up in_q in_qb in_vvss in20_i_vdd in20_i_up
    }
    if {[dict get $deck ac]} {
        lappend names c_vvss c_vg
        if {[dict get $walk::islands $island vvdd]} {
            lappend names c_vvdd
        }
    }
    if {[dict get $deck parts]} {
        lappend names {*}[part_values [dict get $walk::setup parts]]
    }
    if {[dict get $deck kind] eq "margins"} {
        lappend names margin_low margin_high margin_step
    }
    return $names
}

# Reading the runs

# Values of NAMES printed as "name = number" in an ngspice log, read by the
# characteriser's parser, which refuses an Error line and a log with no end
# marker; WHERE names the run in its errors. A transient that gives up
# leaves the control block running on, and the walk refuses that too, even
# where the table has reached its end.
proc walk::parse_log {text names where} {
    if {[regexp -line {^.*simulation\(s\) aborted.*$} $text line]} {
        error "$where: ngspice reported '[string trim $line]'"
    }
    char::parse_log $text $names [list apply {{where name} {return $where}} $where]
}

# A table written by wrdata with a single time scale and vector names, as a
# dict of column name to list of values. COLUMNS must be there, in order,
# time must rise, and the last row must reach STOP.
proc walk::parse_table {text columns stop where {vectors {}}} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "$where: the table has [llength $lines] lines"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [expr {[llength $vectors] ? $vectors
        : [concat time [lmap column [lrange $columns 1 end] {vector $column}]]}]
    if {$header ne $expected} {
        error "$where: the table's columns are {$header}, not {$expected}"
    }
    set table [dict create]
    foreach column $columns {
        dict set table $column {}
    }
    set count [llength $columns]
    set previous ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$where: line $number has [llength $fields] values, not $count"
        }
        foreach field $fields {
            if {![char::is_number $field]} {
                error "$where: line $number holds '$field', not a number"
            }
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time <= $previous} {
            error "$where: time does not rise at line $number"
        }
        set previous $time
        foreach column $columns field $fields {
            dict lappend table $column $field
        }
    }
    if {$previous < $stop * (1 - 1e-6)} {
        error "$where: the table ends at $previous s, before the run's $stop s"
    }
    return $table
}

# Waveforms

# Value of COLUMN at TIME, by linear interpolation
proc walk::value_at {table column time} {
    set times [dict get $table time]
    set values [dict get $table $column]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time s is outside the table's [lindex $times 0] to [lindex $times end] s"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Greatest of EXPRESSION (of the variable v) over COLUMN from START to END,
# the ends included by interpolation
proc walk::greatest {table column start end expression} {
    set best [apply [list v [list expr $expression]] [value_at $table $column $start]]
    set last [apply [list v [list expr $expression]] [value_at $table $column $end]]
    if {$last > $best} {
        set best $last
    }
    foreach time [dict get $table time] value [dict get $table $column] {
        if {$time <= $start || $time >= $end} {
            continue
        }
        set here [apply [list v [list expr $expression]] $value]
        if {$here > $best} {
            set best $here
        }
    }
    return $best
}

# Mean of COLUMN over START to END in time, by the trapezoidal rule on the
# table's own points, the ends included by interpolation
proc walk::mean_over {table column start end} {
    if {!($end > $start)} {
        error "no window from $start s to $end s to take a mean over"
    }
    value_at $table $column $end
    expr {[lindex [running_integral $table $column $start $end] end] / ($end - $start)}
}

# The worst deviation of chip-side VDD and VSS after a mode change, in mV,
# as a dict of the two sides and the worse one
proc walk::bounce {table start end vdd} {
    set up [greatest $table vdd_chip $start $end "abs(\$v - $vdd)"]
    set down [greatest $table vss_chip $start $end {abs($v)}]
    dict create vdd_mv [expr {$up * 1e3}] vss_mv [expr {$down * 1e3}] \
        worst_mv [expr {max($up, $down) * 1e3}]
}

# Rise of VVSS and dip of VVDD below their values at START, in mV, and the
# worse of the two. An island without VVDD has only VVSS.
proc walk::bump {table start end} {
    set rise [expr {[greatest $table vvss $start $end {$v}] - [value_at $table vvss $start]}]
    set result [dict create vvss_mv [expr {$rise * 1e3}] worst_mv [expr {$rise * 1e3}]]
    if {[dict exists $table vvdd]} {
        set lowest [expr {-[greatest $table vvdd $start $end {-$v}]}]
        set dip [expr {[value_at $table vvdd $start] - $lowest}]
        dict set result vvdd_mv [expr {$dip * 1e3}]
        dict set result worst_mv [expr {max($rise, $dip) * 1e3}]
    }
    return $result
}

# Time of the first crossing of LEVEL by COLUMN after START, in the given
# direction (rise or fall)
proc walk::crossing {table column level start direction} {
    set previous_time ""
    foreach time [dict get $table time] value [dict get $table $column] {
        if {$time < $start} {
            continue
        }
        if {$previous_time ne ""} {
            set crossed [expr {$direction eq "rise" ? $previous < $level && $value >= $level
                : $previous > $level && $value <= $level}]
            if {$crossed} {
                return [expr {$previous_time + ($level - $previous) * ($time - $previous_time)
                    / ($value - $previous)}]
            }
        }
        set previous_time $time
        set previous $value
    }
    error "$column does not $direction through $level V after $start s"
}

# TABLE with the island's rails and latch nodes taken from chip-side VSS.
# The package rings for tens of ns after a wake, by 15 mV on the extracted
# LLCR island at tt, and moves the island's rails with it, so against the
# board's ground VVSS would seem to fall for as long as the ringing lasts.
proc walk::from_chip_vss {table} {
    set ground [dict get $table vss_chip]
    foreach column {vvss vvdd q qb} {
        if {![dict exists $table $column]} {
            continue
        }
        dict set table $column [lmap value [dict get $table $column] reference $ground {
            expr {$value - $reference}
        }]
    }
    return $table
}

# Wake time in ns: from CHANGE until VVSS has fallen by 90% of its
# excursion, VVDD is above 90% of VDD, and one latch node is within 10% of
# VDD and the other within 10% of 0, all holding to the end of the table,
# every voltage taken from chip-side VSS. VVSS's excursion starts from its
# level at BEFORE (default CHANGE), which the walk takes as the edges of the
# mode inputs begin: halfway up them, they had kicked a VVSS strapped to VSS
# through 100 Ohm down by 4.5 mV. A VVSS that ends within 1 mV of that
# level never left it, and counts as settled throughout; one that ends
# higher than that is an error.
proc walk::wake {table change vdd {before ""}} {
    variable limits
    set table [from_chip_vss $table]
    set fall [dict get $limits wake_fall]
    set rail [expr {[dict get $limits wake_rail] * $vdd}]
    set start [value_at $table vvss [expr {$before eq "" ? $change : $before}]]
    set final [lindex [dict get $table vvss] end]
    if {abs($start - $final) <= [dict get $limits rail_still]} {
        set vvss_level Inf
    } elseif {$start < $final} {
        error "VVSS rises after the change ($start V at the change, $final V at the end)"
    } else {
        set vvss_level [expr {$start - $fall * ($start - $final)}]
    }
    set vvdd_level [expr {$fall * $vdd}]
    set high [expr {$vdd - $rail}]

    set times [dict get $table time]
    set count [llength $times]
    set awake {}
    for {set row 0} {$row < $count} {incr row} {
        set q [lindex [dict get $table q] $row]
        set qb [lindex [dict get $table qb] $row]
        set ok [expr {[lindex [dict get $table vvss] $row] <= $vvss_level
            && min($q, $qb) <= $rail && max($q, $qb) >= $high}]
        if {[dict exists $table vvdd]} {
            set ok [expr {$ok && [lindex [dict get $table vvdd] $row] >= $vvdd_level}]
        }
        lappend awake $ok
    }
    if {![lindex $awake end]} {
        error "the island is not awake at the end of the table, [lindex $times end] s"
    }

    # the last row that is not awake, and the crossing into the next
    set last -1
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        if {![lindex $awake $row]} {
            set last $row
            break
        }
    }
    if {$last < 0 || [lindex $times [expr {$last + 1}]] <= $change} {
        return 0.0
    }
    set t0 [lindex $times $last]
    set t1 [lindex $times [expr {$last + 1}]]
    set end $t0
    foreach {column level} [list vvss $vvss_level vvdd $vvdd_level] {
        if {![dict exists $table $column]} {
            continue
        }
        set v0 [lindex [dict get $table $column] $last]
        set v1 [lindex [dict get $table $column] [expr {$last + 1}]]
        set failing [expr {$column eq "vvss" ? $v0 > $level : $v0 < $level}]
        if {$failing} {
            set end [expr {max($end, $t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0))}]
        }
    }
    set q0 [lindex [dict get $table q] $last]
    set qb0 [lindex [dict get $table qb] $last]
    set q1 [lindex [dict get $table q] [expr {$last + 1}]]
    set qb1 [lindex [dict get $table qb] [expr {$last + 1}]]
    # the node that ends low must come under the low level, the other over
    # the high level
    if {$q1 < $qb1} {
        set pairs [list $q0 $q1 $rail fall $qb0 $qb1 $high rise]
    } else {
        set pairs [list $qb0 $qb1 $rail fall $q0 $q1 $high rise]
    }
    foreach {v0 v1 level direction} $pairs {
        set failing [expr {$direction eq "fall" ? $v0 > $level : $v0 < $level}]
        if {$failing} {
            set end [expr {max($end, $t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0))}]
        }
    }
    expr {max(0.0, ($end - $change) * 1e9)}
}

# Ratio of the lower latch node to the higher, both taken from VVSS
proc walk::latch_ratio {q qb vvss} {
    set low [expr {min($q, $qb) - $vvss}]
    set high [expr {max($q, $qb) - $vvss}]
    if {$high <= 0} {
        return 1.0
    }
    expr {max(0.0, $low / $high)}
}

# A latch whose nodes lie within 80% of each other sits on its metastable
# solution, which is an error (design review R2)
proc walk::check_latch {ratio where} {
    variable limits
    if {$ratio > [dict get $limits metastable]} {
        error [format "%s: the latch nodes lie within %.1f%% of each other, a metastable solution" \
            $where [expr {100 * $ratio}]]
    }
}

# 1 if stored VALUE reads back: the node that holds it is above the middle
# of the island's rails, its complement below, and the two not within 80%
# of each other from VVSS, where the latch sits near its metastable point
proc walk::retained {value q qb vvdd vvss} {
    variable limits
    set middle [expr {($vvdd + $vvss) / 2.0}]
    set high [expr {$value ? $q : $qb}]
    set low [expr {$value ? $qb : $q}]
    expr {$high > $middle && $low < $middle
        && [latch_ratio $q $qb $vvss] <= [dict get $limits metastable]}
}

# The largest departure over PAIRS, a list of {what first second}, as
# {departure what}, with DEPARTURE a lambda of what, first and second; KIND
# names the figure in errors
proc walk::largest {kind pairs departure} {
    set worst -1.0
    set name ""
    foreach pair $pairs {
        if {[llength $pair] != 3} {
            error "$kind: '$pair' is not a name and two values"
        }
        lassign $pair what first second
        if {![char::is_number $first] || ![char::is_number $second]} {
            error "$kind: $what has '$first' against '$second', not two numbers"
        }
        set off [apply $departure $what $first $second]
        if {$off > $worst} {
            set worst $off
            set name $what
        }
    }
    if {$name eq ""} {
        error "$kind: nothing to compare"
    }
    list $worst $name
}

# Each sleep and active leakage read at gmin 1e-18 and again at 1e-20: the
# largest change in percent, which the rows gmin_* of signoff/icdrowse.toml
# judge
proc walk::off_pct {pairs} {
    largest gmin $pairs {{what first second} {
        if {$first == 0} {
            error "gmin: $what reads 0 at gmin 1e-18"
        }
        expr {abs($second / $first - 1) * 100}
    }}
}

# Each leakage read from VDD against what leaves by VSS at the same point
# (Kirchhoff): the largest difference in percent of what leaves, which the
# rows kcl_* of signoff/icdrowse.toml judge
proc walk::kcl_pct {pairs} {
    largest kcl $pairs {{what first second} {
        if {$second <= 0} {
            error "kcl: $what: [format %.4g $second] pA leaves, not a leakage"
        }
        expr {abs($first / $second - 1) * 100}
    }}
}

# A figure of the reduced netlist against the full one: the largest
# difference in percent of the full netlist's. A figure that is zero on both
# agrees, as a wake that never left the rails does (PT deleted); one that is
# zero on the full netlist alone counts as 100% apart.
proc walk::compare {kind pairs} {
    largest $kind $pairs {{what first second} {
        if {$second == 0} {
            return [expr {$first == 0 ? 0.0 : 100.0}]
        }
        expr {abs($first / $second - 1) * 100}
    }}
}

# Settle pairs for the latch nodes of OP against END, the last state of the
# hold before it: none where both keep the bit apart or both meet, and Q and
# QB where one does and the other does not
proc walk::latch_settle {what op end} {
    variable limits
    set limit [dict get $limits metastable]
    set op_meets [expr {[latch_ratio [dict get $op op_q] [dict get $op op_qb] [dict get $op op_vvss]] > $limit}]
    set end_meets [expr {[latch_ratio [dict get $end q] [dict get $end qb] [dict get $end vvss]] > $limit}]
    if {$op_meets == $end_meets} {
        return {}
    }
    list [list "$what, Q" [dict get $op op_q] [dict get $end q]] \
        [list "$what, QB" [dict get $op op_qb] [dict get $end qb]]
}

# Each settled figure's operating point against the end of the transient
# before it, in volts: the largest difference in mV, which the locked rows
# settle_* judge
proc walk::settle {pairs} {
    largest settle $pairs {{what first second} {expr {abs($second - $first) * 1e3}}}
}

# Workers

# Runs DECKS with JOBS ngspice processes at most, each in its own folder
# under FOLDER with one thread. A deck starts once the decks it names in
# "after" have ended; its text is made then, from their results.
proc walk::run_decks {decks jobs folder} {
    variable pool
    set pool [dict create decks $decks waiting [lmap deck $decks {dict get $deck name}] \
        results {} failure "" folder $folder done 0]
    ::pool::run $jobs walk::next_deck walk::deck_ended
    if {[dict get $pool failure] eq "" && [llength [dict get $pool waiting]] > 0} {
        dict set pool failure "decks [dict get $pool waiting] wait on decks that never ran"
    }
    if {[dict get $pool failure] ne ""} {
        error [dict get $pool failure]
    }
    return [dict get $pool results]
}

proc walk::find_deck {name} {
    variable pool
    foreach deck [dict get $pool decks] {
        if {[dict get $deck name] eq $name} {
            return $deck
        }
    }
    error "no deck $name"
}

# The first waiting deck whose decks before it have ended, written into its
# folder with its nodeset from their last values
proc walk::next_deck {} {
    variable pool
    if {[dict get $pool failure] ne ""} {
        return ""
    }
    foreach name [dict get $pool waiting] {
        set deck [find_deck $name]
        set ready 1
        foreach before [dict get $deck after] {
            if {![dict exists $pool results $before]} {
                set ready 0
            }
        }
        if {!$ready} {
            continue
        }
        # A read deck starts from every node of the op that it reads again:
        # from a nodeset on the latch alone its op, whose circuit holds
        # VREFERENCE as well, fell onto the latch's metastable point.
        foreach before [dict get $deck after] {
            if {[dict get $deck kind] eq "read"} {
                dict set deck nodeset [dict get $pool results $before nodes]
            } elseif {[dict get $deck kind] eq "margins"} {
                set state [op_state [dict get $pool results $before values]]
                dict set deck nodeset $state
                dict set deck held [dict remove $state q qb vg]
            } else {
                dict set deck nodeset [last_state [dict get $pool results $before table]]
            }
        }
        dict set pool waiting [lsearch -all -inline -not -exact [dict get $pool waiting] $name]
        set run [file join [dict get $pool folder] $name]
        write_run $run [deck_text $deck]
        return [list $name $run]
    }
    return ""
}

# deck.sp and the kit's ngspice settings, on one thread, in a fresh folder
proc walk::write_run {run text} {
    file delete -force $run
    write_text [file join $run deck.sp] $text
    write_text [file join $run .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

proc walk::deck_ended {name run problem seconds} {
    variable pool
    set deck [find_deck $name]
    if {$problem ne ""} {
        fail "$name: $problem"
    } elseif {[catch {read_run $deck $run} result]} {
        fail "$name: $result"
    } else {
        dict set result seconds $seconds
        dict set pool results $name $result
        dict incr pool done
        say [format "walk: %d/%d decks done (%s, %.1f s)" [dict get $pool done] \
            [llength [dict get $pool decks]] $name $seconds]
    }
}

proc walk::fail {message} {
    variable pool
    if {[dict get $pool failure] ne ""} {
        return
    }
    dict set pool failure $message
    dict set pool waiting {}
    ::pool::stop
}

# A deck's printed values and table
proc walk::read_run {deck run} {
    variable setup
    set island [dict get $setup island]
    set results [read_results $run [expected_names $island $deck] [dict get $deck columns] \
        [dict get $deck stop]]
    if {[dict get $deck kind] eq "margins"} {
        set path [file join $run table.txt]
        set sweep [margin_columns $island]
        set values [dict get $results values]
        dict set results table [parse_table [read_text $path] [dict get $sweep columns] \
            [sweep_end $values] $path [dict get $sweep vectors]]
    }
    if {[dict get $deck save]} {
        set path [file join $run nodes.txt]
        dict set results nodes [parse_nodes [read_text $path] $path]
    }
    return $results
}

# Values NAMES of the run in folder RUN, and its table of COLUMNS to STOP
# where the run is a transient
proc walk::read_results {run names columns stop} {
    set log [file join $run run.log]
    set values [parse_log [read_text $log] $names "see $log"]
    set table {}
    if {$stop > 0} {
        set path [file join $run table.txt]
        set table [parse_table [read_text $path] $columns $stop $path]
    }
    dict create values $values table $table
}

# The node voltages of an op as ngspice's "print all" writes them, as a dict
# of node to volts: branch currents and nodes inside a device, whose names
# hold "#", are left out. Every line must be "name = number".
proc walk::parse_nodes {text where} {
    set nodes {}
    set count 0
    foreach line [split [string trim $text] \n] {
        incr count
        if {![regexp {^(\S+) = (\S+)$} [string trim $line] -> name value] || ![char::is_number $value]} {
            error "$where: line $count is '$line', not a name and a number"
        }
        if {[string first # $name] < 0} {
            dict set nodes $name $value
        }
    }
    if {[dict size $nodes] == 0} {
        error "$where holds no node voltage"
    }
    return $nodes
}

# Figures

# Greatest charge, either way, that the currents of COLUMNS have carried
# since START at any time up to END, by the trapezoidal rule on the table's
# own points
proc walk::charge_peak {table columns start end} {
    set sum [lmap time [dict get $table time] {expr 0.0}]
    foreach column $columns {
        set sum [lmap total $sum value [dict get $table $column] {expr {$total + $value}}]
    }
    set carried [dict create time [dict get $table time] sum $sum]
    set peak 0.0
    foreach {time total} [running_integral $carried sum $start $end] {
        set peak [expr {max($peak, abs($total))}]
    }
    return $peak
}

# The integral of COLUMN from START, by the trapezoidal rule on the table's
# own points, at each of them up to END and at END itself where the table
# reaches it, as a flat list of time and integral
proc walk::running_integral {table column start end} {
    set running {}
    set total 0.0
    set previous_time $start
    set previous [value_at $table $column $start]
    foreach time [dict get $table time] value [dict get $table $column] {
        if {$time <= $start} {
            continue
        }
        if {$time > $end} {
            set time $end
            set value [value_at $table $column $end]
        }
        set total [expr {$total + ($value + $previous) / 2.0 * ($time - $previous_time)}]
        lappend running $time $total
        if {$time >= $end} {
            break
        }
        set previous_time $time
        set previous $value
    }
    return $running
}

# Charge-sharing estimates of a change's bounce on each side, in mV: the
# greatest charge that the island and the VG driver have drawn from
# chip-side VDD, or given to chip-side VSS, since the change, put on the
# package capacitance alone. The rails' own share, their capacitance times
# their step, is given beside it.
proc walk::bounce_estimate {table start end capacitances} {
    variable package
    set c [dict get $package c]
    set from_vdd [charge_peak $table {i_vdd i_up} $start $end]
    set to_vss [charge_peak $table {i_vss i_down} $start $end]
    set fall [expr {[value_at $table vvss $start] - [value_at $table vvss $end]}]
    set result [dict create vdd_mv [expr {$from_vdd / $c * 1e3}] vss_mv [expr {$to_vss / $c * 1e3}] \
        rail_vss_mv [expr {[dict get $capacitances vvss] * max(0.0, $fall) / $c * 1e3}] \
        rail_vdd_mv 0.0]
    if {[dict exists $table vvdd]} {
        set rise [expr {[value_at $table vvdd $end] - [value_at $table vvdd $start]}]
        dict set result rail_vdd_mv [expr {[dict get $capacitances vvdd] * max(0.0, $rise) / $c * 1e3}]
    }
    return $result
}

# The decks that hold a mode change, one for each change of the walk and
# stored value
proc walk::changes {island} {
    variable islands
    set names {}
    foreach value {0 1} {
        lappend names sleep_$value wake_sleep_$value
        if {[dict get $islands $island drowsy]} {
            lappend names drowsy_active_$value wake_drowsy_active_$value drowsy_sleep_$value \
                wake_drowsy_sleep_$value
        }
    }
    return $names
}

proc walk::figures {results} {
    variable setup
    variable islands
    variable timing
    variable limits
    set island [dict get $setup island]
    set vdd [dict get $setup vdd]
    set info [dict get $islands $island]
    set change [dict get $timing change]
    set middle [expr {$change + [dict get $timing edge] / 2}]
    set window [dict get $timing window]
    set figures {}
    set settles {}

    # Every op in a mode that keeps the bit. One that starts from a hold's
    # end must hold the latch as that end does, or its latch nodes count in
    # settle_mv; one with no transient before it must not sit on the
    # metastable point (design review R2).
    # A read deck's latch must end the move of ground as its op held it.
    foreach deck [plan $island] {
        set name [dict get $deck name]
        set op [dict get $results $name values]
        if {[dict get $deck kind] eq "read"} {
            set partner [lindex [dict get $deck after] 0]
            set values [dict get $results $partner values]
            set moved [dict create op_q [dict get $op in_q] op_qb [dict get $op in_qb] op_vvss [dict get $op in_vvss]]
            foreach end [list $op $values] against [list "its op" $partner] {
                set end [dict create q [dict get $end op_q] qb [dict get $end op_qb] vvss [dict get $end op_vvss]]
                lappend settles {*}[latch_settle "latch of $name with ground on VDD, against $against" $moved $end]
            }
            continue
        }
        if {[dict get $deck from] eq "sleep"} {
            continue
        }
        if {[llength [dict get $deck after]] && [dict get $deck kind] ne "margins"} {
            set end [last_state [dict get $results [lindex [dict get $deck after] 0] table]]
            lappend settles {*}[latch_settle "latch after [lindex [dict get $deck after] 0]" $op $end]
        } else {
            check_latch [latch_ratio [dict get $op op_q] [dict get $op op_qb] [dict get $op op_vvss]] \
                "$name, op in [dict get $deck from]"
        }
    }

    # Sleep: rails from the op of each sleep against the hold's end, and
    # leakage from its read with ground on VDD, against gmin 1e-20 and
    # against what leaves by VSS in the op with ground on VSS
    set gmin_off {}
    set balance {}
    set closures {}
    set sleep_leak {}
    set active_leak {}
    foreach value {0 1} {
        set hold [dict get $results sleep_$value]
        set op [dict get $results op_sleep_$value values]
        set end [last_state [dict get $hold table]]
        set rails {vvss}
        if {[dict get $info vvdd]} {
            set rails {vvss vvdd}
        }
        foreach rail $rails {
            dict lappend figures sleep_${rail}_v [dict get $op op_$rail]
            dict set figures sleep${value}_${rail}_v [dict get $op op_$rail]
            dict set figures sleep${value}_${rail}_tran_v [dict get $end $rail]
            lappend settles [list "sleep $rail, stored $value" [dict get $op op_$rail] [dict get $end $rail]]
        }
        # A sleeping latch may lose its bit, and then its nodes rightly meet;
        # an op that meets where the hold's end is apart, or the other way
        # round, counts in settle_mv.
        set ratio [latch_ratio [dict get $op op_q] [dict get $op op_qb] [dict get $op op_vvss]]
        set read [dict get $results read_sleep_$value values]
        lappend settles {*}[latch_settle "latch after sleep_$value" $op $end] \
            {*}[latch_settle "latch of wake_sleep_$value" [dict get $results wake_sleep_$value values] $end]
        dict set figures sleep${value}_latch_ratio $ratio
        set leak [leakage "sleep, stored $value" [currents $read] gmin_off balance]
        foreach {name figure} $leak {
            dict set figures sleep${value}_$name $figure
        }
        lappend sleep_leak [dict get $leak leak_pa]

        # the sleep current taken apart at the op, against the current read
        # from VDD after ground has moved and the current out by VSS
        set parts [parts [dict get $setup parts] $op [dict get $op op_i_well]]
        foreach side {in out} {
            dict for {part current} [dict get $parts $side] {
                dict set figures sleep${value}_${side}_${part}_pa $current
            }
        }
        foreach part {pt_channel pullup} {
            dict set figures sleep${value}_vg_${part}_pa [dict get $parts vg $part]
        }
        set out [expr {([dict get $op op_i_vss] + [dict get $op op_i_down]) * 1e12}]
        lappend closures [list "sleep, stored $value, parts entering from VDD" \
                [parts_sum [dict get $parts in]] [dict get $leak leak_pa]] \
            [list "sleep, stored $value, parts leaving by VSS" [parts_sum [dict get $parts out]] $out]

        set op [dict get $results active_$value values]
        dict set figures active${value}_latch_ratio \
            [latch_ratio [dict get $op op_q] [dict get $op op_qb] [dict get $op op_vvss]]
        set leak [leakage "active, stored $value" [currents $op] gmin_off balance]
        foreach {name figure} $leak {
            dict set figures active${value}_$name $figure
        }
        lappend active_leak [dict get $leak leak_pa]
    }
    # the worst pairing for the ratio: the leakier sleep, the less leaky active
    set sleep_worst [tcl::mathfunc::max {*}$sleep_leak]
    set active_least [tcl::mathfunc::min {*}$active_leak]
    dict set figures sleep_leak_pa $sleep_worst
    dict set figures active_leak_pa $active_least
    dict set figures sleep_ratio [expr {$sleep_worst / $active_least}]
    dict set figures sleep_power_pw [expr {$sleep_worst * $vdd}]

    set bounce_all {}
    set bounce_sleep_drowsy {}
    set vvss_means {}
    foreach name [changes $island] {
        set table [dict get $results $name table]
        set value [string index $name end]
        set capacitances {}
        foreach rail {vvss vg vvdd} {
            if {[dict exists $results op_sleep_$value values c_$rail]} {
                dict set capacitances $rail [dict get $results op_sleep_$value values c_$rail]
            }
        }
        set bounce [bounce $table $change [expr {$change + $window}] $vdd]
        set estimate [bounce_estimate $table $change [expr {$change + $window}] $capacitances]
        foreach side {vdd vss} {
            dict set figures ${name}_bounce_${side}_mv [dict get $bounce ${side}_mv]
            dict set figures ${name}_bounce_${side}_estimate_mv [dict get $estimate ${side}_mv]
            dict set figures ${name}_bounce_${side}_rail_mv [dict get $estimate rail_${side}_mv]
        }
        lappend bounce_all [dict get $bounce worst_mv]
        if {[string match drowsy_sleep_* $name]} {
            lappend bounce_sleep_drowsy [dict get $bounce worst_mv]

            # The mean VVSS over the change, in the same window as the
            # bounce, which ends as the bench's write switches close
            set mean [mean_over [from_chip_vss $table] vvss $change [expr {$change + $window}]]
            dict set figures vvss_mean_sleep_drowsy${value}_v $mean
            lappend vvss_means $mean
        }
    }
    dict set figures bounce_mv [tcl::mathfunc::max {*}$bounce_all]
    if {[dict get $info drowsy]} {
        dict set figures bounce_sleep_drowsy_mv [tcl::mathfunc::max {*}$bounce_sleep_drowsy]
        dict set figures vvss_mean_sleep_drowsy_v [tcl::mathfunc::max {*}$vvss_means]
    }
    foreach value {0 1} {
        dict set figures c${value}_vvss_ff [expr {[dict get $results op_sleep_$value values c_vvss] * 1e15}]
        dict set figures c${value}_vg_ff [expr {[dict get $results op_sleep_$value values c_vg] * 1e15}]
        if {[dict get $info vvdd]} {
            dict set figures c${value}_vvdd_ff [expr {[dict get $results op_sleep_$value values c_vvdd] * 1e15}]
        }
    }

    # Wakes
    set wake_sleep {}
    foreach value {0 1} {
        set time [wake [dict get $results wake_sleep_$value table] $middle $vdd $change]
        dict set figures wake_sleep${value}_ns $time
        lappend wake_sleep $time
    }
    dict set figures wake_sleep_ns [tcl::mathfunc::max {*}$wake_sleep]

    if {[dict get $info drowsy]} {
        set wake_drowsy {}
        set driver {}
        foreach value {0 1} {
            set retained {}
            foreach entry {active sleep} {
                set hold [dict get $results drowsy_${entry}_$value table]
                set op [dict get $results wake_drowsy_${entry}_$value values]
                set tag ${entry}$value
                set end [last_state $hold]

                # the bit at the end of the drowsy hold, counted from the
                # end of the write
                set read [expr {$entry eq "active" ? $change + [dict get $timing drowsy]
                    : $change + [dict get $timing write_after] + [dict get $timing write_length]
                      + [dict get $timing drowsy]}]
                set top [expr {[dict get $info vvdd] ? [value_at $hold vvdd $read] : $vdd}]
                set bit [retained $value [value_at $hold q $read] [value_at $hold qb $read] $top \
                    [value_at $hold vvss $read]]
                dict set figures retain_${tag} $bit
                lappend retained $bit

                # the drowsy op from the hold's end
                set ratio [latch_ratio [dict get $op op_q] [dict get $op op_qb] [dict get $op op_vvss]]
                dict set figures drowsy_${tag}_latch_ratio $ratio
                dict lappend figures vcr_v [dict get $op op_vvss]
                dict set figures vcr_${tag}_v [dict get $op op_vvss]
                dict set figures vcr_${tag}_tran_v [dict get $end vvss]
                lappend settles [list "V_cr after drowsy_${entry}_$value" [dict get $op op_vvss] \
                    [dict get $end vvss]]
                if {[dict get $info vvdd]} {
                    dict lappend figures vvdd_v [dict get $op op_vvdd]
                    dict lappend figures vvdd_drop_mv [expr {([dict get $op op_vdd_chip] - [dict get $op op_vvdd]) * 1e3}]
                    dict set figures vvdd_${tag}_tran_v [dict get $end vvdd]
                    lappend settles [list "VVDD after drowsy_${entry}_$value" [dict get $op op_vvdd] \
                        [dict get $end vvdd]]
                }

                # Either stack of the driver alone can carry its leakage into
                # or out of VG, so the larger is its off current, over NST's
                # own channel current. Both are read near ground.
                set off [expr {max(abs([dict get $op op_i_up]), abs([dict get $op op_i_down])) * 1e12}]
                set nst [expr {[dict get $op op_i_nst] * 1e12}]
                dict set figures driver_${tag}_off_pa $off
                dict set figures nst_${tag}_drowsy_pa $nst
                dict set figures island_vss_${tag}_drowsy_pa [expr {[dict get $op op_i_vss] * 1e12}]
                lappend driver [expr {$off / $nst}]

                # the drowsy current from VDD balances what leaves
                set leak [leakage "drowsy from $entry, stored $value" [currents $op] gmin_off balance]
                dict set figures drowsy_${tag}_leak_pa [dict get $leak leak_pa]

                set time [wake [dict get $results wake_drowsy_${entry}_$value table] $middle $vdd $change]
                dict set figures wake_drowsy_${tag}_ns $time
                lappend wake_drowsy $time
            }
            dict set figures retain$value [tcl::mathfunc::min {*}$retained]
        }
        dict set figures wake_drowsy_ns [tcl::mathfunc::max {*}$wake_drowsy]
        dict set figures driver_ratio [tcl::mathfunc::max {*}$driver]
    }

    # The group of four: bump and stage delay, on the switch and on ideal rails
    set start [dict get $timing load_start]
    set step [dict get $timing load_step]
    set load [dict get $results load table]
    set ideal [dict get $results ideal table]
    set fall [bump $load $start [expr {$start + $step}]]
    set rise [bump $load [expr {$start + $step}] [expr {$start + 2 * $step}]]
    dict set figures drop_vvss_mv [expr {max([dict get $fall vvss_mv], [dict get $rise vvss_mv])}]
    set drop [dict get $figures drop_vvss_mv]
    if {[dict get $info vvdd]} {
        dict set figures drop_vvdd_mv [expr {max([dict get $fall vvdd_mv], [dict get $rise vvdd_mv])}]
        set drop [expr {max($drop, [dict get $figures drop_vvdd_mv])}]
    }
    dict set figures drop_mv $drop
    dict set figures drop_pct [expr {$drop / ($vdd * 1e3) * 100}]

    set enable [bump $load [expr {$start + 2 * $step}] [expr {$start + 4 * $step}]]
    dict set figures enable_bump_mv [dict get $enable worst_mv]

    set figures [dict merge $figures [delays $load $ideal $start [expr {$start + $step}] $vdd]]

    # the group's stage delay and its product with the static power in sleep
    dict set figures group_delay_ps [group_delay $figures]
    dict set figures pdp_zj [expr {[dict get $figures sleep_power_pw] * [dict get $figures group_delay_ps] * 1e-3}]

    # Noise margins of the chain's first stage, where its gain passes 1. The
    # least of the three curves' steepest slopes is judged, so that a walk
    # under a planted fault that takes the stage's gain away finishes. The
    # drowsy curve's steepest slope is a snap, not a gain: where the chain's
    # later stages flip together VVSS falls back by 20 mV and the island
    # has two DC solutions (LLCR island at tt).
    if {[dict get $info drowsy]} {
        set gains {}
        foreach kind {drowsy held active} {
            set table [dict get $results margins_$kind table]
            set gain [steepest_gain $table margins_$kind]
            dict set figures margins_${kind}_steepest $gain
            lappend gains $gain
            if {$gain < 1} {
                say [format "walk: margins_%s: the stage's gain stays under 1 (%.4g), so it has no noise margins" \
                    $kind $gain]
                continue
            }
            dict for {name value} [noise_margins $table margins_$kind] {
                if {$name in {nml_mv nmh_mv}} {
                    dict set figures [string range $name 0 2]_${kind}_mv $value
                } else {
                    dict set figures margins_${kind}_$name $value
                }
            }
        }
        dict set figures stage_gain [tcl::mathfunc::min {*}$gains]
    }

    # the reduced netlist against the full one, at the comparison corner
    if {[dict get $setup compare]} {
        # The sleep current out by VSS, read near ground on both netlists;
        # the full netlist's op is the one that starts its wake. On the full
        # netlist the current from VDD read 0.7 to 1.5% off the current out
        # (LLCR island at tt), by an op with ground on VDD or by the move of
        # ground, where the reduced netlist read 0.1 to 0.2% off.
        set full [dict get $results wake_sleep_0 values]
        set out [expr {([dict get $full op_i_vss] + [dict get $full op_i_down]) * 1e12}]
        dict set figures full_sleep0_out_pa $out
        set compared [dict create leak [list [list "sleep current out by VSS, stored 0" \
            [dict get $figures sleep0_out_pa] $out]]]
        if {[dict get $info drowsy]} {
            set op [dict get $results full_wake_drowsy_active_0 values]
            dict set figures full_vcr_active0_v [dict get $op op_vvss]
            dict lappend compared vcr [list "V_cr after drowsy_active_0" [dict get $figures vcr_active0_v] \
                [dict get $op op_vvss]]
            set time [wake [dict get $results full_wake_drowsy_active_0 table] $middle $vdd $change]
            dict set figures full_wake_drowsy_active0_ns $time
            dict lappend compared wake [list "wake from drowsy, stored 0" \
                [dict get $figures wake_drowsy_active0_ns] $time]
        }
        foreach {kind name} {vcr reduced_vcr_pct leak reduced_leak_pct wake reduced_wake_pct} {
            if {![dict exists $compared $kind]} {
                continue
            }
            lassign [compare $kind [dict get $compared $kind]] off what
            dict set figures $name $off
            say [format "walk: %s %.4g is set by %s" $name $off $what]
        }
    }

    # every leakage against gmin 1e-20 and against what leaves, and every
    # settled figure's op against its transient's end
    foreach {name pairs check} [list gmin_off_pct $gmin_off off_pct kcl_off_pct $balance kcl_pct \
            settle_mv $settles settle parts_off_pct $closures parts_pct] {
        lassign [$check $pairs] figure what
        dict set figures $name $figure
        say [format "walk: %s %.4g is set by %s" $name $figure $what]
    }
    return $figures
}

# The currents of one operating point's VALUES, in pA: from VDD into the
# island and the VG driver's pull-up (island, driver, and in, their sum)
# and at gmin 1e-20 where it was read again (in20, else ""), out by VSS and
# the pull-down (out), and the well diode's share (well). A read deck's
# current from VDD is read with ground moved to VDD, any other op's with
# ground on VSS: in drowsy and active the currents are tens of pA or more,
# and the op with ground on VSS balanced them within 0.01%.
proc walk::currents {values} {
    set prefix [expr {[dict exists $values in_i_vdd] ? "in" : "op"}]
    set island [expr {[dict get $values ${prefix}_i_vdd] * 1e12}]
    set driver [expr {[dict get $values ${prefix}_i_up] * 1e12}]
    set in20 ""
    foreach again {in20 gmin20} {
        if {[dict exists $values ${again}_i_vdd]} {
            set in20 [expr {([dict get $values ${again}_i_vdd] + [dict get $values ${again}_i_up]) * 1e12}]
        }
    }
    dict create island $island driver $driver in [expr {$island + $driver}] in20 $in20 \
        out [expr {([dict get $values op_i_vss] + [dict get $values op_i_down]) * 1e12}] \
        well [expr {[dict get $values op_i_well] * 1e12}]
}

# Leakage figures from CURRENTS, a dict of walk::currents. Adds the current
# in at gmin 1e-18 and 1e-20 to the list GMIN where it was read twice, and
# the current in against the current out to BALANCE.
proc walk::leakage {what currents gmin balance} {
    upvar 1 $gmin gmin_pairs $balance balance_pairs
    set in [dict get $currents in]
    set out [dict get $currents out]
    set figures [dict create leak_pa $in out_pa $out island_pa [dict get $currents island] \
        driver_pa [dict get $currents driver] well_pa [dict get $currents well]]
    if {[dict get $currents in20] ne ""} {
        lappend gmin_pairs [list "$what, leakage" $in [dict get $currents in20]]
        dict set figures leak_gmin20_pa [dict get $currents in20]
    }
    lappend balance_pairs [list "$what, in from VDD against out by VSS" $in $out]
    return $figures
}

# Stage delays GA to each of Y0 to Y3 at 50% of VDD, for the outputs'
# fall after GA rises at RISE and their rise after GA falls at FALL, on the
# switch and on ideal rails, with the worst penalty over every edge
proc walk::delays {load ideal rise fall vdd} {
    set figures {}
    set penalties {}
    set middle [expr {$vdd / 2.0}]
    foreach edge {fall rise} input {rise fall} at [list $rise $fall] {
        foreach output {y0 y1 y2 y3} {
            foreach {kind table} [list load $load ideal $ideal] {
                set from [crossing $table ga $middle $at $input]
                set to [crossing $table $output $middle $at $edge]
                set delay($kind) [expr {$to - $from}]
            }
            dict set figures delay_${edge}_${output}_ps [expr {$delay(load) * 1e12}]
            dict set figures delay_${edge}_${output}_ideal_ps [expr {$delay(ideal) * 1e12}]
            lappend penalties [expr {($delay(load) / $delay(ideal) - 1) * 100}]
        }
    }
    dict set figures delay_penalty_pct [tcl::mathfunc::max {*}$penalties]
    return $figures
}

# The group's stage delay on the switch, in ps: the mean of the slowest
# fall and the slowest rise of Y0 to Y3 in FIGURES
proc walk::group_delay {figures} {
    set slowest {}
    foreach edge {fall rise} {
        lappend slowest [tcl::mathfunc::max {*}[lmap output {y0 y1 y2 y3} {
            dict get $figures delay_${edge}_${output}_ps
        }]]
    }
    expr {([lindex $slowest 0] + [lindex $slowest 1]) / 2.0}
}

# The change whose worse side bounces most, which sets bounce_mv
proc walk::worst_change {figures names} {
    set worst ""
    set most -1
    foreach name $names {
        set bounce [expr {max([dict get $figures ${name}_bounce_vdd_mv], [dict get $figures ${name}_bounce_vss_mv])}]
        if {$bounce > $most} {
            set worst $name
            set most $bounce
        }
    }
    if {$worst eq ""} {
        error "no mode change to judge the bounce on"
    }
    return $worst
}

# Bounce against its charge-sharing estimate, on the worse side of each
# change named. The walk judges only the change that sets bounce_mv: the
# estimate takes the charge as delivered at once, and where a change moves
# its charge slower than the package answers, as sleep to drowsy does on the
# CR island (1.5 mV against 3.3 mV at tt), it only bounds the bounce. The estimate leaves out the package's own answer, which only
# lowers the bounce, and the cross-coupling of the two chip rails and of the
# ideal mode inputs, which decides a bounce under 1 mV, so those are printed
# and not judged.
proc walk::check_bounce {figures names} {
    variable limits
    foreach name $names {
        set side [expr {[dict get $figures ${name}_bounce_vdd_mv] >= [dict get $figures ${name}_bounce_vss_mv]
            ? "vdd" : "vss"}]
        set simulated [dict get $figures ${name}_bounce_${side}_mv]
        set estimate [dict get $figures ${name}_bounce_${side}_estimate_mv]
        if {$simulated < [dict get $limits bounce_floor_mv]} {
            continue
        }
        if {$simulated < [dict get $limits bounce_low] * $estimate
                || $simulated > [dict get $limits bounce_high] * $estimate} {
            error [format "%s: bounce on %s %.4g mV against a charge-sharing estimate of %.4g mV" \
                $name [string toupper $side] $simulated $estimate]
        }
    }
}

# name = value lines, one for each value of a figure that holds one value
# for each hold, which signoff judges one by one
proc walk::print_figures {figures} {
    variable headline
    set names [lmap name $headline {expr {[dict exists $figures $name] ? $name : [continue]}}]
    foreach name [dict keys $figures] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    foreach name $names {
        foreach value [dict get $figures $name] {
            say "$name = [format %.6g $value]"
        }
    }
}

proc walk::main {arguments} {
    variable setup
    variable islands
    global env
    set started [clock milliseconds]
    set root [file dirname [file dirname [file normalize [info script]]]]

    set island [lindex $arguments 0]
    if {![dict exists $islands $island]} {
        error "usage: tclsh benches/walk.tcl ISLAND ?options?, with ISLAND one of [dict keys $islands]"
    }
    set options {
        {schematic "run the schematic stand-in instead of signoff's netlist"}
        {corner.arg tt_025C_1v80 "the stand-in's corner"}
        {out.arg "" "folder for the runs (default \$SIGNOFF_DIR, or build/walk/ISLAND/CORNER)"}
        {jobs.arg 4 "ngspice processes at once"}
    }
    set rest [lrange $arguments 1 end]
    array set option [::cmdline::getoptions rest $options "tclsh benches/walk.tcl ISLAND ?options?"]
    if {[llength $rest]} {
        error "unexpected arguments: $rest"
    }
    if {![string is integer -strict $option(jobs)] || $option(jobs) < 1} {
        error "-jobs must be a whole number of processes, not '$option(jobs)'"
    }

    if {$option(schematic)} {
        set folder [expr {$option(out) ne "" ? $option(out)
            : [file join $root build walk $island $option(corner)]}]
        set folder [file normalize $folder]
        set found [schematic $island $option(corner) $root $folder]
        set corner $option(corner)
        set vdd [dict get $found vdd]
        set header [dict get $found header]
        set netlist [dict get $found netlist]
    } else {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR} {
            if {![info exists env($name)] || $env($name) eq ""} {
                error "$name is not set; run under signoff, or with -schematic"
            }
        }
        if {![char::is_number $env(SIGNOFF_VDD)]} {
            error "SIGNOFF_VDD is '$env(SIGNOFF_VDD)', not a number"
        }
        set folder [file normalize [expr {$option(out) ne "" ? $option(out) : $env(SIGNOFF_DIR)}]]
        set corner $env(SIGNOFF_CORNER)
        set vdd $env(SIGNOFF_VDD)
        set header [file normalize $env(SIGNOFF_HEADER)]
        set netlist [file normalize $env(SIGNOFF_NETLIST)]
    }
    read_text $header
    set setup [prepare $island $corner $vdd $header $netlist $folder $root]
    say [format "walk: well %s um2 and %s um, NST %d fingers, %s" [dict get $setup well area] \
        [dict get $setup well perimeter] [llength [dict get $setup nst]] \
        [expr {[dict get $setup compare] ? "reduced and full netlists compared" : "no comparison here"}]]

    set decks [plan $island]
    say "walk: $island at [dict get $setup corner], [llength $decks] decks on $option(jobs) workers in $folder"
    set results [run_decks $decks $option(jobs) $folder]
    set figures [figures $results]
    check_bounce $figures [list [worst_change $figures [changes $island]]]
    dict set figures walk_wall_s [expr {([clock milliseconds] - $started) / 1000.0}]
    print_figures $figures
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {walk::main $argv} message]} {
        puts stderr "walk: $message"
        exit 1
    }
}
