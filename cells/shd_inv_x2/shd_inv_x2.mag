magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 2796 2480 2800
rect -2040 -1620 2520 2796
rect -2000 -2044 2480 -1620
<< nwell >>
rect -40 380 520 796
<< nmos >>
rect 176 72 202 172
rect 278 72 304 172
<< pmos >>
rect 176 516 202 664
rect 278 516 304 664
<< ndiff >>
rect 108 158 176 172
rect 108 86 122 158
rect 154 86 176 158
rect 108 72 176 86
rect 202 158 278 172
rect 202 86 224 158
rect 256 86 278 158
rect 202 72 278 86
rect 304 158 372 172
rect 304 86 326 158
rect 358 86 372 158
rect 304 72 372 86
<< pdiff >>
rect 108 650 176 664
rect 108 530 122 650
rect 154 530 176 650
rect 108 516 176 530
rect 202 650 278 664
rect 202 530 224 650
rect 256 530 278 650
rect 202 516 278 530
rect 304 650 372 664
rect 304 530 326 650
rect 358 530 372 650
rect 304 516 372 530
<< ndiffc >>
rect 122 86 154 158
rect 224 86 256 158
rect 326 86 358 158
<< pdiffc >>
rect 122 530 154 650
rect 224 530 256 650
rect 326 530 358 650
<< poly >>
rect 176 664 202 700
rect 278 664 304 700
rect 176 354 202 516
rect 129 340 202 354
rect 129 308 143 340
rect 175 337 202 340
rect 278 337 304 516
rect 175 311 304 337
rect 175 308 202 311
rect 129 294 202 308
rect 176 172 202 294
rect 278 172 304 311
rect 176 36 202 72
rect 278 36 304 72
<< polycont >>
rect 143 308 175 340
<< metal1 >>
rect 0 712 480 800
rect 122 650 154 712
rect 326 650 358 712
rect 112 530 122 650
rect 154 530 164 650
rect 214 530 224 650
rect 256 530 266 650
rect 316 530 326 650
rect 358 530 368 650
rect 122 510 154 530
rect 214 516 266 530
rect 40 340 185 368
rect 40 308 143 340
rect 175 308 185 340
rect 40 280 185 308
rect 122 158 154 178
rect 224 172 256 516
rect 326 510 358 530
rect 214 158 266 172
rect 326 158 358 178
rect 112 86 122 158
rect 154 86 164 158
rect 214 86 224 158
rect 256 86 266 158
rect 316 86 326 158
rect 358 86 368 158
rect 122 44 154 86
rect 326 44 358 86
rect 0 -44 480 44
<< labels >>
rlabel metal1 40 280 185 368 0 A
port 1 nsew signal input
rlabel metal1 224 86 256 650 0 Y
port 2 nsew signal output
rlabel metal1 0 712 480 800 0 VDD
port 3 nsew power bidirectional abutment
rlabel metal1 0 -44 480 44 0 VSS
port 4 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 480 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
