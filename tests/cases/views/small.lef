# made-up jerwin with one cell
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO jerwin
  CLASS BLOCK ;
  FOREIGN jerwin ;
  ORIGIN 0.000 0.000 ;
  SIZE 60.000 BY 40.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 58.000 0.000 60.000 30.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 54.000 0.000 56.000 30.000 ;
    END
  END vss
  PIN in0
    DIRECTION INOUT ;
    USE ANALOG ;
    ANTENNADIFFAREA 1.160000 ;
    PORT
      LAYER met4 ;
        RECT 20.000 0.000 20.400 12.000 ;
    END
  END in0
  PIN iwin
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 30.000 0.000 30.400 12.000 ;
    END
  END iwin
  PIN flag0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.000 39.800 10.200 40.000 ;
    END
  END flag0
  PIN cal
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 12.000 39.800 12.200 40.000 ;
    END
  END cal
  OBS
      LAYER li1 ;
        RECT 0.380 1.100 50.000 38.000 ;
      LAYER met1 ;
        RECT 0.300 1.000 50.000 38.500 ;
  END
END jerwin
END LIBRARY
