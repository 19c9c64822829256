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
        RECT 1.235 1.83 1.52 2.09 ;
        RECT 1.36 1.79 1.52 2.29 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1.45 0.56 2.04 ;
        RECT 0.4 1.57 0.655 1.83 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.745 1.83 2 2.09 ;
        RECT 1.84 1.79 2 2.29 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 2.25 0.515 3.14 ;
        RECT 0.355 2.3 1.025 2.46 ;
        RECT 0.84 2.3 1.025 2.865 ;
        RECT 0.84 2.575 1.05 2.865 ;
        RECT 0.865 1.62 1.025 2.865 ;
        RECT 0.865 1.62 1.04 1.78 ;
        RECT 0.88 1.11 1.025 2.865 ;
        RECT 0.88 1.11 1.04 1.78 ;
        RECT 0.88 1.11 1.905 1.27 ;
        RECT 1.745 0.6 1.905 1.27 ;
        RECT 1.745 0.6 2.045 1.1 ;
        RECT 1.885 0.55 1.905 1.27 ;
        RECT 1.885 0.55 2.045 1.1 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 1.375 2.47 1.535 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.61 -0.22 0.77 0.59 ;
        RECT 0.61 0.43 0.885 0.59 ;
        RECT 0.61 0.55 1.025 0.59 ;
        RECT 0.725 -0.22 0.77 0.76 ;
        RECT 0.725 0.43 0.885 0.76 ;
        RECT 0.725 0.55 1.025 0.76 ;
        RECT 0.865 0.43 0.885 0.93 ;
        RECT 0.865 0.55 1.025 0.93 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.33 0.875 0.54 1.165 ;
      RECT 0.355 0.77 0.515 1.27 ;
      RECT 1.21 0.535 1.535 0.825 ;
      RECT 1.235 0.43 1.535 0.825 ;
      RECT 1.375 0.43 1.535 0.93 ;
      RECT 1.86 2.575 2.07 2.865 ;
      RECT 1.885 2.47 2.045 3.14 ;
    LAYER Via1 ;
      RECT 0.34 0.925 0.53 1.115 ;
      RECT 0.85 2.625 1.04 2.815 ;
      RECT 1.22 0.585 1.41 0.775 ;
      RECT 1.87 2.625 2.06 2.815 ;
    LAYER Metal2 ;
      RECT 0.335 0.875 0.535 1.165 ;
      RECT 0.335 0.875 0.58 1.12 ;
      RECT 0.38 0.58 0.535 1.165 ;
      RECT 0.38 0.58 0.58 1.12 ;
      RECT 0.38 0.58 0.79 0.78 ;
      RECT 0.38 0.58 1.415 0.61 ;
      RECT 0.59 0.41 0.79 0.78 ;
      RECT 0.59 0.41 1.415 0.61 ;
      RECT 0.845 2.575 1.045 2.865 ;
      RECT 0.845 2.62 2.065 2.82 ;
      RECT 1.215 0.41 1.415 0.825 ;
      RECT 1.865 2.575 2.065 2.865 ;
  END
END oai21_x1

END LIBRARY
