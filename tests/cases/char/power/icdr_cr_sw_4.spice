* made up: icdr_cr_sw_4 as two plain capacitors, 1 fF on DROWSY and 10 fF on VG
.subckt icdr_cr_sw_4 DROWSY VG VDD VNB VPB VSS VVSS
C1 DROWSY VSS 1f
C2 VG VSS 10f
.ends icdr_cr_sw_4
