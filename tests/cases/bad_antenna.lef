VERSION 5.7 ;
MACRO broken
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.12O8 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.735 0.9 0.945 ;
    END
  END A
END broken
END LIBRARY
