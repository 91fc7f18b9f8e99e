* csa_bit_dr: carry-save bit with its partial product, footed dual-rail domino
* P = X & Y, S = P ^ A ^ B, CO = majority(P, A, B)
.SUBCKT csa_bit_dr X_T X_F Y_T Y_F A_T A_F B_T B_F PE S_T S_F CO_T CO_F VDD VSS
*.PININFO X_T:I X_F:I Y_T:I Y_F:I A_T:I A_F:I B_T:I B_F:I PE:I S_T:O S_F:O CO_T:O CO_F:O VDD:B VSS:B
* shared foot, one device in each strip
MF foot PE VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MF2 foot PE VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* sum tree, P level: c1 is P true, c0 is P false
MYT pt1 Y_T foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MXT c1 X_T pt1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MYF c0 Y_F foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MXF c0 X_F foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* sum tree, B level: x1 where P xor B is 1
MB1 x0 B_T c1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MB2 x1 B_F c1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MB3 x1 B_T c0 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MB4 x0 B_F c0 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* sum tree, A level
MA1 dyn_t A_T x0 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MA2 dyn_t A_F x1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MA3 dyn_f A_T x1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MA4 dyn_f A_F x0 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* carry tree, true rail: A.B in parallel with P.(A + B)
MCB1 dyn_ct B_T ka1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCA1 ka1 A_T foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCX1 dyn_ct X_T kp1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCY1 kp1 Y_T kb VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCA2 kb A_T foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCB2 kb B_T foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* carry tree, false rail
MCB3 dyn_cf B_F la1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCA3 la1 A_F foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCX2 dyn_cf X_F lb VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCY2 dyn_cf Y_F lb VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCA4 lb A_F foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MCB4 lb B_F foot VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* precharge of the dynamic nodes
MPT dyn_t PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MPF dyn_f PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MPCT dyn_ct PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
MPCF dyn_cf PE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
* precharge of the inner nodes
MPP1 pt1 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPC1 c1 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPC0 c0 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPX0 x0 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPX1 x1 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPKB kb PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPKP kp1 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPKA ka1 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPLB lb PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPLA la1 PE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* keepers
MKT dyn_t S_T VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
MKF dyn_f S_F VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
MKCT dyn_ct CO_T VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
MKCF dyn_cf CO_F VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
* output inverters, skewed toward the rising output
MIT S_T dyn_t VDD VDD sg13_lv_pmos w=0.71u l=0.13u ng=1
MNT S_T dyn_t VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MIF S_F dyn_f VDD VDD sg13_lv_pmos w=0.71u l=0.13u ng=1
MNF S_F dyn_f VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MICT CO_T dyn_ct VDD VDD sg13_lv_pmos w=0.71u l=0.13u ng=1
MNCT CO_T dyn_ct VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MICF CO_F dyn_cf VDD VDD sg13_lv_pmos w=0.71u l=0.13u ng=1
MNCF CO_F dyn_cf VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ENDS
