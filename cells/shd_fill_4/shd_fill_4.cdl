* shd_fill_4 -- row filler, 4 site(s): rails and nwell, no devices.
.SUBCKT shd_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
