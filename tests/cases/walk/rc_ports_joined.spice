* made up for tests/walk.test: wiring that joins the ports VVSS and VSS
.subckt icdr_isl_foot CI EN GA GB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVSS
X0 VVSS VG VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Rw0 VVSS VVSS__x1 0.5
Rw1 VVSS__x1 VSS 0.5
.ends icdr_isl_foot
