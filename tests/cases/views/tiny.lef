# LEF abstract of tiny
# Written by python3 -m hyatherm.lef from tiny.gds, so change the layout, not this file
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tiny
  CLASS BLOCK ;
  FOREIGN tiny ;
  ORIGIN 1.000 2.000 ;
  SIZE 20.000 BY 10.000 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 2.000 5.000 4.000 7.000 ;
    END
  END a
  PIN b
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 14.000 1.000 15.000 7.000 ;
    END
  END b
  OBS
    LAYER met1 ;
      RECT -1.000 -2.000 19.000 8.000 ;
    LAYER met2 ;
      RECT -1.000 -2.000 19.000 8.000 ;
    LAYER met3 ;
      RECT -1.000 -2.000 15.300 0.700 ;
      RECT 15.300 -2.000 19.000 7.300 ;
      RECT -1.000 0.700 13.700 4.700 ;
      RECT -1.000 4.700 1.700 7.300 ;
      RECT 4.300 4.700 13.700 7.300 ;
      RECT -1.000 7.300 19.000 8.000 ;
  END
END tiny

END LIBRARY
