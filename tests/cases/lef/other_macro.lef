VERSION 5.7 ;
MACRO other_cell
  CLASS BLOCK ;
  SIZE 10.000 BY 20.000 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 19.000 10.000 20.000 ;
    END
  END VDD
  OBS
      LAYER met1 ;
        RECT 2.000 2.000 8.000 8.000 ;
  END
END other_cell
END LIBRARY
