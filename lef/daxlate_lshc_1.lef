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
        RECT 0.76 2.095 2.96 2.255 ;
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
        RECT 7.9 2.095 9.08 2.255 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.25 5.305 1.715 5.465 ;
      RECT 1.715 1.68 2.005 1.89 ;
      RECT 1.715 5.28 2.005 5.49 ;
      RECT 2.005 1.705 3.31 1.865 ;
      RECT 2.005 5.305 4.795 5.465 ;
      RECT 2.29 0.48 2.45 1.705 ;
      RECT 2.725 4.18 3.035 4.49 ;
      RECT 2.775 2.86 2.985 3.3 ;
      RECT 2.8 0.22 2.96 1.11 ;
      RECT 2.8 2.46 2.96 2.86 ;
      RECT 2.96 2.095 3.01 2.255 ;
      RECT 3.31 0.48 3.47 1.315 ;
      RECT 3.31 1.315 6.815 1.475 ;
      RECT 3.31 1.705 3.47 3.3 ;
      RECT 3.82 0.22 3.98 1.11 ;
      RECT 4.33 0.48 4.49 1.315 ;
      RECT 4.33 6.45 4.49 7.34 ;
      RECT 4.84 0.22 5 1.11 ;
      RECT 4.84 6.085 8.92 6.245 ;
      RECT 4.84 6.245 5 7.08 ;
      RECT 5.35 0.48 5.51 1.315 ;
      RECT 5.35 6.45 5.51 7.34 ;
      RECT 5.86 6.245 6.02 7.08 ;
      RECT 6.37 1.475 6.53 3.3 ;
      RECT 6.37 6.45 6.53 7.34 ;
      RECT 6.625 5.695 6.815 5.855 ;
      RECT 6.815 1.29 7.105 1.5 ;
      RECT 6.815 5.67 7.105 5.88 ;
      RECT 6.83 2.095 7.325 2.255 ;
      RECT 6.88 4 7.04 4.56 ;
      RECT 6.88 6.245 7.04 7.08 ;
      RECT 7.105 1.315 8.62 1.475 ;
      RECT 7.105 5.695 7.345 5.855 ;
      RECT 7.325 2.07 7.615 2.28 ;
      RECT 7.325 6.06 7.615 6.085 ;
      RECT 7.325 6.245 7.615 6.27 ;
      RECT 8.41 0.22 8.57 1.11 ;
      RECT 8.41 3 8.57 3.56 ;
      RECT 8.92 0.48 9.08 2.095 ;
      RECT 8.92 2.255 9.08 3.3 ;
      RECT 8.92 4.26 9.08 6.245 ;
    LAYER Metal2 ;
      RECT 1.76 1.64 1.96 5.53 ;
      RECT 6.86 1.25 7.06 5.92 ;
      RECT 7.37 2.03 7.57 6.31 ;
  END
END daxlate_lshc_1

END LIBRARY
