VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO toy_buffer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 10 BY 20 ;
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal5 ;
        RECT 0 6 10 7 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 17 10 20 ;
      LAYER TopMetal1 ;
        RECT 4.05 17.55 5.95 19.45 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 10 3 ;
      LAYER TopMetal1 ;
        RECT 4.05 0.55 5.95 2.45 ;
    END
  END VEE
END toy_buffer

MACRO toy_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 10 BY 20 ;
  PIN VB
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal5 ;
        RECT 0 6 10 7 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 17 10 20 ;
      LAYER TopMetal1 ;
        RECT 2.05 17.55 3.95 19.45 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 10 3 ;
      LAYER TopMetal1 ;
        RECT 2.05 0.55 3.95 2.45 ;
    END
  END VEE
END toy_bias

MACRO toy_wide
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 30 BY 20 ;
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal5 ;
        RECT 0 6 30 7 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 17 30 20 ;
      LAYER TopMetal1 ;
        RECT 14.05 17.55 15.95 19.45 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 30 3 ;
      LAYER TopMetal1 ;
        RECT 4.05 0.55 5.95 2.45 ;
        RECT 24.05 0.55 25.95 2.45 ;
    END
  END VEE
END toy_wide

END LIBRARY
