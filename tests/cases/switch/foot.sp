* made up for tests/switch.test: footer switch stand-in

* NST: 250 Ohm with VG high, 60 GOhm with VG low
.subckt icdr_foot_sw_4 VG VDD VNB VPB VSS VVSS
BNST VVSS VSS I = v(VG,VSS) > 0.9 ? v(VVSS,VSS) / 250 : v(VVSS,VSS) / 60e9
.ends icdr_foot_sw_4
