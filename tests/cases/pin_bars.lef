VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pin_bars
  CLASS CORE ;
  FOREIGN pin_bars 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  # 0.65 long with both via reaches on the 0.06 grid
  PIN LONG
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0819 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.395 0.735 1.045 0.945 ;
    END
  END LONG
  PIN SHORT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.395 1.155 1.035 1.365 ;
    END
  END SHORT
  PIN THIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 1.58 1.5 1.78 ;
    END
  END THIN
  PIN OFFTRACK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 2.205 1.5 2.415 ;
    END
  END OFFTRACK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.6 0.5 1.8 3.2 ;
  END
  PROPERTY CatenaDesignType "deviceLevel" ;
END pin_bars

END LIBRARY
