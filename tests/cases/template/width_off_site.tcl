# 1.385 um is one grid step past three sites
source [file join [file dirname [info script]] frame.tcl]
frame case_width 1.385
icdr::pin A locali 0.23 1.19 input
icdr::finish
