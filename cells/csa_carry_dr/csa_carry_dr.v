// Evaluated value of the footed dual-rail majority; both rails are low while PE is low.
module csa_carry_dr (A_T, A_F, B_T, B_F, C_T, C_F, PE, CO_T, CO_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  input C_T;
  input C_F;
  input PE;
  output CO_T;
  output CO_F;

  assign CO_T = PE & (A_T & B_T | C_T & (A_T | B_T));
  assign CO_F = PE & (A_F & B_F | C_F & (A_F | B_F));
endmodule
