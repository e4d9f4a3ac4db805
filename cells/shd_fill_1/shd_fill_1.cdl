* shd_fill_1 -- row filler, 1 site(s): rails and nwell, no devices.
.SUBCKT shd_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
