VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE EnqSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 7.560 ;
END EnqSite

MACRO enq_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN enq_buf_1 0 0 ;
  SIZE 2.880 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.430 0.650 1.700 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.270 0.550 2.530 3.170 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 2.560 0.580 3.560 ;
        RECT 0.000 3.560 2.880 4.000 ;
        RECT 1.760 2.190 2.020 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 0.220 0.580 0.910 ;
        RECT 1.760 0.220 2.020 1.150 ;
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 0.000 7.340 2.880 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.090 1.670 2.090 1.940 ;
      RECT 0.830 0.550 1.090 3.170 ;
  END
END enq_buf_1

MACRO enq_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN enq_buf_2 0 0 ;
  SIZE 3.360 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.430 0.650 1.700 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.270 0.550 2.530 3.170 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 2.560 0.580 3.560 ;
        RECT 1.760 2.190 2.020 3.560 ;
        RECT 0.000 3.560 3.360 4.000 ;
        RECT 2.780 2.190 3.040 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 0.220 0.580 0.910 ;
        RECT 1.760 0.220 2.020 1.150 ;
        RECT 2.780 0.220 3.040 1.150 ;
        RECT 0.000 -0.220 3.360 0.220 ;
        RECT 0.000 7.340 3.360 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.090 1.670 2.090 1.940 ;
      RECT 0.830 0.550 1.090 3.170 ;
  END
END enq_buf_2

MACRO enq_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN enq_buf_4 0 0 ;
  SIZE 4.320 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.430 0.650 1.700 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.270 0.550 2.530 1.330 ;
        RECT 2.270 1.490 2.530 3.170 ;
        RECT 3.290 0.550 3.550 3.170 ;
        RECT 2.270 1.330 3.290 1.490 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 2.560 0.580 3.560 ;
        RECT 1.760 2.190 2.020 3.560 ;
        RECT 2.780 2.190 3.040 3.560 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 3.800 2.190 4.060 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 0.220 0.580 0.910 ;
        RECT 1.760 0.220 2.020 1.150 ;
        RECT 2.780 0.220 3.040 1.150 ;
        RECT 3.800 0.220 4.060 1.150 ;
        RECT 0.000 -0.220 4.320 0.220 ;
        RECT 0.000 7.340 4.320 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.090 1.670 2.090 1.940 ;
      RECT 0.830 0.550 1.090 3.170 ;
  END
END enq_buf_4

MACRO enq_decap_5
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN enq_decap_5 0 0 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
        RECT 1.820 2.190 2.080 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 0.220 0.580 0.960 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 0.000 7.340 2.400 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.880 0.960 1.040 1.195 ;
      RECT 0.830 0.550 1.090 0.960 ;
      RECT 0.880 1.195 1.525 1.355 ;
      RECT 1.525 1.140 1.865 1.410 ;
      RECT 0.535 1.805 0.875 1.860 ;
      RECT 0.535 1.590 0.875 1.805 ;
      RECT 1.310 2.190 1.570 3.170 ;
      RECT 1.360 1.805 1.520 2.190 ;
      RECT 0.875 1.645 1.520 1.805 ;
  END
END enq_decap_5

MACRO enq_dice_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN enq_dice_1 0 0 ;
  SIZE 11.520 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.310 4.390 1.570 7.010 ;
      LAYER Metal2 ;
        RECT 1.340 4.470 1.540 5.190 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.190 0.650 1.460 ;
      LAYER Metal2 ;
        RECT 0.380 1.115 0.580 4.345 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.110 0.550 6.370 3.170 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 2.560 0.580 3.560 ;
        RECT 2.270 2.670 2.530 3.560 ;
        RECT 4.190 2.670 4.450 3.560 ;
        RECT 5.600 2.410 5.860 3.560 ;
        RECT 5.120 4.000 5.380 4.890 ;
        RECT 9.470 4.000 9.730 4.890 ;
        RECT 0.000 3.560 11.520 4.000 ;
        RECT 7.550 2.670 7.810 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.270 0.220 2.530 0.830 ;
        RECT 4.190 0.220 4.450 0.830 ;
        RECT 7.550 0.220 7.810 0.830 ;
        RECT 0.000 -0.220 11.520 0.220 ;
        RECT 0.320 0.220 0.580 0.910 ;
        RECT 5.600 0.220 5.860 1.010 ;
        RECT 5.120 6.730 5.380 7.340 ;
        RECT 0.000 7.340 11.520 7.780 ;
        RECT 9.470 6.730 9.730 7.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.230 1.190 2.570 1.460 ;
      RECT 4.150 1.190 4.490 1.460 ;
      RECT 5.590 1.190 5.930 1.460 ;
      RECT 7.510 1.190 7.850 1.460 ;
      RECT 9.430 1.190 9.770 1.460 ;
      RECT 1.750 1.690 2.090 1.960 ;
      RECT 3.670 1.690 4.010 1.960 ;
      RECT 7.030 1.690 7.370 1.960 ;
      RECT 8.950 1.690 9.290 1.960 ;
      RECT 0.830 0.550 1.090 3.170 ;
      RECT 2.750 0.550 3.040 3.170 ;
      RECT 4.670 0.550 4.960 3.170 ;
      RECT 8.030 0.550 8.320 3.170 ;
      RECT 9.950 0.550 10.210 3.170 ;
      RECT 10.430 0.550 10.720 3.170 ;
      RECT 0.310 5.600 0.650 5.870 ;
      RECT 2.710 5.600 3.050 5.870 ;
      RECT 5.110 5.600 5.450 5.870 ;
      RECT 6.550 5.600 6.890 5.870 ;
      RECT 8.950 5.600 9.290 5.870 ;
      RECT 0.790 6.100 1.130 6.370 ;
      RECT 3.190 6.100 3.530 6.370 ;
      RECT 7.030 6.100 7.370 6.370 ;
      RECT 9.430 6.100 9.770 6.370 ;
      RECT 1.790 4.390 2.080 7.010 ;
      RECT 3.710 4.390 3.970 7.010 ;
      RECT 4.190 4.390 4.480 7.010 ;
      RECT 5.630 4.390 5.890 7.010 ;
      RECT 7.550 4.390 7.810 7.010 ;
      RECT 8.030 4.390 8.320 7.010 ;
      RECT 9.950 4.390 10.240 7.010 ;
    LAYER Metal2 ;
      RECT 10.460 0.900 10.660 1.620 ;
      RECT 2.300 0.915 2.500 1.640 ;
      RECT 5.660 0.915 5.860 1.640 ;
      RECT 4.220 1.155 4.420 1.880 ;
      RECT 3.740 0.695 3.940 1.940 ;
      RECT 7.100 1.115 7.300 1.940 ;
      RECT 9.020 1.615 9.220 2.340 ;
      RECT 9.500 1.210 9.700 2.665 ;
      RECT 7.580 1.210 7.780 3.085 ;
      RECT 0.860 0.695 1.060 3.505 ;
      RECT 9.980 0.695 10.180 3.505 ;
      RECT 1.820 1.535 2.020 3.925 ;
      RECT 4.700 2.795 4.900 3.925 ;
      RECT 2.780 0.695 2.980 4.765 ;
      RECT 4.220 3.635 4.420 4.765 ;
      RECT 5.660 3.215 5.860 4.765 ;
      RECT 8.540 1.115 8.740 4.765 ;
      RECT 3.740 4.050 3.940 4.770 ;
      RECT 1.820 4.260 2.020 4.980 ;
      RECT 9.980 4.260 10.180 4.980 ;
      RECT 7.580 4.470 7.780 5.190 ;
      RECT 2.300 3.215 2.500 5.605 ;
      RECT 6.620 1.955 6.820 5.850 ;
      RECT 9.020 4.895 9.220 5.850 ;
      RECT 0.380 5.220 0.580 5.945 ;
      RECT 2.780 5.220 2.980 5.945 ;
      RECT 0.860 4.055 1.060 6.350 ;
      RECT 7.100 2.375 7.300 6.350 ;
      RECT 3.260 5.680 3.460 6.405 ;
      RECT 8.060 0.695 8.260 6.445 ;
      RECT 9.500 5.920 9.700 6.645 ;
      RECT 5.180 4.895 5.380 6.865 ;
      RECT 7.580 6.360 7.780 7.080 ;
    LAYER Metal3 ;
      RECT 3.695 0.740 8.305 0.940 ;
      RECT 2.255 1.160 10.705 1.360 ;
      RECT 2.735 1.580 4.465 1.780 ;
      RECT 6.575 2.000 9.265 2.200 ;
      RECT 7.055 2.420 9.745 2.620 ;
      RECT 4.655 2.840 7.825 3.040 ;
      RECT 0.815 3.260 2.545 3.460 ;
      RECT 5.615 3.260 10.225 3.460 ;
      RECT 1.775 3.680 4.945 3.880 ;
      RECT 0.335 4.100 1.105 4.300 ;
      RECT 3.695 4.100 5.905 4.300 ;
      RECT 1.775 4.520 7.825 4.720 ;
      RECT 8.495 4.520 10.225 4.720 ;
      RECT 1.295 4.940 5.425 5.140 ;
      RECT 7.535 4.940 9.265 5.140 ;
      RECT 0.335 5.360 6.865 5.560 ;
      RECT 0.815 5.780 7.345 5.980 ;
      RECT 8.015 6.200 9.745 6.400 ;
      RECT 5.135 6.620 7.825 6.820 ;
  END
END enq_dice_1

MACRO enq_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN enq_fill_1 0 0 ;
  SIZE 0.480 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.480 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
        RECT 0.000 7.340 0.480 7.780 ;
    END
  END VSS
END enq_fill_1

MACRO enq_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN enq_fill_2 0 0 ;
  SIZE 0.960 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
        RECT 0.000 7.340 0.960 7.780 ;
    END
  END VSS
END enq_fill_2

MACRO enq_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN enq_fill_4 0 0 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.000 7.340 1.920 7.780 ;
    END
  END VSS
END enq_fill_4

MACRO enq_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN enq_inv_1 0 0 ;
  SIZE 1.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.670 0.650 1.940 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 0.550 1.090 3.170 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 2.190 0.580 3.560 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.320 0.220 0.580 1.150 ;
        RECT 0.000 7.340 1.440 7.780 ;
    END
  END VSS
END enq_inv_1

MACRO enq_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN enq_inv_2 0 0 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.670 0.650 1.940 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 0.550 1.090 3.170 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 2.190 0.580 3.560 ;
        RECT 0.000 3.560 1.920 4.000 ;
        RECT 1.340 2.190 1.600 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 0.220 0.580 1.150 ;
        RECT 1.340 0.220 1.600 1.150 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.000 7.340 1.920 7.780 ;
    END
  END VSS
END enq_inv_2

MACRO enq_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN enq_inv_4 0 0 ;
  SIZE 2.880 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.670 0.650 1.940 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 0.550 1.090 1.330 ;
        RECT 0.830 1.490 1.090 3.170 ;
        RECT 1.850 0.550 2.110 3.170 ;
        RECT 0.830 1.330 1.850 1.490 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 2.190 0.580 3.560 ;
        RECT 1.340 2.190 1.600 3.560 ;
        RECT 0.000 3.560 2.880 4.000 ;
        RECT 2.360 2.190 2.620 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 0.220 0.580 1.150 ;
        RECT 1.340 0.220 1.600 1.150 ;
        RECT 2.360 0.220 2.620 1.150 ;
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 0.000 7.340 2.880 7.780 ;
    END
  END VSS
END enq_inv_4

MACRO enq_ldavpm_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN enq_ldavpm_1 0 0 ;
  SIZE 45.600 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.750 0.550 3.010 3.170 ;
      LAYER Metal2 ;
        RECT 2.780 0.695 2.980 4.765 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.230 0.650 1.500 ;
      LAYER Metal2 ;
        RECT 0.380 1.115 0.580 4.345 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.750 1.230 14.090 1.500 ;
      LAYER Metal2 ;
        RECT 13.820 1.115 14.020 3.505 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 2.190 0.580 3.560 ;
        RECT 9.410 2.560 9.670 3.560 ;
        RECT 12.290 2.190 12.550 3.560 ;
        RECT 15.170 2.190 15.430 3.560 ;
        RECT 17.600 2.670 17.860 3.560 ;
        RECT 19.040 2.190 19.300 3.560 ;
        RECT 20.930 2.560 21.190 3.560 ;
        RECT 23.810 2.190 24.070 3.560 ;
        RECT 26.690 2.190 26.950 3.560 ;
        RECT 29.570 2.190 29.830 3.560 ;
        RECT 32.000 2.670 32.260 3.560 ;
        RECT 33.890 2.190 34.150 3.560 ;
        RECT 36.770 2.190 37.030 3.560 ;
        RECT 39.650 2.190 39.910 3.560 ;
        RECT 8.960 4.000 9.220 4.890 ;
        RECT 13.280 4.000 13.540 4.890 ;
        RECT 34.880 4.000 35.140 4.890 ;
        RECT 39.200 4.000 39.460 4.890 ;
        RECT 43.520 4.000 43.780 4.890 ;
        RECT 0.000 3.560 45.600 4.000 ;
        RECT 42.530 2.190 42.790 3.560 ;
        RECT 15.170 4.000 15.430 5.000 ;
        RECT 36.770 4.000 37.030 5.000 ;
        RECT 5.345 4.000 5.605 5.370 ;
        RECT 10.850 4.000 11.110 5.370 ;
        RECT 18.050 4.000 18.310 5.370 ;
        RECT 20.930 4.000 21.190 5.370 ;
        RECT 23.810 4.000 24.070 5.370 ;
        RECT 26.690 4.000 26.950 5.370 ;
        RECT 29.570 4.000 29.830 5.370 ;
        RECT 32.450 4.000 32.710 5.370 ;
        RECT 41.090 4.000 41.350 5.370 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 17.600 0.220 17.860 0.830 ;
        RECT 32.000 0.220 32.260 0.830 ;
        RECT 9.410 0.220 9.670 0.910 ;
        RECT 20.930 0.220 21.190 0.910 ;
        RECT 0.320 0.220 0.580 1.050 ;
        RECT 12.290 0.220 12.550 1.050 ;
        RECT 15.170 0.220 15.430 1.050 ;
        RECT 19.040 0.220 19.300 1.050 ;
        RECT 23.810 0.220 24.070 1.050 ;
        RECT 26.690 0.220 26.950 1.050 ;
        RECT 29.570 0.220 29.830 1.050 ;
        RECT 33.890 0.220 34.150 1.050 ;
        RECT 36.770 0.220 37.030 1.050 ;
        RECT 39.650 0.220 39.910 1.050 ;
        RECT 42.530 0.220 42.790 1.050 ;
        RECT 0.000 -0.220 45.600 0.220 ;
        RECT 5.345 6.510 5.605 7.340 ;
        RECT 8.960 6.730 9.220 7.340 ;
        RECT 10.850 6.510 11.110 7.340 ;
        RECT 13.280 6.730 13.540 7.340 ;
        RECT 15.170 6.650 15.430 7.340 ;
        RECT 18.050 6.510 18.310 7.340 ;
        RECT 20.930 6.510 21.190 7.340 ;
        RECT 23.810 6.510 24.070 7.340 ;
        RECT 26.690 6.510 26.950 7.340 ;
        RECT 29.570 6.510 29.830 7.340 ;
        RECT 32.450 6.510 32.710 7.340 ;
        RECT 34.880 6.730 35.140 7.340 ;
        RECT 36.770 6.650 37.030 7.340 ;
        RECT 39.200 6.730 39.460 7.340 ;
        RECT 41.090 6.510 41.350 7.340 ;
        RECT 0.000 7.340 45.600 7.780 ;
        RECT 43.520 6.730 43.780 7.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 24.320 0.550 24.580 1.050 ;
      RECT 27.200 0.550 27.460 1.050 ;
      RECT 30.080 0.550 30.340 1.050 ;
      RECT 34.400 0.550 34.660 1.050 ;
      RECT 37.280 0.550 37.540 1.050 ;
      RECT 40.160 0.550 40.420 1.050 ;
      RECT 43.040 0.550 43.300 1.050 ;
      RECT 23.350 1.230 23.690 1.500 ;
      RECT 25.270 1.230 25.610 1.500 ;
      RECT 31.990 1.230 32.330 1.500 ;
      RECT 33.430 1.230 33.770 1.500 ;
      RECT 35.350 1.230 35.690 1.500 ;
      RECT 36.310 1.230 36.650 1.500 ;
      RECT 38.230 1.230 38.570 1.500 ;
      RECT 39.190 1.230 39.530 1.500 ;
      RECT 41.110 1.230 41.450 1.500 ;
      RECT 42.070 1.230 42.410 1.500 ;
      RECT 43.990 1.230 44.330 1.500 ;
      RECT 22.390 1.730 22.730 2.000 ;
      RECT 26.230 1.730 26.570 2.000 ;
      RECT 28.150 1.730 28.490 2.000 ;
      RECT 29.110 1.730 29.450 2.000 ;
      RECT 31.030 1.730 31.370 2.000 ;
      RECT 24.320 2.190 24.580 3.170 ;
      RECT 24.830 0.550 25.090 3.170 ;
      RECT 27.200 2.190 27.460 3.170 ;
      RECT 27.710 0.550 27.970 3.170 ;
      RECT 30.080 2.190 30.340 3.170 ;
      RECT 30.590 0.550 30.850 3.170 ;
      RECT 32.510 0.550 32.770 3.170 ;
      RECT 34.400 2.190 34.660 3.170 ;
      RECT 34.910 0.550 35.170 3.170 ;
      RECT 37.280 2.190 37.540 3.170 ;
      RECT 37.790 0.550 38.050 3.170 ;
      RECT 40.160 2.190 40.420 3.170 ;
      RECT 40.670 0.550 40.930 3.170 ;
      RECT 43.040 2.190 43.300 3.170 ;
      RECT 43.550 0.550 43.810 3.170 ;
      RECT 37.280 4.390 37.540 5.000 ;
      RECT 24.320 4.390 24.580 5.370 ;
      RECT 27.200 4.390 27.460 5.370 ;
      RECT 30.080 4.390 30.340 5.370 ;
      RECT 32.960 4.390 33.220 5.370 ;
      RECT 41.600 4.390 41.860 5.370 ;
      RECT 23.350 5.560 23.690 5.830 ;
      RECT 25.270 5.560 25.610 5.830 ;
      RECT 31.990 5.560 32.330 5.830 ;
      RECT 33.910 5.560 34.250 5.830 ;
      RECT 34.870 5.560 35.210 5.830 ;
      RECT 36.310 5.560 36.650 5.830 ;
      RECT 38.230 5.560 38.570 5.830 ;
      RECT 40.630 5.560 40.970 5.830 ;
      RECT 42.550 5.560 42.890 5.830 ;
      RECT 43.510 5.560 43.850 5.830 ;
      RECT 22.390 6.060 22.730 6.330 ;
      RECT 26.230 6.060 26.570 6.330 ;
      RECT 28.150 6.060 28.490 6.330 ;
      RECT 29.110 6.060 29.450 6.330 ;
      RECT 31.030 6.060 31.370 6.330 ;
      RECT 39.190 6.060 39.530 6.330 ;
      RECT 24.320 6.510 24.580 7.010 ;
      RECT 24.830 4.390 25.090 7.010 ;
      RECT 27.200 6.510 27.460 7.010 ;
      RECT 27.710 4.390 27.970 7.010 ;
      RECT 30.080 6.510 30.340 7.010 ;
      RECT 30.590 4.390 30.850 7.010 ;
      RECT 32.960 6.510 33.220 7.010 ;
      RECT 33.470 4.390 33.730 7.010 ;
      RECT 35.390 4.390 35.650 7.010 ;
      RECT 37.280 6.650 37.540 7.010 ;
      RECT 37.790 4.390 38.050 7.010 ;
      RECT 39.710 4.390 39.970 7.010 ;
      RECT 41.600 6.510 41.860 7.010 ;
      RECT 42.110 4.390 42.370 7.010 ;
      RECT 44.030 4.390 44.290 7.010 ;
      RECT 6.365 4.390 6.625 5.370 ;
      RECT 11.360 4.390 11.620 5.370 ;
      RECT 18.560 4.390 18.820 5.370 ;
      RECT 21.440 4.390 21.700 5.370 ;
      RECT 7.030 1.230 7.370 1.500 ;
      RECT 11.830 1.230 12.170 1.500 ;
      RECT 0.830 0.550 1.090 3.170 ;
      RECT 3.230 0.550 3.520 3.170 ;
      RECT 5.150 0.550 5.410 3.170 ;
      RECT 0.310 5.560 0.650 5.830 ;
      RECT 2.710 5.560 3.050 5.830 ;
      RECT 6.070 5.560 6.410 5.830 ;
      RECT 7.510 5.560 7.850 5.830 ;
      RECT 14.710 5.560 15.050 5.830 ;
      RECT 16.630 5.560 16.970 5.830 ;
      RECT 5.630 0.550 5.920 3.170 ;
      RECT 7.550 0.550 7.810 3.170 ;
      RECT 8.030 0.550 8.320 3.170 ;
      RECT 9.920 2.560 10.180 3.170 ;
      RECT 10.430 0.550 10.690 3.170 ;
      RECT 12.800 2.190 13.060 3.170 ;
      RECT 13.310 0.550 13.570 3.170 ;
      RECT 15.680 2.190 15.940 3.170 ;
      RECT 16.190 0.550 16.450 3.170 ;
      RECT 18.110 0.550 18.370 3.170 ;
      RECT 0.790 6.060 1.130 6.330 ;
      RECT 3.190 6.060 3.530 6.330 ;
      RECT 5.110 6.060 5.450 6.330 ;
      RECT 7.990 6.060 8.330 6.330 ;
      RECT 8.950 6.060 9.290 6.330 ;
      RECT 10.390 6.060 10.730 6.330 ;
      RECT 12.310 6.060 12.650 6.330 ;
      RECT 13.270 6.060 13.610 6.330 ;
      RECT 17.590 6.060 17.930 6.330 ;
      RECT 19.510 6.060 19.850 6.330 ;
      RECT 20.470 6.060 20.810 6.330 ;
      RECT 19.550 0.550 19.810 3.170 ;
      RECT 21.440 2.560 21.700 3.170 ;
      RECT 21.950 0.550 22.210 3.170 ;
      RECT 15.680 0.550 15.940 1.050 ;
      RECT 9.920 0.550 10.180 0.910 ;
      RECT 21.440 0.550 21.700 0.910 ;
      RECT 1.310 4.390 1.570 7.010 ;
      RECT 1.790 4.390 2.080 7.010 ;
      RECT 3.710 4.390 3.970 7.010 ;
      RECT 4.190 4.390 4.480 7.010 ;
      RECT 5.855 6.510 6.115 7.010 ;
      RECT 6.365 6.510 6.625 7.010 ;
      RECT 6.875 4.390 7.330 7.010 ;
      RECT 9.470 4.390 9.730 7.010 ;
      RECT 11.360 6.510 11.620 7.010 ;
      RECT 11.870 4.390 12.130 7.010 ;
      RECT 13.790 4.390 14.050 7.010 ;
      RECT 15.680 6.650 15.940 7.010 ;
      RECT 16.190 4.390 16.450 7.010 ;
      RECT 18.560 6.510 18.820 7.010 ;
      RECT 19.070 4.390 19.330 7.010 ;
      RECT 21.440 6.510 21.700 7.010 ;
      RECT 21.950 4.390 22.210 7.010 ;
      RECT 1.750 1.730 2.090 2.000 ;
      RECT 4.150 1.730 4.490 2.000 ;
      RECT 6.550 1.730 6.890 2.000 ;
      RECT 8.950 1.730 9.290 2.000 ;
      RECT 10.870 1.730 11.210 2.000 ;
      RECT 14.710 1.730 15.050 2.000 ;
      RECT 16.630 1.730 16.970 2.000 ;
      RECT 17.590 1.730 17.930 2.000 ;
      RECT 19.030 1.730 19.370 2.000 ;
      RECT 20.470 1.730 20.810 2.000 ;
      RECT 12.800 0.550 13.060 1.050 ;
      RECT 2.230 1.230 2.570 1.500 ;
      RECT 15.680 4.390 15.940 5.000 ;
      RECT 4.630 1.230 4.970 1.500 ;
      RECT 5.855 4.390 6.115 5.370 ;
    LAYER Metal2 ;
      RECT 24.860 0.690 25.060 1.410 ;
      RECT 30.620 0.690 30.820 1.410 ;
      RECT 23.420 0.695 23.620 1.480 ;
      RECT 32.060 0.695 32.260 1.480 ;
      RECT 33.500 0.935 33.700 1.660 ;
      RECT 36.380 0.935 36.580 1.660 ;
      RECT 38.300 0.935 38.500 1.660 ;
      RECT 41.180 0.935 41.380 1.660 ;
      RECT 43.580 1.320 43.780 2.040 ;
      RECT 22.460 1.395 22.660 2.120 ;
      RECT 40.700 1.740 40.900 2.460 ;
      RECT 28.220 1.535 28.420 2.665 ;
      RECT 29.180 1.535 29.380 2.665 ;
      RECT 34.940 0.695 35.140 3.085 ;
      RECT 37.820 0.695 38.020 3.085 ;
      RECT 27.740 0.695 27.940 3.505 ;
      RECT 35.420 1.115 35.620 3.505 ;
      RECT 26.300 1.115 26.500 3.925 ;
      RECT 39.260 1.115 39.460 3.925 ;
      RECT 25.340 1.250 25.540 4.765 ;
      RECT 26.780 3.215 26.980 4.765 ;
      RECT 30.620 2.375 30.820 4.765 ;
      RECT 32.540 0.695 32.740 4.765 ;
      RECT 33.500 3.215 33.700 4.765 ;
      RECT 37.340 1.115 37.540 4.765 ;
      RECT 42.140 1.115 42.340 4.765 ;
      RECT 44.060 1.115 44.260 4.765 ;
      RECT 35.420 4.260 35.620 4.980 ;
      RECT 37.820 3.635 38.020 5.185 ;
      RECT 39.740 4.470 39.940 5.190 ;
      RECT 31.100 1.535 31.300 5.605 ;
      RECT 38.780 2.795 38.980 5.605 ;
      RECT 33.980 4.475 34.180 5.810 ;
      RECT 34.940 3.635 35.140 5.810 ;
      RECT 36.380 2.795 36.580 5.810 ;
      RECT 42.620 4.895 42.820 5.810 ;
      RECT 43.580 4.055 43.780 5.810 ;
      RECT 27.740 5.100 27.940 5.820 ;
      RECT 25.340 5.200 25.540 5.925 ;
      RECT 32.060 5.200 32.260 5.925 ;
      RECT 38.300 5.200 38.500 5.925 ;
      RECT 40.700 5.200 40.900 5.925 ;
      RECT 24.860 4.475 25.060 6.025 ;
      RECT 28.220 4.475 28.420 6.310 ;
      RECT 29.180 3.215 29.380 6.310 ;
      RECT 22.460 5.660 22.660 6.385 ;
      RECT 39.260 5.660 39.460 6.385 ;
      RECT 27.260 1.115 27.460 6.445 ;
      RECT 23.420 2.375 23.620 6.865 ;
      RECT 26.300 5.735 26.500 6.865 ;
      RECT 31.100 6.080 31.300 6.865 ;
      RECT 19.100 4.050 19.300 4.770 ;
      RECT 1.340 4.260 1.540 4.980 ;
      RECT 3.740 4.260 3.940 4.980 ;
      RECT 2.300 0.935 2.500 1.660 ;
      RECT 4.700 0.935 4.900 1.660 ;
      RECT 13.340 0.480 13.540 1.200 ;
      RECT 1.820 1.750 2.020 5.605 ;
      RECT 7.100 1.115 7.300 5.605 ;
      RECT 17.180 3.635 17.380 5.605 ;
      RECT 16.220 0.480 16.420 1.200 ;
      RECT 0.860 0.695 1.060 3.505 ;
      RECT 6.140 2.795 6.340 5.810 ;
      RECT 14.780 3.215 14.980 5.810 ;
      RECT 16.700 1.535 16.900 3.505 ;
      RECT 18.140 0.695 18.340 3.505 ;
      RECT 8.060 0.690 8.260 1.410 ;
      RECT 3.260 0.265 3.460 0.990 ;
      RECT 11.900 0.275 12.100 3.925 ;
      RECT 11.900 5.100 12.100 5.820 ;
      RECT 20.540 1.535 20.740 3.925 ;
      RECT 0.380 5.200 0.580 5.925 ;
      RECT 2.780 5.200 2.980 5.925 ;
      RECT 7.580 5.200 7.780 5.925 ;
      RECT 16.700 5.200 16.900 5.925 ;
      RECT 14.780 0.695 14.980 1.980 ;
      RECT 10.460 0.265 10.660 0.990 ;
      RECT 10.940 1.535 11.140 4.345 ;
      RECT 5.660 0.695 5.860 4.765 ;
      RECT 8.540 1.115 8.740 6.025 ;
      RECT 16.220 4.475 16.420 6.025 ;
      RECT 21.980 1.115 22.180 6.025 ;
      RECT 9.500 1.535 9.700 4.765 ;
      RECT 0.860 4.055 1.060 6.310 ;
      RECT 5.180 3.635 5.380 6.310 ;
      RECT 8.060 1.955 8.260 6.310 ;
      RECT 13.340 3.635 13.540 6.310 ;
      RECT 17.660 2.375 17.860 6.310 ;
      RECT 20.540 4.475 20.740 6.310 ;
      RECT 9.020 1.395 9.220 2.120 ;
      RECT 17.660 1.395 17.860 2.120 ;
      RECT 3.260 5.660 3.460 6.385 ;
      RECT 9.020 5.660 9.220 6.385 ;
      RECT 19.100 1.395 19.300 2.120 ;
      RECT 5.180 0.480 5.380 1.200 ;
      RECT 10.460 3.215 10.660 6.445 ;
      RECT 13.820 4.475 14.020 6.445 ;
      RECT 18.620 5.315 18.820 6.445 ;
      RECT 4.220 1.635 4.420 2.360 ;
      RECT 19.580 5.900 19.780 6.625 ;
      RECT 4.220 5.940 4.420 6.660 ;
      RECT 7.100 5.940 7.300 6.660 ;
      RECT 12.380 4.895 12.580 6.865 ;
      RECT 6.620 1.635 6.820 2.360 ;
      RECT 7.580 0.480 7.780 1.200 ;
      RECT 19.580 0.695 19.780 2.665 ;
      RECT 1.820 6.360 2.020 7.080 ;
      RECT 21.980 6.360 22.180 7.080 ;
    LAYER Metal3 ;
      RECT 3.215 0.320 12.145 0.520 ;
      RECT 2.735 0.740 7.825 0.940 ;
      RECT 13.295 0.740 15.025 0.940 ;
      RECT 16.175 0.740 32.305 0.940 ;
      RECT 0.335 1.160 7.345 1.360 ;
      RECT 8.015 1.160 22.225 1.360 ;
      RECT 24.815 1.160 26.545 1.360 ;
      RECT 27.215 1.160 33.745 1.360 ;
      RECT 35.375 1.160 36.625 1.360 ;
      RECT 37.295 1.160 38.545 1.360 ;
      RECT 41.135 1.160 42.385 1.360 ;
      RECT 8.975 1.580 9.745 1.780 ;
      RECT 14.735 1.580 17.905 1.780 ;
      RECT 19.055 1.580 43.825 1.780 ;
      RECT 1.775 2.000 8.305 2.200 ;
      RECT 20.495 2.000 40.945 2.200 ;
      RECT 17.615 2.420 19.825 2.620 ;
      RECT 23.375 2.420 28.465 2.620 ;
      RECT 29.135 2.420 30.865 2.620 ;
      RECT 6.095 2.840 36.625 3.040 ;
      RECT 37.775 2.840 39.025 3.040 ;
      RECT 0.815 3.260 2.065 3.460 ;
      RECT 10.415 3.260 14.065 3.460 ;
      RECT 14.735 3.260 16.945 3.460 ;
      RECT 18.095 3.260 27.025 3.460 ;
      RECT 27.695 3.260 29.425 3.460 ;
      RECT 33.455 3.260 35.665 3.460 ;
      RECT 5.135 3.680 11.185 3.880 ;
      RECT 11.855 3.680 13.585 3.880 ;
      RECT 17.135 3.680 20.785 3.880 ;
      RECT 26.255 3.680 35.185 3.880 ;
      RECT 37.775 3.680 39.505 3.880 ;
      RECT 0.335 4.100 1.105 4.300 ;
      RECT 10.895 4.100 19.345 4.300 ;
      RECT 30.575 4.100 43.825 4.300 ;
      RECT 1.295 4.520 3.985 4.720 ;
      RECT 5.615 4.520 16.465 4.720 ;
      RECT 20.495 4.520 25.585 4.720 ;
      RECT 26.735 4.520 28.465 4.720 ;
      RECT 32.495 4.520 34.225 4.720 ;
      RECT 35.375 4.520 37.585 4.720 ;
      RECT 12.335 4.940 38.065 5.140 ;
      RECT 39.695 4.940 42.865 5.140 ;
      RECT 0.335 5.360 3.025 5.560 ;
      RECT 7.055 5.360 7.825 5.560 ;
      RECT 11.855 5.360 15.025 5.560 ;
      RECT 16.655 5.360 17.425 5.560 ;
      RECT 18.575 5.360 25.585 5.560 ;
      RECT 27.695 5.360 32.305 5.560 ;
      RECT 38.255 5.360 40.945 5.560 ;
      RECT 0.815 5.780 3.505 5.980 ;
      RECT 8.495 5.780 9.265 5.980 ;
      RECT 16.175 5.780 20.785 5.980 ;
      RECT 21.935 5.780 22.705 5.980 ;
      RECT 24.815 5.780 26.545 5.980 ;
      RECT 29.135 5.780 39.505 5.980 ;
      RECT 4.175 6.200 10.705 6.400 ;
      RECT 13.775 6.200 18.865 6.400 ;
      RECT 19.535 6.200 27.505 6.400 ;
      RECT 1.775 6.620 12.625 6.820 ;
      RECT 21.935 6.620 23.665 6.820 ;
      RECT 26.255 6.620 31.345 6.820 ;
  END
END enq_ldavpm_1

MACRO enq_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN enq_maj3_1 0 0 ;
  SIZE 6.240 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.190 0.650 1.460 ;
      LAYER Metal2 ;
        RECT 0.380 1.115 0.580 6.350 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.230 1.190 2.570 1.460 ;
      LAYER Metal2 ;
        RECT 2.300 1.115 2.500 5.605 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.230 6.100 2.570 6.370 ;
      LAYER Metal2 ;
        RECT 2.300 5.920 2.500 6.645 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.710 0.550 3.970 3.170 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.770 2.560 1.030 3.560 ;
        RECT 0.770 4.000 1.030 5.000 ;
        RECT 3.650 4.000 3.910 5.000 ;
        RECT 0.000 3.560 6.240 4.000 ;
        RECT 3.200 2.410 3.460 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.770 0.220 1.030 0.910 ;
        RECT 3.200 0.220 3.460 1.010 ;
        RECT 0.000 -0.220 6.240 0.220 ;
        RECT 0.770 6.650 1.030 7.340 ;
        RECT 0.000 7.340 6.240 7.780 ;
        RECT 3.650 6.650 3.910 7.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.280 0.550 1.540 0.910 ;
      RECT 3.190 1.690 3.530 1.960 ;
      RECT 1.280 2.560 1.540 3.170 ;
      RECT 1.790 0.550 2.050 3.170 ;
      RECT 1.280 4.390 1.540 5.000 ;
      RECT 4.160 4.390 4.420 5.000 ;
      RECT 3.190 5.600 3.530 5.870 ;
      RECT 5.110 5.600 5.450 5.870 ;
      RECT 0.310 6.100 0.650 6.370 ;
      RECT 1.280 6.650 1.540 7.010 ;
      RECT 1.790 4.390 2.050 7.010 ;
      RECT 4.160 6.650 4.420 7.010 ;
      RECT 4.670 4.390 4.930 7.010 ;
    LAYER Metal2 ;
      RECT 3.260 1.375 3.460 2.100 ;
      RECT 1.820 0.695 2.020 4.765 ;
      RECT 4.700 4.260 4.900 4.980 ;
      RECT 3.260 5.220 3.460 5.945 ;
      RECT 5.180 5.620 5.380 6.445 ;
    LAYER Metal3 ;
      RECT 1.775 1.580 3.505 1.780 ;
      RECT 1.775 4.520 4.945 4.720 ;
      RECT 2.255 5.360 3.505 5.560 ;
      RECT 2.255 6.200 5.425 6.400 ;
  END
END enq_maj3_1

MACRO enq_mce2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN enq_mce2_1 0 0 ;
  SIZE 3.360 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.330 1.330 0.630 1.630 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.810 1.330 1.110 1.630 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.550 1.330 2.295 1.630 ;
        RECT 1.160 2.190 1.545 3.170 ;
        RECT 1.330 1.150 1.550 2.190 ;
        RECT 1.160 0.550 1.545 1.150 ;
      LAYER Metal2 ;
        RECT 1.340 2.535 1.540 6.855 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.140 2.190 0.400 3.560 ;
        RECT 2.950 4.000 3.210 4.550 ;
        RECT 0.000 3.560 3.360 4.000 ;
        RECT 1.760 3.010 2.020 3.560 ;
        RECT 0.140 4.000 0.400 5.370 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.760 0.220 2.020 0.710 ;
        RECT 0.000 -0.220 3.360 0.220 ;
        RECT 0.140 0.220 0.400 1.150 ;
        RECT 0.140 6.410 0.400 7.340 ;
        RECT 0.000 7.340 3.360 7.780 ;
        RECT 2.950 6.850 3.210 7.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.270 0.455 2.530 0.805 ;
      RECT 0.650 0.550 0.910 1.150 ;
      RECT 0.650 2.190 0.910 3.170 ;
      RECT 2.270 2.915 2.530 3.265 ;
      RECT 0.650 4.390 0.910 5.370 ;
      RECT 1.160 4.390 1.930 4.550 ;
      RECT 1.160 4.550 1.545 5.370 ;
      RECT 2.250 5.930 2.550 6.230 ;
      RECT 0.650 6.410 0.910 7.010 ;
      RECT 1.160 6.410 1.545 6.850 ;
      RECT 1.160 6.850 1.930 7.010 ;
    LAYER Metal2 ;
      RECT 2.300 0.485 2.500 6.225 ;
  END
END enq_mce2_1

MACRO enq_mce2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN enq_mce2_2 0 0 ;
  SIZE 5.280 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.810 1.330 1.110 1.630 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.290 1.330 1.590 1.630 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.030 1.330 4.215 1.630 ;
        RECT 1.535 2.190 2.305 3.170 ;
        RECT 1.810 1.150 2.030 2.190 ;
        RECT 1.535 0.550 2.305 1.150 ;
      LAYER Metal2 ;
        RECT 1.820 2.535 2.020 6.855 ;
        RECT 3.605 1.335 3.805 7.075 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 2.190 0.775 3.560 ;
        RECT 3.065 2.190 3.325 3.560 ;
        RECT 4.855 4.000 5.115 4.550 ;
        RECT 0.000 3.560 5.280 4.000 ;
        RECT 3.680 3.010 3.940 3.560 ;
        RECT 0.515 4.000 0.775 5.370 ;
        RECT 3.065 4.000 3.325 5.370 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.680 0.220 3.940 0.710 ;
        RECT 0.000 -0.220 5.280 0.220 ;
        RECT 0.515 0.220 0.775 1.150 ;
        RECT 3.065 0.220 3.325 1.150 ;
        RECT 0.515 6.410 0.775 7.340 ;
        RECT 3.065 6.410 3.325 7.340 ;
        RECT 0.000 7.340 5.280 7.780 ;
        RECT 4.855 6.850 5.115 7.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.190 0.455 4.450 0.805 ;
      RECT 1.025 0.550 1.285 1.150 ;
      RECT 2.555 0.550 2.815 1.150 ;
      RECT 1.025 2.190 1.285 3.170 ;
      RECT 2.555 2.190 2.815 3.170 ;
      RECT 4.190 2.915 4.450 3.265 ;
      RECT 3.575 4.295 3.835 4.645 ;
      RECT 1.025 4.390 1.285 5.370 ;
      RECT 1.535 4.390 2.305 5.370 ;
      RECT 2.555 4.390 2.815 5.370 ;
      RECT 0.810 5.930 3.030 6.230 ;
      RECT 4.170 5.930 4.470 6.230 ;
      RECT 1.025 6.410 1.285 7.010 ;
      RECT 1.535 6.410 2.305 7.010 ;
      RECT 2.555 6.410 2.815 7.010 ;
      RECT 3.575 6.755 3.835 7.105 ;
    LAYER Metal2 ;
      RECT 4.220 0.485 4.420 6.225 ;
  END
END enq_mce2_2

MACRO enq_mce2g_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN enq_mce2g_1 0 0 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.330 1.330 0.630 1.630 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.810 1.330 1.110 1.630 ;
    END
  END B
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.330 5.650 1.590 5.950 ;
    END
  END GATE
  PIN GATE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.290 1.330 1.590 1.630 ;
    END
  END GATE_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.670 2.190 2.025 3.170 ;
        RECT 1.810 1.150 2.030 2.190 ;
        RECT 1.670 0.550 2.025 1.150 ;
      LAYER Metal2 ;
        RECT 1.820 2.535 2.020 6.855 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.140 4.000 0.400 5.370 ;
        RECT 0.000 3.560 2.400 4.000 ;
        RECT 0.140 2.190 0.400 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.140 0.220 0.400 1.150 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 0.000 7.340 2.400 7.780 ;
        RECT 0.140 6.410 0.400 7.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.650 0.550 0.910 1.150 ;
      RECT 1.160 0.550 1.420 1.150 ;
      RECT 0.650 2.190 0.910 3.170 ;
      RECT 1.160 2.190 1.420 3.170 ;
      RECT 0.650 4.390 0.910 5.370 ;
      RECT 1.160 4.390 1.420 5.370 ;
      RECT 1.670 4.390 2.025 5.370 ;
      RECT 0.650 6.410 0.910 7.010 ;
      RECT 1.160 6.410 1.420 7.010 ;
      RECT 1.670 6.410 2.025 7.010 ;
  END
END enq_mce2g_1

MACRO enq_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN enq_tap 0 0 ;
  SIZE 0.960 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
        RECT 0.000 7.340 0.960 7.780 ;
    END
  END VSS
END enq_tap

MACRO enq_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN enq_tiehi 0 0 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.535 1.755 0.875 1.810 ;
        RECT 0.535 1.540 0.875 1.755 ;
        RECT 1.310 2.560 1.570 3.170 ;
        RECT 1.360 1.755 1.520 2.560 ;
        RECT 0.875 1.595 1.520 1.755 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
        RECT 1.820 2.560 2.080 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 0.220 0.580 0.910 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 0.000 7.340 2.400 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.880 0.910 1.040 1.145 ;
      RECT 0.830 0.550 1.090 0.910 ;
      RECT 0.880 1.145 1.525 1.305 ;
      RECT 1.525 1.090 1.865 1.360 ;
  END
END enq_tiehi

MACRO enq_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN enq_tielo 0 0 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 0.910 1.040 1.145 ;
        RECT 0.830 0.550 1.090 0.910 ;
        RECT 0.880 1.145 1.525 1.305 ;
        RECT 1.525 1.090 1.865 1.360 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
        RECT 1.820 2.560 2.080 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 0.220 0.580 0.910 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 0.000 7.340 2.400 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.535 1.755 0.875 1.810 ;
      RECT 0.535 1.540 0.875 1.755 ;
      RECT 1.310 2.560 1.570 3.170 ;
      RECT 1.360 1.755 1.520 2.560 ;
      RECT 0.875 1.595 1.520 1.755 ;
  END
END enq_tielo

MACRO enq_tmr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN enq_tmr_1 0 0 ;
  SIZE 22.080 BY 7.560 ;
  SYMMETRY X Y ;
  SITE EnqSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.990 0.550 9.250 3.170 ;
      LAYER Metal2 ;
        RECT 9.020 0.695 9.220 5.185 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.190 0.650 1.460 ;
      LAYER Metal2 ;
        RECT 0.380 1.115 0.580 4.345 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.670 4.390 4.930 7.010 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 2.410 0.580 3.560 ;
        RECT 1.985 2.560 2.245 3.560 ;
        RECT 5.570 2.560 5.830 3.560 ;
        RECT 2.720 4.000 2.980 4.890 ;
        RECT 20.480 4.000 20.740 4.890 ;
        RECT 0.000 3.560 22.080 4.000 ;
        RECT 10.400 2.670 10.660 3.560 ;
        RECT 6.050 4.000 6.310 5.000 ;
        RECT 8.705 4.000 8.965 5.000 ;
        RECT 12.290 4.000 12.550 5.000 ;
        RECT 17.345 4.000 17.605 5.000 ;
        RECT 4.160 4.000 4.420 5.150 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 10.400 0.220 10.660 0.830 ;
        RECT 0.000 -0.220 22.080 0.220 ;
        RECT 1.985 0.220 2.245 0.910 ;
        RECT 5.570 0.220 5.830 0.910 ;
        RECT 0.320 0.220 0.580 1.010 ;
        RECT 2.720 6.730 2.980 7.340 ;
        RECT 4.160 6.550 4.420 7.340 ;
        RECT 6.050 6.650 6.310 7.340 ;
        RECT 8.705 6.650 8.965 7.340 ;
        RECT 12.290 6.650 12.550 7.340 ;
        RECT 17.345 6.650 17.605 7.340 ;
        RECT 0.000 7.340 22.080 7.780 ;
        RECT 20.480 6.730 20.740 7.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.495 0.550 2.755 0.910 ;
      RECT 6.080 0.550 6.340 0.910 ;
      RECT 1.750 1.190 2.090 1.460 ;
      RECT 4.150 1.190 4.490 1.460 ;
      RECT 5.110 1.190 5.450 1.460 ;
      RECT 7.030 1.190 7.370 1.460 ;
      RECT 8.470 1.190 8.810 1.460 ;
      RECT 3.670 1.690 4.010 1.960 ;
      RECT 7.990 1.690 8.330 1.960 ;
      RECT 10.390 1.690 10.730 1.960 ;
      RECT 0.830 0.550 1.090 3.170 ;
      RECT 2.495 2.560 2.755 3.170 ;
      RECT 3.005 0.550 3.490 3.170 ;
      RECT 6.080 2.560 6.340 3.170 ;
      RECT 6.590 0.550 6.850 3.170 ;
      RECT 9.470 0.550 9.760 3.170 ;
      RECT 10.910 0.550 11.170 3.170 ;
      RECT 6.560 4.390 6.820 5.000 ;
      RECT 9.215 4.390 9.475 5.000 ;
      RECT 12.800 4.390 13.060 5.000 ;
      RECT 17.855 4.390 18.115 5.000 ;
      RECT 0.310 5.600 0.650 5.870 ;
      RECT 2.710 5.600 3.050 5.870 ;
      RECT 4.150 5.600 4.490 5.870 ;
      RECT 10.390 5.600 10.730 5.870 ;
      RECT 11.830 5.600 12.170 5.870 ;
      RECT 13.750 5.600 14.090 5.870 ;
      RECT 14.710 5.600 15.050 5.870 ;
      RECT 19.030 5.600 19.370 5.870 ;
      RECT 20.470 5.600 20.810 5.870 ;
      RECT 0.790 6.100 1.130 6.370 ;
      RECT 5.590 6.100 5.930 6.370 ;
      RECT 7.510 6.100 7.850 6.370 ;
      RECT 8.470 6.100 8.810 6.370 ;
      RECT 10.870 6.100 11.210 6.370 ;
      RECT 15.190 6.100 15.530 6.370 ;
      RECT 17.110 6.100 17.450 6.370 ;
      RECT 19.510 6.100 19.850 6.370 ;
      RECT 1.310 4.390 1.570 7.010 ;
      RECT 1.790 4.390 2.080 7.010 ;
      RECT 3.230 4.390 3.490 7.010 ;
      RECT 6.560 6.650 6.820 7.010 ;
      RECT 7.070 4.390 7.330 7.010 ;
      RECT 9.215 6.650 9.475 7.010 ;
      RECT 9.725 4.390 10.210 7.010 ;
      RECT 12.800 6.650 13.060 7.010 ;
      RECT 13.310 4.390 13.570 7.010 ;
      RECT 15.710 4.390 15.970 7.010 ;
      RECT 16.190 4.390 16.480 7.010 ;
      RECT 17.855 6.650 18.115 7.010 ;
      RECT 18.365 4.390 18.850 7.010 ;
      RECT 20.990 4.390 21.250 7.010 ;
    LAYER Metal2 ;
      RECT 10.940 0.480 11.140 1.200 ;
      RECT 5.180 0.695 5.380 1.440 ;
      RECT 4.220 0.915 4.420 1.640 ;
      RECT 3.740 1.375 3.940 2.100 ;
      RECT 10.460 1.375 10.660 2.100 ;
      RECT 1.820 1.115 2.020 2.665 ;
      RECT 0.860 0.695 1.060 3.505 ;
      RECT 7.100 1.115 7.300 3.505 ;
      RECT 3.260 0.695 3.460 3.925 ;
      RECT 2.300 2.375 2.500 4.765 ;
      RECT 9.500 0.695 9.700 4.765 ;
      RECT 15.740 3.635 15.940 4.765 ;
      RECT 3.260 4.260 3.460 4.980 ;
      RECT 16.220 4.260 16.420 4.980 ;
      RECT 18.620 4.260 18.820 4.980 ;
      RECT 9.980 4.470 10.180 5.190 ;
      RECT 1.340 4.680 1.540 5.400 ;
      RECT 1.820 3.215 2.020 5.605 ;
      RECT 6.620 0.695 6.820 5.605 ;
      RECT 8.540 1.210 8.740 5.605 ;
      RECT 11.900 3.215 12.100 5.850 ;
      RECT 13.820 4.895 14.020 5.850 ;
      RECT 20.540 4.475 20.740 5.850 ;
      RECT 0.380 5.220 0.580 5.945 ;
      RECT 4.220 5.220 4.420 5.945 ;
      RECT 10.460 5.220 10.660 5.945 ;
      RECT 19.100 5.220 19.300 5.945 ;
      RECT 8.060 1.115 8.260 6.025 ;
      RECT 14.780 5.460 14.980 6.185 ;
      RECT 0.860 4.055 1.060 6.350 ;
      RECT 7.580 4.475 7.780 6.350 ;
      RECT 15.260 5.315 15.460 6.350 ;
      RECT 10.940 5.680 11.140 6.405 ;
      RECT 19.580 5.680 19.780 6.405 ;
      RECT 2.780 3.635 2.980 6.445 ;
      RECT 7.100 5.315 7.300 6.445 ;
      RECT 5.660 5.920 5.860 6.645 ;
      RECT 17.180 5.920 17.380 6.645 ;
      RECT 1.820 5.940 2.020 6.660 ;
      RECT 13.340 5.940 13.540 6.660 ;
      RECT 21.020 5.940 21.220 6.660 ;
      RECT 8.540 6.120 8.740 6.865 ;
      RECT 11.420 0.695 11.620 6.865 ;
    LAYER Metal3 ;
      RECT 3.215 0.740 5.425 0.940 ;
      RECT 10.895 0.740 11.665 0.940 ;
      RECT 0.815 1.160 8.305 1.360 ;
      RECT 0.335 1.580 8.785 1.780 ;
      RECT 9.455 1.580 10.705 1.780 ;
      RECT 1.775 2.420 2.545 2.620 ;
      RECT 0.815 3.260 2.065 3.460 ;
      RECT 7.055 3.260 12.145 3.460 ;
      RECT 2.735 3.680 3.505 3.880 ;
      RECT 8.975 3.680 15.985 3.880 ;
      RECT 0.335 4.100 1.105 4.300 ;
      RECT 2.255 4.520 3.505 4.720 ;
      RECT 7.535 4.520 10.225 4.720 ;
      RECT 11.855 4.520 20.785 4.720 ;
      RECT 1.295 4.940 9.265 5.140 ;
      RECT 9.935 4.940 14.065 5.140 ;
      RECT 0.335 5.360 2.065 5.560 ;
      RECT 4.175 5.360 7.345 5.560 ;
      RECT 8.495 5.360 19.345 5.560 ;
      RECT 8.015 5.780 19.825 5.980 ;
      RECT 1.775 6.200 5.905 6.400 ;
      RECT 7.055 6.200 13.585 6.400 ;
      RECT 17.135 6.200 21.265 6.400 ;
      RECT 8.495 6.620 11.665 6.820 ;
  END
END enq_tmr_1

END LIBRARY
