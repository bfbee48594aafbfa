# Island rails of the routed block: the plan's rules, the supply nets of
# each pin, the special wires and the check of the written DEF
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root block defcheck.tcl]
source [file join $root block plan.tcl]

set cases [file join $root tests cases block]
set work [file join $root build tests block]
file mkdir $work

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted"
}

# 60 sites by 5 rows, one island in row 2 with three sites of halo at
# each end
set small {
    core {0 0 27600 13600}
    rows 5
    supplies {VDD VSS}
    nets {VDD VSS i_vvdd i_vvss}
    islands {
        {name i row 2 x0 1380 x1 26220 vpwr i_vvdd vgnd i_vvss}
    }
}

proc with_island {plan key value} {
    set island [lindex [dict get $plan islands] 0]
    dict set island $key $value
    dict set plan islands [list $island]
    return $plan
}

# strips of the committed LEFs, in each master's own units
set strips {
    icdr_tap_aon {VDD {{70 390}} VSS {{530 850}}}
    icdr_llcr_sw_4 {VDD {{10190 10510} {15250 15570}} VSS {{2830 3150} {5590 5910}}}
}

set placed {
    {t0 icdr_tap_aon 0 0 920 R0}
    {a0 icdr_inv_1 920 0 2300 R0}
    {t9 icdr_tap_aon 26680 0 27600 MY}
    {t1 icdr_tap_aon 1380 5440 2300 R0}
    {i_sw icdr_llcr_sw_4 2300 5440 20700 R0}
    {i_n0 icdr_nand2_1 20700 5440 22540 R0}
    {t2 icdr_tap_aon 25300 5440 26220 R0}
    {t3 icdr_tap_aon 0 10880 920 R0}
}

proc without {list name} {
    set kept {}
    foreach entry $list {
        if {[lindex $entry 0] ne $name} {
            lappend kept $entry
        }
    }
    return $kept
}

# plan

test block-plan-1 {the block's plan and the small plan pass} -body {
    ::icdr::rails::check_plan $::icdr::block::plan
    ::icdr::rails::check_plan $small
    list [::icdr::rails::row_uses $::icdr::block::plan] [::icdr::rails::row_uses $small]
} -result {{ao halo {island llcr} halo {island cr} halo {island foot} halo ao} {ao halo {island i} halo ao}}

test block-plan-2 {an island edge off the site grid fails, on either side} -body {
    list [refusal {::icdr::rails::check_plan [with_island $small x0 1400]}] \
        [refusal {::icdr::rails::check_plan [with_island $small x1 26200]}]
} -result {{rails: the left edge of island i at x 1.400 um is off the site grid} {rails: the right edge of island i at x 26.200 um is off the site grid}}

test block-plan-3 {a halo one site short fails at either end} -body {
    list [refusal {::icdr::rails::check_plan [with_island $small x0 920]}] \
        [refusal {::icdr::rails::check_plan [with_island $small x1 26680]}]
} -result {{rails: island i leaves 0.920 um of empty row at its left end, under the 1.380 um halo} {rails: island i leaves 0.920 um of empty row at its right end, under the 1.380 um halo}}

test block-plan-4 {the halo is 1 um rounded up to three whole sites} -body {
    ::icdr::rails::halo_sites
} -result 3

test block-plan-5 {an unknown net fails} -body {
    list [refusal {::icdr::rails::check_plan [with_island $small vpwr x_vvdd]}] \
        [refusal {::icdr::rails::check_plan [with_island $small vgnd x_vvss]}]
} -result {{rails: island i names the unknown net x_vvdd} {rails: island i names the unknown net x_vvss}}

test block-plan-6 {a virtual rail on a true supply fails} -body {
    list [refusal {::icdr::rails::check_plan [with_island $small vgnd VSS]}] \
        [refusal {::icdr::rails::check_plan [with_island $small vgnd VDD]}] \
        [refusal {::icdr::rails::check_plan [with_island $small vpwr VSS]}]
} -result {{rails: island i has its VGND rail on the true supply VSS} {rails: island i has its VGND rail on the true supply VDD} {rails: island i has its VPWR rail on VSS}}

test block-plan-7 {an island with no halo row inside the core fails} -body {
    list [refusal {::icdr::rails::check_plan [with_island $small row 0]}] \
        [refusal {::icdr::rails::check_plan [with_island $small row 4]}] \
        [refusal {::icdr::rails::check_plan [with_island $small row 3]}]
} -result {{rails: island i sits in row 0, which leaves no halo row inside the core's 5 rows} {rails: island i sits in row 4, which leaves no halo row inside the core's 5 rows} accepted}

test block-plan-8 {islands share a halo row, never touch} -body {
    set pair [dict replace $small rows 7 nets {VDD VSS a_vvss b_vvss}]
    set a {name a row 1 x0 1380 x1 26220 vpwr VDD vgnd a_vvss}
    set b {name b row 3 x0 1380 x1 26220 vpwr VDD vgnd b_vvss}
    set c {name b row 2 x0 1380 x1 26220 vpwr VDD vgnd b_vvss}
    list [refusal {::icdr::rails::check_plan [dict replace $pair islands [list $a $b]]}] \
        [refusal {::icdr::rails::check_plan [dict replace $pair islands [list $a $c]]}] \
        [refusal {::icdr::rails::check_plan [dict replace $pair islands [list $c $a]]}]
} -result {accepted {rails: islands a and b share no empty row between rows 1 and 2} {rails: islands b and a share no empty row between rows 2 and 1}}

test block-plan-9 {one virtual net in two islands fails} -body {
    set pair [dict replace $small rows 7]
    set a {name a row 1 x0 1380 x1 26220 vpwr VDD vgnd i_vvss}
    set b {name b row 3 x0 1380 x1 26220 vpwr VDD vgnd i_vvss}
    refusal {::icdr::rails::check_plan [dict replace $pair islands [list $a $b]]}
} -result {rails: net i_vvss is a virtual rail of both a and b}

test block-plan-10 {a plan without islands or with a garbled island fails} -body {
    list [refusal {::icdr::rails::check_plan [dict remove $small islands]}] \
        [refusal {::icdr::rails::check_plan [dict replace $small islands {{name i row 2 x0 1380}}]}] \
        [refusal {::icdr::rails::check_plan [with_island $small row two]}]
} -result {{rails: the plan gives no islands} {rails: an island gives no x1} {rails: island i sits in row two, which leaves no halo row inside the core's 5 rows}}

test block-plan-11 {rows: always-on rows span the core, island rows the island, halos none} -body {
    ::icdr::rails::segments $small
} -result {{0 0 R0 0 27600} {2 5440 R0 1380 26220} {4 10880 R0 0 27600}}

# nets

test block-nets-1 {island cells take the island's rails, always-on cells the true ones} -body {
    set pins [::icdr::rails::connections $small $placed]
    list [lindex $pins 1] [lindex $pins 4] [lindex $pins 5]
} -result {{a0 {VPWR VDD VGND VSS VPB VDD VNB VSS VDD VDD VSS VSS}} {i_sw {VDD VDD VSS VSS VPB VDD VNB VSS VVSS i_vvss VVDD i_vvdd}} {i_n0 {VPWR i_vvdd VGND i_vvss VPB VDD VNB VSS VDD VDD VSS VSS}}}

test block-nets-2 {an island row with no switch fails} -body {
    refusal {::icdr::rails::connections $small [without $placed i_sw]}
} -result {rails: island i has no switch in row 2}

test block-nets-3 {an island row with two switches fails} -body {
    set extra [linsert $placed end {j_sw icdr_cr_sw_4 22540 5440 25300 R0}]
    refusal {::icdr::rails::connections $small $extra}
} -result {rails: island i has 2 switches in row 2: i_sw j_sw}

test block-nets-4 {a switch in an always-on row fails} -body {
    set moved [linsert [without $placed a0] end {x_sw icdr_foot_sw_4 920 0 8280 R0}]
    refusal {::icdr::rails::connections $small $moved}
} -result {rails: switch x_sw sits in always-on row 0}

test block-nets-5 {a cell in a halo or across an island's edge fails} -body {
    list [refusal {::icdr::rails::connections $small [linsert $placed end {h icdr_inv_1 920 2720 2300 MX}]}] \
        [refusal {::icdr::rails::connections $small [linsert $placed end {e icdr_inv_1 920 5440 2300 R0}]}]
} -result {{rails: instance h (icdr_inv_1) sits in halo row 1} {rails: instance e (icdr_inv_1) crosses the edge of island i}}

test block-nets-6 {a cell off the rows or facing the wrong way fails} -body {
    list [refusal {::icdr::rails::connections $small [linsert $placed end {o icdr_inv_1 920 100 2300 R0}]}] \
        [refusal {::icdr::rails::connections $small [linsert $placed end {f icdr_inv_1 22540 5440 23920 MX}]}]
} -result {{rails: instance o at y 0.100 um is off the rows} {rails: instance f (icdr_inv_1) faces MX in row 2, which takes R0 or MY}}

# wires

proc of {shapes kind} {
    set list {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq $kind} {
            lappend list $shape
        }
    }
    return $list
}

set straps {{VSS 8860 10460} {VDD 22660 24260}}

test block-wires-1 {island rails and straps cover the island, on its own nets} -body {
    set shapes [::icdr::rails::shapes $small $placed $strips $straps]
    concat [of $shapes rail] [of $shapes strap]
} -result {{rail i_vvss met1 1380 5200 26220 5680} {rail i_vvdd met1 1380 7920 26220 8400} {strap VSS met3 1380 5540 26220 6020} {strap VDD met3 1380 7580 26220 8060}}

test block-wires-2 {vias: via1 on always-on taps' own rails, via2 on island strips, via3 on crossing straps} -body {
    set shapes [::icdr::rails::shapes $small $placed $strips $straps]
    expr {[lsort -dictionary [of $shapes via]] eq [lsort -dictionary {
        {via VDD M1M2_PR 230 2720} {via VSS M1M2_PR 690 0}
        {via VDD M1M2_PR 27370 2720} {via VSS M1M2_PR 26910 0}
        {via VDD M1M2_PR 230 13600} {via VSS M1M2_PR 690 10880}
        {via VDD M2M3_PR 1610 7820} {via VSS M2M3_PR 2070 5780}
        {via VDD M2M3_PR 12650 7820} {via VDD M2M3_PR 17710 7820}
        {via VSS M2M3_PR 5290 5780} {via VSS M2M3_PR 8050 5780}
        {via VDD M2M3_PR 25530 7820} {via VSS M2M3_PR 25990 5780}
        {via VSS M3M4_PR 9660 5780} {via VDD M3M4_PR 23460 7820}
    }]}
} -result 1

test block-wires-3 {a flipped island row swaps its rails, and its taps' strips tie to the flipped rails} -body {
    set flipped [dict replace $small rows 7 islands {{name i row 3 x0 1380 x1 26220 vpwr i_vvdd vgnd i_vvss}}]
    set shapes [::icdr::rails::shapes $flipped {{t5 icdr_tap_aon 0 13600 920 MX} {i_sw icdr_llcr_sw_4 2300 8160 20700 MX}} $strips {}]
    list [of $shapes rail] [expr {[lsort -dictionary [of $shapes via]] eq [lsort -dictionary {
        {via VDD M1M2_PR 230 13600} {via VSS M1M2_PR 690 16320}
        {via VDD M2M3_PR 12650 10540} {via VDD M2M3_PR 17710 10540}
        {via VSS M2M3_PR 5290 8500} {via VSS M2M3_PR 8050 8500}
    }]}]
} -result {{{rail i_vvdd met1 1380 7920 26220 8400} {rail i_vvss met1 1380 10640 26220 11120}} 1}

test block-wires-4 {a met4 strap over a tap's strip of the other supply fails; one just clear passes} -body {
    list [refusal {::icdr::rails::shapes $small $placed $strips {{VDD 0 531}}}] \
        [refusal {::icdr::rails::shapes $small $placed $strips {{VSS 27000 27211}}}] \
        [llength [of [::icdr::rails::shapes $small $placed $strips {{VDD 0 530}}] via]]
} -result {{rails: the met4 VDD strap at x 0.000 to 0.531 um crosses the VSS strip of tap t0 in always-on row 0} {rails: the met4 VSS strap at x 27.000 to 27.211 um crosses the VDD strip of tap t9 in always-on row 0} 14}

test block-wires-5 {a strap on an unknown net, or a tap with no strips, fails} -body {
    list [refusal {::icdr::rails::shapes $small $placed $strips {{VPWR 100 200}}}] \
        [refusal {::icdr::rails::shapes $small $placed [dict remove $strips icdr_llcr_sw_4] {}}] \
        [refusal {::icdr::rails::shapes $small $placed [dict set strips icdr_tap_aon VSS {}] {}}]
} -result {{rails: a met4 strap is on the unknown net VPWR} {rails: no met2 strips are known for icdr_llcr_sw_4} {rails: icdr_tap_aon has no met2 strip of VSS}}

# DEF

set ::icdr::def::widths {
    icdr_tap_aon 920 icdr_inv_1 1380 icdr_nand2_1 1840 icdr_llcr_sw_4 18400
    icdr_cr_sw_4 7820 icdr_foot_sw_4 7360
}

proc small_def {} {
    set handle [open [file join $::cases small.def] r]
    set text [read $handle]
    close $handle
    return $text
}

# The small DEF with some edits, each a from and a to, written to the work
# folder; gives its path
proc variant {name args} {
    set text [small_def]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "variant $name: '$from' is not in small.def"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $::work $name.def]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc def_check {path} {
    ::icdr::def::check $::small [::icdr::def::read $path]
}

test block-def-1 {the small DEF passes} -body {
    def_check [file join $cases small.def]
} -result {rows 3 instances 8 rails 2 islands 1}

test block-def-2 {a followpin of another net over an island's edge fails} -body {
    list [refusal {def_check [variant over_lower {( 0 13600 ) ( 27600 13600 )} {( 0 5440 ) ( 27600 5440 )}]}] \
        [refusal {def_check [variant over_upper {( 0 13600 ) ( 27600 13600 )} {( 0 8160 ) ( 920 8160 )}]}]
} -result {{defcheck: a met1 wire of VDD at y 5.440 um reaches the lower rail of island i, which is i_vvss} {defcheck: a met1 wire of VDD at y 8.160 um reaches the upper rail of island i, which is i_vvdd}}

test block-def-3 {a followpin just outside the end halo passes, one grid step in fails} -body {
    set narrow [with_island $small x0 1840]
    set moved [list {unithd 1380 5440 N DO 54} {unithd 1840 5440 N DO 53} {( 1380 } {( 1840 }]
    list [refusal {::icdr::def::check $narrow [::icdr::def::read [variant outside {*}$moved \
            {( 0 13600 ) ( 27600 13600 )} {( 0 8160 ) ( 460 8160 )}]]}] \
        [refusal {::icdr::def::check $narrow [::icdr::def::read [variant inside {*}$moved \
            {( 0 13600 ) ( 27600 13600 )} {( 0 8160 ) ( 465 8160 )}]]}]
} -result {accepted {defcheck: a met1 wire of VDD at y 8.160 um reaches the upper rail of island i, which is i_vvdd}}

test block-def-4 {an island rail into its halo, or a missing rail, fails} -body {
    list [refusal {def_check [variant long {( 1380 5440 ) ( 26220 5440 )} {( 1380 5440 ) ( 26680 5440 )}]}] \
        [refusal {def_check [variant short {( 1380 8160 ) ( 26220 8160 )} {( 1380 8160 ) ( 20000 8160 )}]}]
} -result {{defcheck: the i_vvss rail at y 5.440 um runs past island i into its halo} {defcheck: island i has no rail of its own over its edge at y 8.160 um from x 20.000 um}}

test block-def-5 {a row in a halo, or an island row of the wrong length, fails} -body {
    list [refusal {def_check [variant halo_row {ROW ROW_0 } {ROW ROW_1 unithd 0 2720 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_0 }]}] \
        [refusal {def_check [variant long_row {unithd 1380 5440 N DO 54} {unithd 1380 5440 N DO 55}]}]
} -result {{defcheck: row ROW_1 at y 2.720 um is no row of the plan (row 1 is halo)} {defcheck: row ROW_2 spans x 1.380 to 26.680 um, where the plan has 1.380 to 26.220}}

test block-def-6 {a switch missing from the island row, or a cell in a halo, fails} -body {
    list [refusal {def_check [variant no_switch {COMPONENTS 8 ;} {COMPONENTS 7 ;} \
            {    - i_sw icdr_llcr_sw_4 + FIXED ( 2300 5440 ) N ;
} {}]}] \
        [refusal {def_check [variant in_halo {( 920 0 ) N} {( 920 2720 ) FS}]}]
} -result {{rails: island i has no switch in row 2} {rails: instance a0 (icdr_inv_1) sits in halo row 1}}

test block-def-7 {a special net that the plan does not name fails} -body {
    refusal {def_check [variant stray {- i_vvdd (} {- x_vvdd (}]}
} -result {defcheck: special net x_vvdd is no net of the plan}

test block-def-8 {a met1 wire off the row edges fails} -body {
    refusal {def_check [variant off_edge {( 0 13600 ) ( 27600 13600 )} {( 0 3000 ) ( 100 3000 )}]}
} -result {defcheck: a met1 wire of VDD at y 3.000 um lies off the row edges}

test block-def-9 {a missing DEF fails} -body {
    refusal {::icdr::def::read [file join $work none.def]}
} -match glob -result {defcheck: no DEF at */none.def}

test block-def-10 {a garbled DEF fails} -body {
    list [refusal {::icdr::def::read [variant truncated {END SPECIALNETS
END DESIGN} {END SPECIALNETS}]}] \
        [refusal {::icdr::def::read [variant count {COMPONENTS 8 ;} {COMPONENTS 9 ;}]}] \
        [refusal {::icdr::def::read [variant coordinate {( 1380 5440 ) N} {( 1380 5x40 ) N}]}] \
        [refusal {::icdr::def::read [variant askew {( 0 2720 ) ( 27600 2720 )} {( 0 2720 ) ( 27600 2000 )}]}] \
        [refusal {::icdr::def::read [variant bad_count {SPECIALNETS 4 ;} {SPECIAL 4 ;}]}] \
        [refusal {::icdr::def::read [variant no_nets {SPECIALNETS 4 ;} {} {END SPECIALNETS} {}]}] \
        [refusal {::icdr::def::read [variant orient {( 0 10880 ) N} {( 0 10880 ) Q}]}]
} -result {{defcheck: garbled DEF: */truncated.def does not end in END DESIGN} {defcheck: garbled DEF: COMPONENTS announces 9 entries and holds 8} {defcheck: garbled DEF: a coordinate is '5x40', not a whole number} {defcheck: garbled DEF: a wire of VDD on met1 runs askew} {defcheck: garbled DEF: the count of SPECIALNETS is 'END', not a whole number} {defcheck: garbled DEF: */no_nets.def has no SPECIALNETS} {defcheck: garbled DEF: component t3 faces 'Q'}} -match glob

test block-def-11 {a DEF in other units fails} -body {
    refusal {::icdr::def::read [variant units {MICRONS 1000} {MICRONS 2000}]}
} -result {defcheck: the DEF has '2000' units a micron, not 1000}

test block-def-12 {an unplaced instance, or one of unknown size, fails} -body {
    list [refusal {def_check [variant unplaced {+ PLACED ( 0 10880 ) N} {+ UNPLACED}]}] \
        [refusal {def_check [variant unknown {a0 icdr_inv_1} {a0 icdr_inv_2}]}]
} -result {{defcheck: instance t3 (icdr_tap_aon) is not placed} {defcheck: no width is known for icdr_inv_2}}

cleanupTests
