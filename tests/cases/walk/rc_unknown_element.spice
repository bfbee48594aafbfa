* made up for tests/walk.test: an element of no kind that the reduction knows
.subckt icdr_isl_foot CI EN GA GB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS VVSS
X0 VVSS VG VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
BNST VVSS VSS I = 1e-12
.ends icdr_isl_foot
