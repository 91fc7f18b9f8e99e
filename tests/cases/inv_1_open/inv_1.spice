* inv_1 whose gates are not connected to its input pin
.subckt inv_1 A Y VDD VSS
X0 Y G VDD VDD sg13_lv_pmos w=0.89u l=0.13u
X1 Y G VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends inv_1
