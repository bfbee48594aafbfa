# 0.3525 um lies between two 5 nm grid points
source [file join [file dirname [info script]] frame.tcl]
frame case_grid 1.38
icdr::rect ndiff 0.3525 0.37 1.03 0.87
icdr::pin A locali 0.23 1.19 input
icdr::finish
