# icdr_isl_foot: footer-only island: icdr_foot_sw_4 foots VVSS under a true VDD rail
source [file join [file dirname [info script]] .. .. layout island.tcl]

icdr::island::draw foot
