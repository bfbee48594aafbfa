magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 -17 276 203
<< pmos >>
rect 123 297 153 432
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
rect 70 415 123 432
rect 70 381 78 415
rect 112 381 123 415
rect 70 347 123 381
rect 70 313 78 347
rect 112 313 123 347
rect 70 297 123 313
rect 153 415 206 432
rect 153 381 164 415
rect 198 381 206 415
rect 153 347 206 381
rect 153 313 164 347
rect 198 313 206 347
rect 153 297 206 313
<< ndiffc >>
rect 78 107 112 141
rect 164 107 198 141
<< pdiffc >>
rect 78 381 112 415
rect 78 313 112 347
rect 164 381 198 415
rect 164 313 198 347
<< poly >>
rect 123 432 153 458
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
rect 78 415 112 527
rect 78 347 112 381
rect 78 293 112 313
rect 148 415 214 431
rect 148 381 164 415
rect 198 381 214 415
rect 148 347 214 381
rect 148 313 164 347
rect 198 313 214 347
rect 148 255 214 313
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
string MASKHINTS_HVTP 0 468 276 544
string MASKHINTS_NPC 0 195 276 269
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
<< end >>
