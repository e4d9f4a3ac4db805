* shd_sabl_and2_x1 -- SABL AND2/NAND2 (Tiri), Y = A.B, Y_N = !(A.B) while CLK=1.
* Hand-written schematic (not derived from layout).
* CLK=0: pre-charge, Y=Y_N=1.  CLK=1: evaluate, the rail of the false value
* falls and the sense amplifier (MP4/MP5, MN1/MN2) latches.
* Fully connected differential pull-down network (every internal node has
* a path to a footer in every evaluation, with the always-on MN4):
*   Y_N side (conducts when A.B):   W -A- N1 -B- ZR
*   Y side   (conducts when !A+!B): X -B_N- ZL,  X -A_N- N1 -B- ZR
* (X -A_N- N1 shares N1 with the Y_N branch; with A=0 N1 hangs on X, with
* A=1 on W, and M4 joins X and W.)
* Sizes as shd_sabl_inv_x1: NMOS 0.40, PMOS 0.42, always-on MN4 0.20.
* Footer split in two halves, one per side of the layout.
.SUBCKT shd_sabl_and2_x1 A A_N B B_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
MP0 Y CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP1 Y_N CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP4 Y Y_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP5 Y_N Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN1 Y Y_N X VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN2 Y_N Y W VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN4 X VDD W VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
MN10 X B_N ZL VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN11 X A_N N1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN12 W A N1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN13 N1 B ZR VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN5 ZL CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN6 ZR CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ENDS
