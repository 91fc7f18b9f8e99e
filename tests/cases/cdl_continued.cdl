* continuation lines on the port list, a device and the PININFO
.subckt nand2_1 A B
+ Y VDD VSS
*.PININFO A:I B:I
+ Y:O
*.PININFO VDD:B VSS:B
MN1 Y A mid VSS sg13_lv_nmos w=0.60u
+ l=0.13u ng=1
MN2 mid B VSS VSS sg13_lv_nmos w=600n l=130n ng=1
MP1 Y A VDD VDD sg13_lv_pmos W=0.89U L=0.13U ng=2
MP2 Y B VDD VDD sg13_lv_pmos w=890.00n l=130.00n ng=1
.Ends
