* made up for tests/switch.test: gate stand-ins whose supply current depends on the inputs

* 1 nA, 2 nA more with A high and 4 nA more with B high. Y is held at VGND,
* so every later stage of a chain sees A low.
.subckt icdr_nand2_1 A B VGND VNB VPB VPWR Y
BSUPPLY VPWR VGND I = 1e-9 + (v(A,VGND) > 0.9 ? 2e-9 : 0) + (v(B,VGND) > 0.9 ? 4e-9 : 0)
RY Y VGND 1e6
.ends icdr_nand2_1

* 8 nA, 16 nA more with A high
.subckt icdr_inv_1 A VGND VNB VPB VPWR Y
BSUPPLY VPWR VGND I = 8e-9 + (v(A,VGND) > 0.9 ? 16e-9 : 0)
RY Y VGND 1e6
.ends icdr_inv_1
