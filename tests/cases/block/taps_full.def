# Hand-written test input for tests/test_block.py: a row of 30 inverters, no free site, no tap.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_full ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 41400 4080 ) ;
ROW ROW_0 rift12t_site 0 0 N DO 90 BY 1 STEP 460 0 ;
COMPONENTS 30 ;
    - i0 rift12t__inv_1 + PLACED ( 0 0 ) N ;
    - i1 rift12t__inv_1 + PLACED ( 1380 0 ) N ;
    - i2 rift12t__inv_1 + PLACED ( 2760 0 ) N ;
    - i3 rift12t__inv_1 + PLACED ( 4140 0 ) N ;
    - i4 rift12t__inv_1 + PLACED ( 5520 0 ) N ;
    - i5 rift12t__inv_1 + PLACED ( 6900 0 ) N ;
    - i6 rift12t__inv_1 + PLACED ( 8280 0 ) N ;
    - i7 rift12t__inv_1 + PLACED ( 9660 0 ) N ;
    - i8 rift12t__inv_1 + PLACED ( 11040 0 ) N ;
    - i9 rift12t__inv_1 + PLACED ( 12420 0 ) N ;
    - i10 rift12t__inv_1 + PLACED ( 13800 0 ) N ;
    - i11 rift12t__inv_1 + PLACED ( 15180 0 ) N ;
    - i12 rift12t__inv_1 + PLACED ( 16560 0 ) N ;
    - i13 rift12t__inv_1 + PLACED ( 17940 0 ) N ;
    - i14 rift12t__inv_1 + PLACED ( 19320 0 ) N ;
    - i15 rift12t__inv_1 + PLACED ( 20700 0 ) N ;
    - i16 rift12t__inv_1 + PLACED ( 22080 0 ) N ;
    - i17 rift12t__inv_1 + PLACED ( 23460 0 ) N ;
    - i18 rift12t__inv_1 + PLACED ( 24840 0 ) N ;
    - i19 rift12t__inv_1 + PLACED ( 26220 0 ) N ;
    - i20 rift12t__inv_1 + PLACED ( 27600 0 ) N ;
    - i21 rift12t__inv_1 + PLACED ( 28980 0 ) N ;
    - i22 rift12t__inv_1 + PLACED ( 30360 0 ) N ;
    - i23 rift12t__inv_1 + PLACED ( 31740 0 ) N ;
    - i24 rift12t__inv_1 + PLACED ( 33120 0 ) N ;
    - i25 rift12t__inv_1 + PLACED ( 34500 0 ) N ;
    - i26 rift12t__inv_1 + PLACED ( 35880 0 ) N ;
    - i27 rift12t__inv_1 + PLACED ( 37260 0 ) N ;
    - i28 rift12t__inv_1 + PLACED ( 38640 0 ) N ;
    - i29 rift12t__inv_1 + PLACED ( 40020 0 ) N ;
END COMPONENTS
END DESIGN
