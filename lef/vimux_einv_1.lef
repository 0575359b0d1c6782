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
        RECT 1.775 1.995 1.815 2.205 ;
        RECT 1.815 1.955 1.905 2.245 ;
        RECT 1.905 1.18 2.065 2.6 ;
        RECT 2.065 1.18 2.415 1.34 ;
        RECT 2.065 2.44 2.415 2.6 ;
        RECT 2.415 0.5 2.575 1.34 ;
        RECT 2.415 2.36 2.575 2.96 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.575 2.545 1.62 ;
        RECT 2.255 1.62 2.575 1.785 ;
        RECT 2.295 1.535 2.505 1.575 ;
        RECT 2.295 1.785 2.575 1.825 ;
        RECT 2.415 1.825 2.575 1.88 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.58 1.67 1.105 1.785 ;
        RECT 0.58 1.785 1.065 1.825 ;
        RECT 0.58 1.825 1.045 1.83 ;
        RECT 0.815 1.575 1.105 1.67 ;
        RECT 0.855 1.535 1.065 1.575 ;
    END
  END EN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
        RECT 0.885 2.36 1.045 3.56 ;
        RECT 1.395 2.36 1.555 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.885 0.22 1.045 0.84 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.12 1.18 1.555 1.34 ;
        RECT 0.12 1.34 0.28 2.02 ;
        RECT 0.12 2.02 0.535 2.18 ;
        RECT 0.375 0.5 0.535 1.18 ;
        RECT 0.375 2.18 0.535 2.96 ;
        RECT 1.345 1.67 1.605 1.83 ;
        RECT 1.395 0.5 1.555 0.76 ;
        RECT 1.395 0.76 2.065 0.92 ;
        RECT 1.395 1.34 1.555 1.67 ;
        RECT 1.905 0.5 2.065 0.76 ;
  END
END vimux_einv_1

END LIBRARY
