# lef21 0.2 output for nfet_w420_l150_f2 before the MACRO line was mended: the
# semicolon after the macro name makes OpenROAD discard the file (LEFPARS-1)
VERSION 5.8 ; 
MACRO nfet_w420_l150_f2 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 3.365 BY 2.31 ;
    PIN d 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.685 0.955 1.915 1.675 ; 
                RECT 1.685 1.385 1.915 1.675 ; 
        END 
    END d 
    PIN g 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 2.515 1.39 2.745 1.76 ; 
        END 
    END g 
    PIN s 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.255 0.525 1.485 1.245 ; 
                RECT 2.115 0.525 2.345 1.245 ; 
                RECT 1.255 0.525 2.345 0.815 ; 
        END 
    END s 
    PIN b 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.715 0.525 0.945 1.675 ; 
                RECT 0.155 0.155 3.21 0.385 ; 
                RECT 0.155 1.925 3.21 2.155 ; 
                RECT 0.155 0.155 0.385 2.155 ; 
                RECT 2.98 0.155 3.21 2.155 ; 
                RECT 0.385 0.525 0.715 0.815 ; 
        END 
    END b 
    OBS 
        LAYER li1 ;
            RECT 1.285 0.93 1.455 1.27 ; 
            RECT 1.715 0.93 1.885 1.27 ; 
            RECT 2.145 0.93 2.315 1.27 ; 
            RECT 2.545 1.405 2.715 1.745 ; 
            RECT 0.745 0.93 0.915 1.27 ; 
            RECT 0.185 0.185 3.18 0.355 ; 
            RECT 0.185 1.955 3.18 2.125 ; 
            RECT 0.185 0.185 0.355 2.125 ; 
            RECT 3.01 0.185 3.18 2.125 ; 
    END 
END nfet_w420_l150_f2 
END LIBRARY 

