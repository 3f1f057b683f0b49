VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN gaps_larger_first_20 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 34560 4620 ) ;
ROW ROW_0 hv33Site 0 0 N DO 72 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
- endcap_left hv33_endcap + PLACED ( 0 0 ) N ;
- tap_0 hv33_tap + PLACED ( 960 0 ) N ;
- tap_1 hv33_tap + PLACED ( 21390 0 ) N ;
- tap_2 hv33_tap + PLACED ( 31820 0 ) N ;
- endcap_right hv33_endcap + PLACED ( 33600 0 ) FN ;
END COMPONENTS
END DESIGN
