* pp_and_st: static partial product, P_F = !(X & Y) from a NAND2 and P_T = X & Y from an inverter
.SUBCKT pp_and_st X Y P_T P_F VDD VSS
*.PININFO X:I Y:I P_T:O P_F:O VDD:B VSS:B
MNX P_F X n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MNY n1 Y VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MPX P_F X VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPY P_F Y VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MNI P_T P_F VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MPI P_T P_F VDD VDD sg13_lv_pmos w=0.71u l=0.13u ng=1
.ENDS
