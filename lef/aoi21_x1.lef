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
        RECT 0.725 0.43 1.165 1.57 ;
        RECT 0.88 0.43 1.04 1.95 ;
        RECT 0.88 0.43 1.165 1.61 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.235 1.83 1.52 2.09 ;
        RECT 1.36 1.79 1.52 2.29 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.515 1.31 1.675 1.61 ;
        RECT 1.515 1.36 2 1.61 ;
        RECT 1.84 1.36 2 1.95 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.33 0.535 0.54 0.825 ;
        RECT 0.355 0.535 0.515 2.04 ;
        RECT 0.355 1.79 0.56 2.04 ;
        RECT 0.355 1.88 0.655 2.04 ;
        RECT 0.4 0.535 0.515 2.29 ;
        RECT 0.4 1.79 0.56 2.29 ;
        RECT 0.4 1.88 0.655 2.29 ;
        RECT 0.4 2.13 1.04 2.29 ;
        RECT 0.855 2.13 1.04 2.695 ;
        RECT 0.855 2.405 1.065 2.695 ;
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
      RECT 1.375 2.47 1.535 3.375 ;
      RECT 1.86 0.535 2.07 0.825 ;
      RECT 1.86 2.575 2.07 2.865 ;
      RECT 1.885 0.535 2.045 1.1 ;
      RECT 1.885 2.3 2.045 3.14 ;
    LAYER Via1 ;
      RECT 0.34 0.585 0.53 0.775 ;
      RECT 0.34 3.135 0.53 3.325 ;
      RECT 0.865 2.455 1.055 2.645 ;
      RECT 1.36 3.135 1.55 3.325 ;
      RECT 1.87 0.585 2.06 0.775 ;
      RECT 1.87 2.625 2.06 2.815 ;
    LAYER Metal2 ;
      RECT 0.335 0.41 0.535 0.825 ;
      RECT 0.335 0.41 0.675 0.61 ;
      RECT 0.335 0.41 2.065 0.44 ;
      RECT 0.335 3.085 0.535 3.375 ;
      RECT 0.335 3.13 1.555 3.33 ;
      RECT 0.475 0.24 0.535 0.825 ;
      RECT 0.475 0.24 0.675 0.61 ;
      RECT 0.475 0.24 2.065 0.44 ;
      RECT 0.86 2.405 1.06 2.82 ;
      RECT 0.86 2.62 2.065 2.82 ;
      RECT 1.355 3.085 1.555 3.375 ;
      RECT 1.865 0.24 2.065 0.825 ;
      RECT 1.865 2.575 2.065 2.865 ;
  END
END aoi21_x1

END LIBRARY
