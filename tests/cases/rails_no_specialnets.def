# rails_no_specialnets: as rails_good, but without its SPECIALNETS section
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rails_no_specialnets ;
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
NETS 1 ;
    - A ( inv0 A ) + USE SIGNAL ;
END NETS
END DESIGN
