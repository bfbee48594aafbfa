source [file join [file dirname [info script]] frame.tcl]
frame case_layer 1.38
icdr::rect metl1 0.2 0.2 0.4 0.4
icdr::pin A locali 0.23 1.19 input
icdr::finish
