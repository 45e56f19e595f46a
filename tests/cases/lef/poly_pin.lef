VERSION 5.7 ;
MACRO T_X1
  CLASS CORE ;
  SIZE 0.960 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER GatPoly ;
        RECT 0.460 1.220 0.590 1.290 ;
      LAYER Metal1 ;
        RECT 0.395 1.360 0.900 1.520 ;
    END
  END A
  OBS
      LAYER GatPoly ;
        RECT 0.1 0.3 0.2 0.4 ;
      LAYER Metal1 ;
        RECT 0.1 2.0 0.5 2.2 ;
  END
END T_X1
END LIBRARY
