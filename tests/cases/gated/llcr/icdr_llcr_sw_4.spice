* made up: the ports of icdr_llcr_sw_4 in the extraction's order, and no devices
.subckt icdr_llcr_sw_4 DROWSY SLEEPB VG VDD VNB VPB VSS VVDD VVSS
.ends icdr_llcr_sw_4
