* inv_1 whose subcircuit has lost its VSS port
.subckt inv_1 A Y VDD
X0 Y A VDD VDD sg13_lv_pmos w=0.89u l=0.13u
X1 Y A 0 0 sg13_lv_nmos w=0.6u l=0.13u
.ends inv_1
