magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1602 582
<< pwell >>
rect 0 -17 1564 203
<< nmos >>
rect 97 47 127 147
rect 326 47 356 177
rect 412 47 442 177
rect 498 47 528 177
rect 584 47 614 177
rect 670 47 700 177
rect 756 47 786 177
rect 842 47 872 177
rect 928 47 958 177
rect 1014 47 1044 177
rect 1100 47 1130 177
rect 1186 47 1216 177
rect 1272 47 1302 177
rect 1358 47 1388 177
rect 1444 47 1474 177
<< ndiff >>
rect 269 169 326 177
rect 40 114 97 147
rect 40 80 52 114
rect 86 80 97 114
rect 40 47 97 80
rect 127 114 184 147
rect 127 80 138 114
rect 172 80 184 114
rect 127 47 184 80
rect 269 135 281 169
rect 315 135 326 169
rect 269 101 326 135
rect 269 67 281 101
rect 315 67 326 101
rect 269 47 326 67
rect 356 169 412 177
rect 356 135 367 169
rect 401 135 412 169
rect 356 101 412 135
rect 356 67 367 101
rect 401 67 412 101
rect 356 47 412 67
rect 442 169 498 177
rect 442 135 453 169
rect 487 135 498 169
rect 442 101 498 135
rect 442 67 453 101
rect 487 67 498 101
rect 442 47 498 67
rect 528 169 584 177
rect 528 135 539 169
rect 573 135 584 169
rect 528 101 584 135
rect 528 67 539 101
rect 573 67 584 101
rect 528 47 584 67
rect 614 169 670 177
rect 614 135 625 169
rect 659 135 670 169
rect 614 101 670 135
rect 614 67 625 101
rect 659 67 670 101
rect 614 47 670 67
rect 700 169 756 177
rect 700 135 711 169
rect 745 135 756 169
rect 700 101 756 135
rect 700 67 711 101
rect 745 67 756 101
rect 700 47 756 67
rect 786 169 842 177
rect 786 135 797 169
rect 831 135 842 169
rect 786 101 842 135
rect 786 67 797 101
rect 831 67 842 101
rect 786 47 842 67
rect 872 169 928 177
rect 872 135 883 169
rect 917 135 928 169
rect 872 101 928 135
rect 872 67 883 101
rect 917 67 928 101
rect 872 47 928 67
rect 958 169 1014 177
rect 958 135 969 169
rect 1003 135 1014 169
rect 958 101 1014 135
rect 958 67 969 101
rect 1003 67 1014 101
rect 958 47 1014 67
rect 1044 169 1100 177
rect 1044 135 1055 169
rect 1089 135 1100 169
rect 1044 101 1100 135
rect 1044 67 1055 101
rect 1089 67 1100 101
rect 1044 47 1100 67
rect 1130 169 1186 177
rect 1130 135 1141 169
rect 1175 135 1186 169
rect 1130 101 1186 135
rect 1130 67 1141 101
rect 1175 67 1186 101
rect 1130 47 1186 67
rect 1216 169 1272 177
rect 1216 135 1227 169
rect 1261 135 1272 169
rect 1216 101 1272 135
rect 1216 67 1227 101
rect 1261 67 1272 101
rect 1216 47 1272 67
rect 1302 169 1358 177
rect 1302 135 1313 169
rect 1347 135 1358 169
rect 1302 101 1358 135
rect 1302 67 1313 101
rect 1347 67 1358 101
rect 1302 47 1358 67
rect 1388 169 1444 177
rect 1388 135 1399 169
rect 1433 135 1444 169
rect 1388 101 1444 135
rect 1388 67 1399 101
rect 1433 67 1444 101
rect 1388 47 1444 67
rect 1474 169 1531 177
rect 1474 135 1485 169
rect 1519 135 1531 169
rect 1474 101 1531 135
rect 1474 67 1485 101
rect 1519 67 1531 101
rect 1474 47 1531 67
<< ndiffc >>
rect 52 80 86 114
rect 138 80 172 114
rect 281 135 315 169
rect 281 67 315 101
rect 367 135 401 169
rect 367 67 401 101
rect 453 135 487 169
rect 453 67 487 101
rect 539 135 573 169
rect 539 67 573 101
rect 625 135 659 169
rect 625 67 659 101
rect 711 135 745 169
rect 711 67 745 101
rect 797 135 831 169
rect 797 67 831 101
rect 883 135 917 169
rect 883 67 917 101
rect 969 135 1003 169
rect 969 67 1003 101
rect 1055 135 1089 169
rect 1055 67 1089 101
rect 1141 135 1175 169
rect 1141 67 1175 101
rect 1227 135 1261 169
rect 1227 67 1261 101
rect 1313 135 1347 169
rect 1313 67 1347 101
rect 1399 135 1433 169
rect 1399 67 1433 101
rect 1485 135 1519 169
rect 1485 67 1519 101
<< poly >>
rect 85 249 139 265
rect 85 215 95 249
rect 129 215 139 249
rect 85 199 139 215
rect 203 249 257 265
rect 203 215 213 249
rect 247 222 257 249
rect 247 215 1474 222
rect 203 199 1474 215
rect 97 147 127 199
rect 230 192 1474 199
rect 326 177 356 192
rect 412 177 442 192
rect 498 177 528 192
rect 584 177 614 192
rect 670 177 700 192
rect 756 177 786 192
rect 842 177 872 192
rect 928 177 958 192
rect 1014 177 1044 192
rect 1100 177 1130 192
rect 1186 177 1216 192
rect 1272 177 1302 192
rect 1358 177 1388 192
rect 1444 177 1474 192
rect 97 21 127 47
rect 326 21 356 47
rect 412 21 442 47
rect 498 21 528 47
rect 584 21 614 47
rect 670 21 700 47
rect 756 21 786 47
rect 842 21 872 47
rect 928 21 958 47
rect 1014 21 1044 47
rect 1100 21 1130 47
rect 1186 21 1216 47
rect 1272 21 1302 47
rect 1358 21 1388 47
rect 1444 21 1474 47
<< polycont >>
rect 95 215 129 249
rect 213 215 247 249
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
rect 1443 527 1501 561
rect 1535 527 1564 561
rect 79 249 155 255
rect 79 215 95 249
rect 129 215 155 249
rect 213 249 247 265
rect 213 180 247 215
rect 138 146 247 180
rect 281 169 315 185
rect 52 114 86 130
rect 52 17 86 80
rect 138 114 172 146
rect 138 64 172 80
rect 281 131 315 135
rect 281 51 315 67
rect 367 169 401 185
rect 367 101 401 135
rect 367 17 401 67
rect 453 169 487 185
rect 453 131 487 135
rect 453 51 487 67
rect 539 169 573 185
rect 539 101 573 135
rect 539 17 573 67
rect 625 169 659 185
rect 625 131 659 135
rect 625 51 659 67
rect 711 169 745 185
rect 711 101 745 135
rect 711 17 745 67
rect 797 169 831 185
rect 797 131 831 135
rect 797 51 831 67
rect 883 169 917 185
rect 883 101 917 135
rect 883 17 917 67
rect 969 169 1003 185
rect 969 131 1003 135
rect 969 51 1003 67
rect 1055 169 1089 185
rect 1055 101 1089 135
rect 1055 17 1089 67
rect 1141 169 1175 185
rect 1141 131 1175 135
rect 1141 51 1175 67
rect 1227 169 1261 185
rect 1227 101 1261 135
rect 1227 17 1261 67
rect 1313 169 1347 185
rect 1313 131 1347 135
rect 1313 51 1347 67
rect 1399 169 1433 185
rect 1399 101 1433 135
rect 1399 17 1433 67
rect 1485 169 1519 185
rect 1485 131 1519 135
rect 1485 51 1519 67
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
rect 1443 -17 1501 17
rect 1535 -17 1564 17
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
rect 1501 527 1535 561
rect 281 101 315 131
rect 281 97 315 101
rect 453 101 487 131
rect 453 97 487 101
rect 625 101 659 131
rect 625 97 659 101
rect 797 101 831 131
rect 797 97 831 101
rect 969 101 1003 131
rect 969 97 1003 101
rect 1141 101 1175 131
rect 1141 97 1175 101
rect 1313 101 1347 131
rect 1313 97 1347 101
rect 1485 101 1519 131
rect 1485 97 1519 101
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
rect 1501 -17 1535 17
<< metal1 >>
rect 0 570 1564 592
rect 0 518 20 570
rect 72 561 1492 570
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
rect 1351 527 1409 561
rect 1443 527 1492 561
rect 72 518 1492 527
rect 1544 518 1564 570
rect 0 496 1564 518
rect 275 140 1525 148
rect 275 131 572 140
rect 275 97 281 131
rect 315 97 453 131
rect 487 97 572 131
rect 275 88 572 97
rect 624 131 1124 140
rect 1176 131 1525 140
rect 624 97 625 131
rect 659 97 797 131
rect 831 97 969 131
rect 1003 97 1124 131
rect 1176 97 1313 131
rect 1347 97 1485 131
rect 1519 97 1525 131
rect 624 88 1124 97
rect 1176 88 1525 97
rect 275 80 1525 88
rect 0 17 1564 48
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
rect 1443 -17 1501 17
rect 1535 -17 1564 17
rect 0 -48 1564 -17
<< via1 >>
rect 20 561 72 570
rect 1492 561 1544 570
rect 20 527 29 561
rect 29 527 63 561
rect 63 527 72 561
rect 1492 527 1501 561
rect 1501 527 1535 561
rect 1535 527 1544 561
rect 20 518 72 527
rect 1492 518 1544 527
rect 572 88 624 140
rect 1124 131 1176 140
rect 1124 97 1141 131
rect 1141 97 1175 131
rect 1175 97 1176 131
rect 1124 88 1176 97
<< metal2 >>
rect 20 570 72 576
rect 14 518 20 544
rect 1492 570 1544 576
rect 72 518 78 544
rect 14 0 78 518
rect 566 140 630 544
rect 566 88 572 140
rect 624 88 630 140
rect 566 0 630 88
rect 1118 140 1182 544
rect 1118 88 1124 140
rect 1176 88 1182 140
rect 1118 0 1182 88
rect 1486 518 1492 544
rect 1544 518 1550 544
rect 1486 0 1550 518
<< labels >>
flabel locali 213 221 247 255 0 FreeSans 0 0 0 0 VG
port 2 nsew signal bidirectional
flabel locali 121 221 155 255 0 FreeSans 0 0 0 0 DROWSY
port 1 nsew signal input
flabel metal1 0 -48 1564 48 0 FreeSans 0 0 0 0 VVSS
port 7 nsew ground bidirectional
flabel metal1 0 496 20 592 0 FreeSans 0 0 0 0 VDD
port 3 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 0 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 0 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal2 566 0 630 544 0 FreeSans 0 0 0 0 VSS
port 6 nsew ground bidirectional
flabel metal2 1118 0 1182 544 0 FreeSans 0 0 0 0 VSS
port 6 nsew ground bidirectional
flabel metal2 14 0 78 544 0 FreeSans 0 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal2 1486 0 1550 544 0 FreeSans 0 0 0 0 VDD
port 3 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1564 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1564 544
string MASKHINTS_NPC 0 195 1564 269
string MASKHINTS_NSDM 0 -38 1564 203
string MASKHINTS_PSDM 0 271 1564 582
<< end >>
