VERSION 5.7 ;
BUSBITCHARS "[]" ;
MACRO branch_c1
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 9.5 BY 20.0 ;
END branch_c1
MACRO branch_c2
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 16.0 BY 24.0 ;
END branch_c2
MACRO branch_c3
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 20.5 BY 24.0 ;
END branch_c3
MACRO branch_c4
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 8.0 BY 20.0 ;
END branch_c4
END LIBRARY
