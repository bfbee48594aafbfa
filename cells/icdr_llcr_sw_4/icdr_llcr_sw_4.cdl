* icdr_llcr_sw_4: LLCR switch, strength 4. PST heads VVDD off VDD, NST foots
* VVSS on VSS with its gate on VG, and PT ties VG to VVSS in drowsy.
.SUBCKT icdr_llcr_sw_4 DROWSY SLEEPB VG VDD VNB VPB VSS VVDD VVSS
*.PININFO DROWSY:I SLEEPB:I VG:B VDD:B VNB:B VPB:B VSS:B VVDD:B VVSS:B
XPST VVDD SLEEPB VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15 m=38
XNST VVSS VG VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=14
XPT VG DROWSY VVSS VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ENDS icdr_llcr_sw_4
