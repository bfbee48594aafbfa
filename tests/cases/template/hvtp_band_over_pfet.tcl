# the kit's full hvtp band in a cell with a standard-Vt pfet
source [file join [file dirname [info script]] frame.tcl]
frame case_hvtp_band 1.38
icdr::rect pfet 0.615 1.485 0.765 2.16
icdr::hvtp_band
icdr::pin A locali 0.23 1.19 input
icdr::finish
