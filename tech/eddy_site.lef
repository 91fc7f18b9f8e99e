# Written by tech/gen_tech.py from the row template. Do not edit.
VERSION 5.8 ;

SITE eddy_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 2.94 ;
END eddy_site

END LIBRARY
