VERSION 5.7 ;
MACRO template_cell
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.360 ;
  SITE afra_site ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.440 0.150 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.440 3.510 ;
    END
  END VDD
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.655 0.130 0.785 3.270 ;
      LAYER Metal1 ;
        RECT 0.335 1.500 0.625 1.860 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.155 1.105 2.205 ;
    END
  END Z
END template_cell
END LIBRARY
