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
        RECT 0.495 1.36 0.655 1.95 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 1.62 1.28 2.29 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.63 1.45 1.79 2.04 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.33 0.705 0.54 0.995 ;
        RECT 0.355 0.6 0.515 0.705 ;
        RECT 0.355 0.995 0.515 1.1 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 0.865 2.81 1.025 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 1.375 0.22 1.535 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.355 2.3 0.515 2.63 ;
      RECT 0.355 2.63 0.515 3.14 ;
      RECT 0.515 2.47 1.235 2.63 ;
      RECT 1.235 2.47 1.375 2.8 ;
      RECT 1.375 2.47 1.535 3.14 ;
      RECT 1.72 2.235 1.93 2.525 ;
      RECT 1.745 2.525 1.93 2.63 ;
      RECT 1.86 0.705 2.07 0.995 ;
      RECT 1.885 0.6 2.045 0.705 ;
      RECT 1.885 0.995 2.045 1.1 ;
      RECT 1.885 2.63 2.045 3.14 ;
      RECT 1.93 2.3 2.045 2.63 ;
    LAYER Via1 ;
      RECT 0.34 0.755 0.53 0.945 ;
      RECT 1.73 2.285 1.92 2.475 ;
      RECT 1.87 0.755 2.06 0.945 ;
    LAYER Metal2 ;
      RECT 0.335 0.705 0.535 0.75 ;
      RECT 0.335 0.75 1.865 0.95 ;
      RECT 0.335 0.95 0.535 2.14 ;
      RECT 0.535 1.94 1.725 2.14 ;
      RECT 1.725 1.94 1.925 2.525 ;
      RECT 1.865 0.705 2.065 0.995 ;
  END
END aoi21_x1

END LIBRARY
