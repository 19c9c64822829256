VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO slice_end
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN slice_end 0 0 ;
  SIZE 18.72 BY 4.32 ;
  SYMMETRY X Y ;
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.34 1.82 1.54 3.08 ;
        RECT 1.34 2.35 2.5 2.55 ;
        RECT 2.3 2.305 2.5 2.595 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.86 3.72 1.06 4.32 ;
        RECT 0.86 4.015 1.3 4.215 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.72 0.22 ;
        RECT 0.31 -0.22 0.47 1.94 ;
        RECT 2.305 -0.22 2.465 0.83 ;
        RECT 3.325 -0.22 3.485 0.83 ;
        RECT 18.25 -0.22 18.41 1.94 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.1 18.72 4.54 ;
        RECT 0.31 2.71 0.47 4.54 ;
        RECT 2.305 3.625 2.465 4.54 ;
        RECT 3.325 3.625 3.485 4.54 ;
        RECT 18.25 2.71 18.41 4.54 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.795 0.5 1.955 3.885 ;
      RECT 1.795 1.01 2.465 1.17 ;
      RECT 1.795 1.13 2.605 1.17 ;
      RECT 2.165 2.32 2.505 2.58 ;
      RECT 2.28 3.155 2.49 3.445 ;
      RECT 2.28 3.27 2.985 3.43 ;
      RECT 2.295 2.03 2.505 2.7 ;
      RECT 2.305 1.01 2.465 1.34 ;
      RECT 2.305 1.13 2.605 1.34 ;
      RECT 2.445 1.01 2.465 1.68 ;
      RECT 2.445 1.13 2.605 1.68 ;
      RECT 2.445 1.52 3.115 1.68 ;
      RECT 2.65 0.605 2.86 0.895 ;
      RECT 2.65 0.605 2.975 0.88 ;
      RECT 2.775 3.05 2.985 3.55 ;
      RECT 2.815 0.5 2.86 0.895 ;
      RECT 2.815 0.5 2.975 0.88 ;
      RECT 2.815 3.05 2.975 3.885 ;
      RECT 2.955 1.47 3.115 1.73 ;
    LAYER Via1 ;
      RECT 2.29 3.205 2.48 3.395 ;
      RECT 2.305 2.355 2.495 2.545 ;
      RECT 2.66 0.655 2.85 0.845 ;
      RECT 2.785 3.255 2.975 3.445 ;
    LAYER Metal2 ;
      RECT 1.775 0.99 1.975 3.57 ;
      RECT 1.775 0.99 2.5 1.19 ;
      RECT 1.775 0.99 2.855 1.02 ;
      RECT 1.775 3.37 2.485 3.57 ;
      RECT 2.285 3.155 2.485 3.57 ;
      RECT 2.3 0.82 2.5 1.19 ;
      RECT 2.3 0.82 2.855 1.02 ;
      RECT 2.3 2.085 2.5 2.81 ;
      RECT 2.655 0.605 2.855 1.02 ;
      RECT 2.78 2.99 2.98 4.125 ;
    LAYER Via2 ;
      RECT 0.865 3.885 1.055 4.075 ;
      RECT 2.305 2.355 2.495 2.545 ;
      RECT 2.785 3.885 2.975 4.075 ;
    LAYER Metal3 ;
      RECT 0.86 3.835 1.06 4.125 ;
      RECT 0.86 3.88 2.98 4.08 ;
      RECT 2.78 3.835 2.98 4.125 ;
  END
END slice_end

END LIBRARY
