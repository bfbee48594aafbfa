* made up: icdr_llcr_sw_4 without its VVDD port
.subckt icdr_llcr_sw_4 DROWSY SLEEPB VG VDD VNB VPB VSS VVSS
.ends icdr_llcr_sw_4
