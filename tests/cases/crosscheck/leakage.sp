* icdr_inv_1 at tt_025C_1v80: the off transistor of each input state alone
.lib "@MODELS@" tt
.temp 25
.option gmin=1e-15

* State A: the pfet off, gate, source and body at VDD, drain at 0. Diffusion
* areas and perimeters as extracted.
VPSOURCE PSOURCE 0 1.8
VPGATE PGATE 0 1.8
VPBODY PBODY 0 1.8
VPDRAIN PDRAIN 0 0
XP PDRAIN PGATE PSOURCE PBODY sky130_fd_pr__pfet_01v8 w=0.675 l=0.15 ad=0.17887 pd=1.88 as=0.17887 ps=1.88

* State !A: the nfet off, drain at VDD, the rest at 0
VNDRAIN NDRAIN 0 1.8
VNGATE NGATE 0 0
VNSOURCE NSOURCE 0 0
VNBODY NBODY 0 0
XN NDRAIN NGATE NSOURCE NBODY sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.1325 pd=1.53 as=0.1325 ps=1.53

.control
set numdgt=10
op
let pfet_fine = -(i(vpsource) + i(vpbody))
let nfet_fine = -i(vndrain)
print pfet_fine nfet_fine
destroy all

option gmin=1e-18
op
let pfet_finer = -(i(vpsource) + i(vpbody))
let nfet_finer = -i(vndrain)
print pfet_finer nfet_finer
.endc
.end
