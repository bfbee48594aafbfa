# icdr_llcr_sw_4: LLCR switch, strength 4. NST is nfet_01v8 in 14 fingers
# of 0.65 um (9.1 um) from VVSS, the bottom rail, to the VSS strips; PST is
# pfet_01v8_hvt in 38 fingers of 0.94 um (35.7 um) from the VDD strips to
# VVDD, the top rail; PT (nfet_01v8, 0.5 um) ties VG to VVSS while DROWSY is
# high. SLEEPB's pad sits under the PST bar past the end of the NST bar.
source [file join [file dirname [info script]] .. .. layout switch.tcl]

icdr::start icdr_llcr_sw_4 18.4
icdr::ports {DROWSY SLEEPB VG VDD VNB VPB VSS VVDD VVSS}

lassign [icdr::switch::pass 0.345] drowsy_x vg_column
icdr::switch::footer 1.49 14 1.15
icdr::switch::header 1.49 38 8.585

# VG from PT's column round the DROWSY pad to the NST gate pad
icdr::rect locali [expr {$vg_column - 0.085}] 0.32 [expr {$vg_column + 0.085}] 0.90
icdr::rect locali [expr {$vg_column - 0.085}] 0.73 1.235 0.90
icdr::switch::control VG 1.15 1.15 0.73 inout y
icdr::switch::control DROWSY $drowsy_x 0.69
icdr::switch::control SLEEPB 8.585 8.51

icdr::rails VVSS VVDD
icdr::wells
icdr::bands
icdr::hvtp_band

icdr::switch::strips VSS 0.57 {2.99 5.75}
icdr::switch::strips VDD 2.01 {10.35 15.41}

icdr::finish
