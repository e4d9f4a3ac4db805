magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 1398 1144 1400
rect -1020 -810 1164 1398
rect -1000 -1022 1144 -810
<< nwell >>
rect -20 190 164 398
<< psubdiff >>
rect 30 42 114 49
rect 30 26 37 42
rect 107 26 114 42
rect 30 19 114 26
<< nsubdiff >>
rect 30 360 114 367
rect 30 344 37 360
rect 107 344 114 360
rect 30 330 114 344
<< psubdiffcont >>
rect 37 26 107 42
<< nsubdiffcont >>
rect 37 344 107 360
<< metal1 >>
rect 0 360 144 400
rect 0 356 37 360
rect 32 344 37 356
rect 107 356 144 360
rect 107 344 112 356
rect 32 26 37 42
rect 107 26 112 42
rect 32 22 112 26
rect 0 -22 144 22
<< labels >>
rlabel metal1 0 356 144 400 0 VDD
port 1 nsew power bidirectional abutment
rlabel metal1 0 -22 144 22 0 VSS
port 2 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 144 378
string LEFclass CORE WELLTAP
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
