VERSION 5.7 ;
MACRO headstage
  CLASS BLOCK ;
  SIZE 10.000 BY 20.000 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 10.000 1.000 ;
    END
  END VDD
END headstage
END LIBRARY
