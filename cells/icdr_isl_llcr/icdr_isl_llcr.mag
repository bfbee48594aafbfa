magic
tech sky130A
magscale 1 2
timestamp 0
<< viali >>
rect 12032 323 12066 357
rect 284 218 318 252
rect 397 211 431 245
rect 1884 218 1918 252
rect 4097 218 4131 252
rect 4327 218 4361 252
rect 4465 218 4499 252
rect 4695 218 4729 252
rect 4833 218 4867 252
rect 5063 218 5097 252
rect 5201 218 5235 252
rect 5431 218 5465 252
rect 5569 218 5603 252
rect 5799 218 5833 252
rect 5937 218 5971 252
rect 6167 218 6201 252
rect 6305 218 6339 252
rect 6535 218 6569 252
rect 6673 218 6707 252
rect 6903 218 6937 252
rect 7041 218 7075 252
rect 7271 218 7305 252
rect 7409 218 7443 252
rect 7639 218 7673 252
rect 7777 218 7811 252
rect 8007 218 8041 252
rect 8145 218 8179 252
rect 8375 218 8409 252
rect 8513 218 8547 252
rect 8743 218 8777 252
rect 8881 218 8915 252
rect 9111 218 9145 252
rect 9433 218 9467 252
rect 9663 218 9697 252
rect 9801 218 9835 252
rect 10031 218 10065 252
rect 10169 218 10203 252
rect 10399 218 10433 252
rect 10537 218 10571 252
rect 10767 218 10801 252
rect 10905 218 10939 252
rect 11135 218 11169 252
rect 11273 218 11307 252
rect 11503 218 11537 252
rect 11644 221 11678 255
rect 11756 221 11790 255
rect 11920 221 11954 255
rect 4251 103 4285 137
rect 4619 103 4653 137
rect 4987 103 5021 137
rect 5355 103 5389 137
rect 5723 103 5757 137
rect 6091 103 6125 137
rect 6459 103 6493 137
rect 6827 103 6861 137
rect 7195 103 7229 137
rect 7563 103 7597 137
rect 7931 103 7965 137
rect 8299 103 8333 137
rect 8667 103 8701 137
rect 9035 103 9069 137
rect 9587 103 9621 137
rect 9955 103 9989 137
rect 10323 103 10357 137
rect 10691 103 10725 137
rect 11059 103 11093 137
rect 11427 103 11461 137
<< metal1 >>
rect 0 496 184 592
rect 12020 357 12078 369
rect 12020 330 12032 357
rect 4542 302 4726 330
rect 272 252 330 264
rect 272 218 284 252
rect 318 218 330 252
rect 272 206 330 218
rect 385 245 443 257
rect 385 211 397 245
rect 431 211 443 245
rect 385 199 443 211
rect 1872 252 1930 264
rect 1872 218 1884 252
rect 1918 218 1930 252
rect 1872 206 1930 218
rect 4088 261 4140 267
rect 4088 203 4140 209
rect 4315 252 4373 264
rect 4315 218 4327 252
rect 4361 218 4373 252
rect 4315 206 4373 218
rect 4456 261 4508 267
rect 4456 203 4508 209
rect 4239 137 4297 149
rect 4239 103 4251 137
rect 4285 134 4297 137
rect 4542 134 4570 302
rect 4698 264 4726 302
rect 4910 302 5094 330
rect 4683 252 4741 264
rect 4683 218 4695 252
rect 4729 218 4741 252
rect 4683 206 4741 218
rect 4824 261 4876 267
rect 4824 203 4876 209
rect 4285 106 4570 134
rect 4607 137 4665 149
rect 4285 103 4297 106
rect 4239 91 4297 103
rect 4607 103 4619 137
rect 4653 134 4665 137
rect 4910 134 4938 302
rect 5066 264 5094 302
rect 5278 302 5462 330
rect 5051 252 5109 264
rect 5051 218 5063 252
rect 5097 218 5109 252
rect 5051 206 5109 218
rect 5192 261 5244 267
rect 5192 203 5244 209
rect 4653 106 4938 134
rect 4975 137 5033 149
rect 4653 103 4665 106
rect 4607 91 4665 103
rect 4975 103 4987 137
rect 5021 134 5033 137
rect 5278 134 5306 302
rect 5434 264 5462 302
rect 5646 302 5830 330
rect 5419 252 5477 264
rect 5419 218 5431 252
rect 5465 218 5477 252
rect 5419 206 5477 218
rect 5560 261 5612 267
rect 5560 203 5612 209
rect 5021 106 5306 134
rect 5343 137 5401 149
rect 5021 103 5033 106
rect 4975 91 5033 103
rect 5343 103 5355 137
rect 5389 134 5401 137
rect 5646 134 5674 302
rect 5802 264 5830 302
rect 6014 302 6198 330
rect 5787 252 5845 264
rect 5787 218 5799 252
rect 5833 218 5845 252
rect 5787 206 5845 218
rect 5928 261 5980 267
rect 5928 203 5980 209
rect 5389 106 5674 134
rect 5711 137 5769 149
rect 5389 103 5401 106
rect 5343 91 5401 103
rect 5711 103 5723 137
rect 5757 134 5769 137
rect 6014 134 6042 302
rect 6170 264 6198 302
rect 6382 302 6566 330
rect 6155 252 6213 264
rect 6155 218 6167 252
rect 6201 218 6213 252
rect 6155 206 6213 218
rect 6296 261 6348 267
rect 6296 203 6348 209
rect 5757 106 6042 134
rect 6079 137 6137 149
rect 5757 103 5769 106
rect 5711 91 5769 103
rect 6079 103 6091 137
rect 6125 134 6137 137
rect 6382 134 6410 302
rect 6538 264 6566 302
rect 6750 302 6934 330
rect 6523 252 6581 264
rect 6523 218 6535 252
rect 6569 218 6581 252
rect 6523 206 6581 218
rect 6664 261 6716 267
rect 6664 203 6716 209
rect 6125 106 6410 134
rect 6447 137 6505 149
rect 6125 103 6137 106
rect 6079 91 6137 103
rect 6447 103 6459 137
rect 6493 134 6505 137
rect 6750 134 6778 302
rect 6906 264 6934 302
rect 7118 302 7302 330
rect 6891 252 6949 264
rect 6891 218 6903 252
rect 6937 218 6949 252
rect 6891 206 6949 218
rect 7032 261 7084 267
rect 7032 203 7084 209
rect 6493 106 6778 134
rect 6815 137 6873 149
rect 6493 103 6505 106
rect 6447 91 6505 103
rect 6815 103 6827 137
rect 6861 134 6873 137
rect 7118 134 7146 302
rect 7274 264 7302 302
rect 7486 302 7670 330
rect 7259 252 7317 264
rect 7259 218 7271 252
rect 7305 218 7317 252
rect 7259 206 7317 218
rect 7400 261 7452 267
rect 7400 203 7452 209
rect 6861 106 7146 134
rect 7183 137 7241 149
rect 6861 103 6873 106
rect 6815 91 6873 103
rect 7183 103 7195 137
rect 7229 134 7241 137
rect 7486 134 7514 302
rect 7642 264 7670 302
rect 7854 302 8038 330
rect 7627 252 7685 264
rect 7627 218 7639 252
rect 7673 218 7685 252
rect 7627 206 7685 218
rect 7768 261 7820 267
rect 7768 203 7820 209
rect 7229 106 7514 134
rect 7551 137 7609 149
rect 7229 103 7241 106
rect 7183 91 7241 103
rect 7551 103 7563 137
rect 7597 134 7609 137
rect 7854 134 7882 302
rect 8010 264 8038 302
rect 8222 302 8406 330
rect 7995 252 8053 264
rect 7995 218 8007 252
rect 8041 218 8053 252
rect 7995 206 8053 218
rect 8136 261 8188 267
rect 8136 203 8188 209
rect 7597 106 7882 134
rect 7919 137 7977 149
rect 7597 103 7609 106
rect 7551 91 7609 103
rect 7919 103 7931 137
rect 7965 134 7977 137
rect 8222 134 8250 302
rect 8378 264 8406 302
rect 8590 302 8774 330
rect 8363 252 8421 264
rect 8363 218 8375 252
rect 8409 218 8421 252
rect 8363 206 8421 218
rect 8504 261 8556 267
rect 8504 203 8556 209
rect 7965 106 8250 134
rect 8287 137 8345 149
rect 7965 103 7977 106
rect 7919 91 7977 103
rect 8287 103 8299 137
rect 8333 134 8345 137
rect 8590 134 8618 302
rect 8746 264 8774 302
rect 8958 302 9142 330
rect 8731 252 8789 264
rect 8731 218 8743 252
rect 8777 218 8789 252
rect 8731 206 8789 218
rect 8872 261 8924 267
rect 8872 203 8924 209
rect 8333 106 8618 134
rect 8655 137 8713 149
rect 8333 103 8345 106
rect 8287 91 8345 103
rect 8655 103 8667 137
rect 8701 134 8713 137
rect 8958 134 8986 302
rect 9114 264 9142 302
rect 9240 302 9694 330
rect 9099 252 9157 264
rect 9099 218 9111 252
rect 9145 218 9157 252
rect 9099 206 9157 218
rect 8701 106 8986 134
rect 9023 137 9081 149
rect 8701 103 8713 106
rect 8655 91 8713 103
rect 9023 103 9035 137
rect 9069 134 9081 137
rect 9240 134 9268 302
rect 9424 261 9476 267
rect 9666 264 9694 302
rect 9878 302 10062 330
rect 9424 203 9476 209
rect 9651 252 9709 264
rect 9651 218 9663 252
rect 9697 218 9709 252
rect 9651 206 9709 218
rect 9792 261 9844 267
rect 9792 203 9844 209
rect 9069 106 9268 134
rect 9575 137 9633 149
rect 9069 103 9081 106
rect 9023 91 9081 103
rect 9575 103 9587 137
rect 9621 134 9633 137
rect 9878 134 9906 302
rect 10034 264 10062 302
rect 10402 302 11534 330
rect 10019 252 10077 264
rect 10019 218 10031 252
rect 10065 218 10077 252
rect 10019 206 10077 218
rect 10160 261 10212 267
rect 10402 264 10430 302
rect 10160 203 10212 209
rect 10387 252 10445 264
rect 10387 218 10399 252
rect 10433 218 10445 252
rect 10387 206 10445 218
rect 10528 261 10580 267
rect 10770 264 10798 302
rect 10528 203 10580 209
rect 10755 252 10813 264
rect 10755 218 10767 252
rect 10801 218 10813 252
rect 10755 206 10813 218
rect 10896 261 10948 267
rect 11138 264 11166 302
rect 10896 203 10948 209
rect 11123 252 11181 264
rect 11123 218 11135 252
rect 11169 218 11181 252
rect 11123 206 11181 218
rect 11264 261 11316 267
rect 11506 264 11534 302
rect 11647 323 12032 330
rect 12066 323 12078 357
rect 11647 302 12078 323
rect 11647 267 11675 302
rect 11264 203 11316 209
rect 11491 252 11549 264
rect 11491 218 11503 252
rect 11537 218 11549 252
rect 11491 206 11549 218
rect 11632 255 11690 267
rect 11632 221 11644 255
rect 11678 221 11690 255
rect 11632 209 11690 221
rect 11744 255 11966 267
rect 11744 221 11756 255
rect 11790 221 11920 255
rect 11954 221 11966 255
rect 11744 209 11966 221
rect 9621 106 9906 134
rect 9943 137 10001 149
rect 9621 103 9633 106
rect 9575 91 9633 103
rect 9943 103 9955 137
rect 9989 103 10001 137
rect 9943 91 10001 103
rect 10311 137 10369 149
rect 10311 103 10323 137
rect 10357 103 10369 137
rect 10311 91 10369 103
rect 10679 137 10737 149
rect 10679 103 10691 137
rect 10725 103 10737 137
rect 10679 91 10737 103
rect 11047 137 11105 149
rect 11047 103 11059 137
rect 11093 103 11105 137
rect 11047 91 11105 103
rect 11415 137 11473 149
rect 11415 103 11427 137
rect 11461 103 11473 137
rect 11415 91 11473 103
rect 0 -48 184 48
<< via1 >>
rect 4088 252 4140 261
rect 4088 218 4097 252
rect 4097 218 4131 252
rect 4131 218 4140 252
rect 4088 209 4140 218
rect 4456 252 4508 261
rect 4456 218 4465 252
rect 4465 218 4499 252
rect 4499 218 4508 252
rect 4456 209 4508 218
rect 4824 252 4876 261
rect 4824 218 4833 252
rect 4833 218 4867 252
rect 4867 218 4876 252
rect 4824 209 4876 218
rect 5192 252 5244 261
rect 5192 218 5201 252
rect 5201 218 5235 252
rect 5235 218 5244 252
rect 5192 209 5244 218
rect 5560 252 5612 261
rect 5560 218 5569 252
rect 5569 218 5603 252
rect 5603 218 5612 252
rect 5560 209 5612 218
rect 5928 252 5980 261
rect 5928 218 5937 252
rect 5937 218 5971 252
rect 5971 218 5980 252
rect 5928 209 5980 218
rect 6296 252 6348 261
rect 6296 218 6305 252
rect 6305 218 6339 252
rect 6339 218 6348 252
rect 6296 209 6348 218
rect 6664 252 6716 261
rect 6664 218 6673 252
rect 6673 218 6707 252
rect 6707 218 6716 252
rect 6664 209 6716 218
rect 7032 252 7084 261
rect 7032 218 7041 252
rect 7041 218 7075 252
rect 7075 218 7084 252
rect 7032 209 7084 218
rect 7400 252 7452 261
rect 7400 218 7409 252
rect 7409 218 7443 252
rect 7443 218 7452 252
rect 7400 209 7452 218
rect 7768 252 7820 261
rect 7768 218 7777 252
rect 7777 218 7811 252
rect 7811 218 7820 252
rect 7768 209 7820 218
rect 8136 252 8188 261
rect 8136 218 8145 252
rect 8145 218 8179 252
rect 8179 218 8188 252
rect 8136 209 8188 218
rect 8504 252 8556 261
rect 8504 218 8513 252
rect 8513 218 8547 252
rect 8547 218 8556 252
rect 8504 209 8556 218
rect 8872 252 8924 261
rect 8872 218 8881 252
rect 8881 218 8915 252
rect 8915 218 8924 252
rect 8872 209 8924 218
rect 9424 252 9476 261
rect 9424 218 9433 252
rect 9433 218 9467 252
rect 9467 218 9476 252
rect 9424 209 9476 218
rect 9792 252 9844 261
rect 9792 218 9801 252
rect 9801 218 9835 252
rect 9835 218 9844 252
rect 9792 209 9844 218
rect 10160 252 10212 261
rect 10160 218 10169 252
rect 10169 218 10203 252
rect 10203 218 10212 252
rect 10160 209 10212 218
rect 10528 252 10580 261
rect 10528 218 10537 252
rect 10537 218 10571 252
rect 10571 218 10580 252
rect 10528 209 10580 218
rect 10896 252 10948 261
rect 10896 218 10905 252
rect 10905 218 10939 252
rect 10939 218 10948 252
rect 10896 209 10948 218
rect 11264 252 11316 261
rect 11264 218 11273 252
rect 11273 218 11307 252
rect 11307 218 11316 252
rect 11264 209 11316 218
<< metal2 >>
rect 18 488 74 497
rect 18 423 74 432
rect 2226 488 2282 497
rect 2226 423 2282 432
rect 3238 488 3294 497
rect 3238 423 3294 432
rect 3882 488 3938 497
rect 3882 423 3938 432
rect 9218 488 9274 497
rect 9218 423 9274 432
rect 12162 488 12218 497
rect 12162 423 12218 432
rect 4088 261 4140 267
rect 4456 261 4508 267
rect 4824 261 4876 267
rect 5192 261 5244 267
rect 5560 261 5612 267
rect 5928 261 5980 267
rect 6296 261 6348 267
rect 6664 261 6716 267
rect 7032 261 7084 267
rect 7400 261 7452 267
rect 7768 261 7820 267
rect 8136 261 8188 267
rect 8504 261 8556 267
rect 8872 261 8924 267
rect 9104 263 9160 272
rect 4140 209 4456 261
rect 4508 209 4824 261
rect 4876 209 5192 261
rect 5244 209 5560 261
rect 5612 209 5928 261
rect 5980 209 6296 261
rect 6348 209 6664 261
rect 6716 209 7032 261
rect 7084 209 7400 261
rect 7452 209 7768 261
rect 7820 209 8136 261
rect 8188 209 8504 261
rect 8556 209 8872 261
rect 8924 209 9104 261
rect 4088 203 4140 209
rect 4456 203 4508 209
rect 4824 203 4876 209
rect 5192 203 5244 209
rect 5560 203 5612 209
rect 5928 203 5980 209
rect 6296 203 6348 209
rect 6664 203 6716 209
rect 7032 203 7084 209
rect 7400 203 7452 209
rect 7768 203 7820 209
rect 8136 203 8188 209
rect 8504 203 8556 209
rect 8872 203 8924 209
rect 9104 198 9160 207
rect 9424 261 9476 267
rect 9536 263 9592 272
rect 9476 209 9536 261
rect 9424 203 9476 209
rect 9792 261 9844 267
rect 9592 209 9792 261
rect 9536 198 9592 207
rect 9792 203 9844 209
rect 10160 261 10212 267
rect 10528 261 10580 267
rect 10896 261 10948 267
rect 11264 261 11316 267
rect 10212 209 10528 261
rect 10580 209 10896 261
rect 10948 209 11264 261
rect 10160 203 10212 209
rect 10528 203 10580 209
rect 10896 203 10948 209
rect 11264 203 11316 209
rect 110 88 166 97
rect 110 23 166 32
rect 754 88 810 97
rect 754 23 810 32
rect 1306 88 1362 97
rect 1306 23 1362 32
rect 3974 88 4030 97
rect 3974 23 4030 32
rect 9310 88 9366 97
rect 9310 23 9366 32
rect 12254 88 12310 97
rect 12254 23 12310 32
<< via2 >>
rect 18 432 74 488
rect 2226 432 2282 488
rect 3238 432 3294 488
rect 3882 432 3938 488
rect 9218 432 9274 488
rect 12162 432 12218 488
rect 9104 207 9160 263
rect 9536 207 9592 263
rect 110 32 166 88
rect 754 32 810 88
rect 1306 32 1362 88
rect 3974 32 4030 88
rect 9310 32 9366 88
rect 12254 32 12310 88
<< metal3 >>
rect 0 488 12328 520
rect 0 432 18 488
rect 74 432 2226 488
rect 2282 432 3238 488
rect 3294 432 3882 488
rect 3938 432 9218 488
rect 9274 432 12162 488
rect 12218 432 12328 488
rect 0 330 12328 432
rect 9098 263 9598 269
rect 9098 207 9104 263
rect 9160 207 9536 263
rect 9592 207 9598 263
rect 9098 201 9598 207
rect 0 88 12328 140
rect 0 32 110 88
rect 166 32 754 88
rect 810 32 1306 88
rect 1362 32 3974 88
rect 4030 32 9310 88
rect 9366 32 12254 88
rect 12310 32 12328 88
rect 0 20 12328 32
use icdr_nand2_1  XC0
timestamp 0
transform 1 0 4048 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC1
timestamp 0
transform 1 0 4416 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC2
timestamp 0
transform 1 0 4784 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC3
timestamp 0
transform 1 0 5152 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC4
timestamp 0
transform 1 0 5520 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC5
timestamp 0
transform 1 0 5888 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC6
timestamp 0
transform 1 0 6256 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC7
timestamp 0
transform 1 0 6624 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC8
timestamp 0
transform 1 0 6992 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC9
timestamp 0
transform 1 0 7360 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC10
timestamp 0
transform 1 0 7728 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC11
timestamp 0
transform 1 0 8096 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC12
timestamp 0
transform 1 0 8464 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC13
timestamp 0
transform 1 0 8832 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC14
timestamp 0
transform 1 0 9384 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC15
timestamp 0
transform 1 0 9752 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XG0
timestamp 0
transform 1 0 10120 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XG1
timestamp 0
transform 1 0 10488 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XG2
timestamp 0
transform 1 0 10856 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XG3
timestamp 0
transform 1 0 11224 0 1 0
box -38 -48 406 592
use icdr_inv_1  XL0
timestamp 0
transform 1 0 11592 0 1 0
box -38 -48 314 592
use icdr_inv_1  XL1
timestamp 0
transform 1 0 11868 0 1 0
box -38 -48 314 592
use icdr_llcr_sw_4  XSW
timestamp 0
transform 1 0 184 0 1 0
box -38 -48 3718 592
use icdr_tap_aon  XT0
timestamp 0
transform 1 0 0 0 1 0
box -38 -48 222 592
use icdr_tap_aon  XT1
timestamp 0
transform 1 0 3864 0 1 0
box -38 -48 222 592
use icdr_tap_aon  XT2
timestamp 0
transform 1 0 9200 0 1 0
box -38 -48 222 592
use icdr_tap_aon  XT3
timestamp 0
transform 1 0 12144 0 1 0
box -38 -48 222 592
<< labels >>
flabel metal1 4315 206 4373 264 0 FreeSans 0 0 0 0 CI
port 1 nsew signal input
flabel metal1 9943 91 10001 149 0 FreeSans 0 0 0 0 CO
port 8 nsew signal output
flabel metal2 4088 209 4140 261 0 FreeSans 0 0 0 0 EN
port 2 nsew signal input
flabel metal2 10160 209 10212 261 0 FreeSans 0 0 0 0 GB
port 4 nsew signal input
flabel metal1 10311 91 10369 149 0 FreeSans 0 0 0 0 Y0
port 9 nsew signal output
flabel metal1 10679 91 10737 149 0 FreeSans 0 0 0 0 Y1
port 10 nsew signal output
flabel metal1 11047 91 11105 149 0 FreeSans 0 0 0 0 Y2
port 11 nsew signal output
flabel metal1 11415 91 11473 149 0 FreeSans 0 0 0 0 Y3
port 12 nsew signal output
flabel metal1 10402 302 10430 330 0 FreeSans 0 0 0 0 GA
port 3 nsew signal input
flabel metal1 11744 209 11802 267 0 FreeSans 0 0 0 0 QB
port 14 nsew signal bidirectional
flabel metal1 12020 311 12078 369 0 FreeSans 0 0 0 0 Q
port 13 nsew signal bidirectional
flabel metal1 272 206 330 264 0 FreeSans 0 0 0 0 DROWSY
port 5 nsew signal input
flabel metal1 1872 206 1930 264 0 FreeSans 0 0 0 0 SLEEPB
port 6 nsew signal input
flabel metal1 385 199 443 257 0 FreeSans 0 0 0 0 VG
port 7 nsew signal bidirectional
flabel metal3 0 20 12328 140 0 FreeSans 0 0 0 0 VSS
port 16 nsew ground bidirectional
flabel metal3 0 330 12328 520 0 FreeSans 0 0 0 0 VDD
port 15 nsew power bidirectional
flabel metal1 0 -48 184 48 0 FreeSans 0 0 0 0 VVSS
port 18 nsew ground bidirectional
flabel metal1 0 496 184 592 0 FreeSans 0 0 0 0 VVDD
port 17 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 12328 544
string LEFclass BLOCK
<< end >>
