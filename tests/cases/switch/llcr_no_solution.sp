* made up for tests/switch.test: LLCR switch stand-in with no drowsy DC solution

* NST below VG high draws 1 uA out of VVSS under 0.3 V and pushes 1 uA into
* it above, so no VVSS balances the island's 140 nA.
.subckt icdr_llcr_sw_4 DROWSY SLEEPB VG VDD VNB VPB VSS VVDD VVSS
BPST VDD VVDD I = v(SLEEPB,VSS) < 0.9 ? v(VDD,VVDD) / 400 : v(VDD,VVDD) / 90e9
BNST VVSS VSS I = v(VG,VSS) > 0.9 ? v(VVSS,VSS) / 250 : (v(VVSS,VSS) < 0.3 ? 1e-6 : -1e-6)
BPT VG VVSS I = v(DROWSY,VSS) > 0.9 ? v(VG,VVSS) / 1e3 : 0
.ends icdr_llcr_sw_4
