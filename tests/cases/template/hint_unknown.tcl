source [file join [file dirname [info script]] frame.tcl]
frame case_hint 1.38
icdr::hint HVTX 0 0 1.38 1.0
icdr::pin A locali 0.23 1.19 input
icdr::finish
