# Made-up sizes on the 0.48 um site and 2.94 um row, for hand sums of the area figure
VERSION 5.8 ;

MACRO csa_sum_dr
  CLASS CORE ;
  SIZE 4.800 BY 2.940 ;
  SITE eddy_site ;
END csa_sum_dr

MACRO csa_carry_dr
  CLASS CORE ;
  SIZE 3.840 BY 2.940 ;
  SITE eddy_site ;
END csa_carry_dr

MACRO pp_and_dr
  CLASS CORE ;
  SIZE 1.920 BY 2.940 ;
  SITE eddy_site ;
END pp_and_dr

MACRO csa_bit_dr
  CLASS CORE ;
  SIZE 9.600 BY 2.940 ;
  SITE eddy_site ;
END csa_bit_dr

MACRO csa_bit_ip_dr
  CLASS CORE ;
  SIZE 10.560 BY 2.940 ;
  SITE eddy_site ;
END csa_bit_ip_dr

MACRO pp_and_st
  CLASS CORE ;
  SIZE 2.400 BY 2.940 ;
  SITE eddy_site ;
END pp_and_st

MACRO inv_1
  CLASS CORE ;
  SIZE 1.440 BY 2.940 ;
  SITE eddy_site ;
END inv_1

MACRO tap_1
  CLASS CORE WELLTAP ;
  SIZE 0.960 BY 2.940 ;
  SITE eddy_site ;
END tap_1

MACRO fill_1
  CLASS CORE SPACER ;
  SIZE 0.480 BY 2.940 ;
  SITE eddy_site ;
END fill_1

END LIBRARY
