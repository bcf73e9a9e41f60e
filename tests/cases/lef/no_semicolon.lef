VERSION 5.7 ;
MACRO headstage
  CLASS BLOCK ;
  SIZE 10.000 BY 20.000
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 19.000 10.000 20.000 ;
    END
  END VDD
END headstage
END LIBRARY
