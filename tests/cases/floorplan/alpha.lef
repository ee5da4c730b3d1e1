# --------------------------------------------------------------------------------------------------
# alpha.lef: stand-in array with an n-well, pins vdd and vref
# --------------------------------------------------------------------------------------------------
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO alpha
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.000 BY 4.000 ;
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 1.210 0.500 1.500 3.500 ;
            LAYER met2 ;
                RECT 0.000 1.370 1.500 1.630 ;
        END
    END vdd
    PIN vref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0.000 2.370 2.100 2.630 ;
        END
    END vref
END alpha
END LIBRARY
