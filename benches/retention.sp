shel retention: words of 0, 1 and X held without refresh, then searched with all-0 and all-1 keys

.include $ROOT/spice/shel_wires.sp
.include $ROOT/build/stim/retention.sp

vdd VDD 0 {vdd}
vss VSS 0 0

xtiming CLK SRCH WR RD clki BLPRE DIS DRV HOLD WBEN WBENN RDLAT PRE EVALG PRECHN SAE WLEN RLEN VDD VSS shel_timing
xglobal PRE EVALG WLEN RLEN BLPRE DIS DRV HOLD WBEN WBENN RDLAT PRECHN SAE clki VSS shel_global_wires

* words, then 13 pairs on columns 0 and 1 written with the X word, so that a stored low of
* the all-0 word is written and held beside 14 X cells
xwldrv0 SEL0 WLEN RLEN PRE wl0 rl0 pren0 VDD VSS shel_wldrv
xrow0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 rl0 pren0 EVALG ml0 PRECHN SAE vref MATCH0 VDD VSS shel_row
xmatchload0 MATCH0 VSS VSS VDD VDD matchload0 sky130_fd_sc_hd__inv_1
xwldrv1 SEL1 WLEN RLEN PRE wl1 rl1 pren1 VDD VSS shel_wldrv
xrow1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl1 rl1 pren1 EVALG ml1 PRECHN SAE vref MATCH1 VDD VSS shel_row
xmatchload1 MATCH1 VSS VSS VDD VDD matchload1 sky130_fd_sc_hd__inv_1
xwldrv2 SEL2 WLEN RLEN PRE wl2 rl2 pren2 VDD VSS shel_wldrv
xrow2 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl2 rl2 pren2 EVALG ml2 PRECHN SAE vref MATCH2 VDD VSS shel_row
xmatchload2 MATCH2 VSS VSS VDD VDD matchload2 sky130_fd_sc_hd__inv_1
xevalrest0 EVALG VSS shel_eval_rest
xevalrest1 EVALG VSS shel_eval_rest
xevalrest2 EVALG VSS shel_eval_rest
xevalrest3 EVALG VSS shel_eval_rest
xevalrest4 EVALG VSS shel_eval_rest
xevalrest5 EVALG VSS shel_eval_rest
xevalrest6 EVALG VSS shel_eval_rest
xevalrest7 EVALG VSS shel_eval_rest
xevalrest8 EVALG VSS shel_eval_rest
xevalrest9 EVALG VSS shel_eval_rest
xevalrest10 EVALG VSS shel_eval_rest
xevalrest11 EVALG VSS shel_eval_rest
xevalrest12 EVALG VSS shel_eval_rest
xwldrvl SEL2 WLEN RLEN PRE wll rll prenl VDD VSS shel_wldrv
xload0 bl0 blb0 bl1 blb1 wll rll prenl EVALG VDD VDD VSS shel_pair
xload1 bl0 blb0 bl1 blb1 wll rll prenl EVALG VDD VDD VSS shel_pair
xload2 bl0 blb0 bl1 blb1 wll rll prenl EVALG VDD VDD VSS shel_pair
xload3 bl0 blb0 bl1 blb1 wll rll prenl EVALG VDD VDD VSS shel_pair
xload4 bl0 blb0 bl1 blb1 wll rll prenl EVALG VDD VDD VSS shel_pair
xload5 bl0 blb0 bl1 blb1 wll rll prenl EVALG VDD VDD VSS shel_pair
xload6 bl0 blb0 bl1 blb1 wll rll prenl EVALG VDD VDD VSS shel_pair
xload7 bl0 blb0 bl1 blb1 wll rll prenl EVALG VDD VDD VSS shel_pair
xload8 bl0 blb0 bl1 blb1 wll rll prenl EVALG VDD VDD VSS shel_pair
xload9 bl0 blb0 bl1 blb1 wll rll prenl EVALG VDD VDD VSS shel_pair
xload10 bl0 blb0 bl1 blb1 wll rll prenl EVALG VDD VDD VSS shel_pair
xload11 bl0 blb0 bl1 blb1 wll rll prenl EVALG VDD VDD VSS shel_pair
xload12 bl0 blb0 bl1 blb1 wll rll prenl EVALG VDD VDD VSS shel_pair

* columns 0 to 7 rest at the precharge level between searches, and 8 to 15 are held low,
* the worst levels for a stored low and for a stored high; the second group's enables copy
* the timing block's own edges outside the holds, since a gate's delay would cut the line
* precharge of a write
bblpreb BLPREB 0 v = v(BLPRE) * (1 - v(REST) / {vdd})
bdisb DISB 0 v = max(v(DIS), v(REST))
xdn1_0 D1_0 VSS VSS VDD VDD D1N_0 sky130_fd_sc_hd__inv_1
xdn0_0 D0_0 VSS VSS VDD VDD D0N_0 sky130_fd_sc_hd__inv_1
xbldrv0 D1_0 D1N_0 D0_0 D0N_0 wb1n_0 wb0n_0 BLPRE DIS DRV HOLD WBEN WBENN bl0 blb0 VDD VSS shel_bldrv
xcolsense0 bl0 blb0 BLPRE DIS RDLAT q1_0 q0_0 wb1n_0 wb0n_0 VDD VSS shel_colsense
xcolumn0 bl0 blb0 VSS shel_column_wires
xsegments0 bl0 blb0 VSS shel_column_segments words=13
xdn1_1 D1_1 VSS VSS VDD VDD D1N_1 sky130_fd_sc_hd__inv_1
xdn0_1 D0_1 VSS VSS VDD VDD D0N_1 sky130_fd_sc_hd__inv_1
xbldrv1 D1_1 D1N_1 D0_1 D0N_1 wb1n_1 wb0n_1 BLPRE DIS DRV HOLD WBEN WBENN bl1 blb1 VDD VSS shel_bldrv
xcolsense1 bl1 blb1 BLPRE DIS RDLAT q1_1 q0_1 wb1n_1 wb0n_1 VDD VSS shel_colsense
xcolumn1 bl1 blb1 VSS shel_column_wires
xsegments1 bl1 blb1 VSS shel_column_segments words=13
xdn1_2 D1_2 VSS VSS VDD VDD D1N_2 sky130_fd_sc_hd__inv_1
xdn0_2 D0_2 VSS VSS VDD VDD D0N_2 sky130_fd_sc_hd__inv_1
xbldrv2 D1_2 D1N_2 D0_2 D0N_2 wb1n_2 wb0n_2 BLPRE DIS DRV HOLD WBEN WBENN bl2 blb2 VDD VSS shel_bldrv
xcolsense2 bl2 blb2 BLPRE DIS RDLAT q1_2 q0_2 wb1n_2 wb0n_2 VDD VSS shel_colsense
xcolumn2 bl2 blb2 VSS shel_column_wires
xsegments2 bl2 blb2 VSS shel_column_segments words=13
xdn1_3 D1_3 VSS VSS VDD VDD D1N_3 sky130_fd_sc_hd__inv_1
xdn0_3 D0_3 VSS VSS VDD VDD D0N_3 sky130_fd_sc_hd__inv_1
xbldrv3 D1_3 D1N_3 D0_3 D0N_3 wb1n_3 wb0n_3 BLPRE DIS DRV HOLD WBEN WBENN bl3 blb3 VDD VSS shel_bldrv
xcolsense3 bl3 blb3 BLPRE DIS RDLAT q1_3 q0_3 wb1n_3 wb0n_3 VDD VSS shel_colsense
xcolumn3 bl3 blb3 VSS shel_column_wires
xsegments3 bl3 blb3 VSS shel_column_segments words=13
xdn1_4 D1_4 VSS VSS VDD VDD D1N_4 sky130_fd_sc_hd__inv_1
xdn0_4 D0_4 VSS VSS VDD VDD D0N_4 sky130_fd_sc_hd__inv_1
xbldrv4 D1_4 D1N_4 D0_4 D0N_4 wb1n_4 wb0n_4 BLPRE DIS DRV HOLD WBEN WBENN bl4 blb4 VDD VSS shel_bldrv
xcolsense4 bl4 blb4 BLPRE DIS RDLAT q1_4 q0_4 wb1n_4 wb0n_4 VDD VSS shel_colsense
xcolumn4 bl4 blb4 VSS shel_column_wires
xsegments4 bl4 blb4 VSS shel_column_segments words=13
xdn1_5 D1_5 VSS VSS VDD VDD D1N_5 sky130_fd_sc_hd__inv_1
xdn0_5 D0_5 VSS VSS VDD VDD D0N_5 sky130_fd_sc_hd__inv_1
xbldrv5 D1_5 D1N_5 D0_5 D0N_5 wb1n_5 wb0n_5 BLPRE DIS DRV HOLD WBEN WBENN bl5 blb5 VDD VSS shel_bldrv
xcolsense5 bl5 blb5 BLPRE DIS RDLAT q1_5 q0_5 wb1n_5 wb0n_5 VDD VSS shel_colsense
xcolumn5 bl5 blb5 VSS shel_column_wires
xsegments5 bl5 blb5 VSS shel_column_segments words=13
xdn1_6 D1_6 VSS VSS VDD VDD D1N_6 sky130_fd_sc_hd__inv_1
xdn0_6 D0_6 VSS VSS VDD VDD D0N_6 sky130_fd_sc_hd__inv_1
xbldrv6 D1_6 D1N_6 D0_6 D0N_6 wb1n_6 wb0n_6 BLPRE DIS DRV HOLD WBEN WBENN bl6 blb6 VDD VSS shel_bldrv
xcolsense6 bl6 blb6 BLPRE DIS RDLAT q1_6 q0_6 wb1n_6 wb0n_6 VDD VSS shel_colsense
xcolumn6 bl6 blb6 VSS shel_column_wires
xsegments6 bl6 blb6 VSS shel_column_segments words=13
xdn1_7 D1_7 VSS VSS VDD VDD D1N_7 sky130_fd_sc_hd__inv_1
xdn0_7 D0_7 VSS VSS VDD VDD D0N_7 sky130_fd_sc_hd__inv_1
xbldrv7 D1_7 D1N_7 D0_7 D0N_7 wb1n_7 wb0n_7 BLPRE DIS DRV HOLD WBEN WBENN bl7 blb7 VDD VSS shel_bldrv
xcolsense7 bl7 blb7 BLPRE DIS RDLAT q1_7 q0_7 wb1n_7 wb0n_7 VDD VSS shel_colsense
xcolumn7 bl7 blb7 VSS shel_column_wires
xsegments7 bl7 blb7 VSS shel_column_segments words=13
xdn1_8 D1_8 VSS VSS VDD VDD D1N_8 sky130_fd_sc_hd__inv_1
xdn0_8 D0_8 VSS VSS VDD VDD D0N_8 sky130_fd_sc_hd__inv_1
xbldrv8 D1_8 D1N_8 D0_8 D0N_8 wb1n_8 wb0n_8 BLPREB DISB DRV HOLD WBEN WBENN bl8 blb8 VDD VSS shel_bldrv
xcolsense8 bl8 blb8 BLPREB DISB RDLAT q1_8 q0_8 wb1n_8 wb0n_8 VDD VSS shel_colsense
xcolumn8 bl8 blb8 VSS shel_column_wires
xsegments8 bl8 blb8 VSS shel_column_segments words=13
xdn1_9 D1_9 VSS VSS VDD VDD D1N_9 sky130_fd_sc_hd__inv_1
xdn0_9 D0_9 VSS VSS VDD VDD D0N_9 sky130_fd_sc_hd__inv_1
xbldrv9 D1_9 D1N_9 D0_9 D0N_9 wb1n_9 wb0n_9 BLPREB DISB DRV HOLD WBEN WBENN bl9 blb9 VDD VSS shel_bldrv
xcolsense9 bl9 blb9 BLPREB DISB RDLAT q1_9 q0_9 wb1n_9 wb0n_9 VDD VSS shel_colsense
xcolumn9 bl9 blb9 VSS shel_column_wires
xsegments9 bl9 blb9 VSS shel_column_segments words=13
xdn1_10 D1_10 VSS VSS VDD VDD D1N_10 sky130_fd_sc_hd__inv_1
xdn0_10 D0_10 VSS VSS VDD VDD D0N_10 sky130_fd_sc_hd__inv_1
xbldrv10 D1_10 D1N_10 D0_10 D0N_10 wb1n_10 wb0n_10 BLPREB DISB DRV HOLD WBEN WBENN bl10 blb10 VDD VSS shel_bldrv
xcolsense10 bl10 blb10 BLPREB DISB RDLAT q1_10 q0_10 wb1n_10 wb0n_10 VDD VSS shel_colsense
xcolumn10 bl10 blb10 VSS shel_column_wires
xsegments10 bl10 blb10 VSS shel_column_segments words=13
xdn1_11 D1_11 VSS VSS VDD VDD D1N_11 sky130_fd_sc_hd__inv_1
xdn0_11 D0_11 VSS VSS VDD VDD D0N_11 sky130_fd_sc_hd__inv_1
xbldrv11 D1_11 D1N_11 D0_11 D0N_11 wb1n_11 wb0n_11 BLPREB DISB DRV HOLD WBEN WBENN bl11 blb11 VDD VSS shel_bldrv
xcolsense11 bl11 blb11 BLPREB DISB RDLAT q1_11 q0_11 wb1n_11 wb0n_11 VDD VSS shel_colsense
xcolumn11 bl11 blb11 VSS shel_column_wires
xsegments11 bl11 blb11 VSS shel_column_segments words=13
xdn1_12 D1_12 VSS VSS VDD VDD D1N_12 sky130_fd_sc_hd__inv_1
xdn0_12 D0_12 VSS VSS VDD VDD D0N_12 sky130_fd_sc_hd__inv_1
xbldrv12 D1_12 D1N_12 D0_12 D0N_12 wb1n_12 wb0n_12 BLPREB DISB DRV HOLD WBEN WBENN bl12 blb12 VDD VSS shel_bldrv
xcolsense12 bl12 blb12 BLPREB DISB RDLAT q1_12 q0_12 wb1n_12 wb0n_12 VDD VSS shel_colsense
xcolumn12 bl12 blb12 VSS shel_column_wires
xsegments12 bl12 blb12 VSS shel_column_segments words=13
xdn1_13 D1_13 VSS VSS VDD VDD D1N_13 sky130_fd_sc_hd__inv_1
xdn0_13 D0_13 VSS VSS VDD VDD D0N_13 sky130_fd_sc_hd__inv_1
xbldrv13 D1_13 D1N_13 D0_13 D0N_13 wb1n_13 wb0n_13 BLPREB DISB DRV HOLD WBEN WBENN bl13 blb13 VDD VSS shel_bldrv
xcolsense13 bl13 blb13 BLPREB DISB RDLAT q1_13 q0_13 wb1n_13 wb0n_13 VDD VSS shel_colsense
xcolumn13 bl13 blb13 VSS shel_column_wires
xsegments13 bl13 blb13 VSS shel_column_segments words=13
xdn1_14 D1_14 VSS VSS VDD VDD D1N_14 sky130_fd_sc_hd__inv_1
xdn0_14 D0_14 VSS VSS VDD VDD D0N_14 sky130_fd_sc_hd__inv_1
xbldrv14 D1_14 D1N_14 D0_14 D0N_14 wb1n_14 wb0n_14 BLPREB DISB DRV HOLD WBEN WBENN bl14 blb14 VDD VSS shel_bldrv
xcolsense14 bl14 blb14 BLPREB DISB RDLAT q1_14 q0_14 wb1n_14 wb0n_14 VDD VSS shel_colsense
xcolumn14 bl14 blb14 VSS shel_column_wires
xsegments14 bl14 blb14 VSS shel_column_segments words=13
xdn1_15 D1_15 VSS VSS VDD VDD D1N_15 sky130_fd_sc_hd__inv_1
xdn0_15 D0_15 VSS VSS VDD VDD D0N_15 sky130_fd_sc_hd__inv_1
xbldrv15 D1_15 D1N_15 D0_15 D0N_15 wb1n_15 wb0n_15 BLPREB DISB DRV HOLD WBEN WBENN bl15 blb15 VDD VSS shel_bldrv
xcolsense15 bl15 blb15 BLPREB DISB RDLAT q1_15 q0_15 wb1n_15 wb0n_15 VDD VSS shel_colsense
xcolumn15 bl15 blb15 VSS shel_column_wires
xsegments15 bl15 blb15 VSS shel_column_segments words=13

xvref vref VDD VSS shel_vref

* long steps while the words hold; the generated pacer keeps them at 0.2 ns or less through
* every clocked cycle
.tran 0.05n {tstop} 0 10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata retention.txt all
.endc
.end
