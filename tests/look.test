# Second look at the routed block's LLCR island: the clip, the Magic script,
# the netlist's ports, the two readings of the sleep current and the 10% bar
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root block look.tcl]

set work [file join $root build tests look]
file mkdir $work

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted"
}

set ports {CI EN GA GB DROWSY SLEEPB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVDD VVSS}

# one made-up device on each supply port, enough for the port check
proc netlist {ports {devices {}}} {
    if {$devices eq ""} {
        set devices {
            "X0 VVDD Q QB VDD sky130_fd_pr__pfet_01v8 w=0.675 l=0.15"
            "X1 VVSS Q QB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15"
        }
    }
    return ".subckt blk_isl_llcr [join $ports]\n[join $devices \n]\n.ends\n"
}

# ngspice values of both islands at one reference
proc values {args} {
    set values {}
    foreach side {cell block} {
        dict set values ${side}_i_vdd 2.045e-13
        dict set values ${side}_i_vss 1.99e-13
        dict set values ${side}_i_controls 5.9e-15
        dict set values ${side}_vvdd 0.675
        dict set values ${side}_vvss 0.157
        dict set values ${side}_q 0.675
        dict set values ${side}_qb 0.157
    }
    return [dict merge $values $args]
}

test look-clip-1 {the clip holds the island's row and half of each halo row} -body {
    look::clip $::icdr::block::plan llcr
} -result {2.760 6.800 72.680 12.240}

test look-clip-2 {an island that the plan does not hold fails} -body {
    refusal {look::clip $::icdr::block::plan nokit}
} -result {rails: no island is named nokit}

test look-magic-1 {every port is labelled on its own pin, in the cell-level order} -body {
    set script [look::magic_script /tmp/x.gds blk_isl_llcr {2.760 6.800 72.680 12.240} {CI VVSS}]
    regexp -all -inline -line {^(?:label|port|box|flatten).*$} $script
} -result {{box 2.760um 6.800um 72.680um 12.240um} {flatten -dobox blk_isl_llcr} {label CI c [goto llcr_c0.A]} {port CI make [incr index]} {label VVSS c [goto llcr_sw.VVSS]} {port VVSS make [incr index]}}

test look-magic-2 {a port with no pin fails} -body {
    refusal {look::magic_script /tmp/x.gds blk_isl_llcr {0 0 1 1} {CI VBIAS}}
} -result {look: no pin is named for port VBIAS}

test look-netlist-1 {a netlist with the ports in order and every supply on a device passes} -body {
    look::check_netlist [netlist $ports] blk_isl_llcr $ports
} -result {}

test look-netlist-2 {ports in another order fail} -body {
    refusal {look::check_netlist [netlist [lreplace $ports end-1 end VVSS VVDD]] blk_isl_llcr $ports}
} -result {look: the block island has ports {CI EN GA GB DROWSY SLEEPB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVSS VVDD}, not {CI EN GA GB DROWSY SLEEPB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVDD VVSS}}

test look-netlist-3 {a supply port that no device reaches fails} -body {
    refusal {look::check_netlist [netlist $ports {
        "X0 VDD Q QB VDD sky130_fd_pr__pfet_01v8 w=0.675 l=0.15"
        "X1 VVSS Q QB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15"
    }] blk_isl_llcr $ports}
} -result {look: no device of the block island reaches VVDD}

test look-netlist-5 {a rail shorted to a true supply, which Magic leaves off the line, fails} -body {
    refusal {look::check_netlist [netlist [lsearch -all -inline -not $ports VVDD]] blk_isl_llcr $ports}
} -result {look: the block island has ports {CI EN GA GB DROWSY SLEEPB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVSS}, not {CI EN GA GB DROWSY SLEEPB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVDD VVSS}}

test look-netlist-4 {a netlist without the subcircuit fails} -body {
    refusal {look::check_netlist "* nothing\n" blk_isl_llcr $ports}
} -result {the block island's netlist holds no subcircuit blk_isl_llcr}

test look-deck-1 {with ground on VDD every source moves down by VDD} -body {
    set text [look::deck h.spice c.spice b.spice icdr_isl_llcr blk_isl_llcr $ports 1.8 vdd]
    regexp -all -inline -line {^(?:VSUPPLY_cell|VGROUND_cell|VSLEEPB_cell|VVG_cell|\.nodeset).*$} $text
} -result {{VSUPPLY_cell supply_cell 0 0} {VGROUND_cell ground_cell 0 -1.8} {VSLEEPB_cell cell_sleepb 0 0} {VVG_cell cell_vg 0 -1.8} {.nodeset v(cell_vvdd)=-1.125 v(cell_vvss)=-1.643 v(cell_q)=-1.125 v(cell_qb)=-1.643 v(block_vvdd)=-1.125 v(block_vvss)=-1.643 v(block_q)=-1.125 v(block_qb)=-1.643}}

test look-deck-2 {with ground on VSS the sources keep their levels} -body {
    set text [look::deck h.spice c.spice b.spice icdr_isl_llcr blk_isl_llcr $ports 1.8 vss]
    regexp -all -inline -line {^(?:VSUPPLY_block|VGROUND_block|VCI_block|VGA_block).*$} $text
} -result {{VSUPPLY_block supply_block 0 1.8} {VGROUND_block ground_block 0 0} {VCI_block block_ci 0 1.8} {VGA_block block_ga 0 0}}

test look-side-1 {the current from VDD balances what leaves within 1%: just inside passes, just past fails} -body {
    # 0.2045 pA in; 0.2045 * 0.991 and 0.2045 * 0.989 out
    list [format %.6g [dict get [look::side [values] [values cell_i_vss [expr {0.2045e-12 * 0.991 - 5.9e-15}]] cell] sleep_pa]] \
        [refusal {look::side [values] [values cell_i_vss [expr {0.2045e-12 * 0.989 - 5.9e-15}]] cell}] \
        [refusal {look::side [values] [values cell_i_vss [expr {0.2045e-12 * 1.011 - 5.9e-15}]] cell}]
} -result {0.2045 {look: cell: 0.2045 pA enters from VDD and 0.2023 pA leaves, 1.10% apart} {look: cell: 0.2045 pA enters from VDD and 0.2067 pA leaves, 1.10% apart}}

test look-side-2 {a metastable latch at either reference fails} -body {
    list [refusal {look::side [values block_q 0.5 block_qb 0.48] [values] block}] \
        [refusal {look::side [values] [values block_q 0.48 block_qb 0.5] block}]
} -match glob -result {{*block island in sleep, ground on VDD: the latch nodes lie within * of each other, a metastable solution} {*block island in sleep, ground on VSS: the latch nodes lie within * of each other, a metastable solution}}

test look-side-3 {a current that leaves by VDD fails} -body {
    refusal {look::side [values cell_i_vdd -1e-13] [values] cell}
} -result {look: cell: the island draws -1e-13 A from VDD in sleep, not a leakage}

test look-judge-1 {within 10% passes and past it fails, above and below} -body {
    list [format %.2f [look::judge 1.0 1.0999]] [format %.2f [look::judge 1.0 0.9001]] \
        [refusal {look::judge 1.0 1.1001}] [refusal {look::judge 1.0 0.8999}]
} -result {9.99 -9.99 {look: the block island sleeps at 1.1 pA against 1 pA on the cell-level island, +10.0%, past 10%} {look: the block island sleeps at 0.8999 pA against 1 pA on the cell-level island, -10.0%, past 10%}}

test look-judge-2 {the bar is on the cell-level island, so a swap of the two moves it} -body {
    list [refusal {look::judge 1.0 1.105}] [refusal {look::judge 1.105 1.0}]
} -result {{look: the block island sleeps at 1.105 pA against 1 pA on the cell-level island, +10.5%, past 10%} accepted}

test look-judge-3 {a cell-level current of zero fails} -body {
    refusal {look::judge 0 0.2}
} -result {look: the cell-level island's sleep current is 0 pA}

test look-log-1 {a log that lacks one island's value fails} -body {
    set log "cell_i_vdd = 2e-13\nicdr_deck_done\n"
    refusal {walk::parse_log $log [look::names] "look at tt"}
} -result {look at tt: measure cell_i_vss is missing}

test look-main-1 {a missing GDS or netlist fails} -body {
    list [refusal {look::main [list -out $work -gds [file join $work none.gds]]}] \
        [refusal {look::main [list -out $work -gds [file join $root block plan.tcl] -netlist [file join $work none.spice]]}]
} -match glob -result {{look: no file */none.gds (make block and make extract make it)} {look: no file */none.spice (make block and make extract make it)}}

cleanupTests
