shel array: routing table written, searched at 100 MHz and read back

.include $ROOT/spice/shel_wires.sp
.include $ROOT/spice/shel_array.sp
.include $ROOT/spice/shel_macro.sp
.include $ROOT/build/stim/routing.sp

vdd VDD 0 {vdd}
vss VSS 0 0

xmacro CLK SRCH WR RD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12
+ SEL13 SEL14 SEL15 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D1_7 D1_8 D1_9 D1_10 D1_11 D1_12
+ D1_13 D1_14 D1_15 D0_0 D0_1 D0_2 D0_3 D0_4 D0_5 D0_6 D0_7 D0_8 D0_9 D0_10 D0_11 D0_12
+ D0_13 D0_14 D0_15 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9
+ MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 Q1_0 Q1_1 Q1_2 Q1_3 Q1_4 Q1_5 Q1_6 Q1_7
+ Q1_8 Q1_9 Q1_10 Q1_11 Q1_12 Q1_13 Q1_14 Q1_15 Q0_0 Q0_1 Q0_2 Q0_3 Q0_4 Q0_5 Q0_6 Q0_7
+ Q0_8 Q0_9 Q0_10 Q0_11 Q0_12 Q0_13 Q0_14 Q0_15 VDD VSS shel_macro

* outputs load the logic's capture flip-flops
xmatchload0 MATCH0 VSS VSS VDD VDD matchload0 sky130_fd_sc_hd__inv_1
xmatchload1 MATCH1 VSS VSS VDD VDD matchload1 sky130_fd_sc_hd__inv_1
xmatchload2 MATCH2 VSS VSS VDD VDD matchload2 sky130_fd_sc_hd__inv_1
xmatchload3 MATCH3 VSS VSS VDD VDD matchload3 sky130_fd_sc_hd__inv_1
xmatchload4 MATCH4 VSS VSS VDD VDD matchload4 sky130_fd_sc_hd__inv_1
xmatchload5 MATCH5 VSS VSS VDD VDD matchload5 sky130_fd_sc_hd__inv_1
xmatchload6 MATCH6 VSS VSS VDD VDD matchload6 sky130_fd_sc_hd__inv_1
xmatchload7 MATCH7 VSS VSS VDD VDD matchload7 sky130_fd_sc_hd__inv_1
xmatchload8 MATCH8 VSS VSS VDD VDD matchload8 sky130_fd_sc_hd__inv_1
xmatchload9 MATCH9 VSS VSS VDD VDD matchload9 sky130_fd_sc_hd__inv_1
xmatchload10 MATCH10 VSS VSS VDD VDD matchload10 sky130_fd_sc_hd__inv_1
xmatchload11 MATCH11 VSS VSS VDD VDD matchload11 sky130_fd_sc_hd__inv_1
xmatchload12 MATCH12 VSS VSS VDD VDD matchload12 sky130_fd_sc_hd__inv_1
xmatchload13 MATCH13 VSS VSS VDD VDD matchload13 sky130_fd_sc_hd__inv_1
xmatchload14 MATCH14 VSS VSS VDD VDD matchload14 sky130_fd_sc_hd__inv_1
xmatchload15 MATCH15 VSS VSS VDD VDD matchload15 sky130_fd_sc_hd__inv_1
xq1load0 Q1_0 VSS VSS VDD VDD q1load0 sky130_fd_sc_hd__inv_1
xq0load0 Q0_0 VSS VSS VDD VDD q0load0 sky130_fd_sc_hd__inv_1
xq1load1 Q1_1 VSS VSS VDD VDD q1load1 sky130_fd_sc_hd__inv_1
xq0load1 Q0_1 VSS VSS VDD VDD q0load1 sky130_fd_sc_hd__inv_1
xq1load2 Q1_2 VSS VSS VDD VDD q1load2 sky130_fd_sc_hd__inv_1
xq0load2 Q0_2 VSS VSS VDD VDD q0load2 sky130_fd_sc_hd__inv_1
xq1load3 Q1_3 VSS VSS VDD VDD q1load3 sky130_fd_sc_hd__inv_1
xq0load3 Q0_3 VSS VSS VDD VDD q0load3 sky130_fd_sc_hd__inv_1
xq1load4 Q1_4 VSS VSS VDD VDD q1load4 sky130_fd_sc_hd__inv_1
xq0load4 Q0_4 VSS VSS VDD VDD q0load4 sky130_fd_sc_hd__inv_1
xq1load5 Q1_5 VSS VSS VDD VDD q1load5 sky130_fd_sc_hd__inv_1
xq0load5 Q0_5 VSS VSS VDD VDD q0load5 sky130_fd_sc_hd__inv_1
xq1load6 Q1_6 VSS VSS VDD VDD q1load6 sky130_fd_sc_hd__inv_1
xq0load6 Q0_6 VSS VSS VDD VDD q0load6 sky130_fd_sc_hd__inv_1
xq1load7 Q1_7 VSS VSS VDD VDD q1load7 sky130_fd_sc_hd__inv_1
xq0load7 Q0_7 VSS VSS VDD VDD q0load7 sky130_fd_sc_hd__inv_1
xq1load8 Q1_8 VSS VSS VDD VDD q1load8 sky130_fd_sc_hd__inv_1
xq0load8 Q0_8 VSS VSS VDD VDD q0load8 sky130_fd_sc_hd__inv_1
xq1load9 Q1_9 VSS VSS VDD VDD q1load9 sky130_fd_sc_hd__inv_1
xq0load9 Q0_9 VSS VSS VDD VDD q0load9 sky130_fd_sc_hd__inv_1
xq1load10 Q1_10 VSS VSS VDD VDD q1load10 sky130_fd_sc_hd__inv_1
xq0load10 Q0_10 VSS VSS VDD VDD q0load10 sky130_fd_sc_hd__inv_1
xq1load11 Q1_11 VSS VSS VDD VDD q1load11 sky130_fd_sc_hd__inv_1
xq0load11 Q0_11 VSS VSS VDD VDD q0load11 sky130_fd_sc_hd__inv_1
xq1load12 Q1_12 VSS VSS VDD VDD q1load12 sky130_fd_sc_hd__inv_1
xq0load12 Q0_12 VSS VSS VDD VDD q0load12 sky130_fd_sc_hd__inv_1
xq1load13 Q1_13 VSS VSS VDD VDD q1load13 sky130_fd_sc_hd__inv_1
xq0load13 Q0_13 VSS VSS VDD VDD q0load13 sky130_fd_sc_hd__inv_1
xq1load14 Q1_14 VSS VSS VDD VDD q1load14 sky130_fd_sc_hd__inv_1
xq0load14 Q0_14 VSS VSS VDD VDD q0load14 sky130_fd_sc_hd__inv_1
xq1load15 Q1_15 VSS VSS VDD VDD q1load15 sky130_fd_sc_hd__inv_1
xq0load15 Q0_15 VSS VSS VDD VDD q0load15 sky130_fd_sc_hd__inv_1

* steps of at most 0.1 ns: a step that spans the RDLAT or SAE edge leaves the latch's positive
* feedback two solutions, and with 1 ns steps three reads at tt and 87 checks at ff came out
* wrong; the measurements interpolate
.tran 0.1n {tstop} 0 0.1n

.control
set num_threads=1
save v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
+ v(q1_0) v(q1_1) v(q1_2) v(q1_3) v(q1_4) v(q1_5) v(q1_6) v(q1_7) v(q1_8) v(q1_9) v(q1_10)
+ v(q1_11) v(q1_12) v(q1_13) v(q1_14) v(q1_15) v(q0_0) v(q0_1) v(q0_2) v(q0_3) v(q0_4)
+ v(q0_5) v(q0_6) v(q0_7) v(q0_8) v(q0_9) v(q0_10) v(q0_11) v(q0_12) v(q0_13) v(q0_14)
+ v(q0_15)
run
set wr_singlescale
set wr_vecnames
wrdata array.txt v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6)
+ v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14)
+ v(match15) v(q1_0) v(q1_1) v(q1_2) v(q1_3) v(q1_4) v(q1_5) v(q1_6) v(q1_7) v(q1_8)
+ v(q1_9) v(q1_10) v(q1_11) v(q1_12) v(q1_13) v(q1_14) v(q1_15) v(q0_0) v(q0_1) v(q0_2)
+ v(q0_3) v(q0_4) v(q0_5) v(q0_6) v(q0_7) v(q0_8) v(q0_9) v(q0_10) v(q0_11) v(q0_12)
+ v(q0_13) v(q0_14) v(q0_15)
.endc
.end
