# gate from y 0.365 grows lvtn to 0.185 um of the rail, one step under 0.19
source [file join [file dirname [info script]] frame.tcl]
frame case_rail 1.38
icdr::rect nfetlvt 0.615 0.365 0.765 0.865
icdr::pin A locali 0.23 1.19 input
icdr::finish
