magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 2796 2384 2800
rect -2040 -1620 2424 2796
rect -2000 -2044 2384 -1620
<< nwell >>
rect -40 380 424 796
<< nmos >>
rect 163 72 189 172
<< pmos >>
rect 163 516 189 664
<< ndiff >>
rect 95 158 163 172
rect 95 86 109 158
rect 141 86 163 158
rect 95 72 163 86
rect 189 158 257 172
rect 189 86 211 158
rect 243 86 257 158
rect 189 72 257 86
<< pdiff >>
rect 95 650 163 664
rect 95 530 109 650
rect 141 530 163 650
rect 95 516 163 530
rect 189 650 257 664
rect 189 530 211 650
rect 243 530 257 650
rect 189 516 257 530
<< ndiffc >>
rect 109 86 141 158
rect 211 86 243 158
<< pdiffc >>
rect 109 530 141 650
rect 211 530 243 650
<< poly >>
rect 163 664 189 700
rect 163 354 189 516
rect 116 340 189 354
rect 116 308 130 340
rect 162 308 189 340
rect 116 294 189 308
rect 163 172 189 294
rect 163 36 189 72
<< polycont >>
rect 130 308 162 340
<< metal1 >>
rect 0 712 384 800
rect 109 650 141 712
rect 99 530 109 650
rect 141 530 151 650
rect 201 530 211 650
rect 243 530 253 650
rect 109 510 141 530
rect 201 516 253 530
rect 40 340 172 368
rect 40 308 130 340
rect 162 308 172 340
rect 40 280 172 308
rect 109 158 141 178
rect 211 172 243 516
rect 201 158 253 172
rect 99 86 109 158
rect 141 86 151 158
rect 201 86 211 158
rect 243 86 253 158
rect 109 44 141 86
rect 0 -44 384 44
<< labels >>
rlabel metal1 40 280 172 368 0 A
port 1 nsew signal input
rlabel metal1 211 86 243 650 0 Y
port 2 nsew signal output
rlabel metal1 0 712 384 800 0 VDD
port 3 nsew power bidirectional abutment
rlabel metal1 0 -44 384 44 0 VSS
port 4 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 384 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
