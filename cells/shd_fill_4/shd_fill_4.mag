magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 1398 1192 1400
rect -1020 -810 1212 1398
rect -1000 -1022 1192 -810
<< nwell >>
rect -20 190 212 398
<< metal1 >>
rect 0 356 192 400
rect 0 -22 192 22
<< labels >>
rlabel metal1 0 356 192 400 0 VDD
port 1 nsew power bidirectional abutment
rlabel metal1 0 -22 192 22 0 VSS
port 2 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 192 378
string LEFclass CORE SPACER
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
