* icdr_foot_sw_4: footer-only switch, strength 4. NST foots VVSS on VSS with
* its gate on VG. The top rail is true VDD.
.SUBCKT icdr_foot_sw_4 VG VDD VNB VPB VSS VVSS
*.PININFO VG:I VDD:B VNB:B VPB:B VSS:B VVSS:B
XNST VVSS VG VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=14
.ENDS icdr_foot_sw_4
