# li1 tracks are at y 0.17 + k * 0.34; 1.185 is one grid step off
source [file join [file dirname [info script]] frame.tcl]
frame case_pin_y 1.38
icdr::pin A locali 0.23 1.185 input
icdr::finish
