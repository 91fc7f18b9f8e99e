# Written by eddy_rows/lef.py from the cell's GDS and CDL. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_1 0 0 ;
  SIZE 0.480 BY 2.940 ;
  SYMMETRY X Y ;
  SITE eddy_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.810 0.480 3.070 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 0.480 0.130 ;
    END
  END VSS
END fill_1

END LIBRARY
