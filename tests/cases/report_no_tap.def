VERSION 5.8 ;
DESIGN row ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 5880 ) ;
ROW ROW_0 eddy_site 0 0 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 3 ;


    - near inv_1 + PLACED ( 1920 0 ) N ;
    - far inv_1 + PLACED ( 16320 0 ) FS ;
    - FILLER_0 fill_1 + SOURCE DIST + PLACED ( 960 0 ) N ;
END COMPONENTS
END DESIGN
