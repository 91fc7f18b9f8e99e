* tap_1: well and substrate ties, no devices
.SUBCKT tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
