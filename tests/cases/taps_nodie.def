VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_nodie ;
# No DIEAREA
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 afra_site 0 0 N DO 4 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - r0_tap_0 afra_tap + FIXED ( 0 0 ) N ;
    - r0_1 afra_fill_2 + PLACED ( 960 0 ) N ;
END COMPONENTS
END DESIGN
