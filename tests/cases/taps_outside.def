VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_outside ;
# Two taps 85 sites apart in one N row
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 41760 3360 ) ;
ROW ROW_0 afra_site 0 0 N DO 87 BY 1 STEP 480 0 ;
COMPONENTS 43 ;
    - r0_tap_0 afra_tap + FIXED ( 0 0 ) N ;
    - r0_1 afra_inv_1 + PLACED ( 960 0 ) N ;
    - r0_2 afra_fill_2 + PLACED ( 2400 0 ) N ;
    - r0_3 afra_fill_2 + PLACED ( 3360 0 ) N ;
    - r0_4 afra_fill_2 + PLACED ( 4320 0 ) N ;
    - r0_5 afra_fill_2 + PLACED ( 5280 0 ) N ;
    - r0_6 afra_fill_2 + PLACED ( 6240 0 ) N ;
    - r0_7 afra_fill_2 + PLACED ( 7200 0 ) N ;
    - r0_8 afra_fill_2 + PLACED ( 8160 0 ) N ;
    - r0_9 afra_fill_2 + PLACED ( 9120 0 ) N ;
    - r0_10 afra_fill_2 + PLACED ( 10080 0 ) N ;
    - r0_11 afra_fill_2 + PLACED ( 11040 0 ) N ;
    - r0_12 afra_fill_2 + PLACED ( 12000 0 ) N ;
    - r0_13 afra_fill_2 + PLACED ( 12960 0 ) N ;
    - r0_14 afra_fill_2 + PLACED ( 13920 0 ) N ;
    - r0_15 afra_fill_2 + PLACED ( 14880 0 ) N ;
    - r0_16 afra_fill_2 + PLACED ( 15840 0 ) N ;
    - r0_17 afra_fill_2 + PLACED ( 16800 0 ) N ;
    - r0_18 afra_fill_2 + PLACED ( 17760 0 ) N ;
    - r0_19 afra_fill_2 + PLACED ( 18720 0 ) N ;
    - r0_20 afra_fill_2 + PLACED ( 19680 0 ) N ;
    - r0_21 afra_fill_1 + PLACED ( 20640 0 ) N ;
    - r0_22 afra_inv_1 + PLACED ( 21120 0 ) N ;
    - r0_23 afra_fill_2 + PLACED ( 22560 0 ) N ;
    - r0_24 afra_fill_2 + PLACED ( 23520 0 ) N ;
    - r0_25 afra_fill_2 + PLACED ( 24480 0 ) N ;
    - r0_26 afra_fill_2 + PLACED ( 25440 0 ) N ;
    - r0_27 afra_fill_2 + PLACED ( 26400 0 ) N ;
    - r0_28 afra_fill_2 + PLACED ( 27360 0 ) N ;
    - r0_29 afra_fill_2 + PLACED ( 28320 0 ) N ;
    - r0_30 afra_fill_2 + PLACED ( 29280 0 ) N ;
    - r0_31 afra_fill_2 + PLACED ( 30240 0 ) N ;
    - r0_32 afra_fill_2 + PLACED ( 31200 0 ) N ;
    - r0_33 afra_fill_2 + PLACED ( 32160 0 ) N ;
    - r0_34 afra_fill_2 + PLACED ( 33120 0 ) N ;
    - r0_35 afra_fill_2 + PLACED ( 34080 0 ) N ;
    - r0_36 afra_fill_2 + PLACED ( 35040 0 ) N ;
    - r0_37 afra_fill_2 + PLACED ( 36000 0 ) N ;
    - r0_38 afra_fill_2 + PLACED ( 36960 0 ) N ;
    - r0_39 afra_fill_2 + PLACED ( 37920 0 ) N ;
    - r0_40 afra_fill_2 + PLACED ( 38880 0 ) N ;
    - r0_41 afra_fill_2 + PLACED ( 39840 0 ) N ;
    - r0_tap_42 afra_tap + FIXED ( 40800 0 ) N ;
END COMPONENTS
END DESIGN
