shel row: single-mismatch match-line fall of the drawn row, mismatch at the far and the near column

vdd VDD 0 {vdd}
vss VSS 0 0

* row controls; the first sense pulse serves the trip search, before any line moves
vwl wl_n VSS pwl(0 {vdd} 2.2n {vdd} 2.3n {0} 4.7n {0} 4.8n {vdd})
xin_wl wl_n VSS VSS VDD VDD wl sky130_fd_sc_hd__inv_4
vrl rl_n VSS {vdd}
xin_rl rl_n VSS VSS VDD VDD rl sky130_fd_sc_hd__inv_2
vpren pren_n VSS pwl(0 {0} 2n {0} 2.1n {vdd} 5.4n {vdd} 5.5n {0} 10n {0} 10.1n {vdd} 11.4n {vdd} 11.5n {0})
xin_pren pren_n VSS VSS VDD VDD pren sky130_fd_sc_hd__inv_2
veval eval_n VSS pwl(0 {vdd} 8n {vdd} 8.1n {0} 10n {0} 10.1n {vdd} 14n {vdd} 14.1n {0})
xin_eval eval_n VSS VSS VDD VDD eval sky130_fd_sc_hd__inv_2
vprechn prechn_n VSS pwl(0 {0} 2n {0} 2.1n {vdd} 7.9n {vdd} 8n {0} 10n {0} 10.1n {vdd} 13.9n {vdd} 14n {0})
xin_prechn prechn_n VSS VSS VDD VDD prechn sky130_fd_sc_hd__inv_1
vsae sae_n VSS pwl(0 {vdd} 0.8n {vdd} 0.9n {0} 8n {0} 8.1n {vdd} 9.5n {vdd} 9.6n {0} 14n {0} 14.1n {vdd} 15.5n {vdd} 15.6n {0})
xin_sae sae_n VSS VSS VDD VDD sae sky130_fd_sc_hd__inv_2
vvref vref_src VSS {vdd / 2}
rvref vref_src vref 1k

* lines: every cell written to 0, then keys that miss only at column 0 and only at column 15
vbl0 bl0_n VSS pwl(0 {0} 11.5n {0} 11.6n {vdd})
xin_bl0 bl0_n VSS VSS VDD VDD bl0 sky130_fd_sc_hd__inv_2
vblb0 blb0_n VSS pwl(0 {0} 2.2n {0} 2.3n {vdd} 5n {vdd} 5.1n {0} 5.5n {0} 5.6n {vdd} 10n {vdd} 10.1n {0})
xin_blb0 blb0_n VSS VSS VDD VDD blb0 sky130_fd_sc_hd__inv_2
vbl15 bl15_n VSS pwl(0 {0} 5.5n {0} 5.6n {vdd} 10n {vdd} 10.1n {0})
xin_bl15 bl15_n VSS VSS VDD VDD bl15 sky130_fd_sc_hd__inv_2
vblb15 blb15_n VSS pwl(0 {0} 2.2n {0} 2.3n {vdd} 5n {vdd} 5.1n {0} 11.5n {0} 11.6n {vdd})
xin_blb15 blb15_n VSS VSS VDD VDD blb15 sky130_fd_sc_hd__inv_2
vbl bl_n VSS pwl(0 {0} 5.5n {0} 5.6n {vdd} 10n {vdd} 10.1n {0} 11.5n {0} 11.6n {vdd})
xin_bl bl_n VSS VSS VDD VDD bl sky130_fd_sc_hd__inv_4
vblb blb_n VSS pwl(0 {0} 2.2n {0} 2.3n {vdd} 5n {vdd} 5.1n {0})
xin_blb blb_n VSS VSS VDD VDD blb sky130_fd_sc_hd__inv_4

xrow bl0 bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl15
+ blb0 blb blb blb blb blb blb blb blb blb blb blb blb blb blb blb15
+ wl rl pren eval ml prechn sae vref match VDD VSS shel_row
xmatchload match VSS VSS VDD VDD matchload sky130_fd_sc_hd__inv_1

* trip search source on the match line, opened to 1e15 ohm for the searches
rforce ml force 1
vforce force VSS 0

.control
set num_threads=1
save v(vdd) v(match)

* bisection of the latch trip on a dc match-line level
set lo = 0.2
set hi = 1.6
let step = 0
while step < 9
  let mid = ($lo + $hi) / 2
  set mid_v = "$&mid"
  alter vforce dc = $mid_v
  tran 50p 1.8n
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  let out = v(match)[length(v(match)) - 1]
  if out > half
    set hi = "$mid_v"
  else
    set lo = "$mid_v"
  end
  destroy all
  let step = step + 1
end
let middle = ($lo + $hi) / 2
set trip_v = "$&middle"
echo "v_trip = $trip_v"

* write, then the two searches
alter rforce = 1e15
delete all
save v(eval) v(ml) v(sae) v(match)
tran 10p 17n
let trip = v(eval) * 0 + $trip_v
set wr_singlescale
set wr_vecnames
wrdata row.txt v(eval) v(ml) v(sae) v(match) trip
.endc
.end
