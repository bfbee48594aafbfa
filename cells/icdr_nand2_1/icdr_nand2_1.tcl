# icdr_nand2_1: nfet_01v8_lvt W 0.5 in series, pfet_01v8 W 0.675 in
# parallel, four sites. The pfets stop 0.18 um under the hvtp band along the
# top edge. Three sites would put the lvt gates within lvtn.9 of a kit
# neighbour's hvtp once their lvtn is held 0.19 um off the rail.
source [file join [file dirname [info script]] .. .. layout template.tcl]

icdr::start icdr_nand2_1 1.84
icdr::ports {A B VGND VNB VPB VPWR Y}

# devices
icdr::rect ndiff 0.365 0.37 1.475 0.87
icdr::rect nfetlvt 0.63 0.37 0.78 0.87
icdr::rect nfetlvt 1.06 0.37 1.21 0.87
icdr::rect pdiff 0.365 1.485 1.475 2.16
icdr::rect pfet 0.63 1.485 0.78 2.16
icdr::rect pfet 1.06 1.485 1.21 2.16

# gates and input contacts
foreach x {0.63 1.06} {
    icdr::rect poly $x 0.24 [expr {$x + 0.15}] 0.37
    icdr::rect poly $x 0.87 [expr {$x + 0.15}] 1.485
    icdr::rect poly $x 2.16 [expr {$x + 0.15}] 2.29
}
icdr::rect poly 0.275 0.995 0.78 1.325
icdr::cut polycont 0.41 1.16
icdr::rect locali 0.145 1.075 0.575 1.275
icdr::rect poly 1.06 0.995 1.565 1.325
icdr::cut polycont 1.43 1.16
icdr::rect locali 1.265 1.075 1.695 1.275

# source and drain contacts
icdr::cut ndiffc 0.49 0.62
icdr::cut ndiffc 1.35 0.62
foreach y {1.65 1.99} {
    icdr::cut pdiffc 0.49 $y
    icdr::cut pdiffc 0.92 $y
    icdr::cut pdiffc 1.35 $y
}

# supply straps
icdr::rect locali 0.405 0 0.575 0.785
icdr::rect locali 0.405 1.465 0.575 2.72
icdr::rect locali 1.265 1.465 1.435 2.72

# output
icdr::rect locali 0.835 0.425 1.515 0.785
icdr::rect locali 0.835 0.425 1.005 1.545
icdr::rect locali 0.755 1.545 1.085 2.155

icdr::rails
icdr::wells
icdr::bands
icdr::hvtp_top

icdr::pin A locali 1.61 1.19 input
icdr::pin B locali 0.23 1.19 input
icdr::pin Y locali 1.15 0.51 output

icdr::finish
