shel read: weakest stored high refreshed beside 15 X words, then read after a write of X

.include $ROOT/spice/shel_wires.sp

vdd VDD 0 {vdd}
vss VSS 0 0

* clock and requests, CLK rising every 10 ns from 10 ns: write X into words 1 to 15,
* write word 0, refresh word 0, write X into word 1, read word 0
vclk s_clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 4.9n 10n)
xclk1 s_clk VSS VSS VDD VDD b_clk sky130_fd_sc_hd__inv_2
xclk2 b_clk VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_8
vwr s_wr 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 45n 0 45.1n {vdd})
xwr s_wr VSS VSS VDD VDD WR sky130_fd_sc_hd__inv_2
vrd s_rd 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd})
xrd s_rd VSS VSS VDD VDD RD sky130_fd_sc_hd__inv_2
vsrch s_srch 0 {vdd}
xsrch s_srch VSS VSS VDD VDD SRCH sky130_fd_sc_hd__inv_2

xtiming CLK SRCH WR RD clki BLPRE DIS DRV HOLD WBEN WBENN RDLAT PRE EVALG PRECHN SAE WLEN RLEN VDD VSS shel_timing
xglobal PRE EVALG WLEN RLEN BLPRE DIS DRV HOLD WBEN WBENN RDLAT PRECHN SAE clki VSS shel_global_wires

* select and data pins, set up 5 ns before the CLK rise that their registers sample on
vsel0 s_sel0 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
xsel0 s_sel0 VSS VSS VDD VDD pin_sel0 sky130_fd_sc_hd__inv_2
xreg_sel0 CLKI pin_sel0 sel0 sel0_n VDD VSS shel_dff
xselw0 sel0 VSS shel_bit_wire
vsel1 s_sel1 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd})
xsel1 s_sel1 VSS VSS VDD VDD pin_sel1 sky130_fd_sc_hd__inv_2
xreg_sel1 CLKI pin_sel1 sel1 sel1_n VDD VSS shel_dff
xselw1 sel1 VSS shel_bit_wire
vselx s_selx 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd})
xselx s_selx VSS VSS VDD VDD pin_selx sky130_fd_sc_hd__inv_2
xreg_selx CLKI pin_selx selx selx_n VDD VSS shel_dff
xselwx selx VSS shel_bit_wire

* data: X, except 0 in column 0 and 1 in column 1 for word 0
vd1_0 s_d1_0 0 0
xd1_0 s_d1_0 VSS VSS VDD VDD pin_d1_0 sky130_fd_sc_hd__inv_2
xreg_d1_0 CLKI pin_d1_0 d1_0 d1n_0 VDD VSS shel_dff
vd0_0 s_d0_0 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xd0_0 s_d0_0 VSS VSS VDD VDD pin_d0_0 sky130_fd_sc_hd__inv_2
xreg_d0_0 CLKI pin_d0_0 d0_0 d0n_0 VDD VSS shel_dff
vd1_1 s_d1_1 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xd1_1 s_d1_1 VSS VSS VDD VDD pin_d1_1 sky130_fd_sc_hd__inv_2
xreg_d1_1 CLKI pin_d1_1 d1_1 d1n_1 VDD VSS shel_dff
vd0_1 s_d0_1 0 0
xd0_1 s_d0_1 VSS VSS VDD VDD pin_d0_1 sky130_fd_sc_hd__inv_2
xreg_d0_1 CLKI pin_d0_1 d0_1 d0n_1 VDD VSS shel_dff
xdw1_0 d1_0 VSS shel_bit_wire
xdw0_0 d0_0 VSS shel_bit_wire
xdw1_1 d1_1 VSS shel_bit_wire
xdw0_1 d0_1 VSS shel_bit_wire

* word 0 is a whole row, so its word, read and precharge lines carry their real gate loads;
* its columns 2 to 15 are tied low and its match line rests precharged
xwldrv0 sel0 WLEN RLEN PRE wl0 rl0 pren0 VDD VSS shel_wldrv
xrow0 bl0 bl1 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ blb0 blb1 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ wl0 rl0 pren0 EVALG ml0 VSS VSS vref0 match0 VDD VSS shel_row
xvref0 vref0 VDD VSS shel_vref

* words 1 to 15 reduced to their pair on columns 0 and 1, match lines resting at the supply
xwldrv1 sel1 WLEN RLEN PRE wl1 rl1 pren1 VDD VSS shel_wldrv
xword1 bl0 blb0 bl1 blb1 wl1 rl1 pren1 EVALG VDD VDD VSS shel_pair
xrowwires1 VDD wl1 rl1 pren1 EVALG VSS shel_row_wires
xwldrv2 selx WLEN RLEN PRE wl2 rl2 pren2 VDD VSS shel_wldrv
xword2 bl0 blb0 bl1 blb1 wl2 rl2 pren2 EVALG VDD VDD VSS shel_pair
xrowwires2 VDD wl2 rl2 pren2 EVALG VSS shel_row_wires
xwldrv3 selx WLEN RLEN PRE wl3 rl3 pren3 VDD VSS shel_wldrv
xword3 bl0 blb0 bl1 blb1 wl3 rl3 pren3 EVALG VDD VDD VSS shel_pair
xrowwires3 VDD wl3 rl3 pren3 EVALG VSS shel_row_wires
xwldrv4 selx WLEN RLEN PRE wl4 rl4 pren4 VDD VSS shel_wldrv
xword4 bl0 blb0 bl1 blb1 wl4 rl4 pren4 EVALG VDD VDD VSS shel_pair
xrowwires4 VDD wl4 rl4 pren4 EVALG VSS shel_row_wires
xwldrv5 selx WLEN RLEN PRE wl5 rl5 pren5 VDD VSS shel_wldrv
xword5 bl0 blb0 bl1 blb1 wl5 rl5 pren5 EVALG VDD VDD VSS shel_pair
xrowwires5 VDD wl5 rl5 pren5 EVALG VSS shel_row_wires
xwldrv6 selx WLEN RLEN PRE wl6 rl6 pren6 VDD VSS shel_wldrv
xword6 bl0 blb0 bl1 blb1 wl6 rl6 pren6 EVALG VDD VDD VSS shel_pair
xrowwires6 VDD wl6 rl6 pren6 EVALG VSS shel_row_wires
xwldrv7 selx WLEN RLEN PRE wl7 rl7 pren7 VDD VSS shel_wldrv
xword7 bl0 blb0 bl1 blb1 wl7 rl7 pren7 EVALG VDD VDD VSS shel_pair
xrowwires7 VDD wl7 rl7 pren7 EVALG VSS shel_row_wires
xwldrv8 selx WLEN RLEN PRE wl8 rl8 pren8 VDD VSS shel_wldrv
xword8 bl0 blb0 bl1 blb1 wl8 rl8 pren8 EVALG VDD VDD VSS shel_pair
xrowwires8 VDD wl8 rl8 pren8 EVALG VSS shel_row_wires
xwldrv9 selx WLEN RLEN PRE wl9 rl9 pren9 VDD VSS shel_wldrv
xword9 bl0 blb0 bl1 blb1 wl9 rl9 pren9 EVALG VDD VDD VSS shel_pair
xrowwires9 VDD wl9 rl9 pren9 EVALG VSS shel_row_wires
xwldrv10 selx WLEN RLEN PRE wl10 rl10 pren10 VDD VSS shel_wldrv
xword10 bl0 blb0 bl1 blb1 wl10 rl10 pren10 EVALG VDD VDD VSS shel_pair
xrowwires10 VDD wl10 rl10 pren10 EVALG VSS shel_row_wires
xwldrv11 selx WLEN RLEN PRE wl11 rl11 pren11 VDD VSS shel_wldrv
xword11 bl0 blb0 bl1 blb1 wl11 rl11 pren11 EVALG VDD VDD VSS shel_pair
xrowwires11 VDD wl11 rl11 pren11 EVALG VSS shel_row_wires
xwldrv12 selx WLEN RLEN PRE wl12 rl12 pren12 VDD VSS shel_wldrv
xword12 bl0 blb0 bl1 blb1 wl12 rl12 pren12 EVALG VDD VDD VSS shel_pair
xrowwires12 VDD wl12 rl12 pren12 EVALG VSS shel_row_wires
xwldrv13 selx WLEN RLEN PRE wl13 rl13 pren13 VDD VSS shel_wldrv
xword13 bl0 blb0 bl1 blb1 wl13 rl13 pren13 EVALG VDD VDD VSS shel_pair
xrowwires13 VDD wl13 rl13 pren13 EVALG VSS shel_row_wires
xwldrv14 selx WLEN RLEN PRE wl14 rl14 pren14 VDD VSS shel_wldrv
xword14 bl0 blb0 bl1 blb1 wl14 rl14 pren14 EVALG VDD VDD VSS shel_pair
xrowwires14 VDD wl14 rl14 pren14 EVALG VSS shel_row_wires
xwldrv15 selx WLEN RLEN PRE wl15 rl15 pren15 VDD VSS shel_wldrv
xword15 bl0 blb0 bl1 blb1 wl15 rl15 pren15 EVALG VDD VDD VSS shel_pair
xrowwires15 VDD wl15 rl15 pren15 EVALG VSS shel_row_wires

xbldrv0 d1_0 d1n_0 d0_0 d0n_0 wb1n_0 wb0n_0 BLPRE DIS DRV HOLD WBEN WBENN bl0 blb0 VDD VSS shel_bldrv
xcolsense0 bl0 blb0 BLPRE DIS RDLAT q1_0 q0_0 wb1n_0 wb0n_0 VDD VSS shel_colsense
xcolumn0 bl0 blb0 VSS shel_column_wires
xsegments0 bl0 blb0 VSS shel_column_segments words=15
xq1_0load q1_0 VSS VSS VDD VDD q1_0_load sky130_fd_sc_hd__inv_1
xq0_0load q0_0 VSS VSS VDD VDD q0_0_load sky130_fd_sc_hd__inv_1
xbldrv1 d1_1 d1n_1 d0_1 d0n_1 wb1n_1 wb0n_1 BLPRE DIS DRV HOLD WBEN WBENN bl1 blb1 VDD VSS shel_bldrv
xcolsense1 bl1 blb1 BLPRE DIS RDLAT q1_1 q0_1 wb1n_1 wb0n_1 VDD VSS shel_colsense
xcolumn1 bl1 blb1 VSS shel_column_wires
xsegments1 bl1 blb1 VSS shel_column_segments words=15
xq1_1load q1_1 VSS VSS VDD VDD q1_1_load sky130_fd_sc_hd__inv_1
xq0_1load q0_1 VSS VSS VDD VDD q0_1_load sky130_fd_sc_hd__inv_1

.tran 50p 62n

.control
set num_threads=1
save v(blpre) v(bl0) v(blb0) v(bl1) v(blb1) v(rl0) v(wl0) v(rdlat) v(wben) v(q1_0) v(q0_0) v(q1_1) v(q0_1)
+ v(xcolsense0.ref) v(xcolsense1.ref) v(xrow0.xpair0_sb1_0) v(xrow0.xpair0_sb0_0) v(xrow0.xpair0_sb0_1) v(xrow0.xpair0_sb1_1)
run
set wr_singlescale
set wr_vecnames
wrdata read.txt v(blpre) v(bl0) v(blb0) v(bl1) v(blb1) v(rl0) v(wl0) v(rdlat) v(wben) v(q1_0) v(q0_0) v(q1_1)
+ v(q0_1) v(xcolsense0.ref) v(xcolsense1.ref) v(xrow0.xpair0_sb1_0) v(xrow0.xpair0_sb0_0)
+ v(xrow0.xpair0_sb0_1) v(xrow0.xpair0_sb1_1)
.endc
.end
