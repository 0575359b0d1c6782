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
        RECT 0.18 0.5 0.34 3.28 ;
        RECT 0.34 1.155 0.625 1.365 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.155 1.105 1.365 ;
        RECT 0.945 1.365 1.105 1.57 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.155 1.585 1.36 ;
        RECT 1.295 1.36 1.665 1.365 ;
        RECT 1.405 1.365 1.665 1.52 ;
    END
  END EN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
        RECT 1.2 3.02 1.36 3.56 ;
        RECT 2.22 3.02 2.38 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 1.71 0.22 1.87 0.76 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.69 0.44 1.36 0.6 ;
        RECT 0.69 0.6 0.85 0.76 ;
        RECT 0.895 1.88 1.155 1.96 ;
        RECT 0.895 1.96 2.38 2.04 ;
        RECT 0.945 2.04 2.38 2.12 ;
        RECT 1.2 0.6 1.36 0.76 ;
        RECT 1.71 2.12 1.87 2.6 ;
        RECT 2.22 0.84 2.38 1.96 ;
  END
END vimux_einv_1

END LIBRARY
