# pfet gate top at y 2.16, 0.18 um under the hvtp band from y 2.34
source [file join [file dirname [info script]] frame.tcl]
frame case_hvtp_limit 1.38
icdr::rect pfet 0.615 1.485 0.765 2.16
icdr::hvtp_top
icdr::pin A locali 0.23 1.19 input
icdr::finish
