* icdr_llcr_sw_4 at tt_025C_1v80: active into drowsy as VG is let go
.lib "@MODELS@" tt
.include "@SWITCH@"
.include "@NAND@"
.include "@INVERTER@"
.include "@LOAD@"
.temp 25
.option gmin=1e-18

* Gear integration: the trapezoidal rule, on steps far longer than the
* rails' own time constants, left VG and VVDD millivolts off and VVSS
* drifting at 40 us.
.option method=gear

VDD vdd 0 1.8

* VG driven high through a switch that opens at 1 ns, as DROWSY rises
VDRIVE drive 0 1.8
SDRIVE drive vg hold 0 driver
.model driver sw vt=0.5 vh=0.1 ron=100 roff=1e15
VHOLD hold 0 PWL(0 1 1n 1 1.01n 0)
VDROWSY drowsy 0 PWL(0 0 1n 0 1.1n 1.8)

xdrowsy drowsy 0 vg vdd 0 vdd 0 vvdd vvss icdr_llcr_sw_4
xisland vvdd vvss vdd 0 switch_island

* 30 us, with steps of at most 1/500 of it
.control
set numdgt=10
optran 1 1 1 0 10u 0
tran 60n 30u 0 60n
meas tran vvss_early find v(vvss) at=4u
meas tran vvss_late find v(vvss) at=24u
meas tran vvss_end find v(vvss) at=30u
meas tran vg_end find v(vg) at=30u
.endc
.end
