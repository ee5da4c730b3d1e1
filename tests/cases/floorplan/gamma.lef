# --------------------------------------------------------------------------------------------------
# gamma.lef: stand-in array without an n-well, pins vss and vref
# --------------------------------------------------------------------------------------------------
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO gamma
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    SIZE 12.000 BY 6.000 ;
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met2 ;
                RECT 0.000 0.870 1.500 1.130 ;
                RECT 4.000 0.870 9.000 1.130 ;
        END
    END vss
    PIN vref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0.000 3.870 2.100 4.130 ;
        END
    END vref
END gamma
END LIBRARY
