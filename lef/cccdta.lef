VERSION 5.8 ; 
MACRO cccdta
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 48.51 BY 44.31 ;
    PIN p 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 8.905 10.005 10.325 11.425 ; 
                RECT 8.905 9.915 11.41 11.515 ; 
        END 
    END p 
    PIN n 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 23.905 10.005 25.325 11.425 ; 
                RECT 23.905 9.915 26.41 11.515 ; 
        END 
    END n 
    PIN z 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 11.805 13.205 13.225 14.625 ; 
                RECT 32.605 13.205 34.025 14.625 ; 
                RECT 45.405 13.205 46.825 14.625 ; 
                RECT 11.805 13.115 46.825 14.715 ; 
        END 
    END z 
    PIN x 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 3.905 26.005 5.325 27.425 ; 
                RECT 42.905 26.005 44.325 27.425 ; 
                RECT 3.905 25.915 44.325 27.515 ; 
        END 
    END x 
    PIN vref 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 44.005 42.005 45.425 43.425 ; 
                RECT 44.005 41.915 46.51 43.515 ; 
        END 
    END vref 
    PIN ib1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 40.305 0.105 41.725 1.525 ; 
                RECT 40.305 0.015 42.81 1.615 ; 
        END 
    END ib1 
    PIN ib2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 40.505 38.805 41.925 40.225 ; 
                RECT 40.505 38.715 43.01 40.315 ; 
        END 
    END ib2 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met5 ;
                RECT 10.705 18.205 12.125 19.625 ; 
                RECT 10.705 18.115 13.21 19.715 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met5 ;
                RECT 7.805 32.405 9.225 33.825 ; 
                RECT 26.405 32.405 27.825 33.825 ; 
                RECT 38.105 32.405 39.525 33.825 ; 
                RECT 7.805 32.315 39.525 33.915 ; 
                RECT 7.805 6.105 9.225 7.525 ; 
                RECT 2.345 1.04 38.705 8.315 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0 0 48.51 44.31 ; 
        LAYER met1 ;
            RECT 0 0 48.51 44.31 ; 
        LAYER met2 ;
            RECT 0 0 48.51 44.31 ; 
        LAYER met3 ;
            RECT 0 0 48.51 44.31 ; 
        LAYER met4 ;
            RECT 0 0 48.51 44.31 ; 
        LAYER met5 ;
            RECT 5.005 29.205 6.425 30.625 ; 
            RECT 44.005 29.205 45.425 30.625 ; 
            RECT 5.005 29.115 45.425 30.715 ; 
            RECT 2.805 22.805 4.225 24.225 ; 
            RECT 37.705 22.805 39.125 24.225 ; 
            RECT 2.805 22.715 39.125 24.315 ; 
            RECT 6.105 35.605 7.525 37.025 ; 
            RECT 10.705 35.605 12.125 37.025 ; 
            RECT 31.405 35.605 32.825 37.025 ; 
            RECT 6.105 35.515 32.825 37.115 ; 
            RECT 12.905 38.805 14.325 40.225 ; 
            RECT 22.805 38.805 24.225 40.225 ; 
            RECT 37.005 38.805 38.425 40.225 ; 
            RECT 12.905 38.715 38.425 40.315 ; 
            RECT 22.805 19.605 24.225 21.025 ; 
            RECT 43.205 19.605 44.625 21.025 ; 
            RECT 22.805 19.515 44.625 21.115 ; 
            RECT 15.005 16.405 16.425 17.825 ; 
            RECT 44.305 16.405 45.725 17.825 ; 
            RECT 15.005 16.315 45.725 17.915 ; 
            RECT 4.405 42.005 5.825 43.425 ; 
            RECT 21.705 42.005 23.125 43.425 ; 
            RECT 39.205 42.005 40.625 43.425 ; 
            RECT 4.405 41.915 40.625 43.515 ; 
            RECT 37.005 35.605 38.425 37.025 ; 
            RECT 42.205 35.605 43.625 37.025 ; 
            RECT 37.005 35.515 43.625 37.115 ; 
    END 
END cccdta 
END LIBRARY 

