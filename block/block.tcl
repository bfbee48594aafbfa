# The routed block of the icdrowse library, in OpenROAD batch mode:
#   openroad -exit -no_init -threads 1 block/block.tcl
# Three one-row islands (LLCR, CR and footer-only) sit between empty halo
# rows, and always-on rows below and above hold the ungated logic. pdngen
# draws the always-on grid while the island rows are out of the database;
# the island rails, the islands' supply straps and the always-on taps' ties
# are special wires of our own (block/rails.tcl).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root block rails.tcl]
set out [expr {[info exists ::env(ICDR_BLOCK_OUT)] ? $::env(ICDR_BLOCK_OUT) : [file join $root build block]}]
file mkdir $out

set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set cells {icdr_tap_aon icdr_llcr_sw_4 icdr_cr_sw_4 icdr_foot_sw_4 icdr_nand2_1 icdr_inv_1}
set fills {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}

source [file join $root block plan.tcl]
set die $::icdr::block::die
set plan $::icdr::block::plan
set members $::icdr::block::members

set started [clock milliseconds]
set last $started
proc stage {name} {
    global last started
    set now [clock milliseconds]
    puts [format "block: %-22s %6.1f s (%.1f s in all)" $name \
        [expr {($now - $last) / 1000.0}] [expr {($now - $started) / 1000.0}]]
    set last $now
}

proc fail {message} {
    puts stderr "block: $message"
    exit 1
}

# read
read_lef [file join $kit techlef sky130_fd_sc_hd__nom.tlef]
read_lef [file join $kit lef sky130_fd_sc_hd.lef]
foreach cell $cells {
    read_lef [file join $root cells $cell $cell.lef]
}
read_verilog [file join $root block icdr_block.v]
link_design icdr_block
set db [ord::get_db]
set block [ord::get_db_block]
set tech [$db getTech]
set site [[lindex [$db getLibs] 0] findSite unithd]
stage "read"

# floorplan
::icdr::rails::check_plan $plan
set unit [$block getDbUnitsPerMicron]
if {$unit != 1000} {
    fail "the database has $unit units a micron, not 1000"
}
lassign [dict get $plan core] cx0 cy0 cx1 cy1
initialize_floorplan -site unithd \
    -die_area [lmap value $die {::icdr::rails::um $value}] \
    -core_area [lmap value [dict get $plan core] {::icdr::rails::um $value}]
foreach row [$block getRows] {
    odb::dbRow_destroy $row
}
proc make_row {segment} {
    global block site
    lassign $segment row y orient x0 x1
    set count [expr {($x1 - $x0) / [$site getWidth]}]
    odb::dbRow_create $block ROW_$row $site $x0 $y $orient HORIZONTAL $count [$site getWidth]
}
set island_rows {}
foreach segment [::icdr::rails::segments $plan] {
    make_row $segment
    lassign $segment row
    if {[lindex [::icdr::rails::row_uses $plan] $row 0] eq "island"} {
        lappend island_rows $segment
    }
}
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
stage "floorplan"

# taps
# A tap closes each end of every row and one more sits 27.6 um in, so no
# device is more than 13.4 um from a tap and the LLCR switch (18.4 um)
# fits between two.
tapcell -distance 28 -tapcell_master icdr_tap_aon -endcap_master icdr_tap_aon
stage "tapcell"

# islands
# Each island's cells go into the free sites of its row from the left,
# first fit, the switch first, and are fixed there.
proc free_runs {segment} {
    global block site
    lassign $segment row y orient x0 x1
    set width [$site getWidth]
    set taken {}
    foreach inst [$block getInsts] {
        if {![$inst isPlaced]} {
            continue
        }
        set box [$inst getBBox]
        if {[$box yMin] != $y} {
            continue
        }
        for {set x [$box xMin]} {$x < [$box xMax]} {incr x $width} {
            dict set taken $x 1
        }
    }
    set runs {}
    set start ""
    for {set x $x0} {$x <= $x1} {incr x $width} {
        if {$x < $x1 && ![dict exists $taken $x]} {
            if {$start eq ""} {
                set start $x
            }
        } elseif {$start ne ""} {
            lappend runs [list $start $x]
            set start ""
        }
    }
    return $runs
}

proc pack_island {island prefix} {
    global block island_rows
    set name [dict get $island name]
    set segment [lsearch -inline -index 0 $island_rows [dict get $island row]]
    lassign $segment row y orient
    set switches {}
    set logic {}
    foreach inst [$block getInsts] {
        if {[string first $prefix [$inst getName]] != 0} {
            continue
        }
        if {[[$inst getMaster] getName] in $::icdr::rails::switches} {
            lappend switches $inst
        } else {
            lappend logic [list [$inst getName] $inst]
        }
    }
    set logic [lmap entry [lsort -dictionary -index 0 $logic] {lindex $entry 1}]
    foreach inst [concat $switches $logic] {
        set width [[$inst getMaster] getWidth]
        set spot ""
        foreach run [free_runs $segment] {
            lassign $run left right
            if {$right - $left >= $width} {
                set spot $left
                break
            }
        }
        if {$spot eq ""} {
            fail "island $name has no room left for [$inst getName]"
        }
        $inst setOrient $orient
        $inst setLocation $spot $y
        $inst setPlacementStatus FIRM
    }
}
foreach island [dict get $plan islands] {
    pack_island $island [dict get $members [dict get $island name]]
}
stage "islands"

# grid
# pdngen sees only the always-on rows, so that its followpins stay out of
# the islands.
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^(VPWR|VPB|VDD)$} -power
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^(VGND|VNB|VSS)$} -ground
global_connect
foreach row [$block getRows] {
    foreach segment $island_rows {
        if {[$row getName] eq "ROW_[lindex $segment 0]"} {
            odb::dbRow_destroy $row
        }
    }
}
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
# met4 straps on the tap pitch, midway between tap columns, so that no
# via stack down to a followpin lands on a tap's strip of the other supply
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.6 -offset 6.9
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 13.6 -offset 3.4
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen
foreach segment $island_rows {
    make_row $segment
}
stage "pdngen"

# placement
# The island and halo rows are blocked while the always-on logic is placed.
set blocked {}
foreach island [dict get $plan islands] {
    set row [dict get $island row]
    set y0 [::icdr::rails::row_y $plan [expr {$row - 1}]]
    set y1 [::icdr::rails::row_y $plan [expr {$row + 2}]]
    lappend blocked [odb::dbBlockage_create $block $cx0 $y0 $cx1 $y1]
}
place_pins -hor_layers met3 -ver_layers met2
# Nesterov placement diverges (GPL-0305) with a dozen movable cells among
# the fixed islands, so the initial quadratic placement is the global one.
global_placement -skip_nesterov_place
detailed_placement
foreach blockage $blocked {
    odb::dbBlockage_destroy $blockage
}
filler_placement $fills
check_placement
stage "placement"

# rails
proc instances {} {
    global block
    set list {}
    foreach inst [$block getInsts] {
        set box [$inst getBBox]
        lappend list [list [$inst getName] [[$inst getMaster] getName] \
            [$box xMin] [$box yMin] [$box xMax] [$inst getOrient]]
    }
    return $list
}

# met2 strips of the supply pins that span a master's height
proc strips {} {
    global db
    set strips {}
    foreach master [concat $::icdr::rails::tap $::icdr::rails::switches] {
        set cell [$db findMaster $master]
        foreach net {VDD VSS} {
            set term [$cell findMTerm $net]
            if {$term eq "NULL"} {
                continue
            }
            set spans {}
            foreach mpin [$term getMPins] {
                foreach shape [$mpin getGeometry] {
                    if {[[$shape getTechLayer] getName] eq "met2"
                            && [$shape yMin] <= 0 && [$shape yMax] >= [$cell getHeight]} {
                        lappend spans [list [$shape xMin] [$shape xMax]]
                    }
                }
            }
            dict set strips $master $net [lsort -integer -index 0 $spans]
        }
    }
    return $strips
}

proc met4_straps {} {
    global block
    set straps {}
    foreach name {VDD VSS} {
        set net [$block findNet $name]
        foreach swire [$net getSWires] {
            foreach shape [$swire getWires] {
                if {![$shape isVia] && [[$shape getTechLayer] getName] eq "met4"} {
                    lappend straps [list $name [$shape xMin] [$shape xMax]]
                }
            }
        }
    }
    return $straps
}

proc supply_net {name} {
    global block plan
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        if {$name ni [dict get $plan nets]} {
            fail "unknown net $name"
        }
        set type POWER
        foreach island [dict get $plan islands] {
            if {[dict get $island vgnd] eq $name} {
                set type GROUND
            }
        }
        set net [odb::dbNet_create $block $name]
        $net setSpecial
        $net setSigType $type
    }
    return $net
}

set instances [instances]
foreach entry [::icdr::rails::connections $plan $instances] {
    lassign $entry name map
    set inst [$block findInst $name]
    dict for {pin name} $map {
        set term [$inst findITerm $pin]
        if {$term eq "NULL"} {
            continue
        }
        $term disconnect
        $term connect [supply_net $name]
    }
}

set layers {}
foreach name {met1 met2 met3 met4} {
    dict set layers $name [$tech findLayer $name]
}
set wires {}
foreach shape [::icdr::rails::shapes $plan $instances [strips] [met4_straps]] {
    set net [supply_net [lindex $shape 1]]
    if {![dict exists $wires [$net getName]]} {
        dict set wires [$net getName] [odb::dbSWire_create $net ROUTED]
    }
    set swire [dict get $wires [$net getName]]
    switch [lindex $shape 0] {
        rail - strap {
            lassign $shape use name layer x0 y0 x1 y1
            set type [dict get {rail FOLLOWPIN strap STRIPE} $use]
            odb::dbSBox_create $swire [dict get $layers $layer] $x0 $y0 $x1 $y1 $type
        }
        via {
            lassign $shape use name via x y
            odb::dbSBox_create $swire [$tech findVia $via] $x $y NONE
        }
    }
}
stage "island rails"

# route
set_routing_layers -signal li1-met5
global_route -congestion_iterations 30
detailed_route -output_drc [file join $out route_drc.rpt] -droute_end_iter 64 -verbose 0
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    fail "the router left $violations violations (see [file join $out route_drc.rpt])"
}
stage "route"

write_def [file join $out 6_final.def]
write_db [file join $out 6_final.odb]
write_verilog [file join $out 6_final.v]
stage "write"
