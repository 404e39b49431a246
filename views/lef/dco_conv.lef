VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dco_conv
  CLASS BLOCK ;
  FOREIGN dco_conv 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 122.080 BY 29.960 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.680 26.680 119.400 27.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 0.200 121.300 0.580 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 71.140 0.000 71.440 14.430 ;
    END
  END EN
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 40.260 0.000 40.560 10.830 ;
    END
  END C3
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.180 0.000 35.480 9.930 ;
    END
  END C2
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.350 0.000 47.650 11.730 ;
    END
  END C1
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.090 0.000 28.390 9.030 ;
    END
  END C0
  PIN CB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.660 17.530 39.960 29.960 ;
    END
  END CB3
  PIN CB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.780 16.630 36.080 29.960 ;
    END
  END CB2
  PIN CB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 46.750 18.430 47.050 29.960 ;
    END
  END CB1
  PIN CB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.690 15.730 28.990 29.960 ;
    END
  END CB0
  PIN F5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 95.650 0.000 95.950 9.030 ;
    END
  END F5
  PIN F4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 90.060 0.000 90.360 9.030 ;
    END
  END F4
  PIN F3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 101.240 0.000 101.540 9.030 ;
    END
  END F3
  PIN F2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 84.470 0.000 84.770 9.030 ;
    END
  END F2
  PIN F1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 106.830 0.000 107.130 9.030 ;
    END
  END F1
  PIN F0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 78.760 0.000 79.060 9.030 ;
    END
  END F0
  PIN FB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 100.040 15.730 100.340 29.960 ;
    END
  END FB5
  PIN FB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 94.450 15.730 94.750 29.960 ;
    END
  END FB4
  PIN FB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 105.630 15.730 105.930 29.960 ;
    END
  END FB3
  PIN FB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 88.860 15.730 89.160 29.960 ;
    END
  END FB2
  PIN FB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 111.220 15.730 111.520 29.960 ;
    END
  END FB1
  PIN FB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 83.270 15.730 83.570 29.960 ;
    END
  END FB0
  PIN OUT
    DIRECTION OUTPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 115.630 0.000 115.930 25.130 ;
    END
  END OUT
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.090 121.980 0.200 ;
      RECT 0.100 0.200 0.780 0.580 ;
      RECT 0.100 0.580 121.980 0.690 ;
      RECT 0.100 29.270 121.980 29.870 ;
      RECT 0.140 0.910 0.640 29.050 ;
      RECT 2.650 26.510 119.430 26.680 ;
      RECT 2.650 26.680 2.680 27.280 ;
      RECT 2.650 27.280 119.430 27.450 ;
      RECT 3.150 0.690 3.820 7.690 ;
      RECT 3.150 7.690 3.310 8.180 ;
      RECT 3.150 19.280 3.310 19.770 ;
      RECT 3.150 19.770 3.820 26.510 ;
      RECT 3.660 7.690 3.820 8.180 ;
      RECT 3.660 19.280 3.820 19.770 ;
      RECT 4.960 0.690 5.120 8.180 ;
      RECT 4.960 19.280 5.120 26.510 ;
      RECT 5.480 12.220 5.780 12.540 ;
      RECT 6.070 1.520 6.370 1.840 ;
      RECT 6.070 24.720 6.370 25.040 ;
      RECT 6.140 1.840 6.300 8.180 ;
      RECT 6.140 19.280 6.300 24.720 ;
      RECT 8.840 0.690 9.000 8.180 ;
      RECT 8.840 19.280 9.000 26.510 ;
      RECT 10.710 8.620 11.010 8.940 ;
      RECT 10.710 15.820 11.010 16.140 ;
      RECT 12.720 7.555 12.880 8.180 ;
      RECT 12.720 19.280 12.880 19.905 ;
      RECT 12.905 12.220 13.205 12.540 ;
      RECT 13.160 1.520 13.460 1.840 ;
      RECT 13.160 24.720 13.460 25.040 ;
      RECT 13.230 1.840 13.390 8.180 ;
      RECT 13.230 19.280 13.390 24.720 ;
      RECT 15.930 0.690 16.090 8.180 ;
      RECT 15.930 19.280 16.090 26.510 ;
      RECT 17.800 9.520 18.100 9.840 ;
      RECT 17.800 16.720 18.100 17.040 ;
      RECT 19.810 6.980 19.970 8.180 ;
      RECT 19.810 19.280 19.970 21.680 ;
      RECT 19.995 12.220 20.295 12.540 ;
      RECT 20.250 1.520 20.550 1.840 ;
      RECT 20.250 24.720 20.550 25.040 ;
      RECT 20.320 1.840 20.480 8.180 ;
      RECT 20.320 19.280 20.480 24.720 ;
      RECT 23.020 0.690 23.180 8.180 ;
      RECT 23.020 19.280 23.180 26.510 ;
      RECT 24.890 10.420 25.190 10.740 ;
      RECT 24.890 17.620 25.190 17.940 ;
      RECT 26.900 5.780 27.060 8.180 ;
      RECT 26.900 19.280 27.060 24.080 ;
      RECT 27.085 12.220 27.385 12.540 ;
      RECT 27.340 1.520 27.640 1.840 ;
      RECT 27.340 24.720 27.640 25.040 ;
      RECT 27.410 1.840 27.570 8.180 ;
      RECT 27.410 19.280 27.570 24.720 ;
      RECT 30.110 0.690 30.270 8.180 ;
      RECT 30.110 19.280 30.270 26.510 ;
      RECT 31.980 11.320 32.280 11.640 ;
      RECT 31.980 18.520 32.280 18.840 ;
      RECT 33.990 7.555 34.150 8.180 ;
      RECT 33.990 19.280 34.150 20.480 ;
      RECT 34.175 12.220 34.475 12.540 ;
      RECT 34.430 1.520 34.730 1.840 ;
      RECT 34.430 24.720 34.730 25.040 ;
      RECT 34.500 1.840 34.660 8.180 ;
      RECT 34.500 19.280 34.660 24.720 ;
      RECT 37.200 0.690 37.360 8.180 ;
      RECT 37.200 19.280 37.360 26.510 ;
      RECT 37.720 13.120 38.020 13.440 ;
      RECT 38.310 2.420 38.610 2.740 ;
      RECT 38.310 25.620 38.610 25.940 ;
      RECT 38.380 2.740 38.540 8.180 ;
      RECT 38.380 19.280 38.540 25.620 ;
      RECT 41.080 0.690 41.240 8.180 ;
      RECT 41.080 19.280 41.240 26.510 ;
      RECT 42.950 8.620 43.250 8.940 ;
      RECT 42.950 15.820 43.250 16.140 ;
      RECT 44.960 7.555 45.120 8.180 ;
      RECT 44.960 19.280 45.120 19.905 ;
      RECT 45.145 13.120 45.445 13.440 ;
      RECT 45.400 2.420 45.700 2.740 ;
      RECT 45.400 25.620 45.700 25.940 ;
      RECT 45.470 2.740 45.630 8.180 ;
      RECT 45.470 19.280 45.630 25.620 ;
      RECT 48.170 0.690 48.330 8.180 ;
      RECT 48.170 19.280 48.330 26.510 ;
      RECT 50.040 9.520 50.340 9.840 ;
      RECT 50.040 16.720 50.340 17.040 ;
      RECT 52.050 6.980 52.210 8.180 ;
      RECT 52.050 19.280 52.210 21.680 ;
      RECT 52.235 13.120 52.535 13.440 ;
      RECT 52.490 2.420 52.790 2.740 ;
      RECT 52.490 25.620 52.790 25.940 ;
      RECT 52.560 2.740 52.720 8.180 ;
      RECT 52.560 19.280 52.720 25.620 ;
      RECT 55.260 0.690 55.420 8.180 ;
      RECT 55.260 19.280 55.420 26.510 ;
      RECT 57.130 10.420 57.430 10.740 ;
      RECT 57.130 17.620 57.430 17.940 ;
      RECT 59.140 5.780 59.300 8.180 ;
      RECT 59.140 19.280 59.300 24.080 ;
      RECT 59.325 13.120 59.625 13.440 ;
      RECT 59.580 2.420 59.880 2.740 ;
      RECT 59.580 25.620 59.880 25.940 ;
      RECT 59.650 2.740 59.810 8.180 ;
      RECT 59.650 19.280 59.810 25.620 ;
      RECT 62.350 0.690 62.510 8.180 ;
      RECT 62.350 19.280 62.510 26.510 ;
      RECT 64.220 11.320 64.520 11.640 ;
      RECT 64.220 18.520 64.520 18.840 ;
      RECT 66.230 7.555 66.390 8.180 ;
      RECT 66.230 19.280 66.390 20.480 ;
      RECT 66.415 13.120 66.715 13.440 ;
      RECT 66.670 2.420 66.970 2.740 ;
      RECT 66.670 25.620 66.970 25.940 ;
      RECT 66.740 2.740 66.900 8.180 ;
      RECT 66.740 19.280 66.900 25.620 ;
      RECT 69.370 2.420 69.670 2.740 ;
      RECT 69.440 2.740 69.600 8.180 ;
      RECT 69.440 19.280 69.600 26.510 ;
      RECT 69.625 13.120 69.925 13.440 ;
      RECT 69.880 25.620 70.180 25.940 ;
      RECT 69.950 7.380 70.110 8.180 ;
      RECT 69.950 19.280 70.110 25.620 ;
      RECT 70.135 14.020 70.435 14.340 ;
      RECT 70.460 0.690 70.620 8.180 ;
      RECT 70.460 19.280 70.620 26.510 ;
      RECT 73.160 0.690 73.320 8.180 ;
      RECT 73.160 19.280 73.320 26.510 ;
      RECT 73.345 14.920 73.645 15.240 ;
      RECT 73.600 1.520 73.900 1.840 ;
      RECT 73.600 24.720 73.900 25.040 ;
      RECT 73.670 1.840 73.830 8.180 ;
      RECT 73.670 19.280 73.830 24.720 ;
      RECT 76.370 0.690 76.530 8.180 ;
      RECT 76.370 19.280 76.530 26.510 ;
      RECT 76.555 12.220 76.855 12.540 ;
      RECT 76.810 1.520 77.110 1.840 ;
      RECT 76.810 24.720 77.110 25.040 ;
      RECT 76.880 1.840 77.040 8.180 ;
      RECT 76.880 19.280 77.040 24.720 ;
      RECT 79.580 0.690 79.740 8.160 ;
      RECT 79.580 19.300 79.740 26.510 ;
      RECT 80.730 8.620 81.030 8.940 ;
      RECT 80.730 15.820 81.030 16.140 ;
      RECT 82.020 7.535 82.180 8.160 ;
      RECT 82.020 19.300 82.180 19.925 ;
      RECT 82.235 12.220 82.535 12.540 ;
      RECT 82.520 1.520 82.820 1.840 ;
      RECT 82.520 24.720 82.820 25.040 ;
      RECT 82.590 1.840 82.750 8.160 ;
      RECT 82.590 19.300 82.750 24.720 ;
      RECT 85.290 0.690 85.450 8.180 ;
      RECT 85.290 19.280 85.450 26.510 ;
      RECT 86.410 8.620 86.710 8.940 ;
      RECT 86.410 15.820 86.710 16.140 ;
      RECT 87.670 7.555 87.830 8.180 ;
      RECT 87.670 19.280 87.830 19.905 ;
      RECT 87.855 12.220 88.155 12.540 ;
      RECT 88.110 1.520 88.410 1.840 ;
      RECT 88.110 24.720 88.410 25.040 ;
      RECT 88.180 1.840 88.340 8.180 ;
      RECT 88.180 19.280 88.340 24.720 ;
      RECT 90.880 0.690 91.040 8.180 ;
      RECT 90.880 19.280 91.040 26.510 ;
      RECT 92.000 8.620 92.300 8.940 ;
      RECT 92.000 15.820 92.300 16.140 ;
      RECT 93.260 5.780 93.420 8.180 ;
      RECT 93.260 19.280 93.420 21.680 ;
      RECT 93.445 12.220 93.745 12.540 ;
      RECT 93.700 1.520 94.000 1.840 ;
      RECT 93.700 24.720 94.000 25.040 ;
      RECT 93.770 1.840 93.930 8.180 ;
      RECT 93.770 19.280 93.930 24.720 ;
      RECT 96.470 0.690 96.630 8.180 ;
      RECT 96.470 19.280 96.630 26.510 ;
      RECT 97.590 8.620 97.890 8.940 ;
      RECT 97.590 15.820 97.890 16.140 ;
      RECT 98.850 3.380 99.010 8.180 ;
      RECT 98.850 19.280 99.010 24.080 ;
      RECT 99.035 12.220 99.335 12.540 ;
      RECT 99.290 1.520 99.590 1.840 ;
      RECT 99.290 24.720 99.590 25.040 ;
      RECT 99.360 1.840 99.520 8.180 ;
      RECT 99.360 19.280 99.520 24.720 ;
      RECT 102.060 0.690 102.220 8.180 ;
      RECT 102.060 19.280 102.220 26.510 ;
      RECT 103.180 8.620 103.480 8.940 ;
      RECT 103.180 15.820 103.480 16.140 ;
      RECT 104.440 6.980 104.600 8.180 ;
      RECT 104.440 19.280 104.600 20.480 ;
      RECT 104.625 12.220 104.925 12.540 ;
      RECT 104.880 1.520 105.180 1.840 ;
      RECT 104.880 24.720 105.180 25.040 ;
      RECT 104.950 1.840 105.110 8.180 ;
      RECT 104.950 19.280 105.110 24.720 ;
      RECT 107.650 0.690 107.810 8.180 ;
      RECT 107.650 19.280 107.810 26.510 ;
      RECT 108.770 8.620 109.070 8.940 ;
      RECT 108.770 15.820 109.070 16.140 ;
      RECT 110.030 7.555 110.190 8.180 ;
      RECT 110.030 19.280 110.190 19.905 ;
      RECT 110.215 12.220 110.515 12.540 ;
      RECT 110.470 1.520 110.770 1.840 ;
      RECT 110.470 24.720 110.770 25.040 ;
      RECT 110.540 1.840 110.700 8.180 ;
      RECT 110.540 19.280 110.700 24.720 ;
      RECT 113.240 0.690 113.400 8.180 ;
      RECT 113.240 19.280 113.400 26.510 ;
      RECT 113.425 13.120 113.725 13.440 ;
      RECT 113.680 1.520 113.980 1.840 ;
      RECT 113.680 24.720 113.980 25.040 ;
      RECT 113.750 1.840 113.910 8.180 ;
      RECT 113.750 19.280 113.910 24.720 ;
      RECT 116.450 0.690 116.610 8.180 ;
      RECT 116.450 19.280 116.610 26.510 ;
      RECT 116.635 12.220 116.935 12.540 ;
      RECT 116.890 1.520 117.190 1.840 ;
      RECT 116.890 24.720 117.190 25.040 ;
      RECT 116.960 1.840 117.120 8.180 ;
      RECT 116.960 19.280 117.120 24.720 ;
      RECT 118.260 0.690 118.930 7.690 ;
      RECT 118.260 7.690 118.420 8.180 ;
      RECT 118.260 19.280 118.420 19.770 ;
      RECT 118.260 19.770 118.930 26.510 ;
      RECT 118.770 7.690 118.930 8.180 ;
      RECT 118.770 19.280 118.930 19.770 ;
      RECT 119.400 26.680 119.430 27.280 ;
      RECT 121.300 0.200 121.980 0.580 ;
      RECT 121.440 0.910 121.940 29.050 ;
    LAYER Metal2 ;
      RECT 5.330 12.250 39.510 12.510 ;
      RECT 5.920 1.550 53.690 1.810 ;
      RECT 5.920 24.750 53.690 25.010 ;
      RECT 10.560 8.650 43.400 8.910 ;
      RECT 10.560 15.850 43.400 16.110 ;
      RECT 17.650 9.550 50.490 9.810 ;
      RECT 17.650 16.750 50.490 17.010 ;
      RECT 24.740 10.450 57.580 10.710 ;
      RECT 24.740 17.650 57.580 17.910 ;
      RECT 31.830 11.350 64.670 11.610 ;
      RECT 31.830 18.550 64.670 18.810 ;
      RECT 37.570 13.150 66.865 13.410 ;
      RECT 38.160 2.450 67.120 2.710 ;
      RECT 38.160 25.650 67.120 25.910 ;
      RECT 53.090 12.250 110.665 12.510 ;
      RECT 60.180 1.550 74.050 1.810 ;
      RECT 60.180 24.750 74.050 25.010 ;
      RECT 69.220 2.450 72.190 2.710 ;
      RECT 69.475 13.150 113.875 13.410 ;
      RECT 69.730 25.650 72.190 25.910 ;
      RECT 69.985 14.050 71.590 14.310 ;
      RECT 71.590 14.950 73.795 15.210 ;
      RECT 76.660 1.550 110.920 1.810 ;
      RECT 76.660 24.750 110.920 25.010 ;
      RECT 78.610 8.650 81.180 8.910 ;
      RECT 80.580 15.850 83.720 16.110 ;
      RECT 84.320 8.650 86.860 8.910 ;
      RECT 86.260 15.850 89.310 16.110 ;
      RECT 89.910 8.650 92.450 8.910 ;
      RECT 91.850 15.850 94.900 16.110 ;
      RECT 95.500 8.650 98.040 8.910 ;
      RECT 97.440 15.850 100.490 16.110 ;
      RECT 101.090 8.650 103.630 8.910 ;
      RECT 103.030 15.850 106.080 16.110 ;
      RECT 106.680 8.650 109.220 8.910 ;
      RECT 108.620 15.850 111.670 16.110 ;
      RECT 113.530 1.550 114.880 1.810 ;
      RECT 113.530 24.750 114.880 25.010 ;
      RECT 114.280 12.250 117.085 12.510 ;
      RECT 115.480 1.550 117.340 1.810 ;
      RECT 115.480 24.750 117.340 25.010 ;
    LAYER Metal3 ;
      RECT 39.060 2.330 39.360 26.030 ;
      RECT 53.240 1.430 53.540 25.130 ;
      RECT 60.330 1.430 60.630 25.130 ;
      RECT 71.740 2.330 72.040 26.030 ;
      RECT 95.050 1.430 95.350 25.130 ;
      RECT 114.430 1.430 114.730 25.130 ;
  END
END dco_conv

END LIBRARY
