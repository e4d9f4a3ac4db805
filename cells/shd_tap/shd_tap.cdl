* shd_tap -- well and substrate ties only; no devices.
.SUBCKT shd_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
