VERSION 5.8 ;

MACRO hu_lsup_1
  CLASS CORE ;
  SIZE 13.920 BY 6.300 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 3.045 1.825 3.255 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.465 3.885 13.345 4.095 ;
    END
  END Y

END hu_lsup_1

END LIBRARY
