* csa_bit_ip_dr: csa_bit_dr with its inner nodes x0, x1, ka and la precharged, for inputs that are low while it precharges
* The outputs are the dynamic nodes, both high while PE is low, and the rail of the false value falls.
.SUBCKT csa_bit_ip_dr P_T P_F A_T A_F B_T B_F PE S_T S_F CO_T CO_F VDD VSS
*.PININFO P_T:I P_F:I A_T:I A_F:I B_T:I B_F:I PE:I S_T:O S_F:O CO_T:O CO_F:O VDD:B VSS:B
* shared foot, two devices in each strip
MF foot PE VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MF2 foot PE VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MF3 foot PE VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MF4 foot PE VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* sum tree, P level
MP1 c1 P_T foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MP0 c0 P_F foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* sum tree, B level: x1 where P xor B is 1
MB1 x0 B_T c1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MB2 x1 B_F c1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MB3 x1 B_T c0 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MB4 x0 B_F c0 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* sum tree, A level: S_F falls when S is 1, S_T when S is 0
MA1 S_F A_T x0 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MA2 S_F A_F x1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MA3 S_T A_T x1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MA4 S_T A_F x0 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* carry tree of CO_F, which falls when CO is 1: A.B in parallel with P.(A + B)
MCB1 CO_F B_T ka VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCA1 ka A_T foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCP1 CO_F P_T kb VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCA2 kb A_T foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCB2 kb B_T foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* carry tree of CO_T, which falls when CO is 0
MCB3 CO_T B_F la VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCA3 la A_F foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCP2 CO_T P_F lb VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCA4 lb A_F foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCB4 lb B_F foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* precharge of the output nodes
MPST S_T PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MPSF S_F PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MPCT CO_T PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MPCF CO_F PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
* precharge of the inner nodes
MPX0 x0 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPX1 x1 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPKA ka PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPLA la PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* cross-coupled pMOS: the falling node holds the other one high
MXST S_T S_F VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MXSF S_F S_T VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MXCT CO_T CO_F VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MXCF CO_F CO_T VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ENDS
