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
        RECT 2.095 1.555 2.305 1.845 ;
        RECT 2.12 1.28 2.77 1.44 ;
        RECT 2.12 1.44 2.305 1.555 ;
        RECT 2.77 1.28 2.93 1.52 ;
        RECT 2.91 1.52 3.07 1.57 ;
        RECT 2.93 1.31 3.07 1.52 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.49 2.065 2.7 2.355 ;
        RECT 2.515 1.79 2.675 2.065 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.93 1.45 4.44 1.61 ;
        RECT 3.93 1.61 4.09 2.04 ;
        RECT 4.44 1.4 4.6 1.66 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.34 0.6 6.5 3.14 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 0.73 2.81 0.89 3.56 ;
        RECT 2.77 2.64 2.93 3.56 ;
        RECT 5.83 2.93 5.99 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0.73 0.22 0.89 0.81 ;
        RECT 2.77 0.22 2.93 1.1 ;
        RECT 5.83 0.22 5.99 0.81 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.22 0.55 0.38 2.13 ;
      RECT 0.22 2.13 0.52 2.29 ;
      RECT 0.22 2.81 0.52 3.085 ;
      RECT 0.22 3.085 0.545 3.19 ;
      RECT 0.335 3.19 0.545 3.375 ;
      RECT 0.36 2.29 0.52 2.81 ;
      RECT 0.38 0.6 0.52 1.1 ;
      RECT 0.565 1.385 0.775 1.675 ;
      RECT 0.59 1.28 0.75 1.385 ;
      RECT 0.59 1.675 0.75 1.78 ;
      RECT 0.96 2.065 1.1 2.355 ;
      RECT 0.985 1.45 1.1 2.065 ;
      RECT 1.075 0.535 1.285 0.825 ;
      RECT 1.1 1.4 1.145 2.065 ;
      RECT 1.1 2.065 1.17 2.355 ;
      RECT 1.145 1.4 1.26 1.66 ;
      RECT 1.24 2.81 1.4 3.15 ;
      RECT 1.24 3.15 1.89 3.31 ;
      RECT 1.285 0.55 1.4 0.81 ;
      RECT 1.725 1.045 1.935 1.335 ;
      RECT 1.75 0.6 1.91 1.045 ;
      RECT 1.75 1.335 1.91 2.8 ;
      RECT 1.89 2.98 2.095 3.14 ;
      RECT 1.89 3.14 2.05 3.31 ;
      RECT 2.095 2.575 2.305 2.865 ;
      RECT 2.095 2.865 2.28 3.14 ;
      RECT 3.115 2.575 3.325 2.865 ;
      RECT 3.14 2.3 3.325 2.575 ;
      RECT 3.325 2.3 3.58 2.46 ;
      RECT 3.395 0.535 3.605 0.825 ;
      RECT 3.42 0.825 3.58 2.3 ;
      RECT 4.275 0.875 4.485 1.165 ;
      RECT 4.275 2.575 4.485 2.865 ;
      RECT 4.3 0.6 4.46 0.875 ;
      RECT 4.3 2.3 4.46 2.575 ;
      RECT 4.3 2.865 4.46 3.14 ;
      RECT 4.925 2.065 5.135 2.355 ;
      RECT 4.95 1.83 5.11 2.065 ;
      RECT 5.435 3.085 5.645 3.375 ;
      RECT 5.46 1.83 5.62 3.085 ;
      RECT 5.945 1.045 6.155 1.335 ;
      RECT 5.945 2.405 6.155 2.695 ;
      RECT 5.97 1.335 6.13 2.405 ;
    LAYER Via1 ;
      RECT 0.345 3.135 0.535 3.325 ;
      RECT 0.575 1.435 0.765 1.625 ;
      RECT 0.97 2.115 1.16 2.305 ;
      RECT 1.085 0.585 1.275 0.775 ;
      RECT 1.735 1.095 1.925 1.285 ;
      RECT 2.105 1.605 2.295 1.795 ;
      RECT 2.105 2.625 2.295 2.815 ;
      RECT 2.5 2.115 2.69 2.305 ;
      RECT 3.125 2.625 3.315 2.815 ;
      RECT 3.405 0.585 3.595 0.775 ;
      RECT 4.285 0.925 4.475 1.115 ;
      RECT 4.285 2.625 4.475 2.815 ;
      RECT 4.935 2.115 5.125 2.305 ;
      RECT 5.445 3.135 5.635 3.325 ;
      RECT 5.955 1.095 6.145 1.285 ;
      RECT 5.955 2.455 6.145 2.645 ;
    LAYER Metal2 ;
      RECT 0.34 3.085 0.54 3.13 ;
      RECT 0.34 3.13 5.44 3.33 ;
      RECT 0.34 3.33 0.54 3.375 ;
      RECT 0.57 1.385 0.77 1.6 ;
      RECT 0.57 1.6 2.1 1.63 ;
      RECT 0.57 1.63 0.77 1.675 ;
      RECT 0.77 1.43 1.42 1.6 ;
      RECT 0.965 2.065 1.165 2.11 ;
      RECT 0.965 2.11 4.93 2.31 ;
      RECT 0.965 2.31 1.165 2.355 ;
      RECT 1.08 0.41 3.4 0.61 ;
      RECT 1.08 0.61 1.28 0.825 ;
      RECT 1.22 1.63 2.1 1.8 ;
      RECT 1.73 1.045 1.93 1.09 ;
      RECT 1.73 1.09 5.67 1.12 ;
      RECT 1.73 1.12 4.48 1.165 ;
      RECT 1.73 1.165 1.93 1.335 ;
      RECT 1.93 1.165 4.34 1.29 ;
      RECT 2.1 1.555 2.3 1.63 ;
      RECT 2.1 1.63 2.3 1.845 ;
      RECT 2.1 2.575 2.3 2.62 ;
      RECT 2.1 2.62 3.12 2.82 ;
      RECT 2.1 2.82 2.3 2.865 ;
      RECT 2.495 2.065 2.695 2.11 ;
      RECT 2.495 2.31 2.695 2.355 ;
      RECT 3.12 2.575 3.32 2.865 ;
      RECT 3.4 0.41 3.6 0.825 ;
      RECT 4.14 0.92 5.87 1.045 ;
      RECT 4.14 1.045 6.15 1.09 ;
      RECT 4.28 0.875 4.48 0.92 ;
      RECT 4.28 2.575 4.48 2.62 ;
      RECT 4.28 2.62 5.95 2.65 ;
      RECT 4.28 2.65 4.48 2.865 ;
      RECT 4.48 2.65 5.64 2.82 ;
      RECT 4.93 2.065 5.13 2.355 ;
      RECT 5.44 2.45 5.95 2.62 ;
      RECT 5.44 3.085 5.64 3.375 ;
      RECT 5.67 1.09 5.95 1.29 ;
      RECT 5.95 1.09 6.15 1.335 ;
      RECT 5.95 2.405 6.15 2.62 ;
      RECT 5.95 2.62 6.15 2.695 ;
  END
END carry_direct_x1

END LIBRARY
