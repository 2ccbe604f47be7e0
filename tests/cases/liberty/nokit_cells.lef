# Made-up LEF for the cell size reader tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE nokit_core
  CLASS CORE ;
  SIZE 0.054 BY 0.27 ;
END nokit_core

MACRO INVx11_nokit
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INVx11_nokit 0 0 ;
  SIZE 0.648 BY 0.27 ;
  SITE nokit_core ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER M1 ;
        RECT 0.018 0.126 0.078 0.144 ;
    END
  END A
END INVx11_nokit

MACRO INVx1_nokit
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INVx1_nokit 0 0 ;
  SITE nokit_core ;
  PIN A
    DIRECTION INPUT ;
  END A
END INVx1_nokit

END LIBRARY
