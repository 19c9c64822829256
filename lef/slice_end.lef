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
        RECT 1.34 1.31 1.54 2.57 ;
        RECT 1.34 1.84 2.5 2.04 ;
        RECT 2.3 1.795 2.5 2.085 ;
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
        RECT 0.31 -0.22 0.47 1.985 ;
        RECT 2.335 -0.22 2.495 1.34 ;
        RECT 18.25 -0.22 18.41 1.985 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.1 18.72 4.54 ;
        RECT 0.31 2.76 0.47 4.54 ;
        RECT 2.335 3.39 2.495 4.54 ;
        RECT 18.25 2.76 18.41 4.54 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.795 0.5 1.955 3.885 ;
      RECT 1.795 3.05 2.495 3.21 ;
      RECT 1.795 3.05 2.635 3.11 ;
      RECT 2.165 1.81 2.505 2.07 ;
      RECT 2.295 1.64 2.505 2.19 ;
      RECT 2.335 2.9 2.495 3.21 ;
      RECT 2.335 2.9 2.635 3.11 ;
      RECT 2.475 2.85 2.495 3.21 ;
      RECT 2.475 2.85 2.635 3.11 ;
      RECT 2.775 2.03 3.005 2.7 ;
      RECT 2.845 0.5 3.005 3.835 ;
    LAYER Via1 ;
      RECT 2.305 1.845 2.495 2.035 ;
      RECT 2.785 2.38 2.975 2.57 ;
    LAYER Metal2 ;
      RECT 2.3 1.575 2.5 2.3 ;
      RECT 2.78 2.115 2.98 4.125 ;
    LAYER Via2 ;
      RECT 0.865 3.885 1.055 4.075 ;
      RECT 2.305 1.845 2.495 2.035 ;
      RECT 2.785 3.885 2.975 4.075 ;
    LAYER Metal3 ;
      RECT 0.86 3.835 1.06 4.125 ;
      RECT 0.86 3.88 2.98 4.08 ;
      RECT 2.78 3.835 2.98 4.125 ;
  END
END slice_end

END LIBRARY
