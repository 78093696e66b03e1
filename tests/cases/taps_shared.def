VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_shared ;
# An N row with taps below an FS row without taps
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 11520 6720 ) ;
ROW ROW_0 afra_site 0 0 N DO 24 BY 1 STEP 480 0 ;
ROW ROW_1 afra_site 0 3360 FS DO 24 BY 1 STEP 480 0 ;
COMPONENTS 22 ;
    - r0_tap_0 afra_tap + FIXED ( 0 0 ) N ;
    - r0_1 afra_inv_1 + PLACED ( 960 0 ) N ;
    - r0_2 afra_fill_2 + PLACED ( 2400 0 ) N ;
    - r0_3 afra_fill_2 + PLACED ( 3360 0 ) N ;
    - r0_4 afra_fill_2 + PLACED ( 4320 0 ) N ;
    - r0_5 afra_fill_2 + PLACED ( 5280 0 ) N ;
    - r0_6 afra_inv_1 + PLACED ( 6240 0 ) N ;
    - r0_7 afra_fill_2 + PLACED ( 7680 0 ) N ;
    - r0_8 afra_fill_2 + PLACED ( 8640 0 ) N ;
    - r0_9 afra_fill_2 + PLACED ( 9600 0 ) N ;
    - r0_tap_10 afra_tap + FIXED ( 10560 0 ) N ;
    - r1_0 afra_inv_1 + PLACED ( 0 3360 ) FS ;
    - r1_1 afra_fill_2 + PLACED ( 1440 3360 ) FS ;
    - r1_2 afra_fill_2 + PLACED ( 2400 3360 ) FS ;
    - r1_3 afra_fill_2 + PLACED ( 3360 3360 ) FS ;
    - r1_4 afra_fill_2 + PLACED ( 4320 3360 ) FS ;
    - r1_5 afra_inv_1 + PLACED ( 5280 3360 ) FS ;
    - r1_6 afra_fill_2 + PLACED ( 6720 3360 ) FS ;
    - r1_7 afra_fill_2 + PLACED ( 7680 3360 ) FS ;
    - r1_8 afra_fill_2 + PLACED ( 8640 3360 ) FS ;
    - r1_9 afra_fill_2 + PLACED ( 9600 3360 ) FS ;
    - r1_10 afra_fill_2 + PLACED ( 10560 3360 ) FS ;
END COMPONENTS
END DESIGN
