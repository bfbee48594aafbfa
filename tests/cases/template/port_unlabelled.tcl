source [file join [file dirname [info script]] frame.tcl]
frame case_unlabelled 1.38
icdr::finish
