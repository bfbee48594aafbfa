* made up for tests/walk.test: the LLCR island with VVSS left off its port list
* A 16-stage NAND2 chain with EN on B, a group of four NAND2 on GA and GB
* with outputs Y0 to Y3, a latch of two inverters on Q and QB, and four taps.
.SUBCKT icdr_isl_llcr CI EN GA GB DROWSY SLEEPB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVDD
*.PININFO CI:I EN:I GA:I GB:I DROWSY:I SLEEPB:I VG:B CO:O Y0:O Y1:O Y2:O Y3:O Q:B QB:B VDD:B VSS:B VVDD:B VVSS:B
XSW DROWSY SLEEPB VG VDD VSS VDD VSS VVDD VVSS icdr_llcr_sw_4
XT0 VDD VVSS VVDD VSS icdr_tap_aon
XT1 VDD VVSS VVDD VSS icdr_tap_aon
XT2 VDD VVSS VVDD VSS icdr_tap_aon
XT3 VDD VVSS VVDD VSS icdr_tap_aon
XC0 CI EN VVSS VSS VDD VVDD C1 icdr_nand2_1
XC1 C1 EN VVSS VSS VDD VVDD C2 icdr_nand2_1
XC2 C2 EN VVSS VSS VDD VVDD C3 icdr_nand2_1
XC3 C3 EN VVSS VSS VDD VVDD C4 icdr_nand2_1
XC4 C4 EN VVSS VSS VDD VVDD C5 icdr_nand2_1
XC5 C5 EN VVSS VSS VDD VVDD C6 icdr_nand2_1
XC6 C6 EN VVSS VSS VDD VVDD C7 icdr_nand2_1
XC7 C7 EN VVSS VSS VDD VVDD C8 icdr_nand2_1
XC8 C8 EN VVSS VSS VDD VVDD C9 icdr_nand2_1
XC9 C9 EN VVSS VSS VDD VVDD C10 icdr_nand2_1
XC10 C10 EN VVSS VSS VDD VVDD C11 icdr_nand2_1
XC11 C11 EN VVSS VSS VDD VVDD C12 icdr_nand2_1
XC12 C12 EN VVSS VSS VDD VVDD C13 icdr_nand2_1
XC13 C13 EN VVSS VSS VDD VVDD C14 icdr_nand2_1
XC14 C14 EN VVSS VSS VDD VVDD C15 icdr_nand2_1
XC15 C15 EN VVSS VSS VDD VVDD CO icdr_nand2_1
XG0 GA GB VVSS VSS VDD VVDD Y0 icdr_nand2_1
XG1 GA GB VVSS VSS VDD VVDD Y1 icdr_nand2_1
XG2 GA GB VVSS VSS VDD VVDD Y2 icdr_nand2_1
XG3 GA GB VVSS VSS VDD VVDD Y3 icdr_nand2_1
XL0 Q VVSS VSS VDD VVDD QB icdr_inv_1
XL1 QB VVSS VSS VDD VVDD Q icdr_inv_1
.ENDS icdr_isl_llcr
