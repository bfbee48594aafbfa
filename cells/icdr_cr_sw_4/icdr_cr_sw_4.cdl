* icdr_cr_sw_4: CR switch, strength 4. NST foots VVSS on VSS with its gate
* on VG, and PT ties VG to VVSS in drowsy. The top rail is true VDD.
.SUBCKT icdr_cr_sw_4 DROWSY VG VDD VNB VPB VSS VVSS
*.PININFO DROWSY:I VG:B VDD:B VNB:B VPB:B VSS:B VVSS:B
XNST VVSS VG VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=14
XPT VG DROWSY VVSS VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ENDS icdr_cr_sw_4
