VERSION 5.7 ;
MACRO cell_a
  CLASS CORE ;
  SIZE 1.440 BY 5.040 ;
  SITE hv33Site ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER GatPoly ;
        RECT 0.520 1.450 0.920 2.510 ;
      LAYER Metal1 ;
        RECT 0.110 1.450 0.850 2.330 ;
    END
  END A
  OBS
      LAYER Metal1 ;
        RECT 1.0 1.0 1.2 1.2 ;
  END
END cell_a
END LIBRARY
