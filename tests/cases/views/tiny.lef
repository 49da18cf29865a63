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
      RECT 1.000 1.000 6.000 2.000 ;
      RECT 10.000 5.000 16.000 5.500 ;
      RECT 10.000 5.500 11.000 7.000 ;
      RECT 15.000 5.500 16.000 7.500 ;
      RECT 10.000 7.000 15.000 7.500 ;
    LAYER met2 ;
      RECT 6.000 1.000 8.000 4.000 ;
    LAYER met3 ;
      RECT 8.000 3.000 10.000 4.000 ;
  END
END tiny

END LIBRARY
