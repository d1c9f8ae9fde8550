VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rift_cmlbuf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rift_cmlbuf 0 0 ;
  SIZE 38.88 BY 45.36 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.57 28.17 0.87 29.37 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.53 28.17 1.83 29.37 ;
    END
  END AN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 37.05 28.17 37.35 29.37 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.01 28.17 38.31 29.37 ;
    END
  END YN
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 42.36 38.88 45.36 ;
      LAYER TopMetal1 ;
        RECT 13.68 42.36 15.48 45.36 ;
        RECT 33.12 42.36 34.92 45.36 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 38.88 3 ;
      LAYER TopMetal1 ;
        RECT 3.96 0 5.76 3 ;
        RECT 23.4 0 25.2 3 ;
    END
  END VEE
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal5 ;
        RECT 0 6.3 38.88 7.14 ;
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
      RECT 14.01 1.25 14.31 1.75 ;
      RECT 14.49 1.25 14.79 1.75 ;
      RECT 14.97 1.25 15.27 1.75 ;
      RECT 15.45 1.25 15.75 1.75 ;
      RECT 15.93 1.25 16.23 1.75 ;
      RECT 16.41 1.25 16.71 1.75 ;
      RECT 16.89 1.25 17.19 1.75 ;
      RECT 17.37 1.25 17.67 1.75 ;
      RECT 17.85 1.25 18.15 1.75 ;
      RECT 18.33 1.25 18.63 1.75 ;
      RECT 18.81 1.25 19.11 1.75 ;
      RECT 19.29 1.25 19.59 1.75 ;
      RECT 19.77 1.25 20.07 1.75 ;
      RECT 20.25 1.25 20.55 1.75 ;
      RECT 20.73 1.25 21.03 1.75 ;
      RECT 21.21 1.25 21.51 1.75 ;
      RECT 21.69 1.25 21.99 1.75 ;
      RECT 22.17 1.25 22.47 1.75 ;
      RECT 22.65 1.25 22.95 1.75 ;
      RECT 23.13 1.25 23.43 1.75 ;
      RECT 23.61 1.25 23.91 1.75 ;
      RECT 24.09 1.25 24.39 1.75 ;
      RECT 24.57 1.25 24.87 1.75 ;
      RECT 25.05 1.25 25.35 1.75 ;
      RECT 25.53 1.25 25.83 1.75 ;
      RECT 26.01 1.25 26.31 1.75 ;
      RECT 26.49 1.25 26.79 1.75 ;
      RECT 26.97 1.25 27.27 1.75 ;
      RECT 27.45 1.25 27.75 1.75 ;
      RECT 27.93 1.25 28.23 1.75 ;
      RECT 28.41 1.25 28.71 1.75 ;
      RECT 28.89 1.25 29.19 1.75 ;
      RECT 29.37 1.25 29.67 1.75 ;
      RECT 29.85 1.25 30.15 1.75 ;
      RECT 30.33 1.25 30.63 1.75 ;
      RECT 30.81 1.25 31.11 1.75 ;
      RECT 31.29 1.25 31.59 1.75 ;
      RECT 31.77 1.25 32.07 1.75 ;
      RECT 32.25 1.25 32.55 1.75 ;
      RECT 32.73 1.25 33.03 1.75 ;
      RECT 33.21 1.25 33.51 1.75 ;
      RECT 33.69 1.25 33.99 1.75 ;
      RECT 34.17 1.25 34.47 1.75 ;
      RECT 34.65 1.25 34.95 1.75 ;
      RECT 35.13 1.25 35.43 1.75 ;
      RECT 35.61 1.25 35.91 1.75 ;
      RECT 36.09 1.25 36.39 1.75 ;
      RECT 36.57 1.25 36.87 1.75 ;
      RECT 37.05 1.25 37.35 1.75 ;
      RECT 37.53 1.25 37.83 1.75 ;
      RECT 38.01 1.25 38.31 1.75 ;
      RECT 0.48 1.93 1.44 4.58 ;
      RECT 2.3 1.93 4.26 4.58 ;
      RECT 4.99 1.93 5.79 14.87 ;
      RECT 15.365 1.93 16.165 4.93 ;
      RECT 18.46 1.93 20.42 2.79 ;
      RECT 22.715 1.93 23.515 5.43 ;
      RECT 33.09 1.93 33.89 14.87 ;
      RECT 34.62 1.93 36.58 4.58 ;
      RECT 37.44 1.93 38.4 4.58 ;
      RECT 18.46 3.94 20.42 4.745 ;
      RECT 15.365 4.93 22.715 5.43 ;
      RECT 15.365 5.43 15.865 11.14 ;
      RECT 23.015 5.43 23.515 11.14 ;
      RECT 17.54 6.43 18.24 6.8 ;
      RECT 20.64 6.43 21.34 7.04 ;
      RECT 17.54 6.8 20.64 7.04 ;
      RECT 18.165 7.275 18.865 8.83 ;
      RECT 20.015 7.275 20.715 8.83 ;
      RECT 17.59 9.08 21.29 9.79 ;
      RECT 15.365 11.14 22.915 11.64 ;
      RECT 22.915 11.14 23.515 16.01 ;
      RECT 15.365 11.64 15.965 16.01 ;
      RECT 4.99 14.87 12.64 15.37 ;
      RECT 12.64 14.87 13.14 16.01 ;
      RECT 25.74 14.87 33.39 15.37 ;
      RECT 33.39 14.87 33.89 21.08 ;
      RECT 4.99 15.37 5.49 21.08 ;
      RECT 25.74 15.37 26.24 21.08 ;
      RECT 12.64 16.01 25.24 16.51 ;
      RECT 25.24 16.01 25.74 21.08 ;
      RECT 7.165 16.25 7.765 16.98 ;
      RECT 31.115 16.25 31.715 16.98 ;
      RECT 12.64 16.51 13.64 22.22 ;
      RECT 18.94 16.51 19.94 22.22 ;
      RECT 7.765 16.74 10.965 16.98 ;
      RECT 27.915 16.74 31.115 16.98 ;
      RECT 7.79 17.215 8.49 18.77 ;
      RECT 9.64 17.215 10.34 18.77 ;
      RECT 28.54 17.215 29.24 18.77 ;
      RECT 30.39 17.215 31.09 18.77 ;
      RECT 15.315 17.39 15.915 18.12 ;
      RECT 22.965 17.39 23.565 18.12 ;
      RECT 15.915 17.88 17.265 18.12 ;
      RECT 21.615 17.88 22.965 18.12 ;
      RECT 15.94 18.355 16.64 19.91 ;
      RECT 22.24 18.355 22.94 19.91 ;
      RECT 2.3 18.44 4.26 19.46 ;
      RECT 34.62 18.44 36.58 19.46 ;
      RECT 7.215 19.02 10.915 19.73 ;
      RECT 27.965 19.02 31.665 19.73 ;
      RECT 15.365 20.15 17.215 20.86 ;
      RECT 21.665 20.15 23.515 20.86 ;
      RECT 4.99 21.08 12.64 21.58 ;
      RECT 25.24 21.08 32.04 22.08 ;
      RECT 32.04 21.08 33.89 21.58 ;
      RECT 6.84 21.58 12.64 22.08 ;
      RECT 6.84 22.08 7.34 27.79 ;
      RECT 25.24 22.08 26.24 27.79 ;
      RECT 31.54 22.08 32.04 34.5 ;
      RECT 12.64 22.22 25.24 23.22 ;
      RECT 12.64 23.22 13.64 28.93 ;
      RECT 18.94 23.22 19.94 28.93 ;
      RECT 9.015 23.45 10.965 23.69 ;
      RECT 27.915 23.45 29.865 23.69 ;
      RECT 9.015 23.69 9.315 25.96 ;
      RECT 29.565 23.69 29.865 25.96 ;
      RECT 9.64 23.925 10.34 25.48 ;
      RECT 28.54 23.925 29.24 25.48 ;
      RECT 15.315 24.59 17.265 24.83 ;
      RECT 21.615 24.59 23.565 24.83 ;
      RECT 15.315 24.83 15.615 27.1 ;
      RECT 23.265 24.83 23.565 27.1 ;
      RECT 0.48 24.84 1.44 25.86 ;
      RECT 37.44 24.84 38.4 25.86 ;
      RECT 15.94 25.065 16.64 26.62 ;
      RECT 22.24 25.065 22.94 26.62 ;
      RECT 9.315 25.72 10.915 26.43 ;
      RECT 27.965 25.72 29.565 26.43 ;
      RECT 9.065 25.96 9.315 26.43 ;
      RECT 29.565 25.96 29.815 26.43 ;
      RECT 15.615 26.86 17.215 27.57 ;
      RECT 21.665 26.86 23.265 27.57 ;
      RECT 15.365 27.1 15.615 27.57 ;
      RECT 23.265 27.1 23.515 27.57 ;
      RECT 6.84 27.79 12.64 28.79 ;
      RECT 25.24 27.79 31.54 28.79 ;
      RECT 6.84 28.79 7.34 34.5 ;
      RECT 25.24 28.79 26.24 34.5 ;
      RECT 12.64 28.93 25.24 29.93 ;
      RECT 9.015 29.67 9.615 30.4 ;
      RECT 29.265 29.67 29.865 30.4 ;
      RECT 12.64 29.93 13.64 34.5 ;
      RECT 18.94 29.93 19.94 35.64 ;
      RECT 9.615 30.16 10.965 30.4 ;
      RECT 27.915 30.16 29.265 30.4 ;
      RECT 9.64 30.635 10.34 32.19 ;
      RECT 28.54 30.635 29.24 32.19 ;
      RECT 15.315 31.3 17.265 31.54 ;
      RECT 21.615 31.3 23.565 31.54 ;
      RECT 15.315 31.54 15.615 33.81 ;
      RECT 23.265 31.54 23.565 33.81 ;
      RECT 15.94 31.775 16.64 33.33 ;
      RECT 22.24 31.775 22.94 33.33 ;
      RECT 9.065 32.43 10.915 33.14 ;
      RECT 27.965 32.43 29.815 33.14 ;
      RECT 15.615 33.57 17.215 34.28 ;
      RECT 21.665 33.57 23.265 34.28 ;
      RECT 15.365 33.81 15.615 34.28 ;
      RECT 23.265 33.81 23.515 34.28 ;
      RECT 6.84 34.5 13.14 35 ;
      RECT 13.14 34.5 13.64 35.64 ;
      RECT 25.24 34.5 25.74 35.64 ;
      RECT 25.74 34.5 32.04 35 ;
      RECT 13.14 35.64 25.74 36.14 ;
      RECT 15.31 36.32 17.27 37.13 ;
      RECT 21.61 36.32 23.57 37.13 ;
      RECT 15.31 38.67 17.27 39.69 ;
      RECT 21.61 38.67 23.57 39.69 ;
    LAYER Metal2 ;
      RECT 18.46 4.24 20.42 7.275 ;
      RECT 17.54 6.43 18.24 7.04 ;
      RECT 20.64 6.43 21.34 7.04 ;
      RECT 17.59 7.275 21.29 8.83 ;
      RECT 17.59 9.08 21.29 9.79 ;
      RECT 7.165 16.25 7.765 16.98 ;
      RECT 31.115 16.25 31.715 16.98 ;
      RECT 7.215 17.215 10.915 18.44 ;
      RECT 27.965 17.215 31.665 18.44 ;
      RECT 10.915 17.39 15.915 18.12 ;
      RECT 22.965 17.39 27.965 18.12 ;
      RECT 4.48 17.57 7.215 18.44 ;
      RECT 31.665 17.57 34.4 18.44 ;
      RECT 15.365 18.355 17.215 19.91 ;
      RECT 21.665 18.355 23.515 19.91 ;
      RECT 2.3 18.44 10.915 18.77 ;
      RECT 27.965 18.44 36.58 18.77 ;
      RECT 2.3 18.77 5.68 19.46 ;
      RECT 33.2 18.77 36.58 19.46 ;
      RECT 7.215 19.02 10.915 19.73 ;
      RECT 27.965 19.02 31.665 19.73 ;
      RECT 9.065 19.73 10.915 25.48 ;
      RECT 27.965 19.73 29.815 25.48 ;
      RECT 15.365 20.15 17.215 26.62 ;
      RECT 21.665 20.15 23.515 26.62 ;
      RECT 0.48 25.14 1.44 25.86 ;
      RECT 37.44 25.14 38.4 25.86 ;
      RECT 9.065 25.72 13.79 26.92 ;
      RECT 25.09 25.72 29.815 26.92 ;
      RECT 15.365 26.86 17.215 33.33 ;
      RECT 21.665 26.86 23.515 33.33 ;
      RECT 0.57 29.37 0.87 30.4 ;
      RECT 0.87 29.67 9.615 30.4 ;
      RECT 29.265 29.67 33.94 30.4 ;
      RECT 9.065 30.635 10.915 32.19 ;
      RECT 27.965 30.635 29.815 32.19 ;
      RECT 6.89 30.82 9.065 32.02 ;
      RECT 29.815 30.82 31.99 32.02 ;
      RECT 9.065 32.43 10.915 42.36 ;
      RECT 27.965 32.43 29.815 42.36 ;
      RECT 15.365 33.57 17.215 36.32 ;
      RECT 21.665 33.57 23.515 36.32 ;
      RECT 15.31 36.32 17.27 36.83 ;
      RECT 21.61 36.32 23.57 36.83 ;
      RECT 15.31 38.97 17.27 42.36 ;
      RECT 21.61 38.97 23.57 42.36 ;
    LAYER Metal3 ;
      RECT 0 0 38.88 3 ;
      RECT 17.54 6.43 18.24 7.04 ;
      RECT 20.64 6.43 21.34 7.04 ;
      RECT 15.365 9.08 23.515 10.28 ;
      RECT 15.365 10.28 17.215 19.91 ;
      RECT 21.665 10.28 23.515 19.91 ;
      RECT 6.89 16.25 7.49 32.02 ;
      RECT 31.39 16.25 31.99 25.26 ;
      RECT 0.48 25.14 1.44 25.26 ;
      RECT 37.44 25.14 38.4 25.86 ;
      RECT 0.48 25.26 6.89 25.86 ;
      RECT 31.39 25.26 37.44 25.86 ;
      RECT 12.49 25.72 13.79 42.36 ;
      RECT 25.09 25.72 26.39 42.36 ;
      RECT 31.39 25.86 31.99 32.02 ;
      RECT 1.53 28.17 1.83 40.55 ;
      RECT 37.05 28.17 37.35 41.75 ;
      RECT 38.01 28.17 38.31 41.15 ;
      RECT 33.34 29.67 33.94 40.55 ;
      RECT 15.99 34.5 16.59 41.15 ;
      RECT 22.29 34.5 22.89 41.75 ;
      RECT 0 42.36 38.88 45.36 ;
    LAYER Metal4 ;
      RECT 3.96 0 5.76 3 ;
      RECT 23.4 0 25.2 3 ;
      RECT 17.54 6.43 18.24 7.04 ;
      RECT 20.64 6.43 21.34 7.04 ;
      RECT 1.53 40.25 33.94 40.55 ;
      RECT 15.99 40.85 38.31 41.15 ;
      RECT 22.29 41.45 37.35 41.75 ;
      RECT 13.68 42.36 15.48 45.36 ;
      RECT 33.12 42.36 34.92 45.36 ;
    LAYER Metal5 ;
      RECT 3.96 0 5.76 3 ;
      RECT 23.4 0 25.2 3 ;
      RECT 13.68 42.36 15.48 45.36 ;
      RECT 33.12 42.36 34.92 45.36 ;
  END
END rift_cmlbuf

END LIBRARY
