VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN end_right_10_48 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20640 4620 ) ;
ROW ROW_0 hv33Site 0 0 N DO 43 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
- endcap_left hv33_endcap + PLACED ( 0 0 ) N ;
- tap_0 hv33_tap + PLACED ( 9465 0 ) N ;
- endcap_right hv33_endcap + PLACED ( 19680 0 ) FN ;
END COMPONENTS
END DESIGN
