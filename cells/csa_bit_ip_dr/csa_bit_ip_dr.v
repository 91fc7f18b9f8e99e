// Carry-save bit of csa_bit_dr with precharged inner nodes, the same logic: an output is low only while PE
// is high and its tree conducts, so both rails of a pair are high while PE is low and for a spacer.
module csa_bit_ip_dr (P_T, P_F, A_T, A_F, B_T, B_F, PE, S_T, S_F, CO_T, CO_F);
  input P_T;
  input P_F;
  input A_T;
  input A_F;
  input B_T;
  input B_F;
  input PE;
  output S_T;
  output S_F;
  output CO_T;
  output CO_F;

  assign S_T = !(PE & (P_F & A_F & B_F | P_F & A_T & B_T | P_T & A_F & B_T | P_T & A_T & B_F));
  assign S_F = !(PE & (P_T & A_F & B_F | P_F & A_T & B_F | P_F & A_F & B_T | P_T & A_T & B_T));
  assign CO_T = !(PE & (A_F & B_F | P_F & (A_F | B_F)));
  assign CO_F = !(PE & (A_T & B_T | P_T & (A_T | B_T)));
endmodule
