source [file join [file dirname [info script]] frame.tcl]
frame case_width_zero 0
icdr::finish
