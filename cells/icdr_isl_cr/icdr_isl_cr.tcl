# icdr_isl_cr: CR island: icdr_cr_sw_4 foots VVSS under a true VDD rail
source [file join [file dirname [info script]] .. .. layout island.tcl]

icdr::island::draw cr
