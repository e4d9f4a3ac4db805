magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 2796 3824 2800
rect -2040 -1620 3864 2796
rect -2000 -2044 3824 -1620
<< nwell >>
rect -40 380 1864 796
<< nmos >>
rect 152 66 178 146
rect 254 66 280 146
rect 376 66 402 146
rect 612 66 638 146
rect 746 66 772 146
rect 848 66 874 146
rect 950 66 976 146
rect 1052 66 1078 146
rect 1186 66 1212 146
rect 1422 66 1448 146
rect 1544 66 1570 146
rect 1646 66 1672 146
<< pmos >>
rect 152 580 178 664
rect 254 580 280 664
rect 376 580 402 664
rect 1422 580 1448 664
rect 1544 580 1570 664
rect 1646 580 1672 664
<< ndiff >>
rect 84 132 152 146
rect 84 80 98 132
rect 130 80 152 132
rect 84 66 152 80
rect 178 132 254 146
rect 178 80 200 132
rect 232 80 254 132
rect 178 66 254 80
rect 280 132 376 146
rect 280 80 312 132
rect 344 80 376 132
rect 280 66 376 80
rect 402 132 502 146
rect 402 80 456 132
rect 488 80 502 132
rect 402 66 502 80
rect 544 132 612 146
rect 544 80 558 132
rect 590 80 612 132
rect 544 66 612 80
rect 638 132 746 146
rect 638 80 660 132
rect 692 80 746 132
rect 638 66 746 80
rect 772 66 848 146
rect 874 132 950 146
rect 874 80 896 132
rect 928 80 950 132
rect 874 66 950 80
rect 976 66 1052 146
rect 1078 132 1186 146
rect 1078 80 1132 132
rect 1164 80 1186 132
rect 1078 66 1186 80
rect 1212 132 1280 146
rect 1212 80 1234 132
rect 1266 80 1280 132
rect 1212 66 1280 80
rect 1322 132 1422 146
rect 1322 80 1336 132
rect 1368 80 1422 132
rect 1322 66 1422 80
rect 1448 132 1544 146
rect 1448 80 1480 132
rect 1512 80 1544 132
rect 1448 66 1544 80
rect 1570 132 1646 146
rect 1570 80 1592 132
rect 1624 80 1646 132
rect 1570 66 1646 80
rect 1672 132 1740 146
rect 1672 80 1694 132
rect 1726 80 1740 132
rect 1672 66 1740 80
<< pdiff >>
rect 84 650 152 664
rect 84 594 98 650
rect 130 594 152 650
rect 84 580 152 594
rect 178 580 254 664
rect 280 650 376 664
rect 280 594 312 650
rect 344 594 376 650
rect 280 580 376 594
rect 402 650 470 664
rect 402 594 424 650
rect 456 594 470 650
rect 402 580 470 594
rect 1354 650 1422 664
rect 1354 594 1368 650
rect 1400 594 1422 650
rect 1354 580 1422 594
rect 1448 650 1544 664
rect 1448 594 1480 650
rect 1512 594 1544 650
rect 1448 580 1544 594
rect 1570 580 1646 664
rect 1672 650 1740 664
rect 1672 594 1694 650
rect 1726 594 1740 650
rect 1672 580 1740 594
<< ndiffc >>
rect 98 80 130 132
rect 200 80 232 132
rect 312 80 344 132
rect 456 80 488 132
rect 558 80 590 132
rect 660 80 692 132
rect 896 80 928 132
rect 1132 80 1164 132
rect 1234 80 1266 132
rect 1336 80 1368 132
rect 1480 80 1512 132
rect 1592 80 1624 132
rect 1694 80 1726 132
<< pdiffc >>
rect 98 594 130 650
rect 312 594 344 650
rect 424 594 456 650
rect 1368 594 1400 650
rect 1480 594 1512 650
rect 1694 594 1726 650
<< poly >>
rect 152 664 178 700
rect 254 664 280 700
rect 376 664 402 700
rect 1422 664 1448 700
rect 1544 664 1570 700
rect 1646 664 1672 700
rect 152 318 178 580
rect 254 552 280 580
rect 237 538 297 552
rect 237 506 251 538
rect 283 506 297 538
rect 237 492 297 506
rect 135 304 195 318
rect 135 272 149 304
rect 181 272 195 304
rect 135 258 195 272
rect 152 146 178 258
rect 254 146 280 492
rect 376 396 402 580
rect 1422 396 1448 580
rect 1544 552 1570 580
rect 1527 538 1587 552
rect 1527 506 1541 538
rect 1573 506 1587 538
rect 1527 492 1587 506
rect 359 382 419 396
rect 359 350 373 382
rect 405 350 419 382
rect 359 336 419 350
rect 1405 382 1465 396
rect 1405 350 1419 382
rect 1451 350 1465 382
rect 550 319 1274 345
rect 1405 336 1465 350
rect 359 206 419 220
rect 359 174 373 206
rect 405 203 419 206
rect 550 203 576 319
rect 405 177 576 203
rect 612 256 1212 282
rect 612 220 638 256
rect 612 206 675 220
rect 405 174 419 177
rect 359 160 419 174
rect 612 174 629 206
rect 661 174 675 206
rect 612 160 675 174
rect 729 206 789 220
rect 729 174 743 206
rect 775 174 789 206
rect 729 160 789 174
rect 831 206 891 220
rect 831 174 845 206
rect 877 174 891 206
rect 831 160 891 174
rect 933 206 993 220
rect 933 174 947 206
rect 979 174 993 206
rect 933 160 993 174
rect 1035 206 1095 220
rect 1035 174 1049 206
rect 1081 174 1095 206
rect 1035 160 1095 174
rect 376 146 402 160
rect 612 146 638 160
rect 746 146 772 160
rect 848 146 874 160
rect 950 146 976 160
rect 1052 146 1078 160
rect 1186 146 1212 256
rect 1248 203 1274 319
rect 1248 177 1448 203
rect 1422 146 1448 177
rect 1544 146 1570 492
rect 1646 318 1672 580
rect 1629 304 1689 318
rect 1629 272 1643 304
rect 1675 272 1689 304
rect 1629 258 1689 272
rect 1646 146 1672 258
rect 152 30 178 66
rect 254 30 280 66
rect 376 30 402 66
rect 612 30 638 66
rect 746 30 772 66
rect 848 30 874 66
rect 950 30 976 66
rect 1052 30 1078 66
rect 1186 30 1212 66
rect 1422 30 1448 66
rect 1544 30 1570 66
rect 1646 30 1672 66
<< polycont >>
rect 251 506 283 538
rect 149 272 181 304
rect 1541 506 1573 538
rect 373 350 405 382
rect 1419 350 1451 382
rect 373 174 405 206
rect 629 174 661 206
rect 743 174 775 206
rect 845 174 877 206
rect 947 174 979 206
rect 1049 174 1081 206
rect 1643 272 1675 304
<< metal1 >>
rect 0 712 1824 800
rect 98 650 130 712
rect 424 650 456 712
rect 1368 650 1400 712
rect 1694 650 1726 712
rect 88 594 98 650
rect 130 594 140 650
rect 302 636 312 650
rect 344 636 354 650
rect 302 596 308 636
rect 348 596 354 636
rect 302 594 312 596
rect 344 594 354 596
rect 414 594 424 650
rect 456 594 466 650
rect 1358 594 1368 650
rect 1400 594 1410 650
rect 1470 636 1480 650
rect 1512 636 1522 650
rect 1470 596 1476 636
rect 1516 596 1522 636
rect 1470 594 1480 596
rect 1512 594 1522 596
rect 1684 594 1694 650
rect 1726 594 1736 650
rect 302 580 354 594
rect 1470 580 1522 594
rect 241 538 928 543
rect 241 506 251 538
rect 283 506 928 538
rect 241 501 928 506
rect 966 542 1653 543
rect 966 502 976 542
rect 1016 538 1653 542
rect 1016 506 1541 538
rect 1573 506 1653 538
rect 1016 502 1653 506
rect 966 501 1653 502
rect 896 465 928 501
rect 116 464 858 465
rect 116 424 196 464
rect 236 424 808 464
rect 848 424 858 464
rect 116 423 858 424
rect 896 464 1638 465
rect 896 424 1588 464
rect 1628 424 1638 464
rect 896 423 1638 424
rect 293 382 1461 387
rect 293 350 373 382
rect 405 350 1419 382
rect 1451 350 1461 382
rect 293 345 1461 350
rect 139 304 1685 309
rect 139 272 149 304
rect 181 272 1643 304
rect 1675 272 1685 304
rect 139 267 1685 272
rect 351 206 415 231
rect 351 174 373 206
rect 405 174 415 206
rect 451 220 493 230
rect 451 180 452 220
rect 492 180 493 220
rect 98 132 130 136
rect 190 134 242 150
rect 451 138 493 180
rect 613 206 677 231
rect 613 174 629 206
rect 661 174 677 206
rect 727 206 791 231
rect 727 174 743 206
rect 775 174 791 206
rect 830 206 989 231
rect 830 174 845 206
rect 877 174 947 206
rect 979 174 989 206
rect 1027 206 1091 231
rect 1027 174 1049 206
rect 1081 174 1091 206
rect 1127 220 1169 230
rect 1127 180 1128 220
rect 1168 180 1169 220
rect 830 172 989 174
rect 1127 138 1169 180
rect 1229 220 1271 230
rect 1229 180 1230 220
rect 1270 180 1271 220
rect 1229 138 1271 180
rect 88 80 98 132
rect 130 80 140 132
rect 190 94 196 134
rect 236 94 242 134
rect 190 80 200 94
rect 232 80 242 94
rect 296 132 360 138
rect 296 124 312 132
rect 344 124 360 132
rect 296 84 308 124
rect 348 84 360 124
rect 296 80 312 84
rect 344 80 360 84
rect 440 132 504 138
rect 440 80 456 132
rect 488 80 504 132
rect 542 132 606 138
rect 542 124 558 132
rect 590 124 606 132
rect 542 84 554 124
rect 594 84 606 124
rect 542 80 558 84
rect 590 80 606 84
rect 644 132 708 138
rect 896 132 928 136
rect 1116 132 1180 138
rect 644 124 660 132
rect 692 124 708 132
rect 644 84 656 124
rect 696 84 708 124
rect 644 80 660 84
rect 692 80 708 84
rect 886 80 896 132
rect 928 80 938 132
rect 1116 80 1132 132
rect 1164 80 1180 132
rect 1218 132 1282 138
rect 1218 80 1234 132
rect 1266 80 1282 132
rect 1320 132 1384 138
rect 1320 124 1336 132
rect 1368 124 1384 132
rect 1320 84 1332 124
rect 1372 84 1384 124
rect 1320 80 1336 84
rect 1368 80 1384 84
rect 1464 132 1528 138
rect 1464 124 1480 132
rect 1512 124 1528 132
rect 1464 84 1476 124
rect 1516 84 1528 124
rect 1464 80 1480 84
rect 1512 80 1528 84
rect 1582 134 1634 150
rect 1582 94 1588 134
rect 1628 94 1634 134
rect 1694 132 1726 136
rect 1582 80 1592 94
rect 1624 80 1634 94
rect 1684 80 1694 132
rect 1726 80 1736 132
rect 98 44 130 80
rect 896 44 928 80
rect 1694 44 1726 80
rect 0 -44 1824 44
<< via1 >>
rect 308 596 312 636
rect 312 596 344 636
rect 344 596 348 636
rect 1476 596 1480 636
rect 1480 596 1512 636
rect 1512 596 1516 636
rect 976 502 1016 542
rect 196 424 236 464
rect 808 424 848 464
rect 1588 424 1628 464
rect 452 180 492 220
rect 1128 180 1168 220
rect 1230 180 1270 220
rect 196 132 236 134
rect 196 94 200 132
rect 200 94 232 132
rect 232 94 236 132
rect 308 84 312 124
rect 312 84 344 124
rect 344 84 348 124
rect 554 84 558 124
rect 558 84 590 124
rect 590 84 594 124
rect 656 84 660 124
rect 660 84 692 124
rect 692 84 696 124
rect 1332 84 1336 124
rect 1336 84 1368 124
rect 1368 84 1372 124
rect 1476 84 1480 124
rect 1480 84 1512 124
rect 1512 84 1516 124
rect 1588 132 1628 134
rect 1588 94 1592 132
rect 1592 94 1624 132
rect 1624 94 1628 132
<< metal2 >>
rect 308 636 348 646
rect 196 596 308 636
rect 196 464 236 596
rect 308 586 348 596
rect 1476 636 1516 646
rect 1516 596 1628 636
rect 1476 586 1516 596
rect 798 502 976 542
rect 1016 502 1026 542
rect 798 464 858 502
rect 1588 464 1628 596
rect 186 424 196 464
rect 236 424 246 464
rect 798 424 808 464
rect 848 424 858 464
rect 1578 424 1588 464
rect 1628 424 1638 464
rect 196 134 236 424
rect 452 304 492 314
rect 452 220 492 264
rect 452 170 492 180
rect 1128 304 1168 314
rect 1128 220 1168 264
rect 1128 170 1168 180
rect 1230 304 1270 314
rect 1230 220 1270 264
rect 1230 170 1270 180
rect 1476 304 1516 314
rect 1476 124 1516 264
rect 1588 134 1628 424
rect 196 84 236 94
rect 298 84 308 124
rect 348 84 554 124
rect 594 84 604 124
rect 646 84 656 124
rect 696 84 1332 124
rect 1372 84 1382 124
rect 1466 84 1476 124
rect 1516 84 1526 124
rect 1588 84 1628 94
<< via2 >>
rect 452 264 492 304
rect 1128 264 1168 304
rect 1230 264 1270 304
rect 1476 264 1516 304
<< metal3 >>
rect 452 304 492 314
rect 1128 304 1168 314
rect 492 264 1128 304
rect 452 254 492 264
rect 1128 254 1168 264
rect 1230 304 1270 314
rect 1476 304 1516 314
rect 1270 264 1476 304
rect 1230 254 1270 264
rect 1476 254 1516 264
<< labels >>
rlabel metal1 351 174 415 231 0 A
port 1 nsew signal input
rlabel metal1 613 174 677 231 0 A_N
port 2 nsew signal input
rlabel metal1 727 174 791 231 0 B_N
port 3 nsew signal input
rlabel metal1 1027 174 1091 231 0 B
port 4 nsew signal input
rlabel metal1 830 172 989 231 0 EVAL
port 5 nsew signal input
rlabel metal1 139 267 1685 309 0 DIS
port 6 nsew signal input
rlabel metal1 293 345 1461 387 0 PRE_N
port 7 nsew signal input
rlabel metal1 116 423 828 465 0 Y
port 8 nsew signal output
rlabel metal1 896 423 1638 465 0 Y_N
port 9 nsew signal output
rlabel metal1 0 712 1824 800 0 VDD
port 10 nsew power bidirectional abutment
rlabel metal1 0 -44 1824 44 0 VSS
port 11 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1824 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
