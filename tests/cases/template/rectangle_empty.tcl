source [file join [file dirname [info script]] frame.tcl]
frame case_empty 1.38
icdr::rect poly 0.6 0.5 0.6 0.9
icdr::pin A locali 0.23 1.19 input
icdr::finish
