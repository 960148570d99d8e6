VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO damtrim
  CLASS BLOCK ;
  FOREIGN damtrim 0.000 0.000 ;
  ORIGIN 0 0 ;
  SIZE 200.600 BY 363.400 ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 94.320 356.200 94.720 363.400 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 146.480 356.200 146.880 363.400 ;
    END
  END inn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 129.900 265.200 130.300 363.400 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 110.900 265.200 111.300 363.400 ;
    END
  END outn
  PIN vocm
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 197.900 313.050 200.600 313.450 ;
    END
  END vocm
  PIN ib
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 242.550 7.700 242.950 ;
    END
  END ib
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 248.900 7.700 249.300 ;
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
        RECT 3.500 0.000 5.500 261.200 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.500 0.000 2.500 362.900 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 200.600 363.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 200.600 363.400 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 200.600 363.400 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 133.100 3.200 ;
      RECT 134.500 0.000 137.100 3.200 ;
      RECT 138.500 0.000 141.100 3.200 ;
      RECT 142.500 0.000 145.100 3.200 ;
      RECT 146.500 0.000 149.100 3.200 ;
      RECT 150.500 0.000 163.700 3.200 ;
      RECT 165.100 0.000 200.600 3.200 ;
      RECT 0.000 3.200 200.600 242.050 ;
      RECT 8.200 242.050 200.600 243.450 ;
      RECT 0.000 243.450 200.600 248.400 ;
      RECT 8.200 248.400 200.600 249.800 ;
      RECT 0.000 249.800 200.600 312.550 ;
      RECT 0.000 312.550 197.400 313.950 ;
      RECT 0.000 313.950 200.600 363.400 ;
    LAYER Metal5 ;
      RECT 6.000 0.000 200.600 261.700 ;
      RECT 3.000 261.700 200.600 264.700 ;
      RECT 3.000 264.700 110.400 355.700 ;
      RECT 111.800 264.700 129.400 363.400 ;
      RECT 130.800 264.700 200.600 355.700 ;
      RECT 3.000 355.700 93.820 363.400 ;
      RECT 95.220 355.700 110.400 363.400 ;
      RECT 130.800 355.700 145.980 363.400 ;
      RECT 147.380 355.700 200.600 363.400 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 200.600 363.400 ;
  END
END damtrim

END LIBRARY
