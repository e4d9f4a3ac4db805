magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 1398 1384 1400
rect -1020 -810 1404 1398
rect -1000 -1022 1384 -810
<< nwell >>
rect -20 190 404 398
<< metal1 >>
rect 0 356 384 400
rect 0 -22 384 22
<< labels >>
rlabel metal1 0 356 384 400 0 VDD
port 1 nsew power bidirectional abutment
rlabel metal1 0 -22 384 22 0 VSS
port 2 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 384 378
string LEFclass CORE SPACER
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
