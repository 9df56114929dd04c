VERSION 5.7 ;
MACRO broken
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5852 LAYER Metal1 ;
    ANTENNADIFFAREA 0.5852 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.735 0.9 0.945 ;
    END
  END Z
END broken
END LIBRARY
