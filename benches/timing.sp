shel timing: the timing block and registers under their real loads through every cycle order

.include $ROOT/spice/shel_wires.sp
.include $ROOT/spice/shel_row.sp

vdd VDD 0 {vdd}
vss VSS 0 0

xtiming CLK SRCH WR RD CLKI BLPRE DIS DRV HOLD WBEN WBENN RDLAT PRE EVALG PRECHN SAE WLEN RLEN VDD VSS
+ shel_timing
xglobal PRE EVALG WLEN RLEN BLPRE DIS DRV HOLD WBEN WBENN RDLAT PRECHN SAE CLKI VSS shel_global_wires

* estimated gate loads of the column blocks, at 1.8 fF per um of gate width, until they are drawn
cest_blpre BLPRE 0 589f
cest_dis   DIS   0 346f
cest_drv   DRV   0 230f
cest_hold  HOLD  0 230f
cest_wben  WBEN  0 346f
cest_wbenn WBENN 0 346f
cest_rdlat RDLAT 0 164f
* te gates of the 15 rows without cells (120 of 1/0.15 um), and 7 fF a row of evaluate wire
* beyond the row wire, 23 fF a row in all
cest_te    EVALG 0 216f
cest_eval  EVALG 0 112f

* clock and requests, 17 cycles of 10 ns in the order NWSFRWRSSWFSNRSRN
vclk clock_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
* three drivers on clk so that its delay tracks the lightly loaded pin drivers at every corner
xclock0 clock_source VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_16
xclock1 clock_source VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_16
xclock2 clock_source VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_16
xsrch srch_in VSS VSS VDD VDD SRCH sky130_fd_sc_hd__clkbuf_16
vsrch srch_in 0 pwl(
+ 0n {vdd} 1.6n {vdd} 1.7n 0 2.3n 0 2.4n {vdd} 11.6n {vdd} 11.7n 0 12.3n 0 12.4n {vdd}
+ 22.3n {vdd} 22.4n 0 32.3n 0 32.4n {vdd} 41.6n {vdd} 41.7n 0 42.3n 0 42.4n {vdd} 51.6n {vdd}
+ 51.7n 0 52.3n 0 52.4n {vdd} 61.6n {vdd} 61.7n 0 62.3n 0 62.4n {vdd} 72.3n {vdd} 72.4n 0
+ 81.6n 0 81.7n {vdd} 82.3n {vdd} 82.4n 0 92.3n 0 92.4n {vdd} 101.6n {vdd} 101.7n 0 102.3n 0
+ 102.4n {vdd} 112.3n {vdd} 112.4n 0 122.3n 0 122.4n {vdd} 131.6n {vdd} 131.7n 0 132.3n 0
+ 132.4n {vdd} 142.3n {vdd} 142.4n 0 152.3n 0 152.4n {vdd} 161.6n {vdd} 161.7n 0 162.3n 0
+ 162.4n {vdd})
xwr wr_in VSS VSS VDD VDD WR sky130_fd_sc_hd__clkbuf_16
vwr wr_in 0 pwl(
+ 0n {vdd} 1.6n {vdd} 1.7n 0 2.3n 0 2.4n {vdd} 12.3n {vdd} 12.4n 0 22.3n 0 22.4n {vdd}
+ 32.3n {vdd} 32.4n 0 42.3n 0 42.4n {vdd} 52.3n {vdd} 52.4n 0 62.3n 0 62.4n {vdd} 71.6n {vdd}
+ 71.7n 0 72.3n 0 72.4n {vdd} 81.6n {vdd} 81.7n 0 82.3n 0 82.4n {vdd} 92.3n {vdd} 92.4n 0
+ 101.6n 0 101.7n {vdd} 102.3n {vdd} 102.4n 0 112.3n 0 112.4n {vdd} 121.6n {vdd} 121.7n 0
+ 122.3n 0 122.4n {vdd} 131.6n {vdd} 131.7n 0 132.3n 0 132.4n {vdd} 141.6n {vdd} 141.7n 0
+ 142.3n 0 142.4n {vdd} 151.6n {vdd} 151.7n 0 152.3n 0 152.4n {vdd} 161.6n {vdd} 161.7n 0
+ 162.3n 0 162.4n {vdd})
xrd rd_in VSS VSS VDD VDD RD sky130_fd_sc_hd__clkbuf_16
vrd rd_in 0 pwl(
+ 0n {vdd} 1.6n {vdd} 1.7n 0 2.3n 0 2.4n {vdd} 11.6n {vdd} 11.7n 0 12.3n 0 12.4n {vdd}
+ 21.6n {vdd} 21.7n 0 22.3n 0 22.4n {vdd} 32.3n {vdd} 32.4n 0 41.6n 0 41.7n {vdd} 42.3n {vdd}
+ 42.4n 0 52.3n 0 52.4n {vdd} 62.3n {vdd} 62.4n 0 72.3n 0 72.4n {vdd} 81.6n {vdd} 81.7n 0
+ 82.3n 0 82.4n {vdd} 91.6n {vdd} 91.7n 0 92.3n 0 92.4n {vdd} 102.3n {vdd} 102.4n 0 112.3n 0
+ 112.4n {vdd} 121.6n {vdd} 121.7n 0 122.3n 0 122.4n {vdd} 132.3n {vdd} 132.4n 0 142.3n 0
+ 142.4n {vdd} 152.3n {vdd} 152.4n 0 162.3n 0 162.4n {vdd})

* select pins pick word 0 in every read, write and refresh and word 1 otherwise, and the data pins toggle
xsel0 sel0_in VSS VSS VDD VDD sel0 sky130_fd_sc_hd__clkbuf_16
vsel0 sel0_in 0 pwl(
+ 0n {vdd} 1.6n {vdd} 1.7n 0 2.3n 0 2.4n {vdd} 12.3n {vdd} 12.4n 0 22.3n 0 22.4n {vdd}
+ 32.3n {vdd} 32.4n 0 41.6n 0 41.7n {vdd} 42.3n {vdd} 42.4n 0 51.6n 0 51.7n {vdd} 52.3n {vdd}
+ 52.4n 0 61.6n 0 61.7n {vdd} 62.3n {vdd} 62.4n 0 72.3n 0 72.4n {vdd} 81.6n {vdd} 81.7n 0
+ 82.3n 0 82.4n {vdd} 92.3n {vdd} 92.4n 0 101.6n 0 101.7n {vdd} 102.3n {vdd} 102.4n 0 112.3n 0
+ 112.4n {vdd} 121.6n {vdd} 121.7n 0 122.3n 0 122.4n {vdd} 132.3n {vdd} 132.4n 0 142.3n 0
+ 142.4n {vdd} 152.3n {vdd} 152.4n 0 162.3n 0 162.4n {vdd})
xsel1 sel1_in VSS VSS VDD VDD sel1 sky130_fd_sc_hd__clkbuf_16
vsel1 sel1_in 0 pwl(
+ 0n 0 1.6n 0 1.7n {vdd} 2.3n {vdd} 2.4n 0 12.3n 0 12.4n {vdd} 22.3n {vdd} 22.4n 0 32.3n 0
+ 32.4n {vdd} 41.6n {vdd} 41.7n 0 42.3n 0 42.4n {vdd} 51.6n {vdd} 51.7n 0 52.3n 0 52.4n {vdd}
+ 61.6n {vdd} 61.7n 0 62.3n 0 62.4n {vdd} 72.3n {vdd} 72.4n 0 81.6n 0 81.7n {vdd} 82.3n {vdd}
+ 82.4n 0 92.3n 0 92.4n {vdd} 101.6n {vdd} 101.7n 0 102.3n 0 102.4n {vdd} 112.3n {vdd} 112.4n 0
+ 121.6n 0 121.7n {vdd} 122.3n {vdd} 122.4n 0 132.3n 0 132.4n {vdd} 142.3n {vdd} 142.4n 0
+ 152.3n 0 152.4n {vdd} 162.3n {vdd} 162.4n 0)
xdata data_in VSS VSS VDD VDD data sky130_fd_sc_hd__clkbuf_16
vdata data_in 0 pwl(
+ 0n {vdd} 1.6n {vdd} 1.7n 0 2.3n 0 2.4n {vdd} 12.3n {vdd} 12.4n 0 22.3n 0 22.4n {vdd}
+ 32.3n {vdd} 32.4n 0 42.3n 0 42.4n {vdd} 52.3n {vdd} 52.4n 0 62.3n 0 62.4n {vdd} 72.3n {vdd}
+ 72.4n 0 82.3n 0 82.4n {vdd} 92.3n {vdd} 92.4n 0 102.3n 0 102.4n {vdd} 112.3n {vdd} 112.4n 0
+ 122.3n 0 122.4n {vdd} 132.3n {vdd} 132.4n 0 142.3n 0 142.4n {vdd} 152.3n {vdd} 152.4n 0
+ 162.3n 0 162.4n {vdd})
* the data pins of the other registers, one driver for every eight
xdata_pins1 data_in VSS VSS VDD VDD data1 sky130_fd_sc_hd__clkbuf_16
xdata_pins2 data_in VSS VSS VDD VDD data2 sky130_fd_sc_hd__clkbuf_16
xdata_pins3 data_in VSS VSS VDD VDD data3 sky130_fd_sc_hd__clkbuf_16

* 16 select and 32 data registers on clki
xsel0 CLKI sel0 sel_q0 sel_qn0 VDD VSS shel_dff
xsel1 CLKI sel1 sel_q1 sel_qn1 VDD VSS shel_dff
xsel2 CLKI VSS sel_q2 sel_qn2 VDD VSS shel_dff
xsel3 CLKI VSS sel_q3 sel_qn3 VDD VSS shel_dff
xsel4 CLKI VSS sel_q4 sel_qn4 VDD VSS shel_dff
xsel5 CLKI VSS sel_q5 sel_qn5 VDD VSS shel_dff
xsel6 CLKI VSS sel_q6 sel_qn6 VDD VSS shel_dff
xsel7 CLKI VSS sel_q7 sel_qn7 VDD VSS shel_dff
xsel8 CLKI VSS sel_q8 sel_qn8 VDD VSS shel_dff
xsel9 CLKI VSS sel_q9 sel_qn9 VDD VSS shel_dff
xsel10 CLKI VSS sel_q10 sel_qn10 VDD VSS shel_dff
xsel11 CLKI VSS sel_q11 sel_qn11 VDD VSS shel_dff
xsel12 CLKI VSS sel_q12 sel_qn12 VDD VSS shel_dff
xsel13 CLKI VSS sel_q13 sel_qn13 VDD VSS shel_dff
xsel14 CLKI VSS sel_q14 sel_qn14 VDD VSS shel_dff
xsel15 CLKI VSS sel_q15 sel_qn15 VDD VSS shel_dff
xdata0 CLKI data d_q0 d_qn0 VDD VSS shel_dff
xdwire0 d_q0 VSS shel_bit_wire
xdnwire0 d_qn0 VSS shel_bit_wire
cest_dq0 d_q0 0 7f
cest_dqn0 d_qn0 0 7f
xdata1 CLKI data d_q1 d_qn1 VDD VSS shel_dff
xdwire1 d_q1 VSS shel_bit_wire
xdnwire1 d_qn1 VSS shel_bit_wire
cest_dq1 d_q1 0 7f
cest_dqn1 d_qn1 0 7f
xdata2 CLKI data d_q2 d_qn2 VDD VSS shel_dff
xdwire2 d_q2 VSS shel_bit_wire
xdnwire2 d_qn2 VSS shel_bit_wire
cest_dq2 d_q2 0 7f
cest_dqn2 d_qn2 0 7f
xdata3 CLKI data d_q3 d_qn3 VDD VSS shel_dff
xdwire3 d_q3 VSS shel_bit_wire
xdnwire3 d_qn3 VSS shel_bit_wire
cest_dq3 d_q3 0 7f
cest_dqn3 d_qn3 0 7f
xdata4 CLKI data d_q4 d_qn4 VDD VSS shel_dff
xdwire4 d_q4 VSS shel_bit_wire
xdnwire4 d_qn4 VSS shel_bit_wire
cest_dq4 d_q4 0 7f
cest_dqn4 d_qn4 0 7f
xdata5 CLKI data d_q5 d_qn5 VDD VSS shel_dff
xdwire5 d_q5 VSS shel_bit_wire
xdnwire5 d_qn5 VSS shel_bit_wire
cest_dq5 d_q5 0 7f
cest_dqn5 d_qn5 0 7f
xdata6 CLKI data d_q6 d_qn6 VDD VSS shel_dff
xdwire6 d_q6 VSS shel_bit_wire
xdnwire6 d_qn6 VSS shel_bit_wire
cest_dq6 d_q6 0 7f
cest_dqn6 d_qn6 0 7f
xdata7 CLKI data d_q7 d_qn7 VDD VSS shel_dff
xdwire7 d_q7 VSS shel_bit_wire
xdnwire7 d_qn7 VSS shel_bit_wire
cest_dq7 d_q7 0 7f
cest_dqn7 d_qn7 0 7f
xdata8 CLKI data1 d_q8 d_qn8 VDD VSS shel_dff
xdwire8 d_q8 VSS shel_bit_wire
xdnwire8 d_qn8 VSS shel_bit_wire
cest_dq8 d_q8 0 7f
cest_dqn8 d_qn8 0 7f
xdata9 CLKI data1 d_q9 d_qn9 VDD VSS shel_dff
xdwire9 d_q9 VSS shel_bit_wire
xdnwire9 d_qn9 VSS shel_bit_wire
cest_dq9 d_q9 0 7f
cest_dqn9 d_qn9 0 7f
xdata10 CLKI data1 d_q10 d_qn10 VDD VSS shel_dff
xdwire10 d_q10 VSS shel_bit_wire
xdnwire10 d_qn10 VSS shel_bit_wire
cest_dq10 d_q10 0 7f
cest_dqn10 d_qn10 0 7f
xdata11 CLKI data1 d_q11 d_qn11 VDD VSS shel_dff
xdwire11 d_q11 VSS shel_bit_wire
xdnwire11 d_qn11 VSS shel_bit_wire
cest_dq11 d_q11 0 7f
cest_dqn11 d_qn11 0 7f
xdata12 CLKI data1 d_q12 d_qn12 VDD VSS shel_dff
xdwire12 d_q12 VSS shel_bit_wire
xdnwire12 d_qn12 VSS shel_bit_wire
cest_dq12 d_q12 0 7f
cest_dqn12 d_qn12 0 7f
xdata13 CLKI data1 d_q13 d_qn13 VDD VSS shel_dff
xdwire13 d_q13 VSS shel_bit_wire
xdnwire13 d_qn13 VSS shel_bit_wire
cest_dq13 d_q13 0 7f
cest_dqn13 d_qn13 0 7f
xdata14 CLKI data1 d_q14 d_qn14 VDD VSS shel_dff
xdwire14 d_q14 VSS shel_bit_wire
xdnwire14 d_qn14 VSS shel_bit_wire
cest_dq14 d_q14 0 7f
cest_dqn14 d_qn14 0 7f
xdata15 CLKI data1 d_q15 d_qn15 VDD VSS shel_dff
xdwire15 d_q15 VSS shel_bit_wire
xdnwire15 d_qn15 VSS shel_bit_wire
cest_dq15 d_q15 0 7f
cest_dqn15 d_qn15 0 7f
xdata16 CLKI data2 d_q16 d_qn16 VDD VSS shel_dff
xdwire16 d_q16 VSS shel_bit_wire
xdnwire16 d_qn16 VSS shel_bit_wire
cest_dq16 d_q16 0 7f
cest_dqn16 d_qn16 0 7f
xdata17 CLKI data2 d_q17 d_qn17 VDD VSS shel_dff
xdwire17 d_q17 VSS shel_bit_wire
xdnwire17 d_qn17 VSS shel_bit_wire
cest_dq17 d_q17 0 7f
cest_dqn17 d_qn17 0 7f
xdata18 CLKI data2 d_q18 d_qn18 VDD VSS shel_dff
xdwire18 d_q18 VSS shel_bit_wire
xdnwire18 d_qn18 VSS shel_bit_wire
cest_dq18 d_q18 0 7f
cest_dqn18 d_qn18 0 7f
xdata19 CLKI data2 d_q19 d_qn19 VDD VSS shel_dff
xdwire19 d_q19 VSS shel_bit_wire
xdnwire19 d_qn19 VSS shel_bit_wire
cest_dq19 d_q19 0 7f
cest_dqn19 d_qn19 0 7f
xdata20 CLKI data2 d_q20 d_qn20 VDD VSS shel_dff
xdwire20 d_q20 VSS shel_bit_wire
xdnwire20 d_qn20 VSS shel_bit_wire
cest_dq20 d_q20 0 7f
cest_dqn20 d_qn20 0 7f
xdata21 CLKI data2 d_q21 d_qn21 VDD VSS shel_dff
xdwire21 d_q21 VSS shel_bit_wire
xdnwire21 d_qn21 VSS shel_bit_wire
cest_dq21 d_q21 0 7f
cest_dqn21 d_qn21 0 7f
xdata22 CLKI data2 d_q22 d_qn22 VDD VSS shel_dff
xdwire22 d_q22 VSS shel_bit_wire
xdnwire22 d_qn22 VSS shel_bit_wire
cest_dq22 d_q22 0 7f
cest_dqn22 d_qn22 0 7f
xdata23 CLKI data2 d_q23 d_qn23 VDD VSS shel_dff
xdwire23 d_q23 VSS shel_bit_wire
xdnwire23 d_qn23 VSS shel_bit_wire
cest_dq23 d_q23 0 7f
cest_dqn23 d_qn23 0 7f
xdata24 CLKI data3 d_q24 d_qn24 VDD VSS shel_dff
xdwire24 d_q24 VSS shel_bit_wire
xdnwire24 d_qn24 VSS shel_bit_wire
cest_dq24 d_q24 0 7f
cest_dqn24 d_qn24 0 7f
xdata25 CLKI data3 d_q25 d_qn25 VDD VSS shel_dff
xdwire25 d_q25 VSS shel_bit_wire
xdnwire25 d_qn25 VSS shel_bit_wire
cest_dq25 d_q25 0 7f
cest_dqn25 d_qn25 0 7f
xdata26 CLKI data3 d_q26 d_qn26 VDD VSS shel_dff
xdwire26 d_q26 VSS shel_bit_wire
xdnwire26 d_qn26 VSS shel_bit_wire
cest_dq26 d_q26 0 7f
cest_dqn26 d_qn26 0 7f
xdata27 CLKI data3 d_q27 d_qn27 VDD VSS shel_dff
xdwire27 d_q27 VSS shel_bit_wire
xdnwire27 d_qn27 VSS shel_bit_wire
cest_dq27 d_q27 0 7f
cest_dqn27 d_qn27 0 7f
xdata28 CLKI data3 d_q28 d_qn28 VDD VSS shel_dff
xdwire28 d_q28 VSS shel_bit_wire
xdnwire28 d_qn28 VSS shel_bit_wire
cest_dq28 d_q28 0 7f
cest_dqn28 d_qn28 0 7f
xdata29 CLKI data3 d_q29 d_qn29 VDD VSS shel_dff
xdwire29 d_q29 VSS shel_bit_wire
xdnwire29 d_qn29 VSS shel_bit_wire
cest_dq29 d_q29 0 7f
cest_dqn29 d_qn29 0 7f
xdata30 CLKI data3 d_q30 d_qn30 VDD VSS shel_dff
xdwire30 d_q30 VSS shel_bit_wire
xdnwire30 d_qn30 VSS shel_bit_wire
cest_dq30 d_q30 0 7f
cest_dqn30 d_qn30 0 7f
xdata31 CLKI data3 d_q31 d_qn31 VDD VSS shel_dff
xdwire31 d_q31 VSS shel_bit_wire
xdnwire31 d_qn31 VSS shel_bit_wire
cest_dq31 d_q31 0 7f
cest_dqn31 d_qn31 0 7f
xselwire0 sel_q0 VSS shel_bit_wire
xselwire1 sel_q1 VSS shel_bit_wire
xselwire2 sel_q2 VSS shel_bit_wire
xselwire3 sel_q3 VSS shel_bit_wire
xselwire4 sel_q4 VSS shel_bit_wire
xselwire5 sel_q5 VSS shel_bit_wire
xselwire6 sel_q6 VSS shel_bit_wire
xselwire7 sel_q7 VSS shel_bit_wire
xselwire8 sel_q8 VSS shel_bit_wire
xselwire9 sel_q9 VSS shel_bit_wire
xselwire10 sel_q10 VSS shel_bit_wire
xselwire11 sel_q11 VSS shel_bit_wire
xselwire12 sel_q12 VSS shel_bit_wire
xselwire13 sel_q13 VSS shel_bit_wire
xselwire14 sel_q14 VSS shel_bit_wire
xselwire15 sel_q15 VSS shel_bit_wire

* word 0 drives a real row, whose lines rest at the precharge level of the missing columns
vline line_level 0 {vdd-0.6}
xwldrv0 sel_q0 WLEN RLEN PRE wl0 rl0 pren0 VDD VSS shel_wldrv
xrow0 line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level line_level wl0 rl0 pren0 EVALG ml0 PRECHN SAE vref match0 VDD VSS shel_row
xrowwire0 ml0 wl0 rl0 pren0 EVALG VSS shel_row_wires
xwldrv1 sel_q1 WLEN RLEN PRE wl1 rl1 pren1 VDD VSS shel_wldrv
xrowwire1 ml1 wl1 rl1 pren1 EVALG VSS shel_row_wires
xmlsense1 ml1 PRECHN SAE vref match1 VDD VSS shel_mlsense
xwldrv2 sel_q2 WLEN RLEN PRE wl2 rl2 pren2 VDD VSS shel_wldrv
xrowwire2 ml2 wl2 rl2 pren2 EVALG VSS shel_row_wires
xmlsense2 ml2 PRECHN SAE vref match2 VDD VSS shel_mlsense
xwldrv3 sel_q3 WLEN RLEN PRE wl3 rl3 pren3 VDD VSS shel_wldrv
xrowwire3 ml3 wl3 rl3 pren3 EVALG VSS shel_row_wires
xmlsense3 ml3 PRECHN SAE vref match3 VDD VSS shel_mlsense
xwldrv4 sel_q4 WLEN RLEN PRE wl4 rl4 pren4 VDD VSS shel_wldrv
xrowwire4 ml4 wl4 rl4 pren4 EVALG VSS shel_row_wires
xmlsense4 ml4 PRECHN SAE vref match4 VDD VSS shel_mlsense
xwldrv5 sel_q5 WLEN RLEN PRE wl5 rl5 pren5 VDD VSS shel_wldrv
xrowwire5 ml5 wl5 rl5 pren5 EVALG VSS shel_row_wires
xmlsense5 ml5 PRECHN SAE vref match5 VDD VSS shel_mlsense
xwldrv6 sel_q6 WLEN RLEN PRE wl6 rl6 pren6 VDD VSS shel_wldrv
xrowwire6 ml6 wl6 rl6 pren6 EVALG VSS shel_row_wires
xmlsense6 ml6 PRECHN SAE vref match6 VDD VSS shel_mlsense
xwldrv7 sel_q7 WLEN RLEN PRE wl7 rl7 pren7 VDD VSS shel_wldrv
xrowwire7 ml7 wl7 rl7 pren7 EVALG VSS shel_row_wires
xmlsense7 ml7 PRECHN SAE vref match7 VDD VSS shel_mlsense
xwldrv8 sel_q8 WLEN RLEN PRE wl8 rl8 pren8 VDD VSS shel_wldrv
xrowwire8 ml8 wl8 rl8 pren8 EVALG VSS shel_row_wires
xmlsense8 ml8 PRECHN SAE vref match8 VDD VSS shel_mlsense
xwldrv9 sel_q9 WLEN RLEN PRE wl9 rl9 pren9 VDD VSS shel_wldrv
xrowwire9 ml9 wl9 rl9 pren9 EVALG VSS shel_row_wires
xmlsense9 ml9 PRECHN SAE vref match9 VDD VSS shel_mlsense
xwldrv10 sel_q10 WLEN RLEN PRE wl10 rl10 pren10 VDD VSS shel_wldrv
xrowwire10 ml10 wl10 rl10 pren10 EVALG VSS shel_row_wires
xmlsense10 ml10 PRECHN SAE vref match10 VDD VSS shel_mlsense
xwldrv11 sel_q11 WLEN RLEN PRE wl11 rl11 pren11 VDD VSS shel_wldrv
xrowwire11 ml11 wl11 rl11 pren11 EVALG VSS shel_row_wires
xmlsense11 ml11 PRECHN SAE vref match11 VDD VSS shel_mlsense
xwldrv12 sel_q12 WLEN RLEN PRE wl12 rl12 pren12 VDD VSS shel_wldrv
xrowwire12 ml12 wl12 rl12 pren12 EVALG VSS shel_row_wires
xmlsense12 ml12 PRECHN SAE vref match12 VDD VSS shel_mlsense
xwldrv13 sel_q13 WLEN RLEN PRE wl13 rl13 pren13 VDD VSS shel_wldrv
xrowwire13 ml13 wl13 rl13 pren13 EVALG VSS shel_row_wires
xmlsense13 ml13 PRECHN SAE vref match13 VDD VSS shel_mlsense
xwldrv14 sel_q14 WLEN RLEN PRE wl14 rl14 pren14 VDD VSS shel_wldrv
xrowwire14 ml14 wl14 rl14 pren14 EVALG VSS shel_row_wires
xmlsense14 ml14 PRECHN SAE vref match14 VDD VSS shel_mlsense
xwldrv15 sel_q15 WLEN RLEN PRE wl15 rl15 pren15 VDD VSS shel_wldrv
xrowwire15 ml15 wl15 rl15 pren15 EVALG VSS shel_row_wires
xmlsense15 ml15 PRECHN SAE vref match15 VDD VSS shel_mlsense
xvref vref VDD VSS shel_vref

.tran 0.1n 164.7n

.control
set num_threads=1
save v(CLK) v(SRCH) v(WR) v(RD) v(CLKI) v(BLPRE) v(DIS) v(DRV) v(HOLD) v(WBEN) v(WBENN) v(RDLAT) v(PRE) v(EVALG) v(PRECHN) v(SAE) v(WLEN) v(RLEN) v(sel0) v(data) v(sel_q0) v(sel_qn0) v(sel_q1) v(sel_qn1) v(d_q0) v(d_qn0) v(wl0) v(rl0) v(pren0) v(pren15)
run
set wr_singlescale
set wr_vecnames
wrdata timing.txt v(CLK) v(SRCH) v(WR) v(RD) v(CLKI) v(BLPRE) v(DIS) v(DRV) v(HOLD) v(WBEN) v(WBENN) v(RDLAT) v(PRE) v(EVALG) v(PRECHN) v(SAE) v(WLEN) v(RLEN) v(sel0) v(data) v(sel_q0) v(sel_qn0) v(sel_q1) v(sel_qn1) v(d_q0) v(d_qn0) v(wl0) v(rl0) v(pren0) v(pren15)
.endc
.end
