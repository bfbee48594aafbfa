source [file join [file dirname [info script]] frame.tcl]
frame case_pin_port 1.38
icdr::pin A locali 0.23 1.19 input
icdr::pin Z locali 1.15 1.19 output
icdr::finish
