shel read: weakest stored high written beside 15 X words, then read after a write of X

.include $ROOT/spice/shel_wires.sp

vdd VDD 0 {vdd}
vss VSS 0 0

* write-back pulse length at the corner, the shortest at low supply
.param wbpulse = {vdd < 1.7 ? 3.5n : 7n}
.include $ROOT/benches/windows.sp

* global enables
vBLPRE_n BLPRE_n 0 PWL(0 0 0.3n 0 0.4n {vdd} 30.5n {vdd} 30.6n 0 31n 0 31.1n {vdd} 49.1n {vdd} 49.2n 0 50.2n 0 50.3n {vdd} 60.5n {vdd} 60.6n 0 61n 0 61.1n {vdd} {61.2n+rdwindow} {vdd} {61.3n+rdwindow} 0)
xBLPRE BLPRE_n VSS VSS VDD VDD BLPRE sky130_fd_sc_hd__inv_2
vWREN_n WREN_n 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0 10.2n 0 10.3n {vdd} 10.5n {vdd} 10.6n 0 20.2n 0 20.3n {vdd} 20.5n {vdd} 20.6n 0 30.2n 0 30.3n {vdd} 50.5n {vdd} 50.6n 0 60.2n 0 60.3n {vdd})
xWREN WREN_n VSS VSS VDD VDD WREN sky130_fd_sc_hd__inv_2
vWLEN_n WLEN_n 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 10.2n 0 10.3n {vdd} {13.2n} {vdd} {13.2n+0.1n} 0 {13.2n+wbpulse} 0 {13.2n+wbpulse+0.1n} {vdd} 21n {vdd} 21.1n 0 30.2n 0 30.3n {vdd} 51n {vdd} 51.1n 0 60.2n 0 60.3n {vdd})
xWLEN WLEN_n VSS VSS VDD VDD WLEN sky130_fd_sc_hd__inv_2
* the first read holds the read line for the crossing times, the second is timed
vRLEN_n RLEN_n 0 PWL(0 {vdd} 31n {vdd} 31.1n 0 49n 0 49.1n {vdd} 61n {vdd} 61.1n 0 {61n+rdwindow} 0 {61.1n+rdwindow} {vdd})
xRLEN RLEN_n VSS VSS VDD VDD RLEN sky130_fd_sc_hd__inv_2
vRDLAT_n RDLAT_n 0 PWL(0 {vdd} 31n {vdd} 31.1n 0 49n 0 49.1n {vdd} 61n {vdd} 61.1n 0 {61n+rdwindow} 0 {61.1n+rdwindow} {vdd})
xRDLAT RDLAT_n VSS VSS VDD VDD RDLAT sky130_fd_sc_hd__inv_2
vSRCHEN_n SRCHEN_n 0 {vdd}
xSRCHEN SRCHEN_n VSS VSS VDD VDD SRCHEN sky130_fd_sc_hd__inv_2
vREF_n REF_n 0 {vdd}
xREF REF_n VSS VSS VDD VDD REF sky130_fd_sc_hd__inv_2
vEVALG_n EVALG_n 0 {vdd}
xEVALG EVALG_n VSS VSS VDD VDD EVALG sky130_fd_sc_hd__inv_2
vPRENG_n PRENG_n 0 0
xPRENG PRENG_n VSS VSS VDD VDD PRENG sky130_fd_sc_hd__inv_2
xglobal PRENG EVALG WLEN RLEN BLPRE SRCHEN WREN REF RDLAT VSS VSS VSS shel_global_wires

* words: X into 1 to 15, the weak high into 0, X into 1, read 0, X into 1, read 0
vsel0_n sel0_n 0 PWL(0 {vdd} 10.3n {vdd} 10.4n 0 20.3n 0 20.4n {vdd} 30.3n {vdd} 30.4n 0 50.3n 0 50.4n {vdd} 60.3n {vdd} 60.4n 0 70n 0 70.1n {vdd})
xsel0 sel0_n VSS VSS VDD VDD sel0 sky130_fd_sc_hd__inv_2
xsel0wire sel0 VSS shel_bit_wire
vsel1_n sel1_n 0 PWL(0 0 10.3n 0 10.4n {vdd} 20.3n {vdd} 20.4n 0 30.3n 0 30.4n {vdd} 50.3n {vdd} 50.4n 0 60.3n 0 60.4n {vdd})
xsel1 sel1_n VSS VSS VDD VDD sel1 sky130_fd_sc_hd__inv_2
xsel1wire sel1 VSS shel_bit_wire
vsel2_n sel2_n 0 PWL(0 0 10.3n 0 10.4n {vdd})
xsel2 sel2_n VSS VSS VDD VDD sel2 sky130_fd_sc_hd__inv_2
xsel2wire sel2 VSS shel_bit_wire
vsel3_n sel3_n 0 PWL(0 0 10.3n 0 10.4n {vdd})
xsel3 sel3_n VSS VSS VDD VDD sel3 sky130_fd_sc_hd__inv_2
xsel3wire sel3 VSS shel_bit_wire
vsel4_n sel4_n 0 PWL(0 0 10.3n 0 10.4n {vdd})
xsel4 sel4_n VSS VSS VDD VDD sel4 sky130_fd_sc_hd__inv_2
xsel4wire sel4 VSS shel_bit_wire
vsel5_n sel5_n 0 PWL(0 0 10.3n 0 10.4n {vdd})
xsel5 sel5_n VSS VSS VDD VDD sel5 sky130_fd_sc_hd__inv_2
xsel5wire sel5 VSS shel_bit_wire
vsel6_n sel6_n 0 PWL(0 0 10.3n 0 10.4n {vdd})
xsel6 sel6_n VSS VSS VDD VDD sel6 sky130_fd_sc_hd__inv_2
xsel6wire sel6 VSS shel_bit_wire
vsel7_n sel7_n 0 PWL(0 0 10.3n 0 10.4n {vdd})
xsel7 sel7_n VSS VSS VDD VDD sel7 sky130_fd_sc_hd__inv_2
xsel7wire sel7 VSS shel_bit_wire
vsel8_n sel8_n 0 PWL(0 0 10.3n 0 10.4n {vdd})
xsel8 sel8_n VSS VSS VDD VDD sel8 sky130_fd_sc_hd__inv_2
xsel8wire sel8 VSS shel_bit_wire
vsel9_n sel9_n 0 PWL(0 0 10.3n 0 10.4n {vdd})
xsel9 sel9_n VSS VSS VDD VDD sel9 sky130_fd_sc_hd__inv_2
xsel9wire sel9 VSS shel_bit_wire
vsel10_n sel10_n 0 PWL(0 0 10.3n 0 10.4n {vdd})
xsel10 sel10_n VSS VSS VDD VDD sel10 sky130_fd_sc_hd__inv_2
xsel10wire sel10 VSS shel_bit_wire
vsel11_n sel11_n 0 PWL(0 0 10.3n 0 10.4n {vdd})
xsel11 sel11_n VSS VSS VDD VDD sel11 sky130_fd_sc_hd__inv_2
xsel11wire sel11 VSS shel_bit_wire
vsel12_n sel12_n 0 PWL(0 0 10.3n 0 10.4n {vdd})
xsel12 sel12_n VSS VSS VDD VDD sel12 sky130_fd_sc_hd__inv_2
xsel12wire sel12 VSS shel_bit_wire
vsel13_n sel13_n 0 PWL(0 0 10.3n 0 10.4n {vdd})
xsel13 sel13_n VSS VSS VDD VDD sel13 sky130_fd_sc_hd__inv_2
xsel13wire sel13 VSS shel_bit_wire
vsel14_n sel14_n 0 PWL(0 0 10.3n 0 10.4n {vdd})
xsel14 sel14_n VSS VSS VDD VDD sel14 sky130_fd_sc_hd__inv_2
xsel14wire sel14 VSS shel_bit_wire
vsel15_n sel15_n 0 PWL(0 0 10.3n 0 10.4n {vdd})
xsel15 sel15_n VSS VSS VDD VDD sel15 sky130_fd_sc_hd__inv_2
xsel15wire sel15 VSS shel_bit_wire

* data: X, except 0 in column 0 and 1 in column 1 for word 0
vd1_0_n d1_0_n 0 0
xd1_0 d1_0_n VSS VSS VDD VDD d1_0 sky130_fd_sc_hd__inv_2
vd0_0_n d0_0_n 0 PWL(0 0 10.3n 0 10.4n {vdd} 20.3n {vdd} 20.4n 0 70n 0 70.1n {vdd})
xd0_0 d0_0_n VSS VSS VDD VDD d0_0 sky130_fd_sc_hd__inv_2
vd1_1_n d1_1_n 0 PWL(0 0 10.3n 0 10.4n {vdd} 20.3n {vdd} 20.4n 0 70n 0 70.1n {vdd})
xd1_1 d1_1_n VSS VSS VDD VDD d1_1 sky130_fd_sc_hd__inv_2
vd0_1_n d0_1_n 0 0
xd0_1 d0_1_n VSS VSS VDD VDD d0_1 sky130_fd_sc_hd__inv_2
xd1_0wire d1_0 VSS shel_bit_wire
xd0_0wire d0_0 VSS shel_bit_wire
xd1_1wire d1_1 VSS shel_bit_wire
xd0_1wire d0_1 VSS shel_bit_wire

* one column pair of 16 words, match lines resting at the supply
xwldrv0 sel0 WLEN RLEN PRENG EVALG wl0 rl0 pren0 eval0 VDD VSS shel_wldrv
xword0 bl0 blb0 bl1 blb1 wl0 rl0 pren0 eval0 VDD VDD VSS shel_pair
xrowwires0 VDD wl0 rl0 pren0 eval0 VSS shel_row_wires
xwldrv1 sel1 WLEN RLEN PRENG EVALG wl1 rl1 pren1 eval1 VDD VSS shel_wldrv
xword1 bl0 blb0 bl1 blb1 wl1 rl1 pren1 eval1 VDD VDD VSS shel_pair
xrowwires1 VDD wl1 rl1 pren1 eval1 VSS shel_row_wires
xwldrv2 sel2 WLEN RLEN PRENG EVALG wl2 rl2 pren2 eval2 VDD VSS shel_wldrv
xword2 bl0 blb0 bl1 blb1 wl2 rl2 pren2 eval2 VDD VDD VSS shel_pair
xrowwires2 VDD wl2 rl2 pren2 eval2 VSS shel_row_wires
xwldrv3 sel3 WLEN RLEN PRENG EVALG wl3 rl3 pren3 eval3 VDD VSS shel_wldrv
xword3 bl0 blb0 bl1 blb1 wl3 rl3 pren3 eval3 VDD VDD VSS shel_pair
xrowwires3 VDD wl3 rl3 pren3 eval3 VSS shel_row_wires
xwldrv4 sel4 WLEN RLEN PRENG EVALG wl4 rl4 pren4 eval4 VDD VSS shel_wldrv
xword4 bl0 blb0 bl1 blb1 wl4 rl4 pren4 eval4 VDD VDD VSS shel_pair
xrowwires4 VDD wl4 rl4 pren4 eval4 VSS shel_row_wires
xwldrv5 sel5 WLEN RLEN PRENG EVALG wl5 rl5 pren5 eval5 VDD VSS shel_wldrv
xword5 bl0 blb0 bl1 blb1 wl5 rl5 pren5 eval5 VDD VDD VSS shel_pair
xrowwires5 VDD wl5 rl5 pren5 eval5 VSS shel_row_wires
xwldrv6 sel6 WLEN RLEN PRENG EVALG wl6 rl6 pren6 eval6 VDD VSS shel_wldrv
xword6 bl0 blb0 bl1 blb1 wl6 rl6 pren6 eval6 VDD VDD VSS shel_pair
xrowwires6 VDD wl6 rl6 pren6 eval6 VSS shel_row_wires
xwldrv7 sel7 WLEN RLEN PRENG EVALG wl7 rl7 pren7 eval7 VDD VSS shel_wldrv
xword7 bl0 blb0 bl1 blb1 wl7 rl7 pren7 eval7 VDD VDD VSS shel_pair
xrowwires7 VDD wl7 rl7 pren7 eval7 VSS shel_row_wires
xwldrv8 sel8 WLEN RLEN PRENG EVALG wl8 rl8 pren8 eval8 VDD VSS shel_wldrv
xword8 bl0 blb0 bl1 blb1 wl8 rl8 pren8 eval8 VDD VDD VSS shel_pair
xrowwires8 VDD wl8 rl8 pren8 eval8 VSS shel_row_wires
xwldrv9 sel9 WLEN RLEN PRENG EVALG wl9 rl9 pren9 eval9 VDD VSS shel_wldrv
xword9 bl0 blb0 bl1 blb1 wl9 rl9 pren9 eval9 VDD VDD VSS shel_pair
xrowwires9 VDD wl9 rl9 pren9 eval9 VSS shel_row_wires
xwldrv10 sel10 WLEN RLEN PRENG EVALG wl10 rl10 pren10 eval10 VDD VSS shel_wldrv
xword10 bl0 blb0 bl1 blb1 wl10 rl10 pren10 eval10 VDD VDD VSS shel_pair
xrowwires10 VDD wl10 rl10 pren10 eval10 VSS shel_row_wires
xwldrv11 sel11 WLEN RLEN PRENG EVALG wl11 rl11 pren11 eval11 VDD VSS shel_wldrv
xword11 bl0 blb0 bl1 blb1 wl11 rl11 pren11 eval11 VDD VDD VSS shel_pair
xrowwires11 VDD wl11 rl11 pren11 eval11 VSS shel_row_wires
xwldrv12 sel12 WLEN RLEN PRENG EVALG wl12 rl12 pren12 eval12 VDD VSS shel_wldrv
xword12 bl0 blb0 bl1 blb1 wl12 rl12 pren12 eval12 VDD VDD VSS shel_pair
xrowwires12 VDD wl12 rl12 pren12 eval12 VSS shel_row_wires
xwldrv13 sel13 WLEN RLEN PRENG EVALG wl13 rl13 pren13 eval13 VDD VSS shel_wldrv
xword13 bl0 blb0 bl1 blb1 wl13 rl13 pren13 eval13 VDD VDD VSS shel_pair
xrowwires13 VDD wl13 rl13 pren13 eval13 VSS shel_row_wires
xwldrv14 sel14 WLEN RLEN PRENG EVALG wl14 rl14 pren14 eval14 VDD VSS shel_wldrv
xword14 bl0 blb0 bl1 blb1 wl14 rl14 pren14 eval14 VDD VDD VSS shel_pair
xrowwires14 VDD wl14 rl14 pren14 eval14 VSS shel_row_wires
xwldrv15 sel15 WLEN RLEN PRENG EVALG wl15 rl15 pren15 eval15 VDD VSS shel_wldrv
xword15 bl0 blb0 bl1 blb1 wl15 rl15 pren15 eval15 VDD VDD VSS shel_pair
xrowwires15 VDD wl15 rl15 pren15 eval15 VSS shel_row_wires

xbldrv0 d1_0 d0_0 wb1_0 wb0_0 BLPRE SRCHEN WREN REF RDLAT bl0 blb0 VDD VSS shel_bldrv
xcolsense0 bl0 blb0 RDLAT q1_0 q0_0 wb1_0 wb0_0 VDD VSS shel_colsense
xcolumn0 bl0 blb0 VSS shel_column_wires
xq1_0load q1_0 VSS VSS VDD VDD q1_0_load sky130_fd_sc_hd__inv_1
xq0_0load q0_0 VSS VSS VDD VDD q0_0_load sky130_fd_sc_hd__inv_1
xbldrv1 d1_1 d0_1 wb1_1 wb0_1 BLPRE SRCHEN WREN REF RDLAT bl1 blb1 VDD VSS shel_bldrv
xcolsense1 bl1 blb1 RDLAT q1_1 q0_1 wb1_1 wb0_1 VDD VSS shel_colsense
xcolumn1 bl1 blb1 VSS shel_column_wires
xq1_1load q1_1 VSS VSS VDD VDD q1_1_load sky130_fd_sc_hd__inv_1
xq0_1load q0_1 VSS VSS VDD VDD q0_1_load sky130_fd_sc_hd__inv_1

* trip of the column inverter, from a replica fed by a slow ramp
vramp ramp 0 PWL(0 {vdd} 60n 0)
xtrip ramp ramp VDD trip_q1 trip_q0 trip_wb1 trip_wb0 VDD VSS shel_colsense

.tran 50p 67n

.control
set num_threads=1
save v(bl0) v(blb0) v(bl1) v(blb1) v(rl0) v(wl0) v(RDLAT) v(q1_0) v(q0_0) v(q1_1) v(q0_1)
+ v(ramp) v(xtrip.s1) v(xword0.sb1_0) v(xword0.sb0_1)
run
set wr_singlescale
set wr_vecnames
wrdata read.txt v(bl0) v(blb0) v(bl1) v(blb1) v(rl0) v(wl0) v(RDLAT) v(q1_0) v(q0_0) v(q1_1)
+ v(q0_1) v(ramp) v(xtrip.s1) v(xword0.sb1_0) v(xword0.sb0_1)
.endc
.end
