# icdr_cr_sw_4: CR switch, strength 4. NST is nfet_01v8 in 14 fingers of
# 0.65 um (9.1 um) from VVSS, the bottom rail, to the VSS strips; PT
# (nfet_01v8, 0.5 um) ties VG to VVSS while DROWSY is high. The top rail is
# true VDD, joined to the VDD strips.
source [file join [file dirname [info script]] .. .. layout switch.tcl]

icdr::start icdr_cr_sw_4 7.82
icdr::ports {DROWSY VG VDD VNB VPB VSS VVSS}

lassign [icdr::switch::pass 0.345] drowsy_x vg_column
icdr::switch::footer 1.49 14 1.15

# VG from PT's column round the DROWSY pad to the NST gate pad
icdr::rect locali [expr {$vg_column - 0.085}] 0.32 [expr {$vg_column + 0.085}] 0.90
icdr::rect locali [expr {$vg_column - 0.085}] 0.73 1.235 0.90
icdr::switch::control VG 1.15 1.15 0.73 inout y
icdr::switch::control DROWSY $drowsy_x 0.69

icdr::rails VVSS VDD
icdr::wells
icdr::bands
icdr::hvtp_band

icdr::switch::strips VSS 0.57 {2.99 5.75}
icdr::switch::strips VDD 2.72 {0.23 7.59}

icdr::finish
