* made up: icdr_llcr_sw_4 with a SENSE port, which has no active level
.subckt icdr_llcr_sw_4 DROWSY SLEEPB VG SENSE VDD VNB VPB VSS VVDD VVSS
.ends icdr_llcr_sw_4
