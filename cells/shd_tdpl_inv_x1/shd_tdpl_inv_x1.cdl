* shd_tdpl_inv_x1 -- TDPL inverter, Y = !A during evaluate.
* Hand-written schematic (not derived from layout).
* Phases (see README): pre-charge PRE_N=0 (Y=Y_N=1); evaluate EVAL=1 (the
* rail of the false value falls, the cross-coupled pair latches); discharge
* DIS=1 with EVAL still 1 (both rails fall).
* Differences from the SABL core (shd_sabl_inv_x1):
*   MN0/MN7  discharge each rail to VSS while DIS=1;
*   MP2/MP3  headers cut the cross-coupled PMOS off VDD while DIS=1, so the
*            discharge does not fight the latch (no crowbar, rails reach 0 V);
*   no always-on device between X and W: with EVAL held through discharge
*   both inputs are high (their driving rails are discharged), so every
*   DPDN node is discharged every cycle without it.
* Footer split in two halves (one per side) for a mirror-symmetric layout.
.SUBCKT shd_tdpl_inv_x1 A A_N PRE_N EVAL DIS Y Y_N VDD VSS
*.PININFO A:I A_N:I PRE_N:I EVAL:I DIS:I Y:O Y_N:O VDD:B VSS:B
MP0 Y PRE_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP1 Y_N PRE_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP2 VHL DIS VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP3 VHR DIS VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP4 Y Y_N VHL VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP5 Y_N Y VHR VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN0 Y DIS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN1 Y Y_N X VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN3 X A ZL VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN5 ZL EVAL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN6 ZR EVAL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN8 W A_N ZR VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN2 Y_N Y W VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN7 Y_N DIS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ENDS
