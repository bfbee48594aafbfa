magic
tech sky130A
timestamp 0
<< nwell >>
rect 0 0 200 100
<< end >>
