VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO carry_direct_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN carry_direct_x1 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1.36 0.56 1.95 ;
        RECT 0.4 1.4 0.635 1.95 ;
        RECT 0.475 1.36 0.56 2.29 ;
        RECT 0.475 1.4 0.635 2.29 ;
        RECT 0.475 2.13 0.75 2.29 ;
        RECT 0.59 1.4 0.635 2.46 ;
        RECT 0.59 2.13 0.75 2.46 ;
        RECT 0.59 2.3 3.07 2.46 ;
        RECT 2.005 1.83 2.165 2.46 ;
        RECT 2.91 1.83 3.07 2.46 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.28 1.04 1.78 ;
        RECT 0.88 1.36 1.145 1.78 ;
        RECT 0.88 1.45 3.44 1.61 ;
        RECT 0.985 1.28 1.04 2 ;
        RECT 0.985 1.36 1.145 2 ;
        RECT 2.63 1.31 2.79 1.61 ;
        RECT 3.28 0.77 3.44 1.61 ;
        RECT 3.28 0.77 4.09 0.93 ;
        RECT 3.93 0.43 4.09 0.93 ;
        RECT 3.93 0.43 4.83 0.59 ;
        RECT 4.67 0.43 4.83 1.1 ;
        RECT 4.67 0.94 4.97 1.1 ;
        RECT 4.81 0.43 4.83 1.52 ;
        RECT 4.81 0.94 4.97 1.52 ;
        RECT 4.81 1.31 5.11 1.52 ;
        RECT 4.95 0.94 4.97 1.57 ;
        RECT 4.95 1.31 5.11 1.57 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.76 1.45 3.92 2.04 ;
        RECT 3.76 1.57 4.09 1.83 ;
        RECT 3.76 1.62 4.6 1.78 ;
        RECT 4.44 1.57 4.6 1.83 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.16 1.79 6.5 2.29 ;
        RECT 6.34 0.55 6.5 3.14 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 0.73 2.81 0.89 4 ;
        RECT 2.77 2.64 2.93 4 ;
        RECT 5.83 2.47 5.99 3.14 ;
        RECT 5.83 2.81 6.13 3.14 ;
        RECT 5.97 2.47 5.99 4 ;
        RECT 5.97 2.81 6.13 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0.73 -0.22 0.89 0.81 ;
        RECT 2.77 -0.22 2.93 1.1 ;
        RECT 5.83 -0.22 5.99 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.195 3.085 0.405 3.375 ;
      RECT 0.22 0.55 0.545 0.81 ;
      RECT 0.22 2.81 0.38 3.375 ;
      RECT 0.335 0.535 0.545 0.825 ;
      RECT 1.215 2.745 1.425 3.035 ;
      RECT 1.24 0.55 1.4 0.93 ;
      RECT 1.24 0.77 1.52 0.93 ;
      RECT 1.24 0.875 1.545 0.93 ;
      RECT 1.24 2.64 1.4 3.19 ;
      RECT 1.335 0.55 1.4 1.165 ;
      RECT 1.335 0.77 1.52 1.165 ;
      RECT 1.335 0.875 1.545 1.165 ;
      RECT 1.75 0.55 1.91 1.1 ;
      RECT 1.75 0.6 2 1.1 ;
      RECT 1.75 0.94 2.445 1.1 ;
      RECT 1.75 2.64 1.91 3.19 ;
      RECT 1.75 2.745 2.165 3.14 ;
      RECT 1.75 2.745 2.19 3.035 ;
      RECT 2.235 0.875 2.445 1.165 ;
      RECT 3.255 2.065 3.465 2.355 ;
      RECT 3.255 2.065 3.58 2.29 ;
      RECT 3.42 1.83 3.465 2.355 ;
      RECT 3.42 1.83 3.58 2.29 ;
      RECT 4.135 2.575 4.46 2.865 ;
      RECT 4.135 2.575 4.83 2.63 ;
      RECT 4.16 2.47 4.46 2.865 ;
      RECT 4.16 2.47 4.83 2.63 ;
      RECT 4.275 0.875 4.485 1.165 ;
      RECT 4.3 0.77 4.46 1.27 ;
      RECT 4.3 2.3 4.46 3.14 ;
      RECT 4.67 2.3 4.83 2.63 ;
      RECT 4.67 2.3 4.97 2.46 ;
      RECT 4.785 1.815 4.995 2.105 ;
      RECT 4.81 1.815 4.83 2.63 ;
      RECT 4.81 1.815 4.97 2.46 ;
      RECT 5.435 0.535 5.645 0.825 ;
      RECT 5.435 3.085 5.645 3.375 ;
      RECT 5.46 0.535 5.62 3.375 ;
      RECT 5.805 1.295 6.015 1.585 ;
      RECT 5.805 1.31 6.13 1.57 ;
    LAYER Via1 ;
      RECT 0.205 3.135 0.395 3.325 ;
      RECT 0.345 0.585 0.535 0.775 ;
      RECT 1.225 2.795 1.415 2.985 ;
      RECT 1.345 0.925 1.535 1.115 ;
      RECT 1.99 2.795 2.18 2.985 ;
      RECT 2.245 0.925 2.435 1.115 ;
      RECT 3.265 2.115 3.455 2.305 ;
      RECT 4.145 2.625 4.335 2.815 ;
      RECT 4.285 0.925 4.475 1.115 ;
      RECT 4.795 1.865 4.985 2.055 ;
      RECT 5.445 0.585 5.635 0.775 ;
      RECT 5.445 3.135 5.635 3.325 ;
      RECT 5.815 1.345 6.005 1.535 ;
    LAYER Metal2 ;
      RECT 0.2 3.085 0.4 3.5 ;
      RECT 0.2 3.3 2.695 3.5 ;
      RECT 0.2 3.3 5.64 3.33 ;
      RECT 0.34 0.535 0.54 0.825 ;
      RECT 0.34 0.535 0.77 0.78 ;
      RECT 0.34 0.535 5.64 0.61 ;
      RECT 0.57 0.41 0.77 0.78 ;
      RECT 0.57 0.41 5.64 0.61 ;
      RECT 0.965 2.11 1.165 2.99 ;
      RECT 0.965 2.11 3.46 2.31 ;
      RECT 0.965 2.745 1.42 2.99 ;
      RECT 1.22 2.745 1.42 3.035 ;
      RECT 1.34 0.875 1.54 1.165 ;
      RECT 1.34 0.92 2.02 1.12 ;
      RECT 1.73 1.43 1.93 2.31 ;
      RECT 1.73 1.43 2.02 1.63 ;
      RECT 1.82 0.92 1.93 2.31 ;
      RECT 1.82 0.92 2.02 1.63 ;
      RECT 1.985 2.62 2.185 3.035 ;
      RECT 1.985 2.62 4.34 2.82 ;
      RECT 2.24 0.875 2.44 1.165 ;
      RECT 2.24 0.92 4.99 1.12 ;
      RECT 2.24 1.09 5.87 1.12 ;
      RECT 2.495 3.13 2.695 3.5 ;
      RECT 2.495 3.13 5.64 3.33 ;
      RECT 3.26 2.065 3.46 2.355 ;
      RECT 4.14 2.575 4.34 2.865 ;
      RECT 4.28 0.875 4.48 1.165 ;
      RECT 4.79 0.92 4.99 2.105 ;
      RECT 4.79 1.09 5.87 1.29 ;
      RECT 5.44 0.41 5.64 0.825 ;
      RECT 5.44 3.085 5.64 3.375 ;
      RECT 5.67 1.09 5.87 1.54 ;
      RECT 5.67 1.295 6.01 1.54 ;
      RECT 5.81 1.09 5.87 1.585 ;
      RECT 5.81 1.295 6.01 1.585 ;
  END
END carry_direct_x1

END LIBRARY
