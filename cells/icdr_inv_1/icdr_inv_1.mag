magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 -17 276 203
<< pmos >>
rect 123 297 153 497
<< nmoslvt >>
rect 123 74 153 174
<< ndiff >>
rect 70 141 123 174
rect 70 107 78 141
rect 112 107 123 141
rect 70 74 123 107
rect 153 141 206 174
rect 153 107 164 141
rect 198 107 206 141
rect 153 74 206 107
<< pdiff >>
rect 70 479 123 497
rect 70 445 78 479
rect 112 445 123 479
rect 70 411 123 445
rect 70 377 78 411
rect 112 377 123 411
rect 70 343 123 377
rect 70 309 78 343
rect 112 309 123 343
rect 70 297 123 309
rect 153 479 206 497
rect 153 445 164 479
rect 198 445 206 479
rect 153 411 206 445
rect 153 377 164 411
rect 198 377 206 411
rect 153 343 206 377
rect 153 309 164 343
rect 198 309 206 343
rect 153 297 206 309
<< ndiffc >>
rect 78 107 112 141
rect 164 107 198 141
<< pdiffc >>
rect 78 445 112 479
rect 78 377 112 411
rect 78 309 112 343
rect 164 445 198 479
rect 164 377 198 411
rect 164 309 198 343
<< poly >>
rect 123 497 153 523
rect 123 265 153 297
rect 50 249 153 265
rect 50 215 60 249
rect 94 215 153 249
rect 50 199 153 215
rect 123 174 153 199
rect 123 48 153 74
<< polycont >>
rect 60 215 94 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 78 479 112 527
rect 78 411 112 445
rect 78 343 112 377
rect 78 293 112 309
rect 148 445 164 479
rect 198 445 214 479
rect 148 411 214 445
rect 148 377 164 411
rect 198 377 214 411
rect 148 343 214 377
rect 148 309 164 343
rect 198 309 214 343
rect 148 255 214 309
rect 29 249 110 255
rect 29 215 60 249
rect 94 215 110 249
rect 148 221 247 255
rect 78 141 112 157
rect 148 141 214 221
rect 148 107 164 141
rect 198 107 214 141
rect 78 17 112 107
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 561 276 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 496 276 527
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
flabel metal1 0 -48 276 48 0 FreeSans 0 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 496 276 592 0 FreeSans 0 0 0 0 VPWR
port 5 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 0 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 0 0 0 0 VNB
port 3 nsew ground bidirectional
flabel locali 29 221 63 255 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel locali 213 221 247 255 0 FreeSans 0 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NPC 0 195 276 269
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
<< end >>
