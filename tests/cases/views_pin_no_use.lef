VERSION 5.7 ;
MACRO vcom_buffer
  CLASS BLOCK ;
  ORIGIN 1.000 1.000 ;
  SIZE 251.690 BY 260.420 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 0.000 2.000 2.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 10.000 0.000 12.000 2.000 ;
    END
  END VSS
  PIN VIN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal1 ;
        RECT 20.000 0.000 22.000 2.000 ;
    END
  END VIN
  PIN VFB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal1 ;
        RECT 30.000 0.000 32.000 2.000 ;
    END
  END VFB
  PIN VOUT
    DIRECTION OUTPUT ;
    PORT
      LAYER TopMetal1 ;
        RECT 40.000 0.000 42.000 2.000 ;
    END
  END VOUT
  PIN IBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal1 ;
        RECT 50.000 0.000 52.000 2.000 ;
    END
  END IBIAS
  PIN MODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 60.000 0.000 62.000 2.000 ;
    END
  END MODE
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 70.000 0.000 72.000 2.000 ;
    END
  END EN
END vcom_buffer
END LIBRARY
