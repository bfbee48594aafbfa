magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 200 100
rect 100 50 300 150
rect 400 0 500 100
<< pwell >>
rect 0 -100 500 0
<< end >>
