# icdr_tap_aon: always-on well tap, two sites. The n-tap goes to the VDD
# strip and the p-tap to the VSS strip on met2; the met1 rails carry the
# row's rails through and touch neither, so that an island's virtual rails
# never meet the true supplies through the wells.
source [file join [file dirname [info script]] .. .. layout template.tcl]

icdr::start icdr_tap_aon 0.92 {CORE WELLTAP}
icdr::ports {VDD VGND VPWR VSS}

# n-tap
icdr::rect nsubdiff 0.145 1.525 0.775 2.4
foreach x {0.23 0.69} {
    foreach y {1.73 2.15} {
        icdr::cut nsubdiffcont $x $y
    }
}
icdr::rect locali 0.085 1.47 0.835 2.455
icdr::cut viali 0.23 1.96
icdr::via1 0.23 1.96

# p-tap, held under y 0.85
icdr::rect psubdiff 0.145 0.32 0.775 0.845
foreach x {0.23 0.69} {
    icdr::cut psubdiffcont $x 0.56
}
icdr::rect locali 0.085 0.265 0.835 0.81
icdr::cut viali 0.69 0.56
icdr::via1 0.69 0.56

icdr::rails VGND VPWR
icdr::wells "" ""
icdr::tap_bands
icdr::hvtp_band

icdr::strip VDD 0.23
icdr::strip VSS 0.69

icdr::finish
