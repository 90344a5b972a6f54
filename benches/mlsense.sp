shel mlsense: single-mismatch and matched match lines against the trip of their own latches

.include $ROOT/spice/shel_wires.sp
.include $ROOT/spice/shel_row.sp

vdd VDD 0 {vdd}
vss VSS 0 0

.include $ROOT/benches/windows.sp

* global enables
vblpre BLPRE_n VSS pwl(0 {0} 2.2n {0} 2.3n {vdd} 22.5n {vdd} 22.6n {0} 22.9n {0} 23n {vdd} {28n+late} {vdd} {28.1n+late} {0})
xin_blpre BLPRE_n VSS VSS VDD VDD BLPRE sky130_fd_sc_hd__inv_2
vwren WREN_n VSS pwl(0 {vdd} 2.5n {vdd} 2.6n {0} 12.2n {0} 12.3n {vdd} 12.5n {vdd} 12.6n {0} 22.2n {0} 22.3n {vdd})
xin_wren WREN_n VSS VSS VDD VDD WREN sky130_fd_sc_hd__inv_2
vwlen WLEN_n VSS pwl(0 {vdd} 3n {vdd} 3.1n {0} 12.2n {0} 12.3n {vdd} 13n {vdd} 13.1n {0} 22.2n {0} 22.3n {vdd})
xin_wlen WLEN_n VSS VSS VDD VDD WLEN sky130_fd_sc_hd__inv_2
vsrchen SRCHEN_n VSS pwl(0 {vdd} 22.9n {vdd} 23n {0} {28n+late} {0} {28.1n+late} {vdd})
xin_srchen SRCHEN_n VSS VSS VDD VDD SRCHEN sky130_fd_sc_hd__inv_2
vpreng PRENG_n VSS pwl(0 {0} 22.5n {0} 22.6n {vdd} 22.9n {vdd} 23n {0})
xin_preng PRENG_n VSS VSS VDD VDD PRENG sky130_fd_sc_hd__inv_2
vevalg EVALG_n VSS pwl(0 {vdd} {24n+late} {vdd} {24.1n+late} {0} {28n+late} {0} {28.1n+late} {vdd})
xin_evalg EVALG_n VSS VSS VDD VDD EVALG sky130_fd_sc_hd__inv_2
vprechn PRECHN_n VSS pwl(0 {vdd} 0.5n {vdd} 0.6n {0} 22.5n {0} 22.6n {vdd} {24n+late} {vdd} {24.1n+late} {0})
xin_prechn PRECHN_n VSS VSS VDD VDD PRECHN sky130_fd_sc_hd__inv_2
* the first sense pulse serves the trip search, before any line moves, and sets both outputs high
vsae SAE_n VSS pwl(0 {vdd} 0.8n {vdd} 0.9n {0} 1.3n {0} 1.4n {vdd} {27n+late} {vdd} {27.1n+late} {0} {28n+late} {0} {28.1n+late} {vdd})
xin_sae SAE_n VSS VSS VDD VDD SAE sky130_fd_sc_hd__inv_2
xglobal PRENG EVALG WLEN VSS BLPRE SRCHEN WREN VSS VSS PRECHN SAE VSS shel_global_wires

* word select: word b and the other words in cycle 0, word a in cycle 1, search in cycle 2
vselb SEL_B_n VSS pwl(0 {vdd} 2.35n {vdd} 2.45n {0} 12.35n {0} 12.45n {vdd})
xin_selb SEL_B_n VSS VSS VDD VDD SEL_B sky130_fd_sc_hd__inv_2
vsell SEL_L_n VSS pwl(0 {vdd} 2.35n {vdd} 2.45n {0} 12.35n {0} 12.45n {vdd})
xin_sell SEL_L_n VSS VSS VDD VDD SEL_L sky130_fd_sc_hd__inv_2
vsela SEL_A_n VSS pwl(0 {vdd} 12.35n {vdd} 12.45n {0} 22.35n {0} 22.45n {vdd})
xin_sela SEL_A_n VSS VSS VDD VDD SEL_A sky130_fd_sc_hd__inv_2

* trit code of the mismatch column and the matched column
vd1_0 D1_0_n VSS pwl(0 {0} 22.35n {0} 22.45n {vdd})
xin_d1_0 D1_0_n VSS VSS VDD VDD D1_0 sky130_fd_sc_hd__inv_2
xbw_d1_0 D1_0 VSS shel_bit_wire
vd0_0 D0_0_n VSS pwl(0 {0} 12.35n {0} 12.45n {vdd} 22.35n {vdd} 22.45n {0})
xin_d0_0 D0_0_n VSS VSS VDD VDD D0_0 sky130_fd_sc_hd__inv_2
xbw_d0_0 D0_0 VSS shel_bit_wire
vd1_1 D1_1_n VSS pwl(0 {0})
xin_d1_1 D1_1_n VSS VSS VDD VDD D1_1 sky130_fd_sc_hd__inv_2
xbw_d1_1 D1_1 VSS shel_bit_wire
vd0_1 D0_1_n VSS pwl(0 {vdd})
xin_d0_1 D0_1_n VSS VSS VDD VDD D0_1 sky130_fd_sc_hd__inv_2
xbw_d0_1 D0_1 VSS shel_bit_wire
xbldrv0 D1_0 D0_0 wb1_0 wb0_0 BLPRE SRCHEN WREN VSS VSS bl0 blb0 VDD VSS shel_bldrv
xcolsense0 bl0 blb0 VSS q1_0 q0_0 wb1_0 wb0_0 VDD VSS shel_colsense
xcolwires0 bl0 blb0 VSS shel_column_wires
xbldrv1 D1_1 D0_1 wb1_1 wb0_1 BLPRE SRCHEN WREN VSS VSS bl1 blb1 VDD VSS shel_bldrv
xcolsense1 bl1 blb1 VSS q1_1 q0_1 wb1_1 wb0_1 VDD VSS shel_colsense
xcolwires1 bl1 blb1 VSS shel_column_wires

* columns 2 to 15 carry only words a and b, so one kit inverter drives each line of all even
* and one of all odd columns, rail to rail, and their matching cells discharge no later than
* with the real drivers
vbl_even bl_even_n VSS pwl(0 {0} 12.5n {0} 12.6n {vdd} 22.2n {vdd} 22.3n {0})
xin_bl_even bl_even_n VSS VSS VDD VDD bl_even sky130_fd_sc_hd__inv_2
vblb_even blb_even_n VSS pwl(0 {0} 22.9n {0} 23n {vdd} {28n+late} {vdd} {28.1n+late} {0})
xin_blb_even blb_even_n VSS VSS VDD VDD blb_even sky130_fd_sc_hd__inv_2
vbl_odd bl_odd_n VSS pwl(0 {0} 22.9n {0} 23n {vdd} {28n+late} {vdd} {28.1n+late} {0})
xin_bl_odd bl_odd_n VSS VSS VDD VDD bl_odd sky130_fd_sc_hd__inv_2
vblb_odd blb_odd_n VSS pwl(0 {0} 12.5n {0} 12.6n {vdd} 22.2n {vdd} 22.3n {0})
xin_blb_odd blb_odd_n VSS VSS VDD VDD blb_odd sky130_fd_sc_hd__inv_2
xcolwires2 bl_even blb_even VSS shel_column_wires
xcolwires3 bl_odd blb_odd VSS shel_column_wires
xcolwires4 bl_even blb_even VSS shel_column_wires
xcolwires5 bl_odd blb_odd VSS shel_column_wires
xcolwires6 bl_even blb_even VSS shel_column_wires
xcolwires7 bl_odd blb_odd VSS shel_column_wires
xcolwires8 bl_even blb_even VSS shel_column_wires
xcolwires9 bl_odd blb_odd VSS shel_column_wires
xcolwires10 bl_even blb_even VSS shel_column_wires
xcolwires11 bl_odd blb_odd VSS shel_column_wires
xcolwires12 bl_even blb_even VSS shel_column_wires
xcolwires13 bl_odd blb_odd VSS shel_column_wires
xcolwires14 bl_even blb_even VSS shel_column_wires
xcolwires15 bl_odd blb_odd VSS shel_column_wires

* single-mismatch word a and matched word b
xwldrv_a SEL_A WLEN VSS PRENG EVALG wl_a rl_a pren_a eval_a VDD VSS shel_wldrv
xrow_a bl0 bl1 bl_even bl_odd bl_even bl_odd bl_even bl_odd bl_even bl_odd bl_even bl_odd bl_even bl_odd bl_even bl_odd
+ blb0 blb1 blb_even blb_odd blb_even blb_odd blb_even blb_odd blb_even blb_odd blb_even blb_odd blb_even blb_odd blb_even blb_odd
+ wl_a rl_a pren_a eval_a ml_a PRECHN SAE vref match_a VDD VSS shel_row
xrowwires_a ml_a wl_a rl_a pren_a eval_a VSS shel_row_wires
xmatchload_a match_a VSS VSS VDD VDD matchload_a sky130_fd_sc_hd__inv_1
xwldrv_b SEL_B WLEN VSS PRENG EVALG wl_b rl_b pren_b eval_b VDD VSS shel_wldrv
xrow_b bl0 bl1 bl_even bl_odd bl_even bl_odd bl_even bl_odd bl_even bl_odd bl_even bl_odd bl_even bl_odd bl_even bl_odd
+ blb0 blb1 blb_even blb_odd blb_even blb_odd blb_even blb_odd blb_even blb_odd blb_even blb_odd blb_even blb_odd blb_even blb_odd
+ wl_b rl_b pren_b eval_b ml_b PRECHN SAE vref match_b VDD VSS shel_row
xrowwires_b ml_b wl_b rl_b pren_b eval_b VSS shel_row_wires
xmatchload_b match_b VSS VSS VDD VDD matchload_b sky130_fd_sc_hd__inv_1

* the other 14 words, reduced to their pair on columns 0 and 1 (x, then 0) with a precharged match line
xwldrv_l SEL_L WLEN VSS PRENG EVALG wl_l rl_l pren_l eval_l VDD VSS shel_wldrv
xload0 bl0 blb0 bl1 blb1 wl_l rl_l pren_l eval_l VDD VDD VSS shel_pair
xload1 bl0 blb0 bl1 blb1 wl_l rl_l pren_l eval_l VDD VDD VSS shel_pair
xload2 bl0 blb0 bl1 blb1 wl_l rl_l pren_l eval_l VDD VDD VSS shel_pair
xload3 bl0 blb0 bl1 blb1 wl_l rl_l pren_l eval_l VDD VDD VSS shel_pair
xload4 bl0 blb0 bl1 blb1 wl_l rl_l pren_l eval_l VDD VDD VSS shel_pair
xload5 bl0 blb0 bl1 blb1 wl_l rl_l pren_l eval_l VDD VDD VSS shel_pair
xload6 bl0 blb0 bl1 blb1 wl_l rl_l pren_l eval_l VDD VDD VSS shel_pair
xload7 bl0 blb0 bl1 blb1 wl_l rl_l pren_l eval_l VDD VDD VSS shel_pair
xload8 bl0 blb0 bl1 blb1 wl_l rl_l pren_l eval_l VDD VDD VSS shel_pair
xload9 bl0 blb0 bl1 blb1 wl_l rl_l pren_l eval_l VDD VDD VSS shel_pair
xload10 bl0 blb0 bl1 blb1 wl_l rl_l pren_l eval_l VDD VDD VSS shel_pair
xload11 bl0 blb0 bl1 blb1 wl_l rl_l pren_l eval_l VDD VDD VSS shel_pair
xload12 bl0 blb0 bl1 blb1 wl_l rl_l pren_l eval_l VDD VDD VSS shel_pair
xload13 bl0 blb0 bl1 blb1 wl_l rl_l pren_l eval_l VDD VDD VSS shel_pair

xvref vref VDD VSS shel_vref

* trip search source on each match line, opened to 1e15 ohm for the search
rforce_a xrow_a.ml force_a 1
vforce_a force_a VSS 0
rforce_b xrow_b.ml force_b 1
vforce_b force_b VSS 0

.control
set num_threads=1
save v(vdd) v(match_a) v(match_b)

* bisection of each latch trip on a dc match-line level
set lo_a = 0.2
set hi_a = 1.6
set lo_b = 0.2
set hi_b = 1.6
let step = 0
while step < 9
  let mid = ($lo_a + $hi_a) / 2
  set mid_a = "$&mid"
  let mid = ($lo_b + $hi_b) / 2
  set mid_b = "$&mid"
  alter vforce_a dc = $mid_a
  alter vforce_b dc = $mid_b
  tran 50p 1.8n
  let half = v(vdd)[length(v(vdd)) - 1] / 2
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
  destroy all
  let step = step + 1
end
let trip = ($lo_a + $hi_a) / 2
set trip_a = "$&trip"
let trip = ($lo_b + $hi_b) / 2
set trip_b = "$&trip"
echo "v_trip = $trip_a"
echo "v_trip_match = $trip_b"

* search
alter rforce_a = 1e15
alter rforce_b = 1e15
delete all
save v(eval_a) v(xrow_a.ml) v(xrow_b.ml) v(match_a) v(match_b) v(xrow_a.xpair0.xor_0) v(xrow_b.xpair0.xor_1) v(xrow_b.xpair0.sb1_1)
tran 50p 30n
let trip_a = v(xrow_a.ml) * 0 + $trip_a
let trip_b = v(xrow_a.ml) * 0 + $trip_b
set wr_singlescale
set wr_vecnames
wrdata mlsense.txt v(eval_a) v(xrow_a.ml) v(xrow_b.ml) v(match_a) v(match_b) v(xrow_a.xpair0.xor_0) v(xrow_b.xpair0.xor_1) v(xrow_b.xpair0.sb1_1) trip_a trip_b
.endc
.end
