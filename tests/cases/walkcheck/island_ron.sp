* made up for tests/walkcheck.test: NST and PST on-resistance in the extracted LLCR island, 100 uA each
.include "@HEADER@"
.include "@ISLAND@"
.option gmin=1e-18

* Active, with the inputs of the walk's active op. Q and QB are held by
* sources, because a latch left to the op can land on its symmetric
* solution and draw tens of microamperes through NST.
VDD vdd 0 {vdd}
VVG vg 0 {vdd}
VSLEEPB sleepb 0 0
VDROWSY drowsy 0 0
VCI ci 0 {vdd}
VEN en 0 0
VGA ga 0 0
VGB gb 0 {vdd}
VQ q 0 0
VQB qb 0 {vdd}
XISLAND ci en ga gb drowsy sleepb vg co y0 y1 y2 y3 q qb vdd 0 vvdd vvss icdr_isl_llcr

* 100 uA into VVSS and out of VVDD, as benches/switch_llcr.sp drives them
IVSS 0 vvss 100u
IVDD vvdd 0 100u

.control
set numdgt=10
optran 1 1 1 0 10u 0
op
let ron_vss_ohm = v(vvss) / 100u
let ron_vdd_ohm = (v(vdd) - v(vvdd)) / 100u
print ron_vss_ohm ron_vdd_ohm
echo icdr_deck_done
.endc
.end
