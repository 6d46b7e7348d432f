VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO edge_macro
  CLASS BLOCK ;
  FOREIGN edge_macro ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 50.000 ;
  PIN WEST
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 10.000 1.000 10.500 ;
    END
  END WEST
  PIN EAST
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 99.000 20.000 100.000 20.500 ;
    END
  END EAST
  PIN NORTH
    PORT
      LAYER met4 ;
        RECT 40.000 48.500 41.000 50.000 ;
    END
  END NORTH
  PIN SOUTH
    PORT
      LAYER met1 ;
        RECT 60.000 30.000 61.000 31.000 ;
      LAYER met2 ;
        RECT 60.000 0.000 61.000 2.000 ;
    END
  END SOUTH
  PIN MIDDLE
    PORT
      LAYER met2 ;
        RECT 50.000 25.000 51.000 25.500 ;
    END
  END MIDDLE
  OBS
    LAYER met1 ;
      RECT 0.000 0.000 100.000 50.000 ;
  END
END edge_macro
END LIBRARY
