#!/usr/bin/env tclsh
# Second look at the routed block's LLCR island. Magic flattens the island's
# row out of the block GDS, labels the island's ports on the cells' own pins
# and extracts it; ngspice then takes a sleep operating point at tt of this
# netlist and of the cell-level island's, side by side on sources of their
# own, and the two sleep currents must agree within 10%.
#   tclsh block/look.tcl [-out FOLDER] [-gds GDS] [-netlist NETLIST]

package require Tcl 8.6
package require cmdline

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches walk.tcl]
source [file join $root block rails.tcl]
source [file join $root block plan.tcl]

namespace eval look {
    variable island llcr
    variable corner tt_025C_1v80
    # sleep currents of the two netlists agree within this fraction
    variable tolerance 0.10
    # what enters from VDD leaves by VSS and the controls within this fraction
    variable balance 0.01
    # each port on a pin of the island's own cells, by the instance names
    # that the block GDS carries
    variable nodes {
        CI llcr_c0.A EN llcr_c0.B GA llcr_g0.A GB llcr_g0.B
        DROWSY llcr_sw.DROWSY SLEEPB llcr_sw.SLEEPB VG llcr_sw.VG
        CO llcr_c15.Y Y0 llcr_g0.Y Y1 llcr_g1.Y Y2 llcr_g2.Y Y3 llcr_g3.Y
        Q llcr_l0.A QB llcr_l0.Y
        VDD llcr_sw.VDD VSS llcr_sw.VSS VVDD llcr_sw.VVDD VVSS llcr_sw.VVSS
    }
    # supply ports, each of which must reach a device of its own
    variable supplies {VDD VSS VVDD VVSS}
    # sleep: SLEEPB high, VG and DROWSY low, inputs as the walk leaves them
    variable levels {SLEEPB 1 DROWSY 0 VG 0 CI 1 EN 0 GA 0 GB 1}
    # the sleeping island's rails and stored 1, from the walk at tt
    variable nodeset {VVDD 0.675 VVSS 0.157 Q 0.675 QB 0.157}
}

proc look::fail {message} {
    return -code error -errorcode {ICDR LOOK} "look: $message"
}

# Clip box of an island's row with half of each halo row, in um
proc look::clip {plan name} {
    set island [::icdr::rails::island $plan $name]
    set height $::icdr::rails::height
    lassign [dict get $plan core] x0 y0 x1 y1
    set y [::icdr::rails::row_y $plan [dict get $island row]]
    lmap value [list $x0 [expr {$y - $height / 2}] $x1 [expr {$y + $height + $height / 2}]] {
        format %.3f [expr {$value / 1000.0}]
    }
}

proc look::magic_script {gds cell box ports} {
    variable nodes
    lassign $box x0 y0 x1 y1
    set lines [list "crashbackups stop" "drc off" \
        "if {\[catch {" \
        "gds read \"$gds\"" \
        "load icdr_block" \
        "box ${x0}um ${y0}um ${x1}um ${y1}um" \
        "flatten -dobox $cell" \
        "load $cell" \
        "set index 0"]
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            fail "no pin is named for port $port"
        }
        lappend lines "label $port c \[goto [dict get $nodes $port]\]" \
            "port $port make \[incr index\]"
    }
    # An operating point needs no capacitance, and without it the stubs of
    # routes that the clip cut off drop out instead of floating.
    lappend lines "extract no capacitance" "extract no coupling" "extract no resistance" \
        "extract all" "ext2spice lvs" "ext2spice subcircuit top on" \
        "ext2spice -o $cell.spice" \
        "} problem\]} { puts \"look: magic: \$problem\"; quit -noprompt }" \
        "puts look_magic_done" "quit -noprompt"
    return [join $lines \n]\n
}

# The extracted subcircuit has the cell-level island's ports in order, and
# every supply port reaches a device terminal. Magic leaves one of two
# shorted ports off the subcircuit's line, so a rail joined to a true
# supply fails the first test.
proc look::check_netlist {text cell ports} {
    variable supplies
    set found [walk::subckt_ports $text $cell "the block island's netlist"]
    if {$found ne $ports} {
        fail "the block island has ports {$found}, not {$ports}"
    }
    set used {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S*\s+(.*)$} $line -> rest]} {
            foreach field [lrange [regexp -all -inline {\S+} $rest] 0 3] {
                dict set used [string toupper $field] 1
            }
        }
    }
    foreach supply $supplies {
        if {![dict exists $used $supply]} {
            fail "no device of the block island reaches $supply"
        }
    }
}

# A deck of both islands at one reference: ground on VSS or on VDD. A
# source's current is read to the solver's tolerance on the voltages beside
# it, which is fine only near ground, so the current from VDD is read with
# ground on VDD and the currents that leave with ground on VSS.
proc look::deck {header cell_netlist block_netlist cell block ports vdd reference} {
    variable levels
    variable nodeset
    set shift [expr {$reference eq "vdd" ? -$vdd : 0.0}]
    set lines [list "* sleep operating point of the LLCR island, cell-level and from the routed block," \
        "* with ground on [string toupper $reference]" \
        ".include \"$header\"" ".include \"$cell_netlist\"" ".include \"$block_netlist\"" "" \
        "* Currents of a few pA are read here. abstol 1e-18 keeps the solver" \
        "* from ending while they still move by its default of 1 pA." \
        ".option gmin=1e-18 abstol=1e-18" ""]
    set sets {}
    set prints {}
    foreach side {cell block} subckt [list $cell $block] {
        lappend lines "* $side"
        lappend lines "VSUPPLY_$side supply_$side 0 [walk::num [expr {$vdd + $shift}]]" \
            "VSENSE_VDD_$side supply_$side ${side}_vdd 0" \
            "VSENSE_VSS_$side ${side}_vss ground_$side 0" \
            "VGROUND_$side ground_$side 0 [walk::num $shift]"
        dict for {port level} $levels {
            set name [string tolower $port]
            lappend lines "V[string toupper $port]_$side ${side}_$name 0 [walk::num [expr {$level * $vdd + $shift}]]"
        }
        set connections [lmap port $ports {string cat ${side}_ [string tolower $port]}]
        lappend lines "X$side [join $connections] $subckt" ""
        dict for {node value} $nodeset {
            lappend sets "v(${side}_[string tolower $node])=[walk::num [expr {$value + $shift}]]"
        }
        lappend prints "let ${side}_i_vdd = i(vsense_vdd_$side)" "let ${side}_i_vss = i(vsense_vss_$side)"
        set sum "0"
        foreach port [dict keys $levels] {
            append sum " + i(v[string tolower $port]_$side)"
        }
        lappend prints "let ${side}_i_controls = $sum"
        foreach node {vvdd vvss q qb} {
            lappend prints "let ${side}_$node = v(${side}_$node) - v(ground_$side)"
        }
    }
    lappend lines ".nodeset [join $sets]" "" ".control" "set numdgt=10" \
        "* An op that fails to converge would fall back on a transient of fixed" \
        "* length, whose end need not be a DC solution. A step of 0 turns that off." \
        "optran 1 1 1 0 10u 0" "op"
    lappend lines {*}$prints
    foreach side {cell block} {
        foreach name {i_vdd i_vss i_controls vvdd vvss q qb} {
            lappend lines "print ${side}_$name"
        }
    }
    lappend lines "echo icdr_deck_done" ".endc" ".end"
    return [join $lines \n]\n
}

proc look::names {} {
    set names {}
    foreach side {cell block} {
        foreach name {i_vdd i_vss i_controls vvdd vvss q qb} {
            lappend names ${side}_$name
        }
    }
    return $names
}

# Figures of one side from the two references: the sleep current from VDD
# in pA, read with ground on VDD, which must balance what leaves by VSS and
# the controls, read with ground on VSS; the rails and the latch from the
# latter, and no metastable latch in either.
proc look::side {on_vdd on_vss side} {
    variable balance
    set i_vdd [dict get $on_vdd ${side}_i_vdd]
    set out [expr {[dict get $on_vss ${side}_i_vss] + [dict get $on_vss ${side}_i_controls]}]
    if {$i_vdd <= 0} {
        fail [format "%s: the island draws %.4g A from VDD in sleep, not a leakage" $side $i_vdd]
    }
    set off [expr {abs($i_vdd - $out) / $i_vdd}]
    if {$off > $balance} {
        fail [format "%s: %.4g pA enters from VDD and %.4g pA leaves, %.2f%% apart" \
            $side [expr {$i_vdd * 1e12}] [expr {$out * 1e12}] [expr {100 * $off}]]
    }
    foreach values [list $on_vdd $on_vss] reference {vdd vss} {
        set ratio [walk::latch_ratio [dict get $values ${side}_q] [dict get $values ${side}_qb] \
            [dict get $values ${side}_vvss]]
        walk::check_latch $ratio "$side island in sleep, ground on [string toupper $reference]"
    }
    dict create sleep_pa [expr {$i_vdd * 1e12}] out_pa [expr {$out * 1e12}] balance_pct [expr {100 * $off}] \
        vvdd_v [dict get $on_vss ${side}_vvdd] vvss_v [dict get $on_vss ${side}_vvss]
}

# The block island's sleep current against the cell-level island's
proc look::judge {cell block} {
    variable tolerance
    if {$cell <= 0} {
        fail "the cell-level island's sleep current is $cell pA"
    }
    set difference [expr {($block - $cell) / $cell}]
    if {abs($difference) > $tolerance} {
        fail [format "the block island sleeps at %.4g pA against %.4g pA on the cell-level island, %+.1f%%, past %.0f%%" \
            $block $cell [expr {100 * $difference}] [expr {100 * $tolerance}]]
    }
    return [expr {100 * $difference}]
}

proc look::main {argv} {
    global root env
    variable island
    variable corner
    set options [list \
        [list out.arg [file join $root build block look] "folder for the run"] \
        [list gds.arg [file join $root build block 6_final.gds] "the routed block's GDS"] \
        [list netlist.arg [file join $root build extracted icdr_isl_$island.spice] "the cell-level island's netlist"]]
    array set option [cmdline::getoptions argv $options "tclsh block/look.tcl"]
    set folder [file normalize $option(out)]
    file mkdir $folder

    set gds [file normalize $option(gds)]
    set cell_netlist [file normalize $option(netlist)]
    foreach path [list $gds $cell_netlist] {
        if {![file readable $path]} {
            fail "no file $path (make block and make extract make it)"
        }
    }
    set cell icdr_isl_$island
    set block blk_isl_$island
    set ports [walk::subckt_ports [walk::read_text $cell_netlist] $cell $cell_netlist]

    # extraction of the island from the block
    set script [file join $folder extract.tcl]
    walk::write_text $script [magic_script $gds $block [clip $::icdr::block::plan $island] $ports]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" extract.tcl </dev/null >extract.log 2>&1} \
        sh $folder $rc} problem]
    set log [walk::read_text [file join $folder extract.log]]
    if {$status || [string first look_magic_done $log] < 0} {
        fail "Magic did not extract the island; see [file join $folder extract.log]"
    }
    set block_netlist [file join $folder $block.spice]
    check_netlist [walk::read_text $block_netlist] $block $ports

    # sleep operating points of both, at each reference
    set figures [walk::corner_figures $corner]
    set header [file join $folder header.spice]
    walk::write_text $header [join [list "* $corner" \
        ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" [dict get $figures process]" \
        ".temp [dict get $figures temp]"] \n]\n
    set ::env(OMP_NUM_THREADS) 1
    foreach reference {vdd vss} {
        set run [file join $folder on_$reference]
        walk::write_text [file join $run deck.sp] [deck $header $cell_netlist $block_netlist $cell $block \
            $ports [dict get $figures vdd] $reference]
        catch {exec sh -c {cd "$1" && ngspice -b deck.sp >run.log 2>&1} sh $run}
        set on($reference) [walk::parse_log [walk::read_text [file join $run run.log]] [names] \
            "look at $corner, ground on [string toupper $reference]"]
    }

    set cell_side [side $on(vdd) $on(vss) cell]
    set block_side [side $on(vdd) $on(vss) block]
    set difference [judge [dict get $cell_side sleep_pa] [dict get $block_side sleep_pa]]
    foreach side {cell block} figures [list $cell_side $block_side] {
        dict for {name value} $figures {
            puts [format "%s_%s = %.6g" $side $name $value]
        }
    }
    puts [format "difference_pct = %.3f" $difference]
    puts "look: PASS"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {look::main $argv} message]} {
        puts stderr $message
        puts "look: FAIL"
        exit 1
    }
}
