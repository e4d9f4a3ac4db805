* shd_inv_x2 -- static CMOS inverter between domino stages, Y = !A,
* twice the drive of shd_inv_x1 (two fingers per device).
* Hand-written schematic (not derived from layout).
.SUBCKT shd_inv_x2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS
