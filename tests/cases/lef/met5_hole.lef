# Known-bad case for tests/test_lef.py: metal5 is left open over a 10 x 8 um patch
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO meanta
  CLASS BLOCK ;
  FOREIGN meanta ;
  ORIGIN 0.000 0.000 ;
  SIZE 40.000 BY 30.000 ;
  PIN CODE7
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 0.000 1.700 1.000 2.300 ;
    END
  END CODE7
  PIN CODE6
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 0.000 3.200 1.000 3.800 ;
    END
  END CODE6
  PIN CODE5
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 0.000 4.700 1.000 5.300 ;
    END
  END CODE5
  PIN CODE4
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 0.000 6.200 1.000 6.800 ;
    END
  END CODE4
  PIN CODE3
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 0.000 7.700 1.000 8.300 ;
    END
  END CODE3
  PIN CODE2
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 0.000 9.200 1.000 9.800 ;
    END
  END CODE2
  PIN CODE1
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 0.000 10.700 1.000 11.300 ;
    END
  END CODE1
  PIN CODE0
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 0.000 12.200 1.000 12.800 ;
    END
  END CODE0
  PIN TRIM4
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 0.000 13.700 1.000 14.300 ;
    END
  END TRIM4
  PIN TRIM3
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 0.000 15.200 1.000 15.800 ;
    END
  END TRIM3
  PIN TRIM2
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 0.000 16.700 1.000 17.300 ;
    END
  END TRIM2
  PIN TRIM1
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 0.000 18.200 1.000 18.800 ;
    END
  END TRIM1
  PIN TRIM0
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 0.000 19.700 1.000 20.300 ;
    END
  END TRIM0
  PIN FAST
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 0.000 21.200 1.000 21.800 ;
    END
  END FAST
  PIN VDD
    PORT
      LAYER met4 ;
        RECT 39.000 1.700 40.000 2.300 ;
    END
  END VDD
  PIN VSS
    PORT
      LAYER met4 ;
        RECT 39.000 3.200 40.000 3.800 ;
    END
  END VSS
  PIN IREF
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met4 ;
        RECT 39.000 4.700 40.000 5.300 ;
    END
  END IREF
  PIN OUT
    PORT
      LAYER met4 ;
        RECT 39.000 6.200 40.000 6.800 ;
    END
  END OUT
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 40.000 30.000 ;
      LAYER met2 ;
        RECT 0.000 0.000 40.000 30.000 ;
      LAYER met3 ;
        RECT 0.000 0.000 40.000 30.000 ;
      LAYER met4 ;
        RECT 0.000 0.000 40.000 1.300 ;
        RECT 0.000 2.700 40.000 2.800 ;
        RECT 0.000 4.200 40.000 4.300 ;
        RECT 0.000 5.700 40.000 5.800 ;
        RECT 0.000 7.200 40.000 7.300 ;
        RECT 0.000 8.700 40.000 8.800 ;
        RECT 0.000 10.200 40.000 10.300 ;
        RECT 0.000 11.700 40.000 11.800 ;
        RECT 0.000 13.200 40.000 13.300 ;
        RECT 0.000 14.700 40.000 14.800 ;
        RECT 0.000 16.200 40.000 16.300 ;
        RECT 0.000 17.700 40.000 17.800 ;
        RECT 0.000 19.200 40.000 19.300 ;
        RECT 0.000 20.700 40.000 20.800 ;
        RECT 0.000 22.200 40.000 30.000 ;
        RECT 1.400 1.300 38.600 2.700 ;
        RECT 1.400 2.800 38.600 4.200 ;
        RECT 1.400 4.300 38.600 5.700 ;
        RECT 1.400 5.800 38.600 7.200 ;
        RECT 1.400 7.300 40.000 8.700 ;
        RECT 1.400 8.800 40.000 10.200 ;
        RECT 1.400 10.300 40.000 11.700 ;
        RECT 1.400 11.800 40.000 13.200 ;
        RECT 1.400 13.300 40.000 14.700 ;
        RECT 1.400 14.800 40.000 16.200 ;
        RECT 1.400 16.300 40.000 17.700 ;
        RECT 1.400 17.800 40.000 19.200 ;
        RECT 1.400 19.300 40.000 20.700 ;
        RECT 1.400 20.800 40.000 22.200 ;
      LAYER met5 ;
        RECT 0.000 0.000 40.000 12.000 ;
        RECT 0.000 12.000 15.000 20.000 ;
        RECT 25.000 12.000 40.000 20.000 ;
        RECT 0.000 20.000 40.000 30.000 ;
  END
END meanta
END LIBRARY
