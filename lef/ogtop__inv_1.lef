VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogtop__inv_1
  CLASS CORE ;
  FOREIGN ogtop__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ogtop_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2790 ;
    PORT
      LAYER li1 ;
        RECT 0.100 1.210 0.270 1.380 ;
        RECT 0.100 1.210 0.345 1.380 ;
        RECT 0.175 1.210 0.345 1.380 ;
        RECT 0.270 1.210 0.330 1.380 ;
        RECT 0.330 1.130 0.500 1.460 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.950 0.345 3.075 ;
        RECT 0.330 1.950 0.500 2.120 ;
        RECT 0.330 1.950 0.640 2.120 ;
        RECT 0.345 1.950 0.470 2.120 ;
        RECT 0.345 1.950 0.470 2.120 ;
        RECT 0.470 1.950 0.640 2.120 ;
        RECT 0.470 1.950 0.685 2.120 ;
        RECT 0.500 1.950 0.515 2.120 ;
        RECT 0.500 1.950 0.515 2.120 ;
        RECT 0.500 1.950 0.595 2.120 ;
        RECT 0.500 1.950 0.595 2.120 ;
        RECT 0.500 1.950 0.605 2.120 ;
        RECT 0.500 1.950 0.605 2.120 ;
        RECT 0.515 1.950 0.685 2.120 ;
        RECT 0.515 1.950 0.765 2.120 ;
        RECT 0.595 1.950 0.765 2.120 ;
        RECT 0.595 1.950 0.775 2.120 ;
        RECT 0.605 0.255 0.775 0.640 ;
        RECT 0.605 1.950 0.775 2.120 ;
        RECT 0.605 1.950 0.840 2.120 ;
        RECT 0.640 1.950 0.670 2.120 ;
        RECT 0.640 1.950 0.670 2.120 ;
        RECT 0.640 1.950 0.670 2.120 ;
        RECT 0.640 1.950 0.670 2.120 ;
        RECT 0.670 0.470 0.840 0.640 ;
        RECT 0.670 0.470 0.840 1.010 ;
        RECT 0.670 0.840 0.840 1.010 ;
        RECT 0.670 0.840 0.840 1.380 ;
        RECT 0.670 1.210 0.840 1.380 ;
        RECT 0.670 1.210 0.840 1.750 ;
        RECT 0.670 1.580 0.840 1.750 ;
        RECT 0.670 1.580 0.840 2.120 ;
        RECT 0.670 1.950 0.840 2.120 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.000 3.245 0.960 3.415 ;
      RECT 0.175 -0.085 0.345 0.925 ;
      RECT 0.605 2.405 0.775 3.415 ;
  END
END ogtop__inv_1

END LIBRARY
