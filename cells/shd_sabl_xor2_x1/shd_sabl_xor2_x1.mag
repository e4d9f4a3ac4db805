magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 2796 3632 2800
rect -2040 -1620 3672 2796
rect -2000 -2044 3632 -1620
<< nwell >>
rect -40 380 1672 796
rect 959 263 1537 380
<< nmos >>
rect 107 66 133 146
rect 209 66 235 146
rect 311 66 337 146
rect 413 66 439 146
rect 515 66 541 146
rect 617 66 643 146
rect 821 66 847 146
rect 923 66 949 146
rect 1127 66 1153 146
rect 1235 66 1261 106
rect 1343 66 1369 146
<< pmos >>
rect 1025 580 1051 664
rect 1127 580 1153 664
rect 1343 580 1369 664
rect 1445 580 1471 664
<< ndiff >>
rect 39 132 107 146
rect 39 80 53 132
rect 85 80 107 132
rect 39 66 107 80
rect 133 66 209 146
rect 235 132 311 146
rect 235 80 257 132
rect 289 80 311 132
rect 235 66 311 80
rect 337 132 413 146
rect 337 80 359 132
rect 391 80 413 132
rect 337 66 413 80
rect 439 132 515 146
rect 439 80 461 132
rect 493 80 515 132
rect 439 66 515 80
rect 541 66 617 146
rect 643 132 711 146
rect 643 80 665 132
rect 697 80 711 132
rect 643 66 711 80
rect 753 132 821 146
rect 753 80 767 132
rect 799 80 821 132
rect 753 66 821 80
rect 847 132 923 146
rect 847 80 869 132
rect 901 80 923 132
rect 847 66 923 80
rect 949 132 1017 146
rect 949 80 971 132
rect 1003 80 1017 132
rect 949 66 1017 80
rect 1059 132 1127 146
rect 1059 80 1073 132
rect 1105 80 1127 132
rect 1059 66 1127 80
rect 1153 132 1221 146
rect 1153 80 1175 132
rect 1207 106 1221 132
rect 1275 132 1343 146
rect 1275 106 1289 132
rect 1207 80 1235 106
rect 1153 66 1235 80
rect 1261 80 1289 106
rect 1321 80 1343 132
rect 1261 66 1343 80
rect 1369 132 1437 146
rect 1369 80 1391 132
rect 1423 80 1437 132
rect 1369 66 1437 80
<< pdiff >>
rect 957 650 1025 664
rect 957 594 971 650
rect 1003 594 1025 650
rect 957 580 1025 594
rect 1051 650 1127 664
rect 1051 594 1073 650
rect 1105 594 1127 650
rect 1051 580 1127 594
rect 1153 650 1343 664
rect 1153 594 1232 650
rect 1264 594 1343 650
rect 1153 580 1343 594
rect 1369 650 1445 664
rect 1369 594 1391 650
rect 1423 594 1445 650
rect 1369 580 1445 594
rect 1471 650 1539 664
rect 1471 594 1493 650
rect 1525 594 1539 650
rect 1471 580 1539 594
<< ndiffc >>
rect 53 80 85 132
rect 257 80 289 132
rect 359 80 391 132
rect 461 80 493 132
rect 665 80 697 132
rect 767 80 799 132
rect 869 80 901 132
rect 971 80 1003 132
rect 1073 80 1105 132
rect 1175 80 1207 132
rect 1289 80 1321 132
rect 1391 80 1423 132
<< pdiffc >>
rect 971 594 1003 650
rect 1073 594 1105 650
rect 1232 594 1264 650
rect 1391 594 1423 650
rect 1493 594 1525 650
<< poly >>
rect 1025 664 1051 700
rect 1127 664 1153 700
rect 1343 664 1369 700
rect 1445 664 1471 700
rect 396 613 456 627
rect 396 581 410 613
rect 442 581 456 613
rect 396 567 456 581
rect 294 535 354 549
rect 294 503 308 535
rect 340 503 354 535
rect 294 489 354 503
rect 90 457 150 471
rect 90 425 104 457
rect 136 425 150 457
rect 90 411 150 425
rect 107 146 133 411
rect 192 379 252 393
rect 192 347 206 379
rect 238 347 252 379
rect 192 333 252 347
rect 209 146 235 333
rect 311 146 337 489
rect 413 146 439 567
rect 800 535 860 549
rect 800 503 814 535
rect 846 503 860 535
rect 800 489 860 503
rect 906 535 966 549
rect 906 503 920 535
rect 952 503 966 535
rect 906 489 966 503
rect 600 457 660 471
rect 600 425 614 457
rect 646 425 660 457
rect 600 411 660 425
rect 498 379 558 393
rect 498 347 512 379
rect 544 347 558 379
rect 498 333 558 347
rect 515 146 541 333
rect 617 146 643 411
rect 821 146 847 489
rect 923 146 949 489
rect 1025 471 1051 580
rect 1008 457 1068 471
rect 1008 425 1022 457
rect 1054 425 1068 457
rect 1008 411 1068 425
rect 1127 393 1153 580
rect 1218 552 1278 566
rect 1218 520 1232 552
rect 1264 520 1278 552
rect 1343 549 1369 580
rect 1218 506 1278 520
rect 1326 535 1386 549
rect 1110 379 1170 393
rect 1110 347 1124 379
rect 1156 347 1170 379
rect 1110 333 1170 347
rect 1127 146 1153 333
rect 1235 106 1261 506
rect 1326 503 1340 535
rect 1372 503 1386 535
rect 1326 489 1386 503
rect 1343 146 1369 489
rect 1445 471 1471 580
rect 1428 457 1488 471
rect 1428 425 1442 457
rect 1474 425 1488 457
rect 1428 411 1488 425
rect 107 30 133 66
rect 209 30 235 66
rect 311 30 337 66
rect 413 30 439 66
rect 515 30 541 66
rect 617 30 643 66
rect 821 30 847 66
rect 923 30 949 66
rect 1127 30 1153 66
rect 1235 30 1261 66
rect 1343 30 1369 66
<< polycont >>
rect 410 581 442 613
rect 308 503 340 535
rect 104 425 136 457
rect 206 347 238 379
rect 814 503 846 535
rect 920 503 952 535
rect 614 425 646 457
rect 512 347 544 379
rect 1022 425 1054 457
rect 1232 520 1264 552
rect 1124 347 1156 379
rect 1340 503 1372 535
rect 1442 425 1474 457
<< metal1 >>
rect 0 712 1632 800
rect 971 650 1003 712
rect 1232 650 1264 712
rect 1493 650 1525 712
rect 400 613 738 618
rect 400 581 410 613
rect 442 581 738 613
rect 400 576 738 581
rect 774 617 925 618
rect 774 577 784 617
rect 824 577 925 617
rect 961 594 971 650
rect 1003 594 1013 650
rect 1063 636 1073 650
rect 1105 636 1115 650
rect 1063 596 1069 636
rect 1109 596 1115 636
rect 1063 594 1073 596
rect 1105 594 1115 596
rect 1222 594 1232 650
rect 1264 594 1274 650
rect 1381 636 1391 650
rect 1423 636 1433 650
rect 1381 596 1387 636
rect 1427 596 1433 636
rect 1381 594 1391 596
rect 1423 594 1433 596
rect 1483 594 1493 650
rect 1525 594 1535 650
rect 1063 580 1115 594
rect 774 576 925 577
rect 706 540 738 576
rect 893 540 925 576
rect 1232 552 1264 594
rect 1381 580 1433 594
rect 298 539 670 540
rect 298 535 620 539
rect 298 503 308 535
rect 340 503 620 535
rect 298 499 620 503
rect 660 499 670 539
rect 298 498 670 499
rect 706 535 856 540
rect 706 503 814 535
rect 846 503 856 535
rect 706 498 856 503
rect 893 535 962 540
rect 893 503 920 535
rect 952 503 962 535
rect 1222 520 1232 552
rect 1264 520 1274 552
rect 1313 539 1399 540
rect 893 498 962 503
rect 1313 499 1336 539
rect 1376 499 1399 539
rect 1313 498 1399 499
rect 94 457 1608 462
rect 94 425 104 457
rect 136 425 614 457
rect 646 425 1022 457
rect 1054 425 1442 457
rect 1474 425 1608 457
rect 94 420 1608 425
rect 179 379 265 384
rect 179 347 206 379
rect 238 347 265 379
rect 179 342 265 347
rect 485 379 571 384
rect 485 347 512 379
rect 544 347 571 379
rect 485 342 571 347
rect 975 383 1061 384
rect 975 343 1009 383
rect 1049 343 1061 383
rect 975 342 1061 343
rect 1097 383 1183 384
rect 1097 343 1120 383
rect 1160 343 1183 383
rect 1097 342 1183 343
rect 1435 383 1521 384
rect 1435 343 1447 383
rect 1487 343 1521 383
rect 1435 342 1521 343
rect 162 305 1547 306
rect 162 265 355 305
rect 395 265 1547 305
rect 162 264 1547 265
rect 257 186 799 228
rect 257 150 289 186
rect 767 150 799 186
rect 869 186 1207 228
rect 869 150 901 186
rect 1175 150 1207 186
rect 1289 150 1321 264
rect 53 132 85 136
rect 247 132 299 150
rect 43 80 53 132
rect 85 80 95 132
rect 247 80 257 132
rect 289 80 299 132
rect 349 134 401 150
rect 349 94 355 134
rect 395 94 401 134
rect 349 80 359 94
rect 391 80 401 94
rect 451 134 503 150
rect 451 94 457 134
rect 497 94 503 134
rect 665 132 697 136
rect 757 132 809 150
rect 451 80 461 94
rect 493 80 503 94
rect 655 80 665 132
rect 697 80 707 132
rect 757 80 767 132
rect 799 80 809 132
rect 859 132 911 150
rect 859 80 869 132
rect 901 80 911 132
rect 961 134 1013 150
rect 961 94 967 134
rect 1007 94 1013 134
rect 961 80 971 94
rect 1003 80 1013 94
rect 1063 134 1115 150
rect 1063 94 1069 134
rect 1109 94 1115 134
rect 1063 80 1073 94
rect 1105 80 1115 94
rect 1165 132 1217 150
rect 1165 80 1175 132
rect 1207 80 1217 132
rect 1279 132 1331 150
rect 1279 80 1289 132
rect 1321 80 1331 132
rect 1381 134 1433 150
rect 1381 94 1387 134
rect 1427 94 1433 134
rect 1381 80 1391 94
rect 1423 80 1433 94
rect 53 44 85 80
rect 665 44 697 80
rect 0 -44 1632 44
<< via1 >>
rect 784 577 824 617
rect 1069 596 1073 636
rect 1073 596 1105 636
rect 1105 596 1109 636
rect 1387 596 1391 636
rect 1391 596 1423 636
rect 1423 596 1427 636
rect 620 499 660 539
rect 1336 535 1376 539
rect 1336 503 1340 535
rect 1340 503 1372 535
rect 1372 503 1376 535
rect 1336 499 1376 503
rect 1009 343 1049 383
rect 1120 379 1160 383
rect 1120 347 1124 379
rect 1124 347 1156 379
rect 1156 347 1160 379
rect 1120 343 1160 347
rect 1447 343 1487 383
rect 355 265 395 305
rect 355 132 395 134
rect 355 94 359 132
rect 359 94 391 132
rect 391 94 395 132
rect 457 132 497 134
rect 457 94 461 132
rect 461 94 493 132
rect 493 94 497 132
rect 967 132 1007 134
rect 967 94 971 132
rect 971 94 1003 132
rect 1003 94 1007 132
rect 1069 132 1109 134
rect 1069 94 1073 132
rect 1073 94 1105 132
rect 1105 94 1109 132
rect 1387 132 1427 134
rect 1387 94 1391 132
rect 1391 94 1423 132
rect 1423 94 1427 132
<< metal2 >>
rect 1019 636 1109 646
rect 774 577 784 617
rect 824 577 834 617
rect 774 539 834 577
rect 610 499 620 539
rect 660 519 834 539
rect 1019 596 1069 636
rect 1019 586 1109 596
rect 1387 636 1477 646
rect 1427 596 1477 636
rect 1387 586 1477 596
rect 1019 539 1059 586
rect 660 499 824 519
rect 1019 499 1336 539
rect 1376 499 1386 539
rect 1019 383 1059 499
rect 1437 383 1477 586
rect 999 343 1009 383
rect 1049 343 1059 383
rect 1110 343 1120 383
rect 1160 343 1447 383
rect 1487 343 1497 383
rect 345 265 355 305
rect 395 265 405 305
rect 355 134 395 265
rect 1019 240 1059 343
rect 1437 240 1477 343
rect 1019 200 1109 240
rect 355 84 395 94
rect 457 134 497 144
rect 967 134 1007 144
rect 497 94 967 134
rect 457 84 497 94
rect 967 84 1007 94
rect 1069 134 1109 200
rect 1069 84 1109 94
rect 1387 200 1477 240
rect 1387 134 1427 200
rect 1387 84 1427 94
<< labels >>
rlabel metal1 400 576 738 618 0 A
port 1 nsew signal input
rlabel metal1 298 498 670 540 0 A_N
port 2 nsew signal input
rlabel metal1 179 342 265 384 0 B
port 3 nsew signal input
rlabel metal1 485 342 571 384 0 B_N
port 4 nsew signal input
rlabel metal1 94 420 1608 462 0 CLK
port 5 nsew clock input
rlabel metal1 975 342 1061 384 0 Y
port 6 nsew signal output
rlabel metal1 1435 342 1521 384 0 Y_N
port 7 nsew signal output
rlabel metal1 0 712 1632 800 0 VDD
port 8 nsew power bidirectional abutment
rlabel metal1 0 -44 1632 44 0 VSS
port 9 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1632 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
