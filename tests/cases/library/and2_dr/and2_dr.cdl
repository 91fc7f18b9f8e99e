* and2_dr: ports only
.SUBCKT and2_dr A_T A_F B_T B_F PE Y_T Y_F VDD VSS
*.PININFO A_T:I A_F:I B_T:I B_F:I PE:I Y_T:O Y_F:O VDD:B VSS:B
.ENDS
