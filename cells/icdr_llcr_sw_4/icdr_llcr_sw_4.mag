magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 3718 582
<< pwell >>
rect 0 -17 3680 203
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
<< pmoshvt >>
rect 326 309 356 497
rect 412 309 442 497
rect 498 309 528 497
rect 584 309 614 497
rect 670 309 700 497
rect 756 309 786 497
rect 842 309 872 497
rect 928 309 958 497
rect 1014 309 1044 497
rect 1100 309 1130 497
rect 1186 309 1216 497
rect 1272 309 1302 497
rect 1358 309 1388 497
rect 1444 309 1474 497
rect 1530 309 1560 497
rect 1616 309 1646 497
rect 1702 309 1732 497
rect 1788 309 1818 497
rect 1874 309 1904 497
rect 1960 309 1990 497
rect 2046 309 2076 497
rect 2132 309 2162 497
rect 2218 309 2248 497
rect 2304 309 2334 497
rect 2390 309 2420 497
rect 2476 309 2506 497
rect 2562 309 2592 497
rect 2648 309 2678 497
rect 2734 309 2764 497
rect 2820 309 2850 497
rect 2906 309 2936 497
rect 2992 309 3022 497
rect 3078 309 3108 497
rect 3164 309 3194 497
rect 3250 309 3280 497
rect 3336 309 3366 497
rect 3422 309 3452 497
rect 3508 309 3538 497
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
<< pdiff >>
rect 269 419 326 497
rect 269 385 281 419
rect 315 385 326 419
rect 269 351 326 385
rect 269 317 281 351
rect 315 317 326 351
rect 269 309 326 317
rect 356 487 412 497
rect 356 453 367 487
rect 401 453 412 487
rect 356 419 412 453
rect 356 385 367 419
rect 401 385 412 419
rect 356 351 412 385
rect 356 317 367 351
rect 401 317 412 351
rect 356 309 412 317
rect 442 419 498 497
rect 442 385 453 419
rect 487 385 498 419
rect 442 351 498 385
rect 442 317 453 351
rect 487 317 498 351
rect 442 309 498 317
rect 528 487 584 497
rect 528 453 539 487
rect 573 453 584 487
rect 528 419 584 453
rect 528 385 539 419
rect 573 385 584 419
rect 528 351 584 385
rect 528 317 539 351
rect 573 317 584 351
rect 528 309 584 317
rect 614 419 670 497
rect 614 385 625 419
rect 659 385 670 419
rect 614 351 670 385
rect 614 317 625 351
rect 659 317 670 351
rect 614 309 670 317
rect 700 487 756 497
rect 700 453 711 487
rect 745 453 756 487
rect 700 419 756 453
rect 700 385 711 419
rect 745 385 756 419
rect 700 351 756 385
rect 700 317 711 351
rect 745 317 756 351
rect 700 309 756 317
rect 786 419 842 497
rect 786 385 797 419
rect 831 385 842 419
rect 786 351 842 385
rect 786 317 797 351
rect 831 317 842 351
rect 786 309 842 317
rect 872 487 928 497
rect 872 453 883 487
rect 917 453 928 487
rect 872 419 928 453
rect 872 385 883 419
rect 917 385 928 419
rect 872 351 928 385
rect 872 317 883 351
rect 917 317 928 351
rect 872 309 928 317
rect 958 419 1014 497
rect 958 385 969 419
rect 1003 385 1014 419
rect 958 351 1014 385
rect 958 317 969 351
rect 1003 317 1014 351
rect 958 309 1014 317
rect 1044 487 1100 497
rect 1044 453 1055 487
rect 1089 453 1100 487
rect 1044 419 1100 453
rect 1044 385 1055 419
rect 1089 385 1100 419
rect 1044 351 1100 385
rect 1044 317 1055 351
rect 1089 317 1100 351
rect 1044 309 1100 317
rect 1130 419 1186 497
rect 1130 385 1141 419
rect 1175 385 1186 419
rect 1130 351 1186 385
rect 1130 317 1141 351
rect 1175 317 1186 351
rect 1130 309 1186 317
rect 1216 487 1272 497
rect 1216 453 1227 487
rect 1261 453 1272 487
rect 1216 419 1272 453
rect 1216 385 1227 419
rect 1261 385 1272 419
rect 1216 351 1272 385
rect 1216 317 1227 351
rect 1261 317 1272 351
rect 1216 309 1272 317
rect 1302 419 1358 497
rect 1302 385 1313 419
rect 1347 385 1358 419
rect 1302 351 1358 385
rect 1302 317 1313 351
rect 1347 317 1358 351
rect 1302 309 1358 317
rect 1388 487 1444 497
rect 1388 453 1399 487
rect 1433 453 1444 487
rect 1388 419 1444 453
rect 1388 385 1399 419
rect 1433 385 1444 419
rect 1388 351 1444 385
rect 1388 317 1399 351
rect 1433 317 1444 351
rect 1388 309 1444 317
rect 1474 419 1530 497
rect 1474 385 1485 419
rect 1519 385 1530 419
rect 1474 351 1530 385
rect 1474 317 1485 351
rect 1519 317 1530 351
rect 1474 309 1530 317
rect 1560 487 1616 497
rect 1560 453 1571 487
rect 1605 453 1616 487
rect 1560 419 1616 453
rect 1560 385 1571 419
rect 1605 385 1616 419
rect 1560 351 1616 385
rect 1560 317 1571 351
rect 1605 317 1616 351
rect 1560 309 1616 317
rect 1646 419 1702 497
rect 1646 385 1657 419
rect 1691 385 1702 419
rect 1646 351 1702 385
rect 1646 317 1657 351
rect 1691 317 1702 351
rect 1646 309 1702 317
rect 1732 487 1788 497
rect 1732 453 1743 487
rect 1777 453 1788 487
rect 1732 419 1788 453
rect 1732 385 1743 419
rect 1777 385 1788 419
rect 1732 351 1788 385
rect 1732 317 1743 351
rect 1777 317 1788 351
rect 1732 309 1788 317
rect 1818 419 1874 497
rect 1818 385 1829 419
rect 1863 385 1874 419
rect 1818 351 1874 385
rect 1818 317 1829 351
rect 1863 317 1874 351
rect 1818 309 1874 317
rect 1904 487 1960 497
rect 1904 453 1915 487
rect 1949 453 1960 487
rect 1904 419 1960 453
rect 1904 385 1915 419
rect 1949 385 1960 419
rect 1904 351 1960 385
rect 1904 317 1915 351
rect 1949 317 1960 351
rect 1904 309 1960 317
rect 1990 419 2046 497
rect 1990 385 2001 419
rect 2035 385 2046 419
rect 1990 351 2046 385
rect 1990 317 2001 351
rect 2035 317 2046 351
rect 1990 309 2046 317
rect 2076 487 2132 497
rect 2076 453 2087 487
rect 2121 453 2132 487
rect 2076 419 2132 453
rect 2076 385 2087 419
rect 2121 385 2132 419
rect 2076 351 2132 385
rect 2076 317 2087 351
rect 2121 317 2132 351
rect 2076 309 2132 317
rect 2162 419 2218 497
rect 2162 385 2173 419
rect 2207 385 2218 419
rect 2162 351 2218 385
rect 2162 317 2173 351
rect 2207 317 2218 351
rect 2162 309 2218 317
rect 2248 487 2304 497
rect 2248 453 2259 487
rect 2293 453 2304 487
rect 2248 419 2304 453
rect 2248 385 2259 419
rect 2293 385 2304 419
rect 2248 351 2304 385
rect 2248 317 2259 351
rect 2293 317 2304 351
rect 2248 309 2304 317
rect 2334 419 2390 497
rect 2334 385 2345 419
rect 2379 385 2390 419
rect 2334 351 2390 385
rect 2334 317 2345 351
rect 2379 317 2390 351
rect 2334 309 2390 317
rect 2420 487 2476 497
rect 2420 453 2431 487
rect 2465 453 2476 487
rect 2420 419 2476 453
rect 2420 385 2431 419
rect 2465 385 2476 419
rect 2420 351 2476 385
rect 2420 317 2431 351
rect 2465 317 2476 351
rect 2420 309 2476 317
rect 2506 419 2562 497
rect 2506 385 2517 419
rect 2551 385 2562 419
rect 2506 351 2562 385
rect 2506 317 2517 351
rect 2551 317 2562 351
rect 2506 309 2562 317
rect 2592 487 2648 497
rect 2592 453 2603 487
rect 2637 453 2648 487
rect 2592 419 2648 453
rect 2592 385 2603 419
rect 2637 385 2648 419
rect 2592 351 2648 385
rect 2592 317 2603 351
rect 2637 317 2648 351
rect 2592 309 2648 317
rect 2678 419 2734 497
rect 2678 385 2689 419
rect 2723 385 2734 419
rect 2678 351 2734 385
rect 2678 317 2689 351
rect 2723 317 2734 351
rect 2678 309 2734 317
rect 2764 487 2820 497
rect 2764 453 2775 487
rect 2809 453 2820 487
rect 2764 419 2820 453
rect 2764 385 2775 419
rect 2809 385 2820 419
rect 2764 351 2820 385
rect 2764 317 2775 351
rect 2809 317 2820 351
rect 2764 309 2820 317
rect 2850 419 2906 497
rect 2850 385 2861 419
rect 2895 385 2906 419
rect 2850 351 2906 385
rect 2850 317 2861 351
rect 2895 317 2906 351
rect 2850 309 2906 317
rect 2936 487 2992 497
rect 2936 453 2947 487
rect 2981 453 2992 487
rect 2936 419 2992 453
rect 2936 385 2947 419
rect 2981 385 2992 419
rect 2936 351 2992 385
rect 2936 317 2947 351
rect 2981 317 2992 351
rect 2936 309 2992 317
rect 3022 419 3078 497
rect 3022 385 3033 419
rect 3067 385 3078 419
rect 3022 351 3078 385
rect 3022 317 3033 351
rect 3067 317 3078 351
rect 3022 309 3078 317
rect 3108 487 3164 497
rect 3108 453 3119 487
rect 3153 453 3164 487
rect 3108 419 3164 453
rect 3108 385 3119 419
rect 3153 385 3164 419
rect 3108 351 3164 385
rect 3108 317 3119 351
rect 3153 317 3164 351
rect 3108 309 3164 317
rect 3194 419 3250 497
rect 3194 385 3205 419
rect 3239 385 3250 419
rect 3194 351 3250 385
rect 3194 317 3205 351
rect 3239 317 3250 351
rect 3194 309 3250 317
rect 3280 487 3336 497
rect 3280 453 3291 487
rect 3325 453 3336 487
rect 3280 419 3336 453
rect 3280 385 3291 419
rect 3325 385 3336 419
rect 3280 351 3336 385
rect 3280 317 3291 351
rect 3325 317 3336 351
rect 3280 309 3336 317
rect 3366 419 3422 497
rect 3366 385 3377 419
rect 3411 385 3422 419
rect 3366 351 3422 385
rect 3366 317 3377 351
rect 3411 317 3422 351
rect 3366 309 3422 317
rect 3452 487 3508 497
rect 3452 453 3463 487
rect 3497 453 3508 487
rect 3452 419 3508 453
rect 3452 385 3463 419
rect 3497 385 3508 419
rect 3452 351 3508 385
rect 3452 317 3463 351
rect 3497 317 3508 351
rect 3452 309 3508 317
rect 3538 419 3595 497
rect 3538 385 3549 419
rect 3583 385 3595 419
rect 3538 351 3595 385
rect 3538 317 3549 351
rect 3583 317 3595 351
rect 3538 309 3595 317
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
<< pdiffc >>
rect 281 385 315 419
rect 281 317 315 351
rect 367 453 401 487
rect 367 385 401 419
rect 367 317 401 351
rect 453 385 487 419
rect 453 317 487 351
rect 539 453 573 487
rect 539 385 573 419
rect 539 317 573 351
rect 625 385 659 419
rect 625 317 659 351
rect 711 453 745 487
rect 711 385 745 419
rect 711 317 745 351
rect 797 385 831 419
rect 797 317 831 351
rect 883 453 917 487
rect 883 385 917 419
rect 883 317 917 351
rect 969 385 1003 419
rect 969 317 1003 351
rect 1055 453 1089 487
rect 1055 385 1089 419
rect 1055 317 1089 351
rect 1141 385 1175 419
rect 1141 317 1175 351
rect 1227 453 1261 487
rect 1227 385 1261 419
rect 1227 317 1261 351
rect 1313 385 1347 419
rect 1313 317 1347 351
rect 1399 453 1433 487
rect 1399 385 1433 419
rect 1399 317 1433 351
rect 1485 385 1519 419
rect 1485 317 1519 351
rect 1571 453 1605 487
rect 1571 385 1605 419
rect 1571 317 1605 351
rect 1657 385 1691 419
rect 1657 317 1691 351
rect 1743 453 1777 487
rect 1743 385 1777 419
rect 1743 317 1777 351
rect 1829 385 1863 419
rect 1829 317 1863 351
rect 1915 453 1949 487
rect 1915 385 1949 419
rect 1915 317 1949 351
rect 2001 385 2035 419
rect 2001 317 2035 351
rect 2087 453 2121 487
rect 2087 385 2121 419
rect 2087 317 2121 351
rect 2173 385 2207 419
rect 2173 317 2207 351
rect 2259 453 2293 487
rect 2259 385 2293 419
rect 2259 317 2293 351
rect 2345 385 2379 419
rect 2345 317 2379 351
rect 2431 453 2465 487
rect 2431 385 2465 419
rect 2431 317 2465 351
rect 2517 385 2551 419
rect 2517 317 2551 351
rect 2603 453 2637 487
rect 2603 385 2637 419
rect 2603 317 2637 351
rect 2689 385 2723 419
rect 2689 317 2723 351
rect 2775 453 2809 487
rect 2775 385 2809 419
rect 2775 317 2809 351
rect 2861 385 2895 419
rect 2861 317 2895 351
rect 2947 453 2981 487
rect 2947 385 2981 419
rect 2947 317 2981 351
rect 3033 385 3067 419
rect 3033 317 3067 351
rect 3119 453 3153 487
rect 3119 385 3153 419
rect 3119 317 3153 351
rect 3205 385 3239 419
rect 3205 317 3239 351
rect 3291 453 3325 487
rect 3291 385 3325 419
rect 3291 317 3325 351
rect 3377 385 3411 419
rect 3377 317 3411 351
rect 3463 453 3497 487
rect 3463 385 3497 419
rect 3463 317 3497 351
rect 3549 385 3583 419
rect 3549 317 3583 351
<< poly >>
rect 326 497 356 523
rect 412 497 442 523
rect 498 497 528 523
rect 584 497 614 523
rect 670 497 700 523
rect 756 497 786 523
rect 842 497 872 523
rect 928 497 958 523
rect 1014 497 1044 523
rect 1100 497 1130 523
rect 1186 497 1216 523
rect 1272 497 1302 523
rect 1358 497 1388 523
rect 1444 497 1474 523
rect 1530 497 1560 523
rect 1616 497 1646 523
rect 1702 497 1732 523
rect 1788 497 1818 523
rect 1874 497 1904 523
rect 1960 497 1990 523
rect 2046 497 2076 523
rect 2132 497 2162 523
rect 2218 497 2248 523
rect 2304 497 2334 523
rect 2390 497 2420 523
rect 2476 497 2506 523
rect 2562 497 2592 523
rect 2648 497 2678 523
rect 2734 497 2764 523
rect 2820 497 2850 523
rect 2906 497 2936 523
rect 2992 497 3022 523
rect 3078 497 3108 523
rect 3164 497 3194 523
rect 3250 497 3280 523
rect 3336 497 3366 523
rect 3422 497 3452 523
rect 3508 497 3538 523
rect 326 294 356 309
rect 412 294 442 309
rect 498 294 528 309
rect 584 294 614 309
rect 670 294 700 309
rect 756 294 786 309
rect 842 294 872 309
rect 928 294 958 309
rect 1014 294 1044 309
rect 1100 294 1130 309
rect 1186 294 1216 309
rect 1272 294 1302 309
rect 1358 294 1388 309
rect 1444 294 1474 309
rect 1530 294 1560 309
rect 1616 294 1646 309
rect 1702 294 1732 309
rect 1788 294 1818 309
rect 1874 294 1904 309
rect 1960 294 1990 309
rect 2046 294 2076 309
rect 2132 294 2162 309
rect 2218 294 2248 309
rect 2304 294 2334 309
rect 2390 294 2420 309
rect 2476 294 2506 309
rect 2562 294 2592 309
rect 2648 294 2678 309
rect 2734 294 2764 309
rect 2820 294 2850 309
rect 2906 294 2936 309
rect 2992 294 3022 309
rect 3078 294 3108 309
rect 3164 294 3194 309
rect 3250 294 3280 309
rect 3336 294 3366 309
rect 3422 294 3452 309
rect 3508 294 3538 309
rect 85 249 139 265
rect 85 215 95 249
rect 129 215 139 249
rect 85 199 139 215
rect 203 249 257 265
rect 326 264 3538 294
rect 203 215 213 249
rect 247 222 257 249
rect 1690 249 1744 264
rect 247 215 1474 222
rect 203 199 1474 215
rect 1690 215 1700 249
rect 1734 215 1744 249
rect 1690 199 1744 215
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
rect 1700 215 1734 249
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
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2973 561
rect 3007 527 3065 561
rect 3099 527 3157 561
rect 3191 527 3249 561
rect 3283 527 3341 561
rect 3375 527 3433 561
rect 3467 527 3525 561
rect 3559 527 3617 561
rect 3651 527 3680 561
rect 367 487 401 527
rect 281 419 315 435
rect 281 351 315 385
rect 281 301 315 317
rect 367 419 401 453
rect 539 487 573 527
rect 367 351 401 385
rect 367 301 401 317
rect 453 419 487 435
rect 453 351 487 385
rect 453 301 487 317
rect 539 419 573 453
rect 711 487 745 527
rect 539 351 573 385
rect 539 301 573 317
rect 625 419 659 435
rect 625 351 659 385
rect 625 301 659 317
rect 711 419 745 453
rect 883 487 917 527
rect 711 351 745 385
rect 711 301 745 317
rect 797 419 831 435
rect 797 351 831 385
rect 797 301 831 317
rect 883 419 917 453
rect 1055 487 1089 527
rect 883 351 917 385
rect 883 301 917 317
rect 969 419 1003 435
rect 969 351 1003 385
rect 969 301 1003 317
rect 1055 419 1089 453
rect 1227 487 1261 527
rect 1055 351 1089 385
rect 1055 301 1089 317
rect 1141 419 1175 435
rect 1141 351 1175 385
rect 1141 301 1175 317
rect 1227 419 1261 453
rect 1399 487 1433 527
rect 1227 351 1261 385
rect 1227 301 1261 317
rect 1313 419 1347 435
rect 1313 351 1347 385
rect 1313 301 1347 317
rect 1399 419 1433 453
rect 1571 487 1605 527
rect 1399 351 1433 385
rect 1399 301 1433 317
rect 1485 419 1519 435
rect 1485 351 1519 385
rect 1485 301 1519 317
rect 1571 419 1605 453
rect 1743 487 1777 527
rect 1571 351 1605 385
rect 1571 301 1605 317
rect 1657 419 1691 435
rect 1657 351 1691 385
rect 1657 301 1691 317
rect 1743 419 1777 453
rect 1915 487 1949 527
rect 1743 351 1777 385
rect 1743 301 1777 317
rect 1829 419 1863 435
rect 1829 351 1863 385
rect 1829 301 1863 317
rect 1915 419 1949 453
rect 2087 487 2121 527
rect 1915 351 1949 385
rect 1915 301 1949 317
rect 2001 419 2035 435
rect 2001 351 2035 385
rect 2001 301 2035 317
rect 2087 419 2121 453
rect 2259 487 2293 527
rect 2087 351 2121 385
rect 2087 301 2121 317
rect 2173 419 2207 435
rect 2173 351 2207 385
rect 2173 301 2207 317
rect 2259 419 2293 453
rect 2431 487 2465 527
rect 2259 351 2293 385
rect 2259 301 2293 317
rect 2345 419 2379 435
rect 2345 351 2379 385
rect 2345 301 2379 317
rect 2431 419 2465 453
rect 2603 487 2637 527
rect 2431 351 2465 385
rect 2431 301 2465 317
rect 2517 419 2551 435
rect 2517 351 2551 385
rect 2517 301 2551 317
rect 2603 419 2637 453
rect 2775 487 2809 527
rect 2603 351 2637 385
rect 2603 301 2637 317
rect 2689 419 2723 435
rect 2689 351 2723 385
rect 2689 301 2723 317
rect 2775 419 2809 453
rect 2947 487 2981 527
rect 2775 351 2809 385
rect 2775 301 2809 317
rect 2861 419 2895 435
rect 2861 351 2895 385
rect 2861 301 2895 317
rect 2947 419 2981 453
rect 3119 487 3153 527
rect 2947 351 2981 385
rect 2947 301 2981 317
rect 3033 419 3067 435
rect 3033 351 3067 385
rect 3033 301 3067 317
rect 3119 419 3153 453
rect 3291 487 3325 527
rect 3119 351 3153 385
rect 3119 301 3153 317
rect 3205 419 3239 435
rect 3205 351 3239 385
rect 3205 301 3239 317
rect 3291 419 3325 453
rect 3463 487 3497 527
rect 3291 351 3325 385
rect 3291 301 3325 317
rect 3377 419 3411 435
rect 3377 351 3411 385
rect 3377 301 3411 317
rect 3463 419 3497 453
rect 3463 351 3497 385
rect 3463 301 3497 317
rect 3549 419 3583 435
rect 3549 351 3583 385
rect 3549 301 3583 317
rect 79 249 155 255
rect 79 215 95 249
rect 129 215 155 249
rect 213 249 247 265
rect 1684 249 1750 255
rect 1684 215 1700 249
rect 1734 215 1750 249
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
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3680 17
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
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
rect 2513 527 2547 561
rect 2605 527 2639 561
rect 2697 527 2731 561
rect 2789 527 2823 561
rect 2881 527 2915 561
rect 2973 527 3007 561
rect 3065 527 3099 561
rect 3157 527 3191 561
rect 3249 527 3283 561
rect 3341 527 3375 561
rect 3433 527 3467 561
rect 3525 527 3559 561
rect 3617 527 3651 561
rect 281 385 315 419
rect 453 385 487 419
rect 625 385 659 419
rect 797 385 831 419
rect 969 385 1003 419
rect 1141 385 1175 419
rect 1313 385 1347 419
rect 1485 385 1519 419
rect 1657 385 1691 419
rect 1829 385 1863 419
rect 2001 385 2035 419
rect 2173 385 2207 419
rect 2345 385 2379 419
rect 2517 385 2551 419
rect 2689 385 2723 419
rect 2861 385 2895 419
rect 3033 385 3067 419
rect 3205 385 3239 419
rect 3377 385 3411 419
rect 3549 385 3583 419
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
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
rect 2789 -17 2823 17
rect 2881 -17 2915 17
rect 2973 -17 3007 17
rect 3065 -17 3099 17
rect 3157 -17 3191 17
rect 3249 -17 3283 17
rect 3341 -17 3375 17
rect 3433 -17 3467 17
rect 3525 -17 3559 17
rect 3617 -17 3651 17
<< metal1 >>
rect 0 561 3680 592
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
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2973 561
rect 3007 527 3065 561
rect 3099 527 3157 561
rect 3191 527 3249 561
rect 3283 527 3341 561
rect 3375 527 3433 561
rect 3467 527 3525 561
rect 3559 527 3617 561
rect 3651 527 3680 561
rect 0 496 3680 527
rect 2044 432 2096 434
rect 3056 432 3108 434
rect 275 428 3589 432
rect 275 419 2044 428
rect 275 385 281 419
rect 315 385 453 419
rect 487 385 625 419
rect 659 385 797 419
rect 831 385 969 419
rect 1003 385 1141 419
rect 1175 385 1313 419
rect 1347 385 1485 419
rect 1519 385 1657 419
rect 1691 385 1829 419
rect 1863 385 2001 419
rect 2035 385 2044 419
rect 275 376 2044 385
rect 2096 419 3056 428
rect 3108 419 3589 428
rect 2096 385 2173 419
rect 2207 385 2345 419
rect 2379 385 2517 419
rect 2551 385 2689 419
rect 2723 385 2861 419
rect 2895 385 3033 419
rect 3108 385 3205 419
rect 3239 385 3377 419
rect 3411 385 3549 419
rect 3583 385 3589 419
rect 2096 376 3056 385
rect 3108 376 3589 385
rect 275 372 3589 376
rect 2044 370 2096 372
rect 3056 370 3108 372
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
rect 0 17 3680 48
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
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3680 17
rect 0 -48 3680 -17
<< via1 >>
rect 2044 376 2096 428
rect 3056 419 3108 428
rect 3056 385 3067 419
rect 3067 385 3108 419
rect 3056 376 3108 385
rect 572 88 624 140
rect 1124 131 1176 140
rect 1124 97 1141 131
rect 1141 97 1175 131
rect 1175 97 1176 131
rect 1124 88 1176 97
<< metal2 >>
rect 566 140 630 544
rect 566 88 572 140
rect 624 88 630 140
rect 566 0 630 88
rect 1118 140 1182 544
rect 1118 88 1124 140
rect 1176 88 1182 140
rect 1118 0 1182 88
rect 2038 428 2102 544
rect 2038 376 2044 428
rect 2096 376 2102 428
rect 2038 0 2102 376
rect 3050 428 3114 544
rect 3050 376 3056 428
rect 3108 376 3114 428
rect 3050 0 3114 376
<< labels >>
flabel locali 213 221 247 255 0 FreeSans 0 0 0 0 VG
port 3 nsew signal bidirectional
flabel locali 121 221 155 255 0 FreeSans 0 0 0 0 DROWSY
port 1 nsew signal input
flabel locali 1685 221 1719 255 0 FreeSans 0 0 0 0 SLEEPB
port 2 nsew signal input
flabel metal1 0 -48 3680 48 0 FreeSans 0 0 0 0 VVSS
port 9 nsew ground bidirectional
flabel metal1 0 496 3680 592 0 FreeSans 0 0 0 0 VVDD
port 8 nsew power bidirectional
flabel nwell 29 527 63 561 0 FreeSans 0 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 0 0 0 0 VNB
port 5 nsew ground bidirectional
flabel metal2 566 0 630 544 0 FreeSans 0 0 0 0 VSS
port 7 nsew ground bidirectional
flabel metal2 1118 0 1182 544 0 FreeSans 0 0 0 0 VSS
port 7 nsew ground bidirectional
flabel metal2 2038 0 2102 544 0 FreeSans 0 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal2 3050 0 3114 544 0 FreeSans 0 0 0 0 VDD
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 3680 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 3680 544
string MASKHINTS_NPC 0 195 3680 269
string MASKHINTS_NSDM 0 -38 3680 203
string MASKHINTS_PSDM 0 271 3680 582
<< end >>
