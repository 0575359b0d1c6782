VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vimux_mux2i_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vimux_mux2i_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 3.28 ;
        RECT 0.34 1.155 0.625 1.365 ;
    END
  END Y
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.73 0.84 2.89 2.415 ;
        RECT 2.73 2.415 3.025 2.6 ;
        RECT 2.735 2.6 3.025 2.625 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.71 0.84 1.87 2.6 ;
        RECT 1.87 1.115 2.025 1.405 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.37 0.44 1.53 1.57 ;
        RECT 1.53 0.44 3.07 0.6 ;
        RECT 3.07 0.44 3.23 2.12 ;
        RECT 3.23 0.735 3.505 0.945 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.69 3.02 0.85 3.56 ;
        RECT 3.75 3.02 3.91 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.69 0.22 0.85 0.76 ;
        RECT 3.75 0.22 3.91 0.76 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.895 1.88 1.155 2.04 ;
        RECT 0.945 1.6 1.105 1.88 ;
        RECT 0.945 2.04 1.105 2.12 ;
        RECT 1.15 2.44 1.53 2.6 ;
        RECT 1.37 2.6 1.53 2.86 ;
        RECT 1.37 2.86 2.38 3.02 ;
        RECT 2.22 0.84 2.38 2.86 ;
        RECT 3.41 1.28 3.57 1.76 ;
        RECT 3.57 1.6 4.26 1.76 ;
        RECT 4.26 0.84 4.42 2.6 ;
  END
END vimux_mux2i_1

END LIBRARY
