* icdr_inv_1 at tt_025C_1v80: input A charged and discharged by a constant current
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25

VVPWR VPWR 0 1.8
VVPB VPB 0 1.8
VVGND VGND 0 0
VVNB VNB 0 0

* Each input has only gates on it, so a 1 Tohm resistor to its starting rail
* gives the operating point; it takes at most 1.8 pA, under 2e-6 of the 1 uA
* that charges the input. The load is that of the Liberty's capacitance point.
RUP UP 0 1e12
IUP 0 UP PWL(0 0 0.1n 0 0.101n 1u)
CUP YUP 0 0.00356533p
XUP UP VGND VNB VPB VPWR YUP icdr_inv_1

RDOWN DOWN VPWR 1e12
IDOWN DOWN 0 PWL(0 0 0.1n 0 0.101n 1u)
CDOWN YDOWN 0 0.00356533p
XDOWN DOWN VGND VNB VPB VPWR YDOWN icdr_inv_1

* rising input, output held at VDD
RHELD HELD 0 1e12
IHELD 0 HELD PWL(0 0 0.1n 0 0.101n 1u)
VYHELD YHELD 0 1.8
XHELD HELD VGND VNB VPB VPWR YHELD icdr_inv_1

.tran 1p 8n 0 1p

* time to the far rail
.meas tran time_up when v(up)=1.8 rise=1
.meas tran time_down when v(down)=0 fall=1
.meas tran time_held when v(held)=1.8 rise=1

* outputs there
.meas tran output_up find v(yup) when v(up)=1.8 rise=1
.meas tran output_down find v(ydown) when v(down)=0 fall=1

.end
