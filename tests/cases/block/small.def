VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 27600 13600 ) ;
ROW ROW_4 unithd 0 10880 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 1380 5440 N DO 54 BY 1 STEP 460 0 ;
ROW ROW_0 unithd 0 0 N DO 60 BY 1 STEP 460 0 ;
COMPONENTS 8 ;
    - t0 icdr_tap_aon + PLACED ( 0 0 ) N ;
    - a0 icdr_inv_1 + SOURCE DIST + PLACED ( 920 0 ) N ;
    - t9 icdr_tap_aon + PLACED ( 26680 0 ) FN ;
    - t1 icdr_tap_aon + PLACED ( 1380 5440 ) N ;
    - i_sw icdr_llcr_sw_4 + FIXED ( 2300 5440 ) N ;
    - i_n0 icdr_nand2_1 + FIXED ( 20700 5440 ) N ;
    - t2 icdr_tap_aon + PLACED ( 25300 5440 ) N ;
    - t3 icdr_tap_aon + PLACED ( 0 10880 ) N ;
END COMPONENTS
SPECIALNETS 4 ;
    - VDD ( * VDD ) ( * VPWR ) + USE POWER
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 2720 ) ( 27600 2720 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 0 13600 ) ( 27600 13600 )
      NEW met1 0 ( 230 2720 ) M1M2_PR
      NEW met3 480 + SHAPE STRIPE ( 1380 7780 ) ( 26220 7780 ) ;
    - VSS ( * VSS ) ( * VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 0 ) ( 27600 0 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 0 10880 ) ( * 10880 ) ;
    - i_vvdd ( t1 VPWR ) + USE POWER
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 1380 8160 ) ( 26220 8160 ) ;
    - i_vvss ( t1 VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 1380 5440 ) ( 26220 5440 ) ;
END SPECIALNETS
END DESIGN
