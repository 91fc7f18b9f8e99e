* csa_sum_dr at schematic level, for the tests that need no extraction
.subckt csa_sum_dr A_T A_F B_T B_F C_T C_F PE S_T S_F VDD VSS
* foot and C level
XF foot PE VSS VSS sg13_lv_nmos w=0.89u l=0.13u
XC1 c1 C_T foot VSS sg13_lv_nmos w=0.60u l=0.13u
XC0 c0 C_F foot VSS sg13_lv_nmos w=0.60u l=0.13u
XB1 x0 B_T c1 VSS sg13_lv_nmos w=0.60u l=0.13u
XB2 x1 B_F c1 VSS sg13_lv_nmos w=0.60u l=0.13u
XB3 x1 B_T c0 VSS sg13_lv_nmos w=0.60u l=0.13u
XB4 x0 B_F c0 VSS sg13_lv_nmos w=0.60u l=0.13u
XA1 dyn_t A_T x0 VSS sg13_lv_nmos w=0.60u l=0.13u
XA2 dyn_t A_F x1 VSS sg13_lv_nmos w=0.60u l=0.13u
XA3 dyn_f A_T x1 VSS sg13_lv_nmos w=0.60u l=0.13u
XA4 dyn_f A_F x0 VSS sg13_lv_nmos w=0.60u l=0.13u
* precharge of the dynamic and inner nodes
XPT dyn_t PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XPF dyn_f PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XPX0 x0 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPX1 x1 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPC1 c1 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPC0 c0 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* keepers
XKT dyn_t S_T VDD VDD sg13_lv_pmos w=0.15u l=0.26u
XKF dyn_f S_F VDD VDD sg13_lv_pmos w=0.15u l=0.26u
* output inverters, skewed toward the rising output
XIT S_T dyn_t VDD VDD sg13_lv_pmos w=0.89u l=0.13u
XNT S_T dyn_t VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XIF S_F dyn_f VDD VDD sg13_lv_pmos w=0.89u l=0.13u
XNF S_F dyn_f VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends csa_sum_dr
