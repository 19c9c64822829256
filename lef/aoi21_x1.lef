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
        RECT 0.495 1.57 0.655 2.29 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 1.57 1.165 2.29 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.515 1.57 1.675 2.29 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 0.6 0.515 0.93 ;
        RECT 0.355 0.93 0.515 1.1 ;
        RECT 0.515 0.77 1.005 0.93 ;
        RECT 1.005 0.77 1.165 1.11 ;
        RECT 1.005 1.11 1.885 1.27 ;
        RECT 1.885 0.6 2.045 3.14 ;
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
        RECT 1.375 0.22 1.535 0.93 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.355 2.47 1.375 2.63 ;
      RECT 0.355 2.63 0.515 3.14 ;
      RECT 0.515 2.63 0.655 2.97 ;
      RECT 1.375 2.47 1.535 3.14 ;
  END
END aoi21_x1

END LIBRARY
