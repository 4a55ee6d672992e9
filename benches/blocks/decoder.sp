* fg_decoder on transistors, code steps across the range boundaries with skewed bits
.include ../../build/fg_decoder_hd.spice

* Steps, one every 50 ns, each bit's edge spread evenly over the skew
*   time   step      skew  order
*    100 ns  10 to 11     -  one bit
*    150 ns  11 to 10     -  one bit
*    200 ns  10 to 21  2 ns  bit 0 first
*    250 ns  21 to 22  1 ns  bit 0 first
*    300 ns  22 to 21  1 ns  bit 0 first
*    350 ns  21 to 22  1 ns  bit 4 first
*    400 ns  22 to 21  1 ns  bit 4 first
*    450 ns  21 to 22  2 ns  bit 0 first
*    500 ns  22 to 21  2 ns  bit 0 first
*    550 ns  21 to 22  2 ns  bit 4 first
*    600 ns  22 to 21  2 ns  bit 4 first
*    650 ns  21 to 15  2 ns  bit 4 first
*    700 ns  15 to 16  1 ns  bit 0 first
*    750 ns  16 to 15  1 ns  bit 0 first
*    800 ns  15 to 16  1 ns  bit 4 first
*    850 ns  16 to 15  1 ns  bit 4 first
*    900 ns  15 to 16  2 ns  bit 0 first
*    950 ns  16 to 15  2 ns  bit 0 first
*   1000 ns  15 to 16  2 ns  bit 4 first
*   1050 ns  16 to 15  2 ns  bit 4 first

Vdd vdd 0 {vdd}

* step the code pins
Vcode4 code4_s 0 pwl(0n 0 202n 0 202.1n {vdd} 650n {vdd} 650.1n 0 701n 0 701.1n {vdd} 751n {vdd}
+ 751.1n 0 800n 0 800.1n {vdd} 850n {vdd} 850.1n 0 902n 0 902.1n {vdd} 952n {vdd} 952.1n 0
+ 1000n 0 1000.1n {vdd} 1050n {vdd} 1050.1n 0)
Vcode3 code3_s 0 pwl(0n {vdd} 201.5n {vdd} 201.6n 0 651n 0 651.1n {vdd} 700.75n {vdd} 700.85n 0
+ 750.75n 0 750.85n {vdd} 800.25n {vdd} 800.35n 0 850.25n 0 850.35n {vdd} 901.5n {vdd} 901.6n 0
+ 951.5n 0 951.6n {vdd} 1000.5n {vdd} 1000.6n 0 1050.5n 0 1050.6n {vdd})
Vcode2 code2_s 0 pwl(0n 0 201n 0 201.1n {vdd} 700.5n {vdd} 700.6n 0 750.5n 0 750.6n {vdd}
+ 800.5n {vdd} 800.6n 0 850.5n 0 850.6n {vdd} 901n {vdd} 901.1n 0 951n 0 951.1n {vdd}
+ 1001n {vdd} 1001.1n 0 1051n 0 1051.1n {vdd})
Vcode1 code1_s 0 pwl(0n {vdd} 200.5n {vdd} 200.6n 0 251n 0 251.1n {vdd} 301n {vdd} 301.1n 0
+ 350n 0 350.1n {vdd} 400n {vdd} 400.1n 0 452n 0 452.1n {vdd} 502n {vdd} 502.1n 0 550n 0
+ 550.1n {vdd} 600n {vdd} 600.1n 0 652n 0 652.1n {vdd} 700.25n {vdd} 700.35n 0 750.25n 0
+ 750.35n {vdd} 800.75n {vdd} 800.85n 0 850.75n 0 850.85n {vdd} 900.5n {vdd} 900.6n 0 950.5n 0
+ 950.6n {vdd} 1001.5n {vdd} 1001.6n 0 1051.5n 0 1051.6n {vdd})
Vcode0 code0_s 0 pwl(0n 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 200n 0 200.1n {vdd} 250n {vdd}
+ 250.1n 0 300n 0 300.1n {vdd} 351n {vdd} 351.1n 0 401n 0 401.1n {vdd} 450n {vdd} 450.1n 0
+ 500n 0 500.1n {vdd} 552n {vdd} 552.1n 0 602n 0 602.1n {vdd} 700n {vdd} 700.1n 0 750n 0
+ 750.1n {vdd} 801n {vdd} 801.1n 0 851n 0 851.1n {vdd} 900n {vdd} 900.1n 0 950n 0 950.1n {vdd}
+ 1002n {vdd} 1002.1n 0 1052n 0 1052.1n {vdd})

* buffer the pins as fg_analog does
Xbc4 code4_s 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xbc3 code3_s 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xbc2 code2_s 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xbc1 code1_s 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xbc0 code0_s 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

Xdecoder code4 code3 code2 code1 code0 tap4 tap3 tap2 tap1 tap0 g2en g3en vdd 0 fg_decoder_hd

* load each output with one inverter of the tree or the core and its wire
Xlt4 tap4 0 0 vdd vdd tap4_n sky130_fd_sc_hd__inv_1
Xlt3 tap3 0 0 vdd vdd tap3_n sky130_fd_sc_hd__inv_1
Xlt2 tap2 0 0 vdd vdd tap2_n sky130_fd_sc_hd__inv_1
Xlt1 tap1 0 0 vdd vdd tap1_n sky130_fd_sc_hd__inv_1
Xlt0 tap0 0 0 vdd vdd tap0_n sky130_fd_sc_hd__inv_1
Xlg2 g2en 0 0 vdd vdd g2en_n sky130_fd_sc_hd__inv_1
Xlg3 g3en 0 0 vdd vdd g3en_n sky130_fd_sc_hd__inv_1
Cw_tap4 tap4 0 10f
Cw_tap3 tap3 0 10f
Cw_tap2 tap2 0 10f
Cw_tap1 tap1 0 10f
Cw_tap0 tap0 0 10f
Cw_g2en g2en 0 10f
Cw_g3en g3en 0 10f

.control
save code4 code3 code2 code1 code0 tap4 tap3 tap2 tap1 tap0 g2en g3en
* Tighten the truncation error control, because at the default the steps grew to half a
* cell delay on the lines and one step showed a G2EN glitch that finer steps do not show.
option trtol=1
tran 1n 1100n
set wr_singlescale
set wr_vecnames
wrdata decoder.txt v(code4) v(code3) v(code2) v(code1) v(code0) v(tap4) v(tap3) v(tap2) v(tap1) v(tap0) v(g2en) v(g3en)
.endc

.end
