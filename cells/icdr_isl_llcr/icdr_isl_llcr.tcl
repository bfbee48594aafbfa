# icdr_isl_llcr: LLCR island: icdr_llcr_sw_4 heads VVDD and foots VVSS
source [file join [file dirname [info script]] .. .. layout island.tcl]

icdr::island::draw llcr
