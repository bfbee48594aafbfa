* made up for tests/walk.test: the footer island on a switch cell that no netlist defines
* A 16-stage NAND2 chain with EN on B, a group of four NAND2 on GA and GB
* with outputs Y0 to Y3, a latch of two inverters on Q and QB, and four taps.
.SUBCKT icdr_isl_foot CI EN GA GB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVSS
*.PININFO CI:I EN:I GA:I GB:I VG:B CO:O Y0:O Y1:O Y2:O Y3:O Q:B QB:B VDD:B VSS:B VVSS:B
XSW VG VDD VSS VDD VSS VVSS icdr_foot_sw_9
XT0 VDD VVSS VDD VSS icdr_tap_aon
XT1 VDD VVSS VDD VSS icdr_tap_aon
XT2 VDD VVSS VDD VSS icdr_tap_aon
XT3 VDD VVSS VDD VSS icdr_tap_aon
XC0 CI EN VVSS VSS VDD VDD C1 icdr_nand2_1
XC1 C1 EN VVSS VSS VDD VDD C2 icdr_nand2_1
XC2 C2 EN VVSS VSS VDD VDD C3 icdr_nand2_1
XC3 C3 EN VVSS VSS VDD VDD C4 icdr_nand2_1
XC4 C4 EN VVSS VSS VDD VDD C5 icdr_nand2_1
XC5 C5 EN VVSS VSS VDD VDD C6 icdr_nand2_1
XC6 C6 EN VVSS VSS VDD VDD C7 icdr_nand2_1
XC7 C7 EN VVSS VSS VDD VDD C8 icdr_nand2_1
XC8 C8 EN VVSS VSS VDD VDD C9 icdr_nand2_1
XC9 C9 EN VVSS VSS VDD VDD C10 icdr_nand2_1
XC10 C10 EN VVSS VSS VDD VDD C11 icdr_nand2_1
XC11 C11 EN VVSS VSS VDD VDD C12 icdr_nand2_1
XC12 C12 EN VVSS VSS VDD VDD C13 icdr_nand2_1
XC13 C13 EN VVSS VSS VDD VDD C14 icdr_nand2_1
XC14 C14 EN VVSS VSS VDD VDD C15 icdr_nand2_1
XC15 C15 EN VVSS VSS VDD VDD CO icdr_nand2_1
XG0 GA GB VVSS VSS VDD VDD Y0 icdr_nand2_1
XG1 GA GB VVSS VSS VDD VDD Y1 icdr_nand2_1
XG2 GA GB VVSS VSS VDD VDD Y2 icdr_nand2_1
XG3 GA GB VVSS VSS VDD VDD Y3 icdr_nand2_1
XL0 Q VVSS VSS VDD VDD QB icdr_inv_1
XL1 QB VVSS VSS VDD VDD Q icdr_inv_1
.ENDS icdr_isl_foot
