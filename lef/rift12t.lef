VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE rift12t_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END rift12t_site

MACRO rift12t__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN rift12t__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE rift12t_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 0.650 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 0.460 4.165 ;
        RECT 0.145 3.065 0.315 3.995 ;
        RECT 0.145 0.085 0.315 1.015 ;
        RECT 0.000 -0.085 0.460 0.085 ;
  END
END rift12t__tap_1

MACRO rift12t__fill_1
  CLASS CORE SPACER ;
  FOREIGN rift12t__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE rift12t_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 0.650 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 0.460 4.165 ;
        RECT 0.000 -0.085 0.460 0.085 ;
  END
END rift12t__fill_1

MACRO rift12t__fill_2
  CLASS CORE SPACER ;
  FOREIGN rift12t__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE rift12t_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 1.110 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 0.920 4.165 ;
        RECT 0.000 -0.085 0.920 0.085 ;
  END
END rift12t__fill_2

MACRO rift12t__decap_4
  CLASS CORE SPACER ;
  FOREIGN rift12t__decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE rift12t_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 2.030 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 0.260 2.785 0.430 3.995 ;
        RECT 0.615 1.365 0.785 3.995 ;
        RECT 1.410 2.785 1.580 3.995 ;
        RECT 1.055 0.085 1.225 2.375 ;
        RECT 0.260 0.085 0.430 0.950 ;
        RECT 1.410 0.085 1.580 0.950 ;
        RECT 0.000 -0.085 1.840 0.085 ;
  END
END rift12t__decap_4

MACRO rift12t__decap_8
  CLASS CORE SPACER ;
  FOREIGN rift12t__decap_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE rift12t_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 3.870 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 3.680 4.165 ;
        RECT 0.260 2.785 0.430 3.995 ;
        RECT 1.535 1.365 1.705 3.995 ;
        RECT 3.250 2.785 3.420 3.995 ;
        RECT 1.975 0.085 2.145 2.375 ;
        RECT 0.260 0.085 0.430 0.950 ;
        RECT 3.250 0.085 3.420 0.950 ;
        RECT 0.000 -0.085 3.680 0.085 ;
  END
END rift12t__decap_8

MACRO rift12t__tie_1
  CLASS CORE ;
  FOREIGN rift12t__tie_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE rift12t_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.645000 ;
    PORT
      LAYER li1 ;
        RECT 1.410 1.445 1.580 3.795 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.419250 ;
    PORT
      LAYER li1 ;
        RECT 0.260 0.280 0.430 2.295 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 2.030 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 0.260 2.785 0.430 3.995 ;
        RECT 0.615 1.365 0.785 3.995 ;
        RECT 1.055 0.085 1.225 2.375 ;
        RECT 1.410 0.085 1.580 0.950 ;
        RECT 0.000 -0.085 1.840 0.085 ;
  END
END rift12t__tie_1

MACRO rift12t__diode_2
  CLASS CORE ANTENNACELL ;
  FOREIGN rift12t__diode_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE rift12t_site ;
  PIN DIODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.279500 ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.280 0.545 2.295 ;
    END
  END DIODE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 1.110 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 0.920 4.165 ;
        RECT 0.000 -0.085 0.920 0.085 ;
  END
END rift12t__diode_2

MACRO rift12t__inv_1
  CLASS CORE ;
  FOREIGN rift12t__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE rift12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.495 1.365 0.665 1.695 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 1.570 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.280 1.005 3.795 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 0.375 2.785 0.545 3.995 ;
        RECT 0.375 0.085 0.545 0.950 ;
        RECT 0.000 -0.085 1.380 0.085 ;
  END
END rift12t__inv_1

MACRO rift12t__inv_2
  CLASS CORE ;
  FOREIGN rift12t__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE rift12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.495 1.365 0.665 1.695 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 2.030 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.511500 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.280 1.005 3.795 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 0.375 2.785 0.545 3.995 ;
        RECT 1.295 2.785 1.465 3.995 ;
        RECT 0.375 0.085 0.545 0.950 ;
        RECT 1.295 0.085 1.465 0.950 ;
        RECT 0.000 -0.085 1.840 0.085 ;
  END
END rift12t__inv_2

MACRO rift12t__buf_1
  CLASS CORE ;
  FOREIGN rift12t__buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE rift12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.365 0.775 1.695 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 2.030 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 1.410 0.280 1.580 3.795 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 0.835 2.785 1.005 3.995 ;
        RECT 0.260 2.295 0.430 3.795 ;
        RECT 1.065 2.045 1.235 2.375 ;
        RECT 0.260 2.125 1.065 2.295 ;
        RECT 0.260 0.280 0.430 2.125 ;
        RECT 0.835 0.085 1.005 0.950 ;
        RECT 0.000 -0.085 1.840 0.085 ;
  END
END rift12t__buf_1

MACRO rift12t__buf_4
  CLASS CORE ;
  FOREIGN rift12t__buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE rift12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.365 0.775 1.695 ;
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
        RECT 0.000 0.000 3.220 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.040 3.410 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.220 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.023000 ;
    PORT
      LAYER li1 ;
        RECT 1.410 1.615 1.580 3.795 ;
        RECT 2.330 0.280 2.500 3.795 ;
        RECT 1.410 1.445 2.330 1.615 ;
        RECT 1.410 0.280 1.580 1.445 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 3.220 4.165 ;
        RECT 0.835 2.785 1.005 3.995 ;
        RECT 1.870 2.785 2.040 3.995 ;
        RECT 2.790 2.785 2.960 3.995 ;
        RECT 0.260 2.295 0.430 3.795 ;
        RECT 1.065 2.045 1.235 2.375 ;
        RECT 0.260 2.125 1.065 2.295 ;
        RECT 0.260 0.280 0.430 2.125 ;
        RECT 0.835 0.085 1.005 0.950 ;
        RECT 1.870 0.085 2.040 0.950 ;
        RECT 2.790 0.085 2.960 0.950 ;
        RECT 0.000 -0.085 3.220 0.085 ;
  END
END rift12t__buf_4

END LIBRARY
