VERSION 5.7 ;
MACRO picorail
  CLASS BLOCK ;
  SIZE 100.000 BY 50.000 ;
  PIN vin
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 0.000 2.000 2.000 ;
    END
  END vin
  PIN vaux
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 6.000 0.000 8.000 2.000 ;
    END
  END vaux
  PIN gnd
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal2 ;
        RECT 12.000 0.000 14.000 2.000 ;
    END
  END gnd
  PIN vout
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 18.000 0.000 20.000 2.000 ;
    END
  END vout
  PIN vsense
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 24.000 0.000 26.000 2.000 ;
    END
  END vsense
  PIN vref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 30.000 0.000 32.000 2.000 ;
    END
  END vref
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 36.000 0.000 38.000 2.000 ;
    END
  END ibias
  PIN trim_code4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 42.000 0.000 44.000 2.000 ;
    END
  END trim_code4
  PIN trim_code3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 48.000 0.000 50.000 2.000 ;
    END
  END trim_code3
  PIN trim_code2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 54.000 0.000 56.000 2.000 ;
    END
  END trim_code2
  PIN trim_code1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 60.000 0.000 62.000 2.000 ;
    END
  END trim_code1
  PIN trim_code0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 66.000 0.000 68.000 2.000 ;
    END
  END trim_code0
  PIN trim_load
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 72.000 0.000 74.000 2.000 ;
    END
  END trim_load
  PIN trim_rst_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 78.000 0.000 80.000 2.000 ;
    END
  END trim_rst_n
  PIN en
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 84.000 0.000 86.000 2.000 ;
    END
  END en
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 100.000 50.000 ;
  END
END picorail
END LIBRARY
