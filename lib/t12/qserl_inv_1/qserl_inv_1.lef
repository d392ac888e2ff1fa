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
        RECT 0.145 1.445 0.315 2.635 ;
        RECT 0.315 1.875 0.405 2.205 ;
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
        RECT 2.905 1.105 3.075 2.975 ;
        RECT 2.385 1.460 2.905 1.630 ;
        RECT 2.385 2.305 2.905 2.475 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.180 0.255 0.350 1.265 ;
      RECT 0.610 0.255 0.780 1.265 ;
      RECT 1.275 0.485 1.445 1.155 ;
      RECT 1.905 0.485 2.075 1.460 ;
      RECT 2.535 0.485 2.705 1.155 ;
      RECT 1.510 1.460 2.385 1.630 ;
      RECT 1.510 2.305 2.385 2.475 ;
      RECT 1.905 2.475 2.075 3.715 ;
      RECT 1.275 2.705 1.445 3.715 ;
      RECT 2.535 2.705 2.705 3.715 ;
      RECT 0.180 2.805 0.350 3.815 ;
      RECT 0.610 2.805 0.780 3.815 ;
      RECT 0.000 3.995 3.220 4.165 ;
    LAYER met1 ;
      RECT 0.105 0.380 0.425 0.640 ;
      RECT 0.580 0.705 2.735 0.995 ;
      RECT 0.580 3.085 2.735 3.375 ;
      RECT 0.105 3.440 0.425 3.700 ;
  END
END qserl_inv_1

END LIBRARY
