# Generated from tapvpwrvgnd_1.gds by python -m t12.lef; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tapvpwrvgnd_1
  CLASS CORE WELLTAP ;
  FOREIGN tapvpwrvgnd_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE t12 ;
  PIN PC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.430 0.460 3.710 ;
    END
  END PC
  PIN PCB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.370 0.460 0.650 ;
    END
  END PCB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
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
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.145 0.085 0.315 1.220 ;
      RECT 0.145 2.715 0.315 3.995 ;
      RECT 0.000 3.995 0.460 4.165 ;
  END
END tapvpwrvgnd_1

END LIBRARY
