# LEF abstract of tsense
# Written by python3 -m hyatherm.lef from build/gds/tsense.gds, so change the layout, not this file
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tsense
  CLASS BLOCK ;
  FOREIGN tsense ;
  ORIGIN 0.000 14.870 ;
  SIZE 147.150 BY 144.645 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        POLYGON 68.915 26.770 68.915 27.260 68.960 27.260 68.960 48.905 68.915 48.905 68.915 49.395 68.960 49.395 68.960 78.860 68.915 78.860 68.915 79.350 68.960 79.350 68.960 129.145 68.915 129.145 68.915 129.635 69.405 129.635 69.405 129.145 69.360 129.145 69.360 79.350 69.405 79.350 69.405 78.860 69.360 78.860 69.360 49.395 69.405 49.395 69.405 48.905 69.360 48.905 69.360 27.260 69.405 27.260 69.405 26.770 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        POLYGON 69.915 -0.450 69.915 0.040 69.960 0.040 69.960 11.550 69.915 11.550 69.915 12.040 69.960 12.040 69.960 25.970 69.915 25.970 69.915 26.460 69.960 26.460 69.960 36.860 69.915 36.860 69.915 37.350 69.960 37.350 69.960 61.435 69.915 61.435 69.915 61.925 70.405 61.925 70.405 61.435 70.360 61.435 70.360 37.350 70.405 37.350 70.405 36.860 70.360 36.860 70.360 26.460 70.405 26.460 70.405 25.970 70.360 25.970 70.360 12.040 70.405 12.040 70.405 11.550 70.360 11.550 70.360 0.040 70.405 0.040 70.405 -0.450 ;
    END
  END vss
  PIN vp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        POLYGON 72.915 10.750 72.915 11.240 72.960 11.240 72.960 59.835 72.915 59.835 72.915 60.325 73.405 60.325 73.405 59.835 73.360 59.835 73.360 11.240 73.405 11.240 73.405 10.750 ;
    END
  END vp
  PIN vn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        POLYGON 71.915 25.170 71.915 25.660 71.960 25.660 71.960 80.460 71.915 80.460 71.915 80.950 72.405 80.950 72.405 80.460 72.360 80.460 72.360 25.660 72.405 25.660 72.405 25.170 ;
    END
  END vn
  PIN iout
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        POLYGON 65.915 26.285 65.915 26.775 65.960 26.775 65.960 27.730 66.360 27.730 66.360 26.775 66.405 26.775 66.405 26.285 ;
    END
  END iout
  OBS
    LAYER li1 ;
      RECT 0.000 -14.870 147.150 129.775 ;
    LAYER met1 ;
      RECT 0.000 -14.870 147.150 129.775 ;
    LAYER met2 ;
      RECT 0.000 -14.870 147.150 129.775 ;
    LAYER met3 ;
      RECT 0.000 -14.870 70.705 -0.750 ;
      RECT 70.705 -14.870 147.150 0.340 ;
      RECT 0.000 -0.750 66.705 25.985 ;
      RECT 66.705 -0.750 69.615 26.470 ;
      RECT 69.615 0.340 69.660 11.250 ;
      RECT 70.660 0.340 147.150 10.450 ;
      RECT 70.660 10.450 72.615 11.250 ;
      RECT 73.705 10.450 147.150 60.625 ;
      RECT 70.705 11.250 71.615 25.960 ;
      RECT 71.615 11.250 72.615 24.870 ;
      RECT 72.615 11.540 72.660 24.870 ;
      RECT 73.660 11.540 73.705 59.535 ;
      RECT 69.615 12.340 69.660 25.670 ;
      RECT 70.660 12.340 70.705 25.670 ;
      RECT 70.705 25.960 71.660 62.225 ;
      RECT 0.000 25.985 65.615 27.075 ;
      RECT 66.705 26.470 68.615 129.775 ;
      RECT 70.660 26.760 70.705 36.560 ;
      RECT 0.000 27.075 65.660 28.030 ;
      RECT 66.660 27.075 66.705 129.775 ;
      RECT 68.615 27.560 68.660 48.605 ;
      RECT 0.000 28.030 66.660 129.775 ;
      RECT 70.660 37.650 70.705 61.135 ;
      RECT 68.615 49.695 68.660 78.560 ;
      RECT 72.660 60.625 147.150 80.160 ;
      RECT 69.660 62.225 71.660 78.560 ;
      RECT 69.705 78.560 71.660 79.650 ;
      RECT 68.615 79.650 68.660 128.845 ;
      RECT 69.660 79.650 71.660 80.160 ;
      RECT 69.660 80.160 71.615 81.250 ;
      RECT 72.705 80.160 147.150 81.250 ;
      RECT 69.660 81.250 147.150 128.845 ;
      RECT 69.705 128.845 147.150 129.775 ;
  END
END tsense

END LIBRARY
