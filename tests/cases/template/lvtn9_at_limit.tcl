# gate 0.44 um from the edge, W 0.42 from y 0.37: lvtn corner 0.26, 0.97
# lies 0.3821 um from the neighbour's hvtp at y 1.25
source [file join [file dirname [info script]] frame.tcl]
frame case_lvtn9_limit 1.38
icdr::rect nfetlvt 0.44 0.37 0.59 0.79
icdr::pin A locali 0.23 1.19 input
icdr::finish
