source [file join [file dirname [info script]] frame.tcl]
frame case_garbled 1.38
icdr::rect ndiff 0.35 0.37 1,03 0.87
icdr::pin A locali 0.23 1.19 input
icdr::finish
