magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 2796 3056 2800
rect -2040 -1620 3096 2796
rect -2000 -2044 3056 -1620
<< nwell >>
rect -40 380 1096 796
<< nmos >>
rect 158 66 184 146
rect 260 66 286 146
rect 362 66 388 146
rect 464 66 490 146
rect 566 66 592 146
rect 668 66 694 146
rect 770 66 796 146
rect 872 66 898 146
<< pmos >>
rect 158 580 184 664
rect 260 580 286 664
rect 464 580 490 664
rect 566 580 592 664
rect 770 580 796 664
rect 872 580 898 664
<< ndiff >>
rect 90 132 158 146
rect 90 80 104 132
rect 136 80 158 132
rect 90 66 158 80
rect 184 132 260 146
rect 184 80 206 132
rect 238 80 260 132
rect 184 66 260 80
rect 286 66 362 146
rect 388 66 464 146
rect 490 132 566 146
rect 490 80 512 132
rect 544 80 566 132
rect 490 66 566 80
rect 592 66 668 146
rect 694 66 770 146
rect 796 132 872 146
rect 796 80 818 132
rect 850 80 872 132
rect 796 66 872 80
rect 898 132 966 146
rect 898 80 920 132
rect 952 80 966 132
rect 898 66 966 80
<< pdiff >>
rect 90 650 158 664
rect 90 594 104 650
rect 136 594 158 650
rect 90 580 158 594
rect 184 650 260 664
rect 184 594 206 650
rect 238 594 260 650
rect 184 580 260 594
rect 286 580 464 664
rect 490 650 566 664
rect 490 594 512 650
rect 544 594 566 650
rect 490 580 566 594
rect 592 580 770 664
rect 796 650 872 664
rect 796 594 818 650
rect 850 594 872 650
rect 796 580 872 594
rect 898 650 966 664
rect 898 594 920 650
rect 952 594 966 650
rect 898 580 966 594
<< ndiffc >>
rect 104 80 136 132
rect 206 80 238 132
rect 512 80 544 132
rect 818 80 850 132
rect 920 80 952 132
<< pdiffc >>
rect 104 594 136 650
rect 206 594 238 650
rect 512 594 544 650
rect 818 594 850 650
rect 920 594 952 650
<< poly >>
rect 158 664 184 700
rect 260 664 286 700
rect 464 664 490 700
rect 566 664 592 700
rect 770 664 796 700
rect 872 664 898 700
rect 158 552 184 580
rect 141 538 201 552
rect 141 506 155 538
rect 187 506 201 538
rect 141 492 201 506
rect 260 474 286 580
rect 243 460 303 474
rect 243 428 257 460
rect 289 428 303 460
rect 243 414 303 428
rect 141 304 201 318
rect 141 272 155 304
rect 187 272 201 304
rect 141 258 201 272
rect 158 146 184 258
rect 260 146 286 414
rect 464 318 490 580
rect 566 318 592 580
rect 770 474 796 580
rect 872 552 898 580
rect 855 538 915 552
rect 855 506 869 538
rect 901 506 915 538
rect 855 492 915 506
rect 753 460 813 474
rect 753 428 767 460
rect 799 428 813 460
rect 753 414 813 428
rect 447 304 507 318
rect 447 272 461 304
rect 493 272 507 304
rect 447 258 507 272
rect 549 304 609 318
rect 549 272 563 304
rect 595 272 609 304
rect 549 258 609 272
rect 345 206 405 220
rect 345 174 359 206
rect 391 174 405 206
rect 345 160 405 174
rect 447 206 507 220
rect 447 174 461 206
rect 493 174 507 206
rect 447 160 507 174
rect 549 206 609 220
rect 549 174 563 206
rect 595 174 609 206
rect 549 160 609 174
rect 651 206 711 220
rect 651 174 665 206
rect 697 174 711 206
rect 651 160 711 174
rect 362 146 388 160
rect 464 146 490 160
rect 566 146 592 160
rect 668 146 694 160
rect 770 146 796 414
rect 855 304 915 318
rect 855 272 869 304
rect 901 272 915 304
rect 855 258 915 272
rect 872 146 898 258
rect 158 30 184 66
rect 260 30 286 66
rect 362 30 388 66
rect 464 30 490 66
rect 566 30 592 66
rect 668 30 694 66
rect 770 30 796 66
rect 872 30 898 66
<< polycont >>
rect 155 506 187 538
rect 257 428 289 460
rect 155 272 187 304
rect 869 506 901 538
rect 767 428 799 460
rect 461 272 493 304
rect 563 272 595 304
rect 359 174 391 206
rect 461 174 493 206
rect 563 174 595 206
rect 665 174 697 206
rect 869 272 901 304
<< metal1 >>
rect 0 712 1056 800
rect 104 650 136 712
rect 512 650 544 712
rect 920 650 952 712
rect 94 594 104 650
rect 136 594 146 650
rect 196 636 206 650
rect 238 636 248 650
rect 196 596 202 636
rect 242 596 248 636
rect 196 594 206 596
rect 238 594 248 596
rect 502 594 512 650
rect 544 594 554 650
rect 808 636 818 650
rect 850 636 860 650
rect 808 596 814 636
rect 854 596 860 636
rect 808 594 818 596
rect 850 594 860 596
rect 910 594 920 650
rect 952 594 962 650
rect 196 580 248 594
rect 808 580 860 594
rect 145 538 911 543
rect 145 506 155 538
rect 187 506 869 538
rect 901 506 911 538
rect 145 501 911 506
rect 247 460 544 465
rect 247 428 257 460
rect 289 428 544 460
rect 247 423 544 428
rect 582 464 879 465
rect 582 424 592 464
rect 632 460 879 464
rect 632 428 767 460
rect 799 428 879 460
rect 632 424 879 428
rect 582 423 879 424
rect 512 387 544 423
rect 122 386 474 387
rect 122 346 202 386
rect 242 346 424 386
rect 464 346 474 386
rect 122 345 474 346
rect 512 386 864 387
rect 512 346 814 386
rect 854 346 864 386
rect 512 345 864 346
rect 145 304 911 309
rect 145 272 155 304
rect 187 272 461 304
rect 493 272 563 304
rect 595 272 869 304
rect 901 272 911 304
rect 145 267 911 272
rect 346 206 404 211
rect 346 174 359 206
rect 391 174 404 206
rect 104 132 136 136
rect 196 134 248 150
rect 94 80 104 132
rect 136 80 146 132
rect 196 94 202 134
rect 242 94 248 134
rect 196 80 206 94
rect 238 80 248 94
rect 346 80 404 174
rect 446 206 610 210
rect 446 174 461 206
rect 493 174 563 206
rect 595 174 610 206
rect 446 172 610 174
rect 652 206 710 211
rect 652 174 665 206
rect 697 174 710 206
rect 512 132 544 136
rect 502 80 512 132
rect 544 80 554 132
rect 652 80 710 174
rect 808 134 860 150
rect 808 94 814 134
rect 854 94 860 134
rect 920 132 952 136
rect 808 80 818 94
rect 850 80 860 94
rect 910 80 920 132
rect 952 80 962 132
rect 104 44 136 80
rect 512 44 544 80
rect 920 44 952 80
rect 0 -44 1056 44
<< via1 >>
rect 202 596 206 636
rect 206 596 238 636
rect 238 596 242 636
rect 814 596 818 636
rect 818 596 850 636
rect 850 596 854 636
rect 592 424 632 464
rect 202 346 242 386
rect 424 346 464 386
rect 814 346 854 386
rect 202 132 242 134
rect 202 94 206 132
rect 206 94 238 132
rect 238 94 242 132
rect 814 132 854 134
rect 814 94 818 132
rect 818 94 850 132
rect 850 94 854 132
<< metal2 >>
rect 202 636 242 646
rect 202 386 242 596
rect 814 636 854 646
rect 414 424 592 464
rect 632 424 642 464
rect 414 386 474 424
rect 814 386 854 596
rect 192 346 202 386
rect 242 346 252 386
rect 414 346 424 386
rect 464 346 474 386
rect 804 346 814 386
rect 854 346 864 386
rect 202 134 242 346
rect 202 84 242 94
rect 814 134 854 346
rect 814 84 854 94
<< labels >>
rlabel metal1 346 80 404 211 0 A
port 1 nsew signal input
rlabel metal1 652 80 710 211 0 A_N
port 2 nsew signal input
rlabel metal1 446 172 610 210 0 EVAL
port 3 nsew signal input
rlabel metal1 145 267 911 309 0 DIS
port 4 nsew signal input
rlabel metal1 145 501 911 543 0 PRE_N
port 5 nsew signal input
rlabel metal1 122 345 444 387 0 Y
port 6 nsew signal output
rlabel metal1 512 345 864 387 0 Y_N
port 7 nsew signal output
rlabel metal1 0 712 1056 800 0 VDD
port 8 nsew power bidirectional abutment
rlabel metal1 0 -44 1056 44 0 VSS
port 9 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1056 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
