shel timing: the edge generator under its real loads through search, read, write and refresh

.include $ROOT/spice/shel_wires.sp

vdd VDD 0 {vdd}
vss VSS 0 0

xtiming CLK SRCH WR RD BLPRE SRCHEN WREN REF RDLAT PRENG EVALG PRECHN SAE WLEN RLEN VDD VSS
+ shel_timing
xglobal PRENG EVALG WLEN RLEN BLPRE SRCHEN WREN REF RDLAT PRECHN SAE VSS shel_global_wires

* clock and requests, 11 cycles of 10 ns; each request pin holds its value only from 0.5 ns
* before to 0.3 ns after the clock edge at the pins and its complement otherwise
vclk clock_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xclock clock_source VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_4
xsrch srch_n VSS VSS VDD VDD SRCH sky130_fd_sc_hd__inv_2
xwr wr_n VSS VSS VDD VDD WR sky130_fd_sc_hd__inv_2
xrd rd_n VSS VSS VDD VDD RD sky130_fd_sc_hd__inv_2
vsrch srch_n 0 pwl(
+ 0n {vdd} 1.73n {vdd} 1.83n 0 2.3n 0 2.4n {vdd} 12.3n {vdd} 12.4n 0 22.3n 0 22.4n {vdd}
+ 32.3n {vdd} 32.4n 0 42.3n 0 42.4n {vdd} 52.3n {vdd} 52.4n 0 61.73n 0 61.83n {vdd} 62.3n {vdd}
+ 62.4n 0 71.73n 0 71.83n {vdd} 72.3n {vdd} 72.4n 0 81.73n 0 81.83n {vdd} 82.3n {vdd} 82.4n 0
+ 91.73n 0 91.83n {vdd} 92.3n {vdd} 92.4n 0 101.73n 0 101.83n {vdd} 102.3n {vdd} 102.4n 0)
vwr wr_n 0 pwl(
+ 0n 0 1.73n 0 1.83n {vdd} 2.3n {vdd} 2.4n 0 12.3n 0 12.4n {vdd} 22.3n {vdd} 22.4n 0 32.3n 0
+ 32.4n {vdd} 42.3n {vdd} 42.4n 0 51.73n 0 51.83n {vdd} 52.3n {vdd} 52.4n 0 62.3n 0 62.4n {vdd}
+ 72.3n {vdd} 72.4n 0 82.3n 0 82.4n {vdd} 91.73n {vdd} 91.83n 0 92.3n 0 92.4n {vdd} 102.3n {vdd}
+ 102.4n 0)
vrd rd_n 0 pwl(
+ 0n 0 1.73n 0 1.83n {vdd} 2.3n {vdd} 2.4n 0 11.73n 0 11.83n {vdd} 12.3n {vdd} 12.4n 0 21.73n 0
+ 21.83n {vdd} 22.3n {vdd} 22.4n 0 32.3n 0 32.4n {vdd} 42.3n {vdd} 42.4n 0 52.3n 0 52.4n {vdd}
+ 62.3n {vdd} 62.4n 0 72.3n 0 72.4n {vdd} 81.73n {vdd} 81.83n 0 82.3n 0 82.4n {vdd} 92.3n {vdd}
+ 92.4n 0 101.73n 0 101.83n {vdd} 102.3n {vdd} 102.4n 0)

* select and data register of word 0 and column 0, toggling every cycle
vseld seld_n 0 pulse(0 {vdd} 7n 100p 100p 9.9n 20n)
xseld seld_n VSS VSS VDD VDD seld sky130_fd_sc_hd__inv_2
xselq CLK seld VSS VSS VDD VDD selq sky130_fd_sc_hd__dfxtp_1
xselwire selq VSS shel_bit_wire

* words
xwldrv0 selq WLEN RLEN PRENG EVALG wl0 rl0 pren0 eval0 VDD VSS shel_wldrv
xrowwire0 ml0 wl0 rl0 pren0 eval0 VSS shel_row_wires
xmlsense0 ml0 PRECHN SAE vref match0 VDD VSS shel_mlsense
xwldrv1 VSS WLEN RLEN PRENG EVALG wl1 rl1 pren1 eval1 VDD VSS shel_wldrv
xrowwire1 ml1 wl1 rl1 pren1 eval1 VSS shel_row_wires
xmlsense1 ml1 PRECHN SAE vref match1 VDD VSS shel_mlsense
xwldrv2 VSS WLEN RLEN PRENG EVALG wl2 rl2 pren2 eval2 VDD VSS shel_wldrv
xrowwire2 ml2 wl2 rl2 pren2 eval2 VSS shel_row_wires
xmlsense2 ml2 PRECHN SAE vref match2 VDD VSS shel_mlsense
xwldrv3 VSS WLEN RLEN PRENG EVALG wl3 rl3 pren3 eval3 VDD VSS shel_wldrv
xrowwire3 ml3 wl3 rl3 pren3 eval3 VSS shel_row_wires
xmlsense3 ml3 PRECHN SAE vref match3 VDD VSS shel_mlsense
xwldrv4 VSS WLEN RLEN PRENG EVALG wl4 rl4 pren4 eval4 VDD VSS shel_wldrv
xrowwire4 ml4 wl4 rl4 pren4 eval4 VSS shel_row_wires
xmlsense4 ml4 PRECHN SAE vref match4 VDD VSS shel_mlsense
xwldrv5 VSS WLEN RLEN PRENG EVALG wl5 rl5 pren5 eval5 VDD VSS shel_wldrv
xrowwire5 ml5 wl5 rl5 pren5 eval5 VSS shel_row_wires
xmlsense5 ml5 PRECHN SAE vref match5 VDD VSS shel_mlsense
xwldrv6 VSS WLEN RLEN PRENG EVALG wl6 rl6 pren6 eval6 VDD VSS shel_wldrv
xrowwire6 ml6 wl6 rl6 pren6 eval6 VSS shel_row_wires
xmlsense6 ml6 PRECHN SAE vref match6 VDD VSS shel_mlsense
xwldrv7 VSS WLEN RLEN PRENG EVALG wl7 rl7 pren7 eval7 VDD VSS shel_wldrv
xrowwire7 ml7 wl7 rl7 pren7 eval7 VSS shel_row_wires
xmlsense7 ml7 PRECHN SAE vref match7 VDD VSS shel_mlsense
xwldrv8 VSS WLEN RLEN PRENG EVALG wl8 rl8 pren8 eval8 VDD VSS shel_wldrv
xrowwire8 ml8 wl8 rl8 pren8 eval8 VSS shel_row_wires
xmlsense8 ml8 PRECHN SAE vref match8 VDD VSS shel_mlsense
xwldrv9 VSS WLEN RLEN PRENG EVALG wl9 rl9 pren9 eval9 VDD VSS shel_wldrv
xrowwire9 ml9 wl9 rl9 pren9 eval9 VSS shel_row_wires
xmlsense9 ml9 PRECHN SAE vref match9 VDD VSS shel_mlsense
xwldrv10 VSS WLEN RLEN PRENG EVALG wl10 rl10 pren10 eval10 VDD VSS shel_wldrv
xrowwire10 ml10 wl10 rl10 pren10 eval10 VSS shel_row_wires
xmlsense10 ml10 PRECHN SAE vref match10 VDD VSS shel_mlsense
xwldrv11 VSS WLEN RLEN PRENG EVALG wl11 rl11 pren11 eval11 VDD VSS shel_wldrv
xrowwire11 ml11 wl11 rl11 pren11 eval11 VSS shel_row_wires
xmlsense11 ml11 PRECHN SAE vref match11 VDD VSS shel_mlsense
xwldrv12 VSS WLEN RLEN PRENG EVALG wl12 rl12 pren12 eval12 VDD VSS shel_wldrv
xrowwire12 ml12 wl12 rl12 pren12 eval12 VSS shel_row_wires
xmlsense12 ml12 PRECHN SAE vref match12 VDD VSS shel_mlsense
xwldrv13 VSS WLEN RLEN PRENG EVALG wl13 rl13 pren13 eval13 VDD VSS shel_wldrv
xrowwire13 ml13 wl13 rl13 pren13 eval13 VSS shel_row_wires
xmlsense13 ml13 PRECHN SAE vref match13 VDD VSS shel_mlsense
xwldrv14 VSS WLEN RLEN PRENG EVALG wl14 rl14 pren14 eval14 VDD VSS shel_wldrv
xrowwire14 ml14 wl14 rl14 pren14 eval14 VSS shel_row_wires
xmlsense14 ml14 PRECHN SAE vref match14 VDD VSS shel_mlsense
xwldrv15 VSS WLEN RLEN PRENG EVALG wl15 rl15 pren15 eval15 VDD VSS shel_wldrv
xrowwire15 ml15 wl15 rl15 pren15 eval15 VSS shel_row_wires
xmlsense15 ml15 PRECHN SAE vref match15 VDD VSS shel_mlsense
xvref vref VDD VSS shel_vref

* columns, trits alternating 0 and 1, column 0 written from the toggling register
xbldrv0 selq VSS wb1_0 wb0_0 BLPRE SRCHEN WREN REF RDLAT bl0 blb0 VDD VSS shel_bldrv
xcolsense0 bl0 blb0 RDLAT q1_0 q0_0 wb1_0 wb0_0 VDD VSS shel_colsense
xcolumnwire0 bl0 blb0 VSS shel_column_wires
xbldrv1 VSS VDD wb1_1 wb0_1 BLPRE SRCHEN WREN REF RDLAT bl1 blb1 VDD VSS shel_bldrv
xcolsense1 bl1 blb1 RDLAT q1_1 q0_1 wb1_1 wb0_1 VDD VSS shel_colsense
xcolumnwire1 bl1 blb1 VSS shel_column_wires
xbldrv2 VDD VSS wb1_2 wb0_2 BLPRE SRCHEN WREN REF RDLAT bl2 blb2 VDD VSS shel_bldrv
xcolsense2 bl2 blb2 RDLAT q1_2 q0_2 wb1_2 wb0_2 VDD VSS shel_colsense
xcolumnwire2 bl2 blb2 VSS shel_column_wires
xbldrv3 VSS VDD wb1_3 wb0_3 BLPRE SRCHEN WREN REF RDLAT bl3 blb3 VDD VSS shel_bldrv
xcolsense3 bl3 blb3 RDLAT q1_3 q0_3 wb1_3 wb0_3 VDD VSS shel_colsense
xcolumnwire3 bl3 blb3 VSS shel_column_wires
xbldrv4 VDD VSS wb1_4 wb0_4 BLPRE SRCHEN WREN REF RDLAT bl4 blb4 VDD VSS shel_bldrv
xcolsense4 bl4 blb4 RDLAT q1_4 q0_4 wb1_4 wb0_4 VDD VSS shel_colsense
xcolumnwire4 bl4 blb4 VSS shel_column_wires
xbldrv5 VSS VDD wb1_5 wb0_5 BLPRE SRCHEN WREN REF RDLAT bl5 blb5 VDD VSS shel_bldrv
xcolsense5 bl5 blb5 RDLAT q1_5 q0_5 wb1_5 wb0_5 VDD VSS shel_colsense
xcolumnwire5 bl5 blb5 VSS shel_column_wires
xbldrv6 VDD VSS wb1_6 wb0_6 BLPRE SRCHEN WREN REF RDLAT bl6 blb6 VDD VSS shel_bldrv
xcolsense6 bl6 blb6 RDLAT q1_6 q0_6 wb1_6 wb0_6 VDD VSS shel_colsense
xcolumnwire6 bl6 blb6 VSS shel_column_wires
xbldrv7 VSS VDD wb1_7 wb0_7 BLPRE SRCHEN WREN REF RDLAT bl7 blb7 VDD VSS shel_bldrv
xcolsense7 bl7 blb7 RDLAT q1_7 q0_7 wb1_7 wb0_7 VDD VSS shel_colsense
xcolumnwire7 bl7 blb7 VSS shel_column_wires
xbldrv8 VDD VSS wb1_8 wb0_8 BLPRE SRCHEN WREN REF RDLAT bl8 blb8 VDD VSS shel_bldrv
xcolsense8 bl8 blb8 RDLAT q1_8 q0_8 wb1_8 wb0_8 VDD VSS shel_colsense
xcolumnwire8 bl8 blb8 VSS shel_column_wires
xbldrv9 VSS VDD wb1_9 wb0_9 BLPRE SRCHEN WREN REF RDLAT bl9 blb9 VDD VSS shel_bldrv
xcolsense9 bl9 blb9 RDLAT q1_9 q0_9 wb1_9 wb0_9 VDD VSS shel_colsense
xcolumnwire9 bl9 blb9 VSS shel_column_wires
xbldrv10 VDD VSS wb1_10 wb0_10 BLPRE SRCHEN WREN REF RDLAT bl10 blb10 VDD VSS shel_bldrv
xcolsense10 bl10 blb10 RDLAT q1_10 q0_10 wb1_10 wb0_10 VDD VSS shel_colsense
xcolumnwire10 bl10 blb10 VSS shel_column_wires
xbldrv11 VSS VDD wb1_11 wb0_11 BLPRE SRCHEN WREN REF RDLAT bl11 blb11 VDD VSS shel_bldrv
xcolsense11 bl11 blb11 RDLAT q1_11 q0_11 wb1_11 wb0_11 VDD VSS shel_colsense
xcolumnwire11 bl11 blb11 VSS shel_column_wires
xbldrv12 VDD VSS wb1_12 wb0_12 BLPRE SRCHEN WREN REF RDLAT bl12 blb12 VDD VSS shel_bldrv
xcolsense12 bl12 blb12 RDLAT q1_12 q0_12 wb1_12 wb0_12 VDD VSS shel_colsense
xcolumnwire12 bl12 blb12 VSS shel_column_wires
xbldrv13 VSS VDD wb1_13 wb0_13 BLPRE SRCHEN WREN REF RDLAT bl13 blb13 VDD VSS shel_bldrv
xcolsense13 bl13 blb13 RDLAT q1_13 q0_13 wb1_13 wb0_13 VDD VSS shel_colsense
xcolumnwire13 bl13 blb13 VSS shel_column_wires
xbldrv14 VDD VSS wb1_14 wb0_14 BLPRE SRCHEN WREN REF RDLAT bl14 blb14 VDD VSS shel_bldrv
xcolsense14 bl14 blb14 RDLAT q1_14 q0_14 wb1_14 wb0_14 VDD VSS shel_colsense
xcolumnwire14 bl14 blb14 VSS shel_column_wires
xbldrv15 VSS VDD wb1_15 wb0_15 BLPRE SRCHEN WREN REF RDLAT bl15 blb15 VDD VSS shel_bldrv
xcolsense15 bl15 blb15 RDLAT q1_15 q0_15 wb1_15 wb0_15 VDD VSS shel_colsense
xcolumnwire15 bl15 blb15 VSS shel_column_wires


.tran 0.1n 112n

.control
set num_threads=1
save v(CLK) v(SRCH) v(WR) v(RD) v(BLPRE) v(SRCHEN) v(WREN) v(REF) v(RDLAT) v(PRENG) v(EVALG) v(PRECHN) v(SAE) v(WLEN) v(RLEN) v(selq)
run
set wr_singlescale
set wr_vecnames
wrdata timing.txt v(CLK) v(SRCH) v(WR) v(RD) v(BLPRE) v(SRCHEN) v(WREN) v(REF) v(RDLAT) v(PRENG) v(EVALG) v(PRECHN) v(SAE) v(WLEN) v(RLEN) v(selq)
.endc
.end
