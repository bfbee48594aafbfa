magic
tech sky130A
magscale 1 2
timestamp 0
<< viali >>
rect 9824 323 9858 357
rect 305 218 339 252
rect 1889 218 1923 252
rect 2119 218 2153 252
rect 2257 218 2291 252
rect 2487 218 2521 252
rect 2625 218 2659 252
rect 2855 218 2889 252
rect 2993 218 3027 252
rect 3223 218 3257 252
rect 3361 218 3395 252
rect 3591 218 3625 252
rect 3729 218 3763 252
rect 3959 218 3993 252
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
rect 7225 218 7259 252
rect 7455 218 7489 252
rect 7593 218 7627 252
rect 7823 218 7857 252
rect 7961 218 7995 252
rect 8191 218 8225 252
rect 8329 218 8363 252
rect 8559 218 8593 252
rect 8697 218 8731 252
rect 8927 218 8961 252
rect 9065 218 9099 252
rect 9295 218 9329 252
rect 9436 221 9470 255
rect 9548 221 9582 255
rect 9712 221 9746 255
rect 2043 103 2077 137
rect 2411 103 2445 137
rect 2779 103 2813 137
rect 3147 103 3181 137
rect 3515 103 3549 137
rect 3883 103 3917 137
rect 4251 103 4285 137
rect 4619 103 4653 137
rect 4987 103 5021 137
rect 5355 103 5389 137
rect 5723 103 5757 137
rect 6091 103 6125 137
rect 6459 103 6493 137
rect 6827 103 6861 137
rect 7379 103 7413 137
rect 7747 103 7781 137
rect 8115 103 8149 137
rect 8483 103 8517 137
rect 8851 103 8885 137
rect 9219 103 9253 137
<< metal1 >>
rect 9812 357 9870 369
rect 9812 330 9824 357
rect 2334 302 2518 330
rect 293 252 351 264
rect 293 218 305 252
rect 339 218 351 252
rect 293 206 351 218
rect 1880 261 1932 267
rect 1880 203 1932 209
rect 2107 252 2165 264
rect 2107 218 2119 252
rect 2153 218 2165 252
rect 2107 206 2165 218
rect 2248 261 2300 267
rect 2248 203 2300 209
rect 2031 137 2089 149
rect 2031 103 2043 137
rect 2077 134 2089 137
rect 2334 134 2362 302
rect 2490 264 2518 302
rect 2702 302 2886 330
rect 2475 252 2533 264
rect 2475 218 2487 252
rect 2521 218 2533 252
rect 2475 206 2533 218
rect 2616 261 2668 267
rect 2616 203 2668 209
rect 2077 106 2362 134
rect 2399 137 2457 149
rect 2077 103 2089 106
rect 2031 91 2089 103
rect 2399 103 2411 137
rect 2445 134 2457 137
rect 2702 134 2730 302
rect 2858 264 2886 302
rect 3070 302 3254 330
rect 2843 252 2901 264
rect 2843 218 2855 252
rect 2889 218 2901 252
rect 2843 206 2901 218
rect 2984 261 3036 267
rect 2984 203 3036 209
rect 2445 106 2730 134
rect 2767 137 2825 149
rect 2445 103 2457 106
rect 2399 91 2457 103
rect 2767 103 2779 137
rect 2813 134 2825 137
rect 3070 134 3098 302
rect 3226 264 3254 302
rect 3438 302 3622 330
rect 3211 252 3269 264
rect 3211 218 3223 252
rect 3257 218 3269 252
rect 3211 206 3269 218
rect 3352 261 3404 267
rect 3352 203 3404 209
rect 2813 106 3098 134
rect 3135 137 3193 149
rect 2813 103 2825 106
rect 2767 91 2825 103
rect 3135 103 3147 137
rect 3181 134 3193 137
rect 3438 134 3466 302
rect 3594 264 3622 302
rect 3806 302 3990 330
rect 3579 252 3637 264
rect 3579 218 3591 252
rect 3625 218 3637 252
rect 3579 206 3637 218
rect 3720 261 3772 267
rect 3720 203 3772 209
rect 3181 106 3466 134
rect 3503 137 3561 149
rect 3181 103 3193 106
rect 3135 91 3193 103
rect 3503 103 3515 137
rect 3549 134 3561 137
rect 3806 134 3834 302
rect 3962 264 3990 302
rect 4174 302 4358 330
rect 3947 252 4005 264
rect 3947 218 3959 252
rect 3993 218 4005 252
rect 3947 206 4005 218
rect 4088 261 4140 267
rect 4088 203 4140 209
rect 3549 106 3834 134
rect 3871 137 3929 149
rect 3549 103 3561 106
rect 3503 91 3561 103
rect 3871 103 3883 137
rect 3917 134 3929 137
rect 4174 134 4202 302
rect 4330 264 4358 302
rect 4542 302 4726 330
rect 4315 252 4373 264
rect 4315 218 4327 252
rect 4361 218 4373 252
rect 4315 206 4373 218
rect 4456 261 4508 267
rect 4456 203 4508 209
rect 3917 106 4202 134
rect 4239 137 4297 149
rect 3917 103 3929 106
rect 3871 91 3929 103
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
rect 7032 302 7486 330
rect 6891 252 6949 264
rect 6891 218 6903 252
rect 6937 218 6949 252
rect 6891 206 6949 218
rect 6493 106 6778 134
rect 6815 137 6873 149
rect 6493 103 6505 106
rect 6447 91 6505 103
rect 6815 103 6827 137
rect 6861 134 6873 137
rect 7032 134 7060 302
rect 7216 261 7268 267
rect 7458 264 7486 302
rect 7670 302 7854 330
rect 7216 203 7268 209
rect 7443 252 7501 264
rect 7443 218 7455 252
rect 7489 218 7501 252
rect 7443 206 7501 218
rect 7584 261 7636 267
rect 7584 203 7636 209
rect 6861 106 7060 134
rect 7367 137 7425 149
rect 6861 103 6873 106
rect 6815 91 6873 103
rect 7367 103 7379 137
rect 7413 134 7425 137
rect 7670 134 7698 302
rect 7826 264 7854 302
rect 8194 302 9326 330
rect 7811 252 7869 264
rect 7811 218 7823 252
rect 7857 218 7869 252
rect 7811 206 7869 218
rect 7952 261 8004 267
rect 8194 264 8222 302
rect 7952 203 8004 209
rect 8179 252 8237 264
rect 8179 218 8191 252
rect 8225 218 8237 252
rect 8179 206 8237 218
rect 8320 261 8372 267
rect 8562 264 8590 302
rect 8320 203 8372 209
rect 8547 252 8605 264
rect 8547 218 8559 252
rect 8593 218 8605 252
rect 8547 206 8605 218
rect 8688 261 8740 267
rect 8930 264 8958 302
rect 8688 203 8740 209
rect 8915 252 8973 264
rect 8915 218 8927 252
rect 8961 218 8973 252
rect 8915 206 8973 218
rect 9056 261 9108 267
rect 9298 264 9326 302
rect 9439 323 9824 330
rect 9858 323 9870 357
rect 9439 302 9870 323
rect 9439 267 9467 302
rect 9056 203 9108 209
rect 9283 252 9341 264
rect 9283 218 9295 252
rect 9329 218 9341 252
rect 9283 206 9341 218
rect 9424 255 9482 267
rect 9424 221 9436 255
rect 9470 221 9482 255
rect 9424 209 9482 221
rect 9536 255 9758 267
rect 9536 221 9548 255
rect 9582 221 9712 255
rect 9746 221 9758 255
rect 9536 209 9758 221
rect 7413 106 7698 134
rect 7735 137 7793 149
rect 7413 103 7425 106
rect 7367 91 7425 103
rect 7735 103 7747 137
rect 7781 103 7793 137
rect 7735 91 7793 103
rect 8103 137 8161 149
rect 8103 103 8115 137
rect 8149 103 8161 137
rect 8103 91 8161 103
rect 8471 137 8529 149
rect 8471 103 8483 137
rect 8517 103 8529 137
rect 8471 91 8529 103
rect 8839 137 8897 149
rect 8839 103 8851 137
rect 8885 103 8897 137
rect 8839 91 8897 103
rect 9207 137 9265 149
rect 9207 103 9219 137
rect 9253 103 9265 137
rect 9207 91 9265 103
rect 0 -48 184 48
<< via1 >>
rect 1880 252 1932 261
rect 1880 218 1889 252
rect 1889 218 1923 252
rect 1923 218 1932 252
rect 1880 209 1932 218
rect 2248 252 2300 261
rect 2248 218 2257 252
rect 2257 218 2291 252
rect 2291 218 2300 252
rect 2248 209 2300 218
rect 2616 252 2668 261
rect 2616 218 2625 252
rect 2625 218 2659 252
rect 2659 218 2668 252
rect 2616 209 2668 218
rect 2984 252 3036 261
rect 2984 218 2993 252
rect 2993 218 3027 252
rect 3027 218 3036 252
rect 2984 209 3036 218
rect 3352 252 3404 261
rect 3352 218 3361 252
rect 3361 218 3395 252
rect 3395 218 3404 252
rect 3352 209 3404 218
rect 3720 252 3772 261
rect 3720 218 3729 252
rect 3729 218 3763 252
rect 3763 218 3772 252
rect 3720 209 3772 218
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
rect 7216 252 7268 261
rect 7216 218 7225 252
rect 7225 218 7259 252
rect 7259 218 7268 252
rect 7216 209 7268 218
rect 7584 252 7636 261
rect 7584 218 7593 252
rect 7593 218 7627 252
rect 7627 218 7636 252
rect 7584 209 7636 218
rect 7952 252 8004 261
rect 7952 218 7961 252
rect 7961 218 7995 252
rect 7995 218 8004 252
rect 7952 209 8004 218
rect 8320 252 8372 261
rect 8320 218 8329 252
rect 8329 218 8363 252
rect 8363 218 8372 252
rect 8320 209 8372 218
rect 8688 252 8740 261
rect 8688 218 8697 252
rect 8697 218 8731 252
rect 8731 218 8740 252
rect 8688 209 8740 218
rect 9056 252 9108 261
rect 9056 218 9065 252
rect 9065 218 9099 252
rect 9099 218 9108 252
rect 9056 209 9108 218
<< metal2 >>
rect 18 488 74 497
rect 18 423 74 432
rect 202 488 258 497
rect 202 423 258 432
rect 1582 488 1638 497
rect 1582 423 1638 432
rect 1674 488 1730 497
rect 1674 423 1730 432
rect 7010 488 7066 497
rect 7010 423 7066 432
rect 9954 488 10010 497
rect 9954 423 10010 432
rect 1880 261 1932 267
rect 2248 261 2300 267
rect 2616 261 2668 267
rect 2984 261 3036 267
rect 3352 261 3404 267
rect 3720 261 3772 267
rect 4088 261 4140 267
rect 4456 261 4508 267
rect 4824 261 4876 267
rect 5192 261 5244 267
rect 5560 261 5612 267
rect 5928 261 5980 267
rect 6296 261 6348 267
rect 6664 261 6716 267
rect 6896 263 6952 272
rect 1932 209 2248 261
rect 2300 209 2616 261
rect 2668 209 2984 261
rect 3036 209 3352 261
rect 3404 209 3720 261
rect 3772 209 4088 261
rect 4140 209 4456 261
rect 4508 209 4824 261
rect 4876 209 5192 261
rect 5244 209 5560 261
rect 5612 209 5928 261
rect 5980 209 6296 261
rect 6348 209 6664 261
rect 6716 209 6896 261
rect 1880 203 1932 209
rect 2248 203 2300 209
rect 2616 203 2668 209
rect 2984 203 3036 209
rect 3352 203 3404 209
rect 3720 203 3772 209
rect 4088 203 4140 209
rect 4456 203 4508 209
rect 4824 203 4876 209
rect 5192 203 5244 209
rect 5560 203 5612 209
rect 5928 203 5980 209
rect 6296 203 6348 209
rect 6664 203 6716 209
rect 6896 198 6952 207
rect 7216 261 7268 267
rect 7328 263 7384 272
rect 7268 209 7328 261
rect 7216 203 7268 209
rect 7584 261 7636 267
rect 7384 209 7584 261
rect 7328 198 7384 207
rect 7584 203 7636 209
rect 7952 261 8004 267
rect 8320 261 8372 267
rect 8688 261 8740 267
rect 9056 261 9108 267
rect 8004 209 8320 261
rect 8372 209 8688 261
rect 8740 209 9056 261
rect 7952 203 8004 209
rect 8320 203 8372 209
rect 8688 203 8740 209
rect 9056 203 9108 209
rect 110 88 166 97
rect 110 23 166 32
rect 662 88 718 97
rect 662 23 718 32
rect 1214 88 1270 97
rect 1214 23 1270 32
rect 1766 88 1822 97
rect 1766 23 1822 32
rect 7102 88 7158 97
rect 7102 23 7158 32
rect 10046 88 10102 97
rect 10046 23 10102 32
<< via2 >>
rect 18 432 74 488
rect 202 432 258 488
rect 1582 432 1638 488
rect 1674 432 1730 488
rect 7010 432 7066 488
rect 9954 432 10010 488
rect 6896 207 6952 263
rect 7328 207 7384 263
rect 110 32 166 88
rect 662 32 718 88
rect 1214 32 1270 88
rect 1766 32 1822 88
rect 7102 32 7158 88
rect 10046 32 10102 88
<< metal3 >>
rect 0 488 10120 520
rect 0 432 18 488
rect 74 432 202 488
rect 258 432 1582 488
rect 1638 432 1674 488
rect 1730 432 7010 488
rect 7066 432 9954 488
rect 10010 432 10120 488
rect 0 330 10120 432
rect 6890 263 7390 269
rect 6890 207 6896 263
rect 6952 207 7328 263
rect 7384 207 7390 263
rect 6890 201 7390 207
rect 0 88 10120 140
rect 0 32 110 88
rect 166 32 662 88
rect 718 32 1214 88
rect 1270 32 1766 88
rect 1822 32 7102 88
rect 7158 32 10046 88
rect 10102 32 10120 88
rect 0 20 10120 32
use icdr_nand2_1  XC0
timestamp 0
transform 1 0 1840 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC1
timestamp 0
transform 1 0 2208 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC2
timestamp 0
transform 1 0 2576 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC3
timestamp 0
transform 1 0 2944 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC4
timestamp 0
transform 1 0 3312 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC5
timestamp 0
transform 1 0 3680 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC6
timestamp 0
transform 1 0 4048 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC7
timestamp 0
transform 1 0 4416 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC8
timestamp 0
transform 1 0 4784 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC9
timestamp 0
transform 1 0 5152 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC10
timestamp 0
transform 1 0 5520 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC11
timestamp 0
transform 1 0 5888 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC12
timestamp 0
transform 1 0 6256 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC13
timestamp 0
transform 1 0 6624 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC14
timestamp 0
transform 1 0 7176 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XC15
timestamp 0
transform 1 0 7544 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XG0
timestamp 0
transform 1 0 7912 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XG1
timestamp 0
transform 1 0 8280 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XG2
timestamp 0
transform 1 0 8648 0 1 0
box -38 -48 406 592
use icdr_nand2_1  XG3
timestamp 0
transform 1 0 9016 0 1 0
box -38 -48 406 592
use icdr_inv_1  XL0
timestamp 0
transform 1 0 9384 0 1 0
box -38 -48 314 592
use icdr_inv_1  XL1
timestamp 0
transform 1 0 9660 0 1 0
box -38 -48 314 592
use icdr_foot_sw_4  XSW
timestamp 0
transform 1 0 184 0 1 0
box -38 -48 1510 592
use icdr_tap_aon  XT0
timestamp 0
transform 1 0 0 0 1 0
box -38 -48 222 592
use icdr_tap_aon  XT1
timestamp 0
transform 1 0 1656 0 1 0
box -38 -48 222 592
use icdr_tap_aon  XT2
timestamp 0
transform 1 0 6992 0 1 0
box -38 -48 222 592
use icdr_tap_aon  XT3
timestamp 0
transform 1 0 9936 0 1 0
box -38 -48 222 592
<< labels >>
flabel metal1 2107 206 2165 264 0 FreeSans 0 0 0 0 CI
port 1 nsew signal input
flabel metal1 7735 91 7793 149 0 FreeSans 0 0 0 0 CO
port 6 nsew signal output
flabel metal2 1880 209 1932 261 0 FreeSans 0 0 0 0 EN
port 2 nsew signal input
flabel metal2 7952 209 8004 261 0 FreeSans 0 0 0 0 GB
port 4 nsew signal input
flabel metal1 8103 91 8161 149 0 FreeSans 0 0 0 0 Y0
port 7 nsew signal output
flabel metal1 8471 91 8529 149 0 FreeSans 0 0 0 0 Y1
port 8 nsew signal output
flabel metal1 8839 91 8897 149 0 FreeSans 0 0 0 0 Y2
port 9 nsew signal output
flabel metal1 9207 91 9265 149 0 FreeSans 0 0 0 0 Y3
port 10 nsew signal output
flabel metal1 8194 302 8222 330 0 FreeSans 0 0 0 0 GA
port 3 nsew signal input
flabel metal1 9536 209 9594 267 0 FreeSans 0 0 0 0 QB
port 12 nsew signal bidirectional
flabel metal1 9812 311 9870 369 0 FreeSans 0 0 0 0 Q
port 11 nsew signal bidirectional
flabel metal1 293 206 351 264 0 FreeSans 0 0 0 0 VG
port 5 nsew signal bidirectional
flabel metal3 0 20 10120 140 0 FreeSans 0 0 0 0 VSS
port 14 nsew ground bidirectional
flabel metal3 0 330 10120 520 0 FreeSans 0 0 0 0 VDD
port 13 nsew power bidirectional
flabel metal1 0 -48 184 48 0 FreeSans 0 0 0 0 VVSS
port 15 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 10120 544
string LEFclass BLOCK
<< end >>
