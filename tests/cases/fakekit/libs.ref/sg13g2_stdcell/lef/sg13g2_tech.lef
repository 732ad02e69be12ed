VERSION 5.7 ;
MANUFACTURINGGRID 0.01 ;
PROPERTYDEFINITIONS
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS
LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.5 ;
  WIDTH 0.2 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.25 0.25 ;
END Metal1
LAYER Via1
  TYPE CUT ;
  ENCLOSURE BELOW 0.02 0.06 ;
  ENCLOSURE ABOVE 0.01 0.07 ;
END Via1
VIA Via1_X DEFAULT
  LAYER Metal1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
END Via1_X
