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

END LIBRARY
