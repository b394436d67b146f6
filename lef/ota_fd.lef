VERSION 5.8 ; 
MACRO ota_fd ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 75.230 BY 52.540 ;
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal5 ;
                RECT 30.460 26.405 30.760 42.215 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal5 ;
                RECT 30.980 0.555 31.280 20.595 ; 
        END 
    END vss 
    PIN vinp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 31.500 22.550 31.800 23.040 ; 
        END 
    END vinp 
    PIN vinn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 32.020 23.020 32.320 23.510 ; 
        END 
    END vinn 
    PIN voutp 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 32.540 2.435 32.840 34.695 ; 
        END 
    END voutp 
    PIN voutn 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 33.060 1.965 33.360 35.635 ; 
        END 
    END voutn 
    PIN vocm 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 33.580 22.175 33.880 24.355 ; 
        END 
    END vocm 
    PIN ibias 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 34.100 4.690 34.400 5.180 ; 
        END 
    END ibias 
    OBS 
        LAYER Metal1 ;
            RECT 0.100 0.100 75.130 52.380 ; 
        LAYER Metal2 ;
            RECT 0.900 0.455 74.530 51.475 ; 
        LAYER Metal3 ;
            RECT 10.510 0.455 74.135 51.260 ; 
        LAYER Metal4 ;
            RECT 10.510 0.575 74.130 50.185 ; 
        LAYER Metal5 ;
            RECT 34.620 1.495 34.920 18.245 ; 
            RECT 35.140 1.965 35.440 19.655 ; 
            RECT 35.660 2.435 35.960 17.305 ; 
            RECT 36.180 3.845 36.480 40.335 ; 
            RECT 36.700 2.905 37.000 12.605 ; 
            RECT 37.220 3.375 37.520 14.485 ; 
            RECT 37.740 11.835 38.040 50.205 ; 
            RECT 38.260 12.775 38.560 49.735 ; 
            RECT 38.780 14.655 39.080 27.175 ; 
            RECT 39.300 17.475 39.600 43.155 ; 
            RECT 39.820 18.415 40.120 42.685 ; 
            RECT 40.340 18.885 40.640 28.585 ; 
            RECT 40.860 7.135 41.160 23.885 ; 
            RECT 41.380 19.825 41.680 29.525 ; 
            RECT 41.900 17.475 42.200 46.915 ; 
            RECT 42.420 36.745 42.720 43.625 ; 
            RECT 8.010 6.530 16.210 14.730 ; 
            RECT 12.860 5.530 13.860 6.530 ; 
            RECT 10.040 4.390 11.680 6.030 ; 
            RECT 13.010 17.910 21.210 26.110 ; 
            RECT 17.860 16.910 18.860 17.910 ; 
            RECT 15.040 15.770 16.680 17.410 ; 
        LAYER TopMetal1 ;
            RECT 8.610 4.390 20.610 25.510 ; 
    END 
END ota_fd 
END LIBRARY 

