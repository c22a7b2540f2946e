VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gotref
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 255.200 BY 292.970 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 3.000 3.000 252.200 5.000 ;
      LAYER Metal4 ;
        RECT 3.000 287.970 252.200 289.970 ;
      LAYER Metal5 ;
        RECT 3.000 3.000 5.000 289.970 ;
      LAYER Metal5 ;
        RECT 250.200 3.000 252.200 289.970 ;
      LAYER Metal4 ;
        RECT 0.000 155.985 4.500 156.985 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 0.000 255.200 2.000 ;
      LAYER Metal4 ;
        RECT 0.000 290.970 255.200 292.970 ;
      LAYER Metal5 ;
        RECT 0.000 0.000 2.000 292.970 ;
      LAYER Metal5 ;
        RECT 253.200 0.000 255.200 292.970 ;
    END
  END vss
  PIN trim4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 237.440 7.360 237.640 ;
    END
  END trim4
  PIN trim3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 236.480 7.360 236.680 ;
    END
  END trim3
  PIN trim2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 235.520 7.360 235.720 ;
    END
  END trim2
  PIN trim1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 234.560 7.360 234.760 ;
    END
  END trim1
  PIN trim0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 233.600 7.360 233.800 ;
    END
  END trim0
  PIN vref
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 201.700 285.820 202.000 292.970 ;
    END
  END vref
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 255.200 292.970 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 255.200 292.970 ;
    LAYER Metal3 ;
      RECT 0.000 285.520 201.400 292.970 ;
      RECT 202.300 0.000 255.200 292.970 ;
      RECT 0.000 237.940 202.300 285.520 ;
      RECT 0.000 236.020 7.660 236.180 ;
      RECT 0.000 236.980 7.660 237.140 ;
      RECT 7.660 233.300 202.300 237.940 ;
      RECT 0.000 234.100 7.660 234.260 ;
      RECT 0.000 235.060 7.660 235.220 ;
      RECT 0.000 0.000 202.300 233.300 ;
    LAYER Metal4 ;
      RECT 0.000 2.700 2.700 5.300 ;
      RECT 0.000 287.670 2.700 290.270 ;
      RECT 0.000 290.270 255.200 290.670 ;
      RECT 252.500 155.685 255.200 290.270 ;
      RECT 0.000 157.285 4.800 287.670 ;
      RECT 4.800 155.685 252.500 287.670 ;
      RECT 0.000 5.300 252.500 155.685 ;
      RECT 252.500 2.700 255.200 155.685 ;
      RECT 0.000 2.300 255.200 2.700 ;
    LAYER Metal5 ;
      RECT 2.300 2.700 2.700 290.270 ;
      RECT 5.300 2.700 249.900 290.270 ;
      RECT 2.300 290.270 252.500 292.970 ;
      RECT 252.500 2.700 252.900 292.970 ;
      RECT 2.300 0.000 252.900 2.700 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 255.200 292.970 ;
  END
END gotref

END LIBRARY
