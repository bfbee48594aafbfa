* icdr_llcr_sw_4: on-resistance, off current and drowsy V_cr
.param vdd=1.8
.option gmin=1e-18
.include "switch_load.sp"

VDD vdd 0 {vdd}

* active: 100 uA through each rail
xactive 0 0 vdd vdd 0 vdd 0 vvdd_active vvss_active icdr_llcr_sw_4
IVDD vvdd_active 0 100u
IVSS 0 vvss_active 100u

* sleep: each virtual rail held at the far rail
xsleep 0 vdd 0 vdd 0 vdd 0 vvdd_sleep vvss_sleep icdr_llcr_sw_4
VVDDSLEEP vvdd_sleep 0 0
VVSSSLEEP vvss_sleep 0 {vdd}

* drowsy: VG on PT and NST's gate alone
xdrowsy vdd 0 vg_drowsy vdd 0 vdd 0 vvdd_drowsy vvss_drowsy icdr_llcr_sw_4
xisland vvdd_drowsy vvss_drowsy vdd 0 switch_island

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
let ron_vdd_ohm = (v(vdd) - v(vvdd_active)) / @ivdd[dc]
let ioff_vss_pa = -i(vvsssleep) * 1e12
let ioff_vdd_pa = i(vvddsleep) * 1e12

* PST and NST are in series in an island, so either one alone bounds the
* sleep current, and the smaller figure is the switch's.
let ioff_pa = ioff_vss_pa * (ioff_vss_pa le ioff_vdd_pa) + ioff_vdd_pa * (ioff_vss_pa gt ioff_vdd_pa)

let load_leak_pa = -i(vload) * 1e12
let off_ratio = ioff_pa / load_leak_pa
let vcr_v = v(vvss_drowsy)
let vvdd_drop_mv = (v(vdd) - v(vvdd_drowsy)) * 1e3

print ron_vss_ohm
print ron_vdd_ohm
print ioff_vss_pa
print ioff_vdd_pa
print ioff_pa
print load_leak_pa
print off_ratio
print vcr_v
print vvdd_drop_mv
.endc
.end
