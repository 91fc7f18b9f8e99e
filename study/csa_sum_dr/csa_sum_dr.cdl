* csa_sum_dr: footed dual-rail domino XOR3 with precharged inner nodes
.SUBCKT csa_sum_dr A_T A_F B_T B_F C_T C_F PE S_T S_F VDD VSS
*.PININFO A_T:I A_F:I B_T:I B_F:I C_T:I C_F:I PE:I S_T:O S_F:O VDD:B VSS:B
* foot and C level
MF foot PE VSS VSS sg13_lv_nmos w=0.89u l=0.13u ng=1
MC1 c1 C_T foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MC0 c0 C_F foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* B level, x1 where B xor C is 1
MB1 x0 B_T c1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MB2 x1 B_F c1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MB3 x1 B_T c0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MB4 x0 B_F c0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* A level
MA1 dyn_t A_T x0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MA2 dyn_t A_F x1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MA3 dyn_f A_T x1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MA4 dyn_f A_F x0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* precharge of the dynamic and inner nodes
MPT dyn_t PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MPF dyn_f PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MPX0 x0 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPX1 x1 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* keepers
MKT dyn_t S_T VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
MKF dyn_f S_F VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
* output inverters, skewed toward the rising output
MIT S_T dyn_t VDD VDD sg13_lv_pmos w=0.71u l=0.13u ng=1
MNT S_T dyn_t VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MIF S_F dyn_f VDD VDD sg13_lv_pmos w=0.71u l=0.13u ng=1
MNF S_F dyn_f VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ENDS
