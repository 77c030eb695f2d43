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
        RECT 1.27 1.705 2.96 1.865 ;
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
        RECT 7.9 1.705 9.08 1.865 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.76 0.48 0.92 2.095 ;
      RECT 0.76 2.095 3.31 2.255 ;
      RECT 1.205 2.07 1.495 2.095 ;
      RECT 1.205 2.255 1.495 2.28 ;
      RECT 1.205 6.06 1.495 6.27 ;
      RECT 1.22 1.705 1.27 1.865 ;
      RECT 1.27 0.22 1.43 1.11 ;
      RECT 1.495 6.085 6.58 6.245 ;
      RECT 2.29 0.48 2.45 1.315 ;
      RECT 2.29 1.315 7.325 1.475 ;
      RECT 2.725 4.18 3.035 4.49 ;
      RECT 2.775 2.86 2.985 3.3 ;
      RECT 2.8 0.22 2.96 1.11 ;
      RECT 2.8 2.46 2.96 2.86 ;
      RECT 2.96 1.705 3.01 1.865 ;
      RECT 3.31 0.48 3.47 1.315 ;
      RECT 3.31 2.095 3.47 3.3 ;
      RECT 3.82 0.22 3.98 1.11 ;
      RECT 4.33 0.48 4.49 1.315 ;
      RECT 4.84 0.22 5 1.11 ;
      RECT 6.37 1.475 6.53 3.3 ;
      RECT 6.37 6.45 6.53 7.34 ;
      RECT 6.815 2.07 7.105 2.28 ;
      RECT 6.815 6.06 7.105 6.27 ;
      RECT 6.88 4 7.04 4.56 ;
      RECT 6.88 5.305 7.325 5.465 ;
      RECT 6.88 6.27 7.04 7.08 ;
      RECT 7.105 2.095 7.55 2.255 ;
      RECT 7.105 6.085 8.92 6.245 ;
      RECT 7.325 1.29 7.615 1.5 ;
      RECT 7.325 5.28 7.615 5.49 ;
      RECT 7.39 6.45 7.55 7.34 ;
      RECT 7.615 1.315 8.62 1.475 ;
      RECT 7.9 6.245 8.06 7.08 ;
      RECT 8.41 0.22 8.57 1.11 ;
      RECT 8.41 3 8.57 3.56 ;
      RECT 8.41 6.45 8.57 7.34 ;
      RECT 8.92 0.48 9.08 1.705 ;
      RECT 8.92 1.865 9.08 3.3 ;
      RECT 8.92 4.26 9.08 7.08 ;
    LAYER Metal2 ;
      RECT 1.25 2.03 1.45 6.31 ;
      RECT 6.86 2.03 7.06 6.31 ;
      RECT 7.37 1.25 7.57 5.53 ;
  END
END daxlate_lshc_1

END LIBRARY
