VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vimux_mux4_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vimux_mux4_2 0 0 ;
  SIZE 12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.415 1.995 11.815 2.12 ;
        RECT 10.415 2.12 10.795 2.205 ;
        RECT 10.635 1.96 11.815 1.995 ;
        RECT 10.635 2.205 10.795 3.28 ;
        RECT 11.145 0.5 11.305 1.96 ;
        RECT 11.655 2.12 11.815 3.28 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.655 1.995 4.77 2.205 ;
        RECT 4.77 0.84 4.93 1.1 ;
        RECT 4.77 1.96 4.93 2.6 ;
        RECT 4.93 0.89 5.11 1.05 ;
        RECT 4.93 1.96 4.945 2.205 ;
        RECT 4.945 1.96 5.025 2.12 ;
        RECT 5.025 1.6 5.11 2.12 ;
        RECT 5.11 0.89 5.185 2.12 ;
        RECT 5.185 0.89 5.27 1.76 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 1.995 3.985 2.205 ;
        RECT 3.75 0.84 3.91 1.995 ;
        RECT 3.75 2.205 3.91 2.6 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.73 0.84 2.89 2.6 ;
        RECT 2.89 1.575 3.025 1.785 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.37 0.89 1.53 2.55 ;
        RECT 1.53 0.89 1.71 1.05 ;
        RECT 1.53 2.39 1.71 2.55 ;
        RECT 1.71 0.84 1.87 1.1 ;
        RECT 1.71 2.34 1.815 2.6 ;
        RECT 1.815 2.34 1.87 2.665 ;
        RECT 1.87 2.375 2.025 2.665 ;
    END
  END A3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.155 0.625 1.36 ;
        RECT 0.335 1.36 0.645 1.365 ;
        RECT 0.385 1.365 0.645 1.52 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.055 1.995 7.235 2.205 ;
        RECT 7.235 1.83 7.395 2.55 ;
    END
  END S1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12 4 ;
        RECT 0.18 3.02 0.34 3.56 ;
        RECT 8.085 3.02 8.245 3.56 ;
        RECT 9.105 3.02 9.265 3.56 ;
        RECT 11.145 3.02 11.305 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12 0.22 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 8.085 0.84 8.245 1.96 ;
        RECT 8.085 1.96 8.925 2.12 ;
        RECT 8.765 1.6 9.01 1.76 ;
        RECT 8.765 1.76 8.925 1.96 ;
        RECT 8.85 0.76 9.265 0.92 ;
        RECT 8.85 0.92 9.01 1.6 ;
        RECT 9.105 0.22 9.265 0.76 ;
        RECT 10.635 0.22 10.795 0.76 ;
        RECT 11.655 0.22 11.815 0.76 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.69 0.5 0.85 0.92 ;
        RECT 0.69 2.34 0.85 2.6 ;
        RECT 0.85 0.76 0.945 0.92 ;
        RECT 0.85 2.39 1.03 2.55 ;
        RECT 0.945 0.76 1.03 2.12 ;
        RECT 1.03 0.44 1.105 2.55 ;
        RECT 1.105 0.44 1.19 0.92 ;
        RECT 1.105 1.83 1.19 2.55 ;
        RECT 1.19 0.44 1.41 0.6 ;
        RECT 2.22 0.44 5.695 0.6 ;
        RECT 2.22 0.6 2.38 2.6 ;
        RECT 4.26 0.84 4.42 2.86 ;
        RECT 4.26 2.86 6.715 3.02 ;
        RECT 5.535 0.6 5.695 2.6 ;
        RECT 6.045 0.44 8.585 0.6 ;
        RECT 6.045 0.6 6.205 2.6 ;
        RECT 6.555 0.84 6.715 2.86 ;
        RECT 7.015 3.18 7.235 3.34 ;
        RECT 7.065 1.23 7.225 1.49 ;
        RECT 7.225 1.28 7.575 1.44 ;
        RECT 7.235 3.07 7.395 3.34 ;
        RECT 7.395 3.07 7.575 3.23 ;
        RECT 7.575 0.84 7.735 2.6 ;
        RECT 7.575 3.02 7.735 3.28 ;
        RECT 8.425 0.6 8.585 1.57 ;
        RECT 9.615 0.5 9.775 0.92 ;
        RECT 9.615 2.34 9.775 2.6 ;
        RECT 9.775 0.76 9.87 0.92 ;
        RECT 9.775 2.39 9.955 2.55 ;
        RECT 9.87 0.76 9.955 2.12 ;
        RECT 9.955 0.76 10.03 2.55 ;
        RECT 10.03 1.88 10.115 2.55 ;
        RECT 10.115 1.88 10.165 2.04 ;
  END
END vimux_mux4_2

END LIBRARY
