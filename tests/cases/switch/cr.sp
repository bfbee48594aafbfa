* made up for tests/switch.test: CR switch stand-in

.subckt icdr_cr_sw_4 DROWSY VG VDD VNB VPB VSS VVSS
* NST: 250 Ohm with VG high. Below that, a diode of 1 pA and 30 mV on VG
* and an off current of VVSS less VG over 60 GOhm, which vanishes in drowsy
* where PT ties the two.
BNST VVSS VSS I = v(VG,VSS) > 0.9 ? v(VVSS,VSS) / 250 : 1e-12 * (exp(v(VG,VSS) / 0.03) - 1) + v(VVSS,VG) / 60e9

* PT: 1 kOhm with DROWSY high, open otherwise
BPT VG VVSS I = v(DROWSY,VSS) > 0.9 ? v(VG,VVSS) / 1e3 : 0
.ends icdr_cr_sw_4
