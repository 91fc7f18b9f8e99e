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

  // the product's true rail is X_T & Y_T and its false rail X_F | Y_F
  assign S_T = PE & (X_T & Y_T & A_T & B_T | X_T & Y_T & A_F & B_F | (X_F | Y_F) & A_T & B_F | (X_F | Y_F) & A_F & B_T);
  assign S_F = PE & (X_T & Y_T & A_T & B_F | X_T & Y_T & A_F & B_T | (X_F | Y_F) & A_T & B_T | (X_F | Y_F) & A_F & B_F);
  assign CO_T = PE & (A_T & B_T | X_T & Y_T & (A_T | B_T));
  assign CO_F = PE & (A_F & B_F | (X_F | Y_F) & (A_F | B_F));
endmodule
