* shd_sabl_inv_x1 -- SABL inverter (Tiri), Y = !A while CLK=1.
* Hand-written schematic (not derived from layout).
* CLK=0: pre-charge, Y=Y_N=1.  CLK=1: evaluate, the rail of the false value
* falls.  Same core and sizes as shd_tdpl_inv_x1 without the discharge
* devices and headers, so the two styles compare like for like.
.SUBCKT shd_sabl_inv_x1 A A_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
MP0 Y CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP1 Y_N CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP4 Y Y_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP5 Y_N Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN1 Y Y_N X VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN4 X VDD W VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
MN2 Y_N Y W VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN3 X A Z VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN5 Z CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN6 Z CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN8 W A_N Z VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS
