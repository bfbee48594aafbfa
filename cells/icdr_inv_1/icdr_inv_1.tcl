# icdr_inv_1: nfet_01v8_lvt W 0.5, pfet_01v8 W 0.675, three sites. The pfet
# stops 0.18 um under the hvtp band along the top edge.
source [file join [file dirname [info script]] .. .. layout template.tcl]

icdr::start icdr_inv_1 1.38
icdr::ports {A VGND VNB VPB VPWR Y}

# devices
icdr::rect ndiff 0.35 0.37 1.03 0.87
icdr::rect nfetlvt 0.615 0.37 0.765 0.87
icdr::rect pdiff 0.35 1.485 1.03 2.16
icdr::rect pfet 0.615 1.485 0.765 2.16

# gate and input contact
icdr::rect poly 0.615 0.24 0.765 0.37
icdr::rect poly 0.615 0.87 0.765 1.485
icdr::rect poly 0.615 2.16 0.765 2.29
icdr::rect poly 0.25 0.995 0.765 1.325
icdr::cut polycont 0.385 1.16
icdr::rect locali 0.145 1.075 0.55 1.275

# source and drain contacts
icdr::cut ndiffc 0.475 0.62
icdr::cut ndiffc 0.905 0.62
foreach y {1.65 1.99} {
    icdr::cut pdiffc 0.475 $y
    icdr::cut pdiffc 0.905 $y
}

# supply straps and output
icdr::rect locali 0.39 0 0.56 0.785
icdr::rect locali 0.39 1.465 0.56 2.72
icdr::rect locali 0.74 0.535 1.07 2.155
icdr::rect locali 0.74 1.105 1.235 1.275

icdr::rails
icdr::wells
icdr::bands
icdr::hvtp_top

icdr::pin A locali 0.23 1.19 input
icdr::pin Y locali 1.15 1.19 output

icdr::finish
