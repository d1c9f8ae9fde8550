VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rift_cmlbuf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rift_cmlbuf 0 0 ;
  SIZE 40.8 BY 45.36 ;
  SYMMETRY X Y ;
  SITE rift_cml ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.77 28.83 20.07 30.03 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.73 28.83 21.03 30.03 ;
    END
  END AN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.73 35.91 21.03 37.11 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.77 35.91 20.07 37.11 ;
    END
  END YN
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 42.36 40.8 45.36 ;
      LAYER TopMetal1 ;
        RECT 9.25 42.36 11.15 44.54 ;
        RECT 16.05 42.36 17.95 44.54 ;
        RECT 36.45 42.36 38.35 44.54 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 40.8 3 ;
      LAYER TopMetal1 ;
        RECT 2.45 0.82 4.35 3 ;
        RECT 22.85 0.82 24.75 3 ;
        RECT 29.65 0.82 31.55 3 ;
    END
  END VEE
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal5 ;
        RECT 0 6.3 40.8 7.14 ;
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
      RECT 38.49 1.25 38.79 1.75 ;
      RECT 38.97 1.25 39.27 1.75 ;
      RECT 39.45 1.25 39.75 1.75 ;
      RECT 39.93 1.25 40.23 1.75 ;
      RECT 1.44 1.93 2.4 4.58 ;
      RECT 3.26 1.93 5.22 4.58 ;
      RECT 5.95 1.93 6.75 14.87 ;
      RECT 16.325 1.93 17.125 4.93 ;
      RECT 19.42 1.93 21.38 2.79 ;
      RECT 23.675 1.93 24.475 5.43 ;
      RECT 34.05 1.93 34.85 14.87 ;
      RECT 35.58 1.93 37.54 4.58 ;
      RECT 38.4 1.93 39.36 4.58 ;
      RECT 19.42 3.94 21.38 4.71 ;
      RECT 16.325 4.93 23.675 5.43 ;
      RECT 16.325 5.43 16.825 11.14 ;
      RECT 23.975 5.43 24.475 11.14 ;
      RECT 18.5 6.43 19.2 6.8 ;
      RECT 21.6 6.43 22.3 7.04 ;
      RECT 18.5 6.8 21.6 7.04 ;
      RECT 19.125 7.275 19.825 8.83 ;
      RECT 20.975 7.275 21.675 8.83 ;
      RECT 18.55 9.08 22.25 9.79 ;
      RECT 16.325 11.14 23.875 11.64 ;
      RECT 23.875 11.14 24.475 16.01 ;
      RECT 16.325 11.64 16.925 16.01 ;
      RECT 5.95 14.87 13.6 15.37 ;
      RECT 13.6 14.87 14.1 16.01 ;
      RECT 26.7 14.87 34.35 15.37 ;
      RECT 34.35 14.87 34.85 21.08 ;
      RECT 5.95 15.37 6.45 21.08 ;
      RECT 26.7 15.37 27.2 21.08 ;
      RECT 13.6 16.01 26.2 16.51 ;
      RECT 26.2 16.01 26.7 21.08 ;
      RECT 8.125 16.25 8.725 16.98 ;
      RECT 32.075 16.25 32.675 16.98 ;
      RECT 13.6 16.51 14.6 22.22 ;
      RECT 19.9 16.51 20.9 22.22 ;
      RECT 8.725 16.74 11.925 16.98 ;
      RECT 28.875 16.74 32.075 16.98 ;
      RECT 8.75 17.215 9.45 18.77 ;
      RECT 10.6 17.215 11.3 18.77 ;
      RECT 29.5 17.215 30.2 18.77 ;
      RECT 31.35 17.215 32.05 18.77 ;
      RECT 16.275 17.39 16.875 18.12 ;
      RECT 23.925 17.39 24.525 18.12 ;
      RECT 16.875 17.88 18.225 18.12 ;
      RECT 22.575 17.88 23.925 18.12 ;
      RECT 16.9 18.355 17.6 19.91 ;
      RECT 23.2 18.355 23.9 19.91 ;
      RECT 3.26 18.44 5.22 19.46 ;
      RECT 35.58 18.44 37.54 19.46 ;
      RECT 8.175 19.02 11.875 19.73 ;
      RECT 28.925 19.02 32.625 19.73 ;
      RECT 16.325 20.15 18.175 20.86 ;
      RECT 22.625 20.15 24.475 20.86 ;
      RECT 5.95 21.08 13.6 21.58 ;
      RECT 26.2 21.08 33 22.08 ;
      RECT 33 21.08 34.85 21.58 ;
      RECT 7.8 21.58 13.6 22.08 ;
      RECT 7.8 22.08 8.3 27.79 ;
      RECT 26.2 22.08 27.2 27.79 ;
      RECT 32.5 22.08 33 34.5 ;
      RECT 13.6 22.22 26.2 23.22 ;
      RECT 13.6 23.22 14.6 28.93 ;
      RECT 19.9 23.22 20.9 28.93 ;
      RECT 9.975 23.45 11.925 23.69 ;
      RECT 28.875 23.45 30.825 23.69 ;
      RECT 9.975 23.69 10.275 25.96 ;
      RECT 30.525 23.69 30.825 25.96 ;
      RECT 10.6 23.925 11.3 25.48 ;
      RECT 29.5 23.925 30.2 25.48 ;
      RECT 16.275 24.59 18.225 24.83 ;
      RECT 22.575 24.59 24.525 24.83 ;
      RECT 16.275 24.83 16.575 27.1 ;
      RECT 24.225 24.83 24.525 27.1 ;
      RECT 1.44 24.84 2.4 25.86 ;
      RECT 38.4 24.84 39.36 25.86 ;
      RECT 16.9 25.065 17.6 26.62 ;
      RECT 23.2 25.065 23.9 26.62 ;
      RECT 10.275 25.72 11.875 26.43 ;
      RECT 28.925 25.72 30.525 26.43 ;
      RECT 10.025 25.96 10.275 26.43 ;
      RECT 30.525 25.96 30.775 26.43 ;
      RECT 16.575 26.86 18.175 27.57 ;
      RECT 22.625 26.86 24.225 27.57 ;
      RECT 16.325 27.1 16.575 27.57 ;
      RECT 24.225 27.1 24.475 27.57 ;
      RECT 7.8 27.79 13.6 28.79 ;
      RECT 26.2 27.79 32.5 28.79 ;
      RECT 7.8 28.79 8.3 34.5 ;
      RECT 26.2 28.79 27.2 34.5 ;
      RECT 13.6 28.93 26.2 29.93 ;
      RECT 11.325 29.67 11.925 30.4 ;
      RECT 28.875 29.67 29.475 30.4 ;
      RECT 13.6 29.93 14.6 34.5 ;
      RECT 19.9 29.93 20.9 35.64 ;
      RECT 9.975 30.16 11.325 30.4 ;
      RECT 29.475 30.16 30.825 30.4 ;
      RECT 10.6 30.635 11.3 32.19 ;
      RECT 29.5 30.635 30.2 32.19 ;
      RECT 16.275 31.3 18.225 31.54 ;
      RECT 22.575 31.3 24.525 31.54 ;
      RECT 16.275 31.54 16.575 33.81 ;
      RECT 24.225 31.54 24.525 33.81 ;
      RECT 16.9 31.775 17.6 33.33 ;
      RECT 23.2 31.775 23.9 33.33 ;
      RECT 10.025 32.43 11.875 33.14 ;
      RECT 28.925 32.43 30.775 33.14 ;
      RECT 16.575 33.57 18.175 34.28 ;
      RECT 22.625 33.57 24.225 34.28 ;
      RECT 16.325 33.81 16.575 34.28 ;
      RECT 24.225 33.81 24.475 34.28 ;
      RECT 7.8 34.5 14.1 35 ;
      RECT 14.1 34.5 14.6 35.64 ;
      RECT 26.2 34.5 26.7 35.64 ;
      RECT 26.7 34.5 33 35 ;
      RECT 14.1 35.64 26.7 36.14 ;
      RECT 16.27 36.36 18.23 37.13 ;
      RECT 22.57 36.36 24.53 37.13 ;
      RECT 16.27 38.67 18.23 39.69 ;
      RECT 22.57 38.67 24.53 39.69 ;
    LAYER Metal2 ;
      RECT 19.42 4.24 21.38 7.275 ;
      RECT 18.5 6.43 19.2 7.04 ;
      RECT 21.6 6.43 22.3 7.04 ;
      RECT 18.55 7.275 22.25 8.83 ;
      RECT 18.55 9.08 22.25 9.79 ;
      RECT 8.125 16.25 8.725 16.98 ;
      RECT 32.075 16.25 32.675 16.98 ;
      RECT 8.175 17.215 11.875 18.44 ;
      RECT 28.925 17.215 32.625 18.44 ;
      RECT 11.875 17.39 16.875 18.12 ;
      RECT 23.925 17.39 28.925 18.12 ;
      RECT 5.44 17.57 8.175 18.44 ;
      RECT 32.625 17.57 35.36 18.44 ;
      RECT 16.325 18.355 18.175 19.91 ;
      RECT 22.625 18.355 24.475 19.91 ;
      RECT 3.26 18.44 11.875 18.77 ;
      RECT 28.925 18.44 37.54 18.77 ;
      RECT 3.26 18.77 6.64 19.46 ;
      RECT 34.16 18.77 37.54 19.46 ;
      RECT 8.175 19.02 11.875 19.73 ;
      RECT 28.925 19.02 32.625 19.73 ;
      RECT 10.025 19.73 11.875 25.48 ;
      RECT 28.925 19.73 30.775 25.48 ;
      RECT 16.85 20.15 17.65 25.065 ;
      RECT 23.15 20.15 23.95 25.065 ;
      RECT 16.325 25.065 18.175 26.62 ;
      RECT 22.625 25.065 24.475 26.62 ;
      RECT 1.44 25.14 2.4 25.86 ;
      RECT 38.4 25.14 39.36 25.86 ;
      RECT 10.025 25.72 14.75 26.92 ;
      RECT 26.05 25.72 30.775 26.92 ;
      RECT 16.85 26.86 17.65 31.775 ;
      RECT 23.15 26.86 23.95 31.775 ;
      RECT 13.45 26.92 14.75 42.36 ;
      RECT 26.05 26.92 27.35 42.36 ;
      RECT 18.86 29.28 19.77 29.58 ;
      RECT 21.03 29.28 21.94 29.58 ;
      RECT 11.325 29.67 11.925 30.4 ;
      RECT 28.875 29.67 29.475 30.4 ;
      RECT 10.025 30.635 11.875 32.19 ;
      RECT 28.925 30.635 30.775 32.19 ;
      RECT 7.85 30.82 10.025 32.02 ;
      RECT 30.775 30.82 32.95 32.02 ;
      RECT 16.325 31.775 18.175 33.33 ;
      RECT 22.625 31.775 24.475 33.33 ;
      RECT 10.025 32.43 11.875 42.36 ;
      RECT 28.925 32.43 30.775 42.36 ;
      RECT 16.85 33.57 17.65 36.36 ;
      RECT 23.15 33.57 23.95 36.36 ;
      RECT 16.27 36.36 18.23 36.83 ;
      RECT 18.23 36.36 19.77 36.66 ;
      RECT 21.03 36.36 22.57 36.66 ;
      RECT 22.57 36.36 24.53 36.83 ;
      RECT 16.27 38.97 18.23 42.36 ;
      RECT 22.57 38.97 24.53 42.36 ;
    LAYER Metal3 ;
      RECT 0 0 40.8 3 ;
      RECT 18.5 6.43 19.2 7.04 ;
      RECT 21.6 6.43 22.3 7.04 ;
      RECT 16.325 9.08 24.475 10.28 ;
      RECT 16.325 10.28 18.175 19.91 ;
      RECT 22.625 10.28 24.475 19.91 ;
      RECT 7.85 16.25 8.45 32.02 ;
      RECT 32.35 16.25 32.95 25.26 ;
      RECT 1.44 25.14 2.4 25.26 ;
      RECT 38.4 25.14 39.36 25.86 ;
      RECT 1.44 25.26 7.85 25.86 ;
      RECT 32.35 25.26 38.4 25.86 ;
      RECT 32.35 25.86 32.95 32.02 ;
      RECT 11.325 29.28 11.925 30.4 ;
      RECT 11.925 29.28 19.56 29.58 ;
      RECT 21.24 29.28 28.875 29.58 ;
      RECT 28.875 29.28 29.475 30.4 ;
      RECT 0 42.36 40.8 45.36 ;
    LAYER Metal4 ;
      RECT 2.45 0.12 4.35 3 ;
      RECT 22.85 0.12 24.75 3 ;
      RECT 29.65 0.12 31.55 3 ;
      RECT 18.5 6.43 19.2 7.04 ;
      RECT 21.6 6.43 22.3 7.04 ;
      RECT 9.25 42.36 11.15 45.24 ;
      RECT 16.05 42.36 17.95 45.24 ;
      RECT 36.45 42.36 38.35 45.24 ;
    LAYER Metal5 ;
      RECT 2.45 0.12 4.35 3 ;
      RECT 22.85 0.12 24.75 3 ;
      RECT 29.65 0.12 31.55 3 ;
      RECT 9.25 42.36 11.15 45.24 ;
      RECT 16.05 42.36 17.95 45.24 ;
      RECT 36.45 42.36 38.35 45.24 ;
  END
END rift_cmlbuf

END LIBRARY
