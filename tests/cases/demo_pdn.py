"""A hand-written DEF of two rows of the row template with four TAPs and the PDN the
platform draws (Metal1 rails, Metal2 stripes on the TAP columns, VDDAO and VDDH on their
Metal3 tracks): the good case of the PDN check in tests/test_demo.py, which damages copies."""

DEF = """\
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pdn_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48960 30240 ) ;
ROW ROW_0 swpecl_site 10080 10080 N DO 60 BY 1 STEP 480 0 ;
ROW ROW_1 swpecl_site 10080 15120 FS DO 60 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - TAP_1 TAP + FIXED ( 17280 10080 ) N ;
    - TAP_2 TAP + FIXED ( 31680 10080 ) N ;
    - TAP_3 TAP + FIXED ( 17280 15120 ) FS ;
    - TAP_4 TAP + FIXED ( 31680 15120 ) FS ;
END COMPONENTS
SPECIALNETS 4 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 10080 15120 ) ( 38880 15120 )
      NEW Metal2 440 + SHAPE STRIPE ( 17760 8080 ) ( 17760 22160 )
      NEW Metal2 0 + SHAPE STRIPE ( 17760 15120 ) via1_2_440_440_1_1_410_410 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 10080 10080 ) ( 38880 10080 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 10080 20160 ) ( 38880 20160 )
      NEW Metal2 440 + SHAPE STRIPE ( 32160 8080 ) ( 32160 22160 ) ;
    - VDDAO ( * VDDAO ) + USE POWER
      + ROUTED Metal3 440 + SHAPE STRIPE ( 5080 12600 ) ( 43880 12600 )
      NEW Metal3 440 + SHAPE STRIPE ( 5080 17640 ) ( 43880 17640 ) ;
    - VDDH ( * VDDH ) + USE POWER
      + ROUTED Metal3 440 + SHAPE STRIPE ( 5080 10080 ) ( 43880 10080 )
      NEW Metal3 440 + SHAPE STRIPE ( 5080 15120 ) ( 43880 15120 )
      NEW Metal3 440 + SHAPE STRIPE ( 5080 20160 ) ( 43880 20160 ) ;
END SPECIALNETS
END DESIGN
"""
