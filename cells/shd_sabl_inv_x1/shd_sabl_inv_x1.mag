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
rect 101 66 127 146
rect 203 66 229 146
rect 407 66 433 146
rect 515 66 541 106
rect 623 66 649 146
rect 827 66 853 146
rect 929 66 955 146
<< pmos >>
rect 305 580 331 664
rect 407 580 433 664
rect 623 580 649 664
rect 725 580 751 664
<< ndiff >>
rect 33 132 101 146
rect 33 80 47 132
rect 79 80 101 132
rect 33 66 101 80
rect 127 66 203 146
rect 229 132 297 146
rect 229 80 251 132
rect 283 80 297 132
rect 229 66 297 80
rect 339 132 407 146
rect 339 80 353 132
rect 385 80 407 132
rect 339 66 407 80
rect 433 132 501 146
rect 433 80 455 132
rect 487 106 501 132
rect 555 132 623 146
rect 555 106 569 132
rect 487 80 515 106
rect 433 66 515 80
rect 541 80 569 106
rect 601 80 623 132
rect 541 66 623 80
rect 649 132 717 146
rect 649 80 671 132
rect 703 80 717 132
rect 649 66 717 80
rect 759 132 827 146
rect 759 80 773 132
rect 805 80 827 132
rect 759 66 827 80
rect 853 66 929 146
rect 955 132 1023 146
rect 955 80 977 132
rect 1009 80 1023 132
rect 955 66 1023 80
<< pdiff >>
rect 237 650 305 664
rect 237 594 251 650
rect 283 594 305 650
rect 237 580 305 594
rect 331 650 407 664
rect 331 594 353 650
rect 385 594 407 650
rect 331 580 407 594
rect 433 650 623 664
rect 433 594 512 650
rect 544 594 623 650
rect 433 580 623 594
rect 649 650 725 664
rect 649 594 671 650
rect 703 594 725 650
rect 649 580 725 594
rect 751 650 819 664
rect 751 594 773 650
rect 805 594 819 650
rect 751 580 819 594
<< ndiffc >>
rect 47 80 79 132
rect 251 80 283 132
rect 353 80 385 132
rect 455 80 487 132
rect 569 80 601 132
rect 671 80 703 132
rect 773 80 805 132
rect 977 80 1009 132
<< pdiffc >>
rect 251 594 283 650
rect 353 594 385 650
rect 512 594 544 650
rect 671 594 703 650
rect 773 594 805 650
<< poly >>
rect 305 664 331 700
rect 407 664 433 700
rect 623 664 649 700
rect 725 664 751 700
rect 186 535 246 549
rect 186 503 200 535
rect 232 503 246 535
rect 186 489 246 503
rect 84 301 144 315
rect 84 269 98 301
rect 130 269 144 301
rect 84 255 144 269
rect 101 146 127 255
rect 203 146 229 489
rect 305 315 331 580
rect 407 471 433 580
rect 517 552 577 566
rect 517 536 531 552
rect 515 520 531 536
rect 563 520 577 552
rect 515 506 577 520
rect 390 457 450 471
rect 390 425 404 457
rect 436 425 450 457
rect 390 411 450 425
rect 288 301 348 315
rect 288 269 302 301
rect 334 269 348 301
rect 288 255 348 269
rect 407 146 433 411
rect 515 106 541 506
rect 623 471 649 580
rect 606 457 666 471
rect 606 425 620 457
rect 652 425 666 457
rect 606 411 666 425
rect 623 146 649 411
rect 725 315 751 580
rect 810 535 870 549
rect 810 503 824 535
rect 856 503 870 535
rect 810 489 870 503
rect 708 301 768 315
rect 708 269 722 301
rect 754 269 768 301
rect 708 255 768 269
rect 827 146 853 489
rect 912 301 972 315
rect 912 269 926 301
rect 958 269 972 301
rect 912 255 972 269
rect 929 146 955 255
rect 101 30 127 66
rect 203 30 229 66
rect 407 30 433 66
rect 515 30 541 66
rect 623 30 649 66
rect 827 30 853 66
rect 929 30 955 66
<< polycont >>
rect 200 503 232 535
rect 98 269 130 301
rect 531 520 563 552
rect 404 425 436 457
rect 302 269 334 301
rect 620 425 652 457
rect 824 503 856 535
rect 722 269 754 301
rect 926 269 958 301
<< metal1 >>
rect 0 712 1056 800
rect 251 650 283 712
rect 512 650 563 712
rect 773 650 805 712
rect 241 594 251 650
rect 283 594 293 650
rect 343 636 353 650
rect 385 636 395 650
rect 343 596 349 636
rect 389 596 395 636
rect 343 594 353 596
rect 385 594 395 596
rect 502 594 512 650
rect 544 594 563 650
rect 343 580 395 594
rect 531 552 563 594
rect 661 636 671 650
rect 703 636 713 650
rect 661 596 667 636
rect 707 596 713 636
rect 661 594 671 596
rect 703 594 713 596
rect 763 594 773 650
rect 805 594 815 650
rect 661 580 713 594
rect 172 535 245 545
rect 172 503 200 535
rect 232 503 245 535
rect 521 520 531 552
rect 563 520 573 552
rect 811 535 884 545
rect 172 493 245 503
rect 811 503 824 535
rect 856 503 884 535
rect 811 493 884 503
rect 394 457 529 462
rect 394 425 404 457
rect 436 425 529 457
rect 394 420 529 425
rect 565 461 700 462
rect 565 421 575 461
rect 615 457 700 461
rect 615 425 620 457
rect 652 425 700 457
rect 615 421 700 425
rect 565 420 700 421
rect 497 384 529 420
rect 201 383 461 384
rect 201 343 309 383
rect 349 343 411 383
rect 451 343 461 383
rect 201 342 461 343
rect 497 383 757 384
rect 497 343 707 383
rect 747 343 757 383
rect 497 342 757 343
rect 88 301 968 306
rect 88 269 98 301
rect 130 269 302 301
rect 334 269 722 301
rect 754 269 926 301
rect 958 269 968 301
rect 88 264 968 269
rect 251 186 487 228
rect 251 150 283 186
rect 455 150 487 186
rect 569 186 805 228
rect 569 150 601 186
rect 773 150 805 186
rect 47 132 79 136
rect 241 132 293 150
rect 37 80 47 132
rect 79 80 89 132
rect 241 80 251 132
rect 283 80 293 132
rect 343 134 395 150
rect 343 94 349 134
rect 389 94 395 134
rect 343 80 353 94
rect 385 80 395 94
rect 445 132 497 150
rect 445 80 455 132
rect 487 80 497 132
rect 559 132 611 150
rect 559 80 569 132
rect 601 80 611 132
rect 661 134 713 150
rect 661 94 667 134
rect 707 94 713 134
rect 661 80 671 94
rect 703 80 713 94
rect 763 132 815 150
rect 977 132 1009 136
rect 763 80 773 132
rect 805 80 815 132
rect 967 80 977 132
rect 1009 80 1019 132
rect 47 44 79 80
rect 977 44 1009 80
rect 0 -44 1056 44
<< via1 >>
rect 349 596 353 636
rect 353 596 385 636
rect 385 596 389 636
rect 667 596 671 636
rect 671 596 703 636
rect 703 596 707 636
rect 575 421 615 461
rect 309 343 349 383
rect 411 343 451 383
rect 707 343 747 383
rect 349 132 389 134
rect 349 94 353 132
rect 353 94 385 132
rect 385 94 389 132
rect 667 132 707 134
rect 667 94 671 132
rect 671 94 703 132
rect 703 94 707 132
<< metal2 >>
rect 309 636 389 646
rect 309 596 349 636
rect 309 586 389 596
rect 667 636 747 646
rect 707 596 747 636
rect 667 586 747 596
rect 309 383 349 586
rect 707 461 747 586
rect 401 421 575 461
rect 615 421 625 461
rect 707 421 947 461
rect 401 383 461 421
rect 707 383 757 421
rect 299 343 309 383
rect 349 343 359 383
rect 401 343 411 383
rect 451 343 461 383
rect 697 343 707 383
rect 747 343 757 383
rect 309 144 349 343
rect 707 144 747 343
rect 309 134 389 144
rect 309 94 349 134
rect 309 84 389 94
rect 667 134 747 144
rect 707 94 747 134
rect 667 84 747 94
<< labels >>
rlabel metal1 172 493 245 545 0 A
port 1 nsew signal input
rlabel metal1 811 493 884 545 0 A_N
port 2 nsew signal input
rlabel metal1 88 264 968 306 0 CLK
port 3 nsew clock input
rlabel metal1 201 342 461 384 0 Y
port 4 nsew signal output
rlabel metal1 497 342 757 384 0 Y_N
port 5 nsew signal output
rlabel metal1 0 712 1056 800 0 VDD
port 6 nsew power bidirectional abutment
rlabel metal1 0 -44 1056 44 0 VSS
port 7 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1056 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
