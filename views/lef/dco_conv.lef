VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dco_conv
  CLASS BLOCK ;
  FOREIGN dco_conv 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 103.570 BY 26.960 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.680 23.680 100.890 24.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 0.200 102.790 0.580 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.740 0.000 50.040 12.930 ;
    END
  END EN
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.260 0.000 29.560 9.330 ;
    END
  END C3
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 25.080 0.000 25.380 8.430 ;
    END
  END C2
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.840 0.000 34.140 10.230 ;
    END
  END C1
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.620 0.000 20.920 7.530 ;
    END
  END C0
  PIN CB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.660 16.030 28.960 26.960 ;
    END
  END CB3
  PIN CB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 25.680 15.130 25.980 26.960 ;
    END
  END CB2
  PIN CB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.240 16.930 33.540 26.960 ;
    END
  END CB1
  PIN CB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.020 14.230 20.320 26.960 ;
    END
  END CB0
  PIN F5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 74.250 0.000 74.550 7.530 ;
    END
  END F5
  PIN F4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 68.660 0.000 68.960 7.530 ;
    END
  END F4
  PIN F3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 82.730 0.000 83.030 7.530 ;
    END
  END F3
  PIN F2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 63.070 0.000 63.370 7.530 ;
    END
  END F2
  PIN F1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 88.320 0.000 88.620 7.530 ;
    END
  END F1
  PIN F0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 57.360 0.000 57.660 7.530 ;
    END
  END F0
  PIN FB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 81.530 14.230 81.830 26.960 ;
    END
  END FB5
  PIN FB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 73.050 14.230 73.350 26.960 ;
    END
  END FB4
  PIN FB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 87.120 14.230 87.420 26.960 ;
    END
  END FB3
  PIN FB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 67.460 14.230 67.760 26.960 ;
    END
  END FB2
  PIN FB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 92.710 14.230 93.010 26.960 ;
    END
  END FB1
  PIN FB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 61.870 14.230 62.170 26.960 ;
    END
  END FB0
  PIN OUT
    DIRECTION OUTPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 97.120 0.000 97.420 21.230 ;
    END
  END OUT
  OBS
    LAYER Metal1 ;
      RECT 0.140 0.940 0.640 26.020 ;
      RECT 0.195 0.090 103.375 0.200 ;
      RECT 0.195 0.200 0.780 0.580 ;
      RECT 0.195 0.580 103.375 0.690 ;
      RECT 0.195 26.270 103.375 26.870 ;
      RECT 2.575 23.510 100.995 23.680 ;
      RECT 2.575 23.680 2.680 24.280 ;
      RECT 2.575 24.280 100.995 24.450 ;
      RECT 3.150 0.690 3.820 6.190 ;
      RECT 3.150 6.190 3.310 6.680 ;
      RECT 3.150 17.780 3.310 18.270 ;
      RECT 3.150 18.270 3.820 23.510 ;
      RECT 3.660 6.190 3.820 6.680 ;
      RECT 3.660 17.780 3.820 18.270 ;
      RECT 4.960 0.690 5.120 6.680 ;
      RECT 4.960 17.780 5.120 23.510 ;
      RECT 5.330 10.720 5.630 11.040 ;
      RECT 5.770 1.520 6.070 1.840 ;
      RECT 5.770 20.820 6.070 21.140 ;
      RECT 5.840 1.840 6.000 6.680 ;
      RECT 5.840 17.780 6.000 20.820 ;
      RECT 8.540 0.690 8.700 6.660 ;
      RECT 8.540 17.780 8.700 23.510 ;
      RECT 8.910 10.720 9.210 11.040 ;
      RECT 9.420 17.780 9.580 18.405 ;
      RECT 9.480 6.035 9.640 6.660 ;
      RECT 9.790 14.320 10.090 14.640 ;
      RECT 9.880 7.120 10.180 7.440 ;
      RECT 10.230 20.820 10.530 21.140 ;
      RECT 10.300 17.780 10.460 20.820 ;
      RECT 10.350 1.520 10.650 1.840 ;
      RECT 10.420 1.840 10.580 6.660 ;
      RECT 13.120 0.690 13.280 6.680 ;
      RECT 13.120 17.780 13.280 23.510 ;
      RECT 13.490 10.720 13.790 11.040 ;
      RECT 14.000 6.055 14.160 6.680 ;
      RECT 14.000 17.780 14.160 18.980 ;
      RECT 14.370 8.020 14.670 8.340 ;
      RECT 14.370 15.220 14.670 15.540 ;
      RECT 14.810 1.520 15.110 1.840 ;
      RECT 14.810 20.820 15.110 21.140 ;
      RECT 14.880 1.840 15.040 6.680 ;
      RECT 14.880 17.780 15.040 20.820 ;
      RECT 17.580 0.690 17.740 6.680 ;
      RECT 17.580 17.780 17.740 23.510 ;
      RECT 17.950 10.720 18.250 11.040 ;
      RECT 18.460 5.480 18.620 6.680 ;
      RECT 18.460 17.780 18.620 20.180 ;
      RECT 18.830 8.920 19.130 9.240 ;
      RECT 18.830 16.120 19.130 16.440 ;
      RECT 19.270 1.520 19.570 1.840 ;
      RECT 19.270 20.820 19.570 21.140 ;
      RECT 19.340 1.840 19.500 6.680 ;
      RECT 19.340 17.780 19.500 20.820 ;
      RECT 22.040 0.690 22.200 6.680 ;
      RECT 22.040 17.780 22.200 23.510 ;
      RECT 22.410 10.720 22.710 11.040 ;
      RECT 22.920 6.055 23.080 6.680 ;
      RECT 22.920 17.780 23.080 18.405 ;
      RECT 23.290 9.820 23.590 10.140 ;
      RECT 23.290 17.020 23.590 17.340 ;
      RECT 23.730 1.520 24.030 1.840 ;
      RECT 23.730 20.820 24.030 21.140 ;
      RECT 23.800 1.840 23.960 6.680 ;
      RECT 23.800 17.780 23.960 20.820 ;
      RECT 26.500 0.690 26.660 6.680 ;
      RECT 26.500 17.780 26.660 23.510 ;
      RECT 26.870 11.620 27.170 11.940 ;
      RECT 27.310 2.420 27.610 2.740 ;
      RECT 27.310 21.720 27.610 22.040 ;
      RECT 27.380 2.740 27.540 6.680 ;
      RECT 27.380 17.780 27.540 21.720 ;
      RECT 30.080 0.690 30.240 6.660 ;
      RECT 30.080 17.780 30.240 23.510 ;
      RECT 30.450 11.620 30.750 11.940 ;
      RECT 30.960 17.780 31.120 18.405 ;
      RECT 31.020 6.035 31.180 6.660 ;
      RECT 31.330 14.320 31.630 14.640 ;
      RECT 31.420 7.120 31.720 7.440 ;
      RECT 31.770 21.720 32.070 22.040 ;
      RECT 31.840 17.780 32.000 21.720 ;
      RECT 31.890 2.420 32.190 2.740 ;
      RECT 31.960 2.740 32.120 6.660 ;
      RECT 34.660 0.690 34.820 6.680 ;
      RECT 34.660 17.780 34.820 23.510 ;
      RECT 35.030 11.620 35.330 11.940 ;
      RECT 35.540 6.055 35.700 6.680 ;
      RECT 35.540 17.780 35.700 18.980 ;
      RECT 35.910 8.020 36.210 8.340 ;
      RECT 35.910 15.220 36.210 15.540 ;
      RECT 36.350 2.420 36.650 2.740 ;
      RECT 36.350 21.720 36.650 22.040 ;
      RECT 36.420 2.740 36.580 6.680 ;
      RECT 36.420 17.780 36.580 21.720 ;
      RECT 39.120 0.690 39.280 6.680 ;
      RECT 39.120 17.780 39.280 23.510 ;
      RECT 39.490 11.620 39.790 11.940 ;
      RECT 40.000 5.480 40.160 6.680 ;
      RECT 40.000 17.780 40.160 20.180 ;
      RECT 40.370 8.920 40.670 9.240 ;
      RECT 40.370 16.120 40.670 16.440 ;
      RECT 40.810 2.420 41.110 2.740 ;
      RECT 40.810 21.720 41.110 22.040 ;
      RECT 40.880 2.740 41.040 6.680 ;
      RECT 40.880 17.780 41.040 21.720 ;
      RECT 43.580 0.690 43.740 6.680 ;
      RECT 43.580 17.780 43.740 23.510 ;
      RECT 43.950 11.620 44.250 11.940 ;
      RECT 44.460 6.055 44.620 6.680 ;
      RECT 44.460 17.780 44.620 18.405 ;
      RECT 44.830 9.820 45.130 10.140 ;
      RECT 44.830 17.020 45.130 17.340 ;
      RECT 45.270 2.420 45.570 2.740 ;
      RECT 45.270 21.720 45.570 22.040 ;
      RECT 45.340 2.740 45.500 6.680 ;
      RECT 45.340 17.780 45.500 21.720 ;
      RECT 47.970 1.520 48.270 1.840 ;
      RECT 48.040 1.840 48.200 6.680 ;
      RECT 48.040 17.780 48.200 23.510 ;
      RECT 48.225 11.620 48.525 11.940 ;
      RECT 48.480 20.820 48.780 21.140 ;
      RECT 48.550 5.880 48.710 6.680 ;
      RECT 48.550 17.780 48.710 20.820 ;
      RECT 48.735 12.520 49.035 12.840 ;
      RECT 49.060 0.690 49.220 6.680 ;
      RECT 49.060 17.780 49.220 23.510 ;
      RECT 51.760 0.690 51.920 6.680 ;
      RECT 51.760 17.780 51.920 23.510 ;
      RECT 51.945 13.420 52.245 13.740 ;
      RECT 52.200 3.320 52.500 3.640 ;
      RECT 52.200 22.620 52.500 22.940 ;
      RECT 52.270 3.640 52.430 6.680 ;
      RECT 52.270 17.780 52.430 22.620 ;
      RECT 54.970 0.690 55.130 6.680 ;
      RECT 54.970 17.780 55.130 23.510 ;
      RECT 55.155 10.720 55.455 11.040 ;
      RECT 55.410 1.520 55.710 1.840 ;
      RECT 55.410 20.820 55.710 21.140 ;
      RECT 55.480 1.840 55.640 6.680 ;
      RECT 55.480 17.780 55.640 20.820 ;
      RECT 58.180 0.690 58.340 6.660 ;
      RECT 58.180 17.800 58.340 23.510 ;
      RECT 59.330 7.120 59.630 7.440 ;
      RECT 59.330 14.320 59.630 14.640 ;
      RECT 60.620 6.035 60.780 6.660 ;
      RECT 60.620 17.800 60.780 18.425 ;
      RECT 60.835 10.720 61.135 11.040 ;
      RECT 61.120 1.520 61.420 1.840 ;
      RECT 61.120 20.820 61.420 21.140 ;
      RECT 61.190 1.840 61.350 6.660 ;
      RECT 61.190 17.800 61.350 20.820 ;
      RECT 63.890 0.690 64.050 6.680 ;
      RECT 63.890 17.780 64.050 23.510 ;
      RECT 65.010 7.120 65.310 7.440 ;
      RECT 65.010 14.320 65.310 14.640 ;
      RECT 66.270 6.055 66.430 6.680 ;
      RECT 66.270 17.780 66.430 18.405 ;
      RECT 66.455 10.720 66.755 11.040 ;
      RECT 66.710 1.520 67.010 1.840 ;
      RECT 66.710 20.820 67.010 21.140 ;
      RECT 66.780 1.840 66.940 6.680 ;
      RECT 66.780 17.780 66.940 20.820 ;
      RECT 69.480 0.690 69.640 6.680 ;
      RECT 69.480 17.780 69.640 23.510 ;
      RECT 70.600 7.120 70.900 7.440 ;
      RECT 70.600 14.320 70.900 14.640 ;
      RECT 71.860 4.280 72.020 6.680 ;
      RECT 71.860 17.780 72.020 20.180 ;
      RECT 72.045 10.720 72.345 11.040 ;
      RECT 72.300 1.520 72.600 1.840 ;
      RECT 72.300 20.820 72.600 21.140 ;
      RECT 72.370 1.840 72.530 6.680 ;
      RECT 72.370 17.780 72.530 20.820 ;
      RECT 75.070 0.690 75.230 6.680 ;
      RECT 75.070 17.780 75.230 23.510 ;
      RECT 76.190 7.120 76.490 7.440 ;
      RECT 76.190 14.320 76.490 14.640 ;
      RECT 77.450 4.280 77.610 6.680 ;
      RECT 77.450 17.780 77.610 20.180 ;
      RECT 77.635 10.720 77.935 11.040 ;
      RECT 77.890 1.520 78.190 1.840 ;
      RECT 77.890 20.820 78.190 21.140 ;
      RECT 77.960 1.840 78.120 6.680 ;
      RECT 77.960 17.780 78.120 20.820 ;
      RECT 78.145 10.720 78.445 11.040 ;
      RECT 78.470 4.280 78.630 6.680 ;
      RECT 78.470 17.780 78.630 20.180 ;
      RECT 79.590 7.120 79.890 7.440 ;
      RECT 79.590 14.320 79.890 14.640 ;
      RECT 80.850 0.690 81.010 6.680 ;
      RECT 80.850 17.780 81.010 23.510 ;
      RECT 83.550 0.690 83.710 6.680 ;
      RECT 83.550 17.780 83.710 23.510 ;
      RECT 84.670 7.120 84.970 7.440 ;
      RECT 84.670 14.320 84.970 14.640 ;
      RECT 85.930 5.480 86.090 6.680 ;
      RECT 85.930 17.780 86.090 18.980 ;
      RECT 86.115 10.720 86.415 11.040 ;
      RECT 86.370 1.520 86.670 1.840 ;
      RECT 86.370 20.820 86.670 21.140 ;
      RECT 86.440 1.840 86.600 6.680 ;
      RECT 86.440 17.780 86.600 20.820 ;
      RECT 89.140 0.690 89.300 6.680 ;
      RECT 89.140 17.780 89.300 23.510 ;
      RECT 90.260 7.120 90.560 7.440 ;
      RECT 90.260 14.320 90.560 14.640 ;
      RECT 91.520 6.055 91.680 6.680 ;
      RECT 91.520 17.780 91.680 18.405 ;
      RECT 91.705 10.720 92.005 11.040 ;
      RECT 91.960 1.520 92.260 1.840 ;
      RECT 91.960 20.820 92.260 21.140 ;
      RECT 92.030 1.840 92.190 6.680 ;
      RECT 92.030 17.780 92.190 20.820 ;
      RECT 94.730 0.690 94.890 6.680 ;
      RECT 94.730 17.780 94.890 23.510 ;
      RECT 94.915 11.620 95.215 11.940 ;
      RECT 95.170 1.520 95.470 1.840 ;
      RECT 95.170 20.820 95.470 21.140 ;
      RECT 95.240 1.840 95.400 6.680 ;
      RECT 95.240 17.780 95.400 20.820 ;
      RECT 97.940 0.690 98.100 6.680 ;
      RECT 97.940 17.780 98.100 23.510 ;
      RECT 98.125 10.720 98.425 11.040 ;
      RECT 98.380 1.520 98.680 1.840 ;
      RECT 98.380 20.820 98.680 21.140 ;
      RECT 98.450 1.840 98.610 6.680 ;
      RECT 98.450 17.780 98.610 20.820 ;
      RECT 99.750 0.690 100.420 6.190 ;
      RECT 99.750 6.190 99.910 6.680 ;
      RECT 99.750 17.780 99.910 18.270 ;
      RECT 99.750 18.270 100.420 23.510 ;
      RECT 100.260 6.190 100.420 6.680 ;
      RECT 100.260 17.780 100.420 18.270 ;
      RECT 100.890 23.680 100.995 24.280 ;
      RECT 102.790 0.200 103.375 0.580 ;
      RECT 102.930 0.940 103.430 26.020 ;
    LAYER Metal2 ;
      RECT 5.180 10.750 28.510 11.010 ;
      RECT 5.620 1.550 42.610 1.810 ;
      RECT 5.620 20.850 42.610 21.110 ;
      RECT 9.640 14.350 31.780 14.610 ;
      RECT 9.730 7.150 31.870 7.410 ;
      RECT 14.220 8.050 36.360 8.310 ;
      RECT 14.220 15.250 36.360 15.510 ;
      RECT 18.680 8.950 40.820 9.210 ;
      RECT 18.680 16.150 40.820 16.410 ;
      RECT 23.140 9.850 45.280 10.110 ;
      RECT 23.140 17.050 45.280 17.310 ;
      RECT 26.720 11.650 44.400 11.910 ;
      RECT 27.160 2.450 45.720 2.710 ;
      RECT 27.160 21.750 45.720 22.010 ;
      RECT 41.410 3.350 52.650 3.610 ;
      RECT 41.410 22.650 52.650 22.910 ;
      RECT 42.010 10.750 92.155 11.010 ;
      RECT 47.820 1.550 50.790 1.810 ;
      RECT 48.075 11.650 95.365 11.910 ;
      RECT 48.330 20.850 50.790 21.110 ;
      RECT 48.585 12.550 50.190 12.810 ;
      RECT 50.190 13.450 52.395 13.710 ;
      RECT 55.260 1.550 92.410 1.810 ;
      RECT 55.260 20.850 92.410 21.110 ;
      RECT 57.210 7.150 59.780 7.410 ;
      RECT 59.180 14.350 62.320 14.610 ;
      RECT 62.920 7.150 65.460 7.410 ;
      RECT 64.860 14.350 67.910 14.610 ;
      RECT 68.510 7.150 71.050 7.410 ;
      RECT 70.450 14.350 73.500 14.610 ;
      RECT 74.100 7.150 80.040 7.410 ;
      RECT 76.040 14.350 81.980 14.610 ;
      RECT 82.580 7.150 85.120 7.410 ;
      RECT 84.520 14.350 87.570 14.610 ;
      RECT 88.170 7.150 90.710 7.410 ;
      RECT 90.110 14.350 93.160 14.610 ;
      RECT 95.020 1.550 96.370 1.810 ;
      RECT 95.020 20.850 96.370 21.110 ;
      RECT 95.770 10.750 98.575 11.010 ;
      RECT 96.970 1.550 98.830 1.810 ;
      RECT 96.970 20.850 98.830 21.110 ;
    LAYER Metal3 ;
      RECT 28.060 2.330 28.360 22.130 ;
      RECT 41.560 3.230 41.860 23.030 ;
      RECT 42.160 1.430 42.460 21.230 ;
      RECT 50.340 1.430 50.640 21.230 ;
      RECT 73.650 1.430 73.950 21.230 ;
      RECT 95.920 1.430 96.220 21.230 ;
  END
END dco_conv

END LIBRARY
