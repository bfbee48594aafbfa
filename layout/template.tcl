# Row template for icdrowse cells, sourced by every drawing script in Magic.
#
# A drawing script calls icdr::start, paints in um through icdr::rect and
# icdr::cut, labels pins and ends with icdr::finish, which saves the .mag in
# the folder that ICDR_OUT names, writes the mask hints and a fixed timestamp
# into the text, and writes the LEF. Every coordinate is checked against the 5 nm
# grid and every limit below before anything reaches the disk.

namespace eval ::icdr {
    variable site 0.46
    variable height 2.72
    variable grid 0.005

    # sky130_fd_sc_hd template
    variable rail_metal 0.24
    variable rail_li 0.085
    variable cut 0.17
    variable nwell {0.19 1.305 2.91}
    variable nsdm {-0.19 1.015}
    variable psdm {1.355 2.91}
    variable npc {0.975 1.345}
    variable pwell_top 1.015
    variable hvtp {1.25 2.72}
    # Every kit cell, fills included, carries hvtp from y 1.25 to its top
    # edge. A cell with standard-Vt pfets carries a band of hvtp's least
    # width along its top edge instead, so that two kit cells placed
    # diagonally across it never meet at one point (hvtp.1, hvtp.2), and
    # keeps every hvtp 0.18 um from those gates (hvtp.4).
    variable hvtp_top 0.38
    variable hvtp_pfet 0.18

    # implants of a tap cell, the kit's boundaries for one: a p-tap band in
    # the p-well and an n-tap band in the n-well, with the rail-edge strips
    # of the neighbours' bands carried through
    variable tap_nsdm {{-0.19 0.19} {1.395 2.53}}
    variable tap_psdm {{0.19 0.975} {2.53 2.91}}
    # a p-tap reaching higher breaks psdm.1 against a neighbour's pfet implant
    variable ptap_top 0.85

    # via1 as Magic draws it (cut 0.15 and 0.055 of metal on each side),
    # and the extra 0.03 of each metal that via.5a and met2.5 ask for in one
    # direction
    variable via1 0.26
    variable via1_extra 0.03

    # true-supply strips on met2 across the cell's height
    variable strip_metal 0.32

    # Magic grows lvtn 0.18 um from each lvt gate. It must keep lvtn.9 from
    # a kit neighbour's hvtp, which spans its width from y 1.25, and stay
    # half the lvtn spacing off the rail, because a flipped row meets it at
    # every offset and diagonally.
    variable hvtp_bottom 1.25
    variable lvtn_hvtp 0.38
    variable lvtn_grow 0.18
    variable lvtn_rail 0.19

    # li1 and met2 track grids of the unithd site
    variable li_tracks {0.23 0.46 0.17 0.34}
    variable met2_pitch 0.46
    variable met2_offset 0.23

    variable layers {
        ndiff pdiff nfet nfetlvt pfet pfethvt poly
        ndiffc pdiffc polycont nsubdiff psubdiff nsubdiffcont psubdiffcont
        locali viali metal1 via1 metal2 via2 metal3 nwell pwell
    }
    variable cuts {ndiffc pdiffc polycont nsubdiffcont psubdiffcont viali via1}
    variable power_use {
        VPWR {power bidirectional} VDD {power bidirectional} VVDD {power bidirectional}
        VPB {power bidirectional}
        VGND {ground bidirectional} VSS {ground bidirectional} VVSS {ground bidirectional}
        VNB {ground bidirectional}
    }

    variable cell ""
    variable width 0
    variable ports {}
    variable labelled {}
    variable hints {}
    variable lvt_gates {}
    variable svt_pfets {}
    variable lef_class CORE
}

proc ::icdr::fail {message} {
    error "template: $message"
}

# um to internal units, refusing anything off the grid
proc ::icdr::units {value} {
    variable grid
    if {![string is double -strict $value]} {
        fail "'$value' is not a coordinate in um"
    }
    set steps [expr {$value / $grid}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        fail "$value um is off the $grid um grid"
    }
    return $whole
}

proc ::icdr::check_layer {layer} {
    variable layers
    if {$layer ni $layers} {
        fail "unknown layer '$layer' (known: [join $layers {, }])"
    }
}

proc ::icdr::start {name width {class CORE}} {
    variable site
    variable cell
    variable ports
    variable labelled
    variable hints
    variable lvt_gates
    variable svt_pfets
    variable lef_class

    units $width
    set sites [expr {$width / $site}]
    if {$width <= 0 || abs($sites - round($sites)) > 1e-6} {
        fail "width $width um of $name is not a whole number of $site um sites"
    }

    set cell $name
    set ::icdr::width $width
    set ports {}
    set labelled {}
    set hints {}
    set lvt_gates {}
    set svt_pfets {}
    set lef_class $class

    drc off
    snap internal
    load $name -silent
    select top cell
    erase *
    catch {select clear}
    return $name
}

proc ::icdr::box_units {x1 y1 x2 y2} {
    set box [list [units $x1] [units $y1] [units $x2] [units $y2]]
    lassign $box a b c d
    if {$a >= $c || $b >= $d} {
        fail "empty rectangle $x1 $y1 $x2 $y2"
    }
    return $box
}

proc ::icdr::rect {layer x1 y1 x2 y2} {
    variable lvt_gates
    variable svt_pfets
    variable ptap_top
    check_layer $layer
    set box [box_units $x1 $y1 $x2 $y2]
    if {$layer eq "psubdiff" && $y2 > $ptap_top + 1e-9} {
        fail "p-tap reaches y $y2 um, above the $ptap_top um where psdm.1 fails against a neighbour's pfet implant"
    }
    box {*}$box
    paint $layer
    if {$layer eq "nfetlvt"} {
        lappend lvt_gates [list $x1 $y1 $x2 $y2]
    } elseif {$layer eq "pfet"} {
        lappend svt_pfets [list $x1 $y1 $x2 $y2]
    }
    return $box
}

# a contact cut of the kit's size, centred on x y
proc ::icdr::cut {layer x y} {
    variable cuts
    variable cut
    check_layer $layer
    if {$layer ni $cuts} {
        fail "'$layer' is not a contact layer"
    }
    set half [expr {$cut / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# met1 rails with li1 beneath, one mcon a site
proc ::icdr::rails {{bottom VGND} {top VPWR}} {
    variable width
    variable height
    variable site
    variable rail_metal
    variable rail_li

    foreach {y name} [list 0 $bottom $height $top] {
        rect metal1 0 [expr {$y - $rail_metal}] $width [expr {$y + $rail_metal}]
        rect locali 0 [expr {$y - $rail_li}] $width [expr {$y + $rail_li}]
        set sites [expr {round($width / $site)}]
        for {set i 0} {$i < $sites} {incr i} {
            cut viali [expr {$site * $i + $site / 2.0}] $y
        }
        if {$name ne ""} {
            power_pin $name metal1 0 [expr {$y - $rail_metal}] $width [expr {$y + $rail_metal}]
        }
    }
}

# n-well and the label spots of the bodies
proc ::icdr::wells {{nwell_pin VPB} {pwell_pin VNB}} {
    variable width
    variable height
    variable nwell
    variable pwell_top
    variable cut

    lassign $nwell side bottom top
    rect nwell [expr {-$side}] $bottom [expr {$width + $side}] $top
    rect pwell 0 [expr {-$cut / 2}] $width $pwell_top
    if {$nwell_pin ne ""} {
        power_pin $nwell_pin nwell 0.145 [expr {$height - $cut / 2}] 0.315 [expr {$height + $cut / 2}]
    }
    if {$pwell_pin ne ""} {
        power_pin $pwell_pin pwell 0.145 [expr {-$cut / 2}] 0.315 [expr {$cut / 2}]
    }
}

proc ::icdr::hint {layer x1 y1 x2 y2} {
    variable hints
    if {$layer ni {NSDM PSDM NPC HVTP}} {
        fail "unknown mask hint '$layer'"
    }
    dict lappend hints $layer [box_units $x1 $y1 $x2 $y2]
}

# full-width nsdm, psdm and npc bands, so that they merge across the cell
# edge as the kit's do
proc ::icdr::bands {} {
    variable width
    variable nsdm
    variable psdm
    variable npc
    hint NSDM 0 [lindex $nsdm 0] $width [lindex $nsdm 1]
    hint PSDM 0 [lindex $psdm 0] $width [lindex $psdm 1]
    hint NPC 0 [lindex $npc 0] $width [lindex $npc 1]
}

# implant bands of a tap cell, which swap the n and p implants of the
# template inside the cell
proc ::icdr::tap_bands {} {
    variable width
    variable tap_nsdm
    variable tap_psdm
    foreach band $tap_nsdm {
        hint NSDM 0 [lindex $band 0] $width [lindex $band 1]
    }
    foreach band $tap_psdm {
        hint PSDM 0 [lindex $band 0] $width [lindex $band 1]
    }
}

# full-width hvtp, as the kit's cells carry it, for cells with hvt pfets
# and for taps between kit cells
proc ::icdr::hvtp_band {} {
    variable width
    variable hvtp
    hint HVTP 0 [lindex $hvtp 0] $width [lindex $hvtp 1]
}

# hvtp along the top edge, for cells with standard-Vt pfets
proc ::icdr::hvtp_top {} {
    variable width
    variable height
    variable hvtp_top
    hint HVTP 0 [expr {$height - $hvtp_top}] $width $height
}

# Every hvtp hint against every standard-Vt pfet gate (hvtp.4)
proc ::icdr::check_hvtp {} {
    variable hints
    variable svt_pfets
    variable hvtp_pfet
    variable grid
    if {![dict exists $hints HVTP]} {
        return
    }
    foreach box [dict get $hints HVTP] {
        lassign $box a b c d
        foreach gate $svt_pfets {
            lassign $gate x1 y1 x2 y2
            set dx [expr {max(0.0, max($a * $grid - $x2, $x1 - $c * $grid))}]
            set dy [expr {max(0.0, max($b * $grid - $y2, $y1 - $d * $grid))}]
            set gap [expr {hypot($dx, $dy)}]
            if {$gap < $hvtp_pfet - 1e-9} {
                fail [format "hvtp is %.3f um from the pfet gate at x %s to %s, under the %.2f um of hvtp.4" \
                    $gap $x1 $x2 $hvtp_pfet]
            }
        }
    }
}

# A via1 centred on x y, with met1 and met2 pads that reach the extra
# enclosure along y.
proc ::icdr::via1 {x y} {
    variable via1
    variable via1_extra
    set half [expr {$via1 / 2.0}]
    set long [expr {$half + $via1_extra}]
    rect metal1 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    rect metal2 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A true supply as a met2 strip over the cell's height, centred on a met2
# track, so that the same cell in the row above or below continues it.
proc ::icdr::strip {name x} {
    variable height
    variable strip_metal
    variable met2_offset
    variable met2_pitch
    variable width
    on_track $name x $x $met2_offset $met2_pitch
    set half [expr {$strip_metal / 2.0}]
    if {$x - $half < 0 || $x + $half > $width} {
        fail "strip $name at x $x um leaves the cell"
    }
    rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $height
    power_pin $name metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $height
}

# Smallest distance from an lvtn rectangle to the hvtp of a kit neighbour
# on either side, which starts at y 1.25 and spans the neighbour's width.
proc ::icdr::lvtn_clearance {x1 y2 x2} {
    variable width
    variable hvtp_bottom
    set dy [expr {$hvtp_bottom - $y2}]
    if {$dy <= 0} {
        return 0.0
    }
    set dx [expr {min($x1, $width - $x2)}]
    if {$dx <= 0} {
        return $dy
    }
    return [expr {hypot($dx, $dy)}]
}

proc ::icdr::check_lvtn {what x1 y2 x2} {
    variable lvtn_hvtp
    set clearance [lvtn_clearance $x1 $y2 $x2]
    if {$clearance < $lvtn_hvtp - 1e-9} {
        fail [format "%s is %.4f um from a neighbour's hvtp, under the %.2f um of lvtn.9" \
            $what $clearance $lvtn_hvtp]
    }
    return $clearance
}

proc ::icdr::ports {names} {
    variable ports
    set ports $names
}

proc ::icdr::port_number {name} {
    variable ports
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        fail "pin $name is not in the port order {$ports}"
    }
    return [expr {$index + 1}]
}

proc ::icdr::label_port {name layer box use class} {
    variable labelled
    box {*}$box
    label $name FreeSans 0 0 0 0 c $layer
    port make [port_number $name]
    port use $use
    port class $class
    lappend labelled $name
}

proc ::icdr::power_pin {name layer x1 y1 x2 y2} {
    variable power_use
    if {![dict exists $power_use $name]} {
        fail "$name is not a supply or body name"
    }
    lassign [dict get $power_use $name] use class
    label_port $name $layer [box_units $x1 $y1 $x2 $y2] $use $class
}

# A signal pin, a cut-sized label centred on a track of its layer.
proc ::icdr::pin {name layer x y {direction input}} {
    variable li_tracks
    variable met2_pitch
    variable met2_offset
    variable cut

    check_layer $layer
    if {$layer ni {locali metal2}} {
        fail "signal pin $name on $layer, not on li1 or met2"
    }
    if {$direction ni {input output inout}} {
        fail "pin $name has direction '$direction'"
    }
    if {$layer eq "locali"} {
        lassign $li_tracks x0 xpitch y0 ypitch
        on_track $name x $x $x0 $xpitch
        on_track $name y $y $y0 $ypitch
    } else {
        on_track $name x $x $met2_offset $met2_pitch
    }
    set half [expr {$cut / 2.0}]
    set class [dict get {input input output output inout bidirectional} $direction]
    label_port $name $layer [box_units [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]] signal $class
}

proc ::icdr::on_track {name axis value offset pitch} {
    units $value
    set steps [expr {($value - $offset) / $pitch}]
    if {abs($steps - round($steps)) > 1e-6} {
        fail "pin $name at $axis $value um is off the track grid ($offset + k * $pitch um)"
    }
}

proc ::icdr::check_ports {} {
    variable ports
    variable labelled
    if {[llength $ports] == 0} {
        fail "no port order given"
    }
    foreach name $ports {
        if {$name ni $labelled} {
            fail "port $name has no label"
        }
    }
}

proc ::icdr::check_gates {} {
    variable lvt_gates
    variable lvtn_grow
    variable lvtn_rail
    variable height
    foreach gate $lvt_gates {
        lassign $gate x1 y1 x2 y2
        set what "lvt gate at x $x1 to $x2"
        check_lvtn $what [expr {$x1 - $lvtn_grow}] \
            [expr {$y2 + $lvtn_grow}] [expr {$x2 + $lvtn_grow}]
        set bottom [expr {$y1 - $lvtn_grow}]
        set top [expr {$height - $y2 - $lvtn_grow}]
        if {min($bottom, $top) < $lvtn_rail - 1e-9} {
            fail [format "%s grows lvtn to %.3f um of a rail, under %.2f um" \
                $what [expr {min($bottom, $top)}] $lvtn_rail]
        }
    }
}

# The saved text with a fixed timestamp, no DRC checkpaint and the
# properties that Magic 8.3 writes empty or scaled from Tcl.
proc ::icdr::rewrite {path} {
    variable width
    variable height
    variable hints
    variable lef_class

    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set out {}
    set skip 0
    foreach line $lines {
        if {[string match "timestamp *" $line]} {
            lappend out "timestamp 0"
            continue
        }
        # A subcell's folder is where the drawing ran, so it is left out
        # and the reader's cell path finds the library cell.
        if {[regexp {^use (\S+) +(\S+) +\S+$} $line -> child instance]} {
            lappend out "use $child  $instance"
            continue
        }
        if {[string match "<< *>>" $line]} {
            set skip [expr {$line in {"<< checkpaint >>" "<< properties >>" "<< end >>"}}]
            if {$skip} {
                continue
            }
        }
        if {!$skip && $line ne ""} {
            lappend out $line
        }
    }

    lappend out "<< properties >>"
    lappend out "string FIXED_BBOX 0 0 [units $width] [units $height]"
    lappend out "string LEFclass $lef_class"
    # a block sits on no site and is placed unflipped
    if {$lef_class ne "BLOCK"} {
        lappend out "string LEFsite unithd"
        lappend out "string LEFsymmetry X Y"
    }
    foreach layer [lsort [dict keys $hints]] {
        set values {}
        foreach box [dict get $hints $layer] {
            lappend values {*}$box
        }
        lappend out "string MASKHINTS_$layer $values"
    }
    lappend out "<< end >>"

    set handle [open $path w]
    fconfigure $handle -translation lf
    puts $handle [join $out \n]
    close $handle
}

# Save from inside the output folder, since a save with a path renames the
# cell, then read the rewritten text back so that the LEF sees its properties.
proc ::icdr::finish {} {
    variable cell
    check_ports
    check_gates
    check_hvtp

    if {![info exists ::env(ICDR_OUT)] || $::env(ICDR_OUT) eq ""} {
        fail "ICDR_OUT names no output folder for $cell"
    }
    set folder [file join $::env(ICDR_OUT) $cell]
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        save $cell
        rewrite $cell.mag
        load $cell -silent
        flush $cell
        lef write $cell
    } finally {
        cd $here
    }
}
