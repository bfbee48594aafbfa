* icdr_llcr_sw_4 at tt_025C_1v80: NST, PT and PST off as bare devices, biased as in sleep
.lib "@MODELS@" tt
.temp 25
.option gmin=1e-18

* NST and PT: drains on VVSS held at VDD, gates, sources and bodies at 0.
* Each finger keeps the diffusion areas and perimeters that extraction gave
* it, so the junctions leak as in the switch.
VVSS vvss 0 1.8
@NST@
@PT@

* PST: source, gate and body at VDD, drains on VVDD held at 0
VDD vdd 0 1.8
VVDD vvdd 0 0
@PST@

.control
set numdgt=10
optran 1 1 1 0 10u 0
op
let off_vss_pa = -i(vvss) * 1e12
let off_vdd_pa = i(vvdd) * 1e12
print off_vss_pa
print off_vdd_pa
.endc
.end
