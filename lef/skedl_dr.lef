VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO skedl_dr__and2_1
  CLASS CORE ;
  FOREIGN skedl_dr__and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 3.855 0.780 4.195 1.200 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.780 1.695 1.200 ;
    END
  END A_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.780 4.915 1.200 ;
    END
  END B_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 2.245 0.780 2.585 1.200 ;
    END
  END B_T
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER li1 ;
        RECT 2.895 0.780 3.545 1.200 ;
        RECT 3.135 1.200 3.305 1.390 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.630 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.440 2.960 ;
    END
  END VPWR
  PIN X_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.249100 ;
    PORT
      LAYER li1 ;
        RECT 6.080 0.280 6.250 2.440 ;
    END
  END X_F
  PIN X_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.249100 ;
    PORT
      LAYER li1 ;
        RECT 0.190 0.280 0.360 2.440 ;
    END
  END X_T
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 6.440 0.085 ;
      RECT 0.000 2.635 6.440 2.805 ;
      RECT 0.535 1.560 0.865 1.730 ;
      RECT 0.750 0.085 0.920 0.870 ;
      RECT 0.750 0.870 0.995 1.040 ;
      RECT 0.825 1.040 0.995 1.200 ;
      RECT 0.885 2.110 1.055 2.635 ;
      RECT 1.185 0.280 1.355 1.730 ;
      RECT 1.565 1.480 1.735 2.340 ;
      RECT 1.905 0.280 2.075 0.610 ;
      RECT 2.415 1.480 2.585 2.440 ;
      RECT 3.135 0.085 3.305 0.610 ;
      RECT 3.135 2.110 3.305 2.635 ;
      RECT 3.855 1.480 4.025 2.440 ;
      RECT 4.365 0.280 4.535 1.730 ;
      RECT 4.705 1.480 4.875 2.340 ;
      RECT 5.085 0.280 5.255 0.610 ;
      RECT 5.385 2.110 5.555 2.635 ;
      RECT 5.445 0.870 5.615 1.390 ;
      RECT 5.520 0.085 5.690 0.700 ;
      RECT 5.575 1.560 5.905 1.730 ;
    LAYER met1 ;
      RECT 0.130 2.110 1.795 2.340 ;
      RECT 0.555 1.530 2.645 1.760 ;
      RECT 0.765 1.160 5.675 1.390 ;
      RECT 3.795 1.530 5.885 1.760 ;
      RECT 4.645 2.110 6.310 2.340 ;
  END
END skedl_dr__and2_1
MACRO skedl_dr__and2_2
  CLASS CORE ;
  FOREIGN skedl_dr__and2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 4.315 0.780 4.655 1.200 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.780 2.155 1.200 ;
    END
  END A_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 5.205 0.780 5.375 1.200 ;
    END
  END B_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 2.705 0.780 3.045 1.200 ;
    END
  END B_T
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER li1 ;
        RECT 3.355 0.780 4.005 1.200 ;
        RECT 3.595 1.200 3.765 1.390 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.550 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  PIN X_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.263200 ;
    PORT
      LAYER li1 ;
        RECT 6.540 0.280 6.710 2.440 ;
    END
  END X_F
  PIN X_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.263200 ;
    PORT
      LAYER li1 ;
        RECT 0.650 0.280 0.820 2.440 ;
    END
  END X_T
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 7.360 0.085 ;
      RECT 0.000 2.635 7.360 2.805 ;
      RECT 0.220 0.085 0.390 0.610 ;
      RECT 0.220 2.110 0.390 2.635 ;
      RECT 0.995 1.560 1.325 1.730 ;
      RECT 1.210 0.085 1.380 0.870 ;
      RECT 1.210 0.870 1.455 1.040 ;
      RECT 1.285 1.040 1.455 1.200 ;
      RECT 1.345 2.110 1.515 2.635 ;
      RECT 1.645 0.280 1.815 1.730 ;
      RECT 2.025 1.480 2.195 2.340 ;
      RECT 2.365 0.280 2.535 0.610 ;
      RECT 2.875 1.480 3.045 2.440 ;
      RECT 3.595 0.085 3.765 0.610 ;
      RECT 3.595 2.110 3.765 2.635 ;
      RECT 4.315 1.480 4.485 2.440 ;
      RECT 4.825 0.280 4.995 1.730 ;
      RECT 5.165 1.480 5.335 2.340 ;
      RECT 5.545 0.280 5.715 0.610 ;
      RECT 5.845 2.110 6.015 2.635 ;
      RECT 5.905 0.870 6.075 1.390 ;
      RECT 5.980 0.085 6.150 0.700 ;
      RECT 6.035 1.560 6.365 1.730 ;
      RECT 6.970 0.085 7.140 0.610 ;
      RECT 6.970 2.110 7.140 2.635 ;
    LAYER met1 ;
      RECT 0.590 2.110 2.255 2.340 ;
      RECT 1.015 1.530 3.105 1.760 ;
      RECT 1.225 1.160 6.135 1.390 ;
      RECT 4.255 1.530 6.345 1.760 ;
      RECT 5.105 2.110 6.770 2.340 ;
  END
END skedl_dr__and2_2
MACRO skedl_dr__clkbuf_1
  CLASS CORE ;
  FOREIGN skedl_dr__clkbuf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.141000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.870 0.805 1.200 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.410800 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.280 1.695 1.310 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.635 2.300 2.805 ;
      RECT 0.295 0.280 0.465 1.480 ;
      RECT 0.295 1.480 1.765 1.810 ;
      RECT 0.295 1.810 0.465 2.440 ;
      RECT 0.875 0.085 1.045 0.610 ;
      RECT 0.875 2.110 1.045 2.635 ;
      RECT 1.355 2.110 1.525 2.440 ;
      RECT 1.815 2.110 1.985 2.635 ;
    LAYER met1 ;
      RECT 1.295 2.110 2.130 2.340 ;
      RECT 1.465 0.380 2.130 0.610 ;
      RECT 1.900 0.610 2.130 2.110 ;
  END
END skedl_dr__clkbuf_1
MACRO skedl_dr__clkbuf_2
  CLASS CORE ;
  FOREIGN skedl_dr__clkbuf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.141000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.780 0.805 1.200 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.410 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.436800 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.280 1.695 2.440 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 2.635 3.220 2.805 ;
      RECT 0.295 0.280 0.465 2.440 ;
      RECT 0.875 0.085 1.045 0.610 ;
      RECT 0.875 2.110 1.045 2.635 ;
      RECT 1.955 0.085 2.125 0.610 ;
      RECT 1.955 1.480 2.125 1.810 ;
      RECT 1.955 2.110 2.125 2.635 ;
      RECT 2.385 2.110 2.555 2.440 ;
      RECT 2.815 2.110 2.985 2.635 ;
    LAYER met1 ;
      RECT 0.235 1.530 2.185 1.760 ;
      RECT 1.465 2.110 2.615 2.340 ;
  END
END skedl_dr__clkbuf_2
MACRO skedl_dr__cnor_1
  CLASS CORE ;
  FOREIGN skedl_dr__cnor_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.219000 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.480 2.245 1.810 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.219000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.870 1.765 1.200 ;
    END
  END A_T
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.478200 ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.280 2.155 1.310 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.000 2.635 2.760 2.805 ;
      RECT 0.395 2.110 0.565 2.635 ;
      RECT 0.875 0.280 1.045 0.610 ;
      RECT 1.355 0.085 1.525 0.610 ;
      RECT 1.355 2.110 1.525 2.440 ;
      RECT 2.315 2.110 2.485 2.635 ;
    LAYER met1 ;
      RECT 0.815 0.380 2.215 0.610 ;
      RECT 1.295 0.610 1.585 2.340 ;
  END
END skedl_dr__cnor_1
MACRO skedl_dr__cnor_2
  CLASS CORE ;
  FOREIGN skedl_dr__cnor_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.438000 ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.400 3.725 0.620 ;
        RECT 3.555 0.620 3.725 1.200 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.438000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.400 0.315 1.480 ;
        RECT 0.145 1.480 0.600 1.810 ;
    END
  END A_T
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.330 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.631400 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.400 1.245 0.620 ;
        RECT 1.075 0.280 1.245 0.400 ;
        RECT 1.075 0.620 1.245 2.440 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.140 0.085 ;
      RECT 0.000 2.635 4.140 2.805 ;
      RECT 0.215 2.110 0.385 2.635 ;
      RECT 0.645 2.110 0.815 2.440 ;
      RECT 0.735 0.870 0.905 1.200 ;
      RECT 1.505 0.085 1.675 0.610 ;
      RECT 1.505 2.110 1.675 2.440 ;
      RECT 1.720 1.480 1.890 1.810 ;
      RECT 1.935 0.280 2.105 0.610 ;
      RECT 1.935 2.110 2.105 2.635 ;
      RECT 2.150 0.870 2.320 1.200 ;
      RECT 2.365 0.085 2.535 0.610 ;
      RECT 2.365 2.110 2.535 2.440 ;
      RECT 2.795 0.280 2.965 2.440 ;
      RECT 3.135 1.480 3.305 1.810 ;
      RECT 3.280 2.110 3.450 2.440 ;
      RECT 3.770 2.110 3.940 2.635 ;
    LAYER met1 ;
      RECT 0.370 1.530 3.365 1.760 ;
      RECT 0.585 2.110 1.735 2.340 ;
      RECT 0.675 0.920 3.785 1.150 ;
      RECT 1.015 0.380 3.025 0.610 ;
      RECT 2.305 2.110 3.510 2.340 ;
  END
END skedl_dr__cnor_2
MACRO skedl_dr__latch_1
  CLASS CORE ;
  FOREIGN skedl_dr__latch_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.560 3.535 1.955 ;
    END
  END CLK
  PIN D_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.870 4.455 1.955 ;
    END
  END D_F
  PIN D_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.870 2.155 1.955 ;
    END
  END D_T
  PIN Q_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    ANTENNADIFFAREA 0.249100 ;
    PORT
      LAYER li1 ;
        RECT 6.085 0.280 6.255 0.700 ;
        RECT 6.085 0.700 6.295 1.900 ;
        RECT 6.085 1.900 6.255 2.440 ;
    END
  END Q_F
  PIN Q_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    ANTENNADIFFAREA 0.249100 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.700 0.355 1.900 ;
        RECT 0.185 0.280 0.355 0.700 ;
        RECT 0.185 1.900 0.355 2.440 ;
    END
  END Q_T
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.630 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.440 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 6.440 0.085 ;
      RECT 0.000 2.635 6.440 2.805 ;
      RECT 0.615 0.085 0.785 0.610 ;
      RECT 0.615 2.110 0.785 2.635 ;
      RECT 0.735 0.870 1.815 1.040 ;
      RECT 0.735 1.040 0.905 1.200 ;
      RECT 1.170 0.280 1.340 0.610 ;
      RECT 1.205 1.480 1.375 2.340 ;
      RECT 1.645 0.280 1.815 0.870 ;
      RECT 1.645 1.040 1.815 2.440 ;
      RECT 2.285 2.110 2.455 2.635 ;
      RECT 2.465 0.870 2.635 1.580 ;
      RECT 2.680 0.280 2.850 0.610 ;
      RECT 3.135 0.085 3.305 0.610 ;
      RECT 3.590 0.280 3.760 0.610 ;
      RECT 3.805 0.870 3.975 1.580 ;
      RECT 3.985 2.110 4.155 2.635 ;
      RECT 4.625 0.280 4.795 0.870 ;
      RECT 4.625 0.870 5.705 1.040 ;
      RECT 4.625 1.040 4.795 2.440 ;
      RECT 5.065 1.480 5.235 2.340 ;
      RECT 5.100 0.280 5.270 0.610 ;
      RECT 5.535 1.040 5.705 1.200 ;
      RECT 5.655 0.085 5.825 0.610 ;
      RECT 5.655 2.110 5.825 2.635 ;
    LAYER met1 ;
      RECT 0.125 2.110 1.435 2.340 ;
      RECT 1.110 0.380 2.910 0.610 ;
      RECT 1.585 1.010 4.035 1.240 ;
      RECT 2.405 1.380 4.855 1.610 ;
      RECT 3.530 0.380 5.330 0.610 ;
      RECT 5.005 2.110 6.315 2.340 ;
  END
END skedl_dr__latch_1
MACRO skedl_dr__latch_2
  CLASS CORE ;
  FOREIGN skedl_dr__latch_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.560 3.995 1.955 ;
    END
  END CLK
  PIN D_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.870 4.915 1.955 ;
    END
  END D_F
  PIN D_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.870 2.615 1.955 ;
    END
  END D_T
  PIN Q_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    ANTENNADIFFAREA 0.263200 ;
    PORT
      LAYER li1 ;
        RECT 6.545 0.280 6.715 0.700 ;
        RECT 6.545 0.700 6.755 1.900 ;
        RECT 6.545 1.900 6.715 2.440 ;
    END
  END Q_F
  PIN Q_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    ANTENNADIFFAREA 0.263200 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.700 0.815 1.900 ;
        RECT 0.645 0.280 0.815 0.700 ;
        RECT 0.645 1.900 0.815 2.440 ;
    END
  END Q_T
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.550 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 7.360 0.085 ;
      RECT 0.000 2.635 7.360 2.805 ;
      RECT 0.215 0.085 0.385 0.610 ;
      RECT 0.215 2.110 0.385 2.635 ;
      RECT 1.075 0.085 1.245 0.610 ;
      RECT 1.075 2.110 1.245 2.635 ;
      RECT 1.195 0.870 2.275 1.040 ;
      RECT 1.195 1.040 1.365 1.200 ;
      RECT 1.630 0.280 1.800 0.610 ;
      RECT 1.665 1.480 1.835 2.340 ;
      RECT 2.105 0.280 2.275 0.870 ;
      RECT 2.105 1.040 2.275 2.440 ;
      RECT 2.745 2.110 2.915 2.635 ;
      RECT 2.925 0.870 3.095 1.580 ;
      RECT 3.140 0.280 3.310 0.610 ;
      RECT 3.595 0.085 3.765 0.610 ;
      RECT 4.050 0.280 4.220 0.610 ;
      RECT 4.265 0.870 4.435 1.580 ;
      RECT 4.445 2.110 4.615 2.635 ;
      RECT 5.085 0.280 5.255 0.870 ;
      RECT 5.085 0.870 6.165 1.040 ;
      RECT 5.085 1.040 5.255 2.440 ;
      RECT 5.525 1.480 5.695 2.340 ;
      RECT 5.560 0.280 5.730 0.610 ;
      RECT 5.995 1.040 6.165 1.200 ;
      RECT 6.115 0.085 6.285 0.610 ;
      RECT 6.115 2.110 6.285 2.635 ;
      RECT 6.975 0.085 7.145 0.610 ;
      RECT 6.975 2.110 7.145 2.635 ;
    LAYER met1 ;
      RECT 0.585 2.110 1.895 2.340 ;
      RECT 1.570 0.380 3.370 0.610 ;
      RECT 2.045 1.010 4.495 1.240 ;
      RECT 2.865 1.380 5.315 1.610 ;
      RECT 3.990 0.380 5.790 0.610 ;
      RECT 5.465 2.110 6.775 2.340 ;
  END
END skedl_dr__latch_2
MACRO skedl_dr__maj3_1
  CLASS CORE ;
  FOREIGN skedl_dr__maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.260 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 11.625 0.765 11.815 1.205 ;
        RECT 11.625 1.205 11.795 1.320 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.765 2.635 1.205 ;
        RECT 2.465 1.205 2.635 1.320 ;
    END
  END A_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 10.725 2.040 11.115 2.300 ;
        RECT 10.945 0.780 11.115 2.040 ;
    END
  END B_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 3.145 0.780 3.315 2.040 ;
        RECT 3.145 2.040 3.535 2.300 ;
    END
  END B_T
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.972000 ;
    PORT
      LAYER li1 ;
        RECT 7.965 1.445 8.135 1.815 ;
    END
  END CLK
  PIN C_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 8.425 0.870 8.595 1.960 ;
    END
  END C_F
  PIN C_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 5.665 0.870 5.835 1.960 ;
    END
  END C_T
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 14.260 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 14.450 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 14.260 2.960 ;
    END
  END VPWR
  PIN X_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.249100 ;
    PORT
      LAYER li1 ;
        RECT 13.485 0.870 13.745 1.200 ;
        RECT 13.575 0.280 13.745 0.870 ;
        RECT 13.575 1.200 13.745 2.440 ;
    END
  END X_F
  PIN X_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.249100 ;
    PORT
      LAYER li1 ;
        RECT 0.515 0.280 0.685 0.870 ;
        RECT 0.515 0.870 0.775 1.200 ;
        RECT 0.515 1.200 0.685 2.440 ;
    END
  END X_T
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 14.260 0.085 ;
      RECT 0.000 2.635 14.260 2.805 ;
      RECT 1.025 0.085 1.195 0.610 ;
      RECT 1.025 2.110 1.195 2.635 ;
      RECT 1.115 0.870 2.065 1.040 ;
      RECT 1.115 1.040 1.285 1.200 ;
      RECT 1.420 1.480 1.590 2.310 ;
      RECT 1.895 0.280 2.065 0.870 ;
      RECT 1.895 1.040 2.065 2.440 ;
      RECT 2.375 2.110 2.545 2.635 ;
      RECT 2.805 0.280 2.975 2.440 ;
      RECT 3.385 0.280 3.555 0.610 ;
      RECT 3.625 0.870 3.795 1.320 ;
      RECT 3.965 0.280 4.135 2.110 ;
      RECT 3.965 2.110 4.635 2.440 ;
      RECT 4.305 0.870 4.475 1.320 ;
      RECT 4.645 0.280 4.815 1.860 ;
      RECT 4.895 2.110 5.065 2.635 ;
      RECT 4.985 0.780 5.155 1.200 ;
      RECT 5.325 0.280 5.495 2.440 ;
      RECT 5.925 0.280 6.095 0.610 ;
      RECT 6.125 1.445 6.295 1.815 ;
      RECT 6.355 0.085 6.525 0.610 ;
      RECT 6.355 2.110 6.525 2.635 ;
      RECT 6.785 0.280 6.955 2.440 ;
      RECT 7.305 0.280 7.475 2.440 ;
      RECT 7.735 0.085 7.905 0.610 ;
      RECT 7.735 2.110 7.905 2.635 ;
      RECT 8.165 0.280 8.335 0.610 ;
      RECT 8.765 0.280 8.935 2.440 ;
      RECT 9.105 0.780 9.275 1.200 ;
      RECT 9.195 2.110 9.365 2.635 ;
      RECT 9.445 0.280 9.615 1.860 ;
      RECT 9.625 2.110 10.295 2.440 ;
      RECT 9.785 0.870 9.955 1.320 ;
      RECT 10.125 0.280 10.295 2.110 ;
      RECT 10.465 0.870 10.635 1.320 ;
      RECT 10.705 0.280 10.875 0.610 ;
      RECT 11.285 0.280 11.455 2.440 ;
      RECT 11.715 2.110 11.885 2.635 ;
      RECT 12.195 0.280 12.365 0.870 ;
      RECT 12.195 0.870 13.145 1.040 ;
      RECT 12.195 1.040 12.365 2.440 ;
      RECT 12.670 1.480 12.840 2.310 ;
      RECT 12.975 1.040 13.145 1.200 ;
      RECT 13.065 0.085 13.235 0.610 ;
      RECT 13.065 2.110 13.235 2.635 ;
    LAYER met1 ;
      RECT 0.455 2.110 1.650 2.340 ;
      RECT 1.835 1.580 4.875 1.810 ;
      RECT 2.405 1.120 3.855 1.350 ;
      RECT 3.085 0.750 5.215 0.980 ;
      RECT 3.325 0.380 7.015 0.610 ;
      RECT 4.245 1.120 5.895 1.350 ;
      RECT 7.245 0.380 10.935 0.610 ;
      RECT 8.365 1.120 10.015 1.350 ;
      RECT 9.045 0.750 11.175 0.980 ;
      RECT 9.385 1.580 12.425 1.810 ;
      RECT 10.405 1.120 11.855 1.350 ;
      RECT 12.610 2.110 13.805 2.340 ;
  END
END skedl_dr__maj3_1
MACRO skedl_dr__mux2_1
  CLASS CORE ;
  FOREIGN skedl_dr__mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A0_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 5.665 1.785 6.035 1.955 ;
        RECT 5.865 0.870 6.035 1.785 ;
    END
  END A0_F
  PIN A0_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 4.545 0.870 4.715 1.785 ;
        RECT 4.545 1.785 4.915 1.955 ;
    END
  END A0_T
  PIN A1_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 7.905 0.870 8.075 1.785 ;
        RECT 7.905 1.785 8.135 1.955 ;
    END
  END A1_F
  PIN A1_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.785 2.675 1.955 ;
        RECT 2.505 0.870 2.675 1.785 ;
    END
  END A1_T
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.720000 ;
    PORT
      LAYER li1 ;
        RECT 5.205 1.445 5.375 1.815 ;
    END
  END CLK
  PIN S_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 6.545 0.410 6.715 1.785 ;
        RECT 6.545 1.785 6.755 1.955 ;
    END
  END S_F
  PIN S_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 7.045 1.785 7.395 1.955 ;
        RECT 7.225 0.780 7.395 1.785 ;
    END
  END S_T
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.770 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 10.580 2.960 ;
    END
  END VPWR
  PIN X_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.249100 ;
    PORT
      LAYER li1 ;
        RECT 10.115 0.280 10.285 0.765 ;
        RECT 10.115 0.765 10.435 0.935 ;
        RECT 10.115 0.935 10.285 2.440 ;
    END
  END X_F
  PIN X_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.249100 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.465 0.935 ;
        RECT 0.295 0.280 0.465 0.765 ;
        RECT 0.295 0.935 0.465 2.440 ;
    END
  END X_T
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 10.580 0.085 ;
      RECT 0.000 2.635 10.580 2.805 ;
      RECT 0.675 0.870 0.845 1.320 ;
      RECT 0.725 0.085 0.895 0.610 ;
      RECT 0.805 2.110 0.975 2.635 ;
      RECT 1.200 1.480 1.370 1.810 ;
      RECT 1.675 1.150 1.845 2.440 ;
      RECT 1.870 0.085 2.040 0.610 ;
      RECT 2.105 2.110 2.275 2.635 ;
      RECT 2.845 0.280 3.015 2.440 ;
      RECT 3.185 0.780 3.355 1.785 ;
      RECT 3.185 1.785 3.535 1.955 ;
      RECT 3.525 0.280 3.695 1.320 ;
      RECT 3.825 1.785 4.035 1.955 ;
      RECT 3.865 0.410 4.035 1.785 ;
      RECT 4.205 0.280 4.375 2.440 ;
      RECT 5.205 0.085 5.375 0.610 ;
      RECT 5.205 2.110 5.375 2.635 ;
      RECT 6.205 0.280 6.375 2.440 ;
      RECT 6.885 0.280 7.055 1.320 ;
      RECT 7.565 0.280 7.735 2.440 ;
      RECT 8.305 2.110 8.475 2.635 ;
      RECT 8.540 0.085 8.710 0.610 ;
      RECT 8.735 1.150 8.905 2.440 ;
      RECT 9.210 1.480 9.380 1.810 ;
      RECT 9.605 2.110 9.775 2.635 ;
      RECT 9.685 0.085 9.855 0.610 ;
      RECT 9.735 0.870 9.905 1.320 ;
    LAYER met1 ;
      RECT 0.235 1.580 1.430 1.810 ;
      RECT 0.615 1.120 3.755 1.350 ;
      RECT 3.125 0.750 7.455 0.980 ;
      RECT 3.805 0.380 6.775 0.610 ;
      RECT 6.825 1.120 9.965 1.350 ;
      RECT 9.150 1.580 10.345 1.810 ;
  END
END skedl_dr__mux2_1
MACRO skedl_dr__mux2_2
  CLASS CORE ;
  FOREIGN skedl_dr__mux2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.500 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A0_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 6.125 1.785 6.495 1.955 ;
        RECT 6.325 0.870 6.495 1.785 ;
    END
  END A0_F
  PIN A0_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 5.005 0.870 5.175 1.785 ;
        RECT 5.005 1.785 5.375 1.955 ;
    END
  END A0_T
  PIN A1_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 8.365 0.870 8.535 1.785 ;
        RECT 8.365 1.785 8.595 1.955 ;
    END
  END A1_F
  PIN A1_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.785 3.135 1.955 ;
        RECT 2.965 0.870 3.135 1.785 ;
    END
  END A1_T
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.720000 ;
    PORT
      LAYER li1 ;
        RECT 5.665 1.445 5.835 1.815 ;
    END
  END CLK
  PIN S_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 7.005 0.410 7.175 1.785 ;
        RECT 7.005 1.785 7.215 1.955 ;
    END
  END S_F
  PIN S_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 7.505 1.785 7.855 1.955 ;
        RECT 7.685 0.780 7.855 1.785 ;
    END
  END S_T
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.500 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 11.690 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 11.500 2.960 ;
    END
  END VPWR
  PIN X_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.263200 ;
    PORT
      LAYER li1 ;
        RECT 10.575 0.280 10.745 1.020 ;
        RECT 10.575 1.020 10.895 1.360 ;
        RECT 10.575 1.360 10.745 2.440 ;
    END
  END X_F
  PIN X_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.263200 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.020 0.925 1.360 ;
        RECT 0.755 0.280 0.925 1.020 ;
        RECT 0.755 1.360 0.925 2.440 ;
    END
  END X_T
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 11.500 0.085 ;
      RECT 0.000 2.635 11.500 2.805 ;
      RECT 0.325 0.085 0.495 0.610 ;
      RECT 0.325 2.110 0.495 2.635 ;
      RECT 1.135 0.870 1.305 1.320 ;
      RECT 1.185 0.085 1.355 0.610 ;
      RECT 1.265 2.110 1.435 2.635 ;
      RECT 1.660 1.480 1.830 1.810 ;
      RECT 2.135 1.150 2.305 2.440 ;
      RECT 2.330 0.085 2.500 0.610 ;
      RECT 2.565 2.110 2.735 2.635 ;
      RECT 3.305 0.280 3.475 2.440 ;
      RECT 3.645 0.780 3.815 1.785 ;
      RECT 3.645 1.785 3.995 1.955 ;
      RECT 3.985 0.280 4.155 1.320 ;
      RECT 4.285 1.785 4.495 1.955 ;
      RECT 4.325 0.410 4.495 1.785 ;
      RECT 4.665 0.280 4.835 2.440 ;
      RECT 5.665 0.085 5.835 0.610 ;
      RECT 5.665 2.110 5.835 2.635 ;
      RECT 6.665 0.280 6.835 2.440 ;
      RECT 7.345 0.280 7.515 1.320 ;
      RECT 8.025 0.280 8.195 2.440 ;
      RECT 8.765 2.110 8.935 2.635 ;
      RECT 9.000 0.085 9.170 0.610 ;
      RECT 9.195 1.150 9.365 2.440 ;
      RECT 9.670 1.480 9.840 1.810 ;
      RECT 10.065 2.110 10.235 2.635 ;
      RECT 10.145 0.085 10.315 0.610 ;
      RECT 10.195 0.870 10.365 1.320 ;
      RECT 11.005 0.085 11.175 0.610 ;
      RECT 11.005 2.110 11.175 2.635 ;
    LAYER met1 ;
      RECT 0.695 1.580 1.890 1.810 ;
      RECT 1.075 1.120 4.215 1.350 ;
      RECT 3.585 0.750 7.915 0.980 ;
      RECT 4.265 0.380 7.235 0.610 ;
      RECT 7.285 1.120 10.425 1.350 ;
      RECT 9.610 1.580 10.805 1.810 ;
  END
END skedl_dr__mux2_2
MACRO skedl_dr__or2_1
  CLASS CORE ;
  FOREIGN skedl_dr__or2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.780 1.695 1.200 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 3.855 0.780 4.195 1.200 ;
    END
  END A_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 2.245 0.780 2.585 1.200 ;
    END
  END B_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.780 4.915 1.200 ;
    END
  END B_T
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER li1 ;
        RECT 2.895 0.780 3.545 1.200 ;
        RECT 3.135 1.200 3.305 1.390 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.630 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.440 2.960 ;
    END
  END VPWR
  PIN X_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.249100 ;
    PORT
      LAYER li1 ;
        RECT 0.190 0.280 0.360 2.440 ;
    END
  END X_F
  PIN X_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.249100 ;
    PORT
      LAYER li1 ;
        RECT 6.080 0.280 6.250 2.440 ;
    END
  END X_T
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 6.440 0.085 ;
      RECT 0.000 2.635 6.440 2.805 ;
      RECT 0.535 1.560 0.865 1.730 ;
      RECT 0.750 0.085 0.920 0.870 ;
      RECT 0.750 0.870 0.995 1.040 ;
      RECT 0.825 1.040 0.995 1.200 ;
      RECT 0.885 2.110 1.055 2.635 ;
      RECT 1.185 0.280 1.355 1.730 ;
      RECT 1.565 1.480 1.735 2.340 ;
      RECT 1.905 0.280 2.075 0.610 ;
      RECT 2.415 1.480 2.585 2.440 ;
      RECT 3.135 0.085 3.305 0.610 ;
      RECT 3.135 2.110 3.305 2.635 ;
      RECT 3.855 1.480 4.025 2.440 ;
      RECT 4.365 0.280 4.535 1.730 ;
      RECT 4.705 1.480 4.875 2.340 ;
      RECT 5.085 0.280 5.255 0.610 ;
      RECT 5.385 2.110 5.555 2.635 ;
      RECT 5.445 0.870 5.615 1.390 ;
      RECT 5.520 0.085 5.690 0.700 ;
      RECT 5.575 1.560 5.905 1.730 ;
    LAYER met1 ;
      RECT 0.130 2.110 1.795 2.340 ;
      RECT 0.555 1.530 2.645 1.760 ;
      RECT 0.765 1.160 5.675 1.390 ;
      RECT 3.795 1.530 5.885 1.760 ;
      RECT 4.645 2.110 6.310 2.340 ;
  END
END skedl_dr__or2_1
MACRO skedl_dr__or2_2
  CLASS CORE ;
  FOREIGN skedl_dr__or2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.780 2.155 1.200 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 4.315 0.780 4.655 1.200 ;
    END
  END A_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 2.705 0.780 3.045 1.200 ;
    END
  END B_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 5.205 0.780 5.375 1.200 ;
    END
  END B_T
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER li1 ;
        RECT 3.355 0.780 4.005 1.200 ;
        RECT 3.595 1.200 3.765 1.390 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.550 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  PIN X_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.263200 ;
    PORT
      LAYER li1 ;
        RECT 0.650 0.280 0.820 2.440 ;
    END
  END X_F
  PIN X_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.263200 ;
    PORT
      LAYER li1 ;
        RECT 6.540 0.280 6.710 2.440 ;
    END
  END X_T
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 7.360 0.085 ;
      RECT 0.000 2.635 7.360 2.805 ;
      RECT 0.220 0.085 0.390 0.610 ;
      RECT 0.220 2.110 0.390 2.635 ;
      RECT 0.995 1.560 1.325 1.730 ;
      RECT 1.210 0.085 1.380 0.870 ;
      RECT 1.210 0.870 1.455 1.040 ;
      RECT 1.285 1.040 1.455 1.200 ;
      RECT 1.345 2.110 1.515 2.635 ;
      RECT 1.645 0.280 1.815 1.730 ;
      RECT 2.025 1.480 2.195 2.340 ;
      RECT 2.365 0.280 2.535 0.610 ;
      RECT 2.875 1.480 3.045 2.440 ;
      RECT 3.595 0.085 3.765 0.610 ;
      RECT 3.595 2.110 3.765 2.635 ;
      RECT 4.315 1.480 4.485 2.440 ;
      RECT 4.825 0.280 4.995 1.730 ;
      RECT 5.165 1.480 5.335 2.340 ;
      RECT 5.545 0.280 5.715 0.610 ;
      RECT 5.845 2.110 6.015 2.635 ;
      RECT 5.905 0.870 6.075 1.390 ;
      RECT 5.980 0.085 6.150 0.700 ;
      RECT 6.035 1.560 6.365 1.730 ;
      RECT 6.970 0.085 7.140 0.610 ;
      RECT 6.970 2.110 7.140 2.635 ;
    LAYER met1 ;
      RECT 0.590 2.110 2.255 2.340 ;
      RECT 1.015 1.530 3.105 1.760 ;
      RECT 1.225 1.160 6.135 1.390 ;
      RECT 4.255 1.530 6.345 1.760 ;
      RECT 5.105 2.110 6.770 2.340 ;
  END
END skedl_dr__or2_2
MACRO skedl_dr__s2dr_1
  CLASS CORE ;
  FOREIGN skedl_dr__s2dr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.141000 ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.480 4.195 1.810 ;
        RECT 4.025 0.780 4.195 1.480 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER li1 ;
        RECT 6.015 0.870 6.755 1.200 ;
        RECT 6.015 1.200 6.185 1.390 ;
        RECT 6.585 0.765 6.755 0.870 ;
        RECT 6.585 1.200 6.755 1.275 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.550 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  PIN X_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.488800 ;
    PORT
      LAYER li1 ;
        RECT 6.960 0.280 7.130 2.440 ;
    END
  END X_F
  PIN X_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.488800 ;
    PORT
      LAYER li1 ;
        RECT 0.230 0.280 0.400 2.440 ;
    END
  END X_T
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 7.360 0.085 ;
      RECT 0.000 2.635 7.360 2.805 ;
      RECT 0.605 0.765 0.775 0.870 ;
      RECT 0.605 0.870 1.345 1.200 ;
      RECT 0.605 1.200 0.775 1.275 ;
      RECT 0.700 1.480 0.870 1.810 ;
      RECT 0.945 0.085 1.115 0.610 ;
      RECT 0.945 2.110 1.115 2.635 ;
      RECT 1.175 1.200 1.345 1.390 ;
      RECT 1.515 0.330 1.685 2.440 ;
      RECT 1.910 1.480 2.080 2.340 ;
      RECT 1.915 0.870 3.765 1.200 ;
      RECT 2.305 0.280 2.475 0.610 ;
      RECT 2.305 2.110 2.475 2.635 ;
      RECT 2.825 0.280 2.995 0.870 ;
      RECT 2.825 1.200 2.995 2.440 ;
      RECT 3.165 1.480 3.335 1.810 ;
      RECT 3.380 0.085 3.550 0.610 ;
      RECT 3.380 2.110 3.550 2.635 ;
      RECT 3.810 0.085 3.980 0.610 ;
      RECT 3.810 2.110 3.980 2.635 ;
      RECT 4.365 0.280 4.535 0.870 ;
      RECT 4.365 0.870 5.445 1.200 ;
      RECT 4.365 1.200 4.535 2.440 ;
      RECT 4.885 0.280 5.055 0.610 ;
      RECT 4.885 2.110 5.055 2.635 ;
      RECT 5.280 1.480 5.450 2.340 ;
      RECT 5.675 0.330 5.845 2.440 ;
      RECT 6.245 0.085 6.415 0.610 ;
      RECT 6.245 2.110 6.415 2.635 ;
      RECT 6.490 1.480 6.660 1.810 ;
    LAYER met1 ;
      RECT 0.170 2.110 2.140 2.340 ;
      RECT 0.640 1.530 1.745 1.760 ;
      RECT 1.115 1.160 6.245 1.390 ;
      RECT 1.455 0.380 2.535 0.610 ;
      RECT 3.105 1.530 4.595 1.760 ;
      RECT 4.825 0.380 5.905 0.610 ;
      RECT 5.220 2.110 7.190 2.340 ;
      RECT 5.615 1.530 6.720 1.760 ;
  END
END skedl_dr__s2dr_1
MACRO skedl_dr__s2dr_2
  CLASS CORE ;
  FOREIGN skedl_dr__s2dr_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.141000 ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.480 4.655 1.810 ;
        RECT 4.485 0.780 4.655 1.480 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER li1 ;
        RECT 6.475 0.870 7.215 1.200 ;
        RECT 6.475 1.200 6.645 1.390 ;
        RECT 7.045 0.765 7.215 0.870 ;
        RECT 7.045 1.200 7.215 1.275 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.470 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 8.280 2.960 ;
    END
  END VPWR
  PIN X_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.502900 ;
    PORT
      LAYER li1 ;
        RECT 7.420 0.280 7.590 2.440 ;
    END
  END X_F
  PIN X_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.502900 ;
    PORT
      LAYER li1 ;
        RECT 0.690 0.280 0.860 2.440 ;
    END
  END X_T
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 8.280 0.085 ;
      RECT 0.000 2.635 8.280 2.805 ;
      RECT 0.260 0.085 0.430 0.610 ;
      RECT 0.260 2.110 0.430 2.635 ;
      RECT 1.065 0.765 1.235 0.870 ;
      RECT 1.065 0.870 1.805 1.200 ;
      RECT 1.065 1.200 1.235 1.275 ;
      RECT 1.160 1.480 1.330 1.810 ;
      RECT 1.405 0.085 1.575 0.610 ;
      RECT 1.405 2.110 1.575 2.635 ;
      RECT 1.635 1.200 1.805 1.390 ;
      RECT 1.975 0.330 2.145 2.440 ;
      RECT 2.370 1.480 2.540 2.340 ;
      RECT 2.375 0.870 4.225 1.200 ;
      RECT 2.765 0.280 2.935 0.610 ;
      RECT 2.765 2.110 2.935 2.635 ;
      RECT 3.285 0.280 3.455 0.870 ;
      RECT 3.285 1.200 3.455 2.440 ;
      RECT 3.625 1.480 3.795 1.810 ;
      RECT 3.840 0.085 4.010 0.610 ;
      RECT 3.840 2.110 4.010 2.635 ;
      RECT 4.270 0.085 4.440 0.610 ;
      RECT 4.270 2.110 4.440 2.635 ;
      RECT 4.825 0.280 4.995 0.870 ;
      RECT 4.825 0.870 5.905 1.200 ;
      RECT 4.825 1.200 4.995 2.440 ;
      RECT 5.345 0.280 5.515 0.610 ;
      RECT 5.345 2.110 5.515 2.635 ;
      RECT 5.740 1.480 5.910 2.340 ;
      RECT 6.135 0.330 6.305 2.440 ;
      RECT 6.705 0.085 6.875 0.610 ;
      RECT 6.705 2.110 6.875 2.635 ;
      RECT 6.950 1.480 7.120 1.810 ;
      RECT 7.850 0.085 8.020 0.610 ;
      RECT 7.850 2.110 8.020 2.635 ;
    LAYER met1 ;
      RECT 0.630 2.110 2.600 2.340 ;
      RECT 1.100 1.530 2.205 1.760 ;
      RECT 1.575 1.160 6.705 1.390 ;
      RECT 1.915 0.380 2.995 0.610 ;
      RECT 3.565 1.530 5.055 1.760 ;
      RECT 5.285 0.380 6.365 0.610 ;
      RECT 5.680 2.110 7.650 2.340 ;
      RECT 6.075 1.530 7.180 1.760 ;
  END
END skedl_dr__s2dr_2
MACRO skedl_dr__xor2_1
  CLASS CORE ;
  FOREIGN skedl_dr__xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.870 4.455 1.450 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.870 3.075 1.450 ;
    END
  END A_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 4.975 1.270 5.375 1.450 ;
        RECT 5.205 0.870 5.375 1.270 ;
        RECT 5.205 1.450 5.375 1.845 ;
    END
  END B_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 5.905 0.870 6.075 2.215 ;
    END
  END B_T
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.438000 ;
    PORT
      LAYER li1 ;
        RECT 3.285 1.560 4.075 1.900 ;
        RECT 3.365 1.270 3.995 1.560 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.550 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  PIN X_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.249100 ;
    PORT
      LAYER li1 ;
        RECT 6.245 1.480 6.415 1.560 ;
        RECT 6.245 1.560 7.115 1.730 ;
        RECT 6.245 1.730 6.415 1.810 ;
        RECT 6.945 0.280 7.115 1.030 ;
        RECT 6.945 1.030 7.215 1.200 ;
        RECT 6.945 1.200 7.115 1.560 ;
        RECT 6.945 1.730 7.115 2.440 ;
    END
  END X_F
  PIN X_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.249100 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.030 0.415 1.200 ;
        RECT 0.245 0.280 0.415 1.030 ;
        RECT 0.245 1.200 0.415 1.560 ;
        RECT 0.245 1.560 1.115 1.730 ;
        RECT 0.245 1.730 0.415 2.440 ;
        RECT 0.945 1.480 1.115 1.560 ;
        RECT 0.945 1.730 1.115 1.810 ;
    END
  END X_T
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 7.360 0.085 ;
      RECT 0.000 2.635 7.360 2.805 ;
      RECT 0.585 0.870 0.755 1.320 ;
      RECT 0.675 0.085 0.845 0.610 ;
      RECT 0.755 2.110 0.925 2.635 ;
      RECT 1.195 0.280 1.365 0.610 ;
      RECT 1.285 0.870 1.455 2.215 ;
      RECT 1.625 0.280 1.795 2.440 ;
      RECT 1.985 0.870 2.155 1.270 ;
      RECT 1.985 1.270 2.385 1.450 ;
      RECT 1.985 1.450 2.155 1.845 ;
      RECT 2.055 2.110 2.225 2.635 ;
      RECT 2.565 0.280 2.735 2.110 ;
      RECT 2.565 2.110 2.745 2.440 ;
      RECT 3.595 0.085 3.765 0.610 ;
      RECT 3.595 2.110 3.765 2.635 ;
      RECT 4.615 2.110 4.795 2.440 ;
      RECT 4.625 0.280 4.795 2.110 ;
      RECT 5.135 2.110 5.305 2.635 ;
      RECT 5.565 0.280 5.735 2.440 ;
      RECT 5.995 0.280 6.165 0.610 ;
      RECT 6.435 2.110 6.605 2.635 ;
      RECT 6.515 0.085 6.685 0.610 ;
      RECT 6.605 0.870 6.775 1.320 ;
    LAYER met1 ;
      RECT 0.525 1.120 1.855 1.350 ;
      RECT 1.135 0.380 2.365 0.610 ;
      RECT 1.225 2.015 6.135 2.245 ;
      RECT 1.925 1.645 5.435 1.875 ;
      RECT 2.075 0.610 2.365 0.750 ;
      RECT 2.075 0.750 4.855 0.980 ;
      RECT 2.505 0.380 6.225 0.610 ;
      RECT 5.505 1.120 6.835 1.350 ;
  END
END skedl_dr__xor2_1
END LIBRARY
