* icdr_inv_1 at tt_025C_1v80: one input cycle at slew 0.0531329 ns, load 0.0254232 pF
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25

VVPWR VPWR 0 1.8
VVPB VPB 0 1.8
VVGND VGND 0 0
VVNB VNB 0 0

* The table's slew is the 20-80% time of a straight ramp, so the ramp runs
* 0 to 100% in 0.0531329 / 0.6 = 0.0885548 ns.
VA A 0 PWL(0 0 1n 0 1.0885548n 1.8 4n 1.8 4.0885548n 0)
CLOAD Y 0 0.0254232p
XCELL A VGND VNB VPB VPWR Y icdr_inv_1

.tran 1p 7n 0 0.2p

* input ramp
.meas tran input_rise trig v(a) val=0.36 rise=1 targ v(a) val=1.44 rise=1
.meas tran input_fall trig v(a) val=1.44 fall=1 targ v(a) val=0.36 fall=1

* delays and output transitions
.meas tran delay_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran delay_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran transition_fall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.meas tran transition_rise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1

* settled output before each edge and at the end
.meas tran output_start find v(y) at=0.99n
.meas tran output_low find v(y) at=3.99n
.meas tran output_end find v(y) at=7n

* supply charge over the whole cycle
.meas tran charge_vpwr integ i(vvpwr) from=0 to=7n
.meas tran charge_vpb integ i(vvpb) from=0 to=7n

.end
