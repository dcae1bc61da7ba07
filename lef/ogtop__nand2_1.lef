VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ogtop__nand2_1
  CLASS CORE ;
  FOREIGN ogtop__nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ogtop_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2790 ;
    PORT
      LAYER li1 ;
        RECT 0.820 1.130 0.990 1.460 ;
        RECT 0.840 1.210 1.010 1.380 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2790 ;
    PORT
      LAYER li1 ;
        RECT 0.100 1.210 0.270 1.380 ;
        RECT 0.250 1.210 0.580 1.380 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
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
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.950 0.345 3.075 ;
        RECT 0.330 1.950 0.500 2.120 ;
        RECT 0.330 1.950 0.570 2.120 ;
        RECT 0.345 1.950 0.400 2.120 ;
        RECT 0.345 1.950 0.400 2.120 ;
        RECT 0.345 1.950 0.470 2.120 ;
        RECT 0.345 1.950 0.470 2.120 ;
        RECT 0.345 1.950 0.480 2.120 ;
        RECT 0.345 1.950 0.480 2.120 ;
        RECT 0.400 1.950 0.570 2.120 ;
        RECT 0.400 1.950 0.640 2.120 ;
        RECT 0.470 1.950 0.640 2.120 ;
        RECT 0.470 1.950 0.650 2.120 ;
        RECT 0.480 1.950 0.650 2.120 ;
        RECT 0.480 1.950 0.685 2.120 ;
        RECT 0.500 1.950 0.515 2.120 ;
        RECT 0.500 1.950 0.515 2.120 ;
        RECT 0.500 1.950 0.595 2.120 ;
        RECT 0.500 1.950 0.595 2.120 ;
        RECT 0.500 1.950 0.605 2.120 ;
        RECT 0.500 1.950 0.605 2.120 ;
        RECT 0.500 1.950 0.615 2.120 ;
        RECT 0.500 1.950 0.615 2.120 ;
        RECT 0.515 1.950 0.685 2.120 ;
        RECT 0.515 1.950 0.765 2.120 ;
        RECT 0.570 1.950 0.595 2.120 ;
        RECT 0.570 1.950 0.595 2.120 ;
        RECT 0.570 1.950 0.595 2.120 ;
        RECT 0.570 1.950 0.595 2.120 ;
        RECT 0.570 1.950 0.605 2.120 ;
        RECT 0.570 1.950 0.605 2.120 ;
        RECT 0.570 1.950 0.605 2.120 ;
        RECT 0.570 1.950 0.605 2.120 ;
        RECT 0.570 1.950 0.615 2.120 ;
        RECT 0.570 1.950 0.615 2.120 ;
        RECT 0.570 1.950 0.615 2.120 ;
        RECT 0.570 1.950 0.615 2.120 ;
        RECT 0.570 1.950 0.670 2.120 ;
        RECT 0.570 1.950 0.670 2.120 ;
        RECT 0.570 1.950 0.670 2.120 ;
        RECT 0.570 1.950 0.670 2.120 ;
        RECT 0.570 1.950 0.695 2.120 ;
        RECT 0.570 1.950 0.695 2.120 ;
        RECT 0.570 1.950 0.695 2.120 ;
        RECT 0.570 1.950 0.695 2.120 ;
        RECT 0.595 1.950 0.765 2.120 ;
        RECT 0.595 1.950 0.775 2.120 ;
        RECT 0.605 1.950 0.775 2.120 ;
        RECT 0.605 1.950 0.785 2.120 ;
        RECT 0.615 1.950 0.785 2.120 ;
        RECT 0.615 1.950 0.840 2.120 ;
        RECT 0.640 1.950 0.670 2.120 ;
        RECT 0.640 1.950 0.670 2.120 ;
        RECT 0.640 1.950 0.670 2.120 ;
        RECT 0.640 1.950 0.670 2.120 ;
        RECT 0.640 1.950 0.695 2.120 ;
        RECT 0.640 1.950 0.695 2.120 ;
        RECT 0.640 1.950 0.695 2.120 ;
        RECT 0.640 1.950 0.695 2.120 ;
        RECT 0.640 1.950 0.750 2.120 ;
        RECT 0.640 1.950 0.750 2.120 ;
        RECT 0.640 1.950 0.750 2.120 ;
        RECT 0.640 1.950 0.750 2.120 ;
        RECT 0.650 1.950 0.670 2.120 ;
        RECT 0.650 1.950 0.670 2.120 ;
        RECT 0.650 1.950 0.670 2.120 ;
        RECT 0.650 1.950 0.670 2.120 ;
        RECT 0.650 1.950 0.695 2.120 ;
        RECT 0.650 1.950 0.695 2.120 ;
        RECT 0.650 1.950 0.695 2.120 ;
        RECT 0.650 1.950 0.695 2.120 ;
        RECT 0.650 1.950 0.750 2.120 ;
        RECT 0.650 1.950 0.750 2.120 ;
        RECT 0.650 1.950 0.750 2.120 ;
        RECT 0.650 1.950 0.750 2.120 ;
        RECT 0.670 1.950 0.840 2.120 ;
        RECT 0.670 1.950 0.865 2.120 ;
        RECT 0.685 1.950 0.695 2.120 ;
        RECT 0.685 1.950 0.695 2.120 ;
        RECT 0.685 1.950 0.695 2.120 ;
        RECT 0.685 1.950 0.695 2.120 ;
        RECT 0.685 1.950 0.750 2.120 ;
        RECT 0.685 1.950 0.750 2.120 ;
        RECT 0.685 1.950 0.750 2.120 ;
        RECT 0.685 1.950 0.750 2.120 ;
        RECT 0.685 1.950 0.820 2.120 ;
        RECT 0.685 1.950 0.820 2.120 ;
        RECT 0.685 1.950 0.820 2.120 ;
        RECT 0.685 1.950 0.820 2.120 ;
        RECT 0.685 1.950 0.840 2.120 ;
        RECT 0.685 1.950 0.840 2.120 ;
        RECT 0.685 1.950 0.840 2.120 ;
        RECT 0.685 1.950 0.840 2.120 ;
        RECT 0.695 1.950 0.865 2.120 ;
        RECT 0.695 1.950 0.920 2.120 ;
        RECT 0.750 1.950 0.920 2.120 ;
        RECT 0.750 1.950 0.990 2.120 ;
        RECT 0.765 1.950 0.820 2.120 ;
        RECT 0.765 1.950 0.820 2.120 ;
        RECT 0.765 1.950 0.820 2.120 ;
        RECT 0.765 1.950 0.820 2.120 ;
        RECT 0.765 1.950 0.840 2.120 ;
        RECT 0.765 1.950 0.840 2.120 ;
        RECT 0.765 1.950 0.840 2.120 ;
        RECT 0.765 1.950 0.840 2.120 ;
        RECT 0.775 1.950 0.820 2.120 ;
        RECT 0.775 1.950 0.820 2.120 ;
        RECT 0.775 1.950 0.820 2.120 ;
        RECT 0.775 1.950 0.820 2.120 ;
        RECT 0.775 1.950 0.840 2.120 ;
        RECT 0.775 1.950 0.840 2.120 ;
        RECT 0.775 1.950 0.840 2.120 ;
        RECT 0.775 1.950 0.840 2.120 ;
        RECT 0.785 1.950 0.820 2.120 ;
        RECT 0.785 1.950 0.820 2.120 ;
        RECT 0.785 1.950 0.820 2.120 ;
        RECT 0.785 1.950 0.820 2.120 ;
        RECT 0.785 1.950 0.840 2.120 ;
        RECT 0.785 1.950 0.840 2.120 ;
        RECT 0.785 1.950 0.840 2.120 ;
        RECT 0.785 1.950 0.840 2.120 ;
        RECT 0.785 1.950 0.945 2.120 ;
        RECT 0.785 1.950 0.945 2.120 ;
        RECT 0.820 1.950 0.990 2.120 ;
        RECT 0.820 1.950 1.010 2.120 ;
        RECT 0.840 1.950 0.945 2.120 ;
        RECT 0.840 1.950 0.945 2.120 ;
        RECT 0.840 1.950 1.010 2.120 ;
        RECT 0.840 1.950 1.115 2.120 ;
        RECT 0.865 1.950 0.945 2.120 ;
        RECT 0.865 1.950 0.945 2.120 ;
        RECT 0.920 1.950 0.945 2.120 ;
        RECT 0.920 1.950 0.945 2.120 ;
        RECT 0.920 1.950 1.035 2.120 ;
        RECT 0.920 1.950 1.035 2.120 ;
        RECT 0.945 1.950 1.115 2.120 ;
        RECT 0.990 1.950 1.035 2.120 ;
        RECT 0.990 1.950 1.035 2.120 ;
        RECT 1.010 1.950 1.035 2.120 ;
        RECT 1.010 1.950 1.035 2.120 ;
        RECT 1.035 0.255 1.205 0.640 ;
        RECT 1.035 1.950 1.205 3.075 ;
        RECT 1.115 1.950 1.185 2.120 ;
        RECT 1.115 1.950 1.185 2.120 ;
        RECT 1.115 1.950 1.185 2.120 ;
        RECT 1.115 1.950 1.185 2.120 ;
        RECT 1.185 0.470 1.355 0.640 ;
        RECT 1.185 0.470 1.355 1.010 ;
        RECT 1.185 0.840 1.355 1.010 ;
        RECT 1.185 0.840 1.355 1.380 ;
        RECT 1.185 1.210 1.355 1.380 ;
        RECT 1.185 1.210 1.355 1.750 ;
        RECT 1.185 1.580 1.355 1.750 ;
        RECT 1.185 1.580 1.355 2.120 ;
        RECT 1.185 1.950 1.355 2.120 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.000 3.245 1.440 3.415 ;
      RECT 0.175 -0.085 0.345 1.010 ;
      RECT 0.605 2.405 0.775 3.415 ;
  END
END ogtop__nand2_1

END LIBRARY
