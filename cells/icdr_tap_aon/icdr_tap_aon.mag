magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 222 582
<< pwell >>
rect 0 -17 184 203
<< psubdiff >>
rect 29 129 155 169
rect 63 95 121 129
rect 29 64 155 95
<< nsubdiff >>
rect 29 447 155 480
rect 63 413 121 447
rect 29 363 155 413
rect 63 329 121 363
rect 29 305 155 329
<< psubdiffcont >>
rect 29 95 63 129
rect 121 95 155 129
<< nsubdiffcont >>
rect 29 413 63 447
rect 121 413 155 447
rect 29 329 63 363
rect 121 329 155 363
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 184 561
rect 17 447 167 491
rect 17 413 29 447
rect 63 413 121 447
rect 155 413 167 447
rect 17 409 167 413
rect 17 375 29 409
rect 63 375 167 409
rect 17 363 167 375
rect 17 329 29 363
rect 63 329 121 363
rect 155 329 167 363
rect 17 294 167 329
rect 17 129 167 162
rect 17 95 29 129
rect 63 95 121 129
rect 155 95 167 129
rect 17 53 167 95
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 29 375 63 409
rect 121 95 155 129
rect 29 -17 63 17
rect 121 -17 155 17
<< metal1 >>
rect 0 561 184 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 184 561
rect 0 496 184 527
rect 20 418 72 424
rect 20 360 72 366
rect 112 138 164 144
rect 112 80 164 86
rect 0 17 184 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 0 -48 184 -17
<< via1 >>
rect 20 409 72 418
rect 20 375 29 409
rect 29 375 63 409
rect 63 375 72 409
rect 20 366 72 375
rect 112 129 164 138
rect 112 95 121 129
rect 121 95 155 129
rect 155 95 164 129
rect 112 86 164 95
<< metal2 >>
rect 14 418 78 544
rect 14 366 20 418
rect 72 366 78 418
rect 14 0 78 366
rect 106 138 170 544
rect 106 86 112 138
rect 164 86 170 138
rect 106 0 170 86
<< labels >>
flabel metal1 0 -48 184 48 0 FreeSans 0 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 496 184 592 0 FreeSans 0 0 0 0 VPWR
port 3 nsew power bidirectional
flabel metal2 14 0 78 544 0 FreeSans 0 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal2 106 0 170 544 0 FreeSans 0 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 184 544
string LEFclass CORE WELLTAP
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 184 544
string MASKHINTS_NSDM 0 -38 184 38 0 279 184 506
string MASKHINTS_PSDM 0 38 184 195 0 506 184 582
<< end >>
