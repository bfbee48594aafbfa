# icdr_foot_sw_4: footer-only switch, strength 4. NST is nfet_01v8 in 14
# fingers of 0.65 um (9.1 um) from VVSS, the bottom rail, to the VSS strips.
# The top rail is true VDD, joined to the VDD strips.
source [file join [file dirname [info script]] .. .. layout switch.tcl]

icdr::start icdr_foot_sw_4 7.36
icdr::ports {VG VDD VNB VPB VSS VVSS}

icdr::switch::footer 1.03 14 0.69
icdr::switch::control VG 0.69 0.69

icdr::rails VVSS VDD
icdr::wells
icdr::bands
icdr::hvtp_band

icdr::switch::strips VSS 0.57 {2.53 5.29}
icdr::switch::strips VDD 2.72 {0.23 7.13}

icdr::finish
