# li1 tracks are at x 0.23 + k * 0.46; 0.235 is one grid step off
source [file join [file dirname [info script]] frame.tcl]
frame case_pin_x 1.38
icdr::pin A locali 0.235 1.19 input
icdr::finish
