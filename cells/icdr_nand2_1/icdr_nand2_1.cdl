* icdr_nand2_1: Y = !(A & B)
.SUBCKT icdr_nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMNA Y A stack VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMNB stack B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
.ENDS icdr_nand2_1
