# The VDD pin runs 0.5 um past the right edge of a shunt of x = 0 to 100 um.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO patch_clamp
  CLASS BLOCK ;
  ORIGIN 0 12 ;
  FOREIGN patch_clamp 0 0 ;
  SIZE 300 BY 95 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 0 77 100.5 83 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal2 ;
        RECT 0 -12 100 -6 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 200 4 200.5 8 ;
    END
  END EN
  OBS
    LAYER Metal3 ;
      RECT 190 0 210 10 ;
    LAYER Metal4 ;
      RECT 200 8 200.5 20 ;
    LAYER Metal5 ;
      RECT 200.5 0 210 10 ;
    LAYER TopMetal2 ;
      RECT 100 -12 300 2 ;
      RECT 100.5 69 300 83 ;
      RECT 0 -6 100 2 ;
      RECT 0 69 100 77 ;
  END
END patch_clamp

END LIBRARY
