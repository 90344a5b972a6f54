shel retention: words of 0, 1 and X held without refresh, then searched with all-0 and all-1 keys

.include $ROOT/spice/shel_wires.sp
.include $ROOT/spice/shel_row.sp
.include $ROOT/benches/windows.sp
.include $ROOT/build/stim/retention.sp

vdd VDD 0 {vdd}
vss VSS 0 0

* words
xwldrv0 SEL0 WLEN VSS PRENG EVALG wl0 rl0 pren0 eval0 VDD VSS shel_wldrv
xrow0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 rl0 pren0
+ eval0 ml0 PRECHN SAE vref MATCH0 VDD VSS shel_row
xrowwires0 ml0 wl0 rl0 pren0 eval0 VSS shel_row_wires
xmatchload0 MATCH0 VSS VSS VDD VDD matchload0 sky130_fd_sc_hd__inv_1
xwldrv1 SEL1 WLEN VSS PRENG EVALG wl1 rl1 pren1 eval1 VDD VSS shel_wldrv
xrow1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl1 rl1 pren1
+ eval1 ml1 PRECHN SAE vref MATCH1 VDD VSS shel_row
xrowwires1 ml1 wl1 rl1 pren1 eval1 VSS shel_row_wires
xmatchload1 MATCH1 VSS VSS VDD VDD matchload1 sky130_fd_sc_hd__inv_1
xwldrv2 SEL2 WLEN VSS PRENG EVALG wl2 rl2 pren2 eval2 VDD VSS shel_wldrv
xrow2 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl2 rl2 pren2
+ eval2 ml2 PRECHN SAE vref MATCH2 VDD VSS shel_row
xrowwires2 ml2 wl2 rl2 pren2 eval2 VSS shel_row_wires
xmatchload2 MATCH2 VSS VSS VDD VDD matchload2 sky130_fd_sc_hd__inv_1

* columns 0 to 7 rest at the precharge level and 8 to 15 are held low between searches,
* the worst levels for a stored low and a stored high
xbldrv0 D1_0 D0_0 VSS VSS BLPREA SRCHEN WRENA VSS VSS bl0 blb0 VDD VSS shel_bldrv
xcolsense0 bl0 blb0 VSS q1_0 q0_0 wb1_0 wb0_0 VDD VSS shel_colsense
xcolumn0 bl0 blb0 VSS shel_column_wires
xbldrv1 D1_1 D0_1 VSS VSS BLPREA SRCHEN WRENA VSS VSS bl1 blb1 VDD VSS shel_bldrv
xcolsense1 bl1 blb1 VSS q1_1 q0_1 wb1_1 wb0_1 VDD VSS shel_colsense
xcolumn1 bl1 blb1 VSS shel_column_wires
xbldrv2 D1_2 D0_2 VSS VSS BLPREA SRCHEN WRENA VSS VSS bl2 blb2 VDD VSS shel_bldrv
xcolsense2 bl2 blb2 VSS q1_2 q0_2 wb1_2 wb0_2 VDD VSS shel_colsense
xcolumn2 bl2 blb2 VSS shel_column_wires
xbldrv3 D1_3 D0_3 VSS VSS BLPREA SRCHEN WRENA VSS VSS bl3 blb3 VDD VSS shel_bldrv
xcolsense3 bl3 blb3 VSS q1_3 q0_3 wb1_3 wb0_3 VDD VSS shel_colsense
xcolumn3 bl3 blb3 VSS shel_column_wires
xbldrv4 D1_4 D0_4 VSS VSS BLPREA SRCHEN WRENA VSS VSS bl4 blb4 VDD VSS shel_bldrv
xcolsense4 bl4 blb4 VSS q1_4 q0_4 wb1_4 wb0_4 VDD VSS shel_colsense
xcolumn4 bl4 blb4 VSS shel_column_wires
xbldrv5 D1_5 D0_5 VSS VSS BLPREA SRCHEN WRENA VSS VSS bl5 blb5 VDD VSS shel_bldrv
xcolsense5 bl5 blb5 VSS q1_5 q0_5 wb1_5 wb0_5 VDD VSS shel_colsense
xcolumn5 bl5 blb5 VSS shel_column_wires
xbldrv6 D1_6 D0_6 VSS VSS BLPREA SRCHEN WRENA VSS VSS bl6 blb6 VDD VSS shel_bldrv
xcolsense6 bl6 blb6 VSS q1_6 q0_6 wb1_6 wb0_6 VDD VSS shel_colsense
xcolumn6 bl6 blb6 VSS shel_column_wires
xbldrv7 D1_7 D0_7 VSS VSS BLPREA SRCHEN WRENA VSS VSS bl7 blb7 VDD VSS shel_bldrv
xcolsense7 bl7 blb7 VSS q1_7 q0_7 wb1_7 wb0_7 VDD VSS shel_colsense
xcolumn7 bl7 blb7 VSS shel_column_wires
xbldrv8 D1_8 D0_8 VSS VSS BLPREB SRCHEN WRENB VSS VSS bl8 blb8 VDD VSS shel_bldrv
xcolsense8 bl8 blb8 VSS q1_8 q0_8 wb1_8 wb0_8 VDD VSS shel_colsense
xcolumn8 bl8 blb8 VSS shel_column_wires
xbldrv9 D1_9 D0_9 VSS VSS BLPREB SRCHEN WRENB VSS VSS bl9 blb9 VDD VSS shel_bldrv
xcolsense9 bl9 blb9 VSS q1_9 q0_9 wb1_9 wb0_9 VDD VSS shel_colsense
xcolumn9 bl9 blb9 VSS shel_column_wires
xbldrv10 D1_10 D0_10 VSS VSS BLPREB SRCHEN WRENB VSS VSS bl10 blb10 VDD VSS shel_bldrv
xcolsense10 bl10 blb10 VSS q1_10 q0_10 wb1_10 wb0_10 VDD VSS shel_colsense
xcolumn10 bl10 blb10 VSS shel_column_wires
xbldrv11 D1_11 D0_11 VSS VSS BLPREB SRCHEN WRENB VSS VSS bl11 blb11 VDD VSS shel_bldrv
xcolsense11 bl11 blb11 VSS q1_11 q0_11 wb1_11 wb0_11 VDD VSS shel_colsense
xcolumn11 bl11 blb11 VSS shel_column_wires
xbldrv12 D1_12 D0_12 VSS VSS BLPREB SRCHEN WRENB VSS VSS bl12 blb12 VDD VSS shel_bldrv
xcolsense12 bl12 blb12 VSS q1_12 q0_12 wb1_12 wb0_12 VDD VSS shel_colsense
xcolumn12 bl12 blb12 VSS shel_column_wires
xbldrv13 D1_13 D0_13 VSS VSS BLPREB SRCHEN WRENB VSS VSS bl13 blb13 VDD VSS shel_bldrv
xcolsense13 bl13 blb13 VSS q1_13 q0_13 wb1_13 wb0_13 VDD VSS shel_colsense
xcolumn13 bl13 blb13 VSS shel_column_wires
xbldrv14 D1_14 D0_14 VSS VSS BLPREB SRCHEN WRENB VSS VSS bl14 blb14 VDD VSS shel_bldrv
xcolsense14 bl14 blb14 VSS q1_14 q0_14 wb1_14 wb0_14 VDD VSS shel_colsense
xcolumn14 bl14 blb14 VSS shel_column_wires
xbldrv15 D1_15 D0_15 VSS VSS BLPREB SRCHEN WRENB VSS VSS bl15 blb15 VDD VSS shel_bldrv
xcolsense15 bl15 blb15 VSS q1_15 q0_15 wb1_15 wb0_15 VDD VSS shel_colsense
xcolumn15 bl15 blb15 VSS shel_column_wires

xvref vref VDD VSS shel_vref

* the output is linearised on this step, and every sample time lies on it
.tran 10n {tstop}

.control
set num_threads=1
run
linearize
set wr_singlescale
set wr_vecnames
wrdata retention.txt all
.endc
.end
