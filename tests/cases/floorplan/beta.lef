# --------------------------------------------------------------------------------------------------
# beta.lef: stand-in array with an n-well, pins vdd and vss
# --------------------------------------------------------------------------------------------------
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO beta
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    SIZE 8.000 BY 3.000 ;
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 0.000 0.870 1.500 1.130 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met2 ;
                RECT 0.000 1.870 2.100 2.130 ;
        END
    END vss
END beta
END LIBRARY
