* csa_carry_dr: footed dual-rail domino majority
.SUBCKT csa_carry_dr A_T A_F B_T B_F C_T C_F PE CO_T CO_F VDD VSS
*.PININFO A_T:I A_F:I B_T:I B_F:I C_T:I C_F:I PE:I CO_T:O CO_F:O VDD:B VSS:B
* foot, one device on each side of the rail contact
MF foot PE VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MF2 foot PE VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* true rail: A.B in parallel with C.(A + B)
MAT1 dyn_t A_T ka_t VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MBT1 ka_t B_T foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MCT dyn_t C_T kc_t VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MAT2 kc_t A_T foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MBT2 kc_t B_T foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* false rail
MAF1 dyn_f A_F ka_f VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MBF1 ka_f B_F foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MCF dyn_f C_F kc_f VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MAF2 kc_f A_F foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MBF2 kc_f B_F foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* precharge of the dynamic nodes
MPT dyn_t PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MPF dyn_f PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
* keepers
MKT dyn_t CO_T VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
MKF dyn_f CO_F VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
* output inverters, skewed toward the rising output
MIT CO_T dyn_t VDD VDD sg13_lv_pmos w=0.71u l=0.13u ng=1
MNT CO_T dyn_t VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MIF CO_F dyn_f VDD VDD sg13_lv_pmos w=0.71u l=0.13u ng=1
MNF CO_F dyn_f VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ENDS
