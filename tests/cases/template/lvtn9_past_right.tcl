# the same gate mirrored to the right edge
source [file join [file dirname [info script]] frame.tcl]
frame case_lvtn9_right 1.38
icdr::rect nfetlvt 0.795 0.37 0.945 0.79
icdr::pin A locali 0.23 1.19 input
icdr::finish
