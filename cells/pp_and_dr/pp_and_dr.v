// Evaluated value of the footed dual-rail AND; both rails are low while PE is low.
module pp_and_dr (X_T, X_F, Y_T, Y_F, PE, P_T, P_F);
  input X_T;
  input X_F;
  input Y_T;
  input Y_F;
  input PE;
  output P_T;
  output P_F;

  assign P_T = PE & X_T & Y_T;
  assign P_F = PE & (X_F | Y_F);
endmodule
