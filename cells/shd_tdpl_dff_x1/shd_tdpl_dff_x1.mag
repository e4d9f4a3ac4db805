magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 2796 7952 2800
rect -2040 -1620 7992 2796
rect -2000 -2044 7952 -1620
<< nwell >>
rect -40 380 5992 796
<< nmos >>
rect 158 66 184 146
rect 260 66 286 146
rect 464 66 490 146
rect 566 66 592 146
rect 668 66 694 146
rect 770 66 796 146
rect 974 66 1000 146
rect 1076 66 1102 146
rect 1280 66 1306 146
rect 1484 66 1510 146
rect 1586 66 1612 146
rect 1790 66 1816 146
rect 1994 66 2020 146
rect 2402 66 2428 146
rect 2708 66 2734 146
rect 3116 66 3142 146
rect 3320 66 3346 146
rect 3524 66 3550 146
rect 3728 66 3754 146
rect 3932 66 3958 146
rect 4034 66 4060 146
rect 4238 66 4264 146
rect 4340 66 4366 146
rect 4544 66 4570 146
rect 4646 66 4672 146
rect 4850 66 4876 146
rect 4952 66 4978 146
rect 5156 66 5182 146
rect 5258 66 5284 146
rect 5360 66 5386 146
rect 5462 66 5488 146
rect 5666 66 5692 146
rect 5768 66 5794 146
<< pmos >>
rect 158 580 184 664
rect 260 580 286 664
rect 362 580 388 664
rect 872 580 898 664
rect 974 580 1000 664
rect 1076 580 1102 664
rect 1280 580 1306 664
rect 1484 580 1510 664
rect 1586 580 1612 664
rect 1790 580 1816 664
rect 1994 580 2020 664
rect 2198 580 2224 664
rect 2504 580 2530 664
rect 2606 580 2632 664
rect 2912 580 2938 664
rect 3116 580 3142 664
rect 3320 580 3346 664
rect 3524 580 3550 664
rect 3728 580 3754 664
rect 3932 580 3958 664
rect 4034 580 4060 664
rect 4238 580 4264 664
rect 4340 580 4366 664
rect 4544 580 4570 664
rect 4646 580 4672 664
rect 4850 580 4876 664
rect 4952 580 4978 664
rect 5054 580 5080 664
rect 5564 580 5590 664
rect 5666 580 5692 664
rect 5768 580 5794 664
<< ndiff >>
rect 90 132 158 146
rect 90 80 104 132
rect 136 80 158 132
rect 90 66 158 80
rect 184 132 260 146
rect 184 80 206 132
rect 238 80 260 132
rect 184 66 260 80
rect 286 66 464 146
rect 490 66 566 146
rect 592 132 668 146
rect 592 80 614 132
rect 646 80 668 132
rect 592 66 668 80
rect 694 66 770 146
rect 796 66 974 146
rect 1000 132 1076 146
rect 1000 80 1022 132
rect 1054 80 1076 132
rect 1000 66 1076 80
rect 1102 132 1170 146
rect 1102 80 1124 132
rect 1156 80 1170 132
rect 1102 66 1170 80
rect 1212 132 1280 146
rect 1212 80 1226 132
rect 1258 80 1280 132
rect 1212 66 1280 80
rect 1306 132 1374 146
rect 1306 80 1328 132
rect 1360 80 1374 132
rect 1306 66 1374 80
rect 1416 132 1484 146
rect 1416 80 1430 132
rect 1462 80 1484 132
rect 1416 66 1484 80
rect 1510 132 1586 146
rect 1510 80 1532 132
rect 1564 80 1586 132
rect 1510 66 1586 80
rect 1612 132 1680 146
rect 1612 80 1634 132
rect 1666 80 1680 132
rect 1612 66 1680 80
rect 1722 132 1790 146
rect 1722 80 1736 132
rect 1768 80 1790 132
rect 1722 66 1790 80
rect 1816 132 1884 146
rect 1816 80 1838 132
rect 1870 80 1884 132
rect 1816 66 1884 80
rect 1926 132 1994 146
rect 1926 80 1940 132
rect 1972 80 1994 132
rect 1926 66 1994 80
rect 2020 132 2088 146
rect 2020 80 2042 132
rect 2074 80 2088 132
rect 2020 66 2088 80
rect 2334 132 2402 146
rect 2334 80 2348 132
rect 2380 80 2402 132
rect 2334 66 2402 80
rect 2428 132 2496 146
rect 2428 80 2450 132
rect 2482 80 2496 132
rect 2428 66 2496 80
rect 2640 132 2708 146
rect 2640 80 2654 132
rect 2686 80 2708 132
rect 2640 66 2708 80
rect 2734 132 2802 146
rect 2734 80 2756 132
rect 2788 80 2802 132
rect 2734 66 2802 80
rect 3048 132 3116 146
rect 3048 80 3062 132
rect 3094 80 3116 132
rect 3048 66 3116 80
rect 3142 66 3320 146
rect 3346 132 3414 146
rect 3346 80 3368 132
rect 3400 80 3414 132
rect 3346 66 3414 80
rect 3456 132 3524 146
rect 3456 80 3470 132
rect 3502 80 3524 132
rect 3456 66 3524 80
rect 3550 66 3728 146
rect 3754 132 3822 146
rect 3754 80 3776 132
rect 3808 80 3822 132
rect 3754 66 3822 80
rect 3864 132 3932 146
rect 3864 80 3878 132
rect 3910 80 3932 132
rect 3864 66 3932 80
rect 3958 132 4034 146
rect 3958 80 3980 132
rect 4012 80 4034 132
rect 3958 66 4034 80
rect 4060 132 4128 146
rect 4060 80 4082 132
rect 4114 80 4128 132
rect 4060 66 4128 80
rect 4170 132 4238 146
rect 4170 80 4184 132
rect 4216 80 4238 132
rect 4170 66 4238 80
rect 4264 66 4340 146
rect 4366 132 4434 146
rect 4366 80 4388 132
rect 4420 80 4434 132
rect 4366 66 4434 80
rect 4476 132 4544 146
rect 4476 80 4490 132
rect 4522 80 4544 132
rect 4476 66 4544 80
rect 4570 66 4646 146
rect 4672 132 4740 146
rect 4672 80 4694 132
rect 4726 80 4740 132
rect 4672 66 4740 80
rect 4782 132 4850 146
rect 4782 80 4796 132
rect 4828 80 4850 132
rect 4782 66 4850 80
rect 4876 132 4952 146
rect 4876 80 4898 132
rect 4930 80 4952 132
rect 4876 66 4952 80
rect 4978 66 5156 146
rect 5182 66 5258 146
rect 5284 132 5360 146
rect 5284 80 5306 132
rect 5338 80 5360 132
rect 5284 66 5360 80
rect 5386 66 5462 146
rect 5488 66 5666 146
rect 5692 132 5768 146
rect 5692 80 5714 132
rect 5746 80 5768 132
rect 5692 66 5768 80
rect 5794 132 5862 146
rect 5794 80 5816 132
rect 5848 80 5862 132
rect 5794 66 5862 80
<< pdiff >>
rect 90 650 158 664
rect 90 594 104 650
rect 136 594 158 650
rect 90 580 158 594
rect 184 580 260 664
rect 286 650 362 664
rect 286 594 308 650
rect 340 594 362 650
rect 286 580 362 594
rect 388 650 456 664
rect 388 594 410 650
rect 442 594 456 650
rect 804 650 872 664
rect 388 580 456 594
rect 804 594 818 650
rect 850 594 872 650
rect 804 580 872 594
rect 898 650 974 664
rect 898 594 920 650
rect 952 594 974 650
rect 898 580 974 594
rect 1000 580 1076 664
rect 1102 650 1170 664
rect 1102 594 1124 650
rect 1156 594 1170 650
rect 1102 580 1170 594
rect 1212 650 1280 664
rect 1212 594 1226 650
rect 1258 594 1280 650
rect 1212 580 1280 594
rect 1306 650 1374 664
rect 1306 594 1328 650
rect 1360 594 1374 650
rect 1306 580 1374 594
rect 1416 650 1484 664
rect 1416 594 1430 650
rect 1462 594 1484 650
rect 1416 580 1484 594
rect 1510 580 1586 664
rect 1612 650 1680 664
rect 1612 594 1634 650
rect 1666 594 1680 650
rect 1612 580 1680 594
rect 1722 650 1790 664
rect 1722 594 1736 650
rect 1768 594 1790 650
rect 1722 580 1790 594
rect 1816 650 1884 664
rect 1816 594 1838 650
rect 1870 594 1884 650
rect 1816 580 1884 594
rect 1926 650 1994 664
rect 1926 594 1940 650
rect 1972 594 1994 650
rect 1926 580 1994 594
rect 2020 650 2088 664
rect 2020 594 2042 650
rect 2074 594 2088 650
rect 2020 580 2088 594
rect 2130 650 2198 664
rect 2130 594 2144 650
rect 2176 594 2198 650
rect 2130 580 2198 594
rect 2224 650 2292 664
rect 2224 594 2246 650
rect 2278 594 2292 650
rect 2224 580 2292 594
rect 2436 650 2504 664
rect 2436 594 2450 650
rect 2482 594 2504 650
rect 2436 580 2504 594
rect 2530 650 2606 664
rect 2530 594 2552 650
rect 2584 594 2606 650
rect 2530 580 2606 594
rect 2632 650 2700 664
rect 2632 594 2654 650
rect 2686 594 2700 650
rect 2632 580 2700 594
rect 2844 650 2912 664
rect 2844 594 2858 650
rect 2890 594 2912 650
rect 2844 580 2912 594
rect 2938 650 3006 664
rect 2938 594 2960 650
rect 2992 594 3006 650
rect 2938 580 3006 594
rect 3048 650 3116 664
rect 3048 594 3062 650
rect 3094 594 3116 650
rect 3048 580 3116 594
rect 3142 650 3210 664
rect 3142 594 3164 650
rect 3196 594 3210 650
rect 3142 580 3210 594
rect 3252 650 3320 664
rect 3252 594 3266 650
rect 3298 594 3320 650
rect 3252 580 3320 594
rect 3346 650 3414 664
rect 3346 594 3368 650
rect 3400 594 3414 650
rect 3346 580 3414 594
rect 3456 650 3524 664
rect 3456 594 3470 650
rect 3502 594 3524 650
rect 3456 580 3524 594
rect 3550 650 3618 664
rect 3550 594 3572 650
rect 3604 594 3618 650
rect 3550 580 3618 594
rect 3660 650 3728 664
rect 3660 594 3674 650
rect 3706 594 3728 650
rect 3660 580 3728 594
rect 3754 650 3822 664
rect 3754 594 3776 650
rect 3808 594 3822 650
rect 3754 580 3822 594
rect 3864 650 3932 664
rect 3864 594 3878 650
rect 3910 594 3932 650
rect 3864 580 3932 594
rect 3958 580 4034 664
rect 4060 650 4128 664
rect 4060 594 4082 650
rect 4114 594 4128 650
rect 4060 580 4128 594
rect 4170 650 4238 664
rect 4170 594 4184 650
rect 4216 594 4238 650
rect 4170 580 4238 594
rect 4264 650 4340 664
rect 4264 594 4286 650
rect 4318 594 4340 650
rect 4264 580 4340 594
rect 4366 650 4434 664
rect 4366 594 4388 650
rect 4420 594 4434 650
rect 4366 580 4434 594
rect 4476 650 4544 664
rect 4476 594 4490 650
rect 4522 594 4544 650
rect 4476 580 4544 594
rect 4570 650 4646 664
rect 4570 594 4592 650
rect 4624 594 4646 650
rect 4570 580 4646 594
rect 4672 650 4740 664
rect 4672 594 4694 650
rect 4726 594 4740 650
rect 4672 580 4740 594
rect 4782 650 4850 664
rect 4782 594 4796 650
rect 4828 594 4850 650
rect 4782 580 4850 594
rect 4876 580 4952 664
rect 4978 650 5054 664
rect 4978 594 5000 650
rect 5032 594 5054 650
rect 4978 580 5054 594
rect 5080 650 5148 664
rect 5080 594 5102 650
rect 5134 594 5148 650
rect 5496 650 5564 664
rect 5080 580 5148 594
rect 5496 594 5510 650
rect 5542 594 5564 650
rect 5496 580 5564 594
rect 5590 650 5666 664
rect 5590 594 5612 650
rect 5644 594 5666 650
rect 5590 580 5666 594
rect 5692 580 5768 664
rect 5794 650 5862 664
rect 5794 594 5816 650
rect 5848 594 5862 650
rect 5794 580 5862 594
<< ndiffc >>
rect 104 80 136 132
rect 206 80 238 132
rect 614 80 646 132
rect 1022 80 1054 132
rect 1124 80 1156 132
rect 1226 80 1258 132
rect 1328 80 1360 132
rect 1430 80 1462 132
rect 1532 80 1564 132
rect 1634 80 1666 132
rect 1736 80 1768 132
rect 1838 80 1870 132
rect 1940 80 1972 132
rect 2042 80 2074 132
rect 2348 80 2380 132
rect 2450 80 2482 132
rect 2654 80 2686 132
rect 2756 80 2788 132
rect 3062 80 3094 132
rect 3368 80 3400 132
rect 3470 80 3502 132
rect 3776 80 3808 132
rect 3878 80 3910 132
rect 3980 80 4012 132
rect 4082 80 4114 132
rect 4184 80 4216 132
rect 4388 80 4420 132
rect 4490 80 4522 132
rect 4694 80 4726 132
rect 4796 80 4828 132
rect 4898 80 4930 132
rect 5306 80 5338 132
rect 5714 80 5746 132
rect 5816 80 5848 132
<< pdiffc >>
rect 104 594 136 650
rect 308 594 340 650
rect 410 594 442 650
rect 818 594 850 650
rect 920 594 952 650
rect 1124 594 1156 650
rect 1226 594 1258 650
rect 1328 594 1360 650
rect 1430 594 1462 650
rect 1634 594 1666 650
rect 1736 594 1768 650
rect 1838 594 1870 650
rect 1940 594 1972 650
rect 2042 594 2074 650
rect 2144 594 2176 650
rect 2246 594 2278 650
rect 2450 594 2482 650
rect 2552 594 2584 650
rect 2654 594 2686 650
rect 2858 594 2890 650
rect 2960 594 2992 650
rect 3062 594 3094 650
rect 3164 594 3196 650
rect 3266 594 3298 650
rect 3368 594 3400 650
rect 3470 594 3502 650
rect 3572 594 3604 650
rect 3674 594 3706 650
rect 3776 594 3808 650
rect 3878 594 3910 650
rect 4082 594 4114 650
rect 4184 594 4216 650
rect 4286 594 4318 650
rect 4388 594 4420 650
rect 4490 594 4522 650
rect 4592 594 4624 650
rect 4694 594 4726 650
rect 4796 594 4828 650
rect 5000 594 5032 650
rect 5102 594 5134 650
rect 5510 594 5542 650
rect 5612 594 5644 650
rect 5816 594 5848 650
<< poly >>
rect 158 664 184 700
rect 260 664 286 700
rect 362 664 388 700
rect 872 664 898 700
rect 974 664 1000 700
rect 1076 664 1102 700
rect 1280 664 1306 700
rect 1484 664 1510 700
rect 1586 664 1612 700
rect 1790 664 1816 700
rect 1994 664 2020 700
rect 2198 664 2224 700
rect 2504 664 2530 700
rect 2606 664 2632 700
rect 2912 664 2938 700
rect 3116 664 3142 700
rect 3320 664 3346 700
rect 3524 664 3550 700
rect 3728 664 3754 700
rect 3932 664 3958 700
rect 4034 664 4060 700
rect 4238 664 4264 700
rect 4340 664 4366 700
rect 4544 664 4570 700
rect 4646 664 4672 700
rect 4850 664 4876 700
rect 4952 664 4978 700
rect 5054 664 5080 700
rect 5564 664 5590 700
rect 5666 664 5692 700
rect 5768 664 5794 700
rect 592 634 668 648
rect 592 631 614 634
rect 566 602 614 631
rect 646 631 668 634
rect 646 602 694 631
rect 566 588 694 602
rect 158 312 184 580
rect 119 298 184 312
rect 119 266 133 298
rect 165 266 184 298
rect 119 252 184 266
rect 158 146 184 252
rect 260 230 286 580
rect 362 476 388 580
rect 362 462 427 476
rect 362 433 381 462
rect 367 430 381 433
rect 413 430 427 462
rect 367 416 427 430
rect 260 216 325 230
rect 260 184 279 216
rect 311 184 325 216
rect 469 206 529 220
rect 469 203 483 206
rect 260 170 325 184
rect 464 174 483 203
rect 515 174 529 206
rect 260 146 286 170
rect 464 160 529 174
rect 464 146 490 160
rect 566 146 592 588
rect 668 146 694 588
rect 5284 634 5360 648
rect 5284 631 5306 634
rect 5258 602 5306 631
rect 5338 631 5360 634
rect 5338 602 5386 631
rect 5258 588 5386 602
rect 872 476 898 580
rect 833 462 898 476
rect 833 430 847 462
rect 879 433 898 462
rect 879 430 893 433
rect 833 416 893 430
rect 974 394 1000 580
rect 974 380 1039 394
rect 974 348 993 380
rect 1025 348 1039 380
rect 974 334 1039 348
rect 731 206 791 220
rect 731 174 745 206
rect 777 203 791 206
rect 777 174 796 203
rect 731 160 796 174
rect 770 146 796 160
rect 974 146 1000 334
rect 1076 312 1102 580
rect 1280 476 1306 580
rect 1484 498 1510 580
rect 1241 462 1306 476
rect 1241 430 1255 462
rect 1287 430 1306 462
rect 1445 484 1510 498
rect 1445 452 1459 484
rect 1491 452 1510 484
rect 1586 476 1612 580
rect 1790 498 1816 580
rect 1445 438 1510 452
rect 1241 416 1306 430
rect 1076 298 1141 312
rect 1076 266 1095 298
rect 1127 266 1141 298
rect 1076 252 1141 266
rect 1076 146 1102 252
rect 1280 146 1306 416
rect 1484 146 1510 438
rect 1547 462 1612 476
rect 1547 430 1561 462
rect 1593 430 1612 462
rect 1751 484 1816 498
rect 1751 452 1765 484
rect 1797 452 1816 484
rect 1751 438 1816 452
rect 1547 416 1612 430
rect 1586 146 1612 416
rect 1790 146 1816 438
rect 1994 476 2020 580
rect 1994 462 2059 476
rect 1994 430 2013 462
rect 2045 430 2059 462
rect 1994 416 2059 430
rect 1994 146 2020 416
rect 2198 204 2224 580
rect 2504 476 2530 580
rect 2606 476 2632 580
rect 2504 462 2632 476
rect 2504 459 2552 462
rect 2402 433 2552 459
rect 2198 190 2263 204
rect 2198 161 2217 190
rect 2203 158 2217 161
rect 2249 158 2263 190
rect 2203 144 2263 158
rect 2402 146 2428 433
rect 2530 430 2552 433
rect 2584 459 2632 462
rect 2584 433 2734 459
rect 2584 430 2606 433
rect 2530 416 2606 430
rect 2708 146 2734 433
rect 2912 204 2938 580
rect 2873 190 2938 204
rect 2873 158 2887 190
rect 2919 161 2938 190
rect 3116 312 3142 580
rect 3116 298 3181 312
rect 3116 266 3135 298
rect 3167 266 3181 298
rect 3116 252 3181 266
rect 2919 158 2933 161
rect 2873 144 2933 158
rect 3116 146 3142 252
rect 3320 230 3346 580
rect 3281 216 3346 230
rect 3281 184 3295 216
rect 3327 184 3346 216
rect 3281 170 3346 184
rect 3320 146 3346 170
rect 3524 476 3550 580
rect 3524 462 3589 476
rect 3524 430 3543 462
rect 3575 430 3589 462
rect 3524 416 3589 430
rect 3524 146 3550 416
rect 3728 394 3754 580
rect 3689 380 3754 394
rect 3689 348 3703 380
rect 3735 348 3754 380
rect 3689 334 3754 348
rect 3728 146 3754 334
rect 3932 312 3958 580
rect 4034 476 4060 580
rect 3995 462 4060 476
rect 3995 430 4009 462
rect 4041 430 4060 462
rect 3995 416 4060 430
rect 3893 298 3958 312
rect 3893 266 3907 298
rect 3939 266 3958 298
rect 3893 252 3958 266
rect 3932 146 3958 252
rect 4034 146 4060 416
rect 4238 394 4264 580
rect 4238 380 4303 394
rect 4238 348 4257 380
rect 4289 348 4303 380
rect 4238 334 4303 348
rect 4238 146 4264 334
rect 4340 230 4366 580
rect 4301 216 4366 230
rect 4301 184 4315 216
rect 4347 184 4366 216
rect 4301 170 4366 184
rect 4340 146 4366 170
rect 4544 312 4570 580
rect 4646 476 4672 580
rect 4607 462 4672 476
rect 4607 430 4621 462
rect 4653 430 4672 462
rect 4607 416 4672 430
rect 4544 298 4609 312
rect 4544 266 4563 298
rect 4595 266 4609 298
rect 4544 252 4609 266
rect 4544 146 4570 252
rect 4646 146 4672 416
rect 4850 394 4876 580
rect 4952 476 4978 580
rect 4913 462 4978 476
rect 4913 430 4927 462
rect 4959 430 4978 462
rect 5054 498 5080 580
rect 5054 484 5119 498
rect 5054 455 5073 484
rect 5059 452 5073 455
rect 5105 452 5119 484
rect 5059 438 5119 452
rect 4913 416 4978 430
rect 4811 380 4876 394
rect 4811 348 4825 380
rect 4857 348 4876 380
rect 4811 334 4876 348
rect 4850 146 4876 334
rect 4952 146 4978 416
rect 5117 216 5177 230
rect 5117 184 5131 216
rect 5163 213 5177 216
rect 5163 184 5182 213
rect 5117 170 5182 184
rect 5156 146 5182 170
rect 5258 146 5284 588
rect 5360 146 5386 588
rect 5564 498 5590 580
rect 5525 484 5590 498
rect 5525 452 5539 484
rect 5571 455 5590 484
rect 5571 452 5585 455
rect 5525 438 5585 452
rect 5666 312 5692 580
rect 5627 298 5692 312
rect 5627 266 5641 298
rect 5673 266 5692 298
rect 5627 252 5692 266
rect 5423 214 5483 228
rect 5423 182 5437 214
rect 5469 211 5483 214
rect 5469 182 5488 211
rect 5423 168 5488 182
rect 5462 146 5488 168
rect 5666 146 5692 252
rect 5768 394 5794 580
rect 5768 380 5833 394
rect 5768 348 5787 380
rect 5819 348 5833 380
rect 5768 334 5833 348
rect 5768 146 5794 334
rect 158 30 184 66
rect 260 30 286 66
rect 464 30 490 66
rect 566 30 592 66
rect 668 30 694 66
rect 770 30 796 66
rect 974 30 1000 66
rect 1076 30 1102 66
rect 1280 30 1306 66
rect 1484 30 1510 66
rect 1586 30 1612 66
rect 1790 30 1816 66
rect 1994 30 2020 66
rect 2402 30 2428 66
rect 2708 30 2734 66
rect 3116 30 3142 66
rect 3320 30 3346 66
rect 3524 30 3550 66
rect 3728 30 3754 66
rect 3932 30 3958 66
rect 4034 30 4060 66
rect 4238 30 4264 66
rect 4340 30 4366 66
rect 4544 30 4570 66
rect 4646 30 4672 66
rect 4850 30 4876 66
rect 4952 30 4978 66
rect 5156 30 5182 66
rect 5258 30 5284 66
rect 5360 30 5386 66
rect 5462 30 5488 66
rect 5666 30 5692 66
rect 5768 30 5794 66
<< polycont >>
rect 614 602 646 634
rect 133 266 165 298
rect 381 430 413 462
rect 279 184 311 216
rect 483 174 515 206
rect 5306 602 5338 634
rect 847 430 879 462
rect 993 348 1025 380
rect 745 174 777 206
rect 1255 430 1287 462
rect 1459 452 1491 484
rect 1095 266 1127 298
rect 1561 430 1593 462
rect 1765 452 1797 484
rect 2013 430 2045 462
rect 2217 158 2249 190
rect 2552 430 2584 462
rect 2887 158 2919 190
rect 3135 266 3167 298
rect 3295 184 3327 216
rect 3543 430 3575 462
rect 3703 348 3735 380
rect 4009 430 4041 462
rect 3907 266 3939 298
rect 4257 348 4289 380
rect 4315 184 4347 216
rect 4621 430 4653 462
rect 4563 266 4595 298
rect 4927 430 4959 462
rect 5073 452 5105 484
rect 4825 348 4857 380
rect 5131 184 5163 216
rect 5539 452 5571 484
rect 5641 266 5673 298
rect 5437 182 5469 214
rect 5787 348 5819 380
<< metal1 >>
rect 0 712 5952 800
rect 104 650 136 712
rect 410 650 442 712
rect 94 594 104 650
rect 136 594 146 650
rect 298 594 308 650
rect 340 594 350 650
rect 400 594 410 650
rect 442 594 452 650
rect 609 638 651 663
rect 818 650 850 712
rect 1124 650 1156 712
rect 1226 650 1258 712
rect 1430 650 1462 712
rect 1736 650 1768 712
rect 2042 650 2074 712
rect 2552 650 2584 712
rect 3164 650 3196 712
rect 3266 650 3298 712
rect 3572 650 3604 712
rect 3674 650 3706 712
rect 3878 650 3910 712
rect 4184 650 4216 712
rect 4388 650 4420 712
rect 4592 650 4624 712
rect 4796 650 4828 712
rect 5102 650 5134 712
rect 609 598 610 638
rect 650 598 651 638
rect 298 580 350 594
rect 201 384 243 394
rect 201 344 202 384
rect 242 344 243 384
rect 118 308 160 327
rect 118 302 165 308
rect 118 262 119 302
rect 159 298 165 302
rect 159 262 165 266
rect 118 256 165 262
rect 118 237 160 256
rect 201 150 243 344
rect 303 384 345 580
rect 386 472 428 536
rect 609 498 651 598
rect 808 594 818 650
rect 850 594 860 650
rect 910 594 920 650
rect 952 594 962 650
rect 1114 594 1124 650
rect 1156 594 1166 650
rect 1216 594 1226 650
rect 1258 594 1268 650
rect 1318 594 1328 650
rect 1360 594 1370 650
rect 1420 594 1430 650
rect 1462 594 1472 650
rect 1624 594 1634 650
rect 1666 594 1676 650
rect 1726 594 1736 650
rect 1768 594 1778 650
rect 1828 594 1838 650
rect 1870 594 1880 650
rect 910 580 962 594
rect 1318 580 1370 594
rect 1624 580 1676 594
rect 1828 580 1880 594
rect 1930 594 1940 650
rect 1972 594 1982 650
rect 2032 594 2042 650
rect 2074 594 2084 650
rect 2134 594 2144 650
rect 2176 594 2186 650
rect 1930 580 1982 594
rect 2134 580 2186 594
rect 2236 594 2246 650
rect 2278 594 2288 650
rect 2236 580 2288 594
rect 2440 594 2450 650
rect 2482 594 2492 650
rect 2542 594 2552 650
rect 2584 594 2594 650
rect 2644 594 2654 650
rect 2686 594 2696 650
rect 2440 580 2492 594
rect 2644 580 2696 594
rect 2848 594 2858 650
rect 2890 594 2900 650
rect 2848 580 2900 594
rect 2950 594 2960 650
rect 2992 594 3002 650
rect 2950 580 3002 594
rect 3052 594 3062 650
rect 3094 594 3104 650
rect 3154 594 3164 650
rect 3196 594 3206 650
rect 3256 594 3266 650
rect 3298 594 3308 650
rect 3358 594 3368 650
rect 3400 594 3410 650
rect 3052 580 3104 594
rect 3358 580 3410 594
rect 3460 594 3470 650
rect 3502 594 3512 650
rect 3562 594 3572 650
rect 3604 594 3614 650
rect 3664 594 3674 650
rect 3706 594 3716 650
rect 3766 594 3776 650
rect 3808 594 3818 650
rect 3868 594 3878 650
rect 3910 594 3920 650
rect 4072 594 4082 650
rect 4114 594 4124 650
rect 4174 594 4184 650
rect 4216 594 4226 650
rect 4276 594 4286 650
rect 4318 594 4328 650
rect 4378 594 4388 650
rect 4420 594 4430 650
rect 4480 594 4490 650
rect 4522 594 4532 650
rect 4582 594 4592 650
rect 4624 594 4634 650
rect 4684 594 4694 650
rect 4726 594 4736 650
rect 4786 594 4796 650
rect 4828 594 4838 650
rect 4990 594 5000 650
rect 5032 594 5042 650
rect 5092 594 5102 650
rect 5134 594 5144 650
rect 5301 638 5343 663
rect 5510 650 5542 712
rect 5816 650 5848 712
rect 5301 598 5302 638
rect 5342 598 5343 638
rect 3460 580 3512 594
rect 3766 580 3818 594
rect 4072 580 4124 594
rect 4276 580 4328 594
rect 4480 580 4532 594
rect 4684 580 4736 594
rect 4990 580 5042 594
rect 381 466 428 472
rect 381 462 387 466
rect 381 426 387 430
rect 427 426 428 466
rect 381 420 428 426
rect 386 401 428 420
rect 832 472 874 491
rect 832 466 879 472
rect 832 426 833 466
rect 873 462 879 466
rect 873 426 879 430
rect 832 420 879 426
rect 832 401 874 420
rect 303 344 304 384
rect 344 344 345 384
rect 303 334 345 344
rect 284 226 326 245
rect 279 220 326 226
rect 279 216 285 220
rect 279 180 285 184
rect 325 180 326 220
rect 488 216 530 235
rect 279 174 326 180
rect 284 155 326 174
rect 483 206 530 216
rect 515 174 530 206
rect 483 164 530 174
rect 196 132 248 150
rect 94 80 104 132
rect 136 80 146 132
rect 196 80 206 132
rect 238 80 248 132
rect 488 80 530 164
rect 730 216 772 235
rect 915 220 957 580
rect 1323 548 1365 580
rect 1240 472 1282 536
rect 1323 508 1324 548
rect 1364 508 1365 548
rect 1240 466 1287 472
rect 1240 426 1241 466
rect 1281 462 1287 466
rect 1281 426 1287 430
rect 1240 420 1287 426
rect 998 390 1040 409
rect 1240 401 1282 420
rect 993 384 1040 390
rect 993 380 999 384
rect 993 344 999 348
rect 1039 344 1040 384
rect 993 338 1040 344
rect 998 319 1040 338
rect 1100 308 1142 327
rect 1095 302 1142 308
rect 1095 298 1101 302
rect 1095 262 1101 266
rect 1141 262 1142 302
rect 1095 256 1142 262
rect 1100 237 1142 256
rect 730 206 777 216
rect 730 174 745 206
rect 730 164 777 174
rect 915 180 916 220
rect 956 180 957 220
rect 915 170 957 180
rect 1017 220 1059 230
rect 1017 180 1018 220
rect 1058 180 1059 220
rect 604 80 614 132
rect 646 80 656 132
rect 730 80 772 164
rect 1017 150 1059 180
rect 1323 150 1365 508
rect 1444 548 1486 558
rect 1444 508 1445 548
rect 1485 528 1486 548
rect 1485 508 1491 528
rect 1444 498 1491 508
rect 1459 484 1491 498
rect 1459 442 1491 452
rect 1546 472 1588 491
rect 1546 466 1593 472
rect 1546 426 1547 466
rect 1587 462 1593 466
rect 1587 426 1593 430
rect 1546 420 1593 426
rect 1546 401 1588 420
rect 1527 302 1569 312
rect 1527 262 1528 302
rect 1568 262 1569 302
rect 1527 150 1569 262
rect 1629 302 1671 580
rect 1750 548 1792 558
rect 1750 508 1751 548
rect 1791 528 1792 548
rect 1791 508 1797 528
rect 1750 498 1797 508
rect 1765 484 1797 498
rect 1765 442 1797 452
rect 1833 466 1875 580
rect 1629 262 1630 302
rect 1670 262 1671 302
rect 1629 252 1671 262
rect 1833 426 1834 466
rect 1874 426 1875 466
rect 1833 150 1875 426
rect 1935 150 1977 580
rect 2018 472 2060 491
rect 2013 466 2060 472
rect 2013 462 2019 466
rect 2013 426 2019 430
rect 2059 426 2060 466
rect 2013 420 2060 426
rect 2018 401 2060 420
rect 2139 384 2181 580
rect 2139 344 2140 384
rect 2180 344 2181 384
rect 2139 334 2181 344
rect 2241 302 2283 580
rect 2241 262 2242 302
rect 2282 262 2283 302
rect 2241 252 2283 262
rect 2343 384 2385 394
rect 2343 344 2344 384
rect 2384 344 2385 384
rect 2217 190 2249 200
rect 1012 132 1064 150
rect 1318 132 1370 150
rect 1522 132 1574 150
rect 1828 132 1880 150
rect 1012 80 1022 132
rect 1054 80 1064 132
rect 1114 80 1124 132
rect 1156 80 1166 132
rect 1216 80 1226 132
rect 1258 80 1268 132
rect 1318 80 1328 132
rect 1360 80 1370 132
rect 1420 80 1430 132
rect 1462 80 1472 132
rect 1522 80 1532 132
rect 1564 80 1574 132
rect 1624 80 1634 132
rect 1666 80 1676 132
rect 1726 80 1736 132
rect 1768 80 1778 132
rect 1828 80 1838 132
rect 1870 80 1880 132
rect 1930 134 1982 150
rect 1930 94 1936 134
rect 1976 94 1982 134
rect 2217 144 2249 158
rect 2343 150 2385 344
rect 2445 302 2487 580
rect 2547 466 2589 491
rect 2547 426 2548 466
rect 2588 426 2589 466
rect 2547 401 2589 426
rect 2445 262 2446 302
rect 2486 262 2487 302
rect 2445 150 2487 262
rect 2649 384 2691 580
rect 2649 344 2650 384
rect 2690 344 2691 384
rect 2649 150 2691 344
rect 2853 384 2895 580
rect 2853 344 2854 384
rect 2894 344 2895 384
rect 2853 334 2895 344
rect 2751 220 2793 230
rect 2751 180 2752 220
rect 2792 180 2793 220
rect 2955 220 2997 580
rect 2751 150 2793 180
rect 2887 190 2919 200
rect 2955 180 2956 220
rect 2996 180 2997 220
rect 2955 170 2997 180
rect 3057 466 3099 580
rect 3057 426 3058 466
rect 3098 426 3099 466
rect 2217 134 2264 144
rect 1930 80 1940 94
rect 1972 80 1982 94
rect 2032 80 2042 132
rect 2074 80 2084 132
rect 2217 114 2223 134
rect 2222 94 2223 114
rect 2263 94 2264 134
rect 2222 84 2264 94
rect 2338 132 2390 150
rect 2338 80 2348 132
rect 2380 80 2390 132
rect 2440 132 2492 150
rect 2440 80 2450 132
rect 2482 80 2492 132
rect 2644 132 2696 150
rect 2644 80 2654 132
rect 2686 80 2696 132
rect 2746 132 2798 150
rect 2887 144 2919 158
rect 3057 150 3099 426
rect 3363 466 3405 580
rect 3363 426 3364 466
rect 3404 426 3405 466
rect 3363 416 3405 426
rect 3140 308 3182 327
rect 3135 302 3182 308
rect 3135 298 3141 302
rect 3135 262 3141 266
rect 3181 262 3182 302
rect 3135 256 3182 262
rect 3140 237 3182 256
rect 3280 226 3322 245
rect 3280 220 3327 226
rect 3280 180 3281 220
rect 3321 216 3327 220
rect 3321 180 3327 184
rect 3280 174 3327 180
rect 3465 220 3507 580
rect 3548 472 3590 491
rect 3543 466 3590 472
rect 3543 462 3549 466
rect 3543 426 3549 430
rect 3589 426 3590 466
rect 3543 420 3590 426
rect 3548 401 3590 420
rect 3688 390 3730 409
rect 3688 384 3735 390
rect 3688 344 3689 384
rect 3729 380 3735 384
rect 3729 344 3735 348
rect 3688 338 3735 344
rect 3688 319 3730 338
rect 3465 180 3466 220
rect 3506 180 3507 220
rect 3280 155 3322 174
rect 3465 170 3507 180
rect 3771 220 3813 580
rect 4077 548 4119 580
rect 4077 508 4078 548
rect 4118 508 4119 548
rect 4077 498 4119 508
rect 4281 548 4323 580
rect 4281 508 4282 548
rect 4322 508 4323 548
rect 4281 498 4323 508
rect 4383 548 4425 558
rect 4383 508 4384 548
rect 4424 508 4425 548
rect 3994 472 4036 491
rect 3994 466 4041 472
rect 3994 426 3995 466
rect 4035 462 4041 466
rect 4035 426 4041 430
rect 3994 420 4041 426
rect 3994 401 4036 420
rect 4262 390 4304 409
rect 4257 384 4304 390
rect 4257 380 4263 384
rect 4257 344 4263 348
rect 4303 344 4304 384
rect 4257 338 4304 344
rect 3892 308 3934 327
rect 4262 319 4304 338
rect 3892 302 3939 308
rect 3892 262 3893 302
rect 3933 298 3939 302
rect 3933 262 3939 266
rect 3892 256 3939 262
rect 3892 237 3934 256
rect 3771 180 3772 220
rect 3812 180 3813 220
rect 3771 150 3813 180
rect 4300 226 4342 245
rect 4300 220 4347 226
rect 4300 180 4301 220
rect 4341 216 4347 220
rect 4341 180 4347 184
rect 4300 174 4347 180
rect 4300 155 4342 174
rect 4383 150 4425 508
rect 4485 220 4527 580
rect 4606 472 4648 491
rect 4606 466 4653 472
rect 4606 426 4607 466
rect 4647 462 4653 466
rect 4647 426 4653 430
rect 4606 420 4653 426
rect 4606 401 4648 420
rect 4568 308 4610 327
rect 4563 302 4610 308
rect 4563 298 4569 302
rect 4563 262 4569 266
rect 4609 262 4610 302
rect 4563 256 4610 262
rect 4568 237 4610 256
rect 4485 180 4486 220
rect 4526 180 4527 220
rect 4485 150 4527 180
rect 4689 220 4731 580
rect 4912 472 4954 491
rect 4912 466 4959 472
rect 4912 426 4913 466
rect 4953 462 4959 466
rect 4953 426 4959 430
rect 4912 420 4959 426
rect 4810 390 4852 409
rect 4912 401 4954 420
rect 4810 384 4857 390
rect 4810 344 4811 384
rect 4851 380 4857 384
rect 4851 344 4857 348
rect 4810 338 4857 344
rect 4810 319 4852 338
rect 4689 180 4690 220
rect 4730 180 4731 220
rect 4689 170 4731 180
rect 4893 302 4935 312
rect 4893 262 4894 302
rect 4934 262 4935 302
rect 4893 150 4935 262
rect 4995 302 5037 580
rect 5301 573 5343 598
rect 5500 594 5510 650
rect 5542 594 5552 650
rect 5602 594 5612 650
rect 5644 594 5654 650
rect 5806 594 5816 650
rect 5848 594 5858 650
rect 5602 580 5654 594
rect 5078 548 5120 558
rect 5078 528 5079 548
rect 5073 508 5079 528
rect 5119 508 5120 548
rect 5073 498 5120 508
rect 5524 548 5566 558
rect 5524 508 5525 548
rect 5565 528 5566 548
rect 5565 508 5571 528
rect 5524 498 5571 508
rect 5073 484 5105 498
rect 5073 442 5105 452
rect 5539 484 5571 498
rect 5539 442 5571 452
rect 5607 466 5649 580
rect 5607 426 5608 466
rect 5648 426 5649 466
rect 5607 416 5649 426
rect 5709 466 5751 536
rect 5709 426 5710 466
rect 5750 426 5751 466
rect 4995 262 4996 302
rect 5036 262 5037 302
rect 4995 252 5037 262
rect 5626 308 5668 327
rect 5626 302 5673 308
rect 5626 262 5627 302
rect 5667 298 5673 302
rect 5667 262 5673 266
rect 5626 256 5673 262
rect 5116 226 5158 245
rect 5626 237 5668 256
rect 5116 220 5163 226
rect 5116 180 5117 220
rect 5157 216 5163 220
rect 5157 180 5163 184
rect 5116 174 5163 180
rect 5437 214 5469 224
rect 5116 155 5158 174
rect 2746 80 2756 132
rect 2788 80 2798 132
rect 2872 134 2919 144
rect 2872 94 2873 134
rect 2913 114 2919 134
rect 3052 132 3104 150
rect 3766 132 3818 150
rect 3970 134 4022 150
rect 2913 94 2914 114
rect 2872 84 2914 94
rect 3052 80 3062 132
rect 3094 80 3104 132
rect 3358 80 3368 132
rect 3400 80 3410 132
rect 3460 80 3470 132
rect 3502 80 3512 132
rect 3766 80 3776 132
rect 3808 80 3818 132
rect 3868 80 3878 132
rect 3910 80 3920 132
rect 3970 94 3976 134
rect 4016 94 4022 134
rect 4174 134 4226 150
rect 3970 80 3980 94
rect 4012 80 4022 94
rect 4072 80 4082 132
rect 4114 80 4124 132
rect 4174 94 4180 134
rect 4220 94 4226 134
rect 4174 80 4184 94
rect 4216 80 4226 94
rect 4378 132 4430 150
rect 4378 80 4388 132
rect 4420 80 4430 132
rect 4480 132 4532 150
rect 4888 132 4940 150
rect 5437 144 5469 182
rect 5709 150 5751 426
rect 5792 390 5834 409
rect 5787 384 5834 390
rect 5787 380 5793 384
rect 5787 344 5793 348
rect 5833 344 5834 384
rect 5787 338 5834 344
rect 5792 319 5834 338
rect 5422 134 5469 144
rect 4480 80 4490 132
rect 4522 80 4532 132
rect 4684 80 4694 132
rect 4726 80 4736 132
rect 4786 80 4796 132
rect 4828 80 4838 132
rect 4888 80 4898 132
rect 4930 80 4940 132
rect 5296 80 5306 132
rect 5338 80 5348 132
rect 5422 94 5423 134
rect 5463 114 5469 134
rect 5704 132 5756 150
rect 5463 94 5464 114
rect 5422 84 5464 94
rect 5704 80 5714 132
rect 5746 80 5756 132
rect 5806 80 5816 132
rect 5848 80 5858 132
rect 104 44 136 80
rect 614 44 646 80
rect 1124 44 1156 80
rect 1226 44 1258 80
rect 1430 44 1462 80
rect 1634 44 1666 80
rect 1736 44 1768 80
rect 2042 44 2074 80
rect 3368 44 3400 80
rect 3470 44 3502 80
rect 3878 44 3910 80
rect 4082 44 4114 80
rect 4694 44 4726 80
rect 4796 44 4828 80
rect 5306 44 5338 80
rect 5816 44 5848 80
rect 0 -44 5952 44
<< via1 >>
rect 610 634 650 638
rect 610 602 614 634
rect 614 602 646 634
rect 646 602 650 634
rect 610 598 650 602
rect 202 344 242 384
rect 119 298 159 302
rect 119 266 133 298
rect 133 266 159 298
rect 119 262 159 266
rect 5302 634 5342 638
rect 5302 602 5306 634
rect 5306 602 5338 634
rect 5338 602 5342 634
rect 5302 598 5342 602
rect 387 462 427 466
rect 387 430 413 462
rect 413 430 427 462
rect 387 426 427 430
rect 833 462 873 466
rect 833 430 847 462
rect 847 430 873 462
rect 833 426 873 430
rect 304 344 344 384
rect 285 216 325 220
rect 285 184 311 216
rect 311 184 325 216
rect 285 180 325 184
rect 1324 508 1364 548
rect 1241 462 1281 466
rect 1241 430 1255 462
rect 1255 430 1281 462
rect 1241 426 1281 430
rect 999 380 1039 384
rect 999 348 1025 380
rect 1025 348 1039 380
rect 999 344 1039 348
rect 1101 298 1141 302
rect 1101 266 1127 298
rect 1127 266 1141 298
rect 1101 262 1141 266
rect 916 180 956 220
rect 1018 180 1058 220
rect 1445 508 1485 548
rect 1547 462 1587 466
rect 1547 430 1561 462
rect 1561 430 1587 462
rect 1547 426 1587 430
rect 1528 262 1568 302
rect 1751 508 1791 548
rect 1630 262 1670 302
rect 1834 426 1874 466
rect 2019 462 2059 466
rect 2019 430 2045 462
rect 2045 430 2059 462
rect 2019 426 2059 430
rect 2140 344 2180 384
rect 2242 262 2282 302
rect 2344 344 2384 384
rect 1936 132 1976 134
rect 1936 94 1940 132
rect 1940 94 1972 132
rect 1972 94 1976 132
rect 2548 462 2588 466
rect 2548 430 2552 462
rect 2552 430 2584 462
rect 2584 430 2588 462
rect 2548 426 2588 430
rect 2446 262 2486 302
rect 2650 344 2690 384
rect 2854 344 2894 384
rect 2752 180 2792 220
rect 2956 180 2996 220
rect 3058 426 3098 466
rect 2223 94 2263 134
rect 3364 426 3404 466
rect 3141 298 3181 302
rect 3141 266 3167 298
rect 3167 266 3181 298
rect 3141 262 3181 266
rect 3281 216 3321 220
rect 3281 184 3295 216
rect 3295 184 3321 216
rect 3281 180 3321 184
rect 3549 462 3589 466
rect 3549 430 3575 462
rect 3575 430 3589 462
rect 3549 426 3589 430
rect 3689 380 3729 384
rect 3689 348 3703 380
rect 3703 348 3729 380
rect 3689 344 3729 348
rect 3466 180 3506 220
rect 4078 508 4118 548
rect 4282 508 4322 548
rect 4384 508 4424 548
rect 3995 462 4035 466
rect 3995 430 4009 462
rect 4009 430 4035 462
rect 3995 426 4035 430
rect 4263 380 4303 384
rect 4263 348 4289 380
rect 4289 348 4303 380
rect 4263 344 4303 348
rect 3893 298 3933 302
rect 3893 266 3907 298
rect 3907 266 3933 298
rect 3893 262 3933 266
rect 3772 180 3812 220
rect 4301 216 4341 220
rect 4301 184 4315 216
rect 4315 184 4341 216
rect 4301 180 4341 184
rect 4607 462 4647 466
rect 4607 430 4621 462
rect 4621 430 4647 462
rect 4607 426 4647 430
rect 4569 298 4609 302
rect 4569 266 4595 298
rect 4595 266 4609 298
rect 4569 262 4609 266
rect 4486 180 4526 220
rect 4913 462 4953 466
rect 4913 430 4927 462
rect 4927 430 4953 462
rect 4913 426 4953 430
rect 4811 380 4851 384
rect 4811 348 4825 380
rect 4825 348 4851 380
rect 4811 344 4851 348
rect 4690 180 4730 220
rect 4894 262 4934 302
rect 5079 508 5119 548
rect 5525 508 5565 548
rect 5608 426 5648 466
rect 5710 426 5750 466
rect 4996 262 5036 302
rect 5627 298 5667 302
rect 5627 266 5641 298
rect 5641 266 5667 298
rect 5627 262 5667 266
rect 5117 216 5157 220
rect 5117 184 5131 216
rect 5131 184 5157 216
rect 5117 180 5157 184
rect 2873 94 2913 134
rect 3976 132 4016 134
rect 3976 94 3980 132
rect 3980 94 4012 132
rect 4012 94 4016 132
rect 4180 132 4220 134
rect 4180 94 4184 132
rect 4184 94 4216 132
rect 4216 94 4220 132
rect 5793 380 5833 384
rect 5793 348 5819 380
rect 5819 348 5833 380
rect 5793 344 5833 348
rect 5423 94 5463 134
<< metal2 >>
rect 558 598 610 638
rect 650 598 702 638
rect 5250 598 5302 638
rect 5342 598 5394 638
rect 1314 508 1324 548
rect 1364 508 1445 548
rect 1485 508 1495 548
rect 1699 508 1751 548
rect 1791 508 1843 548
rect 4026 508 4078 548
rect 4118 508 4170 548
rect 4230 508 4282 548
rect 4322 508 4384 548
rect 4424 508 4476 548
rect 5027 508 5079 548
rect 5119 508 5171 548
rect 5473 508 5525 548
rect 5565 508 5617 548
rect 335 426 387 466
rect 427 426 479 466
rect 781 426 833 466
rect 873 426 925 466
rect 1189 426 1241 466
rect 1281 426 1333 466
rect 1537 426 1547 466
rect 1587 426 1834 466
rect 1874 426 2019 466
rect 2059 426 2548 466
rect 2588 426 2598 466
rect 3006 426 3058 466
rect 3098 426 3150 466
rect 3312 426 3364 466
rect 3404 426 3549 466
rect 3589 426 3641 466
rect 3985 426 3995 466
rect 4035 426 4607 466
rect 4647 426 4913 466
rect 4953 426 5608 466
rect 5648 426 5710 466
rect 5750 426 5760 466
rect 192 344 202 384
rect 242 344 304 384
rect 344 344 999 384
rect 1039 344 2140 384
rect 2180 344 2344 384
rect 2384 344 2394 384
rect 2640 344 2650 384
rect 2690 344 2854 384
rect 2894 344 3689 384
rect 3729 344 3739 384
rect 4211 344 4263 384
rect 4303 344 4355 384
rect 4759 344 4811 384
rect 4851 344 4903 384
rect 5741 344 5793 384
rect 5833 344 5885 384
rect 109 262 119 302
rect 159 262 1101 302
rect 1141 262 1528 302
rect 1568 262 1630 302
rect 1670 262 1680 302
rect 2232 262 2242 302
rect 2282 262 2446 302
rect 2486 262 3141 302
rect 3181 262 3191 302
rect 3883 262 3893 302
rect 3933 262 4569 302
rect 4609 262 4894 302
rect 4934 262 4996 302
rect 5036 262 5627 302
rect 5667 262 5677 302
rect 275 180 285 220
rect 325 180 916 220
rect 956 180 1018 220
rect 1058 180 2752 220
rect 2792 180 2956 220
rect 2996 180 3006 220
rect 3229 180 3281 220
rect 3321 180 3466 220
rect 3506 180 3558 220
rect 3720 180 3772 220
rect 3812 180 3864 220
rect 4291 180 4301 220
rect 4341 180 4486 220
rect 4526 180 4690 220
rect 4730 180 4740 220
rect 5065 180 5117 220
rect 5157 180 5209 220
rect 1926 94 1936 134
rect 1976 94 2223 134
rect 2263 94 2873 134
rect 2913 94 2923 134
rect 3966 94 3976 134
rect 4016 94 4180 134
rect 4220 94 4230 134
rect 5371 94 5423 134
rect 5463 94 5515 134
<< via2 >>
rect 610 598 650 638
rect 5302 598 5342 638
rect 1751 508 1791 548
rect 4078 508 4118 548
rect 4282 508 4322 548
rect 4384 508 4424 548
rect 5079 508 5119 548
rect 5525 508 5565 548
rect 387 426 427 466
rect 833 426 873 466
rect 1241 426 1281 466
rect 3058 426 3098 466
rect 3364 426 3404 466
rect 3549 426 3589 466
rect 4263 344 4303 384
rect 4811 344 4851 384
rect 5793 344 5833 384
rect 3281 180 3321 220
rect 3466 180 3506 220
rect 3772 180 3812 220
rect 5117 180 5157 220
rect 5423 94 5463 134
<< metal3 >>
rect 600 598 610 638
rect 650 598 763 638
rect 803 598 813 638
rect 1365 598 1375 638
rect 1415 598 4435 638
rect 4475 598 4485 638
rect 4629 598 4639 638
rect 4679 598 5302 638
rect 5342 598 5352 638
rect 1741 508 1751 548
rect 1791 508 4078 548
rect 4118 508 4282 548
rect 4322 508 4384 548
rect 4424 508 4434 548
rect 4527 508 4537 548
rect 4577 508 5079 548
rect 5119 508 5525 548
rect 5565 508 5575 548
rect 377 426 387 466
rect 427 426 833 466
rect 873 426 967 466
rect 1007 426 1017 466
rect 1231 426 1241 466
rect 1281 426 1375 466
rect 1415 426 1425 466
rect 3048 426 3058 466
rect 3098 426 3364 466
rect 3404 426 3549 466
rect 3589 426 3925 466
rect 3965 426 3975 466
rect 4425 426 4435 466
rect 4475 426 4792 466
rect 4832 426 4842 466
rect 753 344 763 384
rect 803 344 4263 384
rect 4303 344 4639 384
rect 4679 344 4689 384
rect 4782 344 4792 384
rect 4851 344 5793 384
rect 5833 344 5843 384
rect 957 262 967 302
rect 1007 262 4537 302
rect 4577 262 4587 302
rect 3271 180 3281 220
rect 3321 180 3466 220
rect 3506 180 3772 220
rect 3812 180 5117 220
rect 5157 180 5167 220
rect 3915 94 3925 134
rect 3965 94 5423 134
rect 5463 94 5473 134
<< via3 >>
rect 763 598 803 638
rect 1375 598 1415 638
rect 4435 598 4475 638
rect 4639 598 4679 638
rect 4537 508 4577 548
rect 967 426 1007 466
rect 1375 426 1415 466
rect 3925 426 3965 466
rect 4435 426 4475 466
rect 4792 426 4832 466
rect 763 344 803 384
rect 4639 344 4679 384
rect 4792 344 4811 384
rect 4811 344 4832 384
rect 967 262 1007 302
rect 4537 262 4577 302
rect 3925 94 3965 134
<< metal4 >>
rect 763 638 803 648
rect 763 384 803 598
rect 1375 638 1415 648
rect 763 334 803 344
rect 967 466 1007 476
rect 967 302 1007 426
rect 1375 466 1415 598
rect 4435 638 4475 648
rect 1375 416 1415 426
rect 3925 466 3965 476
rect 967 252 1007 262
rect 3925 134 3965 426
rect 4435 466 4475 598
rect 4639 638 4679 648
rect 4435 416 4475 426
rect 4537 548 4577 558
rect 4537 302 4577 508
rect 4639 384 4679 598
rect 4639 334 4679 344
rect 4792 466 4832 477
rect 4792 384 4832 426
rect 4792 333 4832 344
rect 4537 252 4577 262
rect 3925 84 3965 94
<< labels >>
rlabel metal1 488 80 530 140 0 D
port 1 nsew signal input
rlabel metal1 730 80 772 140 0 D_N
port 2 nsew signal input
rlabel metal1 386 476 428 536 0 PRE_N
port 3 nsew signal input
rlabel metal1 609 498 651 558 0 EVAL
port 4 nsew signal input
rlabel metal1 1240 476 1282 536 0 DIS
port 5 nsew signal input
rlabel metal1 4893 162 4935 222 0 Q
port 6 nsew signal output
rlabel metal1 5709 476 5751 536 0 Q_N
port 7 nsew signal output
rlabel metal1 0 712 5952 800 0 VDD
port 8 nsew power bidirectional abutment
rlabel metal1 0 -44 5952 44 0 VSS
port 9 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 5952 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
