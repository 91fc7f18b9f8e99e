// Static partial product: P_T = X & Y and its complement P_F.
module pp_and_st (X, Y, P_T, P_F);
  input X;
  input Y;
  output P_T;
  output P_F;

  assign P_F = !(X & Y);
  assign P_T = !P_F;
endmodule
