# The file stops inside the obstructions.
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
        RECT 0 77 100 83 ;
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
