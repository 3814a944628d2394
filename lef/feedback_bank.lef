# written by python -m fanlight.layout.lef (make lef); generated, do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO feedback_bank
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN feedback_bank 0 0 ;
  SIZE 74.775 BY 94.900 ;
  SYMMETRY X Y ;
  PIN top
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 69.225 2.100 71.225 79.400 ;
        RECT 24.755 19.305 29.795 24.345 ;
        RECT 31.955 19.305 36.995 24.345 ;
        RECT 39.155 19.305 44.195 24.345 ;
        RECT 46.355 19.305 51.395 24.345 ;
        RECT 26.275 24.345 28.275 26.150 ;
        RECT 33.475 24.345 35.475 26.150 ;
        RECT 40.675 24.345 42.675 26.150 ;
        RECT 47.875 24.345 49.875 26.150 ;
        RECT 19.075 26.150 69.225 28.150 ;
        RECT 17.555 29.955 22.595 34.995 ;
        RECT 31.955 29.955 36.995 34.995 ;
        RECT 39.155 29.955 44.195 34.995 ;
        RECT 53.555 29.955 58.595 34.995 ;
        RECT 19.075 34.995 21.075 36.800 ;
        RECT 33.475 34.995 35.475 36.800 ;
        RECT 40.675 34.995 42.675 36.800 ;
        RECT 55.075 34.995 57.075 36.800 ;
        RECT 19.075 36.800 69.225 38.800 ;
        RECT 17.555 40.605 22.595 45.645 ;
        RECT 24.755 40.605 29.795 45.645 ;
        RECT 31.955 40.605 36.995 45.645 ;
        RECT 39.155 40.605 44.195 45.645 ;
        RECT 46.355 40.605 51.395 45.645 ;
        RECT 53.555 40.605 58.595 45.645 ;
        RECT 19.075 45.645 21.075 47.450 ;
        RECT 26.275 45.645 28.275 47.450 ;
        RECT 33.475 45.645 35.475 47.450 ;
        RECT 40.675 45.645 42.675 47.450 ;
        RECT 47.875 45.645 49.875 47.450 ;
        RECT 55.075 45.645 57.075 47.450 ;
        RECT 19.075 47.450 69.225 49.450 ;
        RECT 17.555 51.255 22.595 56.295 ;
        RECT 24.755 51.255 29.795 56.295 ;
        RECT 31.955 51.255 36.995 56.295 ;
        RECT 39.155 51.255 44.195 56.295 ;
        RECT 46.355 51.255 51.395 56.295 ;
        RECT 53.555 51.255 58.595 56.295 ;
        RECT 19.075 56.295 21.075 58.100 ;
        RECT 26.275 56.295 28.275 58.100 ;
        RECT 33.475 56.295 35.475 58.100 ;
        RECT 40.675 56.295 42.675 58.100 ;
        RECT 47.875 56.295 49.875 58.100 ;
        RECT 55.075 56.295 57.075 58.100 ;
        RECT 19.075 58.100 69.225 60.100 ;
        RECT 17.555 61.905 22.595 66.945 ;
        RECT 31.955 61.905 36.995 66.945 ;
        RECT 39.155 61.905 44.195 66.945 ;
        RECT 53.555 61.905 58.595 66.945 ;
        RECT 19.075 66.945 21.075 68.750 ;
        RECT 33.475 66.945 35.475 68.750 ;
        RECT 40.675 66.945 42.675 68.750 ;
        RECT 55.075 66.945 57.075 68.750 ;
        RECT 19.075 68.750 69.225 70.750 ;
        RECT 24.755 72.555 29.795 77.595 ;
        RECT 31.955 72.555 36.995 77.595 ;
        RECT 39.155 72.555 44.195 77.595 ;
        RECT 46.355 72.555 51.395 77.595 ;
        RECT 26.275 77.595 28.275 79.400 ;
        RECT 33.475 77.595 35.475 79.400 ;
        RECT 40.675 77.595 42.675 79.400 ;
        RECT 47.875 77.595 49.875 79.400 ;
        RECT 19.075 79.400 71.225 81.400 ;
    END
  END top
  PIN b150
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.800 2.100 6.800 53.555 ;
    END
  END b150
  PIN b300
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.200 2.100 5.200 65.680 ;
    END
  END b300
  PIN b600
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.600 2.100 3.600 77.800 ;
    END
  END b600
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.100 74.675 1.100 ;
        RECT 0.100 1.100 1.100 93.800 ;
        RECT 73.675 1.100 74.675 93.800 ;
        RECT 0.100 93.800 74.675 94.800 ;
    END
  END vss
  OBS
    LAYER Metal2 ;
      RECT 7.400 0.100 8.400 1.100 ;
    LAYER Metal3 ;
      RECT 7.400 0.100 8.400 84.020 ;
    LAYER Metal4 ;
      RECT 7.400 5.100 8.400 6.100 ;
      RECT 7.400 8.450 64.275 9.470 ;
      RECT 7.400 19.100 64.275 20.120 ;
      RECT 2.600 23.530 49.875 24.550 ;
      RECT 7.400 29.750 64.275 30.770 ;
      RECT 4.200 32.700 42.675 33.730 ;
      RECT 2.600 34.180 57.075 35.200 ;
      RECT 7.400 40.400 64.275 41.425 ;
      RECT 5.800 41.880 42.675 42.905 ;
      RECT 4.200 43.350 49.875 44.380 ;
      RECT 2.600 44.830 57.075 45.850 ;
      RECT 7.400 51.045 64.275 52.070 ;
      RECT 5.800 52.530 42.675 53.555 ;
      RECT 4.200 54.000 49.875 55.030 ;
      RECT 2.600 55.475 57.075 56.500 ;
      RECT 7.400 61.695 64.275 62.720 ;
      RECT 4.200 64.650 42.675 65.680 ;
      RECT 2.600 66.125 57.075 67.150 ;
      RECT 7.400 72.350 64.275 73.375 ;
      RECT 2.600 76.780 49.875 77.800 ;
      RECT 7.400 83.000 64.275 84.020 ;
    LAYER Metal5 ;
      RECT 7.400 5.100 8.400 6.100 ;
      RECT 9.800 8.100 15.950 14.250 ;
      RECT 17.000 8.100 23.150 14.250 ;
      RECT 24.200 8.100 30.350 14.250 ;
      RECT 31.400 8.100 37.550 14.250 ;
      RECT 38.600 8.100 44.750 14.250 ;
      RECT 45.800 8.100 51.950 14.250 ;
      RECT 53.000 8.100 59.150 14.250 ;
      RECT 60.200 8.100 66.350 14.250 ;
      RECT 9.800 18.750 15.950 24.900 ;
      RECT 17.000 18.750 23.150 24.900 ;
      RECT 24.200 18.750 30.350 24.900 ;
      RECT 31.400 18.750 37.550 24.900 ;
      RECT 38.600 18.750 44.750 24.900 ;
      RECT 45.800 18.750 51.950 24.900 ;
      RECT 53.000 18.750 59.150 24.900 ;
      RECT 60.200 18.750 66.350 24.900 ;
      RECT 9.800 29.400 15.950 35.550 ;
      RECT 17.000 29.400 23.150 35.550 ;
      RECT 24.200 29.400 30.350 35.550 ;
      RECT 31.400 29.400 37.550 35.550 ;
      RECT 38.600 29.400 44.750 35.550 ;
      RECT 45.800 29.400 51.950 35.550 ;
      RECT 53.000 29.400 59.150 35.550 ;
      RECT 60.200 29.400 66.350 35.550 ;
      RECT 9.800 40.050 15.950 46.200 ;
      RECT 17.000 40.050 23.150 46.200 ;
      RECT 24.200 40.050 30.350 46.200 ;
      RECT 31.400 40.050 37.550 46.200 ;
      RECT 38.600 40.050 44.750 46.200 ;
      RECT 45.800 40.050 51.950 46.200 ;
      RECT 53.000 40.050 59.150 46.200 ;
      RECT 60.200 40.050 66.350 46.200 ;
      RECT 9.800 50.700 15.950 56.850 ;
      RECT 17.000 50.700 23.150 56.850 ;
      RECT 24.200 50.700 30.350 56.850 ;
      RECT 31.400 50.700 37.550 56.850 ;
      RECT 38.600 50.700 44.750 56.850 ;
      RECT 45.800 50.700 51.950 56.850 ;
      RECT 53.000 50.700 59.150 56.850 ;
      RECT 60.200 50.700 66.350 56.850 ;
      RECT 9.800 61.350 15.950 67.500 ;
      RECT 17.000 61.350 23.150 67.500 ;
      RECT 24.200 61.350 30.350 67.500 ;
      RECT 31.400 61.350 37.550 67.500 ;
      RECT 38.600 61.350 44.750 67.500 ;
      RECT 45.800 61.350 51.950 67.500 ;
      RECT 53.000 61.350 59.150 67.500 ;
      RECT 60.200 61.350 66.350 67.500 ;
      RECT 9.800 72.000 15.950 78.150 ;
      RECT 17.000 72.000 23.150 78.150 ;
      RECT 24.200 72.000 30.350 78.150 ;
      RECT 31.400 72.000 37.550 78.150 ;
      RECT 38.600 72.000 44.750 78.150 ;
      RECT 45.800 72.000 51.950 78.150 ;
      RECT 53.000 72.000 59.150 78.150 ;
      RECT 60.200 72.000 66.350 78.150 ;
      RECT 9.800 82.650 15.950 88.800 ;
      RECT 17.000 82.650 23.150 88.800 ;
      RECT 24.200 82.650 30.350 88.800 ;
      RECT 31.400 82.650 37.550 88.800 ;
      RECT 38.600 82.650 44.750 88.800 ;
      RECT 45.800 82.650 51.950 88.800 ;
      RECT 53.000 82.650 59.150 88.800 ;
      RECT 60.200 82.650 66.350 88.800 ;
    LAYER TopMetal1 ;
      RECT 6.950 4.650 8.850 6.550 ;
      RECT 10.355 8.655 15.395 13.695 ;
      RECT 17.555 8.655 22.595 13.695 ;
      RECT 24.755 8.655 29.795 13.695 ;
      RECT 31.955 8.655 36.995 13.695 ;
      RECT 39.155 8.655 44.195 13.695 ;
      RECT 46.355 8.655 51.395 13.695 ;
      RECT 53.555 8.655 58.595 13.695 ;
      RECT 60.755 8.655 65.795 13.695 ;
      RECT 10.355 19.305 15.395 24.345 ;
      RECT 17.555 19.305 22.595 24.345 ;
      RECT 53.555 19.305 58.595 24.345 ;
      RECT 60.755 19.305 65.795 24.345 ;
      RECT 10.355 29.955 15.395 34.995 ;
      RECT 24.755 29.955 29.795 34.995 ;
      RECT 46.355 29.955 51.395 34.995 ;
      RECT 60.755 29.955 65.795 34.995 ;
      RECT 10.355 40.605 15.395 45.645 ;
      RECT 60.755 40.605 65.795 45.645 ;
      RECT 10.355 51.255 15.395 56.295 ;
      RECT 60.755 51.255 65.795 56.295 ;
      RECT 10.355 61.905 15.395 66.945 ;
      RECT 24.755 61.905 29.795 66.945 ;
      RECT 46.355 61.905 51.395 66.945 ;
      RECT 60.755 61.905 65.795 66.945 ;
      RECT 10.355 72.555 15.395 77.595 ;
      RECT 17.555 72.555 22.595 77.595 ;
      RECT 53.555 72.555 58.595 77.595 ;
      RECT 60.755 72.555 65.795 77.595 ;
      RECT 10.355 83.205 15.395 88.245 ;
      RECT 17.555 83.205 22.595 88.245 ;
      RECT 24.755 83.205 29.795 88.245 ;
      RECT 31.955 83.205 36.995 88.245 ;
      RECT 39.155 83.205 44.195 88.245 ;
      RECT 46.355 83.205 51.395 88.245 ;
      RECT 53.555 83.205 58.595 88.245 ;
      RECT 60.755 83.205 65.795 88.245 ;
    LAYER TopMetal2 ;
      RECT 6.900 4.100 72.675 7.100 ;
      RECT 10.425 7.100 15.325 89.800 ;
      RECT 17.625 7.100 22.525 89.800 ;
      RECT 24.825 7.100 29.725 89.800 ;
      RECT 32.025 7.100 36.925 89.800 ;
      RECT 39.225 7.100 44.125 89.800 ;
      RECT 46.425 7.100 51.325 89.800 ;
      RECT 53.625 7.100 58.525 89.800 ;
      RECT 60.825 7.100 65.725 89.800 ;
      RECT 67.775 7.100 72.675 89.800 ;
      RECT 6.900 89.800 72.675 92.800 ;
  END
END feedback_bank

END LIBRARY
