* made up for tests/walk.test: a foot island's RC netlist in the form Magic writes
* Pieces of VVSS and of the inner net c1 joined by parasitic resistors, a
* kit resistor that stays a device, capacitors between pieces of one net and
* between two nets, and a second subcircuit that the reduction leaves alone.
.subckt other A B
Rw0 A B 10
.ends other
.subckt icdr_isl_foot CI EN GA GB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVSS
X0 VVSS__label1xt2 VG__x1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93
+ as=0.091 ps=0.93 w=0.65 l=0.15
X1 c1__a_10 CI VVSS__x5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
X2 c1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
Rw0 VVSS VVSS__label1xt2 0.78
Rw1 VVSS__x5 VVSS__label1xt2 40.5
Rw2 c1__a_10 c1 120
Rw3 VG VG__x1 3.5
R0 Y0 Y1 sky130_fd_pr__res_generic_m1 w=0.26 l=0.12
Cw0 VVSS__x5 VVSS__label1xt2 1e-16
Cw1 c1__a_10 VSS 2e-17
Cw2 c1 VSS 3e-17
Cw3 VSS c1 1e-17
Cw4 VVSS__x5 CI 4e-18
.ends icdr_isl_foot
