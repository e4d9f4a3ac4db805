* shd_tdpl_xor2_x1 -- TDPL XOR2, Y = A xor B (Y_N = A xnor B) during evaluate.
* Hand-written schematic (not derived from layout).
* Phases (see DEVELOPERS.md): pre-charge PRE_N=0 (Y=Y_N=1); evaluate EVAL=1
* (the rail of the false value falls, the cross-coupled pair latches);
* discharge DIS=1 with EVAL still 1 (both rails fall).
* Core as shd_tdpl_inv_x1: pre-charge PMOS MP0/MP1, headers MP2/MP3 cut the
* cross-coupled PMOS off VDD while DIS=1, discharge NMOS MN0/MN9, no
* always-on device.
* Fully connected DPDN (N1 and N2 each reach X or W for any valid input):
*   Y   side (falls when A == B):  X -A- N1 -B- ZL,  X -A_N- N2 -B_N- ZR
*   Y_N side (falls when A != B):  W -A_N- N1,       W -A- N2
* Every evaluation charges exactly one of N1/N2 from the rail that stays
* high (A.B: N2 from W; !A.!B: N1 from W; A.!B: N1 from X; !A.B: N2 from X),
* so the function itself is balanced when N1 and N2 match.
* Footer in two halves ZL/ZR (at VSS through evaluate and discharge).
.SUBCKT shd_tdpl_xor2_x1 A A_N B B_N PRE_N EVAL DIS Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I PRE_N:I EVAL:I DIS:I Y:O Y_N:O VDD:B VSS:B
MP0 Y PRE_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP1 Y_N PRE_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP2 VHL DIS VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP3 VHR DIS VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP4 Y Y_N VHL VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP5 Y_N Y VHR VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN0 Y DIS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN1 Y Y_N X VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN3 X A N1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN4 N1 B ZL VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN5 ZL EVAL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN6 X A_N N2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN7 N2 B_N ZR VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN8 ZR EVAL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN10 W A_N N1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN11 W A N2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN2 Y_N Y W VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN9 Y_N DIS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ENDS
