VERSION 5.8 ; 
MACRO cccdta
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 59.24 BY 44.89 ;
    PIN p 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 30.23 28.63 31.65 30.05 ; 
                RECT 30.23 28.54 32.735 30.14 ; 
        END 
    END p 
    PIN n 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 42.33 31.83 43.75 33.25 ; 
                RECT 42.33 31.74 44.835 33.34 ; 
        END 
    END n 
    PIN z 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 7.33 20.23 8.75 21.65 ; 
                RECT 43.53 20.23 44.95 21.65 ; 
                RECT 54.43 20.23 55.85 21.65 ; 
                RECT 7.33 20.14 55.85 21.74 ; 
        END 
    END z 
    PIN x 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 25.33 0.63 26.75 2.05 ; 
                RECT 52.43 0.63 53.85 2.05 ; 
                RECT 25.33 0.54 53.85 2.14 ; 
        END 
    END x 
    PIN vref 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 53.33 12.03 54.75 13.45 ; 
                RECT 53.33 11.94 55.835 13.54 ; 
        END 
    END vref 
    PIN ib1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 21.43 3.83 22.85 5.25 ; 
                RECT 21.43 3.74 23.935 5.34 ; 
        END 
    END ib1 
    PIN ib2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 49.53 31.83 50.95 33.25 ; 
                RECT 49.53 31.74 52.035 33.34 ; 
        END 
    END ib2 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met5 ;
                RECT 10.13 31.03 11.55 32.45 ; 
                RECT 10.13 30.94 12.635 32.54 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met5 ;
                RECT 29.53 16.23 30.95 17.65 ; 
                RECT 46.43 16.23 47.85 17.65 ; 
                RECT 53.33 16.23 54.75 17.65 ; 
                RECT 29.53 16.14 54.75 17.74 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0 0 59.24 44.89 ; 
        LAYER met1 ;
            RECT 0 0 59.24 44.89 ; 
        LAYER met2 ;
            RECT 0 0 59.24 44.89 ; 
        LAYER met3 ;
            RECT 0 0 59.24 44.89 ; 
        LAYER met4 ;
            RECT 0 0 59.24 44.89 ; 
        LAYER met5 ;
            RECT 36.93 28.63 38.35 30.05 ; 
            RECT 44.93 28.63 46.35 30.05 ; 
            RECT 51.13 28.63 52.55 30.05 ; 
            RECT 36.93 28.54 52.55 30.14 ; 
            RECT 7.93 25.43 9.35 26.85 ; 
            RECT 16.03 25.43 17.45 26.85 ; 
            RECT 52.23 25.43 53.65 26.85 ; 
            RECT 7.93 25.34 53.65 26.94 ; 
            RECT 7.33 13.93 8.75 15.35 ; 
            RECT 26.43 13.93 27.85 15.35 ; 
            RECT 7.33 13.84 27.85 15.44 ; 
            RECT 16.03 10.73 17.45 12.15 ; 
            RECT 47.53 10.73 48.95 12.15 ; 
            RECT 16.03 10.64 48.95 12.24 ; 
            RECT 14.93 31.83 16.35 33.25 ; 
            RECT 38.03 31.83 39.45 33.25 ; 
            RECT 14.93 31.74 39.45 33.34 ; 
            RECT 47.53 3.83 48.95 5.25 ; 
            RECT 53.53 3.83 54.95 5.25 ; 
            RECT 47.53 3.74 54.95 5.34 ; 
            RECT 27.63 7.53 29.05 8.95 ; 
            RECT 53.53 7.53 54.95 8.95 ; 
            RECT 27.63 7.44 54.95 9.04 ; 
            RECT 12.33 35.03 13.75 36.45 ; 
            RECT 35.73 35.03 37.15 36.45 ; 
            RECT 12.33 34.94 37.15 36.54 ; 
            RECT 11.23 38.23 12.65 39.65 ; 
            RECT 46.03 38.23 47.45 39.65 ; 
            RECT 11.23 38.14 47.45 39.74 ; 
    END 
END cccdta 
END LIBRARY 

