VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_nocomponents ;
# No COMPONENTS section
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1920 3360 ) ;
ROW ROW_0 afra_site 0 0 N DO 4 BY 1 STEP 480 0 ;
END DESIGN
