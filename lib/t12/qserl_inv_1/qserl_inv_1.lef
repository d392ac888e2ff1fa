# Generated from qserl_inv_1.gds by python -m t12.lef; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO qserl_inv_1
  CLASS CORE ;
  FOREIGN qserl_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE t12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 2.975 ;
        RECT 0.315 1.800 2.635 2.130 ;
    END
  END A
  PIN PC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.430 3.220 3.710 ;
    END
  END PC
  PIN PCB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.370 3.220 0.650 ;
    END
  END PCB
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
        RECT 0.145 3.995 0.315 4.165 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.840 0.365 3.075 3.710 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 2.410 0.365 2.580 1.630 ;
      RECT 0.485 0.425 0.655 1.155 ;
      RECT 1.745 0.425 1.915 1.155 ;
      RECT 1.115 0.485 1.285 1.460 ;
      RECT 0.720 1.460 2.410 1.630 ;
      RECT 0.720 2.300 2.410 2.470 ;
      RECT 2.410 2.300 2.580 3.710 ;
      RECT 1.115 2.470 1.285 3.710 ;
      RECT 0.485 2.700 0.655 3.710 ;
      RECT 1.745 2.700 1.915 3.710 ;
      RECT 0.000 3.995 3.220 4.165 ;
    LAYER met1 ;
      RECT 0.410 0.380 1.990 0.640 ;
      RECT 0.410 3.440 1.990 3.700 ;
  END
END qserl_inv_1

END LIBRARY
