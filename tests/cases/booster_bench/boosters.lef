VERSION 5.7 ;
BUSBITCHARS "[]" ;
MACRO booster_s
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 10 BY 7.5 ;
    PIN g
        DIRECTION OUTPUT ;
        PORT
            LAYER met2 ;
            RECT 0 0 1 1 ;
        END
    END g
END booster_s
MACRO booster_r
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 10 BY 7 ;
END booster_r
END LIBRARY
