VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gotref
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 255.200 BY 293.720 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 3.000 3.000 252.200 5.000 ;
      LAYER Metal4 ;
        RECT 3.000 288.720 252.200 290.720 ;
      LAYER Metal5 ;
        RECT 3.000 3.000 5.000 290.720 ;
      LAYER Metal5 ;
        RECT 250.200 3.000 252.200 290.720 ;
      LAYER Metal4 ;
        RECT 0.000 156.360 4.500 157.360 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 0.000 255.200 2.000 ;
      LAYER Metal4 ;
        RECT 0.000 291.720 255.200 293.720 ;
      LAYER Metal5 ;
        RECT 0.000 0.000 2.000 293.720 ;
      LAYER Metal5 ;
        RECT 253.200 0.000 255.200 293.720 ;
    END
  END vss
  PIN trim4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 238.190 7.360 238.390 ;
    END
  END trim4
  PIN trim3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 237.230 7.360 237.430 ;
    END
  END trim3
  PIN trim2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 236.270 7.360 236.470 ;
    END
  END trim2
  PIN trim1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 235.310 7.360 235.510 ;
    END
  END trim1
  PIN trim0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 234.350 7.360 234.550 ;
    END
  END trim0
  PIN vref
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 201.700 286.570 202.000 293.720 ;
    END
  END vref
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 255.200 293.720 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 255.200 293.720 ;
    LAYER Metal3 ;
      RECT 0.000 286.270 201.400 293.720 ;
      RECT 202.300 0.000 255.200 293.720 ;
      RECT 0.000 238.690 202.300 286.270 ;
      RECT 0.000 236.770 7.660 236.930 ;
      RECT 0.000 237.730 7.660 237.890 ;
      RECT 7.660 234.050 202.300 238.690 ;
      RECT 0.000 234.850 7.660 235.010 ;
      RECT 0.000 235.810 7.660 235.970 ;
      RECT 0.000 0.000 202.300 234.050 ;
    LAYER Metal4 ;
      RECT 0.000 2.700 2.700 5.300 ;
      RECT 0.000 288.420 2.700 291.020 ;
      RECT 0.000 291.020 255.200 291.420 ;
      RECT 252.500 156.060 255.200 291.020 ;
      RECT 0.000 157.660 4.800 288.420 ;
      RECT 4.800 156.060 252.500 288.420 ;
      RECT 0.000 5.300 252.500 156.060 ;
      RECT 252.500 2.700 255.200 156.060 ;
      RECT 0.000 2.300 255.200 2.700 ;
    LAYER Metal5 ;
      RECT 2.300 2.700 2.700 291.020 ;
      RECT 5.300 2.700 249.900 291.020 ;
      RECT 2.300 291.020 252.500 293.720 ;
      RECT 252.500 2.700 252.900 293.720 ;
      RECT 2.300 0.000 252.900 2.700 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 255.200 293.720 ;
  END
END gotref

END LIBRARY
