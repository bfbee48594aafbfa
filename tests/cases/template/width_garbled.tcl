source [file join [file dirname [info script]] frame.tcl]
frame case_width_garbled 1,38
icdr::finish
