# A made-up LEF of the whole mixer (tests/test_lef.py): every pin of ramix
# with one rectangle and its DIRECTION and USE as layout/lef.py's RAMIX_PINS
# gives them, except VDD, which has no USE. Rectangles are not ramix's.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO ramix
  CLASS BLOCK ;
  FOREIGN ramix ;
  ORIGIN 0.000 13.000 ;
  SIZE 223.240 BY 155.000 ;
  PIN RFIN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 82.000 2.500 92.000 ;
    END
  END RFIN
  PIN SRC
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 12.000 1.500 22.000 ;
    END
  END SRC
  PIN LOP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 50.750 -13.000 51.250 -12.000 ;
    END
  END LOP
  PIN LON
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 71.210 -13.000 71.710 -12.000 ;
    END
  END LON
  PIN IFOUTP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 222.740 74.000 223.240 75.000 ;
    END
  END IFOUTP
  PIN IFOUTN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 222.740 23.000 223.240 24.000 ;
    END
  END IFOUTN
  PIN IBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 120.000 141.000 121.000 142.000 ;
    END
  END IBIAS
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER met4 ;
        RECT 141.000 -13.000 144.000 -12.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 98.660 -13.000 223.240 -12.000 ;
    END
  END VSS
  OBS
      LAYER met1 ;
        RECT 0.000 -13.000 223.240 142.000 ;
  END
END ramix
END LIBRARY
