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
        RECT 2.8 1.705 6.275 1.865 ;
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
        RECT 8.665 2.095 10.1 2.255 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.25 0.48 0.41 1.705 ;
      RECT 0.25 1.705 0.76 1.865 ;
      RECT 0.76 0.22 0.92 1.11 ;
      RECT 0.76 1.705 0.92 2.095 ;
      RECT 0.76 2.095 7.835 2.255 ;
      RECT 1.27 0.48 1.43 2.095 ;
      RECT 1.73 6.085 1.99 6.245 ;
      RECT 1.78 0.22 1.94 1.11 ;
      RECT 1.78 6.245 1.94 7.34 ;
      RECT 2.29 0.48 2.45 2.095 ;
      RECT 2.29 6.085 3.82 6.245 ;
      RECT 2.29 6.245 2.45 7.08 ;
      RECT 2.725 4.18 3.035 4.49 ;
      RECT 2.75 1.705 2.8 1.865 ;
      RECT 2.775 2.86 2.985 3.3 ;
      RECT 2.8 0.22 2.96 1.11 ;
      RECT 2.8 2.46 2.96 2.86 ;
      RECT 2.8 6.45 2.96 7.34 ;
      RECT 3.31 0.48 3.47 1.315 ;
      RECT 3.31 1.315 10.96 1.475 ;
      RECT 3.31 2.255 3.47 3.3 ;
      RECT 3.31 6.245 3.47 7.08 ;
      RECT 3.795 2.86 4.005 3.3 ;
      RECT 3.795 6.64 4.005 7.08 ;
      RECT 3.82 0.22 3.98 1.11 ;
      RECT 3.82 2.46 3.98 2.86 ;
      RECT 3.82 5.305 11.935 5.465 ;
      RECT 3.82 5.465 3.98 6.245 ;
      RECT 3.82 6.45 3.98 6.64 ;
      RECT 4.33 0.48 4.49 1.315 ;
      RECT 4.33 2.255 4.49 3.3 ;
      RECT 4.33 5.465 4.49 7.08 ;
      RECT 4.815 2.86 5.025 3.3 ;
      RECT 4.815 6.64 5.025 7.08 ;
      RECT 4.84 0.22 5 1.11 ;
      RECT 4.84 2.46 5 2.86 ;
      RECT 4.84 6.45 5 6.64 ;
      RECT 5.35 0.48 5.51 1.315 ;
      RECT 5.35 2.255 5.51 3.3 ;
      RECT 5.35 5.465 5.51 7.08 ;
      RECT 5.81 6.085 6.305 6.245 ;
      RECT 5.835 0.48 6.045 0.92 ;
      RECT 5.835 2.86 6.045 3.3 ;
      RECT 5.835 6.64 6.045 7.08 ;
      RECT 5.86 0.92 6.02 1.11 ;
      RECT 5.86 2.46 6.02 2.86 ;
      RECT 5.86 6.45 6.02 6.64 ;
      RECT 6.275 1.705 6.325 1.865 ;
      RECT 6.305 2.07 6.595 2.095 ;
      RECT 6.305 2.255 6.595 2.28 ;
      RECT 6.305 6.06 6.595 6.27 ;
      RECT 6.37 0.22 6.53 1.11 ;
      RECT 6.37 2.28 6.53 3.3 ;
      RECT 6.37 6.45 6.53 7.34 ;
      RECT 6.855 0.48 7.065 0.92 ;
      RECT 6.88 0.92 7.04 1.11 ;
      RECT 6.88 5.695 12.935 5.855 ;
      RECT 6.88 5.855 7.04 7.08 ;
      RECT 7.305 0.82 7.635 1.11 ;
      RECT 7.325 1.68 7.615 1.89 ;
      RECT 7.39 0.48 7.55 0.82 ;
      RECT 7.39 6.45 7.55 7.34 ;
      RECT 7.615 1.705 10.45 1.865 ;
      RECT 7.815 0.49 8.145 0.78 ;
      RECT 7.835 2.07 8.125 2.28 ;
      RECT 7.9 0.48 8.06 0.49 ;
      RECT 7.9 5.855 8.06 7.08 ;
      RECT 8.41 6.45 8.57 7.34 ;
      RECT 8.615 2.095 8.665 2.255 ;
      RECT 8.92 0.48 9.08 1.315 ;
      RECT 8.92 5.855 9.08 7.08 ;
      RECT 9.365 2.07 9.655 2.095 ;
      RECT 9.365 2.255 9.655 2.28 ;
      RECT 9.365 6.06 9.655 6.27 ;
      RECT 9.405 6.64 9.615 7.08 ;
      RECT 9.43 2.28 9.59 3.3 ;
      RECT 9.43 4.26 9.59 5.305 ;
      RECT 9.43 6.45 9.59 6.64 ;
      RECT 9.655 6.085 10.1 6.245 ;
      RECT 9.855 0.49 10.185 0.78 ;
      RECT 9.875 2.07 10.165 2.095 ;
      RECT 9.875 2.255 10.165 2.28 ;
      RECT 9.94 0.48 10.1 0.49 ;
      RECT 9.94 3 10.1 3.56 ;
      RECT 9.94 6.45 10.1 7.34 ;
      RECT 10.1 2.095 10.165 2.255 ;
      RECT 10.385 1.29 10.675 1.315 ;
      RECT 10.385 1.475 10.675 1.5 ;
      RECT 10.385 6.06 10.675 6.27 ;
      RECT 10.45 0.22 10.61 0.78 ;
      RECT 10.45 1.705 10.61 2.095 ;
      RECT 10.45 2.095 10.895 2.255 ;
      RECT 10.45 4 10.61 4.56 ;
      RECT 10.675 6.085 10.895 6.245 ;
      RECT 10.875 0.82 11.205 1.11 ;
      RECT 10.875 4.81 11.205 5.1 ;
      RECT 10.895 2.07 11.185 2.28 ;
      RECT 10.895 6.06 11.185 6.27 ;
      RECT 10.96 0.48 11.12 0.82 ;
      RECT 10.96 1.315 11.12 1.865 ;
      RECT 10.96 2.28 11.12 3.3 ;
      RECT 10.96 4.26 11.12 4.81 ;
      RECT 11.12 1.705 12.955 1.865 ;
      RECT 11.185 2.095 11.915 2.255 ;
      RECT 11.185 6.085 13.16 6.245 ;
      RECT 11.42 1.315 11.68 1.475 ;
      RECT 11.445 2.86 11.655 3.3 ;
      RECT 11.445 4.26 11.655 4.7 ;
      RECT 11.47 0.22 11.63 1.315 ;
      RECT 11.47 2.46 11.63 2.86 ;
      RECT 11.47 4.7 11.63 5.1 ;
      RECT 11.895 0.82 12.225 1.11 ;
      RECT 11.915 2.07 12.205 2.28 ;
      RECT 11.98 0.48 12.14 0.82 ;
      RECT 11.98 2.46 12.14 3.56 ;
      RECT 11.98 4 12.14 5.1 ;
      RECT 12.465 2.86 12.675 3.3 ;
      RECT 12.465 4.26 12.675 4.7 ;
      RECT 12.49 0.22 12.65 1.11 ;
      RECT 12.49 2.46 12.65 2.86 ;
      RECT 12.49 4.7 12.65 5.1 ;
      RECT 12.935 2.07 13.225 2.28 ;
      RECT 12.935 5.67 13.225 5.88 ;
      RECT 13 2.28 13.16 3.3 ;
      RECT 13 4 13.16 5.1 ;
    LAYER Metal2 ;
      RECT 3.03 2.98 6.085 3.18 ;
      RECT 3.755 6.76 9.655 6.96 ;
      RECT 5.795 0.6 7.105 0.8 ;
      RECT 6.35 2.03 6.55 6.31 ;
      RECT 7.37 0.82 7.57 1.93 ;
      RECT 7.88 0.49 8.08 2.32 ;
      RECT 9.41 2.03 9.61 6.31 ;
      RECT 9.92 0.49 10.12 2.32 ;
      RECT 10.43 1.25 10.63 6.31 ;
      RECT 10.94 0.82 11.14 2.32 ;
      RECT 10.94 4.81 11.14 6.31 ;
      RECT 11.405 2.98 12.715 3.18 ;
      RECT 11.405 4.38 12.715 4.58 ;
      RECT 11.96 0.82 12.16 2.32 ;
      RECT 12.98 2.03 13.18 5.92 ;
  END
END daxlate_lsh_1

END LIBRARY
