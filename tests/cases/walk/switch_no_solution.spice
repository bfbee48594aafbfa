* made up for tests/walk.test: a footer switch stand-in with no DC solution
* With VG high, the B source pushes 10 mA into VVSS under 0.3 V and draws
* 10 mA out of it above, more than NST's fingers (about 3 mA at 0.3 V) can
* carry either way, so no VVSS balances the island.
.subckt icdr_foot_sw_4 VG VDD VNB VPB VSS VVSS
XNST VVSS VG VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=14
BFLIP VVSS VSS I = v(VG,VSS) > 0.9 ? (v(VVSS,VSS) < 0.3 ? -10e-3 : 10e-3) : v(VVSS,VSS) / 1e12
.ends icdr_foot_sw_4
