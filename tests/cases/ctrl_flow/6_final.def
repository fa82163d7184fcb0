VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN giecol_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 95040 94500 ) ;
COMPONENTS 9 ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 17280 18900 ) N ;
    - FILLER_0_2 sg13g2_fill_2 + SOURCE DIST + PLACED ( 18240 18900 ) N ;
    - FILLER_1_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 17280 22680 ) FS ;
    - _05_ sg13g2_nand2b_1 + PLACED ( 40320 30240 ) N ;
    - _10_ sg13g2_inv_1 + PLACED ( 30240 30240 ) N ;
    - g_delay\[0\].u_delay sg13g2_dlygate4sd3_1 + PLACED ( 35040 34020 ) FS ;
    - u_drive_reset sg13g2_inv_4 + PLACED ( 45600 34020 ) FS ;
    - u_drive_reset_b sg13g2_inv_4 + PLACED ( 50400 34020 ) FS ;
    - ANTENNA_1 sg13g2_antennanp + SOURCE TIMING + PLACED ( 20160 41580 ) FS ;
END COMPONENTS
END DESIGN
