* icdr_foot_sw_4: on-resistance and off current
.param vdd=1.8
.option gmin=1e-18
.include "switch_load.sp"

VDD vdd 0 {vdd}

* active: 100 uA into VVSS
xactive vdd vdd 0 vdd 0 vvss_active icdr_foot_sw_4
IVSS 0 vvss_active 100u

* sleep: VVSS held at VDD
xsleep 0 vdd 0 vdd 0 vvss_sleep icdr_foot_sw_4
VVSSSLEEP vvss_sleep 0 {vdd}

* rated load on true rails
VLOAD vload 0 {vdd}
xload vdd vload 0 switch_rated_load

.control
set numdgt=10

* An op that fails to converge would fall back on a transient of fixed
* length, whose end need not be a DC solution. A step of 0 turns that off,
* so the run fails instead.
optran 1 1 1 0 10u 0
op

let ron_vss_ohm = v(vvss_active) / @ivss[dc]
let ioff_vss_pa = -i(vvsssleep) * 1e12
let ioff_pa = ioff_vss_pa
let load_leak_pa = -i(vload) * 1e12
let off_ratio = ioff_pa / load_leak_pa

print ron_vss_ohm
print ioff_vss_pa
print ioff_pa
print load_leak_pa
print off_ratio
.endc
.end
