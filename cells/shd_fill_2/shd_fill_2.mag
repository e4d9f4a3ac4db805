magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 1398 1096 1400
rect -1020 -810 1116 1398
rect -1000 -1022 1096 -810
<< nwell >>
rect -20 190 116 398
<< metal1 >>
rect 0 356 96 400
rect 0 -22 96 22
<< labels >>
rlabel metal1 0 356 96 400 0 VDD
port 1 nsew power bidirectional abutment
rlabel metal1 0 -22 96 22 0 VSS
port 2 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 96 378
string LEFclass CORE SPACER
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
