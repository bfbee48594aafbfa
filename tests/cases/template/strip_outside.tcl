# a met2 strip on a track past the cell's right edge
source [file join [file dirname [info script]] frame.tcl]
frame case_strip_outside 1.38
icdr::strip VDD 1.61
icdr::pin A locali 0.23 1.19 input
icdr::finish
