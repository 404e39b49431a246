VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dco_conv
  CLASS BLOCK ;
  FOREIGN dco_conv 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 103.570 BY 21.860 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.680 18.580 100.890 19.180 ;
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
        RECT 89.500 0.000 89.800 9.930 ;
    END
  END EN
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.260 0.000 29.560 8.130 ;
    END
  END C3
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 25.080 0.000 25.380 7.530 ;
    END
  END C2
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.840 0.000 34.140 8.730 ;
    END
  END C1
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.620 0.000 20.920 6.930 ;
    END
  END C0
  PIN CB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.660 11.830 28.960 21.860 ;
    END
  END CB3
  PIN CB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 25.680 11.230 25.980 21.860 ;
    END
  END CB2
  PIN CB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.240 12.430 33.540 21.860 ;
    END
  END CB1
  PIN CB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.020 10.630 20.320 21.860 ;
    END
  END CB0
  PIN F5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 67.320 0.000 67.620 6.930 ;
    END
  END F5
  PIN F4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 61.730 0.000 62.030 6.930 ;
    END
  END F4
  PIN F3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 75.800 0.000 76.100 6.930 ;
    END
  END F3
  PIN F2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 56.140 0.000 56.440 6.930 ;
    END
  END F2
  PIN F1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 81.390 0.000 81.690 6.930 ;
    END
  END F1
  PIN F0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 50.430 0.000 50.730 6.930 ;
    END
  END F0
  PIN FB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 74.600 10.630 74.900 21.860 ;
    END
  END FB5
  PIN FB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 66.120 10.630 66.420 21.860 ;
    END
  END FB4
  PIN FB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 80.190 10.630 80.490 21.860 ;
    END
  END FB3
  PIN FB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 60.530 10.630 60.830 21.860 ;
    END
  END FB2
  PIN FB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 85.780 10.630 86.080 21.860 ;
    END
  END FB1
  PIN FB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 54.940 10.630 55.240 21.860 ;
    END
  END FB0
  PIN OUT
    DIRECTION OUTPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 97.120 0.000 97.420 16.730 ;
    END
  END OUT
  OBS
    LAYER Metal1 ;
      RECT 0.140 0.940 0.640 20.920 ;
      RECT 0.195 0.090 103.375 0.200 ;
      RECT 0.195 0.200 0.780 0.580 ;
      RECT 0.195 0.580 103.375 0.690 ;
      RECT 0.195 21.170 103.375 21.770 ;
      RECT 2.575 18.410 100.995 18.580 ;
      RECT 2.575 18.580 2.680 19.180 ;
      RECT 2.575 19.180 100.995 19.350 ;
      RECT 3.150 0.690 3.820 5.590 ;
      RECT 3.150 5.590 3.310 6.080 ;
      RECT 3.150 13.280 3.310 13.770 ;
      RECT 3.150 13.770 3.820 18.410 ;
      RECT 3.660 5.590 3.820 6.080 ;
      RECT 3.660 13.280 3.820 13.770 ;
      RECT 4.960 0.690 5.120 6.080 ;
      RECT 4.960 13.280 5.120 18.410 ;
      RECT 5.330 8.920 5.630 9.240 ;
      RECT 5.770 1.520 6.070 1.840 ;
      RECT 5.770 16.320 6.070 16.640 ;
      RECT 5.840 1.840 6.000 6.080 ;
      RECT 5.840 13.280 6.000 16.320 ;
      RECT 8.540 0.690 8.700 6.060 ;
      RECT 8.540 13.280 8.700 18.410 ;
      RECT 8.910 8.920 9.210 9.240 ;
      RECT 9.420 13.280 9.580 13.905 ;
      RECT 9.480 5.435 9.640 6.060 ;
      RECT 9.790 10.720 10.090 11.040 ;
      RECT 9.880 6.520 10.180 6.840 ;
      RECT 10.230 16.320 10.530 16.640 ;
      RECT 10.300 13.280 10.460 16.320 ;
      RECT 10.350 1.520 10.650 1.840 ;
      RECT 10.420 1.840 10.580 6.060 ;
      RECT 13.120 0.690 13.280 6.080 ;
      RECT 13.120 13.280 13.280 18.410 ;
      RECT 13.490 8.920 13.790 9.240 ;
      RECT 14.000 5.455 14.160 6.080 ;
      RECT 14.000 13.280 14.160 14.480 ;
      RECT 14.370 7.120 14.670 7.440 ;
      RECT 14.370 11.320 14.670 11.640 ;
      RECT 14.810 1.520 15.110 1.840 ;
      RECT 14.810 16.320 15.110 16.640 ;
      RECT 14.880 1.840 15.040 6.080 ;
      RECT 14.880 13.280 15.040 16.320 ;
      RECT 17.580 0.690 17.740 6.080 ;
      RECT 17.580 13.280 17.740 18.410 ;
      RECT 17.950 8.920 18.250 9.240 ;
      RECT 18.460 4.880 18.620 6.080 ;
      RECT 18.460 13.280 18.620 15.680 ;
      RECT 18.830 7.720 19.130 8.040 ;
      RECT 18.830 11.920 19.130 12.240 ;
      RECT 19.270 1.520 19.570 1.840 ;
      RECT 19.270 16.320 19.570 16.640 ;
      RECT 19.340 1.840 19.500 6.080 ;
      RECT 19.340 13.280 19.500 16.320 ;
      RECT 22.040 0.690 22.200 6.080 ;
      RECT 22.040 13.280 22.200 18.410 ;
      RECT 22.410 8.920 22.710 9.240 ;
      RECT 22.920 5.455 23.080 6.080 ;
      RECT 22.920 13.280 23.080 13.905 ;
      RECT 23.290 8.320 23.590 8.640 ;
      RECT 23.290 12.520 23.590 12.840 ;
      RECT 23.730 1.520 24.030 1.840 ;
      RECT 23.730 16.320 24.030 16.640 ;
      RECT 23.800 1.840 23.960 6.080 ;
      RECT 23.800 13.280 23.960 16.320 ;
      RECT 26.500 0.690 26.660 6.080 ;
      RECT 26.500 13.280 26.660 18.410 ;
      RECT 26.870 9.520 27.170 9.840 ;
      RECT 27.310 1.520 27.610 1.840 ;
      RECT 27.310 16.320 27.610 16.640 ;
      RECT 27.380 1.840 27.540 6.080 ;
      RECT 27.380 13.280 27.540 16.320 ;
      RECT 30.080 0.690 30.240 6.060 ;
      RECT 30.080 13.280 30.240 18.410 ;
      RECT 30.450 9.520 30.750 9.840 ;
      RECT 30.960 13.280 31.120 13.905 ;
      RECT 31.020 5.435 31.180 6.060 ;
      RECT 31.330 10.720 31.630 11.040 ;
      RECT 31.420 6.520 31.720 6.840 ;
      RECT 31.770 16.320 32.070 16.640 ;
      RECT 31.840 13.280 32.000 16.320 ;
      RECT 31.890 1.520 32.190 1.840 ;
      RECT 31.960 1.840 32.120 6.060 ;
      RECT 34.660 0.690 34.820 6.080 ;
      RECT 34.660 13.280 34.820 18.410 ;
      RECT 35.030 9.520 35.330 9.840 ;
      RECT 35.540 5.455 35.700 6.080 ;
      RECT 35.540 13.280 35.700 14.480 ;
      RECT 35.910 7.120 36.210 7.440 ;
      RECT 35.910 11.320 36.210 11.640 ;
      RECT 36.350 1.520 36.650 1.840 ;
      RECT 36.350 16.320 36.650 16.640 ;
      RECT 36.420 1.840 36.580 6.080 ;
      RECT 36.420 13.280 36.580 16.320 ;
      RECT 39.120 0.690 39.280 6.080 ;
      RECT 39.120 13.280 39.280 18.410 ;
      RECT 39.490 9.520 39.790 9.840 ;
      RECT 40.000 4.880 40.160 6.080 ;
      RECT 40.000 13.280 40.160 15.680 ;
      RECT 40.370 7.720 40.670 8.040 ;
      RECT 40.370 11.920 40.670 12.240 ;
      RECT 40.810 1.520 41.110 1.840 ;
      RECT 40.810 16.320 41.110 16.640 ;
      RECT 40.880 1.840 41.040 6.080 ;
      RECT 40.880 13.280 41.040 16.320 ;
      RECT 43.580 0.690 43.740 6.080 ;
      RECT 43.580 13.280 43.740 18.410 ;
      RECT 43.950 9.520 44.250 9.840 ;
      RECT 44.460 5.455 44.620 6.080 ;
      RECT 44.460 13.280 44.620 13.905 ;
      RECT 44.830 8.320 45.130 8.640 ;
      RECT 44.830 12.520 45.130 12.840 ;
      RECT 45.270 1.520 45.570 1.840 ;
      RECT 45.270 16.320 45.570 16.640 ;
      RECT 45.340 1.840 45.500 6.080 ;
      RECT 45.340 13.280 45.500 16.320 ;
      RECT 48.040 0.690 48.200 6.080 ;
      RECT 48.040 13.280 48.200 18.410 ;
      RECT 48.225 9.520 48.525 9.840 ;
      RECT 48.480 2.720 48.780 3.040 ;
      RECT 48.480 17.520 48.780 17.840 ;
      RECT 48.550 3.040 48.710 6.080 ;
      RECT 48.550 13.280 48.710 17.520 ;
      RECT 51.250 0.690 51.410 6.060 ;
      RECT 51.250 13.300 51.410 18.410 ;
      RECT 52.400 6.520 52.700 6.840 ;
      RECT 52.400 10.720 52.700 11.040 ;
      RECT 53.690 5.435 53.850 6.060 ;
      RECT 53.690 13.300 53.850 13.925 ;
      RECT 53.905 9.520 54.205 9.840 ;
      RECT 54.190 2.720 54.490 3.040 ;
      RECT 54.190 17.520 54.490 17.840 ;
      RECT 54.260 3.040 54.420 6.060 ;
      RECT 54.260 13.300 54.420 17.520 ;
      RECT 56.960 0.690 57.120 6.080 ;
      RECT 56.960 13.280 57.120 18.410 ;
      RECT 58.080 6.520 58.380 6.840 ;
      RECT 58.080 10.720 58.380 11.040 ;
      RECT 59.340 5.455 59.500 6.080 ;
      RECT 59.340 13.280 59.500 13.905 ;
      RECT 59.525 9.520 59.825 9.840 ;
      RECT 59.780 2.720 60.080 3.040 ;
      RECT 59.780 17.520 60.080 17.840 ;
      RECT 59.850 3.040 60.010 6.080 ;
      RECT 59.850 13.280 60.010 17.520 ;
      RECT 62.550 0.690 62.710 6.080 ;
      RECT 62.550 13.280 62.710 18.410 ;
      RECT 63.670 6.520 63.970 6.840 ;
      RECT 63.670 10.720 63.970 11.040 ;
      RECT 64.930 3.680 65.090 6.080 ;
      RECT 64.930 13.280 65.090 15.680 ;
      RECT 65.115 9.520 65.415 9.840 ;
      RECT 65.370 2.720 65.670 3.040 ;
      RECT 65.370 17.520 65.670 17.840 ;
      RECT 65.440 3.040 65.600 6.080 ;
      RECT 65.440 13.280 65.600 17.520 ;
      RECT 68.140 0.690 68.300 6.080 ;
      RECT 68.140 13.280 68.300 18.410 ;
      RECT 69.260 6.520 69.560 6.840 ;
      RECT 69.260 10.720 69.560 11.040 ;
      RECT 70.520 3.680 70.680 6.080 ;
      RECT 70.520 13.280 70.680 15.680 ;
      RECT 70.705 9.520 71.005 9.840 ;
      RECT 70.960 2.720 71.260 3.040 ;
      RECT 70.960 17.520 71.260 17.840 ;
      RECT 71.030 3.040 71.190 6.080 ;
      RECT 71.030 13.280 71.190 17.520 ;
      RECT 71.215 9.520 71.515 9.840 ;
      RECT 71.540 3.680 71.700 6.080 ;
      RECT 71.540 13.280 71.700 15.680 ;
      RECT 72.660 6.520 72.960 6.840 ;
      RECT 72.660 10.720 72.960 11.040 ;
      RECT 73.920 0.690 74.080 6.080 ;
      RECT 73.920 13.280 74.080 18.410 ;
      RECT 76.620 0.690 76.780 6.080 ;
      RECT 76.620 13.280 76.780 18.410 ;
      RECT 77.740 6.520 78.040 6.840 ;
      RECT 77.740 10.720 78.040 11.040 ;
      RECT 79.000 4.880 79.160 6.080 ;
      RECT 79.000 13.280 79.160 14.480 ;
      RECT 79.185 9.520 79.485 9.840 ;
      RECT 79.440 2.720 79.740 3.040 ;
      RECT 79.440 17.520 79.740 17.840 ;
      RECT 79.510 3.040 79.670 6.080 ;
      RECT 79.510 13.280 79.670 17.520 ;
      RECT 82.210 0.690 82.370 6.080 ;
      RECT 82.210 13.280 82.370 18.410 ;
      RECT 83.330 6.520 83.630 6.840 ;
      RECT 83.330 10.720 83.630 11.040 ;
      RECT 84.590 5.455 84.750 6.080 ;
      RECT 84.590 13.280 84.750 13.905 ;
      RECT 84.775 9.520 85.075 9.840 ;
      RECT 85.030 2.720 85.330 3.040 ;
      RECT 85.030 17.520 85.330 17.840 ;
      RECT 85.100 3.040 85.260 6.080 ;
      RECT 85.100 13.280 85.260 17.520 ;
      RECT 87.730 1.520 88.030 1.840 ;
      RECT 87.800 1.840 87.960 6.080 ;
      RECT 87.800 13.280 87.960 18.410 ;
      RECT 87.985 10.120 88.285 10.440 ;
      RECT 88.240 16.320 88.540 16.640 ;
      RECT 88.310 5.280 88.470 6.080 ;
      RECT 88.310 13.280 88.470 16.320 ;
      RECT 88.495 9.520 88.795 9.840 ;
      RECT 88.820 0.690 88.980 6.080 ;
      RECT 88.820 13.280 88.980 18.410 ;
      RECT 91.520 0.690 91.680 6.080 ;
      RECT 91.520 13.280 91.680 18.410 ;
      RECT 91.705 10.120 92.005 10.440 ;
      RECT 91.960 2.120 92.260 2.440 ;
      RECT 91.960 16.920 92.260 17.240 ;
      RECT 92.030 2.440 92.190 6.080 ;
      RECT 92.030 13.280 92.190 16.920 ;
      RECT 94.730 0.690 94.890 6.080 ;
      RECT 94.730 13.280 94.890 18.410 ;
      RECT 94.915 8.920 95.215 9.240 ;
      RECT 95.170 1.520 95.470 1.840 ;
      RECT 95.170 16.320 95.470 16.640 ;
      RECT 95.240 1.840 95.400 6.080 ;
      RECT 95.240 13.280 95.400 16.320 ;
      RECT 97.940 0.690 98.100 6.080 ;
      RECT 97.940 13.280 98.100 18.410 ;
      RECT 98.125 9.520 98.425 9.840 ;
      RECT 98.380 1.520 98.680 1.840 ;
      RECT 98.380 16.320 98.680 16.640 ;
      RECT 98.450 1.840 98.610 6.080 ;
      RECT 98.450 13.280 98.610 16.320 ;
      RECT 99.750 0.690 100.420 5.590 ;
      RECT 99.750 5.590 99.910 6.080 ;
      RECT 99.750 13.280 99.910 13.770 ;
      RECT 99.750 13.770 100.420 18.410 ;
      RECT 100.260 5.590 100.420 6.080 ;
      RECT 100.260 13.280 100.420 13.770 ;
      RECT 100.890 18.580 100.995 19.180 ;
      RECT 102.790 0.200 103.375 0.580 ;
      RECT 102.930 0.940 103.430 20.920 ;
    LAYER Metal2 ;
      RECT 5.180 8.950 95.365 9.210 ;
      RECT 5.620 1.550 24.180 1.810 ;
      RECT 5.620 16.350 24.180 16.610 ;
      RECT 9.640 10.750 31.780 11.010 ;
      RECT 9.730 6.550 31.870 6.810 ;
      RECT 14.220 7.150 36.360 7.410 ;
      RECT 14.220 11.350 36.360 11.610 ;
      RECT 18.680 7.750 40.820 8.010 ;
      RECT 18.680 11.950 40.820 12.210 ;
      RECT 21.070 9.550 44.400 9.810 ;
      RECT 23.140 8.350 45.280 8.610 ;
      RECT 23.140 12.550 45.280 12.810 ;
      RECT 27.160 1.550 50.280 1.810 ;
      RECT 27.160 16.350 50.280 16.610 ;
      RECT 42.610 2.150 92.410 2.410 ;
      RECT 42.610 16.950 92.410 17.210 ;
      RECT 48.075 9.550 85.225 9.810 ;
      RECT 48.330 2.750 85.480 3.010 ;
      RECT 48.330 17.550 85.480 17.810 ;
      RECT 50.280 6.550 52.850 6.810 ;
      RECT 52.250 10.750 55.390 11.010 ;
      RECT 55.990 6.550 58.530 6.810 ;
      RECT 57.930 10.750 60.980 11.010 ;
      RECT 61.580 6.550 64.120 6.810 ;
      RECT 63.520 10.750 66.570 11.010 ;
      RECT 66.570 10.150 88.435 10.410 ;
      RECT 67.170 6.550 73.110 6.810 ;
      RECT 69.110 10.750 75.050 11.010 ;
      RECT 75.650 6.550 78.190 6.810 ;
      RECT 77.590 10.750 80.640 11.010 ;
      RECT 81.240 6.550 83.780 6.810 ;
      RECT 83.180 10.750 86.230 11.010 ;
      RECT 87.580 1.550 90.550 1.810 ;
      RECT 88.090 16.350 90.550 16.610 ;
      RECT 88.345 9.550 89.950 9.810 ;
      RECT 89.950 10.150 92.155 10.410 ;
      RECT 95.020 1.550 96.370 1.810 ;
      RECT 95.020 16.350 96.370 16.610 ;
      RECT 95.770 9.550 98.575 9.810 ;
      RECT 96.970 1.550 98.830 1.810 ;
      RECT 96.970 16.350 98.830 16.610 ;
    LAYER Metal3 ;
      RECT 21.220 1.430 21.520 16.730 ;
      RECT 42.760 2.030 43.060 17.330 ;
      RECT 49.830 1.430 50.130 16.730 ;
      RECT 66.720 2.630 67.020 17.930 ;
      RECT 90.100 1.430 90.400 16.730 ;
      RECT 95.920 1.430 96.220 16.730 ;
  END
END dco_conv

END LIBRARY
