VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO daxlate_lsh_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN daxlate_lsh_1 0 0 ;
  SIZE 12.48 BY 7.56 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 2.095 2.96 2.255 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12.48 4 ;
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
        RECT 0 -0.22 12.48 0.22 ;
        RECT 0 7.34 12.48 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 1.705 7.55 1.865 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.25 0.48 0.41 1.705 ;
      RECT 0.25 5.695 11.98 5.855 ;
      RECT 0.25 5.855 0.41 7.08 ;
      RECT 0.71 1.315 7.325 1.475 ;
      RECT 0.76 0.22 0.92 0.78 ;
      RECT 0.76 6.45 0.92 7.34 ;
      RECT 1.27 0.48 1.43 1.315 ;
      RECT 1.27 5.855 1.43 7.08 ;
      RECT 1.73 6.085 4.265 6.245 ;
      RECT 1.78 0.22 1.94 1.11 ;
      RECT 1.78 5.305 2.225 5.465 ;
      RECT 1.78 6.45 1.94 7.34 ;
      RECT 2.225 2.07 2.515 2.095 ;
      RECT 2.225 2.255 2.515 2.28 ;
      RECT 2.225 5.28 2.515 5.49 ;
      RECT 2.29 0.48 2.45 1.315 ;
      RECT 2.29 6.45 2.45 7.34 ;
      RECT 2.725 4.18 3.035 4.49 ;
      RECT 2.775 2.86 2.985 3.3 ;
      RECT 2.8 0.22 2.96 1.11 ;
      RECT 2.8 2.46 2.96 2.86 ;
      RECT 2.8 6.245 2.96 7.08 ;
      RECT 2.96 2.095 3.01 2.255 ;
      RECT 3.285 0.48 3.495 0.92 ;
      RECT 3.31 0.92 3.47 1.11 ;
      RECT 3.31 2.095 4.265 2.255 ;
      RECT 3.31 2.255 3.47 3.3 ;
      RECT 3.31 6.45 3.47 7.34 ;
      RECT 3.795 2.86 4.005 3.3 ;
      RECT 3.795 6.64 4.005 7.08 ;
      RECT 3.82 0.22 3.98 1.11 ;
      RECT 3.82 2.46 3.98 2.86 ;
      RECT 3.82 6.45 3.98 6.64 ;
      RECT 4.265 2.07 4.555 2.28 ;
      RECT 4.265 6.06 4.555 6.27 ;
      RECT 4.305 0.48 4.515 0.92 ;
      RECT 4.33 0.92 4.49 1.11 ;
      RECT 4.33 2.28 4.49 3.3 ;
      RECT 4.33 6.45 4.49 7.34 ;
      RECT 4.815 6.64 5.025 7.08 ;
      RECT 4.84 0.22 5 1.11 ;
      RECT 4.84 6.45 5 6.64 ;
      RECT 5.35 6.45 5.51 7.34 ;
      RECT 5.835 6.64 6.045 7.08 ;
      RECT 5.86 6.45 6.02 6.64 ;
      RECT 6.37 6.085 9.365 6.245 ;
      RECT 6.37 6.245 6.53 7.08 ;
      RECT 6.855 6.64 7.065 7.08 ;
      RECT 6.88 6.45 7.04 6.64 ;
      RECT 7.325 1.29 7.615 1.5 ;
      RECT 7.325 5.28 7.615 5.49 ;
      RECT 7.39 1.865 7.55 3.3 ;
      RECT 7.39 4.26 7.55 5.28 ;
      RECT 7.39 6.245 7.55 7.08 ;
      RECT 7.615 1.315 8.62 1.475 ;
      RECT 7.615 5.305 11.68 5.465 ;
      RECT 7.875 4.26 8.085 4.7 ;
      RECT 7.875 6.64 8.085 7.08 ;
      RECT 7.9 3 8.06 3.56 ;
      RECT 7.9 4.7 8.06 5.1 ;
      RECT 7.9 6.45 8.06 6.64 ;
      RECT 8.385 0.48 8.595 0.92 ;
      RECT 8.41 0.92 8.57 1.11 ;
      RECT 8.41 2.095 9.365 2.255 ;
      RECT 8.41 2.255 8.57 3.3 ;
      RECT 8.41 4 8.57 5.1 ;
      RECT 8.895 4.26 9.105 4.7 ;
      RECT 8.92 0.48 9.08 1.315 ;
      RECT 8.92 1.315 11.915 1.475 ;
      RECT 8.92 4.7 9.08 5.1 ;
      RECT 9.365 2.07 9.655 2.28 ;
      RECT 9.365 6.06 9.655 6.27 ;
      RECT 9.405 0.48 9.615 0.92 ;
      RECT 9.43 0.92 9.59 1.11 ;
      RECT 9.43 4 9.59 5.1 ;
      RECT 9.915 4.26 10.125 4.7 ;
      RECT 9.94 0.48 10.1 1.315 ;
      RECT 9.94 3 10.1 3.56 ;
      RECT 9.94 4.7 10.1 5.1 ;
      RECT 10.425 0.48 10.635 0.92 ;
      RECT 10.45 0.92 10.61 1.11 ;
      RECT 10.45 1.475 10.61 3.3 ;
      RECT 10.45 4 10.61 5.1 ;
      RECT 10.655 6.085 11.915 6.245 ;
      RECT 10.935 4.26 11.145 4.7 ;
      RECT 10.96 4.7 11.12 5.1 ;
      RECT 11.445 4.26 11.655 4.7 ;
      RECT 11.47 4.7 11.63 5.1 ;
      RECT 11.915 1.29 12.205 1.5 ;
      RECT 11.915 6.06 12.205 6.27 ;
      RECT 11.98 3 12.14 3.56 ;
      RECT 11.98 4.26 12.14 5.855 ;
    LAYER Metal2 ;
      RECT 2.27 2.03 2.47 5.53 ;
      RECT 3.03 2.98 4.045 3.18 ;
      RECT 3.245 0.6 10.675 0.8 ;
      RECT 3.755 6.76 8.125 6.96 ;
      RECT 4.31 2.03 4.51 6.31 ;
      RECT 7.37 1.25 7.57 5.53 ;
      RECT 7.835 4.38 9.145 4.58 ;
      RECT 9.41 2.03 9.61 6.31 ;
      RECT 9.875 4.38 11.695 4.58 ;
      RECT 11.96 1.25 12.16 6.31 ;
  END
END daxlate_lsh_1

END LIBRARY
