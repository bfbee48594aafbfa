* icdr_llcr_sw_4 at tt_025C_1v80: VG charged and discharged by a constant current
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25

* active mode: both rails and both wells on their supplies, the virtual
* rails held, SLEEPB and DROWSY low
VVDD VDD 0 1.8
VVPB VPB 0 1.8
VVSS VSS 0 0
VVNB VNB 0 0
VVVDD VVDD 0 1.8
VVVSS VVSS 0 0
VSLEEPB SLEEPB 0 0
VDROWSY DROWSY 0 0

* A 1 Gohm resistor to the starting rail gives the operating point. It is
* stiff enough to hold VG against PT's off current, and it takes at most
* 1.8 nA, under 0.02% of the 10 uA that charges the node.
RUP UP 0 1e9
IUP 0 UP PWL(0 0 0.1n 0 0.101n 10u)
XUP DROWSY SLEEPB UP VDD VNB VPB VSS VVDD VVSS icdr_llcr_sw_4

RDOWN DOWN VDD 1e9
IDOWN DOWN 0 PWL(0 0 0.1n 0 0.101n 10u)
XDOWN DROWSY SLEEPB DOWN VDD VNB VPB VSS VVDD VVSS icdr_llcr_sw_4

.tran 1p 10n 0 1p

* time to the far rail
.meas tran time_up when v(up)=1.8 rise=1
.meas tran time_down when v(down)=0 fall=1

.end
