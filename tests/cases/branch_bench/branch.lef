VERSION 5.7 ;
BUSBITCHARS "[]" ;
MACRO branch_c3
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 20.5 BY 24 ;
    PIN in
        DIRECTION INPUT ;
        PORT
            LAYER met2 ;
            RECT 0 0 1 1 ;
        END
    END in
END branch_c3
END LIBRARY
