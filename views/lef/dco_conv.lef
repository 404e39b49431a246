VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dco_conv
  CLASS BLOCK ;
  FOREIGN dco_conv 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 125.280 BY 29.060 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.680 25.780 122.600 26.380 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 0.200 124.500 0.580 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 74.340 0.000 74.640 14.730 ;
    END
  END EN
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.460 0.000 41.760 9.330 ;
    END
  END C3
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.780 0.000 37.080 8.730 ;
    END
  END C2
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.050 0.000 49.350 9.930 ;
    END
  END C1
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.190 0.000 29.490 8.130 ;
    END
  END C0
  PIN CB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 40.860 17.830 41.160 29.060 ;
    END
  END CB3
  PIN CB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.380 17.230 37.680 29.060 ;
    END
  END CB2
  PIN CB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.450 18.430 48.750 29.060 ;
    END
  END CB1
  PIN CB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.790 16.630 30.090 29.060 ;
    END
  END CB0
  PIN F5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 98.850 0.000 99.150 8.130 ;
    END
  END F5
  PIN F4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 93.260 0.000 93.560 8.130 ;
    END
  END F4
  PIN F3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 104.440 0.000 104.740 8.130 ;
    END
  END F3
  PIN F2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 87.670 0.000 87.970 8.130 ;
    END
  END F2
  PIN F1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 110.030 0.000 110.330 8.130 ;
    END
  END F1
  PIN F0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 81.960 0.000 82.260 8.130 ;
    END
  END F0
  PIN FB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 103.240 16.630 103.540 29.060 ;
    END
  END FB5
  PIN FB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 97.650 16.630 97.950 29.060 ;
    END
  END FB4
  PIN FB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 108.830 16.630 109.130 29.060 ;
    END
  END FB3
  PIN FB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 92.060 16.630 92.360 29.060 ;
    END
  END FB2
  PIN FB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 114.420 16.630 114.720 29.060 ;
    END
  END FB1
  PIN FB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 86.470 16.630 86.770 29.060 ;
    END
  END FB0
  PIN OUT
    DIRECTION OUTPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 118.830 0.000 119.130 11.130 ;
    END
  END OUT
  OBS
    LAYER Metal1 ;
      RECT 0.140 0.140 125.140 0.200 ;
      RECT 0.140 0.200 0.780 0.580 ;
      RECT 0.140 0.580 125.140 0.690 ;
      RECT 0.140 0.690 0.640 28.370 ;
      RECT 0.140 28.370 125.140 28.920 ;
      RECT 0.170 0.090 125.110 0.140 ;
      RECT 0.170 28.920 125.110 28.970 ;
      RECT 2.550 25.610 122.730 25.780 ;
      RECT 2.550 25.780 2.680 26.380 ;
      RECT 2.550 26.380 122.730 26.550 ;
      RECT 3.150 0.690 3.820 6.790 ;
      RECT 3.150 6.790 3.310 7.280 ;
      RECT 3.150 19.280 3.310 19.770 ;
      RECT 3.150 19.770 3.820 25.610 ;
      RECT 3.660 6.790 3.820 7.280 ;
      RECT 3.660 19.280 3.820 19.770 ;
      RECT 4.960 0.690 5.120 7.280 ;
      RECT 4.960 19.280 5.120 25.610 ;
      RECT 5.280 10.720 5.580 11.040 ;
      RECT 5.670 6.820 5.970 7.140 ;
      RECT 5.670 19.720 5.970 20.040 ;
      RECT 5.740 6.680 5.900 6.820 ;
      RECT 5.740 7.140 5.900 7.280 ;
      RECT 5.740 19.280 5.900 19.720 ;
      RECT 5.740 20.040 5.900 20.480 ;
      RECT 8.440 0.690 8.600 7.280 ;
      RECT 8.440 19.280 8.600 25.610 ;
      RECT 10.560 7.720 10.860 8.040 ;
      RECT 10.560 16.720 10.860 17.040 ;
      RECT 12.820 6.655 12.980 7.280 ;
      RECT 12.820 19.280 12.980 19.905 ;
      RECT 13.005 10.720 13.305 11.040 ;
      RECT 13.260 6.970 13.560 7.290 ;
      RECT 13.260 19.420 13.560 19.740 ;
      RECT 13.330 19.280 13.490 19.420 ;
      RECT 13.330 19.740 13.490 19.880 ;
      RECT 16.030 0.690 16.190 7.280 ;
      RECT 16.030 19.280 16.190 25.610 ;
      RECT 18.150 8.320 18.450 8.640 ;
      RECT 18.150 17.320 18.450 17.640 ;
      RECT 20.410 6.080 20.570 7.280 ;
      RECT 20.410 19.280 20.570 21.680 ;
      RECT 20.595 10.720 20.895 11.040 ;
      RECT 20.850 6.520 21.150 6.840 ;
      RECT 20.850 20.320 21.150 20.640 ;
      RECT 20.920 6.080 21.080 6.520 ;
      RECT 20.920 6.840 21.080 7.280 ;
      RECT 20.920 19.280 21.080 20.320 ;
      RECT 20.920 20.640 21.080 21.680 ;
      RECT 23.620 0.690 23.780 7.280 ;
      RECT 23.620 19.280 23.780 25.610 ;
      RECT 25.740 8.920 26.040 9.240 ;
      RECT 25.740 17.920 26.040 18.240 ;
      RECT 28.000 4.880 28.160 7.280 ;
      RECT 28.000 19.280 28.160 24.080 ;
      RECT 28.185 10.720 28.485 11.040 ;
      RECT 28.440 5.920 28.740 6.240 ;
      RECT 28.440 21.520 28.740 21.840 ;
      RECT 28.510 4.880 28.670 5.920 ;
      RECT 28.510 6.240 28.670 7.280 ;
      RECT 28.510 19.280 28.670 21.520 ;
      RECT 28.510 21.840 28.670 24.080 ;
      RECT 31.210 0.690 31.370 7.280 ;
      RECT 31.210 19.280 31.370 25.610 ;
      RECT 33.330 9.520 33.630 9.840 ;
      RECT 33.330 18.520 33.630 18.840 ;
      RECT 35.590 6.655 35.750 7.280 ;
      RECT 35.590 19.280 35.750 20.480 ;
      RECT 35.775 10.720 36.075 11.040 ;
      RECT 36.030 6.820 36.330 7.140 ;
      RECT 36.030 19.720 36.330 20.040 ;
      RECT 36.100 6.680 36.260 6.820 ;
      RECT 36.100 7.140 36.260 7.280 ;
      RECT 36.100 19.280 36.260 19.720 ;
      RECT 36.100 20.040 36.260 20.480 ;
      RECT 38.800 0.690 38.960 7.280 ;
      RECT 38.800 19.280 38.960 25.610 ;
      RECT 39.120 13.120 39.420 13.440 ;
      RECT 39.510 6.820 39.810 7.140 ;
      RECT 39.510 19.720 39.810 20.040 ;
      RECT 39.580 6.680 39.740 6.820 ;
      RECT 39.580 7.140 39.740 7.280 ;
      RECT 39.580 19.280 39.740 19.720 ;
      RECT 39.580 20.040 39.740 20.480 ;
      RECT 42.280 0.690 42.440 7.280 ;
      RECT 42.280 19.280 42.440 25.610 ;
      RECT 44.400 7.720 44.700 8.040 ;
      RECT 44.400 16.720 44.700 17.040 ;
      RECT 46.660 6.655 46.820 7.280 ;
      RECT 46.660 19.280 46.820 19.905 ;
      RECT 46.845 13.120 47.145 13.440 ;
      RECT 47.100 6.970 47.400 7.290 ;
      RECT 47.100 19.420 47.400 19.740 ;
      RECT 47.170 19.280 47.330 19.420 ;
      RECT 47.170 19.740 47.330 19.880 ;
      RECT 49.870 0.690 50.030 7.280 ;
      RECT 49.870 19.280 50.030 25.610 ;
      RECT 51.990 8.320 52.290 8.640 ;
      RECT 51.990 17.320 52.290 17.640 ;
      RECT 54.250 6.080 54.410 7.280 ;
      RECT 54.250 19.280 54.410 21.680 ;
      RECT 54.435 13.120 54.735 13.440 ;
      RECT 54.690 6.520 54.990 6.840 ;
      RECT 54.690 20.320 54.990 20.640 ;
      RECT 54.760 6.080 54.920 6.520 ;
      RECT 54.760 6.840 54.920 7.280 ;
      RECT 54.760 19.280 54.920 20.320 ;
      RECT 54.760 20.640 54.920 21.680 ;
      RECT 57.460 0.690 57.620 7.280 ;
      RECT 57.460 19.280 57.620 25.610 ;
      RECT 59.580 8.920 59.880 9.240 ;
      RECT 59.580 17.920 59.880 18.240 ;
      RECT 61.840 4.880 62.000 7.280 ;
      RECT 61.840 19.280 62.000 24.080 ;
      RECT 62.025 13.120 62.325 13.440 ;
      RECT 62.280 5.920 62.580 6.240 ;
      RECT 62.280 21.520 62.580 21.840 ;
      RECT 62.350 4.880 62.510 5.920 ;
      RECT 62.350 6.240 62.510 7.280 ;
      RECT 62.350 19.280 62.510 21.520 ;
      RECT 62.350 21.840 62.510 24.080 ;
      RECT 65.050 0.690 65.210 7.280 ;
      RECT 65.050 19.280 65.210 25.610 ;
      RECT 67.170 9.520 67.470 9.840 ;
      RECT 67.170 18.520 67.470 18.840 ;
      RECT 69.430 6.655 69.590 7.280 ;
      RECT 69.430 19.280 69.590 20.480 ;
      RECT 69.615 13.120 69.915 13.440 ;
      RECT 69.870 6.820 70.170 7.140 ;
      RECT 69.870 19.720 70.170 20.040 ;
      RECT 69.940 6.680 70.100 6.820 ;
      RECT 69.940 7.140 70.100 7.280 ;
      RECT 69.940 19.280 70.100 19.720 ;
      RECT 69.940 20.040 70.100 20.480 ;
      RECT 72.570 1.520 72.870 1.840 ;
      RECT 72.640 1.840 72.800 7.280 ;
      RECT 72.640 19.280 72.800 25.610 ;
      RECT 72.825 10.720 73.125 11.040 ;
      RECT 73.080 24.720 73.380 25.040 ;
      RECT 73.150 6.380 73.310 7.280 ;
      RECT 73.150 19.280 73.310 24.720 ;
      RECT 73.335 14.320 73.635 14.640 ;
      RECT 73.660 0.690 73.820 7.280 ;
      RECT 73.660 19.280 73.820 25.610 ;
      RECT 76.360 0.690 76.520 7.280 ;
      RECT 76.360 19.280 76.520 25.610 ;
      RECT 76.545 15.520 76.845 15.840 ;
      RECT 76.800 6.670 77.100 6.990 ;
      RECT 76.800 19.720 77.100 20.040 ;
      RECT 76.870 6.380 77.030 6.670 ;
      RECT 76.870 6.990 77.030 7.280 ;
      RECT 76.870 19.280 77.030 19.720 ;
      RECT 76.870 20.040 77.030 20.480 ;
      RECT 79.570 0.690 79.730 7.280 ;
      RECT 79.570 19.280 79.730 25.610 ;
      RECT 79.755 11.920 80.055 12.240 ;
      RECT 80.010 6.420 80.310 6.740 ;
      RECT 80.010 20.520 80.310 20.840 ;
      RECT 80.080 5.880 80.240 6.420 ;
      RECT 80.080 6.740 80.240 7.280 ;
      RECT 80.080 19.280 80.240 20.520 ;
      RECT 80.080 20.840 80.240 22.080 ;
      RECT 82.780 0.690 82.940 7.260 ;
      RECT 82.780 19.300 82.940 25.610 ;
      RECT 83.930 7.720 84.230 8.040 ;
      RECT 83.930 16.720 84.230 17.040 ;
      RECT 85.220 6.635 85.380 7.260 ;
      RECT 85.220 19.300 85.380 19.925 ;
      RECT 85.435 11.920 85.735 12.240 ;
      RECT 85.720 6.970 86.020 7.290 ;
      RECT 85.720 19.270 86.020 19.590 ;
      RECT 88.490 0.690 88.650 7.280 ;
      RECT 88.490 19.280 88.650 25.610 ;
      RECT 89.610 7.720 89.910 8.040 ;
      RECT 89.610 16.720 89.910 17.040 ;
      RECT 90.870 6.655 91.030 7.280 ;
      RECT 90.870 19.280 91.030 19.905 ;
      RECT 91.055 11.920 91.355 12.240 ;
      RECT 91.310 6.820 91.610 7.140 ;
      RECT 91.310 19.420 91.610 19.740 ;
      RECT 91.380 6.680 91.540 6.820 ;
      RECT 91.380 7.140 91.540 7.280 ;
      RECT 91.380 19.280 91.540 19.420 ;
      RECT 91.380 19.740 91.540 19.880 ;
      RECT 94.080 0.690 94.240 7.280 ;
      RECT 94.080 19.280 94.240 25.610 ;
      RECT 95.200 7.720 95.500 8.040 ;
      RECT 95.200 16.720 95.500 17.040 ;
      RECT 96.460 4.880 96.620 7.280 ;
      RECT 96.460 19.280 96.620 21.680 ;
      RECT 96.645 11.920 96.945 12.240 ;
      RECT 96.900 5.920 97.200 6.240 ;
      RECT 96.900 20.320 97.200 20.640 ;
      RECT 96.970 4.880 97.130 5.920 ;
      RECT 96.970 6.240 97.130 7.280 ;
      RECT 96.970 19.280 97.130 20.320 ;
      RECT 96.970 20.640 97.130 21.680 ;
      RECT 99.670 0.690 99.830 7.280 ;
      RECT 99.670 19.280 99.830 25.610 ;
      RECT 100.790 7.720 101.090 8.040 ;
      RECT 100.790 16.720 101.090 17.040 ;
      RECT 102.050 2.480 102.210 7.280 ;
      RECT 102.050 19.280 102.210 24.080 ;
      RECT 102.235 11.920 102.535 12.240 ;
      RECT 102.490 4.720 102.790 5.040 ;
      RECT 102.490 21.520 102.790 21.840 ;
      RECT 102.560 2.480 102.720 4.720 ;
      RECT 102.560 5.040 102.720 7.280 ;
      RECT 102.560 19.280 102.720 21.520 ;
      RECT 102.560 21.840 102.720 24.080 ;
      RECT 105.260 0.690 105.420 7.280 ;
      RECT 105.260 19.280 105.420 25.610 ;
      RECT 106.380 7.720 106.680 8.040 ;
      RECT 106.380 16.720 106.680 17.040 ;
      RECT 107.640 6.080 107.800 7.280 ;
      RECT 107.640 19.280 107.800 20.480 ;
      RECT 107.825 11.920 108.125 12.240 ;
      RECT 108.080 6.520 108.380 6.840 ;
      RECT 108.080 19.720 108.380 20.040 ;
      RECT 108.150 6.080 108.310 6.520 ;
      RECT 108.150 6.840 108.310 7.280 ;
      RECT 108.150 19.280 108.310 19.720 ;
      RECT 108.150 20.040 108.310 20.480 ;
      RECT 110.850 0.690 111.010 7.280 ;
      RECT 110.850 19.280 111.010 25.610 ;
      RECT 111.970 7.720 112.270 8.040 ;
      RECT 111.970 16.720 112.270 17.040 ;
      RECT 113.230 6.655 113.390 7.280 ;
      RECT 113.230 19.280 113.390 19.905 ;
      RECT 113.415 11.920 113.715 12.240 ;
      RECT 113.670 6.970 113.970 7.290 ;
      RECT 113.670 19.270 113.970 19.590 ;
      RECT 116.440 0.690 116.600 7.280 ;
      RECT 116.440 19.280 116.600 25.610 ;
      RECT 116.625 10.720 116.925 11.040 ;
      RECT 116.880 6.970 117.180 7.290 ;
      RECT 116.880 19.420 117.180 19.740 ;
      RECT 116.950 19.280 117.110 19.420 ;
      RECT 116.950 19.740 117.110 19.880 ;
      RECT 119.650 0.690 119.810 7.280 ;
      RECT 119.650 19.280 119.810 25.610 ;
      RECT 119.835 11.920 120.135 12.240 ;
      RECT 120.090 6.720 120.390 7.040 ;
      RECT 120.090 19.920 120.390 20.240 ;
      RECT 120.160 6.480 120.320 6.720 ;
      RECT 120.160 7.040 120.320 7.280 ;
      RECT 120.160 19.280 120.320 19.920 ;
      RECT 120.160 20.240 120.320 20.880 ;
      RECT 121.460 0.690 122.130 6.790 ;
      RECT 121.460 6.790 121.620 7.280 ;
      RECT 121.460 19.280 121.620 19.770 ;
      RECT 121.460 19.770 122.130 25.610 ;
      RECT 121.970 6.790 122.130 7.280 ;
      RECT 121.970 19.280 122.130 19.770 ;
      RECT 122.600 25.780 122.730 26.380 ;
      RECT 124.500 0.200 125.140 0.580 ;
      RECT 124.640 0.690 125.140 28.370 ;
    LAYER Metal2 ;
      RECT 5.130 10.750 70.320 11.010 ;
      RECT 5.520 11.950 113.865 12.210 ;
      RECT 5.690 6.700 5.950 7.260 ;
      RECT 5.690 19.600 5.950 20.160 ;
      RECT 10.410 7.750 44.850 8.010 ;
      RECT 10.410 16.750 44.850 17.010 ;
      RECT 13.280 6.850 13.540 7.410 ;
      RECT 13.280 19.300 13.540 19.860 ;
      RECT 18.000 8.350 52.440 8.610 ;
      RECT 18.000 17.350 52.440 17.610 ;
      RECT 20.870 6.400 21.130 6.960 ;
      RECT 20.870 20.200 21.130 20.760 ;
      RECT 25.590 8.950 60.030 9.210 ;
      RECT 25.590 17.950 60.030 18.210 ;
      RECT 28.460 5.800 28.720 6.360 ;
      RECT 28.460 21.400 28.720 21.960 ;
      RECT 33.180 9.550 67.620 9.810 ;
      RECT 33.180 18.550 67.620 18.810 ;
      RECT 36.050 6.700 36.310 7.260 ;
      RECT 36.050 19.600 36.310 20.160 ;
      RECT 38.970 13.150 77.250 13.410 ;
      RECT 39.530 6.700 39.790 7.260 ;
      RECT 39.530 19.600 39.790 20.160 ;
      RECT 47.120 6.850 47.380 7.410 ;
      RECT 47.120 19.300 47.380 19.860 ;
      RECT 54.710 6.400 54.970 6.960 ;
      RECT 54.710 20.200 54.970 20.760 ;
      RECT 62.300 5.800 62.560 6.360 ;
      RECT 62.300 21.400 62.560 21.960 ;
      RECT 69.890 6.700 70.150 7.260 ;
      RECT 69.890 19.600 70.150 20.160 ;
      RECT 72.420 1.550 75.390 1.810 ;
      RECT 72.675 10.750 117.075 11.010 ;
      RECT 72.930 24.750 75.390 25.010 ;
      RECT 73.185 14.350 74.790 14.610 ;
      RECT 74.790 15.550 76.995 15.810 ;
      RECT 76.820 6.550 77.080 7.110 ;
      RECT 76.820 19.600 77.080 20.160 ;
      RECT 80.030 6.300 80.290 6.860 ;
      RECT 80.030 20.400 80.290 20.960 ;
      RECT 81.810 7.750 84.380 8.010 ;
      RECT 83.780 16.750 86.920 17.010 ;
      RECT 85.740 6.850 86.000 7.410 ;
      RECT 85.740 19.150 86.000 19.710 ;
      RECT 87.520 7.750 90.060 8.010 ;
      RECT 89.460 16.750 92.510 17.010 ;
      RECT 91.330 6.700 91.590 7.260 ;
      RECT 91.330 19.300 91.590 19.860 ;
      RECT 93.110 7.750 95.650 8.010 ;
      RECT 95.050 16.750 98.100 17.010 ;
      RECT 96.920 5.800 97.180 6.360 ;
      RECT 96.920 20.200 97.180 20.760 ;
      RECT 98.700 7.750 101.240 8.010 ;
      RECT 100.640 16.750 103.690 17.010 ;
      RECT 102.510 4.600 102.770 5.160 ;
      RECT 102.510 21.400 102.770 21.960 ;
      RECT 104.290 7.750 106.830 8.010 ;
      RECT 106.230 16.750 109.280 17.010 ;
      RECT 108.100 6.400 108.360 6.960 ;
      RECT 108.100 19.600 108.360 20.160 ;
      RECT 109.880 7.750 112.420 8.010 ;
      RECT 111.820 16.750 114.870 17.010 ;
      RECT 113.690 6.850 113.950 7.410 ;
      RECT 113.690 19.150 113.950 19.710 ;
      RECT 116.730 11.950 120.285 12.210 ;
      RECT 116.900 6.850 117.160 7.410 ;
      RECT 116.900 19.300 117.160 19.860 ;
      RECT 118.680 10.750 120.540 11.010 ;
      RECT 120.110 6.600 120.370 7.160 ;
      RECT 120.110 19.800 120.370 20.360 ;
    LAYER Metal3 ;
      RECT 5.670 6.730 5.970 20.130 ;
      RECT 13.260 6.880 13.560 19.830 ;
      RECT 20.850 6.430 21.150 20.730 ;
      RECT 28.440 5.830 28.740 21.930 ;
      RECT 36.030 6.730 36.330 20.130 ;
      RECT 39.510 6.730 39.810 20.130 ;
      RECT 47.100 6.880 47.400 19.830 ;
      RECT 54.690 6.430 54.990 20.730 ;
      RECT 62.280 5.830 62.580 21.930 ;
      RECT 69.870 6.730 70.170 20.130 ;
      RECT 74.940 1.430 75.240 25.130 ;
      RECT 76.800 6.580 77.100 20.130 ;
      RECT 80.010 6.330 80.310 20.930 ;
      RECT 85.720 6.880 86.020 19.680 ;
      RECT 91.310 6.730 91.610 19.830 ;
      RECT 96.900 5.830 97.200 20.730 ;
      RECT 102.490 4.630 102.790 21.930 ;
      RECT 108.080 6.430 108.380 20.130 ;
      RECT 113.670 6.880 113.970 19.680 ;
      RECT 116.880 6.880 117.180 19.830 ;
      RECT 120.090 6.630 120.390 20.330 ;
  END
END dco_conv

END LIBRARY
