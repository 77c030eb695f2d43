VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO daxlate_lshc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN daxlate_lshc_1 0 0 ;
  SIZE 28.32 BY 7.56 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.505 2.095 2.96 2.255 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 28.32 4 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 2.73 0.3 3.03 7.26 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 28.32 0.22 ;
        RECT 0 7.34 28.32 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.025 1.705 27.95 1.865 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.2 5.305 2.225 5.465 ;
      RECT 0.25 0.48 0.41 1.705 ;
      RECT 0.25 1.705 3.31 1.865 ;
      RECT 0.25 6.45 0.41 7.34 ;
      RECT 0.455 2.095 0.505 2.255 ;
      RECT 0.76 0.22 0.92 1.11 ;
      RECT 0.76 5.695 26.705 5.855 ;
      RECT 0.76 5.855 0.92 7.08 ;
      RECT 1.27 0.48 1.43 1.315 ;
      RECT 1.27 1.315 27.49 1.475 ;
      RECT 1.27 6.45 1.43 7.34 ;
      RECT 1.78 0.22 1.94 1.11 ;
      RECT 1.78 5.855 1.94 7.08 ;
      RECT 2.225 1.68 2.515 1.705 ;
      RECT 2.225 1.865 2.515 1.89 ;
      RECT 2.225 5.28 2.515 5.49 ;
      RECT 2.29 0.48 2.45 1.315 ;
      RECT 2.29 6.45 2.45 7.34 ;
      RECT 2.725 4.18 3.035 4.49 ;
      RECT 2.775 2.86 2.985 3.3 ;
      RECT 2.8 0.22 2.96 1.11 ;
      RECT 2.8 2.46 2.96 2.86 ;
      RECT 2.8 5.855 2.96 7.08 ;
      RECT 2.96 2.095 3.01 2.255 ;
      RECT 3.31 0.48 3.47 1.315 ;
      RECT 3.31 1.705 3.47 3.3 ;
      RECT 3.31 6.45 3.47 7.34 ;
      RECT 3.82 0.22 3.98 1.11 ;
      RECT 3.82 5.855 3.98 7.08 ;
      RECT 4.33 0.48 4.49 1.315 ;
      RECT 4.33 6.45 4.49 7.34 ;
      RECT 4.84 0.22 5 1.11 ;
      RECT 4.84 5.855 5 7.08 ;
      RECT 5.35 0.48 5.51 1.315 ;
      RECT 5.35 6.45 5.51 7.34 ;
      RECT 5.86 0.22 6.02 1.11 ;
      RECT 5.86 5.855 6.02 7.08 ;
      RECT 6.37 0.48 6.53 1.315 ;
      RECT 6.37 6.45 6.53 7.34 ;
      RECT 6.88 0.22 7.04 1.11 ;
      RECT 6.88 5.855 7.04 7.08 ;
      RECT 7.39 0.48 7.55 1.315 ;
      RECT 7.39 6.45 7.55 7.34 ;
      RECT 7.9 0.22 8.06 1.11 ;
      RECT 7.9 5.855 8.06 7.08 ;
      RECT 8.41 0.48 8.57 1.315 ;
      RECT 8.41 6.45 8.57 7.34 ;
      RECT 8.92 0.22 9.08 1.11 ;
      RECT 8.92 5.855 9.08 7.08 ;
      RECT 9.43 0.48 9.59 1.315 ;
      RECT 9.43 6.45 9.59 7.34 ;
      RECT 9.94 0.22 10.1 1.11 ;
      RECT 9.94 5.855 10.1 7.08 ;
      RECT 10.45 0.48 10.61 1.315 ;
      RECT 10.45 6.45 10.61 7.34 ;
      RECT 10.96 0.22 11.12 1.11 ;
      RECT 10.96 5.855 11.12 7.08 ;
      RECT 11.47 0.48 11.63 1.315 ;
      RECT 11.47 6.45 11.63 7.34 ;
      RECT 11.98 0.22 12.14 1.11 ;
      RECT 11.98 5.855 12.14 7.08 ;
      RECT 12.49 0.48 12.65 1.315 ;
      RECT 12.49 6.45 12.65 7.34 ;
      RECT 13 0.22 13.16 1.11 ;
      RECT 13 5.855 13.16 7.08 ;
      RECT 13.51 0.48 13.67 1.315 ;
      RECT 13.51 6.45 13.67 7.34 ;
      RECT 14.02 0.22 14.18 1.11 ;
      RECT 14.02 5.855 14.18 7.08 ;
      RECT 14.53 0.48 14.69 1.315 ;
      RECT 14.53 6.45 14.69 7.34 ;
      RECT 15.04 0.22 15.2 1.11 ;
      RECT 15.04 5.855 15.2 7.08 ;
      RECT 15.55 0.48 15.71 1.315 ;
      RECT 15.55 6.45 15.71 7.34 ;
      RECT 16.06 0.22 16.22 1.11 ;
      RECT 16.06 5.855 16.22 7.08 ;
      RECT 16.57 0.48 16.73 1.315 ;
      RECT 16.57 6.45 16.73 7.34 ;
      RECT 17.08 0.22 17.24 1.11 ;
      RECT 17.08 5.855 17.24 7.08 ;
      RECT 17.59 0.48 17.75 1.315 ;
      RECT 17.59 6.45 17.75 7.34 ;
      RECT 18.1 0.22 18.26 1.11 ;
      RECT 18.1 5.855 18.26 7.08 ;
      RECT 18.61 0.48 18.77 1.315 ;
      RECT 18.61 6.45 18.77 7.34 ;
      RECT 19.12 0.22 19.28 1.11 ;
      RECT 19.12 5.855 19.28 7.08 ;
      RECT 19.63 0.48 19.79 1.315 ;
      RECT 19.63 6.45 19.79 7.34 ;
      RECT 20.14 0.22 20.3 1.11 ;
      RECT 20.14 5.855 20.3 7.08 ;
      RECT 20.65 0.48 20.81 1.315 ;
      RECT 20.65 6.45 20.81 7.34 ;
      RECT 21.16 0.22 21.32 1.11 ;
      RECT 21.16 5.855 21.32 7.08 ;
      RECT 21.67 0.48 21.83 1.315 ;
      RECT 21.67 6.45 21.83 7.34 ;
      RECT 22.18 0.22 22.34 1.11 ;
      RECT 22.18 5.855 22.34 7.08 ;
      RECT 22.69 0.48 22.85 1.315 ;
      RECT 22.69 6.45 22.85 7.34 ;
      RECT 23.2 0.22 23.36 1.11 ;
      RECT 23.2 5.855 23.36 7.08 ;
      RECT 23.71 0.48 23.87 1.315 ;
      RECT 23.71 6.45 23.87 7.34 ;
      RECT 24.22 0.22 24.38 1.11 ;
      RECT 24.22 5.855 24.38 7.08 ;
      RECT 24.73 0.48 24.89 1.315 ;
      RECT 24.73 6.45 24.89 7.34 ;
      RECT 25.24 0.22 25.4 1.11 ;
      RECT 25.24 1.475 25.4 3.3 ;
      RECT 25.7 2.095 26.705 2.255 ;
      RECT 25.75 3 25.91 3.56 ;
      RECT 26.26 3 26.42 3.56 ;
      RECT 26.705 2.07 26.995 2.28 ;
      RECT 26.705 5.67 26.995 5.88 ;
      RECT 26.77 2.28 26.93 3.3 ;
      RECT 27.28 0.22 27.44 1.11 ;
      RECT 27.28 1.865 27.44 3.3 ;
      RECT 27.79 0.48 27.95 1.705 ;
      RECT 27.79 2.46 27.95 3.56 ;
    LAYER Metal2 ;
      RECT 2.27 1.64 2.47 5.53 ;
      RECT 26.75 2.03 26.95 5.92 ;
  END
END daxlate_lshc_1

END LIBRARY
