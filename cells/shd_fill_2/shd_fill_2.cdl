* shd_fill_2 -- row filler, 2 site(s): rails and nwell, no devices.
.SUBCKT shd_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
