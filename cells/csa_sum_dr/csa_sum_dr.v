// Evaluated value of the footed dual-rail XOR3; both rails are low while PE is low.
module csa_sum_dr (A_T, A_F, B_T, B_F, C_T, C_F, PE, S_T, S_F);
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  input C_T;
  input C_F;
  input PE;
  output S_T;
  output S_F;

  assign S_T = PE & (A_T & B_F & C_F | A_F & B_T & C_F | A_F & B_F & C_T | A_T & B_T & C_T);
  assign S_F = PE & (A_F & B_F & C_F | A_T & B_T & C_F | A_T & B_F & C_T | A_F & B_T & C_T);
endmodule
