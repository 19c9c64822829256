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
        RECT 1.005 1.57 1.165 2.29 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.495 1.57 0.655 2.29 ;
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
        RECT 0.355 2.47 1.885 2.63 ;
        RECT 0.355 2.63 0.77 2.8 ;
        RECT 0.355 2.8 0.515 3.14 ;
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
        RECT 1.375 2.81 1.535 3.56 ;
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
      RECT 0.355 0.6 0.495 1.1 ;
      RECT 0.495 0.6 0.515 1.11 ;
      RECT 0.495 1.11 1.375 1.27 ;
      RECT 0.515 0.77 0.655 1.11 ;
      RECT 1.375 0.6 1.535 1.27 ;
  END
END oai21_x1

END LIBRARY
