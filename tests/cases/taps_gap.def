VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_gap ;
# One N row whose NWell is cut by an empty site next to the left tap
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12960 3360 ) ;
ROW ROW_0 afra_site 0 0 N DO 27 BY 1 STEP 480 0 ;
COMPONENTS 12 ;
    - r0_tap_0 afra_tap + FIXED ( 0 0 ) N ;
    - r0_1 afra_fill_2 + PLACED ( 960 0 ) N ;
    - r0_2 afra_inv_1 + PLACED ( 2400 0 ) N ;
    - r0_3 afra_fill_2 + PLACED ( 3840 0 ) N ;
    - r0_4 afra_fill_2 + PLACED ( 4800 0 ) N ;
    - r0_5 afra_fill_2 + PLACED ( 5760 0 ) N ;
    - r0_6 afra_fill_2 + PLACED ( 6720 0 ) N ;
    - r0_7 afra_fill_2 + PLACED ( 7680 0 ) N ;
    - r0_8 afra_fill_2 + PLACED ( 8640 0 ) N ;
    - r0_9 afra_fill_2 + PLACED ( 9600 0 ) N ;
    - r0_10 afra_inv_1 + PLACED ( 10560 0 ) N ;
    - r0_tap_11 afra_tap + FIXED ( 12000 0 ) N ;
END COMPONENTS
END DESIGN
