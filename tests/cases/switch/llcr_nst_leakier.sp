* made up for tests/switch.test: LLCR switch stand-in, NST off current above PST's

.subckt icdr_llcr_sw_4 DROWSY SLEEPB VG VDD VNB VPB VSS VVDD VVSS
* PST: 400 Ohm with SLEEPB low, 90 GOhm with SLEEPB high
BPST VDD VVDD I = v(SLEEPB,VSS) < 0.9 ? v(VDD,VVDD) / 400 : v(VDD,VVDD) / 90e9

* NST: 250 Ohm with VG high. Below that, a diode of 1 pA and 30 mV on VG
* and an off current of VVSS less VG over 60 GOhm, which vanishes in drowsy
* where PT ties the two.
BNST VVSS VSS I = v(VG,VSS) > 0.9 ? v(VVSS,VSS) / 250 : 1e-12 * (exp(v(VG,VSS) / 0.03) - 1) + v(VVSS,VG) / 60e9

* PT: 1 kOhm with DROWSY high, open otherwise
BPT VG VVSS I = v(DROWSY,VSS) > 0.9 ? v(VG,VVSS) / 1e3 : 0
.ends icdr_llcr_sw_4
