VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dco_conv
  CLASS BLOCK ;
  FOREIGN dco_conv 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 85.610 BY 29.580 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.680 26.300 82.930 26.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 0.200 84.830 0.580 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 43.920 0.000 44.220 15.450 ;
    END
  END EN
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.950 0.000 12.250 7.650 ;
    END
  END C3
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.120 0.000 22.420 8.850 ;
    END
  END C2
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.840 0.000 28.140 9.450 ;
    END
  END C1
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.730 0.000 19.030 8.250 ;
    END
  END C0
  PIN CB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 34.620 16.150 34.920 29.580 ;
    END
  END CB3
  PIN CB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 31.230 17.350 31.530 29.580 ;
    END
  END CB2
  PIN CB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.450 17.950 24.750 29.580 ;
    END
  END CB1
  PIN CB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 15.340 16.750 15.640 29.580 ;
    END
  END CB0
  PIN F5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.350 0.000 55.650 8.850 ;
    END
  END F5
  PIN F4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 51.960 0.000 52.260 8.250 ;
    END
  END F4
  PIN F3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.930 0.000 46.230 7.650 ;
    END
  END F3
  PIN F2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 65.520 0.000 65.820 9.450 ;
    END
  END F2
  PIN F1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 72.300 0.000 72.600 9.450 ;
    END
  END F1
  PIN F0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 62.130 0.000 62.430 9.450 ;
    END
  END F0
  PIN FB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 79.080 17.950 79.380 29.580 ;
    END
  END FB5
  PIN FB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.940 16.150 48.240 29.580 ;
    END
  END FB4
  PIN FB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.010 16.750 38.310 29.580 ;
    END
  END FB3
  PIN FB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 75.690 17.350 75.990 29.580 ;
    END
  END FB2
  PIN FB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 68.910 18.550 69.210 29.580 ;
    END
  END FB1
  PIN FB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 58.740 17.350 59.040 29.580 ;
    END
  END FB0
  PIN OUT
    DIRECTION OUTPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 49.950 0.000 50.250 13.050 ;
    END
  END OUT
  OBS
    LAYER Metal1 ;
      RECT 0.140 0.140 85.470 0.200 ;
      RECT 0.140 0.200 0.780 0.580 ;
      RECT 0.140 0.580 85.470 0.690 ;
      RECT 0.140 0.690 0.640 28.890 ;
      RECT 0.140 28.890 85.470 29.440 ;
      RECT 0.225 0.090 85.385 0.140 ;
      RECT 0.225 29.440 85.385 29.490 ;
      RECT 2.605 26.130 83.005 26.300 ;
      RECT 2.605 26.300 2.680 26.900 ;
      RECT 2.605 26.900 83.005 27.070 ;
      RECT 3.150 0.690 3.820 6.060 ;
      RECT 3.150 6.060 3.310 6.800 ;
      RECT 3.150 19.400 3.310 20.890 ;
      RECT 3.150 20.890 3.820 26.130 ;
      RECT 3.660 6.060 3.820 6.800 ;
      RECT 3.660 19.400 3.820 20.890 ;
      RECT 4.005 10.240 4.305 10.560 ;
      RECT 4.420 6.265 4.720 6.585 ;
      RECT 4.420 19.990 4.720 20.310 ;
      RECT 4.490 6.050 4.650 6.265 ;
      RECT 4.490 6.585 4.650 6.800 ;
      RECT 4.490 19.400 4.650 19.990 ;
      RECT 4.490 20.310 4.650 20.900 ;
      RECT 5.990 0.690 6.150 6.800 ;
      RECT 5.990 19.400 6.150 26.130 ;
      RECT 6.610 7.240 6.910 7.560 ;
      RECT 6.610 16.240 6.910 16.560 ;
      RECT 7.370 5.600 7.530 6.800 ;
      RECT 7.370 19.400 7.530 21.800 ;
      RECT 7.555 10.240 7.855 10.560 ;
      RECT 7.810 6.040 8.110 6.360 ;
      RECT 7.810 20.440 8.110 20.760 ;
      RECT 7.880 5.600 8.040 6.040 ;
      RECT 7.880 6.360 8.040 6.800 ;
      RECT 7.880 19.400 8.040 20.440 ;
      RECT 7.880 20.760 8.040 21.800 ;
      RECT 9.380 0.690 9.540 6.800 ;
      RECT 9.380 19.400 9.540 26.130 ;
      RECT 10.000 7.840 10.300 8.160 ;
      RECT 10.000 16.840 10.300 17.160 ;
      RECT 10.760 6.175 10.920 6.800 ;
      RECT 10.760 19.400 10.920 20.025 ;
      RECT 10.945 10.240 11.245 10.560 ;
      RECT 11.200 6.490 11.500 6.810 ;
      RECT 11.200 19.540 11.500 19.860 ;
      RECT 11.270 19.400 11.430 19.540 ;
      RECT 11.270 19.860 11.430 20.000 ;
      RECT 12.770 0.690 12.930 6.800 ;
      RECT 12.770 19.400 12.930 26.130 ;
      RECT 13.390 8.440 13.690 8.760 ;
      RECT 13.390 17.440 13.690 17.760 ;
      RECT 14.150 5.600 14.310 6.800 ;
      RECT 14.150 19.400 14.310 21.800 ;
      RECT 14.335 10.240 14.635 10.560 ;
      RECT 14.590 6.040 14.890 6.360 ;
      RECT 14.590 20.440 14.890 20.760 ;
      RECT 14.660 5.600 14.820 6.040 ;
      RECT 14.660 6.360 14.820 6.800 ;
      RECT 14.660 19.400 14.820 20.440 ;
      RECT 14.660 20.760 14.820 21.800 ;
      RECT 16.090 6.340 16.390 6.660 ;
      RECT 16.090 19.840 16.390 20.160 ;
      RECT 16.160 6.200 16.320 6.340 ;
      RECT 16.160 6.660 16.320 6.800 ;
      RECT 16.160 19.400 16.320 19.840 ;
      RECT 16.160 20.160 16.320 20.600 ;
      RECT 16.345 10.240 16.645 10.560 ;
      RECT 16.670 6.175 16.830 6.800 ;
      RECT 16.670 19.400 16.830 20.600 ;
      RECT 17.290 9.040 17.590 9.360 ;
      RECT 17.290 18.040 17.590 18.360 ;
      RECT 18.050 0.690 18.210 6.800 ;
      RECT 18.050 19.400 18.210 26.130 ;
      RECT 19.480 6.040 19.780 6.360 ;
      RECT 19.480 20.440 19.780 20.760 ;
      RECT 19.550 5.600 19.710 6.040 ;
      RECT 19.550 6.360 19.710 6.800 ;
      RECT 19.550 19.400 19.710 20.440 ;
      RECT 19.550 20.760 19.710 21.800 ;
      RECT 19.735 10.240 20.035 10.560 ;
      RECT 20.060 5.600 20.220 6.800 ;
      RECT 20.060 19.400 20.220 21.800 ;
      RECT 20.680 7.240 20.980 7.560 ;
      RECT 20.680 16.240 20.980 16.560 ;
      RECT 21.440 0.690 21.600 6.800 ;
      RECT 21.440 19.400 21.600 26.130 ;
      RECT 22.940 0.690 23.100 6.800 ;
      RECT 22.940 19.400 23.100 26.130 ;
      RECT 23.285 12.640 23.585 12.960 ;
      RECT 23.700 6.265 24.000 6.585 ;
      RECT 23.700 19.990 24.000 20.310 ;
      RECT 23.770 6.050 23.930 6.265 ;
      RECT 23.770 6.585 23.930 6.800 ;
      RECT 23.770 19.400 23.930 19.990 ;
      RECT 23.770 20.310 23.930 20.900 ;
      RECT 25.270 0.690 25.430 6.800 ;
      RECT 25.270 19.400 25.430 26.130 ;
      RECT 25.890 7.240 26.190 7.560 ;
      RECT 25.890 16.240 26.190 16.560 ;
      RECT 26.650 5.600 26.810 6.800 ;
      RECT 26.650 19.400 26.810 21.800 ;
      RECT 26.835 12.640 27.135 12.960 ;
      RECT 27.090 6.040 27.390 6.360 ;
      RECT 27.090 20.440 27.390 20.760 ;
      RECT 27.160 5.600 27.320 6.040 ;
      RECT 27.160 6.360 27.320 6.800 ;
      RECT 27.160 19.400 27.320 20.440 ;
      RECT 27.160 20.760 27.320 21.800 ;
      RECT 28.660 0.690 28.820 6.800 ;
      RECT 28.660 19.400 28.820 26.130 ;
      RECT 29.280 7.840 29.580 8.160 ;
      RECT 29.280 16.840 29.580 17.160 ;
      RECT 30.040 6.175 30.200 6.800 ;
      RECT 30.040 19.400 30.200 20.025 ;
      RECT 30.225 12.640 30.525 12.960 ;
      RECT 30.480 6.490 30.780 6.810 ;
      RECT 30.480 19.540 30.780 19.860 ;
      RECT 30.550 19.400 30.710 19.540 ;
      RECT 30.550 19.860 30.710 20.000 ;
      RECT 32.050 0.690 32.210 6.800 ;
      RECT 32.050 19.400 32.210 26.130 ;
      RECT 32.670 8.440 32.970 8.760 ;
      RECT 32.670 17.440 32.970 17.760 ;
      RECT 33.430 5.600 33.590 6.800 ;
      RECT 33.430 19.400 33.590 21.800 ;
      RECT 33.615 12.640 33.915 12.960 ;
      RECT 33.870 6.040 34.170 6.360 ;
      RECT 33.870 20.440 34.170 20.760 ;
      RECT 33.940 5.600 34.100 6.040 ;
      RECT 33.940 6.360 34.100 6.800 ;
      RECT 33.940 19.400 34.100 20.440 ;
      RECT 33.940 20.760 34.100 21.800 ;
      RECT 35.370 6.340 35.670 6.660 ;
      RECT 35.370 19.840 35.670 20.160 ;
      RECT 35.440 6.200 35.600 6.340 ;
      RECT 35.440 6.660 35.600 6.800 ;
      RECT 35.440 19.400 35.600 19.840 ;
      RECT 35.440 20.160 35.600 20.600 ;
      RECT 35.625 12.640 35.925 12.960 ;
      RECT 35.950 6.175 36.110 6.800 ;
      RECT 35.950 19.400 36.110 20.600 ;
      RECT 36.570 9.040 36.870 9.360 ;
      RECT 36.570 18.040 36.870 18.360 ;
      RECT 37.330 0.690 37.490 6.800 ;
      RECT 37.330 19.400 37.490 26.130 ;
      RECT 38.760 6.040 39.060 6.360 ;
      RECT 38.760 20.440 39.060 20.760 ;
      RECT 38.830 5.600 38.990 6.040 ;
      RECT 38.830 6.360 38.990 6.800 ;
      RECT 38.830 19.400 38.990 20.440 ;
      RECT 38.830 20.760 38.990 21.800 ;
      RECT 39.015 12.640 39.315 12.960 ;
      RECT 39.340 5.600 39.500 6.800 ;
      RECT 39.340 19.400 39.500 21.800 ;
      RECT 39.960 7.240 40.260 7.560 ;
      RECT 39.960 16.240 40.260 16.560 ;
      RECT 40.720 0.690 40.880 6.800 ;
      RECT 40.720 19.400 40.880 26.130 ;
      RECT 42.150 1.520 42.450 1.840 ;
      RECT 42.220 1.840 42.380 6.800 ;
      RECT 42.220 19.400 42.380 26.130 ;
      RECT 42.405 13.840 42.705 14.160 ;
      RECT 42.660 25.240 42.960 25.560 ;
      RECT 42.730 5.900 42.890 6.800 ;
      RECT 42.730 19.400 42.890 25.240 ;
      RECT 42.915 15.040 43.215 15.360 ;
      RECT 43.240 0.690 43.400 6.800 ;
      RECT 43.240 19.400 43.400 26.130 ;
      RECT 44.740 0.690 44.900 6.800 ;
      RECT 44.740 19.400 44.900 26.130 ;
      RECT 44.925 10.240 45.225 10.560 ;
      RECT 45.180 6.190 45.480 6.510 ;
      RECT 45.180 19.840 45.480 20.160 ;
      RECT 45.250 5.900 45.410 6.190 ;
      RECT 45.250 6.510 45.410 6.800 ;
      RECT 45.250 19.400 45.410 19.840 ;
      RECT 45.250 20.160 45.410 20.600 ;
      RECT 46.750 0.690 46.910 6.800 ;
      RECT 46.750 19.400 46.910 26.130 ;
      RECT 46.935 12.640 47.235 12.960 ;
      RECT 47.190 6.490 47.490 6.810 ;
      RECT 47.190 19.540 47.490 19.860 ;
      RECT 47.260 19.400 47.420 19.540 ;
      RECT 47.260 19.860 47.420 20.000 ;
      RECT 48.760 0.690 48.920 6.800 ;
      RECT 48.760 19.400 48.920 26.130 ;
      RECT 48.945 10.240 49.245 10.560 ;
      RECT 49.200 6.240 49.500 6.560 ;
      RECT 49.200 20.040 49.500 20.360 ;
      RECT 49.270 6.000 49.430 6.240 ;
      RECT 49.270 6.560 49.430 6.800 ;
      RECT 49.270 19.400 49.430 20.040 ;
      RECT 49.270 20.360 49.430 21.000 ;
      RECT 50.770 0.690 50.930 6.800 ;
      RECT 50.770 19.400 50.930 26.130 ;
      RECT 50.955 11.440 51.255 11.760 ;
      RECT 51.210 5.340 51.510 5.660 ;
      RECT 51.210 21.840 51.510 22.160 ;
      RECT 51.280 4.200 51.440 5.340 ;
      RECT 51.280 5.660 51.440 6.800 ;
      RECT 51.280 19.400 51.440 21.840 ;
      RECT 51.280 22.160 51.440 24.600 ;
      RECT 52.780 0.690 52.940 6.800 ;
      RECT 52.780 19.400 52.940 26.130 ;
      RECT 53.400 7.240 53.700 7.560 ;
      RECT 53.400 16.840 53.700 17.160 ;
      RECT 54.160 5.650 54.320 6.800 ;
      RECT 54.160 19.400 54.320 20.550 ;
      RECT 54.345 11.440 54.645 11.760 ;
      RECT 54.600 6.065 54.900 6.385 ;
      RECT 54.600 19.815 54.900 20.135 ;
      RECT 54.670 5.650 54.830 6.065 ;
      RECT 54.670 6.385 54.830 6.800 ;
      RECT 54.670 19.400 54.830 19.815 ;
      RECT 54.670 20.135 54.830 20.550 ;
      RECT 56.170 0.690 56.330 6.800 ;
      RECT 56.170 19.400 56.330 26.130 ;
      RECT 56.790 7.840 57.090 8.160 ;
      RECT 56.790 16.240 57.090 16.560 ;
      RECT 57.550 4.570 57.710 6.800 ;
      RECT 57.550 19.400 57.710 21.630 ;
      RECT 57.735 11.440 58.035 11.760 ;
      RECT 57.990 5.525 58.290 5.845 ;
      RECT 57.990 20.355 58.290 20.675 ;
      RECT 58.060 4.570 58.220 5.525 ;
      RECT 58.060 5.845 58.220 6.800 ;
      RECT 58.060 19.400 58.220 20.355 ;
      RECT 58.060 20.675 58.220 21.630 ;
      RECT 59.560 0.690 59.720 6.800 ;
      RECT 59.560 19.400 59.720 26.130 ;
      RECT 60.180 8.440 60.480 8.760 ;
      RECT 60.180 18.040 60.480 18.360 ;
      RECT 60.940 2.480 61.100 6.800 ;
      RECT 60.940 19.400 61.100 23.720 ;
      RECT 61.125 11.440 61.425 11.760 ;
      RECT 61.380 4.480 61.680 4.800 ;
      RECT 61.380 21.400 61.680 21.720 ;
      RECT 61.450 2.480 61.610 4.480 ;
      RECT 61.450 4.800 61.610 6.800 ;
      RECT 61.450 19.400 61.610 21.400 ;
      RECT 61.450 21.720 61.610 23.720 ;
      RECT 62.950 0.690 63.110 6.800 ;
      RECT 62.950 19.400 63.110 26.130 ;
      RECT 63.570 9.040 63.870 9.360 ;
      RECT 63.570 17.440 63.870 17.760 ;
      RECT 64.330 6.175 64.490 6.800 ;
      RECT 64.330 19.400 64.490 20.025 ;
      RECT 64.515 11.440 64.815 11.760 ;
      RECT 64.770 6.490 65.070 6.810 ;
      RECT 64.770 19.390 65.070 19.710 ;
      RECT 66.340 0.690 66.500 6.800 ;
      RECT 66.340 19.400 66.500 26.130 ;
      RECT 66.960 9.040 67.260 9.360 ;
      RECT 66.960 17.440 67.260 17.760 ;
      RECT 67.720 5.650 67.880 6.800 ;
      RECT 67.720 19.400 67.880 20.550 ;
      RECT 67.905 11.440 68.205 11.760 ;
      RECT 68.160 6.065 68.460 6.385 ;
      RECT 68.160 19.815 68.460 20.135 ;
      RECT 68.230 5.650 68.390 6.065 ;
      RECT 68.230 6.385 68.390 6.800 ;
      RECT 68.230 19.400 68.390 19.815 ;
      RECT 68.230 20.135 68.390 20.550 ;
      RECT 69.660 6.340 69.960 6.660 ;
      RECT 69.660 19.540 69.960 19.860 ;
      RECT 69.730 6.200 69.890 6.340 ;
      RECT 69.730 6.660 69.890 6.800 ;
      RECT 69.730 19.400 69.890 19.540 ;
      RECT 69.730 19.860 69.890 20.000 ;
      RECT 69.915 11.440 70.215 11.760 ;
      RECT 70.240 6.175 70.400 6.800 ;
      RECT 70.240 19.400 70.400 20.025 ;
      RECT 70.860 9.040 71.160 9.360 ;
      RECT 70.860 18.640 71.160 18.960 ;
      RECT 71.620 0.690 71.780 6.800 ;
      RECT 71.620 19.400 71.780 26.130 ;
      RECT 73.050 4.480 73.350 4.800 ;
      RECT 73.050 21.400 73.350 21.720 ;
      RECT 73.120 2.480 73.280 4.480 ;
      RECT 73.120 4.800 73.280 6.800 ;
      RECT 73.120 19.400 73.280 21.400 ;
      RECT 73.120 21.720 73.280 23.720 ;
      RECT 73.305 11.440 73.605 11.760 ;
      RECT 73.630 2.480 73.790 6.800 ;
      RECT 73.630 19.400 73.790 23.720 ;
      RECT 74.250 8.440 74.550 8.760 ;
      RECT 74.250 18.040 74.550 18.360 ;
      RECT 75.010 0.690 75.170 6.800 ;
      RECT 75.010 19.400 75.170 26.130 ;
      RECT 76.440 5.525 76.740 5.845 ;
      RECT 76.440 20.355 76.740 20.675 ;
      RECT 76.510 4.570 76.670 5.525 ;
      RECT 76.510 5.845 76.670 6.800 ;
      RECT 76.510 19.400 76.670 20.355 ;
      RECT 76.510 20.675 76.670 21.630 ;
      RECT 76.695 11.440 76.995 11.760 ;
      RECT 77.020 4.570 77.180 6.800 ;
      RECT 77.020 19.400 77.180 21.630 ;
      RECT 77.640 7.840 77.940 8.160 ;
      RECT 77.640 16.240 77.940 16.560 ;
      RECT 78.400 0.690 78.560 6.800 ;
      RECT 78.400 19.400 78.560 26.130 ;
      RECT 79.830 6.065 80.130 6.385 ;
      RECT 79.830 19.815 80.130 20.135 ;
      RECT 79.900 5.650 80.060 6.065 ;
      RECT 79.900 6.385 80.060 6.800 ;
      RECT 79.900 19.400 80.060 19.815 ;
      RECT 79.900 20.135 80.060 20.550 ;
      RECT 80.085 11.440 80.385 11.760 ;
      RECT 80.410 5.650 80.570 6.800 ;
      RECT 80.410 19.400 80.570 20.550 ;
      RECT 81.030 7.240 81.330 7.560 ;
      RECT 81.030 16.840 81.330 17.160 ;
      RECT 81.790 0.690 82.460 5.660 ;
      RECT 81.790 5.660 81.950 6.800 ;
      RECT 81.790 19.400 81.950 20.540 ;
      RECT 81.790 20.540 82.460 26.130 ;
      RECT 82.300 5.660 82.460 6.800 ;
      RECT 82.300 19.400 82.460 20.540 ;
      RECT 82.930 26.300 83.005 26.900 ;
      RECT 84.830 0.200 85.470 0.580 ;
      RECT 84.970 0.690 85.470 28.890 ;
    LAYER Metal2 ;
      RECT 3.855 10.270 39.210 10.530 ;
      RECT 4.270 11.470 80.535 11.730 ;
      RECT 4.440 6.145 4.700 6.705 ;
      RECT 4.440 19.870 4.700 20.430 ;
      RECT 6.460 7.270 40.410 7.530 ;
      RECT 6.460 16.270 40.410 16.530 ;
      RECT 7.830 5.920 8.090 6.480 ;
      RECT 7.830 20.320 8.090 20.880 ;
      RECT 9.850 7.870 29.730 8.130 ;
      RECT 9.850 16.870 29.730 17.130 ;
      RECT 11.220 6.370 11.480 6.930 ;
      RECT 11.220 19.420 11.480 19.980 ;
      RECT 13.240 8.470 33.120 8.730 ;
      RECT 13.240 17.470 33.120 17.730 ;
      RECT 14.610 5.920 14.870 6.480 ;
      RECT 14.610 20.320 14.870 20.880 ;
      RECT 16.110 6.220 16.370 6.780 ;
      RECT 16.110 19.720 16.370 20.280 ;
      RECT 17.140 9.070 37.020 9.330 ;
      RECT 17.140 18.070 37.020 18.330 ;
      RECT 19.500 5.920 19.760 6.480 ;
      RECT 19.500 20.320 19.760 20.880 ;
      RECT 23.135 12.670 47.385 12.930 ;
      RECT 23.720 6.145 23.980 6.705 ;
      RECT 23.720 19.870 23.980 20.430 ;
      RECT 27.110 5.920 27.370 6.480 ;
      RECT 27.110 20.320 27.370 20.880 ;
      RECT 30.500 6.370 30.760 6.930 ;
      RECT 30.500 19.420 30.760 19.980 ;
      RECT 33.890 5.920 34.150 6.480 ;
      RECT 33.890 20.320 34.150 20.880 ;
      RECT 35.390 6.220 35.650 6.780 ;
      RECT 35.390 19.720 35.650 20.280 ;
      RECT 37.860 16.870 81.480 17.130 ;
      RECT 38.780 5.920 39.040 6.480 ;
      RECT 38.780 20.320 39.040 20.880 ;
      RECT 41.250 1.550 42.600 1.810 ;
      RECT 41.250 10.270 45.375 10.530 ;
      RECT 41.250 25.270 43.110 25.530 ;
      RECT 42.255 13.870 80.280 14.130 ;
      RECT 42.765 15.070 44.370 15.330 ;
      RECT 45.200 6.070 45.460 6.630 ;
      RECT 45.200 19.720 45.460 20.280 ;
      RECT 45.780 7.270 81.480 7.530 ;
      RECT 47.040 10.270 49.395 10.530 ;
      RECT 47.210 6.370 47.470 6.930 ;
      RECT 47.210 19.420 47.470 19.980 ;
      RECT 47.790 16.270 78.090 16.530 ;
      RECT 49.050 12.670 50.400 12.930 ;
      RECT 49.220 6.120 49.480 6.680 ;
      RECT 49.220 19.920 49.480 20.480 ;
      RECT 51.230 5.220 51.490 5.780 ;
      RECT 51.230 21.720 51.490 22.280 ;
      RECT 51.810 7.870 78.090 8.130 ;
      RECT 54.620 5.945 54.880 6.505 ;
      RECT 54.620 19.695 54.880 20.255 ;
      RECT 55.200 8.470 74.700 8.730 ;
      RECT 58.010 5.405 58.270 5.965 ;
      RECT 58.010 20.235 58.270 20.795 ;
      RECT 58.590 17.470 64.020 17.730 ;
      RECT 60.030 18.070 79.530 18.330 ;
      RECT 61.400 4.360 61.660 4.920 ;
      RECT 61.400 21.280 61.660 21.840 ;
      RECT 61.980 9.070 64.020 9.330 ;
      RECT 64.790 6.370 65.050 6.930 ;
      RECT 64.790 19.270 65.050 19.830 ;
      RECT 65.370 9.070 67.410 9.330 ;
      RECT 66.810 17.470 76.140 17.730 ;
      RECT 68.180 5.945 68.440 6.505 ;
      RECT 68.180 19.695 68.440 20.255 ;
      RECT 68.760 18.670 71.310 18.930 ;
      RECT 69.680 6.220 69.940 6.780 ;
      RECT 69.680 19.420 69.940 19.980 ;
      RECT 70.710 9.070 72.750 9.330 ;
      RECT 73.070 4.360 73.330 4.920 ;
      RECT 73.070 21.280 73.330 21.840 ;
      RECT 76.460 5.405 76.720 5.965 ;
      RECT 76.460 20.235 76.720 20.795 ;
      RECT 79.850 5.945 80.110 6.505 ;
      RECT 79.850 19.695 80.110 20.255 ;
    LAYER Metal3 ;
      RECT 4.420 6.175 4.720 20.400 ;
      RECT 7.810 5.950 8.110 20.850 ;
      RECT 11.200 6.400 11.500 19.950 ;
      RECT 14.590 5.950 14.890 20.850 ;
      RECT 16.090 6.250 16.390 20.250 ;
      RECT 19.480 5.950 19.780 20.850 ;
      RECT 23.700 6.175 24.000 20.400 ;
      RECT 27.090 5.950 27.390 20.850 ;
      RECT 30.480 6.400 30.780 19.950 ;
      RECT 33.870 5.950 34.170 20.850 ;
      RECT 35.370 6.250 35.670 20.250 ;
      RECT 38.760 5.950 39.060 20.850 ;
      RECT 41.400 1.430 41.700 25.650 ;
      RECT 45.180 6.100 45.480 20.250 ;
      RECT 47.190 6.400 47.490 19.950 ;
      RECT 49.200 6.150 49.500 20.450 ;
      RECT 51.210 5.250 51.510 22.250 ;
      RECT 54.600 5.975 54.900 20.225 ;
      RECT 57.990 5.435 58.290 20.765 ;
      RECT 61.380 4.390 61.680 21.810 ;
      RECT 64.770 6.400 65.070 19.800 ;
      RECT 68.160 5.975 68.460 20.225 ;
      RECT 69.660 6.250 69.960 19.950 ;
      RECT 73.050 4.390 73.350 21.810 ;
      RECT 76.440 5.435 76.740 20.765 ;
      RECT 79.830 5.975 80.130 20.225 ;
  END
END dco_conv

END LIBRARY
