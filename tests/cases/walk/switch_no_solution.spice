* made up for tests/walk.test: a footer switch stand-in with no DC solution
* With VG high, NST draws 1 uA out of VVSS under 0.3 V and pushes 1 uA into
* it above, so no VVSS balances the island.
.subckt icdr_foot_sw_4 VG VDD VNB VPB VSS VVSS
BNST VVSS VSS I = v(VG,VSS) > 0.9 ? (v(VVSS,VSS) < 0.3 ? -1e-6 : 1e-6) : v(VVSS,VSS) / 1e12
.ends icdr_foot_sw_4
