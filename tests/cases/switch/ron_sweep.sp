* icdr_llcr_sw_4 at tt_025C_1v80: rail currents swept through zero in active
.lib "@MODELS@" tt
.include "@SWITCH@"
.temp 25

VDD vdd 0 1.8
IVSS 0 vvss 0
IVDD vvdd 0 0
xactive 0 0 vdd vdd 0 vdd 0 vvdd vvss icdr_llcr_sw_4

* slope at zero current, by central difference over +-10 uA
.control
set numdgt=10
optran 1 1 1 0 10u 0
dc ivss -10u 10u 10u
let ron_vss_slope = (v(vvss)[2] - v(vvss)[0]) / 20u
print ron_vss_slope
dc ivdd -10u 10u 10u
let ron_vdd_slope = (v(vvdd)[0] - v(vvdd)[2]) / 20u
print ron_vdd_slope
.endc
.end
