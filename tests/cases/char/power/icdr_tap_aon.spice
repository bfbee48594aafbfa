* made up: icdr_tap_aon with its ports and nothing inside
.subckt icdr_tap_aon VDD VGND VPWR VSS
.ends icdr_tap_aon
