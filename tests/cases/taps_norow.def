VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_norow ;
# No ROW
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1920 3360 ) ;
COMPONENTS 2 ;
    - r0_tap_0 afra_tap + FIXED ( 0 0 ) N ;
    - r0_1 afra_fill_2 + PLACED ( 960 0 ) N ;
END COMPONENTS
END DESIGN
