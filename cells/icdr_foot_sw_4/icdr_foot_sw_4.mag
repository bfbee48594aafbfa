magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 0 -17 1472 203
<< nmos >>
rect 234 47 264 177
rect 320 47 350 177
rect 406 47 436 177
rect 492 47 522 177
rect 578 47 608 177
rect 664 47 694 177
rect 750 47 780 177
rect 836 47 866 177
rect 922 47 952 177
rect 1008 47 1038 177
rect 1094 47 1124 177
rect 1180 47 1210 177
rect 1266 47 1296 177
rect 1352 47 1382 177
<< ndiff >>
rect 177 169 234 177
rect 177 135 189 169
rect 223 135 234 169
rect 177 101 234 135
rect 177 67 189 101
rect 223 67 234 101
rect 177 47 234 67
rect 264 169 320 177
rect 264 135 275 169
rect 309 135 320 169
rect 264 101 320 135
rect 264 67 275 101
rect 309 67 320 101
rect 264 47 320 67
rect 350 169 406 177
rect 350 135 361 169
rect 395 135 406 169
rect 350 101 406 135
rect 350 67 361 101
rect 395 67 406 101
rect 350 47 406 67
rect 436 169 492 177
rect 436 135 447 169
rect 481 135 492 169
rect 436 101 492 135
rect 436 67 447 101
rect 481 67 492 101
rect 436 47 492 67
rect 522 169 578 177
rect 522 135 533 169
rect 567 135 578 169
rect 522 101 578 135
rect 522 67 533 101
rect 567 67 578 101
rect 522 47 578 67
rect 608 169 664 177
rect 608 135 619 169
rect 653 135 664 169
rect 608 101 664 135
rect 608 67 619 101
rect 653 67 664 101
rect 608 47 664 67
rect 694 169 750 177
rect 694 135 705 169
rect 739 135 750 169
rect 694 101 750 135
rect 694 67 705 101
rect 739 67 750 101
rect 694 47 750 67
rect 780 169 836 177
rect 780 135 791 169
rect 825 135 836 169
rect 780 101 836 135
rect 780 67 791 101
rect 825 67 836 101
rect 780 47 836 67
rect 866 169 922 177
rect 866 135 877 169
rect 911 135 922 169
rect 866 101 922 135
rect 866 67 877 101
rect 911 67 922 101
rect 866 47 922 67
rect 952 169 1008 177
rect 952 135 963 169
rect 997 135 1008 169
rect 952 101 1008 135
rect 952 67 963 101
rect 997 67 1008 101
rect 952 47 1008 67
rect 1038 169 1094 177
rect 1038 135 1049 169
rect 1083 135 1094 169
rect 1038 101 1094 135
rect 1038 67 1049 101
rect 1083 67 1094 101
rect 1038 47 1094 67
rect 1124 169 1180 177
rect 1124 135 1135 169
rect 1169 135 1180 169
rect 1124 101 1180 135
rect 1124 67 1135 101
rect 1169 67 1180 101
rect 1124 47 1180 67
rect 1210 169 1266 177
rect 1210 135 1221 169
rect 1255 135 1266 169
rect 1210 101 1266 135
rect 1210 67 1221 101
rect 1255 67 1266 101
rect 1210 47 1266 67
rect 1296 169 1352 177
rect 1296 135 1307 169
rect 1341 135 1352 169
rect 1296 101 1352 135
rect 1296 67 1307 101
rect 1341 67 1352 101
rect 1296 47 1352 67
rect 1382 169 1439 177
rect 1382 135 1393 169
rect 1427 135 1439 169
rect 1382 101 1439 135
rect 1382 67 1393 101
rect 1427 67 1439 101
rect 1382 47 1439 67
<< ndiffc >>
rect 189 135 223 169
rect 189 67 223 101
rect 275 135 309 169
rect 275 67 309 101
rect 361 135 395 169
rect 361 67 395 101
rect 447 135 481 169
rect 447 67 481 101
rect 533 135 567 169
rect 533 67 567 101
rect 619 135 653 169
rect 619 67 653 101
rect 705 135 739 169
rect 705 67 739 101
rect 791 135 825 169
rect 791 67 825 101
rect 877 135 911 169
rect 877 67 911 101
rect 963 135 997 169
rect 963 67 997 101
rect 1049 135 1083 169
rect 1049 67 1083 101
rect 1135 135 1169 169
rect 1135 67 1169 101
rect 1221 135 1255 169
rect 1221 67 1255 101
rect 1307 135 1341 169
rect 1307 67 1341 101
rect 1393 135 1427 169
rect 1393 67 1427 101
<< poly >>
rect 111 249 165 265
rect 111 215 121 249
rect 155 222 165 249
rect 155 215 1382 222
rect 111 199 1382 215
rect 138 192 1382 199
rect 234 177 264 192
rect 320 177 350 192
rect 406 177 436 192
rect 492 177 522 192
rect 578 177 608 192
rect 664 177 694 192
rect 750 177 780 192
rect 836 177 866 192
rect 922 177 952 192
rect 1008 177 1038 192
rect 1094 177 1124 192
rect 1180 177 1210 192
rect 1266 177 1296 192
rect 1352 177 1382 192
rect 234 21 264 47
rect 320 21 350 47
rect 406 21 436 47
rect 492 21 522 47
rect 578 21 608 47
rect 664 21 694 47
rect 750 21 780 47
rect 836 21 866 47
rect 922 21 952 47
rect 1008 21 1038 47
rect 1094 21 1124 47
rect 1180 21 1210 47
rect 1266 21 1296 47
rect 1352 21 1382 47
<< polycont >>
rect 121 215 155 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1472 561
rect 105 249 171 255
rect 105 215 121 249
rect 155 215 171 249
rect 189 169 223 185
rect 189 131 223 135
rect 189 51 223 67
rect 275 169 309 185
rect 275 101 309 135
rect 275 17 309 67
rect 361 169 395 185
rect 361 131 395 135
rect 361 51 395 67
rect 447 169 481 185
rect 447 101 481 135
rect 447 17 481 67
rect 533 169 567 185
rect 533 131 567 135
rect 533 51 567 67
rect 619 169 653 185
rect 619 101 653 135
rect 619 17 653 67
rect 705 169 739 185
rect 705 131 739 135
rect 705 51 739 67
rect 791 169 825 185
rect 791 101 825 135
rect 791 17 825 67
rect 877 169 911 185
rect 877 131 911 135
rect 877 51 911 67
rect 963 169 997 185
rect 963 101 997 135
rect 963 17 997 67
rect 1049 169 1083 185
rect 1049 131 1083 135
rect 1049 51 1083 67
rect 1135 169 1169 185
rect 1135 101 1169 135
rect 1135 17 1169 67
rect 1221 169 1255 185
rect 1221 131 1255 135
rect 1221 51 1255 67
rect 1307 169 1341 185
rect 1307 101 1341 135
rect 1307 17 1341 67
rect 1393 169 1427 185
rect 1393 131 1427 135
rect 1393 51 1427 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1472 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 189 101 223 131
rect 189 97 223 101
rect 361 101 395 131
rect 361 97 395 101
rect 533 101 567 131
rect 533 97 567 101
rect 705 101 739 131
rect 705 97 739 101
rect 877 101 911 131
rect 877 97 911 101
rect 1049 101 1083 131
rect 1049 97 1083 101
rect 1221 101 1255 131
rect 1221 97 1255 101
rect 1393 101 1427 131
rect 1393 97 1427 101
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
<< metal1 >>
rect 0 570 1472 592
rect 0 518 20 570
rect 72 561 1400 570
rect 72 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1400 561
rect 72 518 1400 527
rect 1452 518 1472 570
rect 0 496 1472 518
rect 183 140 1433 148
rect 183 131 480 140
rect 183 97 189 131
rect 223 97 361 131
rect 395 97 480 131
rect 183 88 480 97
rect 532 131 1032 140
rect 1084 131 1433 140
rect 532 97 533 131
rect 567 97 705 131
rect 739 97 877 131
rect 911 97 1032 131
rect 1084 97 1221 131
rect 1255 97 1393 131
rect 1427 97 1433 131
rect 532 88 1032 97
rect 1084 88 1433 97
rect 183 80 1433 88
rect 0 17 1472 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1472 17
rect 0 -48 1472 -17
<< via1 >>
rect 20 561 72 570
rect 1400 561 1452 570
rect 20 527 29 561
rect 29 527 63 561
rect 63 527 72 561
rect 1400 527 1409 561
rect 1409 527 1443 561
rect 1443 527 1452 561
rect 20 518 72 527
rect 1400 518 1452 527
rect 480 88 532 140
rect 1032 131 1084 140
rect 1032 97 1049 131
rect 1049 97 1083 131
rect 1083 97 1084 131
rect 1032 88 1084 97
<< metal2 >>
rect 20 570 72 576
rect 14 518 20 544
rect 1400 570 1452 576
rect 72 518 78 544
rect 14 0 78 518
rect 474 140 538 544
rect 474 88 480 140
rect 532 88 538 140
rect 474 0 538 88
rect 1026 140 1090 544
rect 1026 88 1032 140
rect 1084 88 1090 140
rect 1026 0 1090 88
rect 1394 518 1400 544
rect 1452 518 1458 544
rect 1394 0 1458 518
<< labels >>
flabel locali 121 221 155 255 0 FreeSans 0 0 0 0 VG
port 1 nsew signal input
flabel metal1 0 -48 1472 48 0 FreeSans 0 0 0 0 VVSS
port 6 nsew ground bidirectional
flabel metal1 0 496 20 592 0 FreeSans 0 0 0 0 VDD
port 2 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 0 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 0 0 0 0 VNB
port 3 nsew ground bidirectional
flabel metal2 474 0 538 544 0 FreeSans 0 0 0 0 VSS
port 5 nsew ground bidirectional
flabel metal2 1026 0 1090 544 0 FreeSans 0 0 0 0 VSS
port 5 nsew ground bidirectional
flabel metal2 14 0 78 544 0 FreeSans 0 0 0 0 VDD
port 2 nsew power bidirectional
flabel metal2 1394 0 1458 544 0 FreeSans 0 0 0 0 VDD
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1472 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1472 544
string MASKHINTS_NPC 0 195 1472 269
string MASKHINTS_NSDM 0 -38 1472 203
string MASKHINTS_PSDM 0 271 1472 582
<< end >>
