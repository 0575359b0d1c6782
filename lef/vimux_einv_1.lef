VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vimux_einv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vimux_einv_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.18 0.505 1.34 ;
        RECT 0.09 1.34 0.25 2.02 ;
        RECT 0.09 2.02 0.505 2.18 ;
        RECT 0.345 0.5 0.505 1.18 ;
        RECT 0.345 2.18 0.505 2.795 ;
        RECT 0.345 2.795 0.585 2.96 ;
        RECT 0.375 2.96 0.585 3.085 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.55 1.67 1.105 1.785 ;
        RECT 0.55 1.785 1.015 1.83 ;
        RECT 0.815 1.575 1.105 1.67 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.08 1.67 2.505 1.825 ;
        RECT 2.08 1.825 2.34 1.83 ;
        RECT 2.295 1.535 2.505 1.67 ;
    END
  END EN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
        RECT 1.365 2.36 1.525 3.56 ;
        RECT 2.385 2.36 2.545 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 1.875 0.22 2.035 0.84 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.855 0.5 1.015 0.76 ;
        RECT 0.855 0.76 1.525 0.92 ;
        RECT 1.315 1.67 1.62 1.83 ;
        RECT 1.365 0.5 1.525 0.76 ;
        RECT 1.62 1.18 1.78 2.18 ;
        RECT 1.78 1.18 2.385 1.34 ;
        RECT 1.78 2.02 1.875 2.18 ;
        RECT 1.875 2.02 2.035 2.96 ;
        RECT 2.385 0.5 2.545 1.34 ;
  END
END vimux_einv_1

END LIBRARY
