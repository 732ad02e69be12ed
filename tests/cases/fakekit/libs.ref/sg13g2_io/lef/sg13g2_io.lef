# Our own stand-in for the kit's IO LEF (tests/cases/fakekit): only what the tiler reads,
# the SIZE of the IO pad MACROs (sg13g2_IOPad*), with numbers unlike the kit's.
VERSION 5.7 ;
MACRO sg13g2_IOPadIn
  CLASS PAD ;
  SIZE 60 BY 120 ;
END sg13g2_IOPadIn
MACRO sg13g2_IOPadOut4mA
  CLASS PAD ;
  SIZE 60 BY 120 ;
END sg13g2_IOPadOut4mA
MACRO sg13g2_Corner
  CLASS PAD ;
  SIZE 120 BY 120 ;
END sg13g2_Corner
END LIBRARY
