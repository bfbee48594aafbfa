# Static noise margins of the chain's first stage, icdr_nand2_1 with B high
# (EN), from its DC transfer curve: CI swept from the island's low rail to
# its high rail, the rails that a previous stage would give it, with the
# bench's write switches holding the latch. VIL and VIH are the lowest and
# highest inputs at which the curve's slope is -1, VOH and VOL the output at
# the low and the high end of the sweep, NML = VIL - VOL and NMH = VOH - VIH.
# A stage whose steepest gain stays under 1 restores no level and has no
# such margins; the walk then prints its gain alone, which a row judges.

namespace eval walk {
    # The sweep's longest step in V, and the solver's tolerances during it:
    # at ngspice's default reltol of 1e-3 the output near VDD moved by up to
    # 1.8 mV from one point to the next by tolerance alone, which made the
    # slope from 2 mV steps noisy by more than 1. At 1e-5 it is smooth, and
    # steps of 2, 6 and 10 mV gave VIL within 0.9 mV of each other (LLCR
    # island at tt, drowsy); at 1e-7 the sweep stopped on failed gmin steps.
    variable sweep {
        step 5e-3
        reltol 1e-5
        vntol 1e-9
    }

    # the node of the chain's first stage's output, XC0's Y, in the island
    variable stage_node c1
}

# The table's columns of a sweep, and the vectors that wrdata writes for them
proc walk::margin_columns {island} {
    variable islands
    variable stage_node
    set top [expr {[dict get $islands $island vvdd] ? "v(vvdd)" : "v(vdd_island)"}]
    dict create columns {sweep stage vvss top} \
        vectors [list v-sweep v(xisland.$stage_node) v(vvss) $top]
}

# Control lines that sweep CI from the op's low rail to its high rail, one
# half step past it so that the last point lands on the high rail
proc walk::margin_lines {island} {
    variable sweep
    set vectors [dict get [margin_columns $island] vectors]
    set top [lindex $vectors end]
    list "option reltol=[dict get $sweep reltol] vntol=[dict get $sweep vntol]" \
        "let margin_low = v(vvss)" \
        "let margin_high = $top" \
        "let margin_points = ceil((margin_high - margin_low) / [dict get $sweep step])" \
        "let margin_step = (margin_high - margin_low) / margin_points" \
        "let margin_stop = margin_high + margin_step / 2" \
        "print margin_low margin_high margin_step" \
        "dc vci \$&margin_low \$&margin_stop \$&margin_step" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata table.txt [join [lrange $vectors 1 end]]"
}

# Where a sweep must have reached, from the values it printed: within half
# a step of its high rail. The dc command takes the step and the ends as
# text, and the last point fell 3.9 uV short of the rail in one sweep (LLCR
# island at ss, PT deleted).
proc walk::sweep_end {values} {
    expr {[dict get $values margin_high] - [dict get $values margin_step] / 2}
}

# Slopes of the transfer curve in TABLE (columns sweep, the input, and
# stage, the output) between neighbouring points, as {middles slopes}. The
# curve must fall, and its input rise.
proc walk::curve_slopes {table where} {
    set inputs [dict get $table sweep]
    set outputs [dict get $table stage]
    set count [llength $inputs]
    if {$count < 4} {
        error "$where: $count points are too few for a transfer curve"
    }
    if {[lindex $outputs end] >= [lindex $outputs 0]} {
        error "$where: the output does not fall across the sweep ([lindex $outputs 0] V to\
            [lindex $outputs end] V)"
    }
    set middles {}
    set slopes {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set x0 [lindex $inputs $i]
        set x1 [lindex $inputs [expr {$i + 1}]]
        if {$x1 <= $x0} {
            error "$where: the input does not rise at point [expr {$i + 2}]"
        }
        lappend middles [expr {($x0 + $x1) / 2.0}]
        lappend slopes [expr {([lindex $outputs [expr {$i + 1}]] - [lindex $outputs $i]) / ($x1 - $x0)}]
    }
    list $middles $slopes
}

# The steepest gain of the curve in TABLE: the magnitude of its most
# negative slope between two points. Where the island snaps between two DC
# states inside one step, it measures the snap.
proc walk::steepest_gain {table where} {
    lassign [curve_slopes $table $where] middles slopes
    expr {-[tcl::mathfunc::min {*}$slopes]}
}

# Noise margins of the transfer curve in TABLE, in V and mV. Its slope must
# pass -1 inside the sweep on both sides.
proc walk::noise_margins {table where} {
    lassign [curve_slopes $table $where] middles slopes
    set high_out [lindex [dict get $table stage] 0]
    set low_out [lindex [dict get $table stage] end]
    set steep [lsearch -all -exact [lmap slope $slopes {expr {$slope <= -1.0}}] 1]
    if {[llength $steep] == 0} {
        error [format "%s: the slope never reaches -1 (steepest %.4g)" $where \
            [tcl::mathfunc::min {*}$slopes]]
    }
    set first [lindex $steep 0]
    set last [lindex $steep end]
    if {$first == 0} {
        error "$where: the slope is already past -1 at the low end of the sweep"
    }
    if {$last == [llength $slopes] - 1} {
        error "$where: the slope is still past -1 at the high end of the sweep"
    }

    # the input where the slope is -1, between two middles
    set unity {}
    foreach {a b} [list [expr {$first - 1}] $first $last [expr {$last + 1}]] {
        set m0 [lindex $middles $a]
        set m1 [lindex $middles $b]
        set s0 [lindex $slopes $a]
        set s1 [lindex $slopes $b]
        lappend unity [expr {$m0 + (-1.0 - $s0) * ($m1 - $m0) / ($s1 - $s0)}]
    }
    lassign $unity vil vih
    dict create vil_v $vil vih_v $vih voh_v $high_out vol_v $low_out \
        nml_mv [expr {($vil - $low_out) * 1e3}] nmh_mv [expr {($high_out - $vih) * 1e3}]
}
