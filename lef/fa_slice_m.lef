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
        RECT 1.34 1.795 1.78 2.085 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.82 2.33 2.02 3.59 ;
        RECT 1.82 2.86 2.98 3.06 ;
        RECT 2.78 2.815 2.98 3.105 ;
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
        RECT 2.3 0.615 2.5 1.875 ;
        RECT 2.3 0.99 2.74 1.345 ;
        RECT 2.3 0.99 14.74 1.19 ;
        RECT 14.54 0.99 14.74 1.53 ;
        RECT 14.54 1.33 16.9 1.53 ;
        RECT 16.7 1.285 16.9 1.575 ;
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
        RECT 0.31 -0.22 0.47 1.985 ;
        RECT 2.725 -0.22 2.885 1.34 ;
        RECT 5.785 -0.22 5.945 0.71 ;
        RECT 7.57 0.5 7.73 0.88 ;
        RECT 7.57 0.5 7.87 0.83 ;
        RECT 7.71 -0.22 7.73 0.88 ;
        RECT 7.71 -0.22 7.87 0.83 ;
        RECT 9.1 -0.22 9.26 0.83 ;
        RECT 12.46 -0.22 12.62 0.66 ;
        RECT 12.46 -0.22 12.76 0.61 ;
        RECT 14.245 -0.22 14.405 0.83 ;
        RECT 17.305 -0.22 17.465 0.71 ;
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
        RECT 2.725 3.39 2.885 4.54 ;
        RECT 5.785 3.49 5.945 4.54 ;
        RECT 7.43 3.73 7.59 4.54 ;
        RECT 7.43 3.73 7.73 3.89 ;
        RECT 7.57 3.6 7.59 4.54 ;
        RECT 7.57 3.6 7.73 3.89 ;
        RECT 9.1 3.6 9.26 4.54 ;
        RECT 14.245 3.6 14.405 4.54 ;
        RECT 17.305 3.39 17.465 4.54 ;
        RECT 18.25 2.76 18.41 4.54 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.68 0.945 1.89 1.235 ;
      RECT 1.705 0.5 1.865 3.72 ;
      RECT 2.075 1.69 2.235 2.41 ;
      RECT 2.075 1.69 2.505 2.02 ;
      RECT 2.215 1.52 2.235 2.41 ;
      RECT 2.215 1.52 2.505 2.02 ;
      RECT 2.215 1.52 3.025 1.68 ;
      RECT 2.47 2.71 2.985 3.21 ;
      RECT 2.47 3.05 3.255 3.21 ;
      RECT 2.585 2.66 2.985 3.21 ;
      RECT 2.775 2.37 2.985 3.21 ;
      RECT 2.865 1.52 3.025 1.85 ;
      RECT 3.07 3.495 3.28 3.785 ;
      RECT 3.095 3.05 3.255 3.785 ;
      RECT 3.255 1.69 3.465 2.36 ;
      RECT 3.255 1.98 3.535 2.24 ;
      RECT 3.735 2.2 3.945 2.87 ;
      RECT 3.735 2.49 4.045 2.75 ;
      RECT 3.735 2.54 4.555 2.7 ;
      RECT 4.23 0.945 4.44 1.235 ;
      RECT 4.255 0.5 4.415 1.34 ;
      RECT 4.255 3.34 4.415 3.72 ;
      RECT 4.255 3.34 4.555 3.55 ;
      RECT 4.37 2.985 4.415 3.72 ;
      RECT 4.37 2.985 4.555 3.55 ;
      RECT 4.37 2.985 4.58 3.275 ;
      RECT 4.395 2.49 4.555 2.75 ;
      RECT 4.88 3.495 5.09 3.785 ;
      RECT 4.905 2.85 5.065 3.785 ;
      RECT 5.175 1.86 5.385 2.53 ;
      RECT 5.175 2.15 5.575 2.41 ;
      RECT 5.655 0.945 5.865 1.235 ;
      RECT 5.655 2.985 5.865 3.275 ;
      RECT 5.655 2.985 5.945 3.21 ;
      RECT 5.68 0.945 5.84 1.68 ;
      RECT 5.68 1.52 5.945 1.68 ;
      RECT 5.68 1.59 6.085 1.68 ;
      RECT 5.785 0.945 5.84 3.275 ;
      RECT 5.785 1.52 5.865 3.275 ;
      RECT 5.785 1.52 5.945 3.21 ;
      RECT 5.785 1.59 6.085 1.85 ;
      RECT 6.135 2.71 6.455 3.21 ;
      RECT 6.295 0.5 6.455 3.72 ;
      RECT 7.06 0.45 7.22 0.83 ;
      RECT 7.06 0.5 7.36 0.83 ;
      RECT 7.06 0.605 7.385 0.83 ;
      RECT 7.06 3.39 7.22 3.86 ;
      RECT 7.06 3.39 7.305 3.55 ;
      RECT 7.095 1.69 7.305 2.36 ;
      RECT 7.095 1.98 7.36 2.24 ;
      RECT 7.095 2.88 7.22 3.86 ;
      RECT 7.095 2.88 7.305 3.55 ;
      RECT 7.095 2.88 7.36 3.38 ;
      RECT 7.175 0.45 7.22 0.895 ;
      RECT 7.175 0.5 7.36 0.895 ;
      RECT 7.175 0.605 7.385 0.895 ;
      RECT 7.2 2.54 7.22 3.86 ;
      RECT 7.2 2.54 7.305 3.55 ;
      RECT 7.2 2.54 7.36 3.38 ;
      RECT 7.2 2.54 7.73 2.7 ;
      RECT 7.545 1.285 7.755 1.575 ;
      RECT 7.57 1.285 7.73 2.7 ;
      RECT 7.57 1.81 7.87 2.07 ;
      RECT 7.94 2.54 8.1 3.81 ;
      RECT 7.94 2.54 8.265 2.87 ;
      RECT 7.94 3.6 8.24 3.81 ;
      RECT 8.055 2.2 8.1 3.81 ;
      RECT 8.055 2.2 8.265 2.87 ;
      RECT 8.08 0.5 8.1 3.86 ;
      RECT 8.08 0.5 8.24 2.87 ;
      RECT 8.08 3.6 8.24 3.86 ;
      RECT 8.59 0.45 8.75 2.19 ;
      RECT 8.59 0.5 8.89 1 ;
      RECT 8.59 2.03 9.005 2.19 ;
      RECT 8.59 3.6 8.75 3.86 ;
      RECT 8.59 3.6 8.89 3.81 ;
      RECT 8.73 3.22 8.75 3.86 ;
      RECT 8.73 3.22 8.89 3.81 ;
      RECT 8.73 3.22 9.005 3.38 ;
      RECT 8.845 2.03 8.89 3.81 ;
      RECT 8.845 2.03 9.005 3.38 ;
      RECT 8.845 2.2 9.225 2.87 ;
      RECT 8.96 1.3 9.225 1.56 ;
      RECT 9.015 1.16 9.225 1.68 ;
      RECT 9.91 3.6 10.235 3.86 ;
      RECT 9.975 1.86 10.185 2.53 ;
      RECT 9.975 1.86 10.21 2.41 ;
      RECT 9.975 1.86 10.325 2.02 ;
      RECT 10.025 3.585 10.235 3.875 ;
      RECT 10.165 0.82 10.185 2.53 ;
      RECT 10.165 0.82 10.21 2.41 ;
      RECT 10.165 0.82 10.325 2.02 ;
      RECT 10.165 0.82 10.44 0.98 ;
      RECT 10.28 0.5 10.325 2.02 ;
      RECT 10.28 0.5 10.44 0.98 ;
      RECT 10.28 0.5 11.345 0.66 ;
      RECT 10.42 3.22 10.58 3.86 ;
      RECT 10.42 3.22 10.665 3.55 ;
      RECT 10.42 3.22 10.72 3.38 ;
      RECT 10.455 2.88 10.58 3.86 ;
      RECT 10.455 2.88 10.72 3.38 ;
      RECT 10.56 1.64 10.72 1.9 ;
      RECT 10.56 1.69 11.145 1.85 ;
      RECT 10.56 2.37 10.58 3.86 ;
      RECT 10.56 2.37 10.665 3.55 ;
      RECT 10.56 2.37 10.72 3.38 ;
      RECT 10.56 2.37 12.25 2.53 ;
      RECT 10.93 3.22 11.09 3.86 ;
      RECT 10.93 3.22 11.145 3.55 ;
      RECT 10.935 1.35 11.145 2.02 ;
      RECT 10.935 1.86 11.74 2.02 ;
      RECT 10.935 2.88 11.09 3.86 ;
      RECT 10.935 2.88 11.145 3.55 ;
      RECT 11.185 0.5 11.345 1.03 ;
      RECT 11.415 2.88 11.625 3.55 ;
      RECT 11.415 3.22 12.76 3.38 ;
      RECT 11.44 2.88 11.6 3.86 ;
      RECT 11.555 1.285 11.765 1.575 ;
      RECT 11.58 0.45 11.74 1.575 ;
      RECT 11.58 0.45 12.11 0.61 ;
      RECT 11.58 1.81 11.74 2.07 ;
      RECT 11.95 0.4 12.11 0.66 ;
      RECT 11.95 3.6 12.275 3.86 ;
      RECT 12.065 0.945 12.275 1.235 ;
      RECT 12.065 3.585 12.275 3.875 ;
      RECT 12.09 0.945 12.25 2.58 ;
      RECT 12.18 2.815 12.39 3.38 ;
      RECT 12.6 3.17 12.76 3.43 ;
      RECT 12.855 2.2 13.065 2.87 ;
      RECT 12.855 2.54 13.13 2.87 ;
      RECT 12.945 0.605 13.155 0.895 ;
      RECT 12.945 3.585 13.155 3.875 ;
      RECT 12.97 0.4 13.13 0.895 ;
      RECT 12.97 2.2 13.065 3.875 ;
      RECT 12.97 2.54 13.13 3.875 ;
      RECT 13.71 0.775 13.92 1.065 ;
      RECT 13.735 0.5 13.895 3.86 ;
      RECT 13.735 3.05 14.035 3.55 ;
      RECT 13.735 3.05 14.57 3.21 ;
      RECT 14.105 1.81 14.505 2.07 ;
      RECT 14.295 1.64 14.505 2.19 ;
      RECT 14.36 2.985 14.57 3.275 ;
      RECT 14.385 2.85 14.545 3.275 ;
      RECT 14.73 1.285 14.94 1.575 ;
      RECT 14.755 0.5 14.915 3.86 ;
      RECT 14.755 3.65 15.425 3.81 ;
      RECT 15.24 0.775 15.45 1.065 ;
      RECT 15.255 1.86 15.465 2.53 ;
      RECT 15.255 2.15 15.565 2.41 ;
      RECT 15.265 0.5 15.425 1.065 ;
      RECT 15.265 3.6 15.425 3.86 ;
      RECT 15.75 0.795 15.96 1.085 ;
      RECT 15.775 0.5 15.935 3.86 ;
      RECT 16.145 2.15 16.425 2.41 ;
      RECT 16.215 1.86 16.425 2.53 ;
      RECT 16.26 1.285 16.47 1.575 ;
      RECT 16.26 2.985 16.47 3.275 ;
      RECT 16.285 0.5 16.445 1.575 ;
      RECT 16.285 2.985 16.445 3.86 ;
      RECT 16.695 2.71 16.955 3.21 ;
      RECT 16.795 0.5 16.955 3.81 ;
      RECT 17.14 0.945 17.35 1.235 ;
      RECT 17.165 0.945 17.325 1.85 ;
    LAYER Via1 ;
      RECT 1.69 0.995 1.88 1.185 ;
      RECT 2.305 1.675 2.495 1.865 ;
      RECT 2.785 2.525 2.975 2.715 ;
      RECT 3.08 3.545 3.27 3.735 ;
      RECT 3.265 1.845 3.455 2.035 ;
      RECT 3.745 2.525 3.935 2.715 ;
      RECT 4.24 0.995 4.43 1.185 ;
      RECT 4.38 3.035 4.57 3.225 ;
      RECT 4.89 3.545 5.08 3.735 ;
      RECT 5.185 2.185 5.375 2.375 ;
      RECT 5.665 0.995 5.855 1.185 ;
      RECT 5.665 3.035 5.855 3.225 ;
      RECT 6.145 2.885 6.335 3.075 ;
      RECT 7.105 2.015 7.295 2.205 ;
      RECT 7.105 3.035 7.295 3.225 ;
      RECT 7.185 0.655 7.375 0.845 ;
      RECT 7.555 1.335 7.745 1.525 ;
      RECT 8.065 2.38 8.255 2.57 ;
      RECT 9.025 1.335 9.215 1.525 ;
      RECT 9.025 2.355 9.215 2.545 ;
      RECT 9.985 1.97 10.175 2.16 ;
      RECT 10.035 3.635 10.225 3.825 ;
      RECT 10.465 3.2 10.655 3.39 ;
      RECT 10.945 1.505 11.135 1.695 ;
      RECT 10.945 3.035 11.135 3.225 ;
      RECT 11.425 3.2 11.615 3.39 ;
      RECT 11.565 1.335 11.755 1.525 ;
      RECT 12.075 0.995 12.265 1.185 ;
      RECT 12.075 3.635 12.265 3.825 ;
      RECT 12.19 2.865 12.38 3.055 ;
      RECT 12.865 2.525 13.055 2.715 ;
      RECT 12.955 0.655 13.145 0.845 ;
      RECT 12.955 3.635 13.145 3.825 ;
      RECT 13.72 0.825 13.91 1.015 ;
      RECT 14.305 1.845 14.495 2.035 ;
      RECT 14.37 3.035 14.56 3.225 ;
      RECT 14.74 1.335 14.93 1.525 ;
      RECT 15.25 0.825 15.44 1.015 ;
      RECT 15.265 1.97 15.455 2.16 ;
      RECT 15.76 0.845 15.95 1.035 ;
      RECT 16.225 2.185 16.415 2.375 ;
      RECT 16.27 1.335 16.46 1.525 ;
      RECT 16.27 3.035 16.46 3.225 ;
      RECT 16.705 2.865 16.895 3.055 ;
      RECT 17.15 0.995 17.34 1.185 ;
    LAYER Metal2 ;
      RECT 0.86 0.945 1.06 3.4 ;
      RECT 0.86 3.2 1.54 3.4 ;
      RECT 0.86 3.37 2.5 3.4 ;
      RECT 1.34 3.2 1.54 3.57 ;
      RECT 1.34 3.37 2.5 3.57 ;
      RECT 1.58 1.67 1.78 2.085 ;
      RECT 1.58 1.67 2.5 1.87 ;
      RECT 1.685 0.945 1.885 1.235 ;
      RECT 1.685 0.99 5.86 1.19 ;
      RECT 2.3 1.405 2.5 2.425 ;
      RECT 2.3 3.325 2.5 3.615 ;
      RECT 2.78 1.625 2.98 3.105 ;
      RECT 3.075 3.495 3.275 3.785 ;
      RECT 3.075 3.54 5.085 3.74 ;
      RECT 3.26 1.575 3.46 2.3 ;
      RECT 3.26 1.84 4.9 2.04 ;
      RECT 3.74 2.255 3.94 2.98 ;
      RECT 4.235 0.945 4.435 1.235 ;
      RECT 4.375 2.985 4.575 3.275 ;
      RECT 4.375 3.03 5.86 3.23 ;
      RECT 4.7 1.5 4.9 2.04 ;
      RECT 4.7 1.5 6.34 1.7 ;
      RECT 4.885 3.495 5.085 3.785 ;
      RECT 5.18 1.915 5.38 2.64 ;
      RECT 5.18 2.18 6.82 2.38 ;
      RECT 5.42 3.495 5.62 4.215 ;
      RECT 5.42 4.015 6.34 4.215 ;
      RECT 5.42 4.015 6.58 4.125 ;
      RECT 5.66 0.945 5.86 1.235 ;
      RECT 5.66 2.985 5.86 3.275 ;
      RECT 6.14 0.28 6.34 1.7 ;
      RECT 6.14 2.615 6.34 3.44 ;
      RECT 6.14 3.88 6.34 4.215 ;
      RECT 6.14 3.88 6.58 4.125 ;
      RECT 6.38 3.835 6.58 4.125 ;
      RECT 6.62 2.18 6.82 3.23 ;
      RECT 6.62 3.03 7.3 3.23 ;
      RECT 6.62 3.195 7.54 3.23 ;
      RECT 7.1 1.745 7.3 2.47 ;
      RECT 7.1 2.01 7.78 2.21 ;
      RECT 7.1 2.77 7.3 3.495 ;
      RECT 7.1 3.195 7.54 3.495 ;
      RECT 7.18 0.605 7.38 0.895 ;
      RECT 7.18 0.65 7.89 0.85 ;
      RECT 7.18 0.82 8.005 0.85 ;
      RECT 7.34 3.195 7.54 3.615 ;
      RECT 7.55 1.285 7.75 1.575 ;
      RECT 7.55 1.285 7.89 1.53 ;
      RECT 7.55 1.285 8.005 1.34 ;
      RECT 7.58 2.01 7.78 2.765 ;
      RECT 7.69 0.65 7.75 1.575 ;
      RECT 7.69 0.65 7.89 1.53 ;
      RECT 7.69 0.82 8.005 1.34 ;
      RECT 8.06 2.115 8.26 3.125 ;
      RECT 9.02 1.065 9.22 1.79 ;
      RECT 9.02 1.33 9.46 1.79 ;
      RECT 9.02 1.67 9.7 1.79 ;
      RECT 9.02 2.085 9.22 2.81 ;
      RECT 9.02 2.305 9.46 2.595 ;
      RECT 9.26 1.33 9.46 1.87 ;
      RECT 9.26 1.67 9.7 1.87 ;
      RECT 9.26 1.84 10.18 1.87 ;
      RECT 9.5 1.67 9.7 2.085 ;
      RECT 9.5 1.84 10.18 2.04 ;
      RECT 9.98 1.705 10.18 2.43 ;
      RECT 10.03 3.585 10.23 4.08 ;
      RECT 10.03 3.88 13.06 4.08 ;
      RECT 10.46 1.625 10.66 3.66 ;
      RECT 10.94 0.28 11.14 2.425 ;
      RECT 10.94 2.77 11.14 3.495 ;
      RECT 11.42 2.815 11.62 3.66 ;
      RECT 11.56 1.285 11.76 2.38 ;
      RECT 11.56 2.18 11.875 2.38 ;
      RECT 11.56 2.35 12.385 2.38 ;
      RECT 11.675 1.285 11.76 2.55 ;
      RECT 11.675 2.18 11.875 2.55 ;
      RECT 11.675 2.35 12.385 2.55 ;
      RECT 12.07 0.945 12.27 1.235 ;
      RECT 12.07 0.945 12.385 1.19 ;
      RECT 12.07 0.945 12.5 1.02 ;
      RECT 12.07 3.585 12.27 4.08 ;
      RECT 12.185 0.82 12.27 1.235 ;
      RECT 12.185 0.82 12.385 1.19 ;
      RECT 12.185 0.82 12.5 1.02 ;
      RECT 12.185 0.82 13.15 0.85 ;
      RECT 12.185 2.35 12.385 3.105 ;
      RECT 12.3 0.65 12.385 1.19 ;
      RECT 12.3 0.65 12.5 1.02 ;
      RECT 12.3 0.65 13.15 0.85 ;
      RECT 12.86 2.255 13.06 3.275 ;
      RECT 12.86 3.63 13.06 4.08 ;
      RECT 12.86 3.63 13.15 3.875 ;
      RECT 12.95 0.605 13.15 0.895 ;
      RECT 12.95 3.585 13.06 4.08 ;
      RECT 12.95 3.585 13.15 3.875 ;
      RECT 13.715 0.775 13.915 1.065 ;
      RECT 13.715 0.82 15.445 1.02 ;
      RECT 13.82 1.84 14.02 4.125 ;
      RECT 13.82 1.84 14.5 2.04 ;
      RECT 14.3 1.575 14.5 2.3 ;
      RECT 14.365 2.985 14.565 3.275 ;
      RECT 14.365 3.03 16.465 3.23 ;
      RECT 14.735 1.285 14.935 1.575 ;
      RECT 14.735 1.33 16.465 1.53 ;
      RECT 14.995 1.965 15.72 2.165 ;
      RECT 15.245 0.775 15.445 1.065 ;
      RECT 15.26 1.795 15.46 2.21 ;
      RECT 15.755 0.795 15.955 1.085 ;
      RECT 15.755 0.84 17.345 1.04 ;
      RECT 16.22 1.915 16.42 2.765 ;
      RECT 16.265 1.285 16.465 1.575 ;
      RECT 16.265 2.985 16.465 3.275 ;
      RECT 16.7 1.285 16.9 3.32 ;
      RECT 17.145 0.84 17.345 1.235 ;
    LAYER Via2 ;
      RECT 0.865 0.33 1.055 0.52 ;
      RECT 0.865 0.995 1.055 1.185 ;
      RECT 0.865 3.885 1.055 4.075 ;
      RECT 1.585 1.845 1.775 2.035 ;
      RECT 2.305 2.185 2.495 2.375 ;
      RECT 2.305 3.375 2.495 3.565 ;
      RECT 2.785 1.675 2.975 1.865 ;
      RECT 2.785 2.865 2.975 3.055 ;
      RECT 3.745 2.695 3.935 2.885 ;
      RECT 5.425 3.545 5.615 3.735 ;
      RECT 6.145 0.33 6.335 0.52 ;
      RECT 6.145 3.2 6.335 3.39 ;
      RECT 6.385 3.885 6.575 4.075 ;
      RECT 7.345 3.375 7.535 3.565 ;
      RECT 7.585 2.525 7.775 2.715 ;
      RECT 8.065 2.885 8.255 3.075 ;
      RECT 9.265 2.355 9.455 2.545 ;
      RECT 9.505 1.845 9.695 2.035 ;
      RECT 10.465 1.675 10.655 1.865 ;
      RECT 10.945 0.33 11.135 0.52 ;
      RECT 10.945 2.185 11.135 2.375 ;
      RECT 10.945 2.885 11.135 3.075 ;
      RECT 11.425 2.865 11.615 3.055 ;
      RECT 12.865 3.035 13.055 3.225 ;
      RECT 13.825 3.885 14.015 4.075 ;
      RECT 15.265 1.845 15.455 2.035 ;
      RECT 16.225 2.525 16.415 2.715 ;
      RECT 16.705 1.335 16.895 1.525 ;
    LAYER Metal3 ;
      RECT 0.86 0.28 1.06 1.235 ;
      RECT 0.86 3.835 1.06 4.125 ;
      RECT 0.86 3.88 5.14 4.08 ;
      RECT 0.86 4.015 6.1 4.08 ;
      RECT 2.3 2.135 2.5 2.425 ;
      RECT 2.3 2.18 4.42 2.38 ;
      RECT 2.3 3.325 2.5 3.615 ;
      RECT 2.3 3.37 5.62 3.57 ;
      RECT 2.78 1.625 2.98 1.915 ;
      RECT 2.78 1.67 4.9 1.87 ;
      RECT 2.78 1.84 9.7 1.87 ;
      RECT 3.5 2.69 3.7 3.57 ;
      RECT 3.5 2.69 3.94 2.935 ;
      RECT 3.74 2.645 3.94 2.935 ;
      RECT 4.22 2.18 4.42 2.72 ;
      RECT 4.22 2.52 5.14 2.72 ;
      RECT 4.22 2.69 7.78 2.72 ;
      RECT 4.7 1.67 4.9 2.04 ;
      RECT 4.7 1.84 9.7 2.04 ;
      RECT 4.94 2.52 5.14 2.89 ;
      RECT 4.94 2.69 6.1 2.89 ;
      RECT 4.94 3.88 5.14 4.215 ;
      RECT 4.94 4.015 6.1 4.215 ;
      RECT 5.42 3.37 5.62 3.785 ;
      RECT 5.9 2.52 6.1 2.89 ;
      RECT 5.9 2.52 7.78 2.72 ;
      RECT 5.9 3.195 6.1 4.215 ;
      RECT 5.9 3.195 6.34 3.44 ;
      RECT 6.14 0.28 6.34 0.57 ;
      RECT 6.14 0.325 11.14 0.525 ;
      RECT 6.14 3.15 6.34 3.44 ;
      RECT 6.38 3.835 6.58 4.125 ;
      RECT 6.38 3.88 14.02 4.08 ;
      RECT 7.34 3.325 7.54 3.615 ;
      RECT 7.34 3.37 13.06 3.57 ;
      RECT 7.58 2.475 7.78 2.765 ;
      RECT 8.06 2.835 8.26 3.125 ;
      RECT 8.06 2.88 11.14 3.08 ;
      RECT 9.26 2.305 9.46 2.595 ;
      RECT 9.26 2.35 11.14 2.55 ;
      RECT 9.5 1.795 9.7 2.085 ;
      RECT 10.46 1.625 10.66 1.915 ;
      RECT 10.46 1.67 14.26 1.87 ;
      RECT 10.46 1.84 15.46 1.87 ;
      RECT 10.94 0.28 11.14 0.57 ;
      RECT 10.94 2.135 11.14 2.55 ;
      RECT 10.94 2.835 11.14 3.125 ;
      RECT 11.42 2.815 11.62 3.105 ;
      RECT 11.42 2.86 12.58 3.06 ;
      RECT 12.38 2.52 12.58 3.06 ;
      RECT 12.38 2.52 16.42 2.72 ;
      RECT 12.86 2.985 13.06 3.57 ;
      RECT 13.82 3.835 14.02 4.125 ;
      RECT 14.06 1.67 14.26 2.04 ;
      RECT 14.06 1.84 15.46 2.04 ;
      RECT 15.26 1.795 15.46 2.085 ;
      RECT 16.22 2.475 16.42 2.765 ;
  END
END fa_slice_m

END LIBRARY
