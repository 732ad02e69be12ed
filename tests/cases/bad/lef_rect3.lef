# A small LEF of two made-up macros (not cells of the library) for the strict LEF reader of
# checks/lef_pins.py: complete, it must read; the lef_cut_* files are cuts of it and
# lef_rect3.lef drops one number: each must stop with one line naming the file and line.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE badsite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 6.300 ;
END badsite

MACRO hvbad_a
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 6.300 ;
  SYMMETRY X Y ;
  SITE badsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.640 1.360 0.800 1.925 ;
    END
  END A
END hvbad_a

MACRO hvbad_b
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.800 BY 12.600 ;
  SYMMETRY Y ;
  SITE badsite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.535 1.215 5.865 ;
      LAYER Metal2 ;
        RECT 1.055 2.000 1.215 3.000 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 2.000 0.535 2.200 ;
  END
END hvbad_b

END LIBRARY
