role = "domino"
precharge = "!PE"
legal = "!(A_T & A_F) & !(B_T & B_F)"

[function]
Y_T = "PE & A_T & B_T"
Y_F = "PE & (A_F | B_F)"
