VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN drop_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 20000 ) ;
COMPONENTS 2 ;
    - bias toy_bias + FIXED ( 2000 0 ) N ;
    - tail toy_buffer + FIXED ( 102000 0 ) N ;
END COMPONENTS
PINS 1 ;
    - VEE + NET VEE + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER TopMetal2 ( -1000 -4000 ) ( 1000 4000 )
        + FIXED ( 1000 4000 ) N ;
END PINS
NETS 1 ;
    - VB ( bias VB ) ( tail VB ) + USE ANALOG ;
END NETS
END DESIGN
