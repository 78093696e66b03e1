VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_order_ba ;
# A row with taps 22 sites apart below a row with taps 84 sites apart
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 41280 10080 ) ;
ROW ROW_NARROW afra_site 0 0 N DO 24 BY 1 STEP 480 0 ;
ROW ROW_WIDE afra_site 0 6720 FS DO 86 BY 1 STEP 480 0 ;
COMPONENTS 53 ;
    - narrow_tap_0 afra_tap + FIXED ( 0 0 ) N ;
    - narrow_1 afra_inv_1 + PLACED ( 960 0 ) N ;
    - narrow_2 afra_fill_2 + PLACED ( 2400 0 ) N ;
    - narrow_3 afra_fill_2 + PLACED ( 3360 0 ) N ;
    - narrow_4 afra_fill_2 + PLACED ( 4320 0 ) N ;
    - narrow_5 afra_fill_2 + PLACED ( 5280 0 ) N ;
    - narrow_6 afra_inv_1 + PLACED ( 6240 0 ) N ;
    - narrow_7 afra_fill_2 + PLACED ( 7680 0 ) N ;
    - narrow_8 afra_fill_2 + PLACED ( 8640 0 ) N ;
    - narrow_9 afra_fill_2 + PLACED ( 9600 0 ) N ;
    - narrow_tap_10 afra_tap + FIXED ( 10560 0 ) N ;
    - wide_tap_0 afra_tap + FIXED ( 0 6720 ) FS ;
    - wide_1 afra_inv_1 + PLACED ( 960 6720 ) FS ;
    - wide_2 afra_fill_2 + PLACED ( 2400 6720 ) FS ;
    - wide_3 afra_fill_2 + PLACED ( 3360 6720 ) FS ;
    - wide_4 afra_fill_2 + PLACED ( 4320 6720 ) FS ;
    - wide_5 afra_fill_2 + PLACED ( 5280 6720 ) FS ;
    - wide_6 afra_fill_2 + PLACED ( 6240 6720 ) FS ;
    - wide_7 afra_fill_2 + PLACED ( 7200 6720 ) FS ;
    - wide_8 afra_fill_2 + PLACED ( 8160 6720 ) FS ;
    - wide_9 afra_fill_2 + PLACED ( 9120 6720 ) FS ;
    - wide_10 afra_fill_2 + PLACED ( 10080 6720 ) FS ;
    - wide_11 afra_fill_2 + PLACED ( 11040 6720 ) FS ;
    - wide_12 afra_fill_2 + PLACED ( 12000 6720 ) FS ;
    - wide_13 afra_fill_2 + PLACED ( 12960 6720 ) FS ;
    - wide_14 afra_fill_2 + PLACED ( 13920 6720 ) FS ;
    - wide_15 afra_fill_2 + PLACED ( 14880 6720 ) FS ;
    - wide_16 afra_fill_2 + PLACED ( 15840 6720 ) FS ;
    - wide_17 afra_fill_2 + PLACED ( 16800 6720 ) FS ;
    - wide_18 afra_fill_2 + PLACED ( 17760 6720 ) FS ;
    - wide_19 afra_fill_2 + PLACED ( 18720 6720 ) FS ;
    - wide_20 afra_fill_2 + PLACED ( 19680 6720 ) FS ;
    - wide_21 afra_inv_1 + PLACED ( 20640 6720 ) FS ;
    - wide_22 afra_fill_2 + PLACED ( 22080 6720 ) FS ;
    - wide_23 afra_fill_2 + PLACED ( 23040 6720 ) FS ;
    - wide_24 afra_fill_2 + PLACED ( 24000 6720 ) FS ;
    - wide_25 afra_fill_2 + PLACED ( 24960 6720 ) FS ;
    - wide_26 afra_fill_2 + PLACED ( 25920 6720 ) FS ;
    - wide_27 afra_fill_2 + PLACED ( 26880 6720 ) FS ;
    - wide_28 afra_fill_2 + PLACED ( 27840 6720 ) FS ;
    - wide_29 afra_fill_2 + PLACED ( 28800 6720 ) FS ;
    - wide_30 afra_fill_2 + PLACED ( 29760 6720 ) FS ;
    - wide_31 afra_fill_2 + PLACED ( 30720 6720 ) FS ;
    - wide_32 afra_fill_2 + PLACED ( 31680 6720 ) FS ;
    - wide_33 afra_fill_2 + PLACED ( 32640 6720 ) FS ;
    - wide_34 afra_fill_2 + PLACED ( 33600 6720 ) FS ;
    - wide_35 afra_fill_2 + PLACED ( 34560 6720 ) FS ;
    - wide_36 afra_fill_2 + PLACED ( 35520 6720 ) FS ;
    - wide_37 afra_fill_2 + PLACED ( 36480 6720 ) FS ;
    - wide_38 afra_fill_2 + PLACED ( 37440 6720 ) FS ;
    - wide_39 afra_fill_2 + PLACED ( 38400 6720 ) FS ;
    - wide_40 afra_fill_2 + PLACED ( 39360 6720 ) FS ;
    - wide_tap_41 afra_tap + FIXED ( 40320 6720 ) FS ;
END COMPONENTS
END DESIGN
