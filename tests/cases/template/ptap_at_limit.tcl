# a p-tap whose top is at y 0.85
source [file join [file dirname [info script]] frame.tcl]
frame case_ptap_limit 1.38
icdr::rect psubdiff 0.145 0.32 0.775 0.85
icdr::pin A locali 0.23 1.19 input
icdr::finish
