* made up: icdr_llcr_sw_4 with SLEEP where the table has SLEEPB
.subckt icdr_llcr_sw_4 DROWSY SLEEP VG VDD VNB VPB VSS VVDD VVSS
.ends icdr_llcr_sw_4
