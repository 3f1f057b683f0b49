VERSION 5.7 ;
MACRO cell_a
  PIN A
    PORT
      LAYER GatPoly ;
        RECT 0.520 1.450 0.920 2.510 ;
        VIA 0.5 0.5 Via1 ;
      LAYER Metal1 ;
        RECT 0.110 1.450 0.850 2.330 ;
    END
  END A
END cell_a
END LIBRARY
