# one grid step closer than lvtn9_at_limit: 0.255, 0.97 lies 0.3787 um away
source [file join [file dirname [info script]] frame.tcl]
frame case_lvtn9_past 1.38
icdr::rect nfetlvt 0.435 0.37 0.585 0.79
icdr::pin A locali 0.23 1.19 input
icdr::finish
