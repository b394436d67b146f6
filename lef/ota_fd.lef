VERSION 5.8 ; 
MACRO ota_fd ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 68.430 BY 52.540 ;
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal5 ;
                RECT 23.660 26.405 23.960 42.215 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal5 ;
                RECT 24.180 0.555 24.480 20.595 ; 
        END 
    END vss 
    PIN vinp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 24.700 22.550 25.000 23.040 ; 
        END 
    END vinp 
    PIN vinn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 25.220 23.020 25.520 23.510 ; 
        END 
    END vinn 
    PIN voutp 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 25.740 3.375 26.040 34.695 ; 
        END 
    END voutp 
    PIN voutn 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 26.260 2.435 26.560 35.635 ; 
        END 
    END voutn 
    PIN vocm 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 26.780 22.175 27.080 24.355 ; 
        END 
    END vocm 
    PIN ibias 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 27.300 4.690 27.600 5.180 ; 
        END 
    END ibias 
    OBS 
        LAYER Metal1 ;
            RECT 0.100 0.100 68.330 52.380 ; 
        LAYER Metal2 ;
            RECT 0.900 0.455 67.730 51.475 ; 
        LAYER Metal3 ;
            RECT 7.110 0.455 67.335 51.260 ; 
        LAYER Metal4 ;
            RECT 7.110 0.575 67.330 50.185 ; 
        LAYER Metal5 ;
            RECT 27.820 1.495 28.120 18.245 ; 
            RECT 28.340 1.965 28.640 19.655 ; 
            RECT 28.860 2.435 29.160 17.305 ; 
            RECT 29.380 3.845 29.680 40.335 ; 
            RECT 29.900 2.905 30.200 12.605 ; 
            RECT 30.420 3.375 30.720 14.485 ; 
            RECT 30.940 11.835 31.240 50.205 ; 
            RECT 31.460 12.775 31.760 49.735 ; 
            RECT 31.980 14.655 32.280 27.175 ; 
            RECT 32.500 17.475 32.800 43.155 ; 
            RECT 33.020 18.415 33.320 42.685 ; 
            RECT 33.540 18.885 33.840 28.585 ; 
            RECT 34.060 4.315 34.360 23.885 ; 
            RECT 34.580 19.825 34.880 29.525 ; 
            RECT 35.100 17.475 35.400 46.915 ; 
            RECT 35.620 36.745 35.920 43.625 ; 
            RECT 4.610 7.470 12.810 15.670 ; 
            RECT 9.460 6.470 10.460 7.470 ; 
            RECT 6.640 5.330 8.280 6.970 ; 
            RECT 9.610 18.850 17.810 27.050 ; 
            RECT 14.460 17.850 15.460 18.850 ; 
            RECT 11.640 16.710 13.280 18.350 ; 
        LAYER TopMetal1 ;
            RECT 5.210 5.330 17.210 26.450 ; 
    END 
END ota_fd 
END LIBRARY 

