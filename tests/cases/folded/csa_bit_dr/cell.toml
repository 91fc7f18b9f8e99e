# the folded csa_bit_dr of step 4, kept as the tests' domino cell with four rail pairs
role = "domino"
precharge = "!PE"
legal = "!(X_T & X_F) & !(Y_T & Y_F) & !(A_T & A_F) & !(B_T & B_F)"

[function]
S_T = "PE & (X_T&Y_T&A_T&B_T | X_T&Y_T&A_F&B_F | (X_F|Y_F)&A_T&B_F | (X_F|Y_F)&A_F&B_T)"
S_F = "PE & (X_T&Y_T&A_T&B_F | X_T&Y_T&A_F&B_T | (X_F|Y_F)&A_T&B_T | (X_F|Y_F)&A_F&B_F)"
CO_T = "PE & (A_T&B_T | X_T&Y_T&(A_T|B_T))"
CO_F = "PE & (A_F&B_F | (X_F|Y_F)&(A_F|B_F))"
