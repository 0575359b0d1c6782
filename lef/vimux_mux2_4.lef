VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vimux_mux2_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vimux_mux2_4 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 1.995 7.48 2.12 ;
        RECT 5.135 2.12 5.44 2.205 ;
        RECT 5.28 1.96 7.48 1.995 ;
        RECT 5.28 2.205 5.44 3.28 ;
        RECT 5.79 0.5 5.95 1.96 ;
        RECT 6.3 2.12 6.46 3.28 ;
        RECT 6.81 0.5 6.97 1.96 ;
        RECT 7.32 2.12 7.48 3.28 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.73 0.84 2.89 2.6 ;
        RECT 2.89 1.995 3.025 2.205 ;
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
        RECT 3.07 0.44 3.23 1.57 ;
        RECT 3.23 0.735 3.505 0.945 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
        RECT 0.69 3.02 0.85 3.56 ;
        RECT 3.75 3.02 3.91 3.56 ;
        RECT 4.77 3.02 4.93 3.56 ;
        RECT 5.79 3.02 5.95 3.56 ;
        RECT 6.81 3.02 6.97 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.69 0.22 0.85 0.76 ;
        RECT 3.75 0.22 3.91 0.76 ;
        RECT 4.77 0.22 4.93 0.76 ;
        RECT 5.28 0.22 5.44 0.76 ;
        RECT 6.3 0.22 6.46 0.76 ;
        RECT 7.32 0.22 7.48 0.76 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.18 0.84 0.34 2.6 ;
        RECT 0.34 2.39 1.03 2.55 ;
        RECT 1.03 2.02 1.19 2.55 ;
        RECT 1.19 2.02 1.41 2.18 ;
        RECT 2.22 0.84 2.38 2.86 ;
        RECT 2.22 2.86 3.23 3.02 ;
        RECT 3.07 2.44 3.45 2.6 ;
        RECT 3.07 2.6 3.23 2.86 ;
        RECT 4.26 0.84 4.42 2.6 ;
        RECT 4.42 1.6 5.32 1.76 ;
  END
END vimux_mux2_4

END LIBRARY
