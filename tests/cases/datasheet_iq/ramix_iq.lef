VERSION 5.7 ;
BUSBITCHARS "[]" ;
MACRO ramix_iq
  CLASS BLOCK ;
  FOREIGN ramix_iq ;
  ORIGIN 0.000 23.120 ;
  SIZE 260.000 BY 165.120 ;
  PIN RFIN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 82.000 32.360 92.000 ;
    END
  END RFIN
  PIN SRC
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 12.000 32.310 22.000 ;
    END
  END SRC
  PIN LOIP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 45.585 -23.120 45.875 -20.260 ;
    END
  END LOIP
  PIN LOQP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 57.585 -23.120 57.875 -18.660 ;
    END
  END LOQP
  PIN LOIN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 69.585 -23.120 69.875 -17.060 ;
    END
  END LOIN
  PIN LOQN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 81.585 -23.120 81.875 -15.460 ;
    END
  END LOQN
  PIN IFOUTIP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 180.160 133.720 180.460 142.000 ;
    END
  END IFOUTIP
  PIN IFOUTIN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 179.460 116.180 179.760 142.000 ;
    END
  END IFOUTIN
  PIN IFOUTQP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 219.540 133.720 219.840 142.000 ;
    END
  END IFOUTQP
  PIN IFOUTQN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 220.240 116.670 220.540 142.000 ;
    END
  END IFOUTQN
  PIN IBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 100.450 138.140 101.450 142.000 ;
    END
  END IBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 141.000 -23.120 144.000 29.940 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 97.500 -23.120 98.700 21.750 ;
    END
  END VSS
  OBS
      LAYER met1 ;
        RECT 0.000 -23.120 260.000 142.000 ;
  END
END ramix_iq
END LIBRARY
