VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO block
  CLASS BLOCK ;
  FOREIGN block ;
  ORIGIN 10.000 20.000 ;
  SIZE 100.000 BY 50.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -10.000 4.000 -9.000 6.000 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 80.000 -8.000 90.000 -7.000 ;
        RECT 89.000 10.000 90.000 12.000 ;
    END
  END y
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 30.000 -20.000 31.000 -19.000 ;
    END
  END vss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 28.000 4.000 30.000 ;
    END
  END vdd
  OBS
      LAYER Metal1 ;
        RECT -10.000 -20.000 90.000 30.000 ;
  END
END block
END LIBRARY
