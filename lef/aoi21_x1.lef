VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO aoi21_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN aoi21_x1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1.79 0.56 2.29 ;
        RECT 0.4 1.83 0.655 2.09 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.235 1.57 1.52 1.83 ;
        RECT 1.36 1.45 1.52 2.04 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.745 1.57 2 1.83 ;
        RECT 1.84 1.45 2 2.04 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.33 0.705 0.54 0.995 ;
        RECT 0.355 0.6 0.515 1.44 ;
        RECT 0.355 1.28 1.04 1.44 ;
        RECT 0.855 2.405 1.065 2.695 ;
        RECT 0.865 1.28 1.025 2.695 ;
        RECT 0.865 1.28 1.04 1.78 ;
        RECT 0.865 2.13 1.04 2.695 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 0.865 2.93 1.025 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 1.375 -0.22 1.535 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.33 3.085 0.54 3.375 ;
      RECT 0.355 2.47 0.515 3.375 ;
      RECT 1.35 3.085 1.56 3.375 ;
      RECT 1.375 2.3 1.535 3.375 ;
      RECT 1.86 0.705 2.07 0.995 ;
      RECT 1.86 2.575 2.07 2.865 ;
      RECT 1.885 0.6 2.045 1.1 ;
      RECT 1.885 2.3 2.045 3.14 ;
    LAYER Via1 ;
      RECT 0.34 0.755 0.53 0.945 ;
      RECT 0.34 3.135 0.53 3.325 ;
      RECT 0.865 2.455 1.055 2.645 ;
      RECT 1.36 3.135 1.55 3.325 ;
      RECT 1.87 0.755 2.06 0.945 ;
      RECT 1.87 2.625 2.06 2.815 ;
    LAYER Metal2 ;
      RECT 0.335 0.705 0.535 0.995 ;
      RECT 0.335 0.75 2.065 0.95 ;
      RECT 0.335 3.085 0.535 3.375 ;
      RECT 0.335 3.13 1.555 3.33 ;
      RECT 0.86 2.405 1.06 2.82 ;
      RECT 0.86 2.62 2.065 2.82 ;
      RECT 1.355 3.085 1.555 3.375 ;
      RECT 1.865 0.705 2.065 0.995 ;
      RECT 1.865 2.575 2.065 2.865 ;
  END
END aoi21_x1

END LIBRARY
