* tap_9: ports only
.SUBCKT tap_9 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
