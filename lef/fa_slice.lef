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
        RECT 1.34 1.75 1.54 3.01 ;
        RECT 1.34 2.28 2.02 2.48 ;
        RECT 1.82 2.235 2.02 2.525 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.82 0.22 2.02 1.48 ;
        RECT 1.82 0.75 2.98 0.95 ;
        RECT 2.78 0.43 2.98 1.335 ;
        RECT 2.78 0.43 6.82 0.63 ;
        RECT 6.62 0.385 6.82 0.675 ;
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
        RECT 2.3 2.09 2.5 3.35 ;
        RECT 2.3 2.62 2.74 3.175 ;
        RECT 2.3 2.975 2.98 3.175 ;
        RECT 2.3 3.165 7.3 3.175 ;
        RECT 2.78 2.975 2.98 3.365 ;
        RECT 2.78 3.165 7.3 3.365 ;
        RECT 7.1 3.165 7.3 3.67 ;
        RECT 7.1 3.47 13.54 3.67 ;
        RECT 13.34 2.96 13.54 3.67 ;
        RECT 13.34 2.96 16.18 3.16 ;
        RECT 15.98 2.11 16.18 3.16 ;
        RECT 15.98 2.11 16.9 2.31 ;
        RECT 16.7 1.725 16.9 2.31 ;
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
        RECT 0.31 2.315 0.47 4.54 ;
        RECT 2.695 2.81 2.855 4.54 ;
        RECT 5.785 2.81 5.945 4.54 ;
        RECT 7.57 3.66 7.73 4.54 ;
        RECT 9.1 2.81 9.26 4.54 ;
        RECT 12.46 3.66 12.62 4.54 ;
        RECT 14.245 2.81 14.405 4.54 ;
        RECT 17.305 2.81 17.465 4.54 ;
        RECT 18.25 2.315 18.41 4.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.72 0.22 ;
        RECT 0.31 -0.22 0.47 1.545 ;
        RECT 2.695 -0.22 2.855 1.1 ;
        RECT 5.785 -0.22 5.945 1.1 ;
        RECT 7.57 -0.22 7.73 0.76 ;
        RECT 9.1 -0.22 9.26 0.76 ;
        RECT 14.245 -0.22 14.405 1.1 ;
        RECT 17.305 -0.22 17.465 1.1 ;
        RECT 18.25 -0.22 18.41 1.545 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.65 0.535 1.86 0.825 ;
      RECT 1.65 3.595 1.86 3.885 ;
      RECT 1.675 0.4 1.835 1.1 ;
      RECT 1.675 2.81 1.835 3.92 ;
      RECT 1.815 2.13 2.025 2.63 ;
      RECT 1.815 2.3 2.09 2.63 ;
      RECT 1.815 2.47 2.995 2.63 ;
      RECT 2.555 1.37 2.985 1.63 ;
      RECT 2.555 1.37 3.44 1.44 ;
      RECT 2.775 1.28 2.985 1.78 ;
      RECT 2.775 1.28 3.44 1.44 ;
      RECT 2.775 1.28 3.465 1.335 ;
      RECT 2.835 2.08 2.995 2.63 ;
      RECT 3.255 1.045 3.44 1.44 ;
      RECT 3.255 1.045 3.465 1.335 ;
      RECT 3.255 1.96 3.465 2.46 ;
      RECT 3.255 2.08 3.505 2.34 ;
      RECT 3.735 1.62 3.945 2.29 ;
      RECT 3.735 1.74 4.015 2.29 ;
      RECT 3.83 2.745 4.04 3.035 ;
      RECT 3.855 1.62 3.945 3.035 ;
      RECT 3.855 1.74 4.015 3.035 ;
      RECT 4.2 0.535 4.41 0.825 ;
      RECT 4.2 2.235 4.41 2.525 ;
      RECT 4.2 3.595 4.41 3.885 ;
      RECT 4.225 0.4 4.385 3.92 ;
      RECT 4.57 2.745 4.78 3.035 ;
      RECT 4.595 2.24 4.755 3.035 ;
      RECT 4.85 1.045 5.06 1.335 ;
      RECT 4.875 1.045 5.035 1.63 ;
      RECT 5.385 1.45 5.545 2 ;
      RECT 5.385 1.45 5.865 1.95 ;
      RECT 5.655 1.42 5.865 1.95 ;
      RECT 5.785 2.13 6.115 2.29 ;
      RECT 5.785 2.235 6.14 2.29 ;
      RECT 5.93 2.13 6.115 2.525 ;
      RECT 5.93 2.235 6.14 2.525 ;
      RECT 6.135 1.28 6.485 1.78 ;
      RECT 6.325 0.4 6.485 3.92 ;
      RECT 7.035 0.535 7.245 0.825 ;
      RECT 7.06 0.4 7.22 1.1 ;
      RECT 7.06 2.81 7.22 3.92 ;
      RECT 7.06 3.32 7.36 3.87 ;
      RECT 7.06 3.32 7.59 3.48 ;
      RECT 7.095 2.13 7.305 2.63 ;
      RECT 7.095 2.24 7.36 2.5 ;
      RECT 7.43 2.81 7.59 3.48 ;
      RECT 7.43 2.81 7.76 2.97 ;
      RECT 7.575 1.045 7.785 1.335 ;
      RECT 7.575 1.11 7.87 1.335 ;
      RECT 7.575 1.62 7.87 2.29 ;
      RECT 7.6 2.64 7.76 2.97 ;
      RECT 7.6 2.64 7.87 2.8 ;
      RECT 7.71 1.045 7.76 2.97 ;
      RECT 7.71 1.045 7.785 2.8 ;
      RECT 7.71 1.11 7.87 2.8 ;
      RECT 7.94 0.45 8.24 0.93 ;
      RECT 7.94 2.98 8.24 3.87 ;
      RECT 8.055 1.28 8.265 1.78 ;
      RECT 8.08 0.4 8.24 3.92 ;
      RECT 8.535 1.42 8.745 1.95 ;
      RECT 8.535 1.42 8.89 1.66 ;
      RECT 8.59 0.4 8.75 1.1 ;
      RECT 8.59 0.45 8.89 1.1 ;
      RECT 8.59 0.94 9.26 1.1 ;
      RECT 8.59 2.81 8.75 3.92 ;
      RECT 8.59 2.81 8.89 3.87 ;
      RECT 8.73 1.4 8.745 1.95 ;
      RECT 8.73 1.4 8.89 1.66 ;
      RECT 8.73 2.47 8.75 3.92 ;
      RECT 8.73 2.47 8.89 3.87 ;
      RECT 8.73 2.47 9.005 2.63 ;
      RECT 8.845 2.13 8.89 3.87 ;
      RECT 8.845 2.13 9.005 2.63 ;
      RECT 8.845 2.13 9.225 2.46 ;
      RECT 8.845 2.13 9.26 2.29 ;
      RECT 9.015 1.96 9.225 2.46 ;
      RECT 9.015 1.96 9.26 2.29 ;
      RECT 9.1 0.94 9.225 2.46 ;
      RECT 9.1 0.94 9.26 2.29 ;
      RECT 9.885 0.705 10.095 0.995 ;
      RECT 9.91 0.4 10.07 0.995 ;
      RECT 9.975 2.13 10.185 2.8 ;
      RECT 9.975 2.25 10.21 2.8 ;
      RECT 10.05 2.13 10.185 3.48 ;
      RECT 10.05 2.25 10.21 3.48 ;
      RECT 10.05 3.32 11.345 3.48 ;
      RECT 10.395 2.755 10.605 3.045 ;
      RECT 10.42 0.4 10.58 3.045 ;
      RECT 10.42 0.94 10.665 1.44 ;
      RECT 10.79 2.25 10.95 2.51 ;
      RECT 10.79 2.3 11.74 2.46 ;
      RECT 10.93 0.4 11.09 0.76 ;
      RECT 10.93 0.45 11.23 0.76 ;
      RECT 10.935 1.28 11.145 1.95 ;
      RECT 10.935 1.28 11.23 1.61 ;
      RECT 10.96 3.32 11.345 3.82 ;
      RECT 11.07 0.4 11.09 1.95 ;
      RECT 11.07 0.45 11.145 1.95 ;
      RECT 11.07 0.45 11.23 1.61 ;
      RECT 11.185 2.77 11.345 3.82 ;
      RECT 11.415 1.79 11.625 2.46 ;
      RECT 11.415 1.96 11.74 2.46 ;
      RECT 11.44 0.4 11.6 0.76 ;
      RECT 11.44 0.45 11.74 0.76 ;
      RECT 11.58 0.4 11.6 1.44 ;
      RECT 11.58 0.45 11.74 1.44 ;
      RECT 11.58 1.11 12.105 1.44 ;
      RECT 11.58 1.28 12.76 1.44 ;
      RECT 11.58 1.79 11.625 2.51 ;
      RECT 11.58 1.96 11.74 2.51 ;
      RECT 11.67 2.915 11.88 3.205 ;
      RECT 11.695 2.915 11.855 3.87 ;
      RECT 11.695 3.66 12.11 3.87 ;
      RECT 11.895 1.11 12.105 1.78 ;
      RECT 11.95 0.4 12.11 0.76 ;
      RECT 11.95 0.45 13.13 0.61 ;
      RECT 11.95 0.505 13.155 0.61 ;
      RECT 11.95 3.66 12.11 3.92 ;
      RECT 12.09 2.77 12.25 3.48 ;
      RECT 12.09 3.32 13.13 3.48 ;
      RECT 12.435 2.755 12.645 3.045 ;
      RECT 12.46 1.28 12.62 3.045 ;
      RECT 12.46 1.28 12.76 1.49 ;
      RECT 12.6 1.23 12.62 3.045 ;
      RECT 12.6 1.23 12.76 1.49 ;
      RECT 12.855 1.79 13.065 2.46 ;
      RECT 12.855 1.79 13.13 2.12 ;
      RECT 12.945 0.45 13.13 0.795 ;
      RECT 12.945 0.505 13.155 0.795 ;
      RECT 12.945 3.32 13.13 3.885 ;
      RECT 12.945 3.595 13.155 3.885 ;
      RECT 12.97 0.45 13.065 2.46 ;
      RECT 12.97 0.45 13.13 2.12 ;
      RECT 12.97 3.32 13.13 3.92 ;
      RECT 13.71 0.535 13.92 0.825 ;
      RECT 13.71 0.77 14.035 0.825 ;
      RECT 13.71 3.595 13.92 3.885 ;
      RECT 13.735 0.4 13.895 3.92 ;
      RECT 13.735 0.535 13.92 1.44 ;
      RECT 13.735 0.77 14.035 1.44 ;
      RECT 13.735 1.28 14.545 1.44 ;
      RECT 14.105 2.08 14.505 2.34 ;
      RECT 14.295 1.96 14.505 2.46 ;
      RECT 14.385 1.28 14.545 1.63 ;
      RECT 14.73 3.12 14.94 3.41 ;
      RECT 14.755 0.4 14.915 3.92 ;
      RECT 14.755 0.45 15.425 0.61 ;
      RECT 15.24 3.595 15.45 3.885 ;
      RECT 15.255 1.62 15.465 2.29 ;
      RECT 15.255 1.74 15.565 2 ;
      RECT 15.265 0.4 15.425 1.1 ;
      RECT 15.265 2.81 15.425 3.92 ;
      RECT 15.75 2.235 15.96 2.525 ;
      RECT 15.775 0.4 15.935 3.92 ;
      RECT 16.145 1.45 16.305 2 ;
      RECT 16.145 1.45 16.425 1.95 ;
      RECT 16.215 1.42 16.305 2 ;
      RECT 16.215 1.42 16.425 1.95 ;
      RECT 16.26 0.535 16.47 0.825 ;
      RECT 16.26 3.12 16.47 3.41 ;
      RECT 16.285 0.4 16.445 1.1 ;
      RECT 16.285 2.81 16.445 3.92 ;
      RECT 16.695 1.28 16.955 1.78 ;
      RECT 16.795 0.4 16.955 3.92 ;
      RECT 17.14 2.235 17.35 2.525 ;
      RECT 17.165 1.96 17.325 2.525 ;
    LAYER Via1 ;
      RECT 1.66 0.585 1.85 0.775 ;
      RECT 1.66 3.645 1.85 3.835 ;
      RECT 1.825 2.285 2.015 2.475 ;
      RECT 2.785 1.405 2.975 1.595 ;
      RECT 3.265 1.095 3.455 1.285 ;
      RECT 3.265 2.115 3.455 2.305 ;
      RECT 3.745 1.945 3.935 2.135 ;
      RECT 3.84 2.795 4.03 2.985 ;
      RECT 4.21 0.585 4.4 0.775 ;
      RECT 4.21 2.285 4.4 2.475 ;
      RECT 4.21 3.645 4.4 3.835 ;
      RECT 4.58 2.795 4.77 2.985 ;
      RECT 4.86 1.095 5.05 1.285 ;
      RECT 5.665 1.605 5.855 1.795 ;
      RECT 5.94 2.285 6.13 2.475 ;
      RECT 6.145 1.435 6.335 1.625 ;
      RECT 7.045 0.585 7.235 0.775 ;
      RECT 7.105 2.275 7.295 2.465 ;
      RECT 7.585 1.095 7.775 1.285 ;
      RECT 7.585 1.945 7.775 2.135 ;
      RECT 8.065 1.405 8.255 1.595 ;
      RECT 8.545 1.605 8.735 1.795 ;
      RECT 9.025 2.115 9.215 2.305 ;
      RECT 9.895 0.755 10.085 0.945 ;
      RECT 9.985 2.275 10.175 2.465 ;
      RECT 10.405 2.805 10.595 2.995 ;
      RECT 10.465 1.095 10.655 1.285 ;
      RECT 10.945 1.405 11.135 1.595 ;
      RECT 11.425 1.945 11.615 2.135 ;
      RECT 11.68 2.965 11.87 3.155 ;
      RECT 11.905 1.435 12.095 1.625 ;
      RECT 12.445 2.805 12.635 2.995 ;
      RECT 12.865 2.16 13.055 2.35 ;
      RECT 12.955 0.555 13.145 0.745 ;
      RECT 12.955 3.645 13.145 3.835 ;
      RECT 13.72 0.585 13.91 0.775 ;
      RECT 13.72 3.645 13.91 3.835 ;
      RECT 14.305 2.115 14.495 2.305 ;
      RECT 14.74 3.17 14.93 3.36 ;
      RECT 15.25 3.645 15.44 3.835 ;
      RECT 15.265 1.945 15.455 2.135 ;
      RECT 15.76 2.285 15.95 2.475 ;
      RECT 16.225 1.605 16.415 1.795 ;
      RECT 16.27 0.585 16.46 0.775 ;
      RECT 16.27 3.17 16.46 3.36 ;
      RECT 16.705 1.405 16.895 1.595 ;
      RECT 17.15 2.285 17.34 2.475 ;
    LAYER Metal2 ;
      RECT 1.1 0.875 1.3 1.8 ;
      RECT 1.1 1.6 2.5 1.8 ;
      RECT 1.655 0.535 1.855 0.825 ;
      RECT 1.655 0.58 4.405 0.78 ;
      RECT 1.655 3.595 1.855 3.885 ;
      RECT 1.655 3.64 4.405 3.84 ;
      RECT 1.82 2.02 2.02 2.745 ;
      RECT 1.82 2.27 2.74 2.47 ;
      RECT 1.82 2.27 2.98 2.4 ;
      RECT 2.3 1.555 2.5 1.845 ;
      RECT 2.54 2.155 2.74 2.47 ;
      RECT 2.54 2.155 2.98 2.4 ;
      RECT 2.78 1.045 2.98 1.865 ;
      RECT 2.78 2.11 2.98 2.4 ;
      RECT 3.26 1.045 3.46 1.335 ;
      RECT 3.26 1.09 5.055 1.29 ;
      RECT 3.26 1.85 3.46 2.81 ;
      RECT 3.74 1.68 3.94 2.405 ;
      RECT 3.74 1.77 4.42 1.97 ;
      RECT 3.835 2.745 4.035 3.035 ;
      RECT 3.835 2.79 4.775 2.99 ;
      RECT 4.205 0.535 4.405 0.825 ;
      RECT 4.205 2.235 4.405 2.525 ;
      RECT 4.205 2.28 6.135 2.48 ;
      RECT 4.205 3.595 4.405 3.885 ;
      RECT 4.22 1.555 4.42 1.97 ;
      RECT 4.575 2.745 4.775 3.035 ;
      RECT 4.7 3.3 4.9 3.885 ;
      RECT 4.7 3.3 5.14 3.5 ;
      RECT 4.7 3.3 5.38 3.365 ;
      RECT 4.855 1.045 5.055 1.335 ;
      RECT 4.94 3.165 5.14 3.5 ;
      RECT 4.94 3.165 5.38 3.365 ;
      RECT 5.18 2.96 5.38 3.365 ;
      RECT 5.18 2.96 6.82 3.16 ;
      RECT 5.66 1.12 5.86 1.845 ;
      RECT 5.935 2.235 6.135 2.525 ;
      RECT 6.14 1.17 6.34 1.895 ;
      RECT 6.14 1.43 6.58 1.895 ;
      RECT 6.38 1.43 6.58 3.16 ;
      RECT 6.38 2.565 6.82 3.16 ;
      RECT 6.62 0.105 6.82 0.675 ;
      RECT 6.62 0.105 8.5 0.305 ;
      RECT 6.86 2.065 7.3 2.355 ;
      RECT 7.04 0.535 7.24 0.825 ;
      RECT 7.04 0.58 7.78 0.78 ;
      RECT 7.1 2.01 7.3 2.735 ;
      RECT 7.58 0.58 7.78 1.335 ;
      RECT 7.58 1.68 7.78 2.82 ;
      RECT 7.58 2.62 8.74 2.82 ;
      RECT 8.06 1.045 8.26 1.865 ;
      RECT 8.3 0.105 8.5 0.61 ;
      RECT 8.3 0.41 8.74 0.61 ;
      RECT 8.54 0.41 8.74 2.065 ;
      RECT 8.54 1.09 9.7 1.29 ;
      RECT 8.54 1.26 9.94 1.29 ;
      RECT 8.54 2.62 8.74 3.205 ;
      RECT 9.02 1.85 9.46 2.575 ;
      RECT 9.26 1.725 9.46 2.695 ;
      RECT 9.5 1.09 9.7 1.46 ;
      RECT 9.5 1.26 9.94 1.46 ;
      RECT 9.74 1.26 9.94 2.355 ;
      RECT 9.74 2.01 10.18 2.355 ;
      RECT 9.89 0.705 10.09 0.995 ;
      RECT 9.89 0.705 10.23 0.95 ;
      RECT 9.89 0.705 10.345 0.75 ;
      RECT 9.98 2.01 10.18 2.735 ;
      RECT 10.03 0.55 10.09 0.995 ;
      RECT 10.03 0.55 10.23 0.95 ;
      RECT 10.03 0.55 10.345 0.75 ;
      RECT 10.03 0.55 10.46 0.63 ;
      RECT 10.03 0.55 11.48 0.61 ;
      RECT 10.145 0.43 10.23 0.95 ;
      RECT 10.145 0.43 10.345 0.75 ;
      RECT 10.145 0.43 11.48 0.61 ;
      RECT 10.145 0.43 13.15 0.44 ;
      RECT 10.26 0.41 10.345 0.75 ;
      RECT 10.26 0.41 10.46 0.63 ;
      RECT 10.26 0.41 11.48 0.61 ;
      RECT 10.26 0.41 12.385 0.44 ;
      RECT 10.4 2.755 10.6 3.5 ;
      RECT 10.4 3.3 11.14 3.5 ;
      RECT 10.46 1.045 10.66 2.515 ;
      RECT 10.94 1.045 11.14 1.865 ;
      RECT 10.94 3.3 11.14 3.84 ;
      RECT 10.94 3.64 13.15 3.84 ;
      RECT 11.28 0.24 11.48 0.61 ;
      RECT 11.28 0.24 12.385 0.44 ;
      RECT 11.42 1.68 11.62 2.405 ;
      RECT 11.675 2.915 11.875 3.205 ;
      RECT 11.675 2.96 12.64 3.16 ;
      RECT 11.9 1.17 12.1 1.895 ;
      RECT 12.185 0.24 12.385 0.63 ;
      RECT 12.185 0.43 13.15 0.63 ;
      RECT 12.44 2.755 12.64 3.16 ;
      RECT 12.86 1.89 13.06 3.205 ;
      RECT 12.95 0.43 13.15 0.795 ;
      RECT 12.95 3.595 13.15 3.885 ;
      RECT 13.715 0.535 13.915 0.825 ;
      RECT 13.715 0.58 16.465 0.78 ;
      RECT 13.715 3.595 13.915 3.885 ;
      RECT 13.715 3.64 15.445 3.84 ;
      RECT 14.3 1.045 14.5 2.575 ;
      RECT 14.735 3.12 14.935 3.41 ;
      RECT 14.735 3.165 16.465 3.365 ;
      RECT 15.245 3.595 15.445 3.885 ;
      RECT 15.26 1.68 15.46 2.515 ;
      RECT 15.755 2.235 15.955 2.525 ;
      RECT 15.755 2.28 17.345 2.48 ;
      RECT 16.22 1.34 16.42 2.065 ;
      RECT 16.265 0.535 16.465 0.825 ;
      RECT 16.265 3.12 16.465 3.41 ;
      RECT 16.7 1.14 16.9 2.015 ;
      RECT 17.145 2.235 17.345 2.525 ;
    LAYER Via2 ;
      RECT 0.865 0.245 1.055 0.435 ;
      RECT 0.865 3.8 1.055 3.99 ;
      RECT 1.105 0.925 1.295 1.115 ;
      RECT 1.825 2.285 2.015 2.475 ;
      RECT 2.305 1.605 2.495 1.795 ;
      RECT 2.785 1.095 2.975 1.285 ;
      RECT 2.785 2.16 2.975 2.35 ;
      RECT 3.265 2.57 3.455 2.76 ;
      RECT 4.225 1.605 4.415 1.795 ;
      RECT 4.705 3.645 4.895 3.835 ;
      RECT 5.665 1.435 5.855 1.625 ;
      RECT 6.625 0.435 6.815 0.625 ;
      RECT 6.865 2.115 7.055 2.305 ;
      RECT 7.585 1.945 7.775 2.135 ;
      RECT 8.065 1.095 8.255 1.285 ;
      RECT 8.545 2.965 8.735 3.155 ;
      RECT 9.265 1.775 9.455 1.965 ;
      RECT 9.265 2.455 9.455 2.645 ;
      RECT 10.465 2.275 10.655 2.465 ;
      RECT 10.945 1.095 11.135 1.285 ;
      RECT 11.425 1.775 11.615 1.965 ;
      RECT 11.905 1.605 12.095 1.795 ;
      RECT 12.865 2.965 13.055 3.155 ;
      RECT 14.305 1.095 14.495 1.285 ;
      RECT 15.265 2.275 15.455 2.465 ;
      RECT 16.225 1.605 16.415 1.795 ;
      RECT 16.705 1.775 16.895 1.965 ;
    LAYER Metal3 ;
      RECT 0.62 3.47 1.06 3.995 ;
      RECT 0.62 3.47 2.02 3.67 ;
      RECT 0.62 3.64 4.9 3.67 ;
      RECT 0.86 0.195 1.06 0.485 ;
      RECT 0.86 0.24 1.3 0.485 ;
      RECT 0.86 3.47 1.06 4.04 ;
      RECT 1.1 0.24 1.3 1.165 ;
      RECT 1.82 3.47 2.02 3.84 ;
      RECT 1.82 3.64 4.9 3.84 ;
      RECT 2.3 1.555 2.5 1.845 ;
      RECT 2.3 1.6 3.46 1.8 ;
      RECT 2.3 1.6 5.38 1.63 ;
      RECT 2.78 2.11 2.98 2.4 ;
      RECT 2.78 2.11 7.06 2.31 ;
      RECT 3.26 1.43 3.46 1.8 ;
      RECT 3.26 1.43 5.38 1.63 ;
      RECT 3.26 2.52 3.46 2.81 ;
      RECT 3.26 2.565 8.26 2.765 ;
      RECT 3.26 2.565 9.46 2.65 ;
      RECT 4.22 1.43 4.42 1.845 ;
      RECT 4.7 3.595 4.9 3.885 ;
      RECT 5.18 0.925 5.38 1.63 ;
      RECT 5.18 0.925 7.54 1.125 ;
      RECT 5.66 1.385 5.86 1.675 ;
      RECT 5.66 1.43 7.78 1.63 ;
      RECT 5.66 1.6 8.02 1.63 ;
      RECT 6.86 2.065 7.06 2.355 ;
      RECT 7.34 0.43 7.54 1.125 ;
      RECT 7.34 0.43 14.74 0.63 ;
      RECT 7.58 1.43 7.78 2.185 ;
      RECT 7.58 1.6 8.02 2.14 ;
      RECT 8.06 1.045 8.26 1.335 ;
      RECT 8.06 1.09 11.14 1.29 ;
      RECT 8.06 2.45 8.26 2.765 ;
      RECT 8.06 2.45 9.46 2.65 ;
      RECT 8.54 2.915 8.74 3.205 ;
      RECT 8.54 2.96 13.06 3.16 ;
      RECT 9.26 1.725 9.46 2.015 ;
      RECT 9.26 1.77 11.62 1.97 ;
      RECT 9.26 2.405 9.46 2.695 ;
      RECT 10.46 2.225 10.66 2.515 ;
      RECT 10.46 2.27 15.46 2.47 ;
      RECT 10.94 1.045 11.14 1.335 ;
      RECT 11.42 1.725 11.62 2.015 ;
      RECT 11.9 1.555 12.1 1.845 ;
      RECT 11.9 1.6 16.42 1.8 ;
      RECT 12.86 2.915 13.06 3.205 ;
      RECT 14.3 0.43 14.5 1.335 ;
      RECT 14.3 0.43 14.74 0.93 ;
      RECT 15.26 2.225 15.46 2.515 ;
      RECT 16.22 1.555 16.42 1.845 ;
  END
END fa_slice

END LIBRARY
