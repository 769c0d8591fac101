VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 9 ;
    - FILLER_0_0 kit__fill_1 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - FILLER_0_1 kit__fill_1 + SOURCE DIST + PLACED ( 460 0 ) N ;
    - PHY_1 kit__decap_3 + SOURCE DIST + PLACED ( 920 0 ) N ;
    - TAP_1 kit__tap_1 + SOURCE DIST + FIXED ( 2300 0 ) N ;
    - _1_ kit__nand2_2 + PLACED ( 2760 0 ) N ;
    - _2_ kit__inv_1 + PLACED ( 4600 0 ) N ;
    - _3_ kit__inv_1 + PLACED ( 5520 0 ) N ;
    - _4_ kit__conb_1 + PLACED ( 6440 0 ) N ;
    - PHY_2 kit__decap_3 + SOURCE DIST + PLACED ( 7360 0 ) N ;
END COMPONENTS
END DESIGN
