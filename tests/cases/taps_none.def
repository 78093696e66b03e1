VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_none ;
# One N row of logic and fill cells without a tap
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 11520 3360 ) ;
ROW ROW_0 afra_site 0 0 N DO 24 BY 1 STEP 480 0 ;
COMPONENTS 12 ;
    - r0_0 afra_inv_1 + PLACED ( 0 0 ) N ;
    - r0_1 afra_fill_2 + PLACED ( 1440 0 ) N ;
    - r0_2 afra_fill_2 + PLACED ( 2400 0 ) N ;
    - r0_3 afra_fill_2 + PLACED ( 3360 0 ) N ;
    - r0_4 afra_fill_2 + PLACED ( 4320 0 ) N ;
    - r0_5 afra_inv_1 + PLACED ( 5280 0 ) N ;
    - r0_6 afra_fill_2 + PLACED ( 6720 0 ) N ;
    - r0_7 afra_fill_2 + PLACED ( 7680 0 ) N ;
    - r0_8 afra_fill_2 + PLACED ( 8640 0 ) N ;
    - r0_9 afra_fill_2 + PLACED ( 9600 0 ) N ;
    - r0_10 afra_fill_1 + PLACED ( 10560 0 ) N ;
    - r0_11 afra_fill_2 + PLACED ( 11040 0 ) N ;
END COMPONENTS
END DESIGN
