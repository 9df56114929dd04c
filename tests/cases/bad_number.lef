VERSION 5.7 ;
MACRO broken
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.735 0.9x 0.945 ;
    END
  END A
END broken
END LIBRARY
