* Case: pp_and_dr as drawn before step 8, with the precharge of its series node m (MPM)
* pp_and_dr: footed dual-rail domino AND of two dual-rail inputs
.SUBCKT pp_and_dr X_T X_F Y_T Y_F PE P_T P_F VDD VSS
*.PININFO X_T:I X_F:I Y_T:I Y_F:I PE:I P_T:O P_F:O VDD:B VSS:B
* foot, one device on each side of the rail contact
MF foot PE VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MF2 foot PE VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* true rail X_T.Y_T, false rail X_F + Y_F
MXT dyn_t X_T m VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MYT m Y_T foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MXF dyn_f X_F foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MYF dyn_f Y_F foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* precharge of the dynamic and inner nodes
MPT dyn_t PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MPF dyn_f PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MPM m PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* keepers
MKT dyn_t P_T VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
MKF dyn_f P_F VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
* output inverters, skewed toward the rising output
MIT P_T dyn_t VDD VDD sg13_lv_pmos w=0.71u l=0.13u ng=1
MNT P_T dyn_t VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MIF P_F dyn_f VDD VDD sg13_lv_pmos w=0.71u l=0.13u ng=1
MNF P_F dyn_f VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ENDS
