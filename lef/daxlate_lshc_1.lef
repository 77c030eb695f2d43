VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO daxlate_lshc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN daxlate_lshc_1 0 0 ;
  SIZE 9.6 BY 7.56 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.78 1.315 2.96 1.475 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.6 4 ;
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
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0 7.34 9.6 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.9 2.095 9.335 2.255 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.25 5.305 7.835 5.465 ;
      RECT 0.25 5.465 0.41 7.08 ;
      RECT 0.695 2.07 0.985 2.28 ;
      RECT 0.695 6.06 0.985 6.27 ;
      RECT 0.71 5.695 8.41 5.855 ;
      RECT 0.76 6.27 0.92 7.08 ;
      RECT 0.985 2.095 3.31 2.255 ;
      RECT 0.985 6.085 3.01 6.245 ;
      RECT 1.27 0.48 1.43 2.095 ;
      RECT 1.73 1.315 1.78 1.475 ;
      RECT 1.78 0.22 1.94 1.11 ;
      RECT 2.725 4.18 3.035 4.49 ;
      RECT 2.775 2.86 2.985 3.3 ;
      RECT 2.8 0.22 2.96 1.11 ;
      RECT 2.8 2.46 2.96 2.86 ;
      RECT 2.8 6.45 2.96 7.34 ;
      RECT 2.96 1.315 3.01 1.475 ;
      RECT 3.31 0.48 3.47 1.315 ;
      RECT 3.31 1.315 7.835 1.475 ;
      RECT 3.31 2.095 3.47 3.3 ;
      RECT 3.31 5.855 3.47 7.08 ;
      RECT 3.82 0.22 3.98 1.11 ;
      RECT 3.82 6.45 3.98 7.34 ;
      RECT 4.33 0.48 4.49 1.315 ;
      RECT 4.33 5.855 4.49 7.08 ;
      RECT 4.84 0.22 5 1.11 ;
      RECT 4.84 6.45 5 7.34 ;
      RECT 5.35 0.48 5.51 1.315 ;
      RECT 5.35 5.855 5.51 7.08 ;
      RECT 6.37 1.475 6.53 3.3 ;
      RECT 6.37 4 6.53 4.56 ;
      RECT 6.83 2.095 7.325 2.255 ;
      RECT 7.325 2.07 7.615 2.28 ;
      RECT 7.325 5.67 7.615 5.695 ;
      RECT 7.325 5.855 7.615 5.88 ;
      RECT 7.835 1.29 8.125 1.5 ;
      RECT 7.835 5.28 8.125 5.49 ;
      RECT 8.125 1.315 8.62 1.475 ;
      RECT 8.41 0.22 8.57 1.11 ;
      RECT 8.41 3 8.57 3.56 ;
      RECT 8.41 4.26 8.57 5.855 ;
      RECT 8.92 0.48 9.08 2.095 ;
      RECT 8.92 2.255 9.08 3.3 ;
    LAYER Metal2 ;
      RECT 0.74 2.03 0.94 6.31 ;
      RECT 7.37 2.03 7.57 5.92 ;
      RECT 7.88 1.25 8.08 5.53 ;
  END
END daxlate_lshc_1

END LIBRARY
