# one grid step higher than hvtp_pfet_at_limit: 0.175 um under the band
source [file join [file dirname [info script]] frame.tcl]
frame case_hvtp_past 1.38
icdr::rect pfet 0.615 1.485 0.765 2.165
icdr::hvtp_top
icdr::pin A locali 0.23 1.19 input
icdr::finish
