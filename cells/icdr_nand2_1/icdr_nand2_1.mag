magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 -17 368 203
<< pmos >>
rect 126 297 156 432
rect 212 297 242 432
<< nmoslvt >>
rect 126 74 156 174
rect 212 74 242 174
<< ndiff >>
rect 73 141 126 174
rect 73 107 81 141
rect 115 107 126 141
rect 73 74 126 107
rect 156 74 212 174
rect 242 141 295 174
rect 242 107 253 141
rect 287 107 295 141
rect 242 74 295 107
<< pdiff >>
rect 73 415 126 432
rect 73 381 81 415
rect 115 381 126 415
rect 73 347 126 381
rect 73 313 81 347
rect 115 313 126 347
rect 73 297 126 313
rect 156 415 212 432
rect 156 381 167 415
rect 201 381 212 415
rect 156 347 212 381
rect 156 313 167 347
rect 201 313 212 347
rect 156 297 212 313
rect 242 415 295 432
rect 242 381 253 415
rect 287 381 295 415
rect 242 347 295 381
rect 242 313 253 347
rect 287 313 295 347
rect 242 297 295 313
<< ndiffc >>
rect 81 107 115 141
rect 253 107 287 141
<< pdiffc >>
rect 81 381 115 415
rect 81 313 115 347
rect 167 381 201 415
rect 167 313 201 347
rect 253 381 287 415
rect 253 313 287 347
<< poly >>
rect 126 432 156 458
rect 212 432 242 458
rect 126 265 156 297
rect 55 249 156 265
rect 55 215 65 249
rect 99 215 156 249
rect 55 199 156 215
rect 126 174 156 199
rect 212 265 242 297
rect 212 249 313 265
rect 212 215 269 249
rect 303 215 313 249
rect 212 199 313 215
rect 212 174 242 199
rect 126 48 156 74
rect 212 48 242 74
<< polycont >>
rect 65 215 99 249
rect 269 215 303 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 81 415 115 527
rect 81 347 115 381
rect 81 293 115 313
rect 151 415 217 431
rect 151 381 167 415
rect 201 381 217 415
rect 151 347 217 381
rect 151 313 167 347
rect 201 313 217 347
rect 151 309 217 313
rect 253 415 287 527
rect 253 347 287 381
rect 29 249 115 255
rect 29 215 65 249
rect 99 215 115 249
rect 167 157 201 309
rect 253 293 287 313
rect 253 249 339 255
rect 253 215 269 249
rect 303 215 339 249
rect 81 141 115 157
rect 81 17 115 107
rect 167 141 303 157
rect 167 107 253 141
rect 287 107 303 141
rect 167 85 303 107
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 561 368 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 0 496 368 527
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel metal1 0 -48 368 48 0 FreeSans 0 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 0 496 368 592 0 FreeSans 0 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 0 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 0 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 305 221 339 255 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel locali 29 221 63 255 0 FreeSans 0 0 0 0 B
port 2 nsew signal input
flabel locali 213 85 247 119 0 FreeSans 0 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 468 368 544
string MASKHINTS_NPC 0 195 368 269
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 582
<< end >>
