* made up: the ports of icdr_isl_llcr in the extraction's order, and no devices
.subckt icdr_isl_llcr CI EN GA GB DROWSY SLEEPB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVDD VVSS
.ends icdr_isl_llcr
