shel mlsense: single-mismatch and matched match lines against the trip of their own latches

.include $ROOT/spice/shel_wires.sp

vdd VDD 0 {vdd}
vss VSS 0 0

* clock and requests: write word b and the load words, write word a, then search
vclk s_clk 0 pulse(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)
xclk1 s_clk VSS VSS VDD VDD b_clk sky130_fd_sc_hd__inv_2
xclk2 b_clk VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_8
vwr s_wr 0 pwl(0 0 17n 0 17.1n {vdd})
xwr s_wr VSS VSS VDD VDD WR sky130_fd_sc_hd__inv_2
vsrch s_srch 0 pwl(0 {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd})
xsrch s_srch VSS VSS VDD VDD SRCH sky130_fd_sc_hd__inv_2
vrd s_rd 0 {vdd}
xrd s_rd VSS VSS VDD VDD RD sky130_fd_sc_hd__inv_2

* timing block; its own sense clock goes to its wire load only
xtiming CLK SRCH WR RD clki BLPRE DIS DRV HOLD WBEN WBENN RDLAT PRE EVALG PRECHN sae_timing WLEN RLEN VDD VSS shel_timing
xglobal PRE EVALG WLEN RLEN BLPRE DIS DRV HOLD WBEN WBENN RDLAT PRECHN sae_timing clki VSS shel_global_wires

* the sense clock of both latches rises 3.0 ns after the evaluate edge; .control finds the
* edge, sets tsense and resumes; in the first write cycle, where EVAL stays off and the match
* lines are forced, seven pulses of 0.7 ns serve the trip search
vtsense tsense 0 2.4
vtoff toff 0 3.1
bsae s_sae 0 v = {vdd} * min(1, max(0, (time - v(tsense) * 1e-9) / 100p)) * min(1, max(0, (v(toff) * 1e-9 - time) / 100p))
rsae s_sae SAE 50
csae SAE VSS 16f

* select and data pins, set up 5 ns before the CLK rise that their registers sample on, and
* from the start for the first
vselb s_selb 0 pwl(0 0 7n 0 7.1n {vdd})
xselb s_selb VSS VSS VDD VDD pin_SEL_B sky130_fd_sc_hd__inv_2
xreg_SEL_B CLKI pin_SEL_B SEL_B SEL_B_n VDD VSS shel_dff
xselbw SEL_B VSS shel_bit_wire
vsela s_sela 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 17n 0 17.1n {vdd})
xsela s_sela VSS VSS VDD VDD pin_SEL_A sky130_fd_sc_hd__inv_2
xreg_SEL_A CLKI pin_SEL_A SEL_A SEL_A_n VDD VSS shel_dff
xselaw SEL_A VSS shel_bit_wire

* trit code of columns 0 and 1: word b and the loads x then 0, word a 1 then 0, key 0 then 0
vd1_0 s_d1_0 0 pwl(0 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0)
xd1_0 s_d1_0 VSS VSS VDD VDD pin_d1_0 sky130_fd_sc_hd__inv_2
xreg_d1_0 CLKI pin_d1_0 d1_0 d1n_0 VDD VSS shel_dff
vd0_0 s_d0_0 0 pwl(0 0 17n 0 17.1n {vdd})
xd0_0 s_d0_0 VSS VSS VDD VDD pin_d0_0 sky130_fd_sc_hd__inv_2
xreg_d0_0 CLKI pin_d0_0 d0_0 d0n_0 VDD VSS shel_dff
vd1_1 s_d1_1 0 0
xd1_1 s_d1_1 VSS VSS VDD VDD pin_d1_1 sky130_fd_sc_hd__inv_2
xreg_d1_1 CLKI pin_d1_1 d1_1 d1n_1 VDD VSS shel_dff
vd0_1 s_d0_1 0 {vdd}
xd0_1 s_d0_1 VSS VSS VDD VDD pin_d0_1 sky130_fd_sc_hd__inv_2
xreg_d0_1 CLKI pin_d0_1 d0_1 d0n_1 VDD VSS shel_dff
xdw1_0 d1_0 VSS shel_bit_wire
xdw0_0 d0_0 VSS shel_bit_wire
xdw1_1 d1_1 VSS shel_bit_wire
xdw0_1 d0_1 VSS shel_bit_wire

* columns 0 and 1
xbldrv0 d1_0 d1n_0 d0_0 d0n_0 wb1n_0 wb0n_0 BLPRE DIS DRV HOLD WBEN WBENN bl0 blb0 VDD VSS shel_bldrv
xcolsense0 bl0 blb0 BLPRE DIS RDLAT q1_0 q0_0 wb1n_0 wb0n_0 VDD VSS shel_colsense
xcolwires0 bl0 blb0 VSS shel_column_wires
xsegments0 bl0 blb0 VSS shel_column_segments words=14
xbldrv1 d1_1 d1n_1 d0_1 d0n_1 wb1n_1 wb0n_1 BLPRE DIS DRV HOLD WBEN WBENN bl1 blb1 VDD VSS shel_bldrv
xcolsense1 bl1 blb1 BLPRE DIS RDLAT q1_1 q0_1 wb1n_1 wb0n_1 VDD VSS shel_colsense
xcolwires1 bl1 blb1 VSS shel_column_wires
xsegments1 bl1 blb1 VSS shel_column_segments words=14

* columns 2 to 15 carry only words a and b, which hold x there: their drivers write x
* (both write-back inputs low) and search with 0 (bl low, blb held), so the x cells conduct

xbldrv2 VDD VSS VSS VDD VSS VSS BLPRE DIS DRV HOLD WBEN WBENN bl2 blb2 VDD VSS shel_bldrv
xcolwires2 bl2 blb2 VSS shel_column_wires
xsegments2 bl2 blb2 VSS shel_column_segments words=14
xbldrv3 VDD VSS VSS VDD VSS VSS BLPRE DIS DRV HOLD WBEN WBENN bl3 blb3 VDD VSS shel_bldrv
xcolwires3 bl3 blb3 VSS shel_column_wires
xsegments3 bl3 blb3 VSS shel_column_segments words=14
xbldrv4 VDD VSS VSS VDD VSS VSS BLPRE DIS DRV HOLD WBEN WBENN bl4 blb4 VDD VSS shel_bldrv
xcolwires4 bl4 blb4 VSS shel_column_wires
xsegments4 bl4 blb4 VSS shel_column_segments words=14
xbldrv5 VDD VSS VSS VDD VSS VSS BLPRE DIS DRV HOLD WBEN WBENN bl5 blb5 VDD VSS shel_bldrv
xcolwires5 bl5 blb5 VSS shel_column_wires
xsegments5 bl5 blb5 VSS shel_column_segments words=14
xbldrv6 VDD VSS VSS VDD VSS VSS BLPRE DIS DRV HOLD WBEN WBENN bl6 blb6 VDD VSS shel_bldrv
xcolwires6 bl6 blb6 VSS shel_column_wires
xsegments6 bl6 blb6 VSS shel_column_segments words=14
xbldrv7 VDD VSS VSS VDD VSS VSS BLPRE DIS DRV HOLD WBEN WBENN bl7 blb7 VDD VSS shel_bldrv
xcolwires7 bl7 blb7 VSS shel_column_wires
xsegments7 bl7 blb7 VSS shel_column_segments words=14
xbldrv8 VDD VSS VSS VDD VSS VSS BLPRE DIS DRV HOLD WBEN WBENN bl8 blb8 VDD VSS shel_bldrv
xcolwires8 bl8 blb8 VSS shel_column_wires
xsegments8 bl8 blb8 VSS shel_column_segments words=14
xbldrv9 VDD VSS VSS VDD VSS VSS BLPRE DIS DRV HOLD WBEN WBENN bl9 blb9 VDD VSS shel_bldrv
xcolwires9 bl9 blb9 VSS shel_column_wires
xsegments9 bl9 blb9 VSS shel_column_segments words=14
xbldrv10 VDD VSS VSS VDD VSS VSS BLPRE DIS DRV HOLD WBEN WBENN bl10 blb10 VDD VSS shel_bldrv
xcolwires10 bl10 blb10 VSS shel_column_wires
xsegments10 bl10 blb10 VSS shel_column_segments words=14
xbldrv11 VDD VSS VSS VDD VSS VSS BLPRE DIS DRV HOLD WBEN WBENN bl11 blb11 VDD VSS shel_bldrv
xcolwires11 bl11 blb11 VSS shel_column_wires
xsegments11 bl11 blb11 VSS shel_column_segments words=14
xbldrv12 VDD VSS VSS VDD VSS VSS BLPRE DIS DRV HOLD WBEN WBENN bl12 blb12 VDD VSS shel_bldrv
xcolwires12 bl12 blb12 VSS shel_column_wires
xsegments12 bl12 blb12 VSS shel_column_segments words=14
xbldrv13 VDD VSS VSS VDD VSS VSS BLPRE DIS DRV HOLD WBEN WBENN bl13 blb13 VDD VSS shel_bldrv
xcolwires13 bl13 blb13 VSS shel_column_wires
xsegments13 bl13 blb13 VSS shel_column_segments words=14
xbldrv14 VDD VSS VSS VDD VSS VSS BLPRE DIS DRV HOLD WBEN WBENN bl14 blb14 VDD VSS shel_bldrv
xcolwires14 bl14 blb14 VSS shel_column_wires
xsegments14 bl14 blb14 VSS shel_column_segments words=14
xbldrv15 VDD VSS VSS VDD VSS VSS BLPRE DIS DRV HOLD WBEN WBENN bl15 blb15 VDD VSS shel_bldrv
xcolwires15 bl15 blb15 VSS shel_column_wires
xsegments15 bl15 blb15 VSS shel_column_segments words=14

* single-mismatch word a and matched word b
xwldrv_a SEL_A WLEN RLEN PRE wl_a rl_a pren_a VDD VSS shel_wldrv
xrow_a bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl_a rl_a pren_a EVALG ml_a PRECHN SAE vref match_a VDD VSS shel_row
xmatchload_a match_a VSS VSS VDD VDD matchload_a sky130_fd_sc_hd__inv_1
xwldrv_b SEL_B WLEN RLEN PRE wl_b rl_b pren_b VDD VSS shel_wldrv
xrow_b bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl_b rl_b pren_b EVALG ml_b PRECHN SAE vref match_b VDD VSS shel_row
xmatchload_b match_b VSS VSS VDD VDD matchload_b sky130_fd_sc_hd__inv_1

* the other 14 words, reduced to their pair on columns 0 and 1 (x, then 0) with a precharged
* match line, written with word b
xwldrv_l SEL_B WLEN RLEN PRE wl_l rl_l pren_l VDD VSS shel_wldrv
xload0 bl0 blb0 bl1 blb1 wl_l rl_l pren_l EVALG VDD VDD VSS shel_pair
xload1 bl0 blb0 bl1 blb1 wl_l rl_l pren_l EVALG VDD VDD VSS shel_pair
xload2 bl0 blb0 bl1 blb1 wl_l rl_l pren_l EVALG VDD VDD VSS shel_pair
xload3 bl0 blb0 bl1 blb1 wl_l rl_l pren_l EVALG VDD VDD VSS shel_pair
xload4 bl0 blb0 bl1 blb1 wl_l rl_l pren_l EVALG VDD VDD VSS shel_pair
xload5 bl0 blb0 bl1 blb1 wl_l rl_l pren_l EVALG VDD VDD VSS shel_pair
xload6 bl0 blb0 bl1 blb1 wl_l rl_l pren_l EVALG VDD VDD VSS shel_pair
xload7 bl0 blb0 bl1 blb1 wl_l rl_l pren_l EVALG VDD VDD VSS shel_pair
xload8 bl0 blb0 bl1 blb1 wl_l rl_l pren_l EVALG VDD VDD VSS shel_pair
xload9 bl0 blb0 bl1 blb1 wl_l rl_l pren_l EVALG VDD VDD VSS shel_pair
xload10 bl0 blb0 bl1 blb1 wl_l rl_l pren_l EVALG VDD VDD VSS shel_pair
xload11 bl0 blb0 bl1 blb1 wl_l rl_l pren_l EVALG VDD VDD VSS shel_pair
xload12 bl0 blb0 bl1 blb1 wl_l rl_l pren_l EVALG VDD VDD VSS shel_pair
xload13 bl0 blb0 bl1 blb1 wl_l rl_l pren_l EVALG VDD VDD VSS shel_pair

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
xevalrest13 EVALG VSS shel_eval_rest

xvref vref VDD VSS shel_vref

* trip search source on each match line, opened to 1e15 ohm for the search
rforce_a ml_a force_a 1
vforce_a force_a VSS 0.9
rforce_b ml_b force_b 1
vforce_b force_b VSS 0.9

* every node gets 1e12 ohm to ground: the XOR, storage and match-line nodes float at DC, and
* without a path the operating point failed in 13 of 200 CI runs, after which ngspice's
* transient operating point ran past the 30-minute time-out in 6; 1 pA at 1 V moves a 16 fF
* node by 0.1 mV in the 38 ns of the run
.option rshunt=1e12

.control
set num_threads=1
save v(vdd) v(EVALG) v(ml_a) v(ml_b) v(match_a) v(match_b) v(sae) v(xrow_a.xpair0_xor_0) v(xrow_b.xpair0_xor_1) v(xrow_b.xpair0_sb1_1)

* bisection of each latch trip on a forced match-line level, one sense pulse a step in one
* run, so that the operating point is solved once
set lo_a = 0.5
set hi_a = 1.3
set lo_b = 0.5
set hi_b = 1.3
set mid_a = 0.9
set mid_b = 0.9
let step = 0
stop when time > 3n
tran 50p 38n
while step < 7
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  set half = "$&half"
  let out_a = v(match_a)[length(v(match_a)) - 1]
  let out_b = v(match_b)[length(v(match_b)) - 1]
  if out_a > half
    set hi_a = "$mid_a"
  else
    set lo_a = "$mid_a"
  end
  if out_b > half
    set hi_b = "$mid_b"
  else
    set lo_b = "$mid_b"
  end
  let mid = ($lo_a + $hi_a) / 2
  set mid_a = "$&mid"
  let mid = ($lo_b + $hi_b) / 2
  set mid_b = "$&mid"
  let step = step + 1
  if step < 7
    alter vforce_a dc = $mid_a
    alter vforce_b dc = $mid_b
    let t_on = step * 1.2 + 2.4
    let t_off = step * 1.2 + 3.1
    let t_read = (step * 1.2 + 3.0) * 1e-9
    alter vtsense dc = $&t_on
    alter vtoff dc = $&t_off
    set t_read = "$&t_read"
    delete all
    stop when time > $t_read
    resume
  end
end
let trip = ($lo_a + $hi_a) / 2
set trip_a = "$&trip"
let trip = ($lo_b + $hi_b) / 2
set trip_b = "$&trip"
echo "v_trip = $trip_a"
echo "v_trip_match = $trip_b"

* search: the run stops at the evaluate edge of the search cycle, places the sense clock
* 3.0 ns after it, and resumes; EVAL and the lines are released by the timing block
* before the sense clock, so the latches read isolated match lines
alter rforce_a = 1e15
alter rforce_b = 1e15
alter vtsense dc = 1e6
alter vtoff dc = 1e7
delete all
stop when time > 22n
resume
delete all
stop when v(EVALG) > $half
resume
let evaluate = time[length(time) - 1]
let sense = evaluate * 1e9 + 3.0 - 0.05
alter vtsense dc = $&sense
delete all
resume
let trip_a = v(ml_a) * 0 + $trip_a
let trip_b = v(ml_a) * 0 + $trip_b
set wr_singlescale
set wr_vecnames
wrdata mlsense.txt v(EVALG) v(ml_a) v(ml_b) v(match_a) v(match_b) v(sae) v(xrow_a.xpair0_xor_0) v(xrow_b.xpair0_xor_1) v(xrow_b.xpair0_sb1_1) trip_a trip_b
.endc
.end
