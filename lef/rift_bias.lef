VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rift_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rift_bias 0 0 ;
  SIZE 14.4 BY 45.36 ;
  SYMMETRY X Y ;
  SITE rift_cml ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 42.36 14.4 45.36 ;
      LAYER TopMetal1 ;
        RECT 9.85 42.36 11.75 44.54 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 14.4 3 ;
      LAYER TopMetal1 ;
        RECT 2.65 0.82 4.55 3 ;
    END
  END VEE
  PIN VB
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal5 ;
        RECT 0 6.3 14.4 7.14 ;
    END
  END VB
  OBS
    LAYER Metal1 ;
      RECT 0.57 1.25 0.87 1.75 ;
      RECT 1.05 1.25 1.35 1.75 ;
      RECT 1.53 1.25 1.83 1.75 ;
      RECT 2.01 1.25 2.31 1.75 ;
      RECT 2.49 1.25 2.79 1.75 ;
      RECT 2.97 1.25 3.27 1.75 ;
      RECT 3.45 1.25 3.75 1.75 ;
      RECT 3.93 1.25 4.23 1.75 ;
      RECT 4.41 1.25 4.71 1.75 ;
      RECT 4.89 1.25 5.19 1.75 ;
      RECT 5.37 1.25 5.67 1.75 ;
      RECT 5.85 1.25 6.15 1.75 ;
      RECT 6.33 1.25 6.63 1.75 ;
      RECT 6.81 1.25 7.11 1.75 ;
      RECT 7.29 1.25 7.59 1.75 ;
      RECT 7.77 1.25 8.07 1.75 ;
      RECT 8.25 1.25 8.55 1.75 ;
      RECT 8.73 1.25 9.03 1.75 ;
      RECT 9.21 1.25 9.51 1.75 ;
      RECT 9.69 1.25 9.99 1.75 ;
      RECT 10.17 1.25 10.47 1.75 ;
      RECT 10.65 1.25 10.95 1.75 ;
      RECT 11.13 1.25 11.43 1.75 ;
      RECT 11.61 1.25 11.91 1.75 ;
      RECT 12.09 1.25 12.39 1.75 ;
      RECT 12.57 1.25 12.87 1.75 ;
      RECT 13.05 1.25 13.35 1.75 ;
      RECT 13.53 1.25 13.83 1.75 ;
      RECT 5.21 1.93 6.01 4.93 ;
      RECT 8.305 1.93 10.265 2.79 ;
      RECT 12.56 1.93 13.36 4.93 ;
      RECT 0.43 3.21 1.39 4.23 ;
      RECT 8.305 3.94 10.265 4.71 ;
      RECT 5.21 4.93 13.36 5.43 ;
      RECT 5.21 5.43 5.71 11.14 ;
      RECT 12.86 5.43 13.36 19.85 ;
      RECT 7.385 6.43 8.085 6.8 ;
      RECT 10.485 6.43 11.185 7.04 ;
      RECT 7.385 6.8 7.435 9.52 ;
      RECT 7.435 6.8 7.685 9.79 ;
      RECT 7.685 6.8 10.485 7.04 ;
      RECT 8.01 7.275 8.71 8.83 ;
      RECT 9.86 7.275 10.56 8.83 ;
      RECT 7.685 9.08 11.135 9.79 ;
      RECT 3.25 10.49 4.21 11.51 ;
      RECT 5.21 11.14 12.86 11.64 ;
      RECT 5.21 11.64 5.81 13.64 ;
      RECT 12.76 11.64 12.86 14.14 ;
      RECT 5.21 13.64 12.76 14.14 ;
      RECT 5.21 14.14 5.71 19.85 ;
      RECT 7.385 15.51 7.435 18.23 ;
      RECT 7.435 15.51 7.685 18.5 ;
      RECT 7.685 15.51 11.185 15.75 ;
      RECT 8.01 15.985 8.71 17.54 ;
      RECT 9.86 15.985 10.56 17.54 ;
      RECT 7.685 17.79 11.135 18.5 ;
      RECT 3.25 19.77 4.21 20.79 ;
      RECT 5.21 19.85 11.51 20.85 ;
      RECT 11.51 19.85 13.36 20.35 ;
      RECT 5.21 20.85 5.71 26.56 ;
      RECT 11.01 20.85 11.51 33.27 ;
      RECT 2.25 21 4.21 22.02 ;
      RECT 7.385 22.22 9.335 22.46 ;
      RECT 7.385 22.46 7.685 24.73 ;
      RECT 8.01 22.695 8.71 24.25 ;
      RECT 12.24 22.785 13.2 23.805 ;
      RECT 2.25 23.56 4.21 24.83 ;
      RECT 7.685 24.49 9.285 25.2 ;
      RECT 7.435 24.73 7.685 25.2 ;
      RECT 2.25 26.37 4.21 27.64 ;
      RECT 5.21 26.56 11.01 27.56 ;
      RECT 5.21 27.56 5.71 33.27 ;
      RECT 7.385 28.44 7.985 29.17 ;
      RECT 7.985 28.93 9.335 29.17 ;
      RECT 2.25 29.18 4.21 30.45 ;
      RECT 8.01 29.405 8.71 30.96 ;
      RECT 12.24 29.865 13.2 30.885 ;
      RECT 7.435 31.2 9.285 31.91 ;
      RECT 2.25 31.99 4.21 33.26 ;
      RECT 5.21 33.27 11.51 34.27 ;
      RECT 11.51 33.77 13.36 34.27 ;
      RECT 5.21 34.27 5.71 39.98 ;
      RECT 12.86 34.27 13.36 40.48 ;
      RECT 2.25 34.8 4.21 36.12 ;
      RECT 7.385 35.15 7.985 35.88 ;
      RECT 7.985 35.64 11.185 35.88 ;
      RECT 8.01 36.115 8.71 37.67 ;
      RECT 9.86 36.115 10.56 37.67 ;
      RECT 7.435 37.92 11.135 38.63 ;
      RECT 0.43 39.49 1.39 40.51 ;
      RECT 5.21 39.98 12.86 40.48 ;
      RECT 2.25 43.38 4.21 44.4 ;
    LAYER Metal2 ;
      RECT 12.71 3 13.91 16.17 ;
      RECT 0.43 3.21 1.39 3.93 ;
      RECT 8.305 4.24 10.265 7.275 ;
      RECT 7.385 6.43 8.085 7.04 ;
      RECT 10.485 6.43 11.185 7.04 ;
      RECT 7.435 7.275 11.135 8.83 ;
      RECT 7.435 9.08 11.135 9.79 ;
      RECT 3.25 10.49 5.01 11.21 ;
      RECT 7.435 15.985 11.135 16.17 ;
      RECT 7.435 16.17 11.135 17.54 ;
      RECT 11.135 16.17 13.91 17.37 ;
      RECT 7.435 17.79 11.135 18.5 ;
      RECT 7.435 18.5 9.285 22.88 ;
      RECT 3.25 20.07 5.86 20.79 ;
      RECT 2.25 21 3.45 21.72 ;
      RECT 10.86 22.785 13.2 23.505 ;
      RECT 7.435 22.88 10.86 23.505 ;
      RECT 7.435 23.505 9.285 24.25 ;
      RECT 9.285 23.505 11.46 24.08 ;
      RECT 5.26 24.49 9.285 25.2 ;
      RECT 2.25 28.44 7.985 29.17 ;
      RECT 7.435 29.405 9.285 30.96 ;
      RECT 9.285 29.59 11.46 30.79 ;
      RECT 12.24 30.165 13.36 30.885 ;
      RECT 4.31 31.2 9.285 31.91 ;
      RECT 0.43 35.1 5.01 35.82 ;
      RECT 5.26 35.15 7.985 35.88 ;
      RECT 7.435 36.115 11.135 37.67 ;
      RECT 11.135 36.3 13.36 37.5 ;
      RECT 2.25 37.92 11.135 38.63 ;
      RECT 0.43 39.79 2.85 40.51 ;
    LAYER Metal3 ;
      RECT 0 0 14.4 3 ;
      RECT 0.43 3.21 1.03 35.82 ;
      RECT 7.385 6.43 8.085 7.04 ;
      RECT 10.485 6.43 11.185 7.04 ;
      RECT 2.25 9.08 11.135 10.28 ;
      RECT 2.25 10.28 3.45 21.72 ;
      RECT 4.31 10.49 5.01 35.82 ;
      RECT 5.26 20.07 5.86 35.88 ;
      RECT 10.86 22.785 11.46 30.79 ;
      RECT 2.25 28.44 2.85 40.51 ;
      RECT 12.76 30.165 13.36 37.5 ;
      RECT 0 42.36 14.4 45.36 ;
    LAYER Metal4 ;
      RECT 2.65 0.12 4.55 3 ;
      RECT 7.385 6.43 8.085 7.04 ;
      RECT 10.485 6.43 11.185 7.04 ;
      RECT 9.85 42.36 11.75 45.24 ;
    LAYER Metal5 ;
      RECT 2.65 0.12 4.55 3 ;
      RECT 9.85 42.36 11.75 45.24 ;
  END
END rift_bias

END LIBRARY
