VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO daxlate_lsh_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN daxlate_lsh_1 0 0 ;
  SIZE 12 BY 7.56 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.27 1.705 6.53 1.865 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12 4 ;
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
        RECT 0 -0.22 12 0.22 ;
        RECT 0 7.34 12 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.9 2.095 10.1 2.255 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.25 0.22 0.41 1.11 ;
      RECT 0.76 0.48 0.92 2.095 ;
      RECT 0.76 2.095 4.775 2.255 ;
      RECT 0.76 6.085 1.205 6.245 ;
      RECT 1.205 1.68 1.495 1.705 ;
      RECT 1.205 1.705 1.27 1.865 ;
      RECT 1.205 1.865 1.495 1.89 ;
      RECT 1.205 6.06 1.495 6.27 ;
      RECT 1.27 0.22 1.43 1.11 ;
      RECT 1.27 6.45 1.43 7.34 ;
      RECT 1.78 5.305 8.92 5.465 ;
      RECT 1.78 5.465 1.94 7.08 ;
      RECT 2.29 6.45 2.45 7.34 ;
      RECT 2.725 4.18 3.035 4.49 ;
      RECT 2.775 2.86 2.985 3.3 ;
      RECT 2.8 2.46 2.96 2.86 ;
      RECT 2.8 5.465 2.96 7.08 ;
      RECT 3.285 0.48 3.495 0.92 ;
      RECT 3.31 0.92 3.47 1.11 ;
      RECT 3.31 2.255 3.47 3.3 ;
      RECT 3.31 6.45 3.47 7.34 ;
      RECT 3.795 2.86 4.005 3.3 ;
      RECT 3.82 0.22 3.98 1.11 ;
      RECT 3.82 2.46 3.98 2.86 ;
      RECT 3.82 6.085 6.305 6.245 ;
      RECT 3.82 6.245 3.98 7.08 ;
      RECT 4.025 5.695 4.775 5.855 ;
      RECT 4.305 0.48 4.515 0.92 ;
      RECT 4.33 0.92 4.49 1.11 ;
      RECT 4.33 2.255 4.49 3.3 ;
      RECT 4.33 6.45 4.49 7.34 ;
      RECT 4.775 2.07 5.065 2.28 ;
      RECT 4.775 5.67 5.065 5.88 ;
      RECT 4.815 6.64 5.025 7.08 ;
      RECT 4.84 0.22 5 1.11 ;
      RECT 4.84 6.45 5 6.64 ;
      RECT 5.065 5.695 5.305 5.855 ;
      RECT 5.325 0.48 5.535 0.92 ;
      RECT 5.35 0.92 5.51 1.11 ;
      RECT 5.35 6.45 5.51 7.34 ;
      RECT 5.835 6.64 6.045 7.08 ;
      RECT 5.86 0.48 6.02 1.315 ;
      RECT 5.86 1.315 9.365 1.475 ;
      RECT 5.86 6.45 6.02 6.64 ;
      RECT 6.305 2.07 6.595 2.28 ;
      RECT 6.305 6.06 6.595 6.27 ;
      RECT 6.345 0.48 6.555 0.92 ;
      RECT 6.37 0.92 6.53 1.11 ;
      RECT 6.37 6.45 6.53 7.34 ;
      RECT 6.595 2.095 7.55 2.255 ;
      RECT 6.595 6.085 9.13 6.245 ;
      RECT 6.815 1.68 7.105 1.89 ;
      RECT 6.815 5.28 7.105 5.305 ;
      RECT 6.815 5.465 7.105 5.49 ;
      RECT 6.855 6.64 7.065 7.08 ;
      RECT 6.88 0.48 7.04 1.315 ;
      RECT 6.88 6.45 7.04 6.64 ;
      RECT 7.105 1.705 9.64 1.865 ;
      RECT 7.365 0.48 7.575 0.92 ;
      RECT 7.365 4.26 7.575 4.7 ;
      RECT 7.39 0.92 7.55 1.11 ;
      RECT 7.39 2.255 7.55 3.3 ;
      RECT 7.39 4.7 7.55 5.1 ;
      RECT 7.39 6.45 7.55 7.34 ;
      RECT 7.875 2.86 8.085 3.3 ;
      RECT 7.9 0.48 8.06 1.315 ;
      RECT 7.9 2.46 8.06 2.86 ;
      RECT 7.9 4 8.06 5.1 ;
      RECT 8.105 5.695 11.47 5.855 ;
      RECT 8.385 4.26 8.595 4.7 ;
      RECT 8.41 2.46 8.57 3.56 ;
      RECT 8.41 4.7 8.57 5.1 ;
      RECT 8.895 2.86 9.105 3.3 ;
      RECT 8.895 6.64 9.105 7.08 ;
      RECT 8.92 2.46 9.08 2.86 ;
      RECT 8.92 4.26 9.08 5.465 ;
      RECT 8.92 6.45 9.08 6.64 ;
      RECT 9.365 1.29 9.655 1.5 ;
      RECT 9.365 5.28 9.655 5.49 ;
      RECT 9.43 0.22 9.59 0.78 ;
      RECT 9.43 2.255 9.59 3.3 ;
      RECT 9.43 4 9.59 4.56 ;
      RECT 9.43 5.855 9.59 7.08 ;
      RECT 9.655 5.305 10.96 5.465 ;
      RECT 9.915 6.64 10.125 7.08 ;
      RECT 9.94 0.48 10.1 2.095 ;
      RECT 9.94 3 10.1 3.56 ;
      RECT 9.94 6.45 10.1 6.64 ;
      RECT 10.45 5.855 10.61 7.08 ;
      RECT 10.895 1.68 11.185 1.89 ;
      RECT 10.895 5.67 11.185 5.695 ;
      RECT 10.895 5.855 11.185 5.88 ;
      RECT 10.935 6.64 11.145 7.08 ;
      RECT 10.96 4.26 11.12 5.465 ;
      RECT 10.96 6.45 11.12 6.64 ;
      RECT 11.185 1.705 11.63 1.865 ;
      RECT 11.47 1.865 11.63 3.3 ;
      RECT 11.47 5.695 11.63 7.08 ;
    LAYER Metal2 ;
      RECT 1.25 1.64 1.45 6.31 ;
      RECT 3.03 2.98 4.045 3.18 ;
      RECT 3.245 0.6 7.615 0.8 ;
      RECT 4.775 6.76 11.185 6.96 ;
      RECT 4.82 2.03 5.02 5.92 ;
      RECT 6.35 2.03 6.55 6.31 ;
      RECT 6.86 1.64 7.06 5.53 ;
      RECT 7.325 4.38 8.635 4.58 ;
      RECT 7.835 2.98 9.145 3.18 ;
      RECT 9.41 1.25 9.61 5.53 ;
      RECT 10.94 1.64 11.14 5.92 ;
  END
END daxlate_lsh_1

END LIBRARY
