VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO damtrim
  CLASS BLOCK ;
  FOREIGN damtrim 0.000 0.000 ;
  ORIGIN 0 0 ;
  SIZE 200.600 BY 366.240 ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 94.320 359.040 94.720 366.240 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 146.480 359.040 146.880 366.240 ;
    END
  END inn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 129.900 268.040 130.300 366.240 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 110.900 268.040 111.300 366.240 ;
    END
  END outn
  PIN vocm
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 197.900 315.890 200.600 316.290 ;
    END
  END vocm
  PIN ib
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 245.390 7.700 245.790 ;
    END
  END ib
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 251.740 7.700 252.140 ;
    END
  END pd
  PIN t5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 164.200 0.000 164.600 2.700 ;
    END
  END t5
  PIN t4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 149.600 0.000 150.000 2.700 ;
    END
  END t4
  PIN t3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 145.600 0.000 146.000 2.700 ;
    END
  END t3
  PIN t2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 141.600 0.000 142.000 2.700 ;
    END
  END t2
  PIN t1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 137.600 0.000 138.000 2.700 ;
    END
  END t1
  PIN t0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 133.600 0.000 134.000 2.700 ;
    END
  END t0
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 3.500 0.000 5.500 264.040 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.500 0.000 2.500 365.740 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 200.600 366.240 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 200.600 366.240 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 200.600 366.240 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 133.100 3.200 ;
      RECT 134.500 0.000 137.100 3.200 ;
      RECT 138.500 0.000 141.100 3.200 ;
      RECT 142.500 0.000 145.100 3.200 ;
      RECT 146.500 0.000 149.100 3.200 ;
      RECT 150.500 0.000 163.700 3.200 ;
      RECT 165.100 0.000 200.600 3.200 ;
      RECT 0.000 3.200 200.600 244.890 ;
      RECT 8.200 244.890 200.600 246.290 ;
      RECT 0.000 246.290 200.600 251.240 ;
      RECT 8.200 251.240 200.600 252.640 ;
      RECT 0.000 252.640 200.600 315.390 ;
      RECT 0.000 315.390 197.400 316.790 ;
      RECT 0.000 316.790 200.600 366.240 ;
    LAYER Metal5 ;
      RECT 6.000 0.000 200.600 264.540 ;
      RECT 3.000 264.540 200.600 267.540 ;
      RECT 3.000 267.540 110.400 358.540 ;
      RECT 111.800 267.540 129.400 366.240 ;
      RECT 130.800 267.540 200.600 358.540 ;
      RECT 3.000 358.540 93.820 366.240 ;
      RECT 95.220 358.540 110.400 366.240 ;
      RECT 130.800 358.540 145.980 366.240 ;
      RECT 147.380 358.540 200.600 366.240 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 200.600 366.240 ;
  END
END damtrim

END LIBRARY
