VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fa_slice_m
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN fa_slice_m 0 0 ;
  SIZE 18.72 BY 4.32 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.34 1.31 1.54 2.57 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.82 1.435 2.02 2.695 ;
        RECT 1.82 1.965 7.78 2.165 ;
        RECT 1.82 1.965 9.94 2.05 ;
        RECT 2.78 1.92 2.98 2.21 ;
        RECT 7.58 1.85 7.78 2.165 ;
        RECT 7.58 1.85 9.94 2.05 ;
        RECT 8.54 1.805 8.74 2.095 ;
        RECT 9.74 1.805 9.94 2.095 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.86 0 1.06 0.6 ;
        RECT 0.86 0.325 1.3 0.525 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.3 0.29 2.5 1.55 ;
        RECT 2.3 0.29 2.74 1.02 ;
        RECT 2.3 0.29 10.42 0.34 ;
        RECT 2.3 0.31 17.86 0.34 ;
        RECT 2.54 0.14 2.74 1.02 ;
        RECT 2.54 0.14 10.42 0.34 ;
        RECT 10.22 0.14 10.42 0.51 ;
        RECT 10.22 0.31 17.86 0.51 ;
        RECT 17.66 0.265 17.86 0.555 ;
    END
  END S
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
        RECT 0.31 -0.22 0.47 2.005 ;
        RECT 2.695 -0.22 2.855 1.51 ;
        RECT 5.785 -0.22 5.945 1.51 ;
        RECT 7.57 -0.22 7.73 0.66 ;
        RECT 9.1 -0.22 9.26 1.51 ;
        RECT 12.46 -0.22 12.62 0.66 ;
        RECT 14.245 -0.22 14.405 1.51 ;
        RECT 17.305 -0.22 17.465 1.51 ;
        RECT 18.25 -0.22 18.41 2.005 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.1 18.72 4.54 ;
        RECT 0.31 2.775 0.47 4.54 ;
        RECT 2.695 3.22 2.855 4.54 ;
        RECT 5.785 3.22 5.945 4.54 ;
        RECT 7.57 3.56 7.73 4.54 ;
        RECT 9.1 3.56 9.26 4.54 ;
        RECT 14.245 3.22 14.405 4.54 ;
        RECT 17.305 3.22 17.465 4.54 ;
        RECT 18.25 2.775 18.41 4.54 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.65 0.435 1.86 0.725 ;
      RECT 1.65 3.495 1.86 3.785 ;
      RECT 1.675 0.4 1.835 1.51 ;
      RECT 1.675 3.22 1.835 3.92 ;
      RECT 1.815 1.69 2.025 2.19 ;
      RECT 1.815 1.69 2.09 2.02 ;
      RECT 1.815 1.69 2.995 1.85 ;
      RECT 2.555 2.69 2.985 2.95 ;
      RECT 2.555 2.88 3.44 2.95 ;
      RECT 2.775 2.54 2.985 3.04 ;
      RECT 2.775 2.88 3.44 3.04 ;
      RECT 2.775 2.985 3.465 3.04 ;
      RECT 2.835 1.69 2.995 2.24 ;
      RECT 3.255 1.86 3.465 2.36 ;
      RECT 3.255 1.98 3.505 2.24 ;
      RECT 3.255 2.88 3.44 3.275 ;
      RECT 3.255 2.985 3.465 3.275 ;
      RECT 3.735 2.03 3.945 2.7 ;
      RECT 3.735 2.03 4.015 2.58 ;
      RECT 3.83 1.285 4.04 1.575 ;
      RECT 3.855 1.285 3.945 2.7 ;
      RECT 3.855 1.285 4.015 2.58 ;
      RECT 4.2 0.435 4.41 0.725 ;
      RECT 4.2 1.795 4.41 2.085 ;
      RECT 4.2 3.495 4.41 3.785 ;
      RECT 4.225 0.4 4.385 3.92 ;
      RECT 4.57 1.285 4.78 1.575 ;
      RECT 4.595 1.285 4.755 2.08 ;
      RECT 4.85 2.985 5.06 3.275 ;
      RECT 4.875 2.69 5.035 3.275 ;
      RECT 5.385 2.32 5.545 2.87 ;
      RECT 5.385 2.37 5.865 2.87 ;
      RECT 5.655 2.37 5.865 2.9 ;
      RECT 5.785 2.03 6.115 2.19 ;
      RECT 5.785 2.03 6.14 2.085 ;
      RECT 5.93 1.795 6.115 2.19 ;
      RECT 5.93 1.795 6.14 2.085 ;
      RECT 6.135 2.54 6.485 3.04 ;
      RECT 6.325 0.4 6.485 3.92 ;
      RECT 7.035 3.495 7.245 3.785 ;
      RECT 7.06 0.4 7.22 1.51 ;
      RECT 7.06 0.45 7.36 1 ;
      RECT 7.06 0.84 7.59 1 ;
      RECT 7.06 3.22 7.22 3.92 ;
      RECT 7.095 1.69 7.305 2.19 ;
      RECT 7.095 1.82 7.36 2.08 ;
      RECT 7.43 0.84 7.59 1.51 ;
      RECT 7.43 1.35 7.76 1.51 ;
      RECT 7.575 2.03 7.87 2.7 ;
      RECT 7.575 2.985 7.785 3.275 ;
      RECT 7.575 2.985 7.87 3.21 ;
      RECT 7.6 1.35 7.76 1.68 ;
      RECT 7.6 1.52 7.87 1.68 ;
      RECT 7.71 1.35 7.76 3.275 ;
      RECT 7.71 1.52 7.785 3.275 ;
      RECT 7.71 1.52 7.87 3.21 ;
      RECT 7.94 0.45 8.24 1.34 ;
      RECT 7.94 3.39 8.24 3.87 ;
      RECT 8.055 2.54 8.265 3.04 ;
      RECT 8.08 0.4 8.24 3.92 ;
      RECT 8.535 2.37 8.745 2.9 ;
      RECT 8.535 2.66 8.89 2.9 ;
      RECT 8.59 0.4 8.75 1.51 ;
      RECT 8.59 0.45 8.89 1.51 ;
      RECT 8.59 3.22 8.75 3.92 ;
      RECT 8.59 3.22 8.89 3.87 ;
      RECT 8.59 3.22 9.26 3.38 ;
      RECT 8.73 0.4 8.75 1.85 ;
      RECT 8.73 0.45 8.89 1.85 ;
      RECT 8.73 1.69 9.005 1.85 ;
      RECT 8.73 2.37 8.745 2.92 ;
      RECT 8.73 2.66 8.89 2.92 ;
      RECT 8.845 0.45 8.89 2.19 ;
      RECT 8.845 1.69 9.005 2.19 ;
      RECT 8.845 1.86 9.225 2.19 ;
      RECT 8.845 2.03 9.26 2.19 ;
      RECT 9.015 1.86 9.225 2.36 ;
      RECT 9.015 2.03 9.26 2.36 ;
      RECT 9.1 1.86 9.225 3.38 ;
      RECT 9.1 2.03 9.26 3.38 ;
      RECT 9.885 3.325 10.095 3.615 ;
      RECT 9.91 3.325 10.07 3.92 ;
      RECT 9.975 1.52 10.185 2.19 ;
      RECT 9.975 1.52 10.21 2.07 ;
      RECT 10.05 0.84 10.185 2.19 ;
      RECT 10.05 0.84 10.21 2.07 ;
      RECT 10.05 0.84 11.345 1 ;
      RECT 10.395 1.275 10.605 1.565 ;
      RECT 10.42 1.275 10.58 3.92 ;
      RECT 10.42 2.88 10.665 3.38 ;
      RECT 10.79 1.81 10.95 2.07 ;
      RECT 10.79 1.86 11.74 2.02 ;
      RECT 10.93 3.56 11.09 3.92 ;
      RECT 10.93 3.56 11.23 3.87 ;
      RECT 10.935 2.37 11.145 3.04 ;
      RECT 10.935 2.71 11.23 3.04 ;
      RECT 10.96 0.5 11.345 1 ;
      RECT 11.07 2.37 11.09 3.92 ;
      RECT 11.07 2.37 11.145 3.87 ;
      RECT 11.07 2.71 11.23 3.87 ;
      RECT 11.185 0.5 11.345 1.55 ;
      RECT 11.415 1.86 11.625 2.53 ;
      RECT 11.415 1.86 11.74 2.36 ;
      RECT 11.44 3.56 11.6 3.92 ;
      RECT 11.44 3.56 11.74 3.87 ;
      RECT 11.58 1.81 11.625 2.53 ;
      RECT 11.58 1.81 11.74 2.36 ;
      RECT 11.58 2.88 11.6 3.92 ;
      RECT 11.58 2.88 11.74 3.87 ;
      RECT 11.58 2.88 12.105 3.21 ;
      RECT 11.58 2.88 12.76 3.04 ;
      RECT 11.67 1.115 11.88 1.405 ;
      RECT 11.695 0.45 11.855 1.405 ;
      RECT 11.695 0.45 12.11 0.66 ;
      RECT 11.895 2.54 12.105 3.21 ;
      RECT 11.95 0.4 12.11 0.66 ;
      RECT 11.95 3.56 12.11 3.92 ;
      RECT 11.95 3.71 13.13 3.87 ;
      RECT 11.95 3.71 13.155 3.815 ;
      RECT 12.09 0.84 12.25 1.55 ;
      RECT 12.09 0.84 13.13 1 ;
      RECT 12.435 1.275 12.645 1.565 ;
      RECT 12.46 1.275 12.62 3.04 ;
      RECT 12.46 2.83 12.76 3.04 ;
      RECT 12.6 1.275 12.62 3.09 ;
      RECT 12.6 2.83 12.76 3.09 ;
      RECT 12.855 1.86 13.065 2.53 ;
      RECT 12.855 2.2 13.13 2.53 ;
      RECT 12.945 0.435 13.13 1 ;
      RECT 12.945 0.435 13.155 0.725 ;
      RECT 12.945 3.525 13.13 3.87 ;
      RECT 12.945 3.525 13.155 3.815 ;
      RECT 12.97 0.4 13.13 1 ;
      RECT 12.97 1.86 13.065 3.87 ;
      RECT 12.97 2.2 13.13 3.87 ;
      RECT 13.71 0.435 13.92 0.725 ;
      RECT 13.71 3.495 13.92 3.785 ;
      RECT 13.71 3.495 14.035 3.55 ;
      RECT 13.735 0.4 13.895 3.92 ;
      RECT 13.735 2.88 13.92 3.785 ;
      RECT 13.735 2.88 14.035 3.55 ;
      RECT 13.735 2.88 14.545 3.04 ;
      RECT 14.105 1.98 14.505 2.24 ;
      RECT 14.295 1.86 14.505 2.36 ;
      RECT 14.385 2.69 14.545 3.04 ;
      RECT 14.73 0.91 14.94 1.2 ;
      RECT 14.755 0.4 14.915 3.92 ;
      RECT 14.755 3.71 15.425 3.87 ;
      RECT 15.24 0.435 15.45 0.725 ;
      RECT 15.255 2.03 15.465 2.7 ;
      RECT 15.255 2.32 15.565 2.58 ;
      RECT 15.265 0.4 15.425 1.51 ;
      RECT 15.265 3.22 15.425 3.92 ;
      RECT 15.75 1.795 15.96 2.085 ;
      RECT 15.775 0.4 15.935 3.92 ;
      RECT 16.145 2.32 16.305 2.87 ;
      RECT 16.145 2.37 16.425 2.87 ;
      RECT 16.215 2.32 16.305 2.9 ;
      RECT 16.215 2.37 16.425 2.9 ;
      RECT 16.26 0.91 16.47 1.2 ;
      RECT 16.26 3.495 16.47 3.785 ;
      RECT 16.285 0.4 16.445 1.51 ;
      RECT 16.285 3.22 16.445 3.92 ;
      RECT 16.695 2.54 16.955 3.04 ;
      RECT 16.795 0.4 16.955 3.92 ;
      RECT 17.14 1.795 17.35 2.085 ;
      RECT 17.165 1.795 17.325 2.36 ;
    LAYER Via1 ;
      RECT 1.66 0.485 1.85 0.675 ;
      RECT 1.66 3.545 1.85 3.735 ;
      RECT 1.825 1.845 2.015 2.035 ;
      RECT 2.785 2.695 2.975 2.885 ;
      RECT 3.265 1.97 3.455 2.16 ;
      RECT 3.265 3.035 3.455 3.225 ;
      RECT 3.745 2.185 3.935 2.375 ;
      RECT 3.84 1.335 4.03 1.525 ;
      RECT 4.21 0.485 4.4 0.675 ;
      RECT 4.21 1.845 4.4 2.035 ;
      RECT 4.21 3.545 4.4 3.735 ;
      RECT 4.58 1.335 4.77 1.525 ;
      RECT 4.86 3.035 5.05 3.225 ;
      RECT 5.665 2.525 5.855 2.715 ;
      RECT 5.94 1.845 6.13 2.035 ;
      RECT 6.145 2.695 6.335 2.885 ;
      RECT 7.045 3.545 7.235 3.735 ;
      RECT 7.105 1.845 7.295 2.035 ;
      RECT 7.585 2.38 7.775 2.57 ;
      RECT 7.585 3.035 7.775 3.225 ;
      RECT 8.065 2.725 8.255 2.915 ;
      RECT 8.545 2.525 8.735 2.715 ;
      RECT 9.025 1.97 9.215 2.16 ;
      RECT 9.895 3.375 10.085 3.565 ;
      RECT 9.985 1.855 10.175 2.045 ;
      RECT 10.405 1.325 10.595 1.515 ;
      RECT 10.465 3.035 10.655 3.225 ;
      RECT 10.945 2.525 11.135 2.715 ;
      RECT 11.425 2.185 11.615 2.375 ;
      RECT 11.68 1.165 11.87 1.355 ;
      RECT 11.905 2.695 12.095 2.885 ;
      RECT 12.445 1.325 12.635 1.515 ;
      RECT 12.865 1.97 13.055 2.16 ;
      RECT 12.955 0.485 13.145 0.675 ;
      RECT 12.955 3.575 13.145 3.765 ;
      RECT 13.72 0.485 13.91 0.675 ;
      RECT 13.72 3.545 13.91 3.735 ;
      RECT 14.305 2.015 14.495 2.205 ;
      RECT 14.74 0.96 14.93 1.15 ;
      RECT 15.25 0.485 15.44 0.675 ;
      RECT 15.265 2.185 15.455 2.375 ;
      RECT 15.76 1.845 15.95 2.035 ;
      RECT 16.225 2.525 16.415 2.715 ;
      RECT 16.27 0.96 16.46 1.15 ;
      RECT 16.27 3.545 16.46 3.735 ;
      RECT 16.705 2.725 16.895 2.915 ;
      RECT 17.15 1.845 17.34 2.035 ;
    LAYER Metal2 ;
      RECT 0.38 0.28 0.58 3.615 ;
      RECT 1.34 1.795 1.54 2.085 ;
      RECT 1.34 1.84 2.02 2.04 ;
      RECT 1.655 0.435 1.855 0.725 ;
      RECT 1.655 0.48 4.405 0.68 ;
      RECT 1.655 3.495 1.855 3.785 ;
      RECT 1.655 3.54 4.405 3.74 ;
      RECT 1.82 0.955 2.02 2.3 ;
      RECT 1.82 0.955 3.22 1.155 ;
      RECT 2.78 1.92 2.98 3.15 ;
      RECT 3.02 0.91 3.22 1.2 ;
      RECT 3.26 1.455 3.46 2.43 ;
      RECT 3.26 2.985 3.46 3.275 ;
      RECT 3.26 3.03 5.055 3.23 ;
      RECT 3.74 1.915 3.94 2.64 ;
      RECT 3.74 2.35 4.42 2.55 ;
      RECT 3.835 1.285 4.035 1.575 ;
      RECT 3.835 1.33 4.775 1.53 ;
      RECT 4.205 0.435 4.405 0.725 ;
      RECT 4.205 1.795 4.405 2.085 ;
      RECT 4.205 1.84 6.135 2.04 ;
      RECT 4.205 3.495 4.405 3.785 ;
      RECT 4.22 2.35 4.42 2.765 ;
      RECT 4.575 1.285 4.775 1.575 ;
      RECT 4.855 2.985 5.055 3.275 ;
      RECT 5.66 2.475 5.86 3.2 ;
      RECT 5.935 1.795 6.135 2.085 ;
      RECT 6.14 2.425 6.34 3.15 ;
      RECT 6.14 2.52 6.82 2.72 ;
      RECT 6.62 2.52 6.82 4.125 ;
      RECT 7.04 3.495 7.24 3.785 ;
      RECT 7.04 3.54 7.78 3.74 ;
      RECT 7.1 0.605 7.3 2.3 ;
      RECT 7.58 1.5 7.78 2.765 ;
      RECT 7.58 1.5 8.26 1.7 ;
      RECT 7.58 2.985 7.78 3.74 ;
      RECT 8.06 1.285 8.26 1.7 ;
      RECT 8.06 2.33 8.26 3.18 ;
      RECT 8.54 1.805 8.74 2.98 ;
      RECT 9.02 0.775 9.22 3.105 ;
      RECT 9.74 1.805 10.18 2.095 ;
      RECT 9.89 3.325 10.09 3.615 ;
      RECT 9.89 3.37 10.23 3.615 ;
      RECT 9.89 3.57 10.345 3.615 ;
      RECT 9.98 1.585 10.18 2.31 ;
      RECT 10.03 3.325 10.09 3.77 ;
      RECT 10.03 3.37 10.23 3.77 ;
      RECT 10.03 3.57 10.345 3.77 ;
      RECT 10.03 3.69 10.46 3.77 ;
      RECT 10.03 3.71 11.48 3.77 ;
      RECT 10.145 3.37 10.23 3.89 ;
      RECT 10.145 3.57 10.345 3.89 ;
      RECT 10.145 3.71 11.48 3.89 ;
      RECT 10.145 3.88 13.15 3.89 ;
      RECT 10.26 3.57 10.345 3.91 ;
      RECT 10.26 3.69 10.46 3.91 ;
      RECT 10.26 3.71 11.48 3.91 ;
      RECT 10.26 3.88 12.385 3.91 ;
      RECT 10.4 0.82 10.6 1.565 ;
      RECT 10.4 0.82 11.14 1.02 ;
      RECT 10.46 1.805 10.66 3.275 ;
      RECT 10.94 0.48 11.14 1.02 ;
      RECT 10.94 0.48 13.15 0.68 ;
      RECT 10.94 2.255 11.14 2.98 ;
      RECT 11.28 3.71 11.48 4.08 ;
      RECT 11.28 3.88 12.385 4.08 ;
      RECT 11.42 1.915 11.62 3.105 ;
      RECT 11.675 1.115 11.875 1.405 ;
      RECT 11.675 1.16 12.64 1.36 ;
      RECT 11.9 2.425 12.1 3.15 ;
      RECT 12.185 3.69 12.385 4.08 ;
      RECT 12.185 3.69 13.15 3.89 ;
      RECT 12.44 1.16 12.64 1.565 ;
      RECT 12.86 1.705 13.06 2.43 ;
      RECT 12.86 1.705 13.3 2.165 ;
      RECT 12.95 0.435 13.15 0.725 ;
      RECT 12.95 3.525 13.15 3.89 ;
      RECT 13.1 1.115 13.3 2.165 ;
      RECT 13.715 0.435 13.915 0.725 ;
      RECT 13.715 0.48 15.445 0.68 ;
      RECT 13.715 3.495 13.915 3.785 ;
      RECT 13.715 3.54 16.465 3.74 ;
      RECT 14.3 1.745 14.5 2.47 ;
      RECT 14.3 2.01 14.98 2.21 ;
      RECT 14.735 0.91 14.935 1.2 ;
      RECT 14.735 0.955 16.465 1.155 ;
      RECT 14.78 2.01 14.98 3.23 ;
      RECT 14.78 2.985 15.22 3.23 ;
      RECT 15.02 2.985 15.22 3.275 ;
      RECT 15.245 0.435 15.445 0.725 ;
      RECT 15.26 1.805 15.46 2.64 ;
      RECT 15.755 1.795 15.955 2.085 ;
      RECT 15.755 1.84 17.345 2.04 ;
      RECT 16.22 2.255 16.42 2.98 ;
      RECT 16.265 0.91 16.465 1.2 ;
      RECT 16.265 3.495 16.465 3.785 ;
      RECT 16.7 2.35 16.9 3.18 ;
      RECT 16.7 2.35 17.86 2.55 ;
      RECT 17.145 1.795 17.345 2.085 ;
      RECT 17.66 0.265 17.86 2.55 ;
    LAYER Via2 ;
      RECT 0.385 0.33 0.575 0.52 ;
      RECT 0.385 3.375 0.575 3.565 ;
      RECT 0.865 0.33 1.055 0.52 ;
      RECT 0.865 3.885 1.055 4.075 ;
      RECT 1.345 1.845 1.535 2.035 ;
      RECT 2.785 1.97 2.975 2.16 ;
      RECT 3.025 0.96 3.215 1.15 ;
      RECT 3.265 1.505 3.455 1.695 ;
      RECT 4.225 2.525 4.415 2.715 ;
      RECT 5.665 2.695 5.855 2.885 ;
      RECT 6.625 3.885 6.815 4.075 ;
      RECT 7.105 0.655 7.295 0.845 ;
      RECT 7.585 2.525 7.775 2.715 ;
      RECT 8.065 1.335 8.255 1.525 ;
      RECT 8.065 2.38 8.255 2.57 ;
      RECT 8.545 1.855 8.735 2.045 ;
      RECT 9.025 0.825 9.215 1.015 ;
      RECT 9.025 2.865 9.215 3.055 ;
      RECT 9.745 1.855 9.935 2.045 ;
      RECT 10.465 1.855 10.655 2.045 ;
      RECT 10.945 2.38 11.135 2.57 ;
      RECT 11.425 2.865 11.615 3.055 ;
      RECT 11.905 2.525 12.095 2.715 ;
      RECT 13.105 1.165 13.295 1.355 ;
      RECT 15.025 3.035 15.215 3.225 ;
      RECT 15.265 1.855 15.455 2.045 ;
      RECT 16.225 2.525 16.415 2.715 ;
      RECT 17.665 0.315 17.855 0.505 ;
    LAYER Metal3 ;
      RECT 0.38 0.28 0.58 0.57 ;
      RECT 0.38 0.325 1.06 0.525 ;
      RECT 0.38 3.325 0.58 3.615 ;
      RECT 0.38 3.37 11.62 3.57 ;
      RECT 0.86 0.28 1.06 0.57 ;
      RECT 0.86 3.835 1.06 4.125 ;
      RECT 0.86 3.88 6.1 4.08 ;
      RECT 0.86 4.015 6.82 4.08 ;
      RECT 3.02 0.65 3.22 1.2 ;
      RECT 3.02 0.65 7.3 0.85 ;
      RECT 3.26 1.455 3.46 1.745 ;
      RECT 3.26 1.5 7.3 1.7 ;
      RECT 3.26 1.5 7.54 1.53 ;
      RECT 4.22 2.475 4.42 3.57 ;
      RECT 5.66 2.645 5.86 2.935 ;
      RECT 5.66 2.645 6.1 2.89 ;
      RECT 5.66 2.645 7.78 2.72 ;
      RECT 5.9 2.52 6.1 2.89 ;
      RECT 5.9 2.52 7.78 2.72 ;
      RECT 5.9 3.88 6.1 4.215 ;
      RECT 5.9 4.015 6.82 4.215 ;
      RECT 6.62 3.835 6.82 4.215 ;
      RECT 7.1 0.605 7.3 0.895 ;
      RECT 7.1 1.33 7.3 1.7 ;
      RECT 7.1 1.33 7.54 1.53 ;
      RECT 7.1 1.33 7.78 1.36 ;
      RECT 7.34 1.16 7.54 1.53 ;
      RECT 7.34 1.16 7.78 1.36 ;
      RECT 7.58 0.82 7.78 1.36 ;
      RECT 7.58 0.82 9.22 1.02 ;
      RECT 7.58 2.475 7.78 2.765 ;
      RECT 8.06 1.285 8.26 1.575 ;
      RECT 8.06 1.33 9.94 1.53 ;
      RECT 8.06 1.33 13.3 1.36 ;
      RECT 8.06 2.33 8.26 2.62 ;
      RECT 8.06 2.375 11.14 2.575 ;
      RECT 9.02 0.775 9.22 1.065 ;
      RECT 9.02 2.815 9.22 3.105 ;
      RECT 9.02 2.86 11.62 3.06 ;
      RECT 9.74 1.16 9.94 1.53 ;
      RECT 9.74 1.16 13.3 1.36 ;
      RECT 10.46 1.805 10.66 2.095 ;
      RECT 10.46 1.85 15.46 2.05 ;
      RECT 10.94 2.33 11.14 2.62 ;
      RECT 11.42 2.815 11.62 3.105 ;
      RECT 11.42 3.37 11.62 3.89 ;
      RECT 11.42 3.69 12.34 3.89 ;
      RECT 11.42 3.88 14.74 3.89 ;
      RECT 11.9 2.475 12.1 2.765 ;
      RECT 11.9 2.52 16.42 2.72 ;
      RECT 12.14 3.69 12.34 4.08 ;
      RECT 12.14 3.88 14.74 4.08 ;
      RECT 13.1 1.115 13.3 1.405 ;
      RECT 14.54 3.605 14.74 4.08 ;
      RECT 14.54 3.605 15.22 3.805 ;
      RECT 15.02 2.985 15.22 3.805 ;
      RECT 15.26 1.805 15.46 2.095 ;
      RECT 16.22 2.475 16.42 2.765 ;
  END
END fa_slice_m

END LIBRARY
