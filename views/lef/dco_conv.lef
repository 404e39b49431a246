VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dco_conv
  CLASS BLOCK ;
  FOREIGN dco_conv 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 142.510 BY 29.580 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.680 26.300 139.830 26.900 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 0.200 141.730 0.580 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 73.820 0.000 74.120 15.450 ;
    END
  END EN
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.900 0.000 18.200 7.650 ;
    END
  END C3
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.070 0.000 37.370 8.850 ;
    END
  END C2
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.740 0.000 46.040 9.450 ;
    END
  END C1
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.680 0.000 30.980 8.250 ;
    END
  END C0
  PIN CB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 58.520 16.150 58.820 29.580 ;
    END
  END CB3
  PIN CB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 52.130 17.350 52.430 29.580 ;
    END
  END CB2
  PIN CB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.350 17.950 39.650 29.580 ;
    END
  END CB1
  PIN CB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.290 16.750 24.590 29.580 ;
    END
  END CB0
  PIN F5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 88.250 0.000 88.550 8.850 ;
    END
  END F5
  PIN F4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 81.860 0.000 82.160 8.250 ;
    END
  END F4
  PIN F3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 75.830 0.000 76.130 7.650 ;
    END
  END F3
  PIN F2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 107.420 0.000 107.720 9.450 ;
    END
  END F2
  PIN F1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 120.200 0.000 120.500 9.450 ;
    END
  END F1
  PIN F0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 101.030 0.000 101.330 9.450 ;
    END
  END F0
  PIN FB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 132.980 17.950 133.280 29.580 ;
    END
  END FB5
  PIN FB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 77.840 16.150 78.140 29.580 ;
    END
  END FB4
  PIN FB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 64.910 16.750 65.210 29.580 ;
    END
  END FB3
  PIN FB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 126.590 17.350 126.890 29.580 ;
    END
  END FB2
  PIN FB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 113.810 18.550 114.110 29.580 ;
    END
  END FB1
  PIN FB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 94.640 17.350 94.940 29.580 ;
    END
  END FB0
  PIN OUT
    DIRECTION OUTPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 79.850 0.000 80.150 13.050 ;
    END
  END OUT
  OBS
    LAYER Metal1 ;
      RECT 0.115 0.090 142.395 0.200 ;
      RECT 0.115 0.200 0.780 0.580 ;
      RECT 0.115 0.580 142.395 0.690 ;
      RECT 0.115 28.890 142.395 29.490 ;
      RECT 0.140 0.690 0.640 28.890 ;
      RECT 2.665 26.130 139.845 26.300 ;
      RECT 2.665 26.300 2.680 26.900 ;
      RECT 2.665 26.900 139.845 27.070 ;
      RECT 3.150 0.690 3.820 6.060 ;
      RECT 3.150 6.060 3.310 6.800 ;
      RECT 3.150 19.400 3.310 20.890 ;
      RECT 3.150 20.890 3.820 26.130 ;
      RECT 3.660 6.060 3.820 6.800 ;
      RECT 3.660 19.400 3.820 20.890 ;
      RECT 3.980 10.240 4.280 10.560 ;
      RECT 4.370 6.265 4.670 6.585 ;
      RECT 4.370 19.990 4.670 20.310 ;
      RECT 4.440 6.050 4.600 6.265 ;
      RECT 4.440 6.585 4.600 6.800 ;
      RECT 4.440 19.400 4.600 19.990 ;
      RECT 4.440 20.310 4.600 20.900 ;
      RECT 5.940 0.690 6.100 6.800 ;
      RECT 5.940 19.400 6.100 26.130 ;
      RECT 8.060 7.240 8.360 7.560 ;
      RECT 8.060 16.240 8.360 16.560 ;
      RECT 10.320 5.600 10.480 6.800 ;
      RECT 10.320 19.400 10.480 21.800 ;
      RECT 10.505 10.240 10.805 10.560 ;
      RECT 10.760 6.040 11.060 6.360 ;
      RECT 10.760 20.440 11.060 20.760 ;
      RECT 10.830 5.600 10.990 6.040 ;
      RECT 10.830 6.360 10.990 6.800 ;
      RECT 10.830 19.400 10.990 20.440 ;
      RECT 10.830 20.760 10.990 21.800 ;
      RECT 12.330 0.690 12.490 6.800 ;
      RECT 12.330 19.400 12.490 26.130 ;
      RECT 14.450 7.840 14.750 8.160 ;
      RECT 14.450 16.840 14.750 17.160 ;
      RECT 16.710 6.175 16.870 6.800 ;
      RECT 16.710 19.400 16.870 20.025 ;
      RECT 16.895 10.240 17.195 10.560 ;
      RECT 17.150 6.490 17.450 6.810 ;
      RECT 17.150 19.540 17.450 19.860 ;
      RECT 17.220 19.400 17.380 19.540 ;
      RECT 17.220 19.860 17.380 20.000 ;
      RECT 18.720 0.690 18.880 6.800 ;
      RECT 18.720 19.400 18.880 26.130 ;
      RECT 20.840 8.440 21.140 8.760 ;
      RECT 20.840 17.440 21.140 17.760 ;
      RECT 23.100 5.600 23.260 6.800 ;
      RECT 23.100 19.400 23.260 21.800 ;
      RECT 23.285 10.240 23.585 10.560 ;
      RECT 23.540 6.040 23.840 6.360 ;
      RECT 23.540 20.440 23.840 20.760 ;
      RECT 23.610 5.600 23.770 6.040 ;
      RECT 23.610 6.360 23.770 6.800 ;
      RECT 23.610 19.400 23.770 20.440 ;
      RECT 23.610 20.760 23.770 21.800 ;
      RECT 25.040 6.340 25.340 6.660 ;
      RECT 25.040 19.840 25.340 20.160 ;
      RECT 25.110 6.200 25.270 6.340 ;
      RECT 25.110 6.660 25.270 6.800 ;
      RECT 25.110 19.400 25.270 19.840 ;
      RECT 25.110 20.160 25.270 20.600 ;
      RECT 25.295 10.240 25.595 10.560 ;
      RECT 25.620 6.175 25.780 6.800 ;
      RECT 25.620 19.400 25.780 20.600 ;
      RECT 27.740 9.040 28.040 9.360 ;
      RECT 27.740 18.040 28.040 18.360 ;
      RECT 30.000 0.690 30.160 6.800 ;
      RECT 30.000 19.400 30.160 26.130 ;
      RECT 31.430 6.040 31.730 6.360 ;
      RECT 31.430 20.440 31.730 20.760 ;
      RECT 31.500 5.600 31.660 6.040 ;
      RECT 31.500 6.360 31.660 6.800 ;
      RECT 31.500 19.400 31.660 20.440 ;
      RECT 31.500 20.760 31.660 21.800 ;
      RECT 31.685 10.240 31.985 10.560 ;
      RECT 32.010 5.600 32.170 6.800 ;
      RECT 32.010 19.400 32.170 21.800 ;
      RECT 34.130 7.240 34.430 7.560 ;
      RECT 34.130 16.240 34.430 16.560 ;
      RECT 36.390 0.690 36.550 6.800 ;
      RECT 36.390 19.400 36.550 26.130 ;
      RECT 37.890 0.690 38.050 6.800 ;
      RECT 37.890 19.400 38.050 26.130 ;
      RECT 38.210 12.640 38.510 12.960 ;
      RECT 38.600 6.265 38.900 6.585 ;
      RECT 38.600 19.990 38.900 20.310 ;
      RECT 38.670 6.050 38.830 6.265 ;
      RECT 38.670 6.585 38.830 6.800 ;
      RECT 38.670 19.400 38.830 19.990 ;
      RECT 38.670 20.310 38.830 20.900 ;
      RECT 40.170 0.690 40.330 6.800 ;
      RECT 40.170 19.400 40.330 26.130 ;
      RECT 42.290 7.240 42.590 7.560 ;
      RECT 42.290 16.240 42.590 16.560 ;
      RECT 44.550 5.600 44.710 6.800 ;
      RECT 44.550 19.400 44.710 21.800 ;
      RECT 44.735 12.640 45.035 12.960 ;
      RECT 44.990 6.040 45.290 6.360 ;
      RECT 44.990 20.440 45.290 20.760 ;
      RECT 45.060 5.600 45.220 6.040 ;
      RECT 45.060 6.360 45.220 6.800 ;
      RECT 45.060 19.400 45.220 20.440 ;
      RECT 45.060 20.760 45.220 21.800 ;
      RECT 46.560 0.690 46.720 6.800 ;
      RECT 46.560 19.400 46.720 26.130 ;
      RECT 48.680 7.840 48.980 8.160 ;
      RECT 48.680 16.840 48.980 17.160 ;
      RECT 50.940 6.175 51.100 6.800 ;
      RECT 50.940 19.400 51.100 20.025 ;
      RECT 51.125 12.640 51.425 12.960 ;
      RECT 51.380 6.490 51.680 6.810 ;
      RECT 51.380 19.540 51.680 19.860 ;
      RECT 51.450 19.400 51.610 19.540 ;
      RECT 51.450 19.860 51.610 20.000 ;
      RECT 52.950 0.690 53.110 6.800 ;
      RECT 52.950 19.400 53.110 26.130 ;
      RECT 55.070 8.440 55.370 8.760 ;
      RECT 55.070 17.440 55.370 17.760 ;
      RECT 57.330 5.600 57.490 6.800 ;
      RECT 57.330 19.400 57.490 21.800 ;
      RECT 57.515 12.640 57.815 12.960 ;
      RECT 57.770 6.040 58.070 6.360 ;
      RECT 57.770 20.440 58.070 20.760 ;
      RECT 57.840 5.600 58.000 6.040 ;
      RECT 57.840 6.360 58.000 6.800 ;
      RECT 57.840 19.400 58.000 20.440 ;
      RECT 57.840 20.760 58.000 21.800 ;
      RECT 59.270 6.340 59.570 6.660 ;
      RECT 59.270 19.840 59.570 20.160 ;
      RECT 59.340 6.200 59.500 6.340 ;
      RECT 59.340 6.660 59.500 6.800 ;
      RECT 59.340 19.400 59.500 19.840 ;
      RECT 59.340 20.160 59.500 20.600 ;
      RECT 59.525 12.640 59.825 12.960 ;
      RECT 59.850 6.175 60.010 6.800 ;
      RECT 59.850 19.400 60.010 20.600 ;
      RECT 61.970 9.040 62.270 9.360 ;
      RECT 61.970 18.040 62.270 18.360 ;
      RECT 64.230 0.690 64.390 6.800 ;
      RECT 64.230 19.400 64.390 26.130 ;
      RECT 65.660 6.040 65.960 6.360 ;
      RECT 65.660 20.440 65.960 20.760 ;
      RECT 65.730 5.600 65.890 6.040 ;
      RECT 65.730 6.360 65.890 6.800 ;
      RECT 65.730 19.400 65.890 20.440 ;
      RECT 65.730 20.760 65.890 21.800 ;
      RECT 65.915 12.640 66.215 12.960 ;
      RECT 66.240 5.600 66.400 6.800 ;
      RECT 66.240 19.400 66.400 21.800 ;
      RECT 68.360 7.240 68.660 7.560 ;
      RECT 68.360 16.240 68.660 16.560 ;
      RECT 70.620 0.690 70.780 6.800 ;
      RECT 70.620 19.400 70.780 26.130 ;
      RECT 72.050 1.520 72.350 1.840 ;
      RECT 72.120 1.840 72.280 6.800 ;
      RECT 72.120 19.400 72.280 26.130 ;
      RECT 72.305 13.840 72.605 14.160 ;
      RECT 72.560 25.240 72.860 25.560 ;
      RECT 72.630 5.900 72.790 6.800 ;
      RECT 72.630 19.400 72.790 25.240 ;
      RECT 72.815 15.040 73.115 15.360 ;
      RECT 73.140 0.690 73.300 6.800 ;
      RECT 73.140 19.400 73.300 26.130 ;
      RECT 74.640 0.690 74.800 6.800 ;
      RECT 74.640 19.400 74.800 26.130 ;
      RECT 74.825 10.240 75.125 10.560 ;
      RECT 75.080 6.190 75.380 6.510 ;
      RECT 75.080 19.840 75.380 20.160 ;
      RECT 75.150 5.900 75.310 6.190 ;
      RECT 75.150 6.510 75.310 6.800 ;
      RECT 75.150 19.400 75.310 19.840 ;
      RECT 75.150 20.160 75.310 20.600 ;
      RECT 76.650 0.690 76.810 6.800 ;
      RECT 76.650 19.400 76.810 26.130 ;
      RECT 76.835 12.640 77.135 12.960 ;
      RECT 77.090 6.490 77.390 6.810 ;
      RECT 77.090 19.540 77.390 19.860 ;
      RECT 77.160 19.400 77.320 19.540 ;
      RECT 77.160 19.860 77.320 20.000 ;
      RECT 78.660 0.690 78.820 6.800 ;
      RECT 78.660 19.400 78.820 26.130 ;
      RECT 78.845 10.240 79.145 10.560 ;
      RECT 79.100 6.240 79.400 6.560 ;
      RECT 79.100 20.040 79.400 20.360 ;
      RECT 79.170 6.000 79.330 6.240 ;
      RECT 79.170 6.560 79.330 6.800 ;
      RECT 79.170 19.400 79.330 20.040 ;
      RECT 79.170 20.360 79.330 21.000 ;
      RECT 80.670 0.690 80.830 6.800 ;
      RECT 80.670 19.400 80.830 26.130 ;
      RECT 80.855 11.440 81.155 11.760 ;
      RECT 81.110 5.340 81.410 5.660 ;
      RECT 81.110 21.840 81.410 22.160 ;
      RECT 81.180 4.200 81.340 5.340 ;
      RECT 81.180 5.660 81.340 6.800 ;
      RECT 81.180 19.400 81.340 21.840 ;
      RECT 81.180 22.160 81.340 24.600 ;
      RECT 82.680 0.690 82.840 6.800 ;
      RECT 82.680 19.400 82.840 26.130 ;
      RECT 84.800 7.240 85.100 7.560 ;
      RECT 84.800 16.840 85.100 17.160 ;
      RECT 87.060 5.650 87.220 6.800 ;
      RECT 87.060 19.400 87.220 20.550 ;
      RECT 87.245 11.440 87.545 11.760 ;
      RECT 87.500 6.065 87.800 6.385 ;
      RECT 87.500 19.815 87.800 20.135 ;
      RECT 87.570 5.650 87.730 6.065 ;
      RECT 87.570 6.385 87.730 6.800 ;
      RECT 87.570 19.400 87.730 19.815 ;
      RECT 87.570 20.135 87.730 20.550 ;
      RECT 89.070 0.690 89.230 6.800 ;
      RECT 89.070 19.400 89.230 26.130 ;
      RECT 91.190 7.840 91.490 8.160 ;
      RECT 91.190 16.240 91.490 16.560 ;
      RECT 93.450 4.570 93.610 6.800 ;
      RECT 93.450 19.400 93.610 21.630 ;
      RECT 93.635 11.440 93.935 11.760 ;
      RECT 93.890 5.525 94.190 5.845 ;
      RECT 93.890 20.355 94.190 20.675 ;
      RECT 93.960 4.570 94.120 5.525 ;
      RECT 93.960 5.845 94.120 6.800 ;
      RECT 93.960 19.400 94.120 20.355 ;
      RECT 93.960 20.675 94.120 21.630 ;
      RECT 95.460 0.690 95.620 6.800 ;
      RECT 95.460 19.400 95.620 26.130 ;
      RECT 97.580 8.440 97.880 8.760 ;
      RECT 97.580 18.040 97.880 18.360 ;
      RECT 99.840 2.480 100.000 6.800 ;
      RECT 99.840 19.400 100.000 23.720 ;
      RECT 100.025 11.440 100.325 11.760 ;
      RECT 100.280 4.480 100.580 4.800 ;
      RECT 100.280 21.400 100.580 21.720 ;
      RECT 100.350 2.480 100.510 4.480 ;
      RECT 100.350 4.800 100.510 6.800 ;
      RECT 100.350 19.400 100.510 21.400 ;
      RECT 100.350 21.720 100.510 23.720 ;
      RECT 101.850 0.690 102.010 6.800 ;
      RECT 101.850 19.400 102.010 26.130 ;
      RECT 103.970 9.040 104.270 9.360 ;
      RECT 103.970 17.440 104.270 17.760 ;
      RECT 106.230 6.175 106.390 6.800 ;
      RECT 106.230 19.400 106.390 20.025 ;
      RECT 106.415 11.440 106.715 11.760 ;
      RECT 106.670 6.490 106.970 6.810 ;
      RECT 106.670 19.390 106.970 19.710 ;
      RECT 108.240 0.690 108.400 6.800 ;
      RECT 108.240 19.400 108.400 26.130 ;
      RECT 110.360 9.040 110.660 9.360 ;
      RECT 110.360 17.440 110.660 17.760 ;
      RECT 112.620 5.650 112.780 6.800 ;
      RECT 112.620 19.400 112.780 20.550 ;
      RECT 112.805 11.440 113.105 11.760 ;
      RECT 113.060 6.065 113.360 6.385 ;
      RECT 113.060 19.815 113.360 20.135 ;
      RECT 113.130 5.650 113.290 6.065 ;
      RECT 113.130 6.385 113.290 6.800 ;
      RECT 113.130 19.400 113.290 19.815 ;
      RECT 113.130 20.135 113.290 20.550 ;
      RECT 114.560 6.340 114.860 6.660 ;
      RECT 114.560 19.540 114.860 19.860 ;
      RECT 114.630 6.200 114.790 6.340 ;
      RECT 114.630 6.660 114.790 6.800 ;
      RECT 114.630 19.400 114.790 19.540 ;
      RECT 114.630 19.860 114.790 20.000 ;
      RECT 114.815 11.440 115.115 11.760 ;
      RECT 115.140 6.175 115.300 6.800 ;
      RECT 115.140 19.400 115.300 20.025 ;
      RECT 117.260 9.040 117.560 9.360 ;
      RECT 117.260 18.640 117.560 18.960 ;
      RECT 119.520 0.690 119.680 6.800 ;
      RECT 119.520 19.400 119.680 26.130 ;
      RECT 120.950 4.480 121.250 4.800 ;
      RECT 120.950 21.400 121.250 21.720 ;
      RECT 121.020 2.480 121.180 4.480 ;
      RECT 121.020 4.800 121.180 6.800 ;
      RECT 121.020 19.400 121.180 21.400 ;
      RECT 121.020 21.720 121.180 23.720 ;
      RECT 121.205 11.440 121.505 11.760 ;
      RECT 121.530 2.480 121.690 6.800 ;
      RECT 121.530 19.400 121.690 23.720 ;
      RECT 123.650 8.440 123.950 8.760 ;
      RECT 123.650 18.040 123.950 18.360 ;
      RECT 125.910 0.690 126.070 6.800 ;
      RECT 125.910 19.400 126.070 26.130 ;
      RECT 127.340 5.525 127.640 5.845 ;
      RECT 127.340 20.355 127.640 20.675 ;
      RECT 127.410 4.570 127.570 5.525 ;
      RECT 127.410 5.845 127.570 6.800 ;
      RECT 127.410 19.400 127.570 20.355 ;
      RECT 127.410 20.675 127.570 21.630 ;
      RECT 127.595 11.440 127.895 11.760 ;
      RECT 127.920 4.570 128.080 6.800 ;
      RECT 127.920 19.400 128.080 21.630 ;
      RECT 130.040 7.840 130.340 8.160 ;
      RECT 130.040 16.240 130.340 16.560 ;
      RECT 132.300 0.690 132.460 6.800 ;
      RECT 132.300 19.400 132.460 26.130 ;
      RECT 133.730 6.065 134.030 6.385 ;
      RECT 133.730 19.815 134.030 20.135 ;
      RECT 133.800 5.650 133.960 6.065 ;
      RECT 133.800 6.385 133.960 6.800 ;
      RECT 133.800 19.400 133.960 19.815 ;
      RECT 133.800 20.135 133.960 20.550 ;
      RECT 133.985 11.440 134.285 11.760 ;
      RECT 134.310 5.650 134.470 6.800 ;
      RECT 134.310 19.400 134.470 20.550 ;
      RECT 136.430 7.240 136.730 7.560 ;
      RECT 136.430 16.840 136.730 17.160 ;
      RECT 138.690 0.690 139.360 5.660 ;
      RECT 138.690 5.660 138.850 6.800 ;
      RECT 138.690 19.400 138.850 20.540 ;
      RECT 138.690 20.540 139.360 26.130 ;
      RECT 139.200 5.660 139.360 6.800 ;
      RECT 139.200 19.400 139.360 20.540 ;
      RECT 139.830 26.300 139.845 26.900 ;
      RECT 141.730 0.200 142.395 0.580 ;
      RECT 141.870 0.690 142.370 28.890 ;
    LAYER Metal2 ;
      RECT 3.830 10.270 66.110 10.530 ;
      RECT 4.220 11.470 134.435 11.730 ;
      RECT 4.390 6.145 4.650 6.705 ;
      RECT 4.390 19.870 4.650 20.430 ;
      RECT 7.910 7.270 68.810 7.530 ;
      RECT 7.910 16.270 68.810 16.530 ;
      RECT 10.780 5.920 11.040 6.480 ;
      RECT 10.780 20.320 11.040 20.880 ;
      RECT 14.300 7.870 49.130 8.130 ;
      RECT 14.300 16.870 49.130 17.130 ;
      RECT 17.170 6.370 17.430 6.930 ;
      RECT 17.170 19.420 17.430 19.980 ;
      RECT 20.690 8.470 55.520 8.730 ;
      RECT 20.690 17.470 55.520 17.730 ;
      RECT 23.560 5.920 23.820 6.480 ;
      RECT 23.560 20.320 23.820 20.880 ;
      RECT 25.060 6.220 25.320 6.780 ;
      RECT 25.060 19.720 25.320 20.280 ;
      RECT 27.590 9.070 62.420 9.330 ;
      RECT 27.590 18.070 62.420 18.330 ;
      RECT 31.450 5.920 31.710 6.480 ;
      RECT 31.450 20.320 31.710 20.880 ;
      RECT 38.060 12.670 77.285 12.930 ;
      RECT 38.620 6.145 38.880 6.705 ;
      RECT 38.620 19.870 38.880 20.430 ;
      RECT 45.010 5.920 45.270 6.480 ;
      RECT 45.010 20.320 45.270 20.880 ;
      RECT 51.400 6.370 51.660 6.930 ;
      RECT 51.400 19.420 51.660 19.980 ;
      RECT 57.790 5.920 58.050 6.480 ;
      RECT 57.790 20.320 58.050 20.880 ;
      RECT 59.290 6.220 59.550 6.780 ;
      RECT 59.290 19.720 59.550 20.280 ;
      RECT 64.760 16.870 136.880 17.130 ;
      RECT 65.680 5.920 65.940 6.480 ;
      RECT 65.680 20.320 65.940 20.880 ;
      RECT 71.150 1.550 72.500 1.810 ;
      RECT 71.150 10.270 75.275 10.530 ;
      RECT 71.150 25.270 73.010 25.530 ;
      RECT 72.155 13.870 134.180 14.130 ;
      RECT 72.665 15.070 74.270 15.330 ;
      RECT 75.100 6.070 75.360 6.630 ;
      RECT 75.100 19.720 75.360 20.280 ;
      RECT 75.680 7.270 136.880 7.530 ;
      RECT 76.940 10.270 79.295 10.530 ;
      RECT 77.110 6.370 77.370 6.930 ;
      RECT 77.110 19.420 77.370 19.980 ;
      RECT 77.690 16.270 130.490 16.530 ;
      RECT 78.950 12.670 80.300 12.930 ;
      RECT 79.120 6.120 79.380 6.680 ;
      RECT 79.120 19.920 79.380 20.480 ;
      RECT 81.130 5.220 81.390 5.780 ;
      RECT 81.130 21.720 81.390 22.280 ;
      RECT 81.710 7.870 130.490 8.130 ;
      RECT 87.520 5.945 87.780 6.505 ;
      RECT 87.520 19.695 87.780 20.255 ;
      RECT 88.100 8.470 124.100 8.730 ;
      RECT 93.910 5.405 94.170 5.965 ;
      RECT 93.910 20.235 94.170 20.795 ;
      RECT 94.490 17.470 104.420 17.730 ;
      RECT 97.430 18.070 133.430 18.330 ;
      RECT 100.300 4.360 100.560 4.920 ;
      RECT 100.300 21.280 100.560 21.840 ;
      RECT 100.880 9.070 104.420 9.330 ;
      RECT 106.690 6.370 106.950 6.930 ;
      RECT 106.690 19.270 106.950 19.830 ;
      RECT 107.270 9.070 110.810 9.330 ;
      RECT 110.210 17.470 127.040 17.730 ;
      RECT 113.080 5.945 113.340 6.505 ;
      RECT 113.080 19.695 113.340 20.255 ;
      RECT 113.660 18.670 117.710 18.930 ;
      RECT 114.580 6.220 114.840 6.780 ;
      RECT 114.580 19.420 114.840 19.980 ;
      RECT 117.110 9.070 120.650 9.330 ;
      RECT 120.970 4.360 121.230 4.920 ;
      RECT 120.970 21.280 121.230 21.840 ;
      RECT 127.360 5.405 127.620 5.965 ;
      RECT 127.360 20.235 127.620 20.795 ;
      RECT 133.750 5.945 134.010 6.505 ;
      RECT 133.750 19.695 134.010 20.255 ;
    LAYER Metal3 ;
      RECT 4.370 6.175 4.670 20.400 ;
      RECT 10.760 5.950 11.060 20.850 ;
      RECT 17.150 6.400 17.450 19.950 ;
      RECT 23.540 5.950 23.840 20.850 ;
      RECT 25.040 6.250 25.340 20.250 ;
      RECT 31.430 5.950 31.730 20.850 ;
      RECT 38.600 6.175 38.900 20.400 ;
      RECT 44.990 5.950 45.290 20.850 ;
      RECT 51.380 6.400 51.680 19.950 ;
      RECT 57.770 5.950 58.070 20.850 ;
      RECT 59.270 6.250 59.570 20.250 ;
      RECT 65.660 5.950 65.960 20.850 ;
      RECT 71.300 1.430 71.600 25.650 ;
      RECT 75.080 6.100 75.380 20.250 ;
      RECT 77.090 6.400 77.390 19.950 ;
      RECT 79.100 6.150 79.400 20.450 ;
      RECT 81.110 5.250 81.410 22.250 ;
      RECT 87.500 5.975 87.800 20.225 ;
      RECT 93.890 5.435 94.190 20.765 ;
      RECT 100.280 4.390 100.580 21.810 ;
      RECT 106.670 6.400 106.970 19.800 ;
      RECT 113.060 5.975 113.360 20.225 ;
      RECT 114.560 6.250 114.860 19.950 ;
      RECT 120.950 4.390 121.250 21.810 ;
      RECT 127.340 5.435 127.640 20.765 ;
      RECT 133.730 5.975 134.030 20.225 ;
  END
END dco_conv

END LIBRARY
