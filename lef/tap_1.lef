# Written by eddy_rows/lef.py from the cell's GDS and CDL. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tap_1 0 0 ;
  SIZE 0.960 BY 2.940 ;
  SYMMETRY X Y ;
  SITE eddy_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 2.350 0.610 2.810 ;
        RECT 0.000 2.810 0.960 3.070 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 0.960 0.130 ;
        RECT 0.350 0.130 0.610 0.550 ;
    END
  END VSS
END tap_1

END LIBRARY
