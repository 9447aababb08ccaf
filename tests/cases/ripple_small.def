VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN ripple_small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 10880 ) ;
COMPONENTS 9 ;
    - TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 1380 2720 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 1380 5440 ) FS ;
    - DECAP_0 sky130_fd_sc_hd__decap_4 + SOURCE DIST + PLACED ( 1840 2720 ) N ;
    - FILLER_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 3680 2720 ) N ;
    - u1 sky130_fd_sc_hd__inv_1 + PLACED ( 4140 2720 ) N ;
    - u2 sky130_fd_sc_hd__inv_1 + PLACED ( 5520 2720 ) N ;
    - r\[0\]\$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1
      + PLACED ( 6900 2720 ) N ;
    - r\[1\]\$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 6900 5440 ) FS ;
    - clkload0 sky130_fd_sc_hd__clkinv_1 + PLACED ( 16100 5440 ) FS ;
END COMPONENTS
END DESIGN
