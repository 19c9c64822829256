VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO oai21_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN oai21_x1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 1.45 1.165 2.12 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.495 1.45 0.655 2.04 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.515 1.45 1.675 2.12 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.86 2.575 2.07 2.865 ;
        RECT 1.885 0.6 2.045 2.575 ;
        RECT 1.885 2.865 2.045 3.14 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 1.375 2.3 1.535 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.865 0.22 1.025 0.93 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.33 2.575 0.54 2.865 ;
      RECT 0.355 0.6 0.495 1.1 ;
      RECT 0.355 2.3 0.515 2.575 ;
      RECT 0.355 2.865 0.515 3.14 ;
      RECT 0.495 0.6 0.515 1.11 ;
      RECT 0.495 1.11 1.235 1.27 ;
      RECT 0.515 0.94 0.655 1.11 ;
      RECT 1.235 0.94 1.395 1.27 ;
      RECT 1.375 0.6 1.535 0.94 ;
      RECT 1.395 0.94 1.535 1.15 ;
    LAYER Via1 ;
      RECT 0.34 2.625 0.53 2.815 ;
      RECT 1.87 2.625 2.06 2.815 ;
    LAYER Metal2 ;
      RECT 0.335 2.575 0.535 2.62 ;
      RECT 0.335 2.62 1.865 2.82 ;
      RECT 0.335 2.82 0.535 2.865 ;
      RECT 1.865 2.575 2.065 2.865 ;
  END
END oai21_x1

END LIBRARY
