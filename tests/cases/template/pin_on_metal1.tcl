source [file join [file dirname [info script]] frame.tcl]
frame case_pin_metal1 1.38
icdr::pin A metal1 0.23 1.19 input
icdr::finish
