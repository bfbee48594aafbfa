# Row template procedures, drawn through Magic
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib draw.tcl]

set cases tests/cases/template

proc refused {name} {
    lassign [draw::run $::cases/$name.tcl template/$name] status output
    return [list $status [draw::message $output]]
}

test template-good-1 {a clean frame draws, with a fixed timestamp and the mask hints} -body {
    lassign [draw::run $cases/good.tcl template/good] status output
    set mag [draw::file_text [file join $draw::root build tests template good case_good case_good.mag]]
    list $status [regexp -line {^timestamp 0$} $mag] \
        [regexp -line {^string MASKHINTS_NSDM 0 -38 276 203$} $mag] \
        [regexp -line {^string MASKHINTS_PSDM 0 271 276 582$} $mag] \
        [regexp -line {^string MASKHINTS_NPC 0 195 276 269$} $mag] \
        [regexp -line {^string FIXED_BBOX 0 0 276 544$} $mag] \
        [regexp -line {^port 1 nsew signal input$} $mag]
} -result {0 1 1 1 1 1 1}

test template-good-2 {a second drawing gives the same .mag and LEF} -body {
    draw::run $cases/good.tcl template/good_again
    set first [file join $draw::root build tests template good case_good case_good]
    set second [file join $draw::root build tests template good_again case_good case_good]
    list [string equal [draw::file_text $first.mag] [draw::file_text $second.mag]] \
        [string equal [draw::file_text $first.lef] [draw::file_text $second.lef]] \
        [regexp {SITE unithd ;} [draw::file_text $first.lef]]
} -result {1 1 1}

test template-good-3 {LEF ports follow the port order, rails on met1} -body {
    set lef [draw::file_text [file join $draw::root build tests template good case_good case_good.lef]]
    list [regexp {PIN VGND.*?LAYER met1 ;\s+RECT 0.000 -0.240 1.380 0.240} $lef] \
        [regexp {PIN VPWR.*?LAYER met1 ;\s+RECT 0.000 2.480 1.380 2.960} $lef] \
        [regexp {SIZE 1.380 BY 2.720} $lef]
} -result {1 1 1}

test template-width-1 {a width one grid step past three sites fails} -body {
    refused width_off_site
} -result {1 {template: width 1.385 um of case_width is not a whole number of 0.46 um sites}}

test template-width-2 {a zero width fails} -body {
    refused width_zero
} -result {1 {template: width 0 um of case_width_zero is not a whole number of 0.46 um sites}}

test template-width-3 {a garbled width fails} -body {
    refused width_garbled
} -result {1 {template: '1,38' is not a coordinate in um}}

test template-grid-1 {a coordinate between grid points fails} -body {
    refused coordinate_off_grid
} -result {1 {template: 0.3525 um is off the 0.005 um grid}}

test template-grid-2 {a garbled coordinate fails} -body {
    refused coordinate_garbled
} -result {1 {template: '1,03' is not a coordinate in um}}

test template-grid-3 {an empty rectangle fails} -body {
    refused rectangle_empty
} -result {1 {template: empty rectangle 0.6 0.5 0.6 0.9}}

test template-pin-1 {a pin one grid step off its x track fails} -body {
    refused pin_off_track_x
} -result {1 {template: pin A at x 0.235 um is off the track grid (0.23 + k * 0.46 um)}}

test template-pin-2 {a pin one grid step off its y track fails} -body {
    refused pin_off_track_y
} -result {1 {template: pin A at y 1.185 um is off the track grid (0.17 + k * 0.34 um)}}

test template-pin-3 {a signal pin on met1 fails} -body {
    refused pin_on_metal1
} -result {1 {template: signal pin A on metal1, not on li1 or met2}}

test template-pin-4 {a pin outside the port order fails} -body {
    refused pin_not_a_port
} -result {1 {template: pin Z is not in the port order {A VGND VNB VPB VPWR}}}

test template-pin-5 {a port with no label fails} -body {
    refused port_unlabelled
} -result {1 {template: port A has no label}}

test template-layer-1 {an unknown layer fails and names it} -body {
    lassign [refused layer_unknown] status message
    list $status [string match "template: unknown layer 'metl1' *" $message]
} -result {1 1}

test template-layer-2 {an unknown mask hint fails} -body {
    refused hint_unknown
} -result {1 {template: unknown mask hint 'HVTX'}}

test template-lvtn-1 {an lvt gate at the lvtn.9 limit draws} -body {
    lindex [refused lvtn9_at_limit] 0
} -result 0

test template-lvtn-2 {an lvt gate one step inside lvtn.9 on the left fails} -body {
    refused lvtn9_past
} -result {1 {template: lvt gate at x 0.435 to 0.585 is 0.3787 um from a neighbour's hvtp, under the 0.38 um of lvtn.9}}

test template-lvtn-3 {the same on the right edge fails} -body {
    refused lvtn9_past_right
} -result {1 {template: lvt gate at x 0.795 to 0.945 is 0.3787 um from a neighbour's hvtp, under the 0.38 um of lvtn.9}}

test template-lvtn-4 {lvtn grown one step too near the rail fails} -body {
    refused lvtn_rail_past
} -result {1 {template: lvt gate at x 0.615 to 0.765 grows lvtn to 0.185 um of a rail, under 0.19 um}}

test template-hvtp-1 {a pfet gate 0.18 um under the top hvtp band draws} -body {
    lindex [refused hvtp_pfet_at_limit] 0
} -result 0

test template-hvtp-2 {a pfet gate one step nearer the band fails} -body {
    refused hvtp_pfet_past
} -result {1 {template: hvtp is 0.175 um from the pfet gate at x 0.615 to 0.765, under the 0.18 um of hvtp.4}}

test template-hvtp-3 {the kit's full hvtp band over a standard-Vt pfet fails} -body {
    refused hvtp_band_over_pfet
} -result {1 {template: hvtp is 0.000 um from the pfet gate at x 0.615 to 0.765, under the 0.18 um of hvtp.4}}

test template-strip-1 {met2 strips and vias draw, each strip a pin over the cell's height} -body {
    lassign [draw::run $cases/strip_good.tcl template/strip_good] status output
    set lef [draw::file_text [file join $draw::root build tests template strip_good case_strip_good case_strip_good.lef]]
    regexp {PIN VDD(.*?)END VDD} $lef -> vdd
    regexp {PIN VSS(.*?)END VSS} $lef -> vss
    list $status [regexp {LAYER met2 ;\s+RECT 0.070 0.000 0.390 2.720 ;} $vdd] \
        [regexp {LAYER met2 ;\s+(RECT [0-9. ]+;\s+)*RECT 0.990 0.000 1.310 2.720 ;} $vss]
} -result {0 1 1}

test template-strip-2 {a strip one grid step off its met2 track fails} -body {
    refused strip_off_track
} -result {1 {template: pin VDD at x 0.235 um is off the track grid (0.23 + k * 0.46 um)}}

test template-strip-3 {a strip past the cell's edge fails} -body {
    refused strip_outside
} -result {1 {template: strip VDD at x 1.61 um leaves the cell}}

test template-ptap-1 {a p-tap up to y 0.85 draws} -body {
    lindex [refused ptap_at_limit] 0
} -result 0

test template-ptap-2 {a p-tap one step higher fails} -body {
    refused ptap_past
} -result {1 {template: p-tap reaches y 0.855 um, above the 0.85 um where psdm.1 fails against a neighbour's pfet implant}}

test template-out-1 {a drawing with no output folder fails} -body {
    set saved $::env(PDK_ROOT)
    set rc [file join $saved sky130A libs.tech magic sky130A.magicrc]
    set ::env(ICDR_DRAW) [file join $draw::root $cases good.tcl]
    try {
        set status [catch {exec magic -dnull -noconsole -rcfile $rc \
            [file join $draw::root layout draw.tcl] << "" 2>@1} output]
    } finally {
        unset ::env(ICDR_DRAW)
    }
    list $status [draw::message $output]
} -result {1 {template: ICDR_OUT names no output folder for case_good}}

cleanupTests
