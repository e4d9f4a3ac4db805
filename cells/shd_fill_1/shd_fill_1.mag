magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 1398 1048 1400
rect -1020 -810 1068 1398
rect -1000 -1022 1048 -810
<< nwell >>
rect -20 190 68 398
<< metal1 >>
rect 0 356 48 400
rect 0 -22 48 22
<< labels >>
rlabel metal1 0 356 48 400 0 VDD
port 1 nsew power bidirectional abutment
rlabel metal1 0 -22 48 22 0 VSS
port 2 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 48 378
string LEFclass CORE SPACER
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
