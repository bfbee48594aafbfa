* made up for tests/switch.test: LLCR switch stand-in garbled, with no DROWSY port

.subckt icdr_llcr_sw_4 SLEEPB VG VDD VNB VPB VSS VVDD VVSS
BPST VDD VVDD I = v(SLEEPB,VSS) < 0.9 ? v(VDD,VVDD) / 400 : v(VDD,VVDD) / 90e9
BNST VVSS VSS I = v(VG,VSS) > 0.9 ? v(VVSS,VSS) / 250 : v(VVSS,VSS) / 60e9
.ends icdr_llcr_sw_4
