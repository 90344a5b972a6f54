shel energy: searches with every word missing by one trit, with and without X cells

.include $ROOT/spice/shel_wires.sp
.include $ROOT/spice/shel_array.sp
.include $ROOT/spice/shel_macro.sp
.include $ROOT/build/stim/onemiss.sp

* the macro has its own supply, so the stimulus buffers and loads are not counted
vdd VDD 0 {vdd}
vmacro vddm 0 {vdd}
vss VSS 0 0

xmacro CLK SRCH WR RD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12
+ SEL13 SEL14 SEL15 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D1_7 D1_8 D1_9 D1_10 D1_11 D1_12
+ D1_13 D1_14 D1_15 D0_0 D0_1 D0_2 D0_3 D0_4 D0_5 D0_6 D0_7 D0_8 D0_9 D0_10 D0_11 D0_12
+ D0_13 D0_14 D0_15 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9
+ MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 Q1_0 Q1_1 Q1_2 Q1_3 Q1_4 Q1_5 Q1_6 Q1_7
+ Q1_8 Q1_9 Q1_10 Q1_11 Q1_12 Q1_13 Q1_14 Q1_15 Q0_0 Q0_1 Q0_2 Q0_3 Q0_4 Q0_5 Q0_6 Q0_7
+ Q0_8 Q0_9 Q0_10 Q0_11 Q0_12 Q0_13 Q0_14 Q0_15 vddm VSS shel_macro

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

* the supply current is integrated over the simulator's own time points, at most 0.1 ns apart
* as in the array bench, so that no step spans a latch decision
.tran 0.05n {tstop} 0 0.1n

.control
set num_threads=1
save i(vmacro) v(clk) v(match0) v(match5) v(match15)
run
set wr_singlescale
set wr_vecnames
wrdata energy.txt i(vmacro) v(clk) v(match0) v(match5) v(match15)
.endc
.end
