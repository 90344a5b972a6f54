shel colsense: trip of each column latch against the column reference, and the latch delay

.include $ROOT/spice/shel_wires.sp

vdd VDD 0 {vdd}
vss VSS 0 0

* discharge from 0.5 ns, precharge from 0.8 ns, decision at 2.5 ns
vdis DIS_n VSS pwl(0 {vdd} 0.5n {vdd} 0.6n 0 0.8n 0 0.9n {vdd})
xin_dis DIS_n VSS VSS VDD VDD DIS sky130_fd_sc_hd__inv_4
vblpre BLPRE_n VSS pwl(0 {vdd} 0.8n {vdd} 0.9n 0 1.6n 0 1.7n {vdd})
xin_blpre BLPRE_n VSS VSS VDD VDD BLPRE sky130_fd_sc_hd__inv_4
vrdlat RDLAT_n VSS pwl(0 {vdd} 2.5n {vdd} 2.6n 0)
xin_rdlat RDLAT_n VSS VSS VDD VDD RDLAT sky130_fd_sc_hd__inv_4

* enable wires along the 16 columns, 160 um
cdis DIS VSS 32f
cblpre BLPRE VSS 32f
crdlat RDLAT VSS 32f

* each line carries its 16 cells, the column wire and an idle driver, and is set through
* 100 kohm, so it floats through the decision and takes the kickback as a read line does;
* leakage through that resistor moves the line, so its own level is taken as the trip
xword0 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword1 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword2 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword3 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword4 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword5 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword6 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword7 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword8 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword9 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword10 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword11 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword12 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword13 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword14 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xword15 bl blb VSS VSS VSS VSS VSS VSS VDD VDD VSS shel_pair
xcolumn bl blb VSS shel_column_wires
xsegments bl blb VSS shel_column_segments words=16
xbldrv VSS VDD VSS VDD VSS VSS VSS VSS VSS VSS VSS VDD bl blb VDD VSS shel_bldrv
rforce_bl bl force_bl 100k
vforce_bl force_bl VSS 0
rforce_blb blb force_blb 100k
vforce_blb force_blb VSS 0

xsense bl blb BLPRE DIS RDLAT q1 q0 wb1n wb0n VDD VSS shel_colsense
xq1load q1 VSS VSS VDD VDD q1_load sky130_fd_sc_hd__inv_1
xq0load q0 VSS VSS VDD VDD q0_load sky130_fd_sc_hd__inv_1
xwb1load wb1n VSS VSS VDD VDD wb1_load sky130_fd_sc_hd__inv_2
xwb0load wb0n VSS VSS VDD VDD wb0_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(vdd) v(q1) v(q0) v(xsense.ref)

* reference just before the decision, with both lines at 0 V, to centre the search
tran 20p 2.55n
let ref_end = v(xsense.ref)[length(v(xsense.ref)) - 1]
set centre = "$&ref_end"
destroy all

* bisection of each latch trip on a dc line level within 0.15 V of the reference; q = 1 reads
* the line as fallen, so the trip lies above that level
let half_range = 0.15
let bound = $centre - half_range
set lo_bl = "$&bound"
set lo_blb = "$&bound"
let bound = $centre + half_range
set hi_bl = "$&bound"
set hi_blb = "$&bound"
let step = 0
while step < 8
  let mid = ($lo_bl + $hi_bl) / 2
  set mid_bl = "$&mid"
  let mid = ($lo_blb + $hi_blb) / 2
  set mid_blb = "$&mid"
  alter vforce_bl dc = $mid_bl
  alter vforce_blb dc = $mid_blb
  tran 25p 4.2n
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  let out_bl = v(q1)[length(v(q1)) - 1]
  let out_blb = v(q0)[length(v(q0)) - 1]
  if out_bl > half
    set lo_bl = "$mid_bl"
  else
    set hi_bl = "$mid_bl"
  end
  if out_blb > half
    set lo_blb = "$mid_blb"
  else
    set hi_blb = "$mid_blb"
  end
  destroy all
  let step = step + 1
end
let trip = ($lo_bl + $hi_bl) / 2
alter vforce_bl dc = $&trip
let trip = ($lo_blb + $hi_blb) / 2
alter vforce_blb dc = $&trip
save v(bl) v(blb) v(xsense.ref)
tran 20p 2.55n
let level = v(bl)[length(v(bl)) - 1]
set trip_bl = "$&level"
let level = v(blb)[length(v(blb)) - 1]
set trip_blb = "$&level"
let level = v(xsense.ref)[length(v(xsense.ref)) - 1]
set ref = "$&level"
destroy all

* decision with bl 200 mV below and blb 80 mV above the reference, as in a read at its
* decision time
let level = $ref - 0.2
alter vforce_bl dc = $&level
let level = $ref + 0.08
alter vforce_blb dc = $&level
save v(RDLAT) v(q1) v(wb0n) v(xsense.ref)
tran 20p 4.2n
let ref_start = v(RDLAT) * 0 + $ref
let trip_bl = v(RDLAT) * 0 + $trip_bl
let trip_blb = v(RDLAT) * 0 + $trip_blb
let centre = v(RDLAT) * 0 + $centre
let span = v(RDLAT) * 0 + 0.15
set wr_singlescale
set wr_vecnames
wrdata colsense.txt v(RDLAT) v(q1) v(wb0n) v(xsense.ref) ref_start trip_bl trip_blb centre span
.endc
.end
