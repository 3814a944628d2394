# written by python -m fanlight.layout.lef (make lef); generated, do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO integrator_amp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN integrator_amp 0 0 ;
  SIZE 51.640 BY 137.600 ;
  SYMMETRY X Y ;
  PIN gate
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 10.070 77.850 10.670 78.250 ;
    END
  END gate
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 12.470 90.610 13.070 103.420 ;
    END
  END out
  PIN vref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 8.870 89.910 9.470 90.310 ;
    END
  END vref
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 5.270 40.260 5.870 49.920 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 4.070 4.270 4.670 122.570 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 2.870 0.670 3.470 82.440 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.370 0.370 51.270 1.370 ;
      RECT 0.370 1.370 1.370 136.230 ;
      RECT 50.270 1.370 51.270 136.230 ;
      RECT 17.840 35.840 21.720 36.340 ;
      RECT 17.840 36.340 18.340 41.860 ;
      RECT 21.220 36.340 21.720 41.860 ;
      RECT 18.790 36.790 20.770 37.290 ;
      RECT 19.635 37.290 19.845 39.950 ;
      RECT 20.515 37.650 20.725 39.950 ;
      RECT 18.790 40.310 20.430 40.610 ;
      RECT 17.840 41.860 21.720 42.360 ;
      RECT 17.840 44.400 21.720 44.900 ;
      RECT 17.840 44.900 18.340 50.420 ;
      RECT 21.220 44.900 21.720 50.420 ;
      RECT 18.790 45.350 20.770 45.850 ;
      RECT 19.635 45.850 19.845 48.510 ;
      RECT 20.515 46.210 20.725 48.510 ;
      RECT 18.790 48.870 20.430 49.170 ;
      RECT 17.840 50.420 21.720 50.920 ;
      RECT 17.840 52.960 26.360 53.460 ;
      RECT 17.840 53.460 18.340 63.480 ;
      RECT 25.860 53.460 26.360 63.480 ;
      RECT 18.790 53.910 25.410 54.410 ;
      RECT 21.015 54.410 21.225 60.570 ;
      RECT 23.775 54.410 23.985 60.570 ;
      RECT 19.635 54.770 19.845 60.570 ;
      RECT 22.395 54.770 22.605 60.570 ;
      RECT 25.155 54.770 25.365 60.570 ;
      RECT 18.790 60.930 25.070 61.230 ;
      RECT 17.840 63.480 26.360 63.980 ;
      RECT 17.840 66.020 34.120 66.520 ;
      RECT 17.840 66.520 18.340 79.450 ;
      RECT 33.620 66.520 34.120 79.950 ;
      RECT 18.790 66.970 33.170 67.470 ;
      RECT 19.635 67.470 19.845 77.535 ;
      RECT 21.295 67.470 21.505 77.535 ;
      RECT 22.955 67.470 23.165 77.535 ;
      RECT 24.615 67.470 24.825 77.535 ;
      RECT 26.275 67.470 26.485 77.535 ;
      RECT 27.935 67.470 28.145 77.535 ;
      RECT 29.595 67.470 29.805 77.535 ;
      RECT 31.255 67.470 31.465 77.535 ;
      RECT 32.915 67.470 33.125 77.535 ;
      RECT 20.465 67.830 20.675 77.535 ;
      RECT 22.125 67.830 22.335 77.535 ;
      RECT 23.785 67.830 23.995 77.535 ;
      RECT 25.445 67.830 25.655 77.535 ;
      RECT 27.105 67.830 27.315 77.535 ;
      RECT 28.765 67.830 28.975 77.535 ;
      RECT 30.425 67.830 30.635 77.535 ;
      RECT 32.085 67.830 32.295 77.535 ;
      RECT 18.790 77.900 32.830 78.200 ;
      RECT 17.840 79.450 33.620 79.950 ;
      RECT 17.840 81.990 23.600 82.490 ;
      RECT 17.840 82.490 18.340 91.510 ;
      RECT 23.100 82.490 23.600 91.510 ;
      RECT 18.790 82.940 22.650 83.440 ;
      RECT 19.635 83.440 19.845 89.600 ;
      RECT 22.395 83.440 22.605 89.600 ;
      RECT 21.015 83.800 21.225 89.600 ;
      RECT 18.790 89.960 22.310 90.260 ;
      RECT 17.840 91.510 23.600 92.010 ;
      RECT 18.190 94.400 22.070 94.900 ;
      RECT 18.190 94.900 18.690 103.920 ;
      RECT 21.570 94.900 22.070 103.920 ;
      RECT 19.140 95.350 21.120 95.850 ;
      RECT 19.985 95.850 20.195 102.010 ;
      RECT 20.865 96.210 21.075 102.010 ;
      RECT 19.140 102.370 20.780 102.670 ;
      RECT 18.190 103.920 22.070 104.420 ;
      RECT 18.190 107.160 34.990 107.660 ;
      RECT 18.190 107.660 18.690 118.880 ;
      RECT 34.490 107.660 34.990 119.380 ;
      RECT 19.140 108.110 34.040 108.610 ;
      RECT 19.985 108.610 20.195 115.970 ;
      RECT 22.745 108.610 22.955 115.970 ;
      RECT 25.505 108.610 25.715 115.970 ;
      RECT 28.265 108.610 28.475 115.970 ;
      RECT 31.025 108.610 31.235 115.970 ;
      RECT 33.785 108.610 33.995 115.970 ;
      RECT 21.365 108.970 21.575 115.970 ;
      RECT 24.125 108.970 24.335 115.970 ;
      RECT 26.885 108.970 27.095 115.970 ;
      RECT 29.645 108.970 29.855 115.970 ;
      RECT 32.405 108.970 32.615 115.970 ;
      RECT 19.140 116.330 33.700 116.630 ;
      RECT 18.190 118.880 34.490 119.380 ;
      RECT 18.190 122.120 23.830 122.620 ;
      RECT 18.190 122.620 18.690 133.610 ;
      RECT 23.330 122.620 23.830 133.610 ;
      RECT 19.140 123.070 22.880 123.570 ;
      RECT 19.985 123.570 20.195 131.695 ;
      RECT 21.745 123.570 21.955 131.695 ;
      RECT 20.865 123.930 21.075 131.695 ;
      RECT 22.625 123.930 22.835 131.695 ;
      RECT 19.140 132.060 22.540 132.360 ;
      RECT 18.190 133.610 23.830 134.110 ;
      RECT 0.370 136.230 51.270 137.230 ;
    LAYER Metal2 ;
      RECT 2.970 0.670 3.370 1.070 ;
      RECT 17.840 35.890 18.240 36.290 ;
      RECT 18.790 36.840 19.190 37.240 ;
      RECT 20.520 37.835 20.720 40.910 ;
      RECT 18.790 40.260 19.190 40.660 ;
      RECT 18.790 40.910 20.770 41.410 ;
      RECT 17.840 44.450 18.240 44.850 ;
      RECT 18.790 45.400 19.190 45.800 ;
      RECT 20.520 46.395 20.720 49.470 ;
      RECT 18.790 48.820 19.190 49.220 ;
      RECT 18.790 49.470 20.770 49.970 ;
      RECT 17.840 53.010 18.240 53.410 ;
      RECT 18.790 53.960 19.190 54.360 ;
      RECT 19.640 54.860 19.840 62.230 ;
      RECT 22.400 54.860 22.600 63.030 ;
      RECT 25.160 54.860 25.360 62.230 ;
      RECT 18.790 60.880 19.190 61.280 ;
      RECT 17.840 66.070 18.240 66.470 ;
      RECT 18.790 67.020 19.190 67.420 ;
      RECT 20.470 68.025 20.670 78.500 ;
      RECT 22.130 68.025 22.330 78.500 ;
      RECT 23.790 68.025 23.990 78.500 ;
      RECT 25.450 68.025 25.650 78.500 ;
      RECT 27.110 68.025 27.310 78.500 ;
      RECT 28.770 68.025 28.970 78.500 ;
      RECT 30.430 68.025 30.630 78.500 ;
      RECT 32.090 68.025 32.290 78.500 ;
      RECT 18.790 77.850 19.190 78.250 ;
      RECT 18.790 78.500 33.170 79.000 ;
      RECT 17.840 82.040 18.240 82.440 ;
      RECT 18.790 82.990 19.190 83.390 ;
      RECT 21.020 83.890 21.220 90.560 ;
      RECT 18.790 89.910 19.190 90.310 ;
      RECT 18.790 90.560 22.650 91.060 ;
      RECT 18.190 94.450 18.590 94.850 ;
      RECT 19.140 95.400 19.540 95.800 ;
      RECT 20.870 96.300 21.070 102.970 ;
      RECT 19.140 102.320 19.540 102.720 ;
      RECT 19.140 102.970 21.120 103.470 ;
      RECT 18.190 107.210 18.590 107.610 ;
      RECT 19.140 108.160 19.540 108.560 ;
      RECT 21.370 109.045 21.570 117.630 ;
      RECT 24.130 109.045 24.330 117.630 ;
      RECT 26.890 109.045 27.090 118.430 ;
      RECT 29.650 109.045 29.850 117.630 ;
      RECT 32.410 109.045 32.610 117.630 ;
      RECT 19.140 116.280 19.540 116.680 ;
      RECT 18.190 122.170 18.590 122.570 ;
      RECT 19.140 123.120 19.540 123.520 ;
      RECT 20.870 123.975 21.070 132.660 ;
      RECT 22.630 123.975 22.830 132.660 ;
      RECT 19.140 132.010 19.540 132.410 ;
      RECT 19.140 132.660 22.880 133.160 ;
    LAYER Metal3 ;
      RECT 2.970 0.670 3.370 1.070 ;
      RECT 4.170 4.270 19.370 4.670 ;
      RECT 2.970 35.890 18.240 36.290 ;
      RECT 6.570 36.840 19.190 37.240 ;
      RECT 5.370 40.260 19.190 40.660 ;
      RECT 14.970 40.960 19.190 41.360 ;
      RECT 2.970 44.450 18.240 44.850 ;
      RECT 7.770 45.400 19.190 45.800 ;
      RECT 5.370 48.820 19.190 49.220 ;
      RECT 5.370 49.520 19.190 49.920 ;
      RECT 2.970 53.010 18.240 53.410 ;
      RECT 2.970 53.960 19.190 54.360 ;
      RECT 7.770 60.880 19.190 61.280 ;
      RECT 18.790 61.730 25.410 62.230 ;
      RECT 7.770 61.780 18.790 62.180 ;
      RECT 18.790 62.530 25.410 63.030 ;
      RECT 6.570 62.580 18.790 62.980 ;
      RECT 2.970 66.070 18.240 66.470 ;
      RECT 2.970 67.020 19.190 67.420 ;
      RECT 10.170 77.850 19.190 78.250 ;
      RECT 11.370 78.550 19.190 78.950 ;
      RECT 2.970 82.040 18.240 82.440 ;
      RECT 11.370 82.990 19.190 83.390 ;
      RECT 8.970 89.910 19.190 90.310 ;
      RECT 12.570 90.610 19.190 91.010 ;
      RECT 4.170 94.450 18.590 94.850 ;
      RECT 13.770 95.400 19.540 95.800 ;
      RECT 14.970 102.320 19.540 102.720 ;
      RECT 12.570 103.020 19.540 103.420 ;
      RECT 4.170 107.210 18.590 107.610 ;
      RECT 4.170 108.160 19.540 108.560 ;
      RECT 16.170 116.280 19.540 116.680 ;
      RECT 19.140 117.130 34.040 117.630 ;
      RECT 13.770 117.180 19.140 117.580 ;
      RECT 19.140 117.930 34.040 118.430 ;
      RECT 16.170 117.980 19.140 118.380 ;
      RECT 4.170 122.170 18.590 122.570 ;
      RECT 16.170 123.120 19.540 123.520 ;
      RECT 14.970 132.010 19.540 132.410 ;
      RECT 14.970 132.710 19.540 133.110 ;
    LAYER Metal4 ;
      RECT 18.970 4.270 19.370 4.670 ;
      RECT 16.070 18.270 16.670 123.520 ;
      RECT 6.470 36.840 7.070 62.980 ;
      RECT 14.870 40.960 15.470 133.110 ;
      RECT 7.670 45.400 8.270 62.180 ;
      RECT 11.270 78.550 11.870 83.390 ;
      RECT 13.670 95.400 14.270 117.580 ;
    LAYER Metal5 ;
      RECT 17.570 2.870 48.770 34.070 ;
      RECT 16.060 18.160 16.680 18.780 ;
    LAYER TopMetal1 ;
      RECT 18.680 3.980 47.660 32.960 ;
      RECT 15.550 17.650 18.680 19.290 ;
  END
END integrator_amp

END LIBRARY
