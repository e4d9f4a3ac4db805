* shd_sabl_inv_x1 -- SABL inverter (Tiri), Y = !A while CLK=1.
* Hand-written schematic (not derived from layout).
* CLK=0: pre-charge, Y=Y_N=1 (MP0/MP1); X and W charge to VDD-Vt through
* the cross-coupled NMOS.  CLK=1: evaluate, the rail of the false value
* falls and the sense amplifier (MP4/MP5, MN1/MN2) latches.
* MN4 is always on (gate VDD): it joins the DPDN tops X and W so both are
* discharged in every evaluation, whichever branch conducts.
* Same core sizes as shd_tdpl_inv_x1 (NMOS 0.40, PMOS 0.42) so the two
* styles compare like for like; footer split in two halves (one per side)
* for a mirror-symmetric layout.
.SUBCKT shd_sabl_inv_x1 A A_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
MP0 Y CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP1 Y_N CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP4 Y Y_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP5 Y_N Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN1 Y Y_N X VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN4 X VDD W VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
MN2 Y_N Y W VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN3 X A ZL VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN5 ZL CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN6 ZR CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN8 W A_N ZR VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ENDS
