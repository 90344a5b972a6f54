shel devices: stored high through the bit-line driver beside 15 X words, with its read and X-cell currents

.include $ROOT/spice/shel_wires.sp

vdd VDD 0 {vdd}
vss VSS 0 0

* X into words 1 to 15 from 2 ns to 9 ns; write-back of word 0 from a stored 0 from 11.5 ns,
* read at 21.5 ns; refresh write-back of word 0 from 31.5 ns, read at 41.5 ns; each
* write-back has RL high and the XOR precharge off, and that of word 0 lasts 3.5 ns, the
* shortest at ss; each read starts with a 0.4 ns discharge and a 0.7 ns precharge
vwlx wlx_n VSS pwl(0 {vdd} 2n {vdd} 2.1n 0 9n 0 9.1n {vdd})
xin_wlx wlx_n VSS VSS VDD VDD wlx sky130_fd_sc_hd__inv_4
vrlx rlx_n VSS pwl(0 {vdd} 1.8n {vdd} 1.9n 0 9.3n 0 9.4n {vdd})
xin_rlx rlx_n VSS VSS VDD VDD rlx sky130_fd_sc_hd__inv_4
vwl0 wl0_n VSS pwl(0 {vdd} 11.5n {vdd} 11.6n 0 15n 0 15.1n {vdd} 31.5n {vdd} 31.6n 0 35n 0 35.1n {vdd})
xin_wl0 wl0_n VSS VSS VDD VDD wl0 sky130_fd_sc_hd__inv_4
vrl0 rl0_n VSS pwl(0 {vdd} 11n {vdd} 11.1n 0 15.2n 0 15.3n {vdd} 21.5n {vdd} 21.6n 0 24n 0 24.1n {vdd}
+ 31n {vdd} 31.1n 0 35.2n 0 35.3n {vdd} 41.5n {vdd} 41.6n 0)
xin_rl0 rl0_n VSS VSS VDD VDD rl0 sky130_fd_sc_hd__inv_4
vpren0 pren0_n VSS pwl(0 {vdd} 10.2n {vdd} 10.3n 0 20.85n 0 20.95n {vdd} 21.4n {vdd} 21.5n 0 24.1n 0 24.2n {vdd}
+ 30.2n {vdd} 30.3n 0 40.85n 0 40.95n {vdd} 41.4n {vdd} 41.5n 0)
xin_pren0 pren0_n VSS VSS VDD VDD pren0 sky130_fd_sc_hd__inv_4
vprenx prenx_n VSS pwl(0 {vdd} 1.5n {vdd} 1.6n 0 9.4n 0 9.5n {vdd} 10.2n {vdd} 10.3n 0 20.85n 0 20.95n {vdd}
+ 30.2n {vdd} 30.3n 0 40.85n 0 40.95n {vdd})
xin_prenx prenx_n VSS VSS VDD VDD prenx sky130_fd_sc_hd__inv_4
vdis DIS_n VSS pwl(0 {vdd} 10.3n {vdd} 10.4n 0 10.7n 0 10.8n {vdd} 20.3n {vdd} 20.4n 0 20.7n 0 20.8n {vdd}
+ 30.3n {vdd} 30.4n 0 30.7n 0 30.8n {vdd} 40.3n {vdd} 40.4n 0 40.7n 0 40.8n {vdd})
xin_dis DIS_n VSS VSS VDD VDD DIS sky130_fd_sc_hd__inv_8
vblpre BLPRE_n VSS pwl(0 0 1.9n 0 2n {vdd} 20.7n {vdd} 20.8n 0 21.5n 0 21.6n {vdd} 24.2n {vdd} 24.3n 0
+ 30.2n 0 30.3n {vdd} 40.7n {vdd} 40.8n 0 41.5n 0 41.6n {vdd})
xin_blpre BLPRE_n VSS VSS VDD VDD BLPRE sky130_fd_sc_hd__inv_8
vwben WBEN_n VSS pwl(0 {vdd} 2n {vdd} 2.1n 0 9.2n 0 9.3n {vdd} 11.5n {vdd} 11.6n 0 15n 0 15.1n {vdd}
+ 31.5n {vdd} 31.6n 0 35n 0 35.1n {vdd})
xin_wben WBEN_n VSS VSS VDD VDD WBEN sky130_fd_sc_hd__inv_8
xin_wbenn WBEN VSS VSS VDD VDD WBENN sky130_fd_sc_hd__inv_8
cwlx wlx VSS 100f
crlx rlx VSS 30f
cwl0 wl0 VSS 100f
crl0 rl0 VSS 30f
cpren0 pren0 VSS 30f
cprenx prenx VSS 30f
cdis DIS VSS 32f
cblpre BLPRE VSS 32f
cwben WBEN VSS 32f
cwbenn WBENN VSS 32f

* write-back data: X first, then 0 into column 0 and 1 into column 1
vwb1n_0 wb1n_0_n VSS {vdd}
xin_wb1n_0 wb1n_0_n VSS VSS VDD VDD wb1n_0 sky130_fd_sc_hd__inv_2
vwb0n_0 wb0n_0_n VSS pwl(0 {vdd} 10n {vdd} 10.1n 0)
xin_wb0n_0 wb0n_0_n VSS VSS VDD VDD wb0n_0 sky130_fd_sc_hd__inv_2
vwb1n_1 wb1n_1_n VSS pwl(0 {vdd} 10n {vdd} 10.1n 0)
xin_wb1n_1 wb1n_1_n VSS VSS VDD VDD wb1n_1 sky130_fd_sc_hd__inv_2
vwb0n_1 wb0n_1_n VSS {vdd}
xin_wb0n_1 wb0n_1_n VSS VSS VDD VDD wb0n_1 sky130_fd_sc_hd__inv_2

xbldrv0 VSS VDD VSS VDD wb1n_0 wb0n_0 BLPRE DIS VSS VSS WBEN WBENN bl0 blb0 VDD VSS shel_bldrv
xbldrv1 VSS VDD VSS VDD wb1n_1 wb0n_1 BLPRE DIS VSS VSS WBEN WBENN bl1 blb1 VDD VSS shel_bldrv
xcolumn0 bl0 blb0 VSS shel_column_wires
xsegments0 bl0 blb0 VSS shel_column_segments words=16
xcolumn1 bl1 blb1 VSS shel_column_wires
xsegments1 bl1 blb1 VSS shel_column_segments words=16

xword0 bl0 blb0 bl1 blb1 wl0 rl0 pren0 VSS VDD VDD VSS shel_pair
xword1 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
xword2 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
xword3 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
xword4 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
xword5 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
xword6 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
xword7 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
xword8 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
xword9 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
xword10 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
xword11 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
xword12 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
xword13 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
xword14 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
xword15 bl0 blb0 bl1 blb1 wlx rlx prenx VSS VDD VDD VSS shel_pair
.ic v(xword0.sb1_0)=0 v(xword0.sb0_0)=0 v(xword0.sb1_1)=0 v(xword0.sb0_1)=0

* probe pairs biased from the transient's levels after it, their storage nodes forced: a cell
* reading through Tc and Trx, an X cell between a line at the precharge level and a low line,
* a stored low beside a line at the precharge level, and a storage node charged by a ramp
xread read_d VSS VSS VSS VSS VDD VDD VSS VDD VDD VSS shel_pair
vread_d read_d VSS 0
vread_g xread.sb1_0 VSS 0
vread_off xread.sb0_0 VSS 0
xx x_h VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS shel_pair
vx_h x_h VSS 0
vx_g1 xx.sb1_0 VSS 0
vx_g0 xx.sb0_0 VSS 0
xleak leak_d leak_d VSS VSS VSS VSS VDD VSS VDD VDD VSS shel_pair
vleak_d leak_d VSS 0
vleak_s xleak.sb1_0 VSS 0
xnode VSS VSS VSS VSS VSS VDD VDD VSS VDD VDD VSS shel_pair
vnode xnode.sb1_0 VSS pwl(0 0 1n 0 2n 0.1)

.control
set num_threads=1
save v(vdd) v(bl0) v(blb0) v(xword0.sb1_0) v(xword0.sb0_0) v(xword0.sb0_1) v(xword1.sb1_0)
tran 20p 42.2n

* high line and low line in the last 0.5 ns of the first write-back, stored low after it
meas tran line_high min v(bl0) from=14.5n to=15n
meas tran line_low max v(blb0) from=14.5n to=15n
meas tran stored_low find v(xword0.sb0_0) at=15.4n
* stored high of the write from 0 and of the refresh, 0.5 ns after RL rises in the reads
meas tran write_high find v(xword0.sb1_0) at=22.1n
meas tran write_high_1 find v(xword0.sb0_1) at=22.1n
meas tran refresh_high find v(xword0.sb1_0) at=42.1n
meas tran refresh_high_1 find v(xword0.sb0_1) at=42.1n
meas tran precharge find v(bl0) at=41.6n
meas tran x_level find v(xword1.sb1_0) at=10.4n
let sag = (v(vdd)[length(v(vdd)) - 1] - line_high) * 1e3
let written = (write_high + write_high_1 - abs(write_high - write_high_1)) / 2
let refreshed = (refresh_high + refresh_high_1 - abs(refresh_high - refresh_high_1)) / 2
set written = "$&written"
set refreshed = "$&refreshed"
set precharge = "$&precharge"
let low_mv = stored_low * 1e3
echo "v_write = $&written"
echo "v_refresh = $&refreshed"
echo "v_precharge = $&precharge"
echo "v_x = $&x_level"
echo "v_stored_low_mv = $&low_mv"
echo "v_high_sag_mv = $&sag"
let line_mv = line_low * 1e3
echo "v_low_line_mv = $&line_mv"
destroy all

* storage node capacitance from the charging current of the ramp
save i(vnode)
tran 10p 2n
meas tran i_ramp avg i(vnode) from=1.5n to=2n
let c_node = -i_ramp / (0.1 / 1n) * 1e15
set c_node = "$&c_node"
echo "c_node_ff = $c_node"
destroy all

* currents at the stored levels: read with the line at its precharge level, X cell from a
* line at that level into a low line, and leakage into a stored low through Tw
alter vread_g dc = $refreshed
alter vread_d dc = $precharge
alter vx_g1 dc = $refreshed
alter vx_g0 dc = $refreshed
alter vx_h dc = $precharge
alter vleak_d dc = $precharge
save vread_d#branch vx_h#branch vleak_s#branch
op
let i_read = -vread_d#branch * 1e6
let i_x = -vx_h#branch * 1e6
let i_leak = vleak_s#branch * 1e12
let per_ff = i_leak / $c_node
echo "i_read_ua = $&i_read"
echo "i_x_ua = $&i_x"
echo "i_leak_pa = $&i_leak"
echo "leak_pa_per_ff = $&per_ff"
alter vread_g dc = $written
save vread_d#branch
op
let i_read = -vread_d#branch * 1e6
echo "i_read_write_ua = $&i_read"
.endc
.end
