VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fa_slice
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN fa_slice 0 0 ;
  SIZE 18.72 BY 4.32 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.34 1.92 1.54 3.18 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.82 1.895 2.02 4.18 ;
        RECT 1.82 3.98 7.06 4.18 ;
        RECT 1.82 3.98 9.22 4.01 ;
        RECT 6.86 3.81 7.06 4.18 ;
        RECT 6.86 3.81 9.22 4.01 ;
        RECT 9.02 3.765 9.22 4.055 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.86 0 1.06 0.6 ;
        RECT 0.86 0.105 1.3 0.305 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.3 2.26 2.5 3.52 ;
        RECT 2.3 2.79 16.9 2.99 ;
        RECT 16.7 2.745 16.9 3.035 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.86 3.72 1.06 4.32 ;
        RECT 0.86 3.795 1.3 3.995 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.1 18.72 4.54 ;
        RECT 0.31 2.335 0.47 4.54 ;
        RECT 2.725 2.98 2.885 4.54 ;
        RECT 5.785 3.61 5.945 4.54 ;
        RECT 7.57 3.44 7.73 3.82 ;
        RECT 7.57 3.49 7.87 3.82 ;
        RECT 7.71 3.44 7.73 4.54 ;
        RECT 7.71 3.49 7.87 4.54 ;
        RECT 9.1 3.49 9.26 4.54 ;
        RECT 12.46 3.66 12.62 4.54 ;
        RECT 12.46 3.71 12.76 4.54 ;
        RECT 14.245 3.49 14.405 4.54 ;
        RECT 17.305 3.61 17.465 4.54 ;
        RECT 18.25 2.335 18.41 4.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.72 0.22 ;
        RECT 0.31 -0.22 0.47 1.56 ;
        RECT 2.725 -0.22 2.885 0.93 ;
        RECT 5.785 -0.22 5.945 0.83 ;
        RECT 7.43 -0.22 7.59 0.59 ;
        RECT 7.43 0.43 7.73 0.59 ;
        RECT 7.57 -0.22 7.59 0.72 ;
        RECT 7.57 0.43 7.73 0.72 ;
        RECT 9.1 -0.22 9.26 0.72 ;
        RECT 14.245 -0.22 14.405 0.72 ;
        RECT 17.305 -0.22 17.465 0.93 ;
        RECT 18.25 -0.22 18.41 1.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.68 3.085 1.89 3.375 ;
      RECT 1.705 0.6 1.865 3.82 ;
      RECT 2.075 1.91 2.235 2.63 ;
      RECT 2.075 2.3 2.505 2.63 ;
      RECT 2.215 1.91 2.235 2.8 ;
      RECT 2.215 2.3 2.505 2.8 ;
      RECT 2.215 2.64 3.025 2.8 ;
      RECT 2.47 1.11 2.985 1.61 ;
      RECT 2.47 1.11 3.255 1.27 ;
      RECT 2.585 1.11 2.985 1.66 ;
      RECT 2.775 1.11 2.985 1.95 ;
      RECT 2.865 2.47 3.025 2.8 ;
      RECT 3.07 0.535 3.28 0.825 ;
      RECT 3.095 0.535 3.255 1.27 ;
      RECT 3.255 1.96 3.465 2.63 ;
      RECT 3.255 2.08 3.535 2.34 ;
      RECT 3.735 1.45 3.945 2.12 ;
      RECT 3.735 1.57 4.045 1.83 ;
      RECT 3.735 1.62 4.555 1.78 ;
      RECT 4.23 3.085 4.44 3.375 ;
      RECT 4.255 0.6 4.415 0.98 ;
      RECT 4.255 0.77 4.555 0.98 ;
      RECT 4.255 2.98 4.415 3.82 ;
      RECT 4.37 0.6 4.415 1.335 ;
      RECT 4.37 0.77 4.555 1.335 ;
      RECT 4.37 1.045 4.58 1.335 ;
      RECT 4.395 1.57 4.555 1.83 ;
      RECT 4.88 0.535 5.09 0.825 ;
      RECT 4.905 0.535 5.065 1.47 ;
      RECT 5.175 1.79 5.385 2.46 ;
      RECT 5.175 1.91 5.575 2.17 ;
      RECT 5.655 1.045 5.865 1.335 ;
      RECT 5.655 1.11 5.945 1.335 ;
      RECT 5.655 3.085 5.865 3.375 ;
      RECT 5.68 2.64 5.84 3.375 ;
      RECT 5.68 2.64 5.945 2.8 ;
      RECT 5.68 2.64 6.085 2.73 ;
      RECT 5.785 1.045 5.84 3.375 ;
      RECT 5.785 1.045 5.865 2.8 ;
      RECT 5.785 1.11 5.945 2.8 ;
      RECT 5.785 2.47 6.085 2.73 ;
      RECT 6.135 1.11 6.455 1.61 ;
      RECT 6.295 0.6 6.455 3.82 ;
      RECT 7.06 0.46 7.22 0.93 ;
      RECT 7.06 0.77 7.305 0.93 ;
      RECT 7.06 3.49 7.22 3.87 ;
      RECT 7.06 3.49 7.36 3.82 ;
      RECT 7.06 3.49 7.385 3.715 ;
      RECT 7.095 0.46 7.22 1.44 ;
      RECT 7.095 0.77 7.305 1.44 ;
      RECT 7.095 0.94 7.36 1.44 ;
      RECT 7.095 1.96 7.305 2.63 ;
      RECT 7.095 2.08 7.36 2.34 ;
      RECT 7.175 3.425 7.22 3.87 ;
      RECT 7.175 3.425 7.36 3.82 ;
      RECT 7.175 3.425 7.385 3.715 ;
      RECT 7.2 0.46 7.22 1.78 ;
      RECT 7.2 0.77 7.305 1.78 ;
      RECT 7.2 0.94 7.36 1.78 ;
      RECT 7.2 1.62 7.73 1.78 ;
      RECT 7.545 2.745 7.755 3.035 ;
      RECT 7.57 1.62 7.73 3.035 ;
      RECT 7.57 2.25 7.87 2.51 ;
      RECT 7.94 0.51 8.1 1.78 ;
      RECT 7.94 0.51 8.24 0.72 ;
      RECT 7.94 1.45 8.265 1.78 ;
      RECT 8.055 0.51 8.1 2.12 ;
      RECT 8.055 1.45 8.265 2.12 ;
      RECT 8.08 0.46 8.1 3.82 ;
      RECT 8.08 0.46 8.24 0.72 ;
      RECT 8.08 1.45 8.24 3.82 ;
      RECT 8.59 0.46 8.75 0.72 ;
      RECT 8.59 0.51 8.89 0.72 ;
      RECT 8.59 2.13 8.75 3.87 ;
      RECT 8.59 2.13 9.005 2.29 ;
      RECT 8.59 3.32 8.89 3.82 ;
      RECT 8.73 0.46 8.75 1.1 ;
      RECT 8.73 0.51 8.89 1.1 ;
      RECT 8.73 0.94 9.005 1.1 ;
      RECT 8.845 0.51 8.89 2.29 ;
      RECT 8.845 0.94 9.005 2.29 ;
      RECT 8.845 1.45 9.225 2.12 ;
      RECT 8.96 2.76 9.225 3.02 ;
      RECT 9.015 2.64 9.225 3.16 ;
      RECT 9.91 0.46 10.235 0.72 ;
      RECT 9.975 1.79 10.185 2.46 ;
      RECT 9.975 1.91 10.21 2.46 ;
      RECT 9.975 2.3 10.325 2.46 ;
      RECT 10.025 0.445 10.235 0.735 ;
      RECT 10.165 1.79 10.185 3.5 ;
      RECT 10.165 1.91 10.21 3.5 ;
      RECT 10.165 2.3 10.325 3.5 ;
      RECT 10.165 3.34 10.44 3.5 ;
      RECT 10.28 2.3 10.325 3.82 ;
      RECT 10.28 3.34 10.44 3.82 ;
      RECT 10.28 3.66 11.345 3.82 ;
      RECT 10.42 0.46 10.58 1.1 ;
      RECT 10.42 0.77 10.665 1.1 ;
      RECT 10.42 0.94 10.72 1.1 ;
      RECT 10.455 0.46 10.58 1.44 ;
      RECT 10.455 0.94 10.72 1.44 ;
      RECT 10.56 0.46 10.58 1.95 ;
      RECT 10.56 0.77 10.665 1.95 ;
      RECT 10.56 0.94 10.72 1.95 ;
      RECT 10.56 1.79 12.25 1.95 ;
      RECT 10.56 2.42 10.72 2.68 ;
      RECT 10.56 2.47 11.145 2.63 ;
      RECT 10.93 0.46 11.09 1.1 ;
      RECT 10.93 0.77 11.145 1.1 ;
      RECT 10.935 0.46 11.09 1.44 ;
      RECT 10.935 0.77 11.145 1.44 ;
      RECT 10.935 2.3 11.145 2.97 ;
      RECT 10.935 2.3 11.74 2.46 ;
      RECT 11.185 3.29 11.345 3.82 ;
      RECT 11.415 0.77 11.625 1.44 ;
      RECT 11.415 0.94 12.76 1.1 ;
      RECT 11.44 0.46 11.6 1.44 ;
      RECT 11.555 2.745 11.765 3.035 ;
      RECT 11.58 2.25 11.74 2.51 ;
      RECT 11.58 2.745 11.74 3.87 ;
      RECT 11.58 3.71 12.11 3.87 ;
      RECT 11.95 0.46 12.275 0.72 ;
      RECT 11.95 3.66 12.11 3.92 ;
      RECT 12.065 0.445 12.275 0.735 ;
      RECT 12.065 3.085 12.275 3.375 ;
      RECT 12.09 1.74 12.25 3.375 ;
      RECT 12.18 0.94 12.39 1.505 ;
      RECT 12.6 0.89 12.76 1.15 ;
      RECT 12.855 1.45 13.065 2.12 ;
      RECT 12.855 1.45 13.13 1.78 ;
      RECT 12.945 0.445 13.155 0.735 ;
      RECT 12.945 3.425 13.155 3.715 ;
      RECT 12.97 0.445 13.065 2.12 ;
      RECT 12.97 0.445 13.13 1.78 ;
      RECT 12.97 3.425 13.13 3.92 ;
      RECT 13.71 3.255 13.92 3.545 ;
      RECT 13.735 0.46 13.895 3.82 ;
      RECT 13.735 0.77 14.035 1.27 ;
      RECT 13.735 1.11 14.57 1.27 ;
      RECT 14.105 2.25 14.505 2.51 ;
      RECT 14.295 2.13 14.505 2.68 ;
      RECT 14.36 1.045 14.57 1.335 ;
      RECT 14.385 1.045 14.545 1.47 ;
      RECT 14.73 2.745 14.94 3.035 ;
      RECT 14.755 0.46 14.915 3.82 ;
      RECT 14.755 0.51 15.425 0.67 ;
      RECT 15.24 3.255 15.45 3.545 ;
      RECT 15.255 1.79 15.465 2.46 ;
      RECT 15.255 1.91 15.565 2.17 ;
      RECT 15.265 0.46 15.425 0.72 ;
      RECT 15.265 3.255 15.425 3.82 ;
      RECT 15.75 3.235 15.96 3.525 ;
      RECT 15.775 0.46 15.935 3.82 ;
      RECT 16.145 1.91 16.425 2.17 ;
      RECT 16.215 1.79 16.425 2.46 ;
      RECT 16.26 1.045 16.47 1.335 ;
      RECT 16.26 2.745 16.47 3.035 ;
      RECT 16.285 0.46 16.445 1.335 ;
      RECT 16.285 2.745 16.445 3.82 ;
      RECT 16.695 1.11 16.955 1.61 ;
      RECT 16.795 0.51 16.955 3.82 ;
      RECT 17.14 3.085 17.35 3.375 ;
      RECT 17.165 2.47 17.325 3.375 ;
    LAYER Via1 ;
      RECT 1.69 3.135 1.88 3.325 ;
      RECT 2.305 2.455 2.495 2.645 ;
      RECT 2.785 1.435 2.975 1.625 ;
      RECT 3.08 0.585 3.27 0.775 ;
      RECT 3.265 2.16 3.455 2.35 ;
      RECT 3.745 1.605 3.935 1.795 ;
      RECT 4.24 3.135 4.43 3.325 ;
      RECT 4.38 1.095 4.57 1.285 ;
      RECT 4.89 0.585 5.08 0.775 ;
      RECT 5.185 2.16 5.375 2.35 ;
      RECT 5.665 1.095 5.855 1.285 ;
      RECT 5.665 3.135 5.855 3.325 ;
      RECT 6.145 1.245 6.335 1.435 ;
      RECT 7.105 1.095 7.295 1.285 ;
      RECT 7.105 2.285 7.295 2.475 ;
      RECT 7.185 3.475 7.375 3.665 ;
      RECT 7.555 2.795 7.745 2.985 ;
      RECT 8.065 1.605 8.255 1.795 ;
      RECT 9.025 1.605 9.215 1.795 ;
      RECT 9.025 2.795 9.215 2.985 ;
      RECT 9.985 1.945 10.175 2.135 ;
      RECT 10.035 0.495 10.225 0.685 ;
      RECT 10.465 0.93 10.655 1.12 ;
      RECT 10.945 0.925 11.135 1.115 ;
      RECT 10.945 2.625 11.135 2.815 ;
      RECT 11.425 0.93 11.615 1.12 ;
      RECT 11.565 2.795 11.755 2.985 ;
      RECT 12.075 0.495 12.265 0.685 ;
      RECT 12.075 3.135 12.265 3.325 ;
      RECT 12.19 1.265 12.38 1.455 ;
      RECT 12.865 1.605 13.055 1.795 ;
      RECT 12.955 0.495 13.145 0.685 ;
      RECT 12.955 3.475 13.145 3.665 ;
      RECT 13.72 3.305 13.91 3.495 ;
      RECT 14.305 2.285 14.495 2.475 ;
      RECT 14.37 1.095 14.56 1.285 ;
      RECT 14.74 2.795 14.93 2.985 ;
      RECT 15.25 3.305 15.44 3.495 ;
      RECT 15.265 2.115 15.455 2.305 ;
      RECT 15.76 3.285 15.95 3.475 ;
      RECT 16.225 1.945 16.415 2.135 ;
      RECT 16.27 1.095 16.46 1.285 ;
      RECT 16.27 2.795 16.46 2.985 ;
      RECT 16.705 1.265 16.895 1.455 ;
      RECT 17.15 3.135 17.34 3.325 ;
    LAYER Metal2 ;
      RECT 0.38 0.705 0.58 4.04 ;
      RECT 1.34 2.405 1.54 2.695 ;
      RECT 1.34 2.45 2.98 2.65 ;
      RECT 1.685 3.085 1.885 3.375 ;
      RECT 1.685 3.13 5.86 3.33 ;
      RECT 1.82 1.43 2.02 2.185 ;
      RECT 1.82 1.43 2.98 1.63 ;
      RECT 2.06 0.105 2.26 0.995 ;
      RECT 2.06 0.105 5.62 0.305 ;
      RECT 2.3 2.19 2.5 2.915 ;
      RECT 2.78 1.17 2.98 1.895 ;
      RECT 2.78 2.235 2.98 2.65 ;
      RECT 3.075 0.535 3.275 0.825 ;
      RECT 3.075 0.58 5.085 0.78 ;
      RECT 3.26 1.89 3.46 2.615 ;
      RECT 3.26 2.28 4.42 2.48 ;
      RECT 3.74 1.34 3.94 2.065 ;
      RECT 4.22 1.94 4.42 2.48 ;
      RECT 4.22 1.94 4.66 2.14 ;
      RECT 4.235 3.085 4.435 3.375 ;
      RECT 4.375 1.045 4.575 1.335 ;
      RECT 4.375 1.09 5.86 1.29 ;
      RECT 4.46 1.555 4.66 2.14 ;
      RECT 4.885 0.535 5.085 0.825 ;
      RECT 4.94 1.555 5.14 2.31 ;
      RECT 4.94 1.89 5.38 2.31 ;
      RECT 5.18 1.89 5.38 2.615 ;
      RECT 5.42 0.105 5.62 0.78 ;
      RECT 5.42 0.58 6.34 0.78 ;
      RECT 5.66 1.045 5.86 1.335 ;
      RECT 5.66 3.085 5.86 3.375 ;
      RECT 6.14 0.58 6.34 1.705 ;
      RECT 6.86 1.385 7.06 1.675 ;
      RECT 6.86 1.385 7.3 1.63 ;
      RECT 6.86 2.235 7.3 2.525 ;
      RECT 7.1 0.825 7.3 1.63 ;
      RECT 7.1 2.02 7.3 2.745 ;
      RECT 7.18 3.425 7.38 3.715 ;
      RECT 7.18 3.47 7.89 3.67 ;
      RECT 7.18 3.47 8.005 3.5 ;
      RECT 7.55 2.745 7.75 3.035 ;
      RECT 7.55 2.79 7.89 3.035 ;
      RECT 7.55 2.98 8.005 3.035 ;
      RECT 7.69 2.745 7.75 3.67 ;
      RECT 7.69 2.79 7.89 3.67 ;
      RECT 7.69 2.98 8.005 3.5 ;
      RECT 8.06 0.24 8.26 2.065 ;
      RECT 8.06 0.24 9.46 0.44 ;
      RECT 8.54 2.11 8.74 3.525 ;
      RECT 8.54 2.11 8.98 2.31 ;
      RECT 8.78 0.705 8.98 2.31 ;
      RECT 8.78 1.34 9.22 2.065 ;
      RECT 9.02 2.53 9.22 4.055 ;
      RECT 9.02 2.53 9.46 2.99 ;
      RECT 9.02 2.53 9.7 2.65 ;
      RECT 9.26 0.24 9.46 0.995 ;
      RECT 9.26 2.45 9.46 2.99 ;
      RECT 9.26 2.45 9.7 2.65 ;
      RECT 9.5 1.94 9.7 2.65 ;
      RECT 9.5 1.94 10.18 2.14 ;
      RECT 9.98 1.68 10.18 2.405 ;
      RECT 10.03 0.24 10.23 0.735 ;
      RECT 10.03 0.24 13.06 0.44 ;
      RECT 10.22 1.09 10.66 1.46 ;
      RECT 10.46 0.66 10.66 2.355 ;
      RECT 10.46 1.6 10.9 2.14 ;
      RECT 10.94 0.66 11.14 1.385 ;
      RECT 10.94 2.36 11.14 3.525 ;
      RECT 11.42 0.66 11.62 1.385 ;
      RECT 11.56 1.94 11.76 3.035 ;
      RECT 11.56 1.94 11.875 2.14 ;
      RECT 11.56 1.94 12.385 1.97 ;
      RECT 11.675 1.77 11.76 3.035 ;
      RECT 11.675 1.77 11.875 2.14 ;
      RECT 11.675 1.77 12.385 1.97 ;
      RECT 12.07 0.24 12.27 0.735 ;
      RECT 12.07 3.085 12.27 3.375 ;
      RECT 12.07 3.13 12.385 3.375 ;
      RECT 12.07 3.3 12.5 3.375 ;
      RECT 12.185 1.215 12.385 1.97 ;
      RECT 12.185 3.085 12.27 3.5 ;
      RECT 12.185 3.13 12.385 3.5 ;
      RECT 12.185 3.3 12.5 3.5 ;
      RECT 12.185 3.47 13.15 3.5 ;
      RECT 12.3 3.13 12.385 3.67 ;
      RECT 12.3 3.3 12.5 3.67 ;
      RECT 12.3 3.47 13.15 3.67 ;
      RECT 12.86 0.24 13.06 0.69 ;
      RECT 12.86 0.445 13.15 0.69 ;
      RECT 12.86 1.34 13.06 2.065 ;
      RECT 12.95 0.24 13.06 0.735 ;
      RECT 12.95 0.445 13.15 0.735 ;
      RECT 12.95 3.425 13.15 3.715 ;
      RECT 13.715 3.255 13.915 3.545 ;
      RECT 13.715 3.3 15.445 3.5 ;
      RECT 13.82 0.195 14.02 2.48 ;
      RECT 13.82 2.28 14.5 2.48 ;
      RECT 14.3 2.02 14.5 2.745 ;
      RECT 14.365 1.045 14.565 1.335 ;
      RECT 14.365 1.09 16.465 1.29 ;
      RECT 14.735 2.745 14.935 3.035 ;
      RECT 14.735 2.79 16.465 2.99 ;
      RECT 15.245 3.255 15.445 3.545 ;
      RECT 15.26 1.85 15.46 2.575 ;
      RECT 15.755 3.235 15.955 3.525 ;
      RECT 15.755 3.28 17.345 3.48 ;
      RECT 16.22 1.555 16.42 2.405 ;
      RECT 16.265 1.045 16.465 1.335 ;
      RECT 16.265 2.745 16.465 3.035 ;
      RECT 16.7 1 16.9 3.035 ;
      RECT 17.145 3.085 17.345 3.48 ;
    LAYER Via2 ;
      RECT 0.385 0.755 0.575 0.945 ;
      RECT 0.385 3.8 0.575 3.99 ;
      RECT 0.865 0.245 1.055 0.435 ;
      RECT 0.865 3.8 1.055 3.99 ;
      RECT 1.345 2.455 1.535 2.645 ;
      RECT 1.825 1.945 2.015 2.135 ;
      RECT 2.065 0.755 2.255 0.945 ;
      RECT 2.785 2.285 2.975 2.475 ;
      RECT 3.745 1.605 3.935 1.795 ;
      RECT 4.465 1.605 4.655 1.795 ;
      RECT 4.945 1.605 5.135 1.795 ;
      RECT 6.865 1.435 7.055 1.625 ;
      RECT 6.865 2.285 7.055 2.475 ;
      RECT 8.545 3.285 8.735 3.475 ;
      RECT 8.785 0.755 8.975 0.945 ;
      RECT 9.025 3.815 9.215 4.005 ;
      RECT 9.265 0.755 9.455 0.945 ;
      RECT 10.465 2.115 10.655 2.305 ;
      RECT 10.945 0.755 11.135 0.945 ;
      RECT 10.945 3.285 11.135 3.475 ;
      RECT 11.425 1.095 11.615 1.285 ;
      RECT 12.865 1.605 13.055 1.795 ;
      RECT 13.825 0.245 14.015 0.435 ;
      RECT 15.265 2.115 15.455 2.305 ;
      RECT 16.225 1.605 16.415 1.795 ;
      RECT 16.705 2.795 16.895 2.985 ;
    LAYER Metal3 ;
      RECT 0.38 0.705 0.58 0.995 ;
      RECT 0.38 0.75 2.26 0.95 ;
      RECT 0.38 3.75 0.58 4.04 ;
      RECT 0.38 3.795 1.06 3.995 ;
      RECT 0.86 0.195 1.06 0.485 ;
      RECT 0.86 0.24 14.02 0.44 ;
      RECT 0.86 3.75 1.06 4.04 ;
      RECT 2.06 0.705 2.26 0.995 ;
      RECT 2.54 0.24 2.74 1.8 ;
      RECT 2.54 1.6 3.94 1.8 ;
      RECT 2.78 2.235 2.98 2.525 ;
      RECT 2.78 2.28 7.06 2.48 ;
      RECT 3.74 1.555 3.94 1.845 ;
      RECT 4.46 0.925 4.66 1.845 ;
      RECT 4.46 0.925 6.1 1.125 ;
      RECT 4.46 0.925 7.06 0.95 ;
      RECT 4.94 1.43 5.14 1.845 ;
      RECT 4.94 1.43 6.1 1.63 ;
      RECT 4.94 1.6 13.06 1.63 ;
      RECT 5.9 0.75 6.1 1.125 ;
      RECT 5.9 0.75 7.06 0.95 ;
      RECT 5.9 0.75 8.98 0.85 ;
      RECT 5.9 1.43 6.1 1.8 ;
      RECT 5.9 1.6 13.06 1.8 ;
      RECT 6.86 0.65 7.06 0.95 ;
      RECT 6.86 0.65 8.98 0.85 ;
      RECT 6.86 1.385 7.06 1.8 ;
      RECT 6.86 2.235 7.06 2.525 ;
      RECT 8.54 3.235 8.74 3.525 ;
      RECT 8.54 3.28 11.14 3.48 ;
      RECT 8.78 0.65 8.98 0.995 ;
      RECT 9.26 0.705 9.46 0.995 ;
      RECT 9.26 0.75 11.14 0.95 ;
      RECT 10.46 2.065 10.66 2.355 ;
      RECT 10.46 2.11 15.46 2.31 ;
      RECT 10.94 0.705 11.14 0.995 ;
      RECT 10.94 3.235 11.14 3.525 ;
      RECT 11.42 1.045 11.62 1.335 ;
      RECT 11.42 1.09 16.42 1.29 ;
      RECT 12.86 1.555 13.06 1.845 ;
      RECT 13.82 0.195 14.02 0.485 ;
      RECT 15.26 2.065 15.46 2.355 ;
      RECT 16.22 1.09 16.42 1.845 ;
  END
END fa_slice

END LIBRARY
