* shd_fill_8 -- row filler, 8 site(s): rails and nwell, no devices.
.SUBCKT shd_fill_8 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
