VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN split_route ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 30240 ) ;
COMPONENTS 4 ;
    - driver sg13g2_buf_1 + PLACED ( 6240 22680 ) N ;
    - below sg13g2_nand2_1 + PLACED ( 6240 7560 ) N ;
    - under sg13g2_nand2_1 + PLACED ( 6240 11340 ) FS ;
    - beside sg13g2_o21ai_1 + PLACED ( 8160 11340 ) FS ;
END COMPONENTS
NETS 1 ;
    - split ( driver X ) ( below A ) ( under A ) ( beside A1 ) + USE SIGNAL
      + ROUTED Metal2 ( 7680 9240 ) ( * 13440 )
      NEW Metal2 ( 7680 13440 ) ( 8640 * )
      NEW Metal2 ( 7680 13440 ) ( * 24385 )
      NEW Metal1 ( 7680 13440 ) Via1_XY
      NEW Metal1 ( 7680 9240 ) Via1_XY
      NEW Metal1 ( 8640 13440 ) Via1_YY
      NEW Metal1 ( 7680 24385 ) Via1_YY
      NEW Metal2 ( 7680 13440 ) Via2_YX ;
END NETS
END DESIGN
