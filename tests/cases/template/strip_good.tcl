# VDD and VSS strips with their vias, as the switch cells draw them
source [file join [file dirname [info script]] .. .. .. layout template.tcl]
icdr::start case_strip_good 1.38
icdr::ports {A VDD VGND VNB VPB VPWR VSS}
icdr::rails
icdr::wells
icdr::bands
icdr::strip VDD 0.23
icdr::rect metal1 0.07 1.74 0.39 2.08
icdr::via1 0.23 1.91
icdr::strip VSS 1.15
icdr::rect metal1 0.99 0.4 1.31 0.74
icdr::via1 1.15 0.57
icdr::pin A locali 0.69 1.19 input
icdr::finish
