# Hand-written test input for tests/test_block.py: a self-tapped bank wider than the tap pitch,
# a mirrored inverter beside it and a distant inverter with free sites around.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_row ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 92000 4080 ) ;
ROW ROW_0 rift12t_site 0 0 N DO 200 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - bank rift12t__dffr4_1 + PLACED ( 0 0 ) N ;
    - far rift12t__inv_1 + PLACED ( 60720 0 ) N ;
    - mirrored rift12t__inv_1 + PLACED ( 36800 0 ) FN ;
END COMPONENTS
END DESIGN
