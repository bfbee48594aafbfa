magic
tech sky130A
magscale 1 2
timestamp 0
<< viali >>
rect 9916 323 9950 357
rect 284 218 318 252
rect 397 211 431 245
rect 1981 218 2015 252
rect 2211 218 2245 252
rect 2349 218 2383 252
rect 2579 218 2613 252
rect 2717 218 2751 252
rect 2947 218 2981 252
rect 3085 218 3119 252
rect 3315 218 3349 252
rect 3453 218 3487 252
rect 3683 218 3717 252
rect 3821 218 3855 252
rect 4051 218 4085 252
rect 4189 218 4223 252
rect 4419 218 4453 252
rect 4557 218 4591 252
rect 4787 218 4821 252
rect 4925 218 4959 252
rect 5155 218 5189 252
rect 5293 218 5327 252
rect 5523 218 5557 252
rect 5661 218 5695 252
rect 5891 218 5925 252
rect 6029 218 6063 252
rect 6259 218 6293 252
rect 6397 218 6431 252
rect 6627 218 6661 252
rect 6765 218 6799 252
rect 6995 218 7029 252
rect 7317 218 7351 252
rect 7547 218 7581 252
rect 7685 218 7719 252
rect 7915 218 7949 252
rect 8053 218 8087 252
rect 8283 218 8317 252
rect 8421 218 8455 252
rect 8651 218 8685 252
rect 8789 218 8823 252
rect 9019 218 9053 252
rect 9157 218 9191 252
rect 9387 218 9421 252
rect 9528 221 9562 255
rect 9640 221 9674 255
rect 9804 221 9838 255
rect 2135 103 2169 137
rect 2503 103 2537 137
rect 2871 103 2905 137
rect 3239 103 3273 137
rect 3607 103 3641 137
rect 3975 103 4009 137
rect 4343 103 4377 137
rect 4711 103 4745 137
rect 5079 103 5113 137
rect 5447 103 5481 137
rect 5815 103 5849 137
rect 6183 103 6217 137
rect 6551 103 6585 137
rect 6919 103 6953 137
rect 7471 103 7505 137
rect 7839 103 7873 137
rect 8207 103 8241 137
rect 8575 103 8609 137
rect 8943 103 8977 137
rect 9311 103 9345 137
<< metal1 >>
rect 9904 357 9962 369
rect 9904 330 9916 357
rect 2426 302 2610 330
rect 272 252 330 264
rect 1972 261 2024 267
rect 272 218 284 252
rect 318 218 330 252
rect 272 206 330 218
rect 385 245 443 257
rect 385 211 397 245
rect 431 211 443 245
rect 385 199 443 211
rect 1972 203 2024 209
rect 2199 252 2257 264
rect 2199 218 2211 252
rect 2245 218 2257 252
rect 2199 206 2257 218
rect 2340 261 2392 267
rect 2340 203 2392 209
rect 2123 137 2181 149
rect 2123 103 2135 137
rect 2169 134 2181 137
rect 2426 134 2454 302
rect 2582 264 2610 302
rect 2794 302 2978 330
rect 2567 252 2625 264
rect 2567 218 2579 252
rect 2613 218 2625 252
rect 2567 206 2625 218
rect 2708 261 2760 267
rect 2708 203 2760 209
rect 2169 106 2454 134
rect 2491 137 2549 149
rect 2169 103 2181 106
rect 2123 91 2181 103
rect 2491 103 2503 137
rect 2537 134 2549 137
rect 2794 134 2822 302
rect 2950 264 2978 302
rect 3162 302 3346 330
rect 2935 252 2993 264
rect 2935 218 2947 252
rect 2981 218 2993 252
rect 2935 206 2993 218
rect 3076 261 3128 267
rect 3076 203 3128 209
rect 2537 106 2822 134
rect 2859 137 2917 149
rect 2537 103 2549 106
rect 2491 91 2549 103
rect 2859 103 2871 137
rect 2905 134 2917 137
rect 3162 134 3190 302
rect 3318 264 3346 302
rect 3530 302 3714 330
rect 3303 252 3361 264
rect 3303 218 3315 252
rect 3349 218 3361 252
rect 3303 206 3361 218
rect 3444 261 3496 267
rect 3444 203 3496 209
rect 2905 106 3190 134
rect 3227 137 3285 149
rect 2905 103 2917 106
rect 2859 91 2917 103
rect 3227 103 3239 137
rect 3273 134 3285 137
rect 3530 134 3558 302
rect 3686 264 3714 302
rect 3898 302 4082 330
rect 3671 252 3729 264
rect 3671 218 3683 252
rect 3717 218 3729 252
rect 3671 206 3729 218
rect 3812 261 3864 267
rect 3812 203 3864 209
rect 3273 106 3558 134
rect 3595 137 3653 149
rect 3273 103 3285 106
rect 3227 91 3285 103
rect 3595 103 3607 137
rect 3641 134 3653 137
rect 3898 134 3926 302
rect 4054 264 4082 302
rect 4266 302 4450 330
rect 4039 252 4097 264
rect 4039 218 4051 252
rect 4085 218 4097 252
rect 4039 206 4097 218
rect 4180 261 4232 267
rect 4180 203 4232 209
rect 3641 106 3926 134
rect 3963 137 4021 149
rect 3641 103 3653 106
rect 3595 91 3653 103
rect 3963 103 3975 137
rect 4009 134 4021 137
rect 4266 134 4294 302
rect 4422 264 4450 302
rect 4634 302 4818 330
rect 4407 252 4465 264
rect 4407 218 4419 252
rect 4453 218 4465 252
rect 4407 206 4465 218
rect 4548 261 4600 267
rect 4548 203 4600 209
rect 4009 106 4294 134
rect 4331 137 4389 149
rect 4009 103 4021 106
rect 3963 91 4021 103
rect 4331 103 4343 137
rect 4377 134 4389 137
rect 4634 134 4662 302
rect 4790 264 4818 302
rect 5002 302 5186 330
rect 4775 252 4833 264
rect 4775 218 4787 252
rect 4821 218 4833 252
rect 4775 206 4833 218
rect 4916 261 4968 267
rect 4916 203 4968 209
rect 4377 106 4662 134
rect 4699 137 4757 149
rect 4377 103 4389 106
rect 4331 91 4389 103
rect 4699 103 4711 137
rect 4745 134 4757 137
rect 5002 134 5030 302
rect 5158 264 5186 302
rect 5370 302 5554 330
rect 5143 252 5201 264
rect 5143 218 5155 252
rect 5189 218 5201 252
rect 5143 206 5201 218
rect 5284 261 5336 267
rect 5284 203 5336 209
rect 4745 106 5030 134
rect 5067 137 5125 149
rect 4745 103 4757 106
rect 4699 91 4757 103
rect 5067 103 5079 137
rect 5113 134 5125 137
rect 5370 134 5398 302
rect 5526 264 5554 302
rect 5738 302 5922 330
rect 5511 252 5569 264
rect 5511 218 5523 252
rect 5557 218 5569 252
rect 5511 206 5569 218
rect 5652 261 5704 267
rect 5652 203 5704 209
rect 5113 106 5398 134
rect 5435 137 5493 149
rect 5113 103 5125 106
rect 5067 91 5125 103
rect 5435 103 5447 137
rect 5481 134 5493 137
rect 5738 134 5766 302
rect 5894 264 5922 302
rect 6106 302 6290 330
rect 5879 252 5937 264
rect 5879 218 5891 252
rect 5925 218 5937 252
rect 5879 206 5937 218
rect 6020 261 6072 267
rect 6020 203 6072 209
rect 5481 106 5766 134
rect 5803 137 5861 149
rect 5481 103 5493 106
rect 5435 91 5493 103
rect 5803 103 5815 137
rect 5849 134 5861 137
rect 6106 134 6134 302
rect 6262 264 6290 302
rect 6474 302 6658 330
rect 6247 252 6305 264
rect 6247 218 6259 252
rect 6293 218 6305 252
rect 6247 206 6305 218
rect 6388 261 6440 267
rect 6388 203 6440 209
rect 5849 106 6134 134
rect 6171 137 6229 149
rect 5849 103 5861 106
rect 5803 91 5861 103
rect 6171 103 6183 137
rect 6217 134 6229 137
rect 6474 134 6502 302
rect 6630 264 6658 302
rect 6842 302 7026 330
rect 6615 252 6673 264
rect 6615 218 6627 252
rect 6661 218 6673 252
rect 6615 206 6673 218
rect 6756 261 6808 267
rect 6756 203 6808 209
rect 6217 106 6502 134
rect 6539 137 6597 149
rect 6217 103 6229 106
rect 6171 91 6229 103
rect 6539 103 6551 137
rect 6585 134 6597 137
rect 6842 134 6870 302
rect 6998 264 7026 302
rect 7124 302 7578 330
rect 6983 252 7041 264
rect 6983 218 6995 252
rect 7029 218 7041 252
rect 6983 206 7041 218
rect 6585 106 6870 134
rect 6907 137 6965 149
rect 6585 103 6597 106
rect 6539 91 6597 103
rect 6907 103 6919 137
rect 6953 134 6965 137
rect 7124 134 7152 302
rect 7308 261 7360 267
rect 7550 264 7578 302
rect 7762 302 7946 330
rect 7308 203 7360 209
rect 7535 252 7593 264
rect 7535 218 7547 252
rect 7581 218 7593 252
rect 7535 206 7593 218
rect 7676 261 7728 267
rect 7676 203 7728 209
rect 6953 106 7152 134
rect 7459 137 7517 149
rect 6953 103 6965 106
rect 6907 91 6965 103
rect 7459 103 7471 137
rect 7505 134 7517 137
rect 7762 134 7790 302
rect 7918 264 7946 302
rect 8286 302 9418 330
rect 7903 252 7961 264
rect 7903 218 7915 252
rect 7949 218 7961 252
rect 7903 206 7961 218
rect 8044 261 8096 267
rect 8286 264 8314 302
rect 8044 203 8096 209
rect 8271 252 8329 264
rect 8271 218 8283 252
rect 8317 218 8329 252
rect 8271 206 8329 218
rect 8412 261 8464 267
rect 8654 264 8682 302
rect 8412 203 8464 209
rect 8639 252 8697 264
rect 8639 218 8651 252
rect 8685 218 8697 252
rect 8639 206 8697 218
rect 8780 261 8832 267
rect 9022 264 9050 302
rect 8780 203 8832 209
rect 9007 252 9065 264
rect 9007 218 9019 252
rect 9053 218 9065 252
rect 9007 206 9065 218
rect 9148 261 9200 267
rect 9390 264 9418 302
rect 9531 323 9916 330
rect 9950 323 9962 357
rect 9531 302 9962 323
rect 9531 267 9559 302
rect 9148 203 9200 209
rect 9375 252 9433 264
rect 9375 218 9387 252
rect 9421 218 9433 252
rect 9375 206 9433 218
rect 9516 255 9574 267
rect 9516 221 9528 255
rect 9562 221 9574 255
rect 9516 209 9574 221
rect 9628 255 9850 267
rect 9628 221 9640 255
rect 9674 221 9804 255
rect 9838 221 9850 255
rect 9628 209 9850 221
rect 7505 106 7790 134
rect 7827 137 7885 149
rect 7505 103 7517 106
rect 7459 91 7517 103
rect 7827 103 7839 137
rect 7873 103 7885 137
rect 7827 91 7885 103
rect 8195 137 8253 149
rect 8195 103 8207 137
rect 8241 103 8253 137
rect 8195 91 8253 103
rect 8563 137 8621 149
rect 8563 103 8575 137
rect 8609 103 8621 137
rect 8563 91 8621 103
rect 8931 137 8989 149
rect 8931 103 8943 137
rect 8977 103 8989 137
rect 8931 91 8989 103
rect 9299 137 9357 149
rect 9299 103 9311 137
rect 9345 103 9357 137
rect 9299 91 9357 103
rect 0 -48 184 48
<< via1 >>
rect 1972 252 2024 261
rect 1972 218 1981 252
rect 1981 218 2015 252
rect 2015 218 2024 252
rect 1972 209 2024 218
rect 2340 252 2392 261
rect 2340 218 2349 252
rect 2349 218 2383 252
rect 2383 218 2392 252
rect 2340 209 2392 218
rect 2708 252 2760 261
rect 2708 218 2717 252
rect 2717 218 2751 252
rect 2751 218 2760 252
rect 2708 209 2760 218
rect 3076 252 3128 261
rect 3076 218 3085 252
rect 3085 218 3119 252
rect 3119 218 3128 252
rect 3076 209 3128 218
rect 3444 252 3496 261
rect 3444 218 3453 252
rect 3453 218 3487 252
rect 3487 218 3496 252
rect 3444 209 3496 218
rect 3812 252 3864 261
rect 3812 218 3821 252
rect 3821 218 3855 252
rect 3855 218 3864 252
rect 3812 209 3864 218
rect 4180 252 4232 261
rect 4180 218 4189 252
rect 4189 218 4223 252
rect 4223 218 4232 252
rect 4180 209 4232 218
rect 4548 252 4600 261
rect 4548 218 4557 252
rect 4557 218 4591 252
rect 4591 218 4600 252
rect 4548 209 4600 218
rect 4916 252 4968 261
rect 4916 218 4925 252
rect 4925 218 4959 252
rect 4959 218 4968 252
rect 4916 209 4968 218
rect 5284 252 5336 261
rect 5284 218 5293 252
rect 5293 218 5327 252
rect 5327 218 5336 252
rect 5284 209 5336 218
rect 5652 252 5704 261
rect 5652 218 5661 252
rect 5661 218 5695 252
rect 5695 218 5704 252
rect 5652 209 5704 218
rect 6020 252 6072 261
rect 6020 218 6029 252
rect 6029 218 6063 252
rect 6063 218 6072 252
rect 6020 209 6072 218
rect 6388 252 6440 261
rect 6388 218 6397 252
rect 6397 218 6431 252
rect 6431 218 6440 252
rect 6388 209 6440 218
rect 6756 252 6808 261
rect 6756 218 6765 252
rect 6765 218 6799 252
rect 6799 218 6808 252
rect 6756 209 6808 218
rect 7308 252 7360 261
rect 7308 218 7317 252
rect 7317 218 7351 252
rect 7351 218 7360 252
rect 7308 209 7360 218
rect 7676 252 7728 261
rect 7676 218 7685 252
rect 7685 218 7719 252
rect 7719 218 7728 252
rect 7676 209 7728 218
rect 8044 252 8096 261
rect 8044 218 8053 252
rect 8053 218 8087 252
rect 8087 218 8096 252
rect 8044 209 8096 218
rect 8412 252 8464 261
rect 8412 218 8421 252
rect 8421 218 8455 252
rect 8455 218 8464 252
rect 8412 209 8464 218
rect 8780 252 8832 261
rect 8780 218 8789 252
rect 8789 218 8823 252
rect 8823 218 8832 252
rect 8780 209 8832 218
rect 9148 252 9200 261
rect 9148 218 9157 252
rect 9157 218 9191 252
rect 9191 218 9200 252
rect 9148 209 9200 218
<< metal2 >>
rect 18 488 74 497
rect 18 423 74 432
rect 202 488 258 497
rect 202 423 258 432
rect 1674 488 1730 497
rect 1674 423 1730 432
rect 1766 488 1822 497
rect 1766 423 1822 432
rect 7102 488 7158 497
rect 7102 423 7158 432
rect 10046 488 10102 497
rect 10046 423 10102 432
rect 1972 261 2024 267
rect 2340 261 2392 267
rect 2708 261 2760 267
rect 3076 261 3128 267
rect 3444 261 3496 267
rect 3812 261 3864 267
rect 4180 261 4232 267
rect 4548 261 4600 267
rect 4916 261 4968 267
rect 5284 261 5336 267
rect 5652 261 5704 267
rect 6020 261 6072 267
rect 6388 261 6440 267
rect 6756 261 6808 267
rect 6988 263 7044 272
rect 2024 209 2340 261
rect 2392 209 2708 261
rect 2760 209 3076 261
rect 3128 209 3444 261
rect 3496 209 3812 261
rect 3864 209 4180 261
rect 4232 209 4548 261
rect 4600 209 4916 261
rect 4968 209 5284 261
rect 5336 209 5652 261
rect 5704 209 6020 261
rect 6072 209 6388 261
rect 6440 209 6756 261
rect 6808 209 6988 261
rect 1972 203 2024 209
rect 2340 203 2392 209
rect 2708 203 2760 209
rect 3076 203 3128 209
rect 3444 203 3496 209
rect 3812 203 3864 209
rect 4180 203 4232 209
rect 4548 203 4600 209
rect 4916 203 4968 209
rect 5284 203 5336 209
rect 5652 203 5704 209
rect 6020 203 6072 209
rect 6388 203 6440 209
rect 6756 203 6808 209
rect 6988 198 7044 207
rect 7308 261 7360 267
rect 7420 263 7476 272
rect 7360 209 7420 261
rect 7308 203 7360 209
rect 7676 261 7728 267
rect 7476 209 7676 261
rect 7420 198 7476 207
rect 7676 203 7728 209
rect 8044 261 8096 267
rect 8412 261 8464 267
rect 8780 261 8832 267
rect 9148 261 9200 267
rect 8096 209 8412 261
rect 8464 209 8780 261
rect 8832 209 9148 261
rect 8044 203 8096 209
rect 8412 203 8464 209
rect 8780 203 8832 209
rect 9148 203 9200 209
rect 110 88 166 97
rect 110 23 166 32
rect 754 88 810 97
rect 754 23 810 32
rect 1306 88 1362 97
rect 1306 23 1362 32
rect 1858 88 1914 97
rect 1858 23 1914 32
rect 7194 88 7250 97
rect 7194 23 7250 32
rect 10138 88 10194 97
rect 10138 23 10194 32
<< via2 >>
rect 18 432 74 488
rect 202 432 258 488
rect 1674 432 1730 488
rect 1766 432 1822 488
rect 7102 432 7158 488
rect 10046 432 10102 488
rect 6988 207 7044 263
rect 7420 207 7476 263
rect 110 32 166 88
rect 754 32 810 88
rect 1306 32 1362 88
rect 1858 32 1914 88
rect 7194 32 7250 88
rect 10138 32 10194 88
<< metal3 >>
rect 0 488 10212 520
rect 0 432 18 488
rect 74 432 202 488
rect 258 432 1674 488
rect 1730 432 1766 488
rect 1822 432 7102 488
rect 7158 432 10046 488
rect 10102 432 10212 488
rect 0 330 10212 432
rect 6982 263 7482 269
rect 6982 207 6988 263
rect 7044 207 7420 263
rect 7476 207 7482 263
rect 6982 201 7482 207
rect 0 88 10212 140
rect 0 32 110 88
rect 166 32 754 88
rect 810 32 1306 88
rect 1362 32 1858 88
rect 1914 32 7194 88
rect 7250 32 10138 88
rect 10194 32 10212 88
rect 0 20 10212 32
use icdr_nand2_1  XC0
timestamp 0
transform 1 0 1932 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC1
timestamp 0
transform 1 0 2300 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC2
timestamp 0
transform 1 0 2668 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC3
timestamp 0
transform 1 0 3036 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC4
timestamp 0
transform 1 0 3404 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC5
timestamp 0
transform 1 0 3772 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC6
timestamp 0
transform 1 0 4140 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC7
timestamp 0
transform 1 0 4508 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC8
timestamp 0
transform 1 0 4876 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC9
timestamp 0
transform 1 0 5244 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC10
timestamp 0
transform 1 0 5612 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC11
timestamp 0
transform 1 0 5980 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC12
timestamp 0
transform 1 0 6348 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC13
timestamp 0
transform 1 0 6716 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC14
timestamp 0
transform 1 0 7268 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC15
timestamp 0
transform 1 0 7636 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XG0
timestamp 0
transform 1 0 8004 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XG1
timestamp 0
transform 1 0 8372 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XG2
timestamp 0
transform 1 0 8740 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XG3
timestamp 0
transform 1 0 9108 0 1 0
box -38 -48 406 592
use icdr_inv_1  XL0
timestamp 0
transform 1 0 9476 0 1 0
box -38 -48 314 592
use icdr_inv_1  XL1
timestamp 0
transform 1 0 9752 0 1 0
box -38 -48 314 592
use icdr_cr_sw_4  XSW
timestamp 0
transform 1 0 184 0 1 0
box -38 -48 1602 592
use icdr_tap_aon  XT0
timestamp 0
transform 1 0 0 0 1 0
box -38 -48 222 592
use icdr_tap_aon  XT1
timestamp 0
transform 1 0 1748 0 1 0
box -38 -48 222 592
use icdr_tap_aon  XT2
timestamp 0
transform 1 0 7084 0 1 0
box -38 -48 222 592
use icdr_tap_aon  XT3
timestamp 0
transform 1 0 10028 0 1 0
box -38 -48 222 592
<< labels >>
flabel metal1 2199 206 2257 264 0 FreeSans 0 0 0 0 CI
port 1 nsew signal input
flabel metal1 7827 91 7885 149 0 FreeSans 0 0 0 0 CO
port 7 nsew signal output
flabel metal2 1972 209 2024 261 0 FreeSans 0 0 0 0 EN
port 2 nsew signal input
flabel metal2 8044 209 8096 261 0 FreeSans 0 0 0 0 GB
port 4 nsew signal input
flabel metal1 8195 91 8253 149 0 FreeSans 0 0 0 0 Y0
port 8 nsew signal output
flabel metal1 8563 91 8621 149 0 FreeSans 0 0 0 0 Y1
port 9 nsew signal output
flabel metal1 8931 91 8989 149 0 FreeSans 0 0 0 0 Y2
port 10 nsew signal output
flabel metal1 9299 91 9357 149 0 FreeSans 0 0 0 0 Y3
port 11 nsew signal output
flabel metal1 8286 302 8314 330 0 FreeSans 0 0 0 0 GA
port 3 nsew signal input
flabel metal1 9628 209 9686 267 0 FreeSans 0 0 0 0 QB
port 13 nsew signal bidirectional
flabel metal1 9904 311 9962 369 0 FreeSans 0 0 0 0 Q
port 12 nsew signal bidirectional
flabel metal1 272 206 330 264 0 FreeSans 0 0 0 0 DROWSY
port 5 nsew signal input
flabel metal1 385 199 443 257 0 FreeSans 0 0 0 0 VG
port 6 nsew signal bidirectional
flabel metal3 0 20 10212 140 0 FreeSans 0 0 0 0 VSS
port 15 nsew ground bidirectional
flabel metal3 0 330 10212 520 0 FreeSans 0 0 0 0 VDD
port 14 nsew power bidirectional
flabel metal1 0 -48 184 48 0 FreeSans 0 0 0 0 VVSS
port 16 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 10212 544
string LEFclass BLOCK
<< end >>
