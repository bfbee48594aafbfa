* a .subckt line continued over two lines
.subckt icdr_nand2_1 A B VGND VNB
+ VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends icdr_nand2_1
