* shd_tdpl_and2_x1 -- TDPL AND2, Y = A.B (Y_N = !(A.B)) during evaluate.
* Hand-written schematic (not derived from layout).
* Phases (see DEVELOPERS.md): pre-charge PRE_N=0 (Y=Y_N=1); evaluate EVAL=1
* (the rail of the false value falls, the cross-coupled pair latches);
* discharge DIS=1 with EVAL still 1 (both rails fall).
* Core as shd_tdpl_inv_x1: pre-charge PMOS MP0/MP1, headers MP2/MP3 cut the
* cross-coupled PMOS off VDD while DIS=1, discharge NMOS MN0/MN9, no
* always-on device (EVAL is held through discharge with every input rail
* high, so every DPDN node is discharged every cycle).
* Fully connected DPDN (every internal node reaches X or W for any valid
* input, so none keeps charge from an earlier cycle):
*   Y_N side (falls when A.B):       W -A- N1 -B- ZR
*   Y   side (falls when !A + !B):   X -B_N- ZL,  X -A_N- N1 (then -B- ZR)
* so X reaches the footer for B_N + A_N.B = !(A.B).  (The brief's
* "X -A_N- Z, X -B_N- N1" conducts only for A_N: with A=1, B=0 it joins X to
* W and neither rail falls.)
* Footer in two halves ZL/ZR, one under each side; both are at VSS through
* evaluate and discharge, so they act as one node Z.
.SUBCKT shd_tdpl_and2_x1 A A_N B B_N PRE_N EVAL DIS Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I PRE_N:I EVAL:I DIS:I Y:O Y_N:O VDD:B VSS:B
MP0 Y PRE_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP1 Y_N PRE_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP2 VHL DIS VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP3 VHR DIS VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP4 Y Y_N VHL VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP5 Y_N Y VHR VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN0 Y DIS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN1 Y Y_N X VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN3 X B_N ZL VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN4 X A_N N1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN5 ZL EVAL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN6 ZR EVAL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN7 N1 B ZR VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN8 W A N1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN2 Y_N Y W VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN9 Y_N DIS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ENDS
