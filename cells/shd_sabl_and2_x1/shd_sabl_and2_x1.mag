magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 2796 3248 2800
rect -2040 -1620 3288 2796
rect -2000 -2044 3248 -1620
<< nwell >>
rect -40 380 1288 796
rect 335 263 913 380
<< nmos >>
rect 95 66 121 146
rect 197 66 223 146
rect 299 66 325 146
rect 503 66 529 146
rect 611 66 637 106
rect 719 66 745 146
rect 923 66 949 146
rect 1025 66 1051 146
rect 1127 66 1153 146
<< pmos >>
rect 401 580 427 664
rect 503 580 529 664
rect 719 580 745 664
rect 821 580 847 664
<< ndiff >>
rect 27 132 95 146
rect 27 80 41 132
rect 73 80 95 132
rect 27 66 95 80
rect 121 132 197 146
rect 121 80 143 132
rect 175 80 197 132
rect 121 66 197 80
rect 223 66 299 146
rect 325 132 393 146
rect 325 80 347 132
rect 379 80 393 132
rect 325 66 393 80
rect 435 132 503 146
rect 435 80 449 132
rect 481 80 503 132
rect 435 66 503 80
rect 529 132 597 146
rect 529 80 551 132
rect 583 106 597 132
rect 651 132 719 146
rect 651 106 665 132
rect 583 80 611 106
rect 529 66 611 80
rect 637 80 665 106
rect 697 80 719 132
rect 637 66 719 80
rect 745 132 813 146
rect 745 80 767 132
rect 799 80 813 132
rect 745 66 813 80
rect 855 132 923 146
rect 855 80 869 132
rect 901 80 923 132
rect 855 66 923 80
rect 949 132 1025 146
rect 949 80 971 132
rect 1003 80 1025 132
rect 949 66 1025 80
rect 1051 66 1127 146
rect 1153 132 1221 146
rect 1153 80 1175 132
rect 1207 80 1221 132
rect 1153 66 1221 80
<< pdiff >>
rect 333 650 401 664
rect 333 594 347 650
rect 379 594 401 650
rect 333 580 401 594
rect 427 650 503 664
rect 427 594 449 650
rect 481 594 503 650
rect 427 580 503 594
rect 529 650 719 664
rect 529 594 608 650
rect 640 594 719 650
rect 529 580 719 594
rect 745 650 821 664
rect 745 594 767 650
rect 799 594 821 650
rect 745 580 821 594
rect 847 650 915 664
rect 847 594 869 650
rect 901 594 915 650
rect 847 580 915 594
<< ndiffc >>
rect 41 80 73 132
rect 143 80 175 132
rect 347 80 379 132
rect 449 80 481 132
rect 551 80 583 132
rect 665 80 697 132
rect 767 80 799 132
rect 869 80 901 132
rect 971 80 1003 132
rect 1175 80 1207 132
<< pdiffc >>
rect 347 594 379 650
rect 449 594 481 650
rect 608 594 640 650
rect 767 594 799 650
rect 869 594 901 650
<< poly >>
rect 401 664 427 700
rect 503 664 529 700
rect 719 664 745 700
rect 821 664 847 700
rect 78 566 138 580
rect 78 534 92 566
rect 124 534 138 566
rect 78 520 138 534
rect 180 566 240 580
rect 180 534 194 566
rect 226 534 240 566
rect 180 520 240 534
rect 95 146 121 520
rect 197 146 223 520
rect 401 471 427 580
rect 282 457 342 471
rect 282 425 296 457
rect 328 425 342 457
rect 282 411 342 425
rect 384 457 444 471
rect 384 425 398 457
rect 430 425 444 457
rect 384 411 444 425
rect 299 146 325 411
rect 503 393 529 580
rect 594 552 654 566
rect 594 520 608 552
rect 640 520 654 552
rect 719 549 745 580
rect 594 506 654 520
rect 702 535 762 549
rect 486 379 546 393
rect 486 347 500 379
rect 532 347 546 379
rect 486 333 546 347
rect 503 146 529 333
rect 611 106 637 506
rect 702 503 716 535
rect 748 503 762 535
rect 702 489 762 503
rect 719 146 745 489
rect 821 471 847 580
rect 906 544 966 558
rect 906 512 920 544
rect 952 512 966 544
rect 906 498 966 512
rect 1008 544 1068 558
rect 1008 512 1022 544
rect 1054 512 1068 544
rect 1008 498 1068 512
rect 804 457 864 471
rect 804 425 818 457
rect 850 425 864 457
rect 804 411 864 425
rect 923 146 949 498
rect 1025 146 1051 498
rect 1110 457 1170 471
rect 1110 425 1124 457
rect 1156 425 1170 457
rect 1110 411 1170 425
rect 1127 146 1153 411
rect 95 30 121 66
rect 197 30 223 66
rect 299 30 325 66
rect 503 30 529 66
rect 611 30 637 66
rect 719 30 745 66
rect 923 30 949 66
rect 1025 30 1051 66
rect 1127 30 1153 66
<< polycont >>
rect 92 534 124 566
rect 194 534 226 566
rect 296 425 328 457
rect 398 425 430 457
rect 608 520 640 552
rect 500 347 532 379
rect 716 503 748 535
rect 920 512 952 544
rect 1022 512 1054 544
rect 818 425 850 457
rect 1124 425 1156 457
<< metal1 >>
rect 0 712 1248 800
rect 347 650 379 712
rect 608 650 640 712
rect 869 650 901 712
rect 337 594 347 650
rect 379 594 389 650
rect 439 636 449 650
rect 481 636 491 650
rect 439 596 445 636
rect 485 596 491 636
rect 439 594 449 596
rect 481 594 491 596
rect 598 594 608 650
rect 640 594 650 650
rect 757 636 767 650
rect 799 636 809 650
rect 757 596 763 636
rect 803 596 809 636
rect 757 594 767 596
rect 799 594 809 596
rect 859 594 869 650
rect 901 594 911 650
rect 79 566 137 586
rect 79 534 92 566
rect 124 534 137 566
rect 79 514 137 534
rect 181 566 239 586
rect 439 580 491 594
rect 181 534 194 566
rect 226 534 239 566
rect 608 552 640 594
rect 757 580 809 594
rect 181 514 239 534
rect 598 520 608 552
rect 640 520 650 552
rect 906 544 970 558
rect 689 539 775 540
rect 689 499 712 539
rect 752 499 775 539
rect 906 512 920 544
rect 952 512 970 544
rect 906 500 970 512
rect 1012 544 1074 560
rect 1012 512 1022 544
rect 1054 512 1074 544
rect 1012 500 1074 512
rect 689 498 775 499
rect 286 457 1166 462
rect 286 425 296 457
rect 328 425 398 457
rect 430 425 818 457
rect 850 425 1124 457
rect 1156 425 1166 457
rect 286 420 1166 425
rect 325 383 437 384
rect 325 343 385 383
rect 425 343 437 383
rect 325 342 437 343
rect 473 383 559 384
rect 473 343 496 383
rect 536 343 559 383
rect 473 342 559 343
rect 811 383 923 384
rect 811 343 823 383
rect 863 343 923 383
rect 811 342 923 343
rect 41 264 1003 306
rect 41 150 73 264
rect 143 186 583 228
rect 143 150 175 186
rect 551 150 583 186
rect 665 186 901 228
rect 665 150 697 186
rect 869 150 901 186
rect 971 150 1003 264
rect 31 132 83 150
rect 31 80 41 132
rect 73 80 83 132
rect 133 132 185 150
rect 347 132 379 136
rect 439 134 491 150
rect 133 80 143 132
rect 175 80 185 132
rect 337 80 347 132
rect 379 80 389 132
rect 439 94 445 134
rect 485 94 491 134
rect 439 80 449 94
rect 481 80 491 94
rect 541 132 593 150
rect 541 80 551 132
rect 583 80 593 132
rect 655 132 707 150
rect 655 80 665 132
rect 697 80 707 132
rect 757 134 809 150
rect 757 94 763 134
rect 803 94 809 134
rect 757 80 767 94
rect 799 80 809 94
rect 859 132 911 150
rect 859 80 869 132
rect 901 80 911 132
rect 961 132 1013 150
rect 1175 132 1207 136
rect 961 80 971 132
rect 1003 80 1013 132
rect 1165 80 1175 132
rect 1207 80 1217 132
rect 347 44 379 80
rect 1175 44 1207 80
rect 0 -44 1248 44
<< via1 >>
rect 445 596 449 636
rect 449 596 481 636
rect 481 596 485 636
rect 763 596 767 636
rect 767 596 799 636
rect 799 596 803 636
rect 712 535 752 539
rect 712 503 716 535
rect 716 503 748 535
rect 748 503 752 535
rect 712 499 752 503
rect 385 343 425 383
rect 496 379 536 383
rect 496 347 500 379
rect 500 347 532 379
rect 532 347 536 379
rect 496 343 536 347
rect 823 343 863 383
rect 445 132 485 134
rect 445 94 449 132
rect 449 94 481 132
rect 481 94 485 132
rect 763 132 803 134
rect 763 94 767 132
rect 767 94 799 132
rect 799 94 803 132
<< metal2 >>
rect 395 636 485 646
rect 395 596 445 636
rect 395 586 485 596
rect 763 636 853 646
rect 803 596 853 636
rect 763 586 853 596
rect 395 539 435 586
rect 395 499 712 539
rect 752 499 762 539
rect 395 383 435 499
rect 813 383 853 586
rect 375 343 385 383
rect 425 343 435 383
rect 486 343 496 383
rect 536 343 823 383
rect 863 343 1193 383
rect 395 144 435 343
rect 813 144 853 343
rect 395 134 485 144
rect 395 94 445 134
rect 395 84 485 94
rect 763 134 853 144
rect 803 94 853 134
rect 763 84 853 94
<< labels >>
rlabel metal1 906 500 970 558 0 A
port 1 nsew signal input
rlabel metal1 79 514 137 586 0 A_N
port 2 nsew signal input
rlabel metal1 1012 500 1074 560 0 B
port 3 nsew signal input
rlabel metal1 181 514 239 586 0 B_N
port 4 nsew signal input
rlabel metal1 286 420 1166 462 0 CLK
port 5 nsew clock input
rlabel metal1 325 342 437 384 0 Y
port 6 nsew signal output
rlabel metal1 811 342 923 384 0 Y_N
port 7 nsew signal output
rlabel metal1 0 712 1248 800 0 VDD
port 8 nsew power bidirectional abutment
rlabel metal1 0 -44 1248 44 0 VSS
port 9 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1248 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
