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
        RECT 6.88 1.705 9.08 1.865 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.76 0.48 0.92 2.095 ;
      RECT 0.76 2.095 3.31 2.255 ;
      RECT 1.22 1.705 1.27 1.865 ;
      RECT 1.27 0.22 1.43 1.11 ;
      RECT 1.78 0.48 1.94 1.315 ;
      RECT 1.78 1.315 8.62 1.475 ;
      RECT 2.225 2.07 2.515 2.095 ;
      RECT 2.225 2.255 2.515 2.28 ;
      RECT 2.225 6.06 2.515 6.27 ;
      RECT 2.29 0.22 2.45 1.11 ;
      RECT 2.515 6.085 6.58 6.245 ;
      RECT 2.725 4.18 3.035 4.49 ;
      RECT 2.775 2.86 2.985 3.3 ;
      RECT 2.8 0.48 2.96 1.315 ;
      RECT 2.8 2.46 2.96 2.86 ;
      RECT 2.96 1.705 3.01 1.865 ;
      RECT 3.31 0.22 3.47 1.11 ;
      RECT 3.31 2.095 3.47 3.3 ;
      RECT 3.82 0.48 3.98 1.315 ;
      RECT 5.795 1.29 6.085 1.315 ;
      RECT 5.795 1.475 6.085 1.5 ;
      RECT 5.795 5.28 6.085 5.49 ;
      RECT 6.085 5.305 6.58 5.465 ;
      RECT 6.37 1.475 6.53 3.3 ;
      RECT 6.37 4 6.53 4.56 ;
      RECT 6.37 6.45 6.53 7.34 ;
      RECT 6.88 5.695 8.92 5.855 ;
      RECT 6.88 5.855 7.04 7.08 ;
      RECT 7.39 6.45 7.55 7.34 ;
      RECT 7.9 2.095 8.345 2.255 ;
      RECT 7.9 5.855 8.06 7.08 ;
      RECT 8.345 2.07 8.635 2.28 ;
      RECT 8.345 5.67 8.635 5.695 ;
      RECT 8.345 5.855 8.635 5.88 ;
      RECT 8.41 0.22 8.57 1.11 ;
      RECT 8.41 3 8.57 3.56 ;
      RECT 8.41 4.26 8.57 5.67 ;
      RECT 8.41 6.45 8.57 7.34 ;
      RECT 8.92 0.48 9.08 1.705 ;
      RECT 8.92 1.865 9.08 3.3 ;
      RECT 8.92 5.695 9.08 7.08 ;
    LAYER Metal2 ;
      RECT 2.27 2.03 2.47 6.31 ;
      RECT 5.84 1.25 6.04 5.53 ;
      RECT 8.39 2.03 8.59 5.92 ;
  END
END daxlate_lshc_1

END LIBRARY
