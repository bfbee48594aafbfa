* made up for tests/walkcheck.test: the extracted icdr_llcr_sw_4's own current from VDD in active
.include "@HEADER@"
.include "@SWITCH@"
.option gmin=1e-18

* Both virtual rails are held at their ideal levels, so PST and NST carry
* no channel current and what VDD gives is the switch's own leakage.
VDD vdd 0 {vdd}
VVG vg 0 {vdd}
VVDD vvdd 0 {vdd}
VVSS vvss 0 0
XSWITCH 0 0 vg vdd 0 vdd 0 vvdd vvss icdr_llcr_sw_4

.control
set numdgt=10
optran 1 1 1 0 10u 0
op
let switch_vdd_pa = -i(vdd) * 1e12
print switch_vdd_pa
echo icdr_deck_done
.endc
.end
