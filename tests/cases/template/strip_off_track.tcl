# a met2 strip one grid step off its track
source [file join [file dirname [info script]] frame.tcl]
frame case_strip_off_track 1.38
icdr::strip VDD 0.235
icdr::pin A locali 0.23 1.19 input
icdr::finish
