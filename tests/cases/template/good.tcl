# a clean three-site frame with one lvt gate at both lvtn limits' safe side
source [file join [file dirname [info script]] frame.tcl]
frame case_good 1.38
icdr::rect ndiff 0.35 0.37 1.03 0.87
icdr::rect nfetlvt 0.615 0.37 0.765 0.87
icdr::pin A locali 0.23 1.19 input
icdr::finish
