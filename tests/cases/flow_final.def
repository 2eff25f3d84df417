VERSION 5.8 ;
DESIGN lonsac_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
NETS 4 ;
    - _0000_ ( gray_div\[0\]$_DFF_PN0_ D ) ( _6024_ Y ) + USE SIGNAL
      + ROUTED met1 ( 106720 47090 ) ( 108790 * )
      NEW li1 ( 108790 47090 ) L1M1_PR_MR
      NEW li1 ( 106720 47090 ) L1M1_PR_MR ;
    - _0001_ ( gray_div\[10\]$_DFF_PN0_ D ) ( _4725_ Y ) ( _4726_ A ) + USE SIGNAL ;
    - pslverr ( PIN pslverr ) ( output12 X ) + USE SIGNAL
      + ROUTED met2 ( 90390 23970 ) ( * 25330 )
      NEW met1 ( 90390 25330 ) M1M2_PR ;
    - _0002_ ( _4020_ Y ) + USE SIGNAL ;
END NETS
END DESIGN
