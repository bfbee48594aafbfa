# one grid step higher than ptap_at_limit
source [file join [file dirname [info script]] frame.tcl]
frame case_ptap_past 1.38
icdr::rect psubdiff 0.145 0.32 0.775 0.855
icdr::pin A locali 0.23 1.19 input
icdr::finish
