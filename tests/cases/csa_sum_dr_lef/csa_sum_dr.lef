# csa_sum_dr outline at its 17-site budget, for tests that must get past the area
VERSION 5.8 ;

MACRO csa_sum_dr
  CLASS CORE ;
  SIZE 8.160 BY 2.940 ;
  SITE eddy_site ;
END csa_sum_dr

END LIBRARY
