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
        RECT 0.69 0.5 0.85 3.28 ;
        RECT 0.85 1.155 1.105 1.365 ;
        RECT 0.85 1.96 1.71 2.12 ;
        RECT 1.71 0.5 1.87 3.28 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.515 1.18 5.185 1.34 ;
        RECT 4.655 1.575 4.945 1.785 ;
        RECT 4.685 1.34 4.845 1.575 ;
        RECT 4.685 1.785 4.845 2.39 ;
        RECT 4.685 2.39 5.185 2.55 ;
        RECT 5.025 0.84 5.185 1.18 ;
        RECT 5.025 2.34 5.185 2.39 ;
        RECT 5.025 2.55 5.185 2.6 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.045 0.84 6.205 2.415 ;
        RECT 6.045 2.415 6.385 2.6 ;
        RECT 6.095 2.6 6.385 2.625 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.465 0.76 4.685 0.92 ;
        RECT 4.685 0.44 4.845 0.92 ;
        RECT 4.845 0.44 6.385 0.6 ;
        RECT 6.385 0.44 6.545 1.57 ;
        RECT 6.545 0.44 6.585 1.44 ;
        RECT 6.585 0.44 6.59 0.71 ;
        RECT 6.585 1.155 6.865 1.365 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
        RECT 0.18 3.02 0.34 3.56 ;
        RECT 1.2 3.02 1.36 3.56 ;
        RECT 2.22 3.02 2.38 3.56 ;
        RECT 3.495 3.02 3.655 3.56 ;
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
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 1.2 0.22 1.36 0.76 ;
        RECT 2.22 0.22 2.38 0.76 ;
        RECT 3.495 0.22 3.655 0.76 ;
        RECT 6.81 0.22 6.97 0.76 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.51 1.88 2.605 2.04 ;
        RECT 2.605 1.88 2.765 2.18 ;
        RECT 2.765 1.88 2.77 2.12 ;
        RECT 2.77 1.96 2.985 2.12 ;
        RECT 2.985 0.84 3.145 2.6 ;
        RECT 3.145 1.18 3.4 1.44 ;
        RECT 3.145 2.39 3.75 2.55 ;
        RECT 3.4 1.28 3.75 1.44 ;
        RECT 3.7 1.88 3.96 1.96 ;
        RECT 3.7 1.96 4.42 2.02 ;
        RECT 3.7 2.02 4.505 2.04 ;
        RECT 3.75 1.18 3.91 1.44 ;
        RECT 3.75 2.04 4.505 2.12 ;
        RECT 3.75 2.39 4.005 2.6 ;
        RECT 3.91 1.18 4.005 1.34 ;
        RECT 4.005 0.5 4.165 1.34 ;
        RECT 4.005 2.34 4.165 2.6 ;
        RECT 4.26 2.12 4.505 2.18 ;
        RECT 4.345 2.18 4.505 2.73 ;
        RECT 4.345 2.73 4.845 2.86 ;
        RECT 4.345 2.86 5.695 2.89 ;
        RECT 4.685 2.89 5.695 3.02 ;
        RECT 5.535 0.84 5.695 2.86 ;
        RECT 6.425 1.91 6.585 2.17 ;
        RECT 6.585 1.96 7.32 2.12 ;
        RECT 7.32 0.84 7.48 2.6 ;
  END
END vimux_mux2_4

END LIBRARY
