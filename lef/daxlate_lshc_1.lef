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
        RECT 0.76 1.705 3.98 1.865 ;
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
        RECT 6.88 1.705 9.335 1.865 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.25 0.48 0.41 2.095 ;
      RECT 0.25 2.095 3.31 2.255 ;
      RECT 0.25 5.695 1.205 5.855 ;
      RECT 0.71 1.705 0.76 1.865 ;
      RECT 0.76 0.22 0.92 1.11 ;
      RECT 1.205 2.07 1.495 2.095 ;
      RECT 1.205 2.255 1.495 2.28 ;
      RECT 1.205 5.67 1.495 5.88 ;
      RECT 1.27 0.48 1.43 1.315 ;
      RECT 1.27 1.315 8.62 1.475 ;
      RECT 1.27 6.45 1.43 7.34 ;
      RECT 1.715 1.29 2.005 1.315 ;
      RECT 1.715 1.475 2.005 1.5 ;
      RECT 1.715 5.28 2.005 5.49 ;
      RECT 1.78 0.22 1.94 1.11 ;
      RECT 1.78 5.695 8.41 5.855 ;
      RECT 1.78 5.855 1.94 7.08 ;
      RECT 2.005 5.305 6.835 5.465 ;
      RECT 2.29 0.48 2.45 1.315 ;
      RECT 2.29 6.45 2.45 7.34 ;
      RECT 2.725 4.18 3.035 4.49 ;
      RECT 2.775 2.86 2.985 3.3 ;
      RECT 2.8 0.22 2.96 1.11 ;
      RECT 2.8 2.46 2.96 2.86 ;
      RECT 2.8 5.855 2.96 7.08 ;
      RECT 3.31 0.48 3.47 1.315 ;
      RECT 3.31 2.095 3.47 3.3 ;
      RECT 3.31 6.45 3.47 7.34 ;
      RECT 3.82 5.855 3.98 7.08 ;
      RECT 6.37 1.475 6.53 3.3 ;
      RECT 6.37 4 6.53 4.56 ;
      RECT 6.83 2.095 7.835 2.255 ;
      RECT 7.835 2.07 8.125 2.28 ;
      RECT 7.835 5.67 8.125 5.695 ;
      RECT 7.835 5.855 8.125 5.88 ;
      RECT 8.41 0.22 8.57 1.11 ;
      RECT 8.41 3 8.57 3.56 ;
      RECT 8.41 4.26 8.57 5.855 ;
      RECT 8.92 0.48 9.08 1.705 ;
      RECT 8.92 1.865 9.08 3.3 ;
    LAYER Metal2 ;
      RECT 1.25 2.03 1.45 5.92 ;
      RECT 1.76 1.25 1.96 5.53 ;
      RECT 7.88 2.03 8.08 5.92 ;
  END
END daxlate_lshc_1

END LIBRARY
