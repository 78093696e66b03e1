VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_order_ab ;
# A row with taps 84 sites apart below a row with taps 22 sites apart
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 41280 10080 ) ;
ROW ROW_WIDE afra_site 0 0 N DO 86 BY 1 STEP 480 0 ;
ROW ROW_NARROW afra_site 0 6720 FS DO 24 BY 1 STEP 480 0 ;
COMPONENTS 53 ;
    - wide_tap_0 afra_tap + FIXED ( 0 0 ) N ;
    - wide_1 afra_inv_1 + PLACED ( 960 0 ) N ;
    - wide_2 afra_fill_2 + PLACED ( 2400 0 ) N ;
    - wide_3 afra_fill_2 + PLACED ( 3360 0 ) N ;
    - wide_4 afra_fill_2 + PLACED ( 4320 0 ) N ;
    - wide_5 afra_fill_2 + PLACED ( 5280 0 ) N ;
    - wide_6 afra_fill_2 + PLACED ( 6240 0 ) N ;
    - wide_7 afra_fill_2 + PLACED ( 7200 0 ) N ;
    - wide_8 afra_fill_2 + PLACED ( 8160 0 ) N ;
    - wide_9 afra_fill_2 + PLACED ( 9120 0 ) N ;
    - wide_10 afra_fill_2 + PLACED ( 10080 0 ) N ;
    - wide_11 afra_fill_2 + PLACED ( 11040 0 ) N ;
    - wide_12 afra_fill_2 + PLACED ( 12000 0 ) N ;
    - wide_13 afra_fill_2 + PLACED ( 12960 0 ) N ;
    - wide_14 afra_fill_2 + PLACED ( 13920 0 ) N ;
    - wide_15 afra_fill_2 + PLACED ( 14880 0 ) N ;
    - wide_16 afra_fill_2 + PLACED ( 15840 0 ) N ;
    - wide_17 afra_fill_2 + PLACED ( 16800 0 ) N ;
    - wide_18 afra_fill_2 + PLACED ( 17760 0 ) N ;
    - wide_19 afra_fill_2 + PLACED ( 18720 0 ) N ;
    - wide_20 afra_fill_2 + PLACED ( 19680 0 ) N ;
    - wide_21 afra_inv_1 + PLACED ( 20640 0 ) N ;
    - wide_22 afra_fill_2 + PLACED ( 22080 0 ) N ;
    - wide_23 afra_fill_2 + PLACED ( 23040 0 ) N ;
    - wide_24 afra_fill_2 + PLACED ( 24000 0 ) N ;
    - wide_25 afra_fill_2 + PLACED ( 24960 0 ) N ;
    - wide_26 afra_fill_2 + PLACED ( 25920 0 ) N ;
    - wide_27 afra_fill_2 + PLACED ( 26880 0 ) N ;
    - wide_28 afra_fill_2 + PLACED ( 27840 0 ) N ;
    - wide_29 afra_fill_2 + PLACED ( 28800 0 ) N ;
    - wide_30 afra_fill_2 + PLACED ( 29760 0 ) N ;
    - wide_31 afra_fill_2 + PLACED ( 30720 0 ) N ;
    - wide_32 afra_fill_2 + PLACED ( 31680 0 ) N ;
    - wide_33 afra_fill_2 + PLACED ( 32640 0 ) N ;
    - wide_34 afra_fill_2 + PLACED ( 33600 0 ) N ;
    - wide_35 afra_fill_2 + PLACED ( 34560 0 ) N ;
    - wide_36 afra_fill_2 + PLACED ( 35520 0 ) N ;
    - wide_37 afra_fill_2 + PLACED ( 36480 0 ) N ;
    - wide_38 afra_fill_2 + PLACED ( 37440 0 ) N ;
    - wide_39 afra_fill_2 + PLACED ( 38400 0 ) N ;
    - wide_40 afra_fill_2 + PLACED ( 39360 0 ) N ;
    - wide_tap_41 afra_tap + FIXED ( 40320 0 ) N ;
    - narrow_tap_0 afra_tap + FIXED ( 0 6720 ) FS ;
    - narrow_1 afra_inv_1 + PLACED ( 960 6720 ) FS ;
    - narrow_2 afra_fill_2 + PLACED ( 2400 6720 ) FS ;
    - narrow_3 afra_fill_2 + PLACED ( 3360 6720 ) FS ;
    - narrow_4 afra_fill_2 + PLACED ( 4320 6720 ) FS ;
    - narrow_5 afra_fill_2 + PLACED ( 5280 6720 ) FS ;
    - narrow_6 afra_inv_1 + PLACED ( 6240 6720 ) FS ;
    - narrow_7 afra_fill_2 + PLACED ( 7680 6720 ) FS ;
    - narrow_8 afra_fill_2 + PLACED ( 8640 6720 ) FS ;
    - narrow_9 afra_fill_2 + PLACED ( 9600 6720 ) FS ;
    - narrow_tap_10 afra_tap + FIXED ( 10560 6720 ) FS ;
END COMPONENTS
END DESIGN
