* icdr_tap_aon: always-on well tap. The n-well is tied to VDD and the p-well
* to VSS on met2; the met1 rails VPWR and VGND pass through and touch neither.
.SUBCKT icdr_tap_aon VDD VGND VPWR VSS
*.PININFO VDD:B VGND:B VPWR:B VSS:B
.ENDS icdr_tap_aon
