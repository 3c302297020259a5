# rails_garbled: as rails_good, but one followpin has an S for a 5 in its y
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rails_garbled ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 21120 21120 ) ;
ROW ROW_0 CoreSite 2400 3780 N DO 34 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 2400 7560 FS DO 34 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 2400 11340 N DO 34 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 2400 15120 FS DO 34 BY 1 STEP 480 0 ;
ROW ROW_4 TesselDoubleSite 2400 3780 N DO 34 BY 1 STEP 480 0 ;
TRACKS Y 480 DO 44 STEP 480 LAYER Metal1 ;
COMPONENTS 1 ;
    - inv0 sg13g2_inv_1 + PLACED ( 2400 3780 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 10560 3560 ) ( 10560 19120 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 2400 15120 ) ( 18720 15120 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 2400 7S60 ) ( 18720 * )
      NEW Metal1 0 + SHAPE STRIPE ( 10560 7560 ) via1_2_2200_440_1_5_410_410 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 2400 18900 ) ( 18720 18900 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 2400 11340 ) ( 18720 11340 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 2400 3780 ) ( 18720 3780 ) ;
END SPECIALNETS
NETS 1 ;
    - A ( inv0 A ) + USE SIGNAL ;
END NETS
END DESIGN
