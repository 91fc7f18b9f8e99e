// Evaluated value of the carry-save bit with P = X & Y folded into its trees; every rail is low while PE is low.
module csa_bit_dr (X_T, X_F, Y_T, Y_F, A_T, A_F, B_T, B_F, PE, S_T, S_F, CO_T, CO_F);
  input X_T;
  input X_F;
  input Y_T;
  input Y_F;
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  input PE;
  output S_T;
  output S_F;
  output CO_T;
  output CO_F;

  wire p_t = X_T & Y_T;
  wire p_f = X_F | Y_F;

  assign S_T = PE & (p_t & A_T & B_T | p_t & A_F & B_F | p_f & A_T & B_F | p_f & A_F & B_T);
  assign S_F = PE & (p_t & A_T & B_F | p_t & A_F & B_T | p_f & A_T & B_T | p_f & A_F & B_F);
  assign CO_T = PE & (A_T & B_T | p_t & (A_T | B_T));
  assign CO_F = PE & (A_F & B_F | p_f & (A_F | B_F));
endmodule
