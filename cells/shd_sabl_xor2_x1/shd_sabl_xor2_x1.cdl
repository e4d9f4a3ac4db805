* shd_sabl_xor2_x1 -- SABL XOR2/XNOR2 (Tiri), Y = A^B, Y_N = !(A^B) while CLK=1.
* Hand-written schematic (not derived from layout).
* CLK=0: pre-charge, Y=Y_N=1.  CLK=1: evaluate, the rail of the false value
* falls and the sense amplifier (MP4/MP5, MN1/MN2) latches.
* Fully connected differential pull-down network:
*   Y side   (conducts when A == B): X -A- N1 -B- Z1,  X -A_N- N2 -B_N- Z2
*   Y_N side (conducts when A != B): W -A_N- N1,       W -A- N2
* N1 and N2 hang on X or on W whichever A is, and M4 joins X and W, so every
* internal node has a path to a footer in every evaluation.
* Sizes as shd_sabl_inv_x1: NMOS 0.40, PMOS 0.42, always-on MN4 0.20.
* Footer split in two halves (one per B branch).
.SUBCKT shd_sabl_xor2_x1 A A_N B B_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
MP0 Y CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP1 Y_N CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP4 Y Y_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP5 Y_N Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN1 Y Y_N X VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN2 Y_N Y W VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN4 X VDD W VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
MN10 X A N1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN11 N1 B Z1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN12 X A_N N2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN13 N2 B_N Z2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN14 W A_N N1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN15 W A N2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN5 Z1 CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN6 Z2 CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ENDS
