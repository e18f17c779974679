VERSION 5.8 ; 
MACRO cccdta
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 59.015 BY 49.74 ;
    PIN p 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 25.23 26.03 26.65 27.45 ; 
                RECT 25.23 25.94 27.735 27.54 ; 
        END 
    END p 
    PIN n 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 18.43 43.13 19.85 44.55 ; 
                RECT 47.83 43.13 49.25 44.55 ; 
                RECT 18.43 43.04 49.25 44.64 ; 
        END 
    END n 
    PIN z 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 6.13 35.63 7.55 37.05 ; 
                RECT 42.73 35.63 44.15 37.05 ; 
                RECT 51.13 35.63 52.55 37.05 ; 
                RECT 6.13 35.54 52.55 37.14 ; 
        END 
    END z 
    PIN x 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 28.33 4.73 29.75 6.15 ; 
                RECT 50.03 4.73 51.45 6.15 ; 
                RECT 28.33 4.64 51.45 6.24 ; 
        END 
    END x 
    PIN vref 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 52.23 23.23 53.65 24.65 ; 
                RECT 52.23 23.14 54.735 24.74 ; 
        END 
    END vref 
    PIN ib1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 29.03 0.93 30.45 2.35 ; 
                RECT 29.03 0.84 31.535 2.44 ; 
        END 
    END ib1 
    PIN ib2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 47.63 22.73 49.05 24.15 ; 
                RECT 47.63 22.64 50.135 24.24 ; 
        END 
    END ib2 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met5 ;
                RECT 13.73 26.03 15.15 27.45 ; 
                RECT 13.73 25.94 16.235 27.54 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met5 ;
                RECT 29.43 28.03 30.85 29.45 ; 
                RECT 45.53 28.03 46.95 29.45 ; 
                RECT 53.13 28.03 54.55 29.45 ; 
                RECT 29.43 27.94 54.55 29.54 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0 0 59.015 49.74 ; 
        LAYER met1 ;
            RECT 0 0 59.015 49.74 ; 
        LAYER met2 ;
            RECT 0 0 59.015 49.74 ; 
        LAYER met3 ;
            RECT 0 0 59.015 49.74 ; 
        LAYER met4 ;
            RECT 0 0 59.015 49.74 ; 
        LAYER met5 ;
            RECT 35.83 23.83 37.25 25.25 ; 
            RECT 43.93 23.83 45.35 25.25 ; 
            RECT 35.83 23.74 45.35 25.34 ; 
            RECT 7.23 39.93 8.65 41.35 ; 
            RECT 15.93 39.93 17.35 41.35 ; 
            RECT 53.13 39.93 54.55 41.35 ; 
            RECT 7.23 39.84 54.55 41.44 ; 
            RECT 8.33 29.23 9.75 30.65 ; 
            RECT 26.33 29.23 27.75 30.65 ; 
            RECT 8.33 29.14 27.75 30.74 ; 
            RECT 14.83 32.43 16.25 33.85 ; 
            RECT 46.73 32.43 48.15 33.85 ; 
            RECT 14.83 32.34 48.15 33.94 ; 
            RECT 17.33 20.63 18.75 22.05 ; 
            RECT 37.43 20.63 38.85 22.05 ; 
            RECT 17.33 20.54 38.85 22.14 ; 
            RECT 13.73 14.33 15.15 15.75 ; 
            RECT 37.43 14.33 38.85 15.75 ; 
            RECT 13.73 14.24 38.85 15.84 ; 
            RECT 12.43 11.13 13.85 12.55 ; 
            RECT 42.73 11.13 44.15 12.55 ; 
            RECT 12.43 11.04 44.15 12.64 ; 
            RECT 27.23 7.93 28.65 9.35 ; 
            RECT 51.13 7.93 52.55 9.35 ; 
            RECT 27.23 7.84 52.55 9.44 ; 
            RECT 44.43 15.03 45.85 16.45 ; 
            RECT 52.33 15.03 53.75 16.45 ; 
            RECT 44.43 14.94 53.75 16.54 ; 
    END 
END cccdta 
END LIBRARY 

