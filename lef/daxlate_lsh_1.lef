VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO daxlate_lsh_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN daxlate_lsh_1 0 0 ;
  SIZE 13.44 BY 7.56 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.31 1.705 6.785 1.865 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.44 4 ;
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
        RECT 0 -0.22 13.44 0.22 ;
        RECT 0 7.34 13.44 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.625 5.305 9.08 5.465 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.76 0.48 0.92 1.705 ;
      RECT 0.76 1.705 1.27 1.865 ;
      RECT 1.22 6.085 1.48 6.245 ;
      RECT 1.27 0.22 1.43 1.11 ;
      RECT 1.27 1.705 1.43 2.095 ;
      RECT 1.27 2.095 8.345 2.255 ;
      RECT 1.27 6.245 1.43 7.34 ;
      RECT 1.78 0.48 1.94 2.095 ;
      RECT 1.78 6.085 5.51 6.245 ;
      RECT 1.78 6.245 1.94 7.08 ;
      RECT 2.225 2.07 2.515 2.095 ;
      RECT 2.225 2.255 2.515 2.28 ;
      RECT 2.225 5.28 2.515 5.49 ;
      RECT 2.29 0.22 2.45 1.11 ;
      RECT 2.29 6.45 2.45 7.34 ;
      RECT 2.515 5.305 6.325 5.465 ;
      RECT 2.725 4.18 3.035 4.49 ;
      RECT 2.775 2.86 2.985 3.3 ;
      RECT 2.8 0.48 2.96 2.095 ;
      RECT 2.8 2.46 2.96 2.86 ;
      RECT 2.8 6.245 2.96 7.08 ;
      RECT 3.26 1.705 3.31 1.865 ;
      RECT 3.285 6.64 3.495 7.08 ;
      RECT 3.31 0.22 3.47 1.11 ;
      RECT 3.31 2.255 3.47 3.3 ;
      RECT 3.31 6.45 3.47 6.64 ;
      RECT 3.795 2.86 4.005 3.3 ;
      RECT 3.82 0.48 3.98 1.315 ;
      RECT 3.82 1.315 10.96 1.475 ;
      RECT 3.82 2.46 3.98 2.86 ;
      RECT 3.82 6.245 3.98 7.08 ;
      RECT 4.305 6.64 4.515 7.08 ;
      RECT 4.33 0.22 4.49 1.11 ;
      RECT 4.33 2.255 4.49 3.3 ;
      RECT 4.33 6.45 4.49 6.64 ;
      RECT 4.815 2.86 5.025 3.3 ;
      RECT 4.84 0.48 5 1.315 ;
      RECT 4.84 2.46 5 2.86 ;
      RECT 4.84 6.245 5 7.08 ;
      RECT 5.325 6.64 5.535 7.08 ;
      RECT 5.35 0.22 5.51 1.11 ;
      RECT 5.35 2.255 5.51 3.3 ;
      RECT 5.35 5.695 5.51 6.085 ;
      RECT 5.35 6.45 5.51 6.64 ;
      RECT 5.51 5.695 12.19 5.855 ;
      RECT 5.835 2.86 6.045 3.3 ;
      RECT 5.86 0.48 6.02 1.315 ;
      RECT 5.86 2.46 6.02 2.86 ;
      RECT 5.86 6.085 12.49 6.245 ;
      RECT 5.86 6.245 6.02 7.08 ;
      RECT 6.345 0.48 6.555 0.92 ;
      RECT 6.37 0.92 6.53 1.11 ;
      RECT 6.37 2.255 6.53 3.3 ;
      RECT 6.37 6.45 6.53 7.34 ;
      RECT 6.785 1.705 6.835 1.865 ;
      RECT 6.88 0.22 7.04 1.11 ;
      RECT 6.88 6.245 7.04 7.08 ;
      RECT 7.365 0.48 7.575 0.92 ;
      RECT 7.39 0.92 7.55 1.11 ;
      RECT 7.39 6.45 7.55 7.34 ;
      RECT 7.815 0.82 8.145 1.11 ;
      RECT 7.835 1.68 8.125 1.89 ;
      RECT 7.9 0.48 8.06 0.82 ;
      RECT 7.9 6.245 8.06 7.08 ;
      RECT 8.125 1.705 10.45 1.865 ;
      RECT 8.325 0.49 8.655 0.78 ;
      RECT 8.345 2.07 8.635 2.28 ;
      RECT 8.41 0.48 8.57 0.49 ;
      RECT 8.41 6.45 8.57 7.34 ;
      RECT 8.855 2.07 9.145 2.28 ;
      RECT 8.855 5.28 9.145 5.305 ;
      RECT 8.855 5.465 9.145 5.49 ;
      RECT 8.895 6.64 9.105 7.08 ;
      RECT 8.92 6.45 9.08 6.64 ;
      RECT 9.08 5.305 9.145 5.465 ;
      RECT 9.145 2.095 9.875 2.255 ;
      RECT 9.365 1.29 9.655 1.315 ;
      RECT 9.365 1.475 9.655 1.5 ;
      RECT 9.365 5.28 9.655 5.49 ;
      RECT 9.43 0.48 9.59 1.29 ;
      RECT 9.43 2.255 9.59 3.3 ;
      RECT 9.43 4 9.59 5.1 ;
      RECT 9.655 5.305 11.47 5.465 ;
      RECT 9.855 0.49 10.185 0.78 ;
      RECT 9.875 2.07 10.165 2.28 ;
      RECT 9.915 4.26 10.125 4.7 ;
      RECT 9.94 0.48 10.1 0.49 ;
      RECT 9.94 3 10.1 3.56 ;
      RECT 9.94 4.7 10.1 5.1 ;
      RECT 10.45 0.22 10.61 0.78 ;
      RECT 10.45 1.705 10.61 2.095 ;
      RECT 10.45 2.095 10.895 2.255 ;
      RECT 10.45 4 10.61 5.1 ;
      RECT 10.875 0.82 11.205 1.11 ;
      RECT 10.895 2.07 11.185 2.28 ;
      RECT 10.935 4.26 11.145 4.7 ;
      RECT 10.96 0.48 11.12 0.82 ;
      RECT 10.96 1.315 11.12 1.865 ;
      RECT 10.96 2.28 11.12 3.3 ;
      RECT 10.96 4.7 11.12 5.1 ;
      RECT 11.12 1.705 12.955 1.865 ;
      RECT 11.185 2.095 11.915 2.255 ;
      RECT 11.42 1.315 11.68 1.475 ;
      RECT 11.445 2.86 11.655 3.3 ;
      RECT 11.47 0.22 11.63 1.315 ;
      RECT 11.47 2.46 11.63 2.86 ;
      RECT 11.47 4.26 11.63 5.465 ;
      RECT 11.895 0.82 12.225 1.11 ;
      RECT 11.915 2.07 12.205 2.28 ;
      RECT 11.98 0.48 12.14 0.82 ;
      RECT 11.98 2.46 12.14 3.56 ;
      RECT 11.98 4.26 12.14 5.695 ;
      RECT 12.465 2.86 12.675 3.3 ;
      RECT 12.49 0.22 12.65 1.11 ;
      RECT 12.49 2.46 12.65 2.86 ;
      RECT 12.49 5.305 12.935 5.465 ;
      RECT 12.49 5.465 12.65 6.245 ;
      RECT 12.935 2.07 13.225 2.28 ;
      RECT 12.935 5.28 13.225 5.49 ;
      RECT 13 2.28 13.16 3.3 ;
      RECT 13 4 13.16 4.56 ;
    LAYER Metal2 ;
      RECT 2.27 2.03 2.47 5.53 ;
      RECT 3.03 2.98 6.085 3.18 ;
      RECT 3.245 6.76 9.145 6.96 ;
      RECT 6.305 0.6 7.615 0.8 ;
      RECT 7.88 0.82 8.08 1.93 ;
      RECT 8.39 0.49 8.59 2.32 ;
      RECT 8.9 2.03 9.1 5.53 ;
      RECT 9.41 1.25 9.61 5.53 ;
      RECT 9.875 4.38 11.185 4.58 ;
      RECT 9.92 0.49 10.12 2.32 ;
      RECT 10.94 0.82 11.14 2.32 ;
      RECT 11.405 2.98 12.715 3.18 ;
      RECT 11.96 0.82 12.16 2.32 ;
      RECT 12.98 2.03 13.18 5.53 ;
  END
END daxlate_lsh_1

END LIBRARY
