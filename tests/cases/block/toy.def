VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN toy_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 24000 40000 ) ;
COMPONENTS 4 ;
    - bias toy_bias + FIXED ( 2000 0 ) N ;
    - tail_a toy_buffer + FIXED ( 12000 0 ) N ;
    - tail_b toy_buffer + FIXED ( 2000 20000 ) FS ;
    - tail_c toy_buffer + FIXED ( 12000 20000 ) S ;
END COMPONENTS
PINS 2 ;
    - VCC + NET VCC + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER TopMetal2 ( -1000 -8000 ) ( 1000 8000 )
        + FIXED ( 1000 20000 ) N ;
    - VEE + NET VEE + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER TopMetal2 ( -1000 -4000 ) ( 1000 4000 )
        + FIXED ( 1000 4000 ) N
      + PORT
        + LAYER TopMetal2 ( -1000 -4000 ) ( 1000 4000 )
        + FIXED ( 1000 36000 ) N ;
END PINS
SPECIALNETS 2 ;
    - VCC ( PIN VCC ) ( * VCC ) + USE POWER ;
    - VEE ( PIN VEE ) ( * VEE ) + USE GROUND ;
END SPECIALNETS
NETS 1 ;
    - VB ( bias VB ) ( tail_a VB ) ( tail_b VB ) ( tail_c VB ) + USE ANALOG ;
END NETS
END DESIGN
