VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dco_conv
  CLASS BLOCK ;
  FOREIGN dco_conv 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 122.080 BY 29.060 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.680 25.780 119.400 26.380 ;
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
        RECT 71.140 0.000 71.440 14.730 ;
    END
  END EN
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 40.260 0.000 40.560 9.330 ;
    END
  END C3
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.180 0.000 35.480 8.730 ;
    END
  END C2
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.350 0.000 47.650 9.930 ;
    END
  END C1
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.090 0.000 28.390 8.130 ;
    END
  END C0
  PIN CB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.660 17.830 39.960 29.060 ;
    END
  END CB3
  PIN CB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.780 17.230 36.080 29.060 ;
    END
  END CB2
  PIN CB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 46.750 18.430 47.050 29.060 ;
    END
  END CB1
  PIN CB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.690 16.630 28.990 29.060 ;
    END
  END CB0
  PIN F5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 95.650 0.000 95.950 8.130 ;
    END
  END F5
  PIN F4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 90.060 0.000 90.360 8.130 ;
    END
  END F4
  PIN F3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 101.240 0.000 101.540 8.130 ;
    END
  END F3
  PIN F2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 84.470 0.000 84.770 8.130 ;
    END
  END F2
  PIN F1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 106.830 0.000 107.130 8.130 ;
    END
  END F1
  PIN F0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 78.760 0.000 79.060 8.130 ;
    END
  END F0
  PIN FB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 100.040 16.630 100.340 29.060 ;
    END
  END FB5
  PIN FB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 94.450 16.630 94.750 29.060 ;
    END
  END FB4
  PIN FB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 105.630 16.630 105.930 29.060 ;
    END
  END FB3
  PIN FB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 88.860 16.630 89.160 29.060 ;
    END
  END FB2
  PIN FB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 111.220 16.630 111.520 29.060 ;
    END
  END FB1
  PIN FB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 83.270 16.630 83.570 29.060 ;
    END
  END FB0
  PIN OUT
    DIRECTION OUTPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 115.630 0.000 115.930 11.130 ;
    END
  END OUT
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.090 121.980 0.200 ;
      RECT 0.100 0.200 0.780 0.580 ;
      RECT 0.100 0.580 121.980 0.690 ;
      RECT 0.100 28.370 121.980 28.970 ;
      RECT 0.140 0.690 0.640 28.370 ;
      RECT 2.650 25.610 119.430 25.780 ;
      RECT 2.650 25.780 2.680 26.380 ;
      RECT 2.650 26.380 119.430 26.550 ;
      RECT 3.150 0.690 3.820 6.790 ;
      RECT 3.150 6.790 3.310 7.280 ;
      RECT 3.150 19.280 3.310 19.770 ;
      RECT 3.150 19.770 3.820 25.610 ;
      RECT 3.660 6.790 3.820 7.280 ;
      RECT 3.660 19.280 3.820 19.770 ;
      RECT 4.960 0.690 5.120 7.280 ;
      RECT 4.960 19.280 5.120 25.610 ;
      RECT 5.480 10.720 5.780 11.040 ;
      RECT 6.070 6.520 6.370 6.840 ;
      RECT 6.070 20.320 6.370 20.640 ;
      RECT 6.140 6.080 6.300 6.520 ;
      RECT 6.140 6.840 6.300 7.280 ;
      RECT 6.140 19.280 6.300 20.320 ;
      RECT 6.140 20.640 6.300 21.680 ;
      RECT 8.840 0.690 9.000 7.280 ;
      RECT 8.840 19.280 9.000 25.610 ;
      RECT 10.710 7.720 11.010 8.040 ;
      RECT 10.710 16.720 11.010 17.040 ;
      RECT 12.720 6.655 12.880 7.280 ;
      RECT 12.720 19.280 12.880 19.905 ;
      RECT 12.905 10.720 13.205 11.040 ;
      RECT 13.160 6.970 13.460 7.290 ;
      RECT 13.160 19.420 13.460 19.740 ;
      RECT 13.230 19.280 13.390 19.420 ;
      RECT 13.230 19.740 13.390 19.880 ;
      RECT 15.930 0.690 16.090 7.280 ;
      RECT 15.930 19.280 16.090 25.610 ;
      RECT 17.800 8.320 18.100 8.640 ;
      RECT 17.800 17.320 18.100 17.640 ;
      RECT 19.810 6.080 19.970 7.280 ;
      RECT 19.810 19.280 19.970 21.680 ;
      RECT 19.995 10.720 20.295 11.040 ;
      RECT 20.250 6.520 20.550 6.840 ;
      RECT 20.250 20.320 20.550 20.640 ;
      RECT 20.320 6.080 20.480 6.520 ;
      RECT 20.320 6.840 20.480 7.280 ;
      RECT 20.320 19.280 20.480 20.320 ;
      RECT 20.320 20.640 20.480 21.680 ;
      RECT 23.020 0.690 23.180 7.280 ;
      RECT 23.020 19.280 23.180 25.610 ;
      RECT 24.890 8.920 25.190 9.240 ;
      RECT 24.890 17.920 25.190 18.240 ;
      RECT 26.900 4.880 27.060 7.280 ;
      RECT 26.900 19.280 27.060 24.080 ;
      RECT 27.085 10.720 27.385 11.040 ;
      RECT 27.340 5.920 27.640 6.240 ;
      RECT 27.340 21.520 27.640 21.840 ;
      RECT 27.410 4.880 27.570 5.920 ;
      RECT 27.410 6.240 27.570 7.280 ;
      RECT 27.410 19.280 27.570 21.520 ;
      RECT 27.410 21.840 27.570 24.080 ;
      RECT 30.110 0.690 30.270 7.280 ;
      RECT 30.110 19.280 30.270 25.610 ;
      RECT 31.980 9.520 32.280 9.840 ;
      RECT 31.980 18.520 32.280 18.840 ;
      RECT 33.990 6.655 34.150 7.280 ;
      RECT 33.990 19.280 34.150 20.480 ;
      RECT 34.175 10.720 34.475 11.040 ;
      RECT 34.430 6.820 34.730 7.140 ;
      RECT 34.430 19.720 34.730 20.040 ;
      RECT 34.500 6.680 34.660 6.820 ;
      RECT 34.500 7.140 34.660 7.280 ;
      RECT 34.500 19.280 34.660 19.720 ;
      RECT 34.500 20.040 34.660 20.480 ;
      RECT 37.200 0.690 37.360 7.280 ;
      RECT 37.200 19.280 37.360 25.610 ;
      RECT 37.720 13.120 38.020 13.440 ;
      RECT 38.310 6.520 38.610 6.840 ;
      RECT 38.310 20.320 38.610 20.640 ;
      RECT 38.380 6.080 38.540 6.520 ;
      RECT 38.380 6.840 38.540 7.280 ;
      RECT 38.380 19.280 38.540 20.320 ;
      RECT 38.380 20.640 38.540 21.680 ;
      RECT 41.080 0.690 41.240 7.280 ;
      RECT 41.080 19.280 41.240 25.610 ;
      RECT 42.950 7.720 43.250 8.040 ;
      RECT 42.950 16.720 43.250 17.040 ;
      RECT 44.960 6.655 45.120 7.280 ;
      RECT 44.960 19.280 45.120 19.905 ;
      RECT 45.145 13.120 45.445 13.440 ;
      RECT 45.400 6.970 45.700 7.290 ;
      RECT 45.400 19.420 45.700 19.740 ;
      RECT 45.470 19.280 45.630 19.420 ;
      RECT 45.470 19.740 45.630 19.880 ;
      RECT 48.170 0.690 48.330 7.280 ;
      RECT 48.170 19.280 48.330 25.610 ;
      RECT 50.040 8.320 50.340 8.640 ;
      RECT 50.040 17.320 50.340 17.640 ;
      RECT 52.050 6.080 52.210 7.280 ;
      RECT 52.050 19.280 52.210 21.680 ;
      RECT 52.235 13.120 52.535 13.440 ;
      RECT 52.490 6.520 52.790 6.840 ;
      RECT 52.490 20.320 52.790 20.640 ;
      RECT 52.560 6.080 52.720 6.520 ;
      RECT 52.560 6.840 52.720 7.280 ;
      RECT 52.560 19.280 52.720 20.320 ;
      RECT 52.560 20.640 52.720 21.680 ;
      RECT 55.260 0.690 55.420 7.280 ;
      RECT 55.260 19.280 55.420 25.610 ;
      RECT 57.130 8.920 57.430 9.240 ;
      RECT 57.130 17.920 57.430 18.240 ;
      RECT 59.140 4.880 59.300 7.280 ;
      RECT 59.140 19.280 59.300 24.080 ;
      RECT 59.325 13.120 59.625 13.440 ;
      RECT 59.580 5.920 59.880 6.240 ;
      RECT 59.580 21.520 59.880 21.840 ;
      RECT 59.650 4.880 59.810 5.920 ;
      RECT 59.650 6.240 59.810 7.280 ;
      RECT 59.650 19.280 59.810 21.520 ;
      RECT 59.650 21.840 59.810 24.080 ;
      RECT 62.350 0.690 62.510 7.280 ;
      RECT 62.350 19.280 62.510 25.610 ;
      RECT 64.220 9.520 64.520 9.840 ;
      RECT 64.220 18.520 64.520 18.840 ;
      RECT 66.230 6.655 66.390 7.280 ;
      RECT 66.230 19.280 66.390 20.480 ;
      RECT 66.415 13.120 66.715 13.440 ;
      RECT 66.670 6.820 66.970 7.140 ;
      RECT 66.670 19.720 66.970 20.040 ;
      RECT 66.740 6.680 66.900 6.820 ;
      RECT 66.740 7.140 66.900 7.280 ;
      RECT 66.740 19.280 66.900 19.720 ;
      RECT 66.740 20.040 66.900 20.480 ;
      RECT 69.370 1.520 69.670 1.840 ;
      RECT 69.440 1.840 69.600 7.280 ;
      RECT 69.440 19.280 69.600 25.610 ;
      RECT 69.625 10.720 69.925 11.040 ;
      RECT 69.880 24.720 70.180 25.040 ;
      RECT 69.950 6.480 70.110 7.280 ;
      RECT 69.950 19.280 70.110 24.720 ;
      RECT 70.135 14.320 70.435 14.640 ;
      RECT 70.460 0.690 70.620 7.280 ;
      RECT 70.460 19.280 70.620 25.610 ;
      RECT 73.160 0.690 73.320 7.280 ;
      RECT 73.160 19.280 73.320 25.610 ;
      RECT 73.345 15.520 73.645 15.840 ;
      RECT 73.600 6.720 73.900 7.040 ;
      RECT 73.600 19.520 73.900 19.840 ;
      RECT 73.670 6.480 73.830 6.720 ;
      RECT 73.670 7.040 73.830 7.280 ;
      RECT 73.670 19.280 73.830 19.520 ;
      RECT 73.670 19.840 73.830 20.080 ;
      RECT 76.370 0.690 76.530 7.280 ;
      RECT 76.370 19.280 76.530 25.610 ;
      RECT 76.555 11.920 76.855 12.240 ;
      RECT 76.810 6.570 77.110 6.890 ;
      RECT 76.810 20.220 77.110 20.540 ;
      RECT 76.880 6.180 77.040 6.570 ;
      RECT 76.880 6.890 77.040 7.280 ;
      RECT 76.880 19.280 77.040 20.220 ;
      RECT 76.880 20.540 77.040 21.480 ;
      RECT 79.580 0.690 79.740 7.260 ;
      RECT 79.580 19.300 79.740 25.610 ;
      RECT 80.730 7.720 81.030 8.040 ;
      RECT 80.730 16.720 81.030 17.040 ;
      RECT 82.020 6.635 82.180 7.260 ;
      RECT 82.020 19.300 82.180 19.925 ;
      RECT 82.235 11.920 82.535 12.240 ;
      RECT 82.520 6.970 82.820 7.290 ;
      RECT 82.520 19.270 82.820 19.590 ;
      RECT 85.290 0.690 85.450 7.280 ;
      RECT 85.290 19.280 85.450 25.610 ;
      RECT 86.410 7.720 86.710 8.040 ;
      RECT 86.410 16.720 86.710 17.040 ;
      RECT 87.670 6.655 87.830 7.280 ;
      RECT 87.670 19.280 87.830 19.905 ;
      RECT 87.855 11.920 88.155 12.240 ;
      RECT 88.110 6.820 88.410 7.140 ;
      RECT 88.110 19.420 88.410 19.740 ;
      RECT 88.180 6.680 88.340 6.820 ;
      RECT 88.180 7.140 88.340 7.280 ;
      RECT 88.180 19.280 88.340 19.420 ;
      RECT 88.180 19.740 88.340 19.880 ;
      RECT 90.880 0.690 91.040 7.280 ;
      RECT 90.880 19.280 91.040 25.610 ;
      RECT 92.000 7.720 92.300 8.040 ;
      RECT 92.000 16.720 92.300 17.040 ;
      RECT 93.260 4.880 93.420 7.280 ;
      RECT 93.260 19.280 93.420 21.680 ;
      RECT 93.445 11.920 93.745 12.240 ;
      RECT 93.700 5.920 94.000 6.240 ;
      RECT 93.700 20.320 94.000 20.640 ;
      RECT 93.770 4.880 93.930 5.920 ;
      RECT 93.770 6.240 93.930 7.280 ;
      RECT 93.770 19.280 93.930 20.320 ;
      RECT 93.770 20.640 93.930 21.680 ;
      RECT 96.470 0.690 96.630 7.280 ;
      RECT 96.470 19.280 96.630 25.610 ;
      RECT 97.590 7.720 97.890 8.040 ;
      RECT 97.590 16.720 97.890 17.040 ;
      RECT 98.850 2.480 99.010 7.280 ;
      RECT 98.850 19.280 99.010 24.080 ;
      RECT 99.035 11.920 99.335 12.240 ;
      RECT 99.290 4.720 99.590 5.040 ;
      RECT 99.290 21.520 99.590 21.840 ;
      RECT 99.360 2.480 99.520 4.720 ;
      RECT 99.360 5.040 99.520 7.280 ;
      RECT 99.360 19.280 99.520 21.520 ;
      RECT 99.360 21.840 99.520 24.080 ;
      RECT 102.060 0.690 102.220 7.280 ;
      RECT 102.060 19.280 102.220 25.610 ;
      RECT 103.180 7.720 103.480 8.040 ;
      RECT 103.180 16.720 103.480 17.040 ;
      RECT 104.440 6.080 104.600 7.280 ;
      RECT 104.440 19.280 104.600 20.480 ;
      RECT 104.625 11.920 104.925 12.240 ;
      RECT 104.880 6.520 105.180 6.840 ;
      RECT 104.880 19.720 105.180 20.040 ;
      RECT 104.950 6.080 105.110 6.520 ;
      RECT 104.950 6.840 105.110 7.280 ;
      RECT 104.950 19.280 105.110 19.720 ;
      RECT 104.950 20.040 105.110 20.480 ;
      RECT 107.650 0.690 107.810 7.280 ;
      RECT 107.650 19.280 107.810 25.610 ;
      RECT 108.770 7.720 109.070 8.040 ;
      RECT 108.770 16.720 109.070 17.040 ;
      RECT 110.030 6.655 110.190 7.280 ;
      RECT 110.030 19.280 110.190 19.905 ;
      RECT 110.215 11.920 110.515 12.240 ;
      RECT 110.470 6.970 110.770 7.290 ;
      RECT 110.470 19.270 110.770 19.590 ;
      RECT 113.240 0.690 113.400 7.280 ;
      RECT 113.240 19.280 113.400 25.610 ;
      RECT 113.425 10.720 113.725 11.040 ;
      RECT 113.680 6.970 113.980 7.290 ;
      RECT 113.680 19.420 113.980 19.740 ;
      RECT 113.750 19.280 113.910 19.420 ;
      RECT 113.750 19.740 113.910 19.880 ;
      RECT 116.450 0.690 116.610 7.280 ;
      RECT 116.450 19.280 116.610 25.610 ;
      RECT 116.635 11.920 116.935 12.240 ;
      RECT 116.890 6.720 117.190 7.040 ;
      RECT 116.890 19.920 117.190 20.240 ;
      RECT 116.960 6.480 117.120 6.720 ;
      RECT 116.960 7.040 117.120 7.280 ;
      RECT 116.960 19.280 117.120 19.920 ;
      RECT 116.960 20.240 117.120 20.880 ;
      RECT 118.260 0.690 118.930 6.790 ;
      RECT 118.260 6.790 118.420 7.280 ;
      RECT 118.260 19.280 118.420 19.770 ;
      RECT 118.260 19.770 118.930 25.610 ;
      RECT 118.770 6.790 118.930 7.280 ;
      RECT 118.770 19.280 118.930 19.770 ;
      RECT 119.400 25.780 119.430 26.380 ;
      RECT 121.300 0.200 121.980 0.580 ;
      RECT 121.440 0.690 121.940 28.370 ;
    LAYER Metal2 ;
      RECT 5.330 10.750 67.120 11.010 ;
      RECT 5.920 11.950 110.665 12.210 ;
      RECT 6.090 6.400 6.350 6.960 ;
      RECT 6.090 20.200 6.350 20.760 ;
      RECT 10.560 7.750 43.400 8.010 ;
      RECT 10.560 16.750 43.400 17.010 ;
      RECT 13.180 6.850 13.440 7.410 ;
      RECT 13.180 19.300 13.440 19.860 ;
      RECT 17.650 8.350 50.490 8.610 ;
      RECT 17.650 17.350 50.490 17.610 ;
      RECT 20.270 6.400 20.530 6.960 ;
      RECT 20.270 20.200 20.530 20.760 ;
      RECT 24.740 8.950 57.580 9.210 ;
      RECT 24.740 17.950 57.580 18.210 ;
      RECT 27.360 5.800 27.620 6.360 ;
      RECT 27.360 21.400 27.620 21.960 ;
      RECT 31.830 9.550 64.670 9.810 ;
      RECT 31.830 18.550 64.670 18.810 ;
      RECT 34.450 6.700 34.710 7.260 ;
      RECT 34.450 19.600 34.710 20.160 ;
      RECT 37.570 13.150 74.050 13.410 ;
      RECT 38.330 6.400 38.590 6.960 ;
      RECT 38.330 20.200 38.590 20.760 ;
      RECT 45.420 6.850 45.680 7.410 ;
      RECT 45.420 19.300 45.680 19.860 ;
      RECT 52.510 6.400 52.770 6.960 ;
      RECT 52.510 20.200 52.770 20.760 ;
      RECT 59.600 5.800 59.860 6.360 ;
      RECT 59.600 21.400 59.860 21.960 ;
      RECT 66.690 6.700 66.950 7.260 ;
      RECT 66.690 19.600 66.950 20.160 ;
      RECT 69.220 1.550 72.190 1.810 ;
      RECT 69.475 10.750 113.875 11.010 ;
      RECT 69.730 24.750 72.190 25.010 ;
      RECT 69.985 14.350 71.590 14.610 ;
      RECT 71.590 15.550 73.795 15.810 ;
      RECT 73.620 6.600 73.880 7.160 ;
      RECT 73.620 19.400 73.880 19.960 ;
      RECT 76.830 6.450 77.090 7.010 ;
      RECT 76.830 20.100 77.090 20.660 ;
      RECT 78.610 7.750 81.180 8.010 ;
      RECT 80.580 16.750 83.720 17.010 ;
      RECT 82.540 6.850 82.800 7.410 ;
      RECT 82.540 19.150 82.800 19.710 ;
      RECT 84.320 7.750 86.860 8.010 ;
      RECT 86.260 16.750 89.310 17.010 ;
      RECT 88.130 6.700 88.390 7.260 ;
      RECT 88.130 19.300 88.390 19.860 ;
      RECT 89.910 7.750 92.450 8.010 ;
      RECT 91.850 16.750 94.900 17.010 ;
      RECT 93.720 5.800 93.980 6.360 ;
      RECT 93.720 20.200 93.980 20.760 ;
      RECT 95.500 7.750 98.040 8.010 ;
      RECT 97.440 16.750 100.490 17.010 ;
      RECT 99.310 4.600 99.570 5.160 ;
      RECT 99.310 21.400 99.570 21.960 ;
      RECT 101.090 7.750 103.630 8.010 ;
      RECT 103.030 16.750 106.080 17.010 ;
      RECT 104.900 6.400 105.160 6.960 ;
      RECT 104.900 19.600 105.160 20.160 ;
      RECT 106.680 7.750 109.220 8.010 ;
      RECT 108.620 16.750 111.670 17.010 ;
      RECT 110.490 6.850 110.750 7.410 ;
      RECT 110.490 19.150 110.750 19.710 ;
      RECT 113.530 11.950 117.085 12.210 ;
      RECT 113.700 6.850 113.960 7.410 ;
      RECT 113.700 19.300 113.960 19.860 ;
      RECT 115.480 10.750 117.340 11.010 ;
      RECT 116.910 6.600 117.170 7.160 ;
      RECT 116.910 19.800 117.170 20.360 ;
    LAYER Metal3 ;
      RECT 6.070 6.430 6.370 20.730 ;
      RECT 13.160 6.880 13.460 19.830 ;
      RECT 20.250 6.430 20.550 20.730 ;
      RECT 27.340 5.830 27.640 21.930 ;
      RECT 34.430 6.730 34.730 20.130 ;
      RECT 38.310 6.430 38.610 20.730 ;
      RECT 45.400 6.880 45.700 19.830 ;
      RECT 52.490 6.430 52.790 20.730 ;
      RECT 59.580 5.830 59.880 21.930 ;
      RECT 66.670 6.730 66.970 20.130 ;
      RECT 71.740 1.430 72.040 25.130 ;
      RECT 73.600 6.630 73.900 19.930 ;
      RECT 76.810 6.480 77.110 20.630 ;
      RECT 82.520 6.880 82.820 19.680 ;
      RECT 88.110 6.730 88.410 19.830 ;
      RECT 93.700 5.830 94.000 20.730 ;
      RECT 99.290 4.630 99.590 21.930 ;
      RECT 104.880 6.430 105.180 20.130 ;
      RECT 110.470 6.880 110.770 19.680 ;
      RECT 113.680 6.880 113.980 19.830 ;
      RECT 116.890 6.630 117.190 20.330 ;
  END
END dco_conv

END LIBRARY
