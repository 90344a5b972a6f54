# Design notes

## Changes from the plan

### Macro periphery at transistor level
The bit-line drivers, column senses, word-line drivers, input registers and timing block are
drawn from single devices, sized for their loads, instead of kit standard cells. A whole-macro
run then holds about 0.8 MB a device for under 4,000 devices. The counts, from the netlists
that `make netlist` writes:

| block | count | MOS each | MOS |
|---|---|---|---|
| shel_pair | 128 | 15 | 1,920 |
| shel_mlsense | 16 | 16 | 256 |
| shel_wldrv | 16 | 13 | 208 |
| shel_bldrv | 16 | 20 | 320 |
| shel_colsense, with its column reference | 16 | 30 | 480 |
| shel_dff (SEL, D) | 48 | 11 | 528 |
| shel_timing, with its request registers | 1 | 272 | 272 |
| total | | | 3,984 |

The evaluate line of every row is driven straight from the timing block's EVALG output
(about 620 fF), so the word-line driver carries no evaluate buffer. The register's output
delay comes from a 3.6 x 3.6 um MIM capacitor on QN, not a MOS capacitor.

### Written high and the write path
A stored high written through the nMOS access device from a line at the nMOS precharge level
sits at about 0.75 V at ss -40 C 1.62 V, and Tc then reads at under 1 uA. Three changes raise
the level that a read sees. The write-back drives a high line to full VDD through a pMOS, so
the access device is not starved of drain voltage. The access device is wide and short
(2/0.15 um), which adds about 40 mV in the 3.5 ns write-back pulse against 0.5/0.5 um. RL is
high through the write-back, so the selected word's XOR node is at 0 V and Tc's channel is
formed while the stored level is set, as in a read, and a read loses nothing to the coupling
of that channel (about 35 mV when the level is set with the XOR node high or floating). The
write-back pMOS carries the Tc and Trx current of every cell written high, and the
write-back pull-down holds a low line against the X cells of the other 15 words, which
conduct from the high line while the XOR precharge is off. At ff 85 C the low line still
sits at 83 mV (read bench, CI run of 749e40a), and the line's precharge for the next cycle
lifts the written low by a further 90 mV once WL is low. A scratch run of one cell on a 40 fF
line at ss -40 C 1.62 V, through a 3.5 ns pulse, gave 0.826 V after the word line falls,
against 0.745 V for the first circuit.

Every write goes through the column sense. The lines and the column references are
discharged and precharged as for a read, and with no word reading and every XOR precharge
on, the drivers pull the line of each code bit 1 low. The line of a code bit 0 then floats
exactly as an unread line does, with no cell loading it, the column sense latches the lines
as a read would, and the write-back drives the latched code back. One write-back path then
serves writes and refreshes, and Q shows the word just written. Each read, write and refresh
cycle begins by discharging every line (DIS) from the guard, once every word line is below
0.3 V, then precharges them, so that a line that a write-back left at VDD does not start a
read above the precharge level, whatever searches and cycles with no request came since.
DIS is the AND of the guard, the guard window (read_line_n) and the registered line request
(line_op), with one inverter after the gate. line_op settles before the guard at every
corner, because the register output read_n drives only its own inverter and the line_op
gate, and the write drive gate takes the request through a separate inverter, so DIS has
the same width and peak after every request. It does not reach the rail at 1.62 V (Missed
limits and attempts).

### Cell sizes
Tw is 2/0.15 um and Tc 1.8/1.0 um. A longer Tc reads better at ss for the same X-cell
current, because its threshold is lower there: at the level a 3.5 ns write-back leaves at
ss -40 C 1.62 V it reads 6.5 uA against 3.7 uA for 1/0.5 um, and an X cell draws 19.6 uA at tt
(`make devices`, schematic). Read current per unit of bit-line capacitance after that
write-back is flat for Tw from 1.5 to 2.5 um wide and best at 2 um; a 1 um Tw loses a third of
it. The X-cell budget of 40 uA ns at tt then allows a hold of about 2 ns from compare start to
release. Leakage into a stored low at ff 85 C 1.98 V is about 3.6 pA per fF of storage node,
against the 100 pA per fF that retention allows.

### Column sense
Each line has a clocked latch of the StrongARM kind (lvt input pair 6/0.3 um, lvt tail and
cross-coupled nMOS, an equaliser across the internal nodes) against a column reference
instead of an inverter. The reference is a replica line with lvt pull-up and discharge
devices twice the line's, into a MIM capacitance twice the line's, so that it tracks the
precharge level and its slow subthreshold tail at every corner, with the kickback of its two
latches matching a line's one. A 2.5 x 2.5 um MIM capacitor from BLPRE couples it down when
the precharge ends, so that it sits below a line that was precharged and left floating. A line must then fall by that step plus the latch offset, under
120 mV, instead of the 250 mV to the first inverter's trip. A line that is already that far
down when its precharge ends, as at ff where RL rises during the precharge, is read at the
precharge's end. The column latch decides on the
rising edge of RDLAT and holds its outputs while RDLAT is high, which lasts until the next
read or write resets it, so no output latch is needed. `read_time` is measured to the
reference less the latch offset bound of the own row `colsense_offset` (25 mV, the mean plus
three standard deviations of 20 mismatch samples of the latch alone), and the opposite
line's margin to the reference plus the bound of `colsense_offset_rise` (35 mV); the read
measurement takes both bounds from `signoff/shel.toml`.

The bit line carries about 87 fF at tt (93 fF at ss): 20 fF of estimated wire, 41.5 fF from
the 16 cells, 5.1 fF of latch input, 6.4 fF of pull-up and discharge and about 14 fF from the
other driver devices.

In reads of the whole macro the held line stands closer to the reference than in the read
bench's one sequence (word 0 read after a write of X into word 1). In scratch array runs
(`signoff sim`) on the circuits of commit 530e8bf, with the lines and column references
saved, the lowest held line over its reference up to RDLAT over the 21 reads of the routing
table was 42.1 mV at tt, 102.4 mV at ss, 12.1 mV at ff, 9.9 mV at sf and 85.2 mV at fs. At
ff 16 of the 21 reads and at sf 10 came under the 35 mV bound of `colsense_offset_rise`
before RDLAT, the bound that `read_x_neighbours` measures against; those runs read every
trit right. On the read bench's sequence the same circuits keep 3.7 mV over that bound at sf
(CI run of commit b32a43f), where those of commit f12f927 kept 16.4 mV (CI run of f12f927).

### Read clamp
In a read the unselected words keep their XOR precharge on, and only the selected word's
PREN goes off, just before its RL rises. An unselected cell with a stored high then feeds its falling line
from VDD through Tpre and Tc once the line is a threshold below the stored high, which holds
the line above the level at which X cells could join BL to BLB, and its XOR node, held at
VDD, can never pass charge from the opposite line. The clamp of the first circuit in the
bit-line driver goes. The XOR precharge is off during DIS, compare and write-back, so that no
current runs from Tpre through Tc into a low line there, and every word's PREN is off before
DRV rises at compare start. In the drive phase of a write it stays on, because the line of a
code bit 0 must float unloaded, and the cells on a driven line then draw current from Tpre
for the length of that phase.

### Match-line sense
The output latch goes. SAE falls at the evaluate edge, which resets the latch, rises at the
sense time and stays high until the next search's evaluate edge, and MATCH is the latch's
buffered output. MATCH then follows the latch in either direction whenever SAE reaches the
rail, and it is valid from the sense until the next search's evaluate edge.

### Registered macro inputs
SRCH, WR, RD, SEL[15:0], D1[15:0] and D0[15:0] are captured by lean master-slave registers
(`shel_dff`) on the buffered CLK. Their outputs are slowed after the sampling point, so that
WLEN and WBEN, which fall from CLK by the shortest path, are low at least 0.1 ns before SEL
and D change, while the pins keep their setup time of 0.5 ns and hold time of 0.3 ns to CLK
rise at every corner. A cycle executes the request that the logic launched on the previous
CLK rise.

| pin | direction | timing |
|---|---|---|
| CLK | in | rising edge starts the cycle, duty cycle free |
| SRCH, WR, RD | in | setup 0.5 ns, hold 0.3 ns to CLK rise; RD and WR together request a refresh |
| SEL[15:0] | in | one-hot word select, same setup and hold |
| D1[15:0], D0[15:0] | in | trit code, same setup and hold |
| MATCH[15:0] | out | valid from 9.5 ns after the CLK rise that starts the search until the next search's evaluate edge |
| Q1[15:0], Q0[15:0] | out | valid from 9.5 ns after the CLK rise that starts a read or write until the next read or write resets the column latches |

### High search line held during compare
The bit-line driver keeps the nMOS pull-up of the line that must stay high turned on from the
end of precharge until the lines are released, and only the line that the key pulls low is
released from its pull-up. An X cell conducts from the high line to the low line for as long
as both are held, and a floating high line would be pulled down by the X cells of the
column, so a mismatching cell's XOR node would follow it down and its word would match. The
pull-up holds the line above the mismatching XOR node's threshold with X stored in all 15
other words of the column, at every corner, and the mlsense bench stores exactly that.

### Process corners
In this kit's corner parameters, sf is fast nMOS with slow pMOS and fs is slow nMOS with
fast pMOS (at 85 C and 1.62 V a 1/0.15 um nfet_01v8 draws 348 uA at sf, 315 uA at tt and
283 uA at fs with 0.9 V across it). The locked retention row at fs 85 C 1.62 V therefore
holds slow nMOS at low supply, and an own retention row at sf 85 C 1.62 V holds the
leakier case.

### Benches on the real timing
The match-line, read and retention benches take every enable from the timing block at their
own corner, driven by CLK and the request pins through kit inverters. The match-line bench
finds the evaluate edge in a short first run and then places the sense clock 3.0 ns after it
from a source, because the row states the sense clock against the evaluate edge. EVAL and
the line release stay where the timing block puts them, so the latches read an isolated
match line. Every step of the latch's trip search starts from the same operating point, with
the match line forced to 0.9 V, and then moves the line to its level, because an operating
point per level failed to converge for some mismatch samples and then ran for 20 minutes.
The trip search runs in the first write cycle, where EVAL stays off and the forced match
lines do not depend on PRECHN, so that it adds no time to the run, and the match lines are released one cycle before the
search.

### Drawn row in the benches
Every full word row in the benches is the extracted row (capacitance only), which carries its
own ML, WL, RL, PREN and EVAL wires and its segment of each bit line. A bench that reduces a
word to one pair keeps that word's estimated row wires, and `shel_column_segments` adds
1.5 fF a word to each line for the words that have no row, as the drawn row has. The column
wire outside the rows, to the drivers and the sense, is 4 fF a line. A reduced word's
evaluate line is estimated as 36 fF (`shel_eval_rest`).

### Time steps of the benches
A latch that decides inside one time step has two solutions there, and ngspice's error
control does not always cut a step that spans a clock edge coming after a quiet stretch. Every
bench with a column or match-line latch therefore keeps its steps at 0.1 ns or less through
its clocked cycles: the array and energy benches by their maximum step, the read and
match-line benches by their 50 ps print step (ngspice's default maximum), the column-sense
bench by 20 to 25 ps, and the retention bench, which must step through microseconds of hold,
by a generated source whose corners, 0.2 ns apart through each cycle with a request and for
2 ns after every other CLK rise, make ngspice restart its step; its steps still grow to
10 ns while the words hold. A CLK rise with no request only ends a write-back or a search,
and no latch decides after it.

A smooth pacer was tried instead of the corners: a 0.7 GHz sine on 1 pF, gated to the same
cycles, bounds the step through ngspice's own error control and restarts nothing. It took
the retention run at ff from 3,635 to 2,092 time points, but samples 2 and 3 then gave 17
and 9 errors, as without any pacer, so it was not adopted.

Every configuration runs ngspice with device bypass, which skips the evaluation of a device
whose terminal voltages did not move. On the CI decks of 749e40a it cut a match-line run
by 17 %, a read run at ss by 14 % and a retention run at ff by 13 %, and moved their
figures by at most 3 mV and 4 ps.

## Design failures

Every figure here is from the schematic with estimated wire loads: from the bench named in the
row run by `signoff sim` at the corner it names, or, where the row says so, from a scratch
ngspice run of one block. None comes from the model or an extracted layout.

| block | failure | cause | fix |
|---|---|---|---|
| shel_pair | a falling line pulled a stored high down by about 130 mV through Tc (2/1) | the floating storage gate follows Tc's channel | Tc kept at 1/1 with a 16 fF MIM capacitor (about twice its gate) on each storage node, 80 mV left |
| shel_pair | the matched word reads as a miss at ss -40 C, 1.62 V | the stored high written through the nfet_01v8 access device is only 0.80 to 0.85 V, so the matching XOR falls too slowly for the 1.8 ns fs window the bench takes at 1.62 V | open; the same deck passed with the 2.4 ns window of the timing block at ss (scratch run) |
| shel_pair | read at ss -40 C takes 17.1 ns (read bench) | stored high 0.745 V after a 3.5 ns write-back through Tw 0.5/0.5 leaves Tc near threshold | open, the cell needs about five times the read current at ss |
| shel_vref | the first divider drew 86 uA at tt | sheet resistance of res_high_po_0p35 misread | L = 60 um, about 15 uA |
| mlsense bench | the trip search always returned the top of its range | the bisection moved the wrong bound | MATCH high moves the upper bound down; a trip at a range end is an error |
| shel_bldrv | the first read clamp (two 4/1 diode drops) settled at 0.45 to 0.50 V at ff, below the X-cell turn-on, and the opposite line tripped 7.5 ns after RL | clamp too low | first drop is an RDLAT-switched 8/0.15 lvt device, clamp 0.62 V at ff, the opposite line then holds over 17.8 ns at every corner |
| shel_bldrv | BLPRE falling pulled both floating lines down by about 0.1 V at read start | gate charge of the 12 um pull-up | pull-up reduced to 6 um |
| shel_colsense | read time 4.14 ns at fs | inverter trip too low under the precharge level | weaker nMOS (0.5 um) raises the trip and cuts line load, fs 2.24 ns |
| shel_colsense | a 4 um sense pMOS and 12 um clamp diodes made the read slower | added line capacitance outweighed the higher trip | reverted |
| shel_timing | REF, WREN and WLEN came up at the start of a refresh cycle | a 0.15 ns reset pulse did not clear the write-back and restore latches | those latches are reset by the 0.4 ns precharge window |
| shel_timing | enable edges of 0.5 to 1 ns | three-high pull-up gates driving 16 loads | WREN from nor2_4 |
| shel_timing | pulses narrowed about 0.065 ns a stage | clkdlybuf4s50 rises slower than it falls | an inverter after each long delay cell |
| shel_timing | the whole macro at tt read X trits of 8 words as 0, 1 or empty (array run, 42 of 800 checks wrong) | an X trit reads about 0.3 ns after a 0 or 1, because its Trx sinks both lines, so its slower line reached the trip only 0.15 ns before RDLAT fell, and BLPRE rose 0.09 ns after RDLAT at the timing block while the column latches were still open | one more clkdlybuf4s50 in the capture branch (RDLAT 2.83 ns after RL at tt), and BLPRE held off 0.3 ns longer after a read by an or2 of the read window and its delayed copy |
| mlsense and retention benches | the matched word read as a miss at fs 85 C 1.62 V (mlsense no value, retention 4 errors at 2 us and 5 us with every XOR correct) | the benches used the tt compare window (1.1 ns), while the timing block gives 1.8 ns at fs | both benches take the compare window of the timing block at their supply (1.8 ns at 1.62 V, 1.38 ns at 1.8 V, 1.1 ns at 1.98 V); fs then passes, ss still misreads with the fs window |
| CI | the whole-macro runs at tt, ss and sf and the energy run were killed by the kernel in the first whole sign-off run | each macro run holds about 5.3 GB (about 650 kB a kit device in ngspice), and eight parallel runs exhausted 24 GB | `signoff run -j 4` in CI, and the energy bench probes one column sense instead of 16 |
| benches | a 16-row netlist took minutes to start, and the macro ran at 7 minutes for 60 ns | ngspice's expansion of the kit's device subcircuits grows faster than the device count, and the default sparse solver dominated | `skywaterpdk` at start-up and the KLU solver, about three times faster |
| retention bench | a 16-row retention run took over 9 minutes | device count | three rows (all 0, all 1, all X), the stored high beside 15 X words is left to the read bench |


### Transistor-level column

Figures are from the schematic with estimated wire loads, from a column bench of 16 words
with its enables from kit-buffered sources on the cycle edges, or from the offset and device
benches where the row says so.

| block | failure | cause | fix |
|---|---|---|---|
| shel_colsense | a latch kept its last decision (internal nodes at 1.09 and 1.27 V, 16.5 mV offset) | only the outputs were reset, so the internal nodes held charge | an equaliser across the internal nodes |
| shel_colsense | a decision took 1.1 to 1.3 ns at ss -40 C | the input common mode there is about 0.7 V | lvt tail and cross-coupled nMOS, a 6/0.3 um input pair and the smallest pMOS: 0.37 to 0.45 ns |
| shel_colsense | offset 37 mV at ff (offset bench, 20 samples) | a 4/0.3 um input pair | 6/0.3 um, 20.6 mV at fs, the worst corner |
| shel_colsense | the reference led the line by about 55 mV at ff | a 0.2 ns precharge does not reach the subthreshold tail, and the line's junction capacitance grows at low voltage where the MIM does not | a 6 um line pull-up and a reference 10 % heavy, which costs 6 to 8 mV of trip above the reference through kickback, held by `colsense_offset_rise` |
| colsense bench | a false 21.7 mV offset at ff | leakage through a 1 Mohm forcing resistor moved the line | 100 kohm, and the line's own level taken as the trip |
| colsense bench | the latch never decided at ss | inv_2 source buffers left the reference at 0.60 V | inv_4 buffers; the latch needs its reference above about 0.65 V at ss |
| shel_bldrv | a code-0 line misread in a write (margin -25 to 10 mV) | the floating line shares charge with the drive stack's internal node when DRV rises | HOLD rises with DRV in a write, 83 to 164 mV |
| shel_bldrv | a stored low at ff rose to 60 mV, and 124 mV once the line was back at the precharge level | WBEN fell, or the XOR precharge turned on, while WL was still on, and the X cells pull the lines together within tens of picoseconds | WL falls at least 0.1 ns before WBEN and before the XOR precharge: 38 and 98 mV |
| column bench | low levels too low with X neighbours set by .ic | .ic levels underestimated the X current | X written through the real write path; the compare low line rose from 130 to 164 mV with a 5+5 um stack, so the stack is 6+6 um |
| shel_bldrv | the high line sags 72 to 93 mV at ss and 386 to 480 mV at tt and ff during a write-back | the X cells of the other words conduct from it while the XOR precharge is off | kept: a 12 um pMOS halves the sag at ss but adds 1.2 mV to the stored high and 3 fF to the line, since Tw sets the stored level below the sagged line |
| shel_pair | a high written over a stored 0 reads in 2.65 ns at ss | it reaches 0.817 V in a 3.5 ns write-back against 0.840 V when the refresh tops up a high | the write decides 1 ns after BLPRE falls, which leaves about 6.3 ns of write-back at ss: 2.07 ns |
| devices bench | a 206 mV low line | PREN inverted in the bench | bench corrected |

### Drawn word row

Figures are from `signoff run signoff/shel_row.toml` on the extracted row, or from DRC of a
scratch stack of four rows where the row says so.

| failure | cause | fix |
|---|---|---|
| 544 contact errors in Magic | contacts that partly overlap between separate device instances | the devices are flattened into their cell |
| a device with a gate contact on one side sat 0.155 to 0.18 um off its gate | the kit's generator centres each device cell on its whole outline | devices are placed by their measured gate centre |
| a gate contact 0.20 um from the next gate (rule 0.21 um), and contacts and gates too close to a wider diffusion | devices abutted at the generator's own spacing | shared contacts spaced to 0.31 um, and 0.40 um where widths differ |
| storage landing pads under metal3 minimum area | pads drawn at the via size | 0.5 x 0.48 um |
| the two halves of the evaluate device had separate drains (LVS) | no strap between them | joined on metal2 |
| bit-line port labels over subcell shapes (LVS) | labels placed on the cells' own lines | bit lines and small port squares drawn in the top cell |
| the evaluate drains open in the flat GDS extraction, connected in Magic's own | where two devices' contacts overlap with an offset, Magic writes no contact cut | every shared contact is one clean rectangle |
| the SAE metal2 line shorted to the dr via stack | hand routing of the sense | rerouted |
| rows stacked above and below failed mcon, li and metal1 spacing at the rail, and taps were reported missing | rail contacts 0.065 um from the edge, and the well drawn in the parent cell | contacts 0.095 um inside the edge, the well drawn in each cell beside its taps; a stack of four rows, every other one flipped, is clean in both decks |
| the extracted latch tripped 110 mV above VREF (0.997 against 0.885 V) | the end dummies put all their diffusion on one input node | three dummies on the other node balance the input pair's drains; the trip is back at VREF |
| li.3, li.c2, met4.2 errors and every BLB port shorted to WL and ML, after Tc became 1.8/1.0 um | the longer device moved its contacts and storage straps onto other columns' contacts | local interconnect over the full gate length, straps clamped onto their own capacitor's plate, the storage strip moved from 1.0 to 0.305 um |

The row is 96.58 x 6.00 um (579.5 um2), 6.58 um wider than the plan's budget of 90 um. The
32 storage capacitors alone take 87.68 um at their 2.74 um pitch (1.9 um wide at the 0.84 um
spacing rule), and the sense needs about 8.5 um, because its vertical metal3 lines must keep
1.34 um from any capacitor, so it cannot sit under them. The height is the budget's 6 um.
Extracted row lines carry 22 to 31 fF each (ML 26.9, WL 31.4, RL 22.6, PREN 22.1, EVAL 22.8),
against the 16 fF of the estimate, and each bit-line segment 1.5 fF.

### Lean timing block, register and word-line driver

Figures are from the timing bench (`signoff sim signoff/shel.toml timing --corner C`) on the
schematic, or from the read bench where the row says so.

| block | failure | cause | fix |
|---|---|---|---|
| shel_timing | every write latched X in the read bench at tt (lines 0.86 V against a reference of 0.98 V) | BLPRE was high for 0.25 ns, and the line pull-up's gate charge pulled each still-charging line down by about 0.16 V when it fell | BLPRE high for 0.53 ns at tt and 0.73 ns at ss (rows `edge_line_precharge`, `edge_line_precharge_slow`); RL rises during the precharge to keep RL within its bound |
| shel_timing | PRECHN fell at the release, 1.3 ns before SAE at tt, so the match line was precharged before it was sensed | PRECHN gated by the release chain | PRECHN stays high until the search ends |
| shel_timing | RDLAT glitched low in a search after a write (0.27 to 0.51 ns after CLK, tt) | line_op, decoded from the request registers, falls 0.21 ns after CLK | the RDLAT gate takes the guard, and the prepare window takes the search request |
| shel_timing | search precharge only 0.2 ns after a write | the write-back latch node (about 300 fF of gate) resets slowly | the clocked pull-down of the XOR precharge gate kept |
| shel_timing | BLPRE never rose in a read | the new RC stage too short | L 20 um into a 3.5 um MIM |
| shel_timing | RDLAT 2 ns late at tt | junction capacitance of a diffusion resistor on the capture node | the resistor stage removed, the buffer restored |
| shel_timing | RDLAT to write-back 0.93 ns at tt | one shared pull-up stack for WLEN and WBEN | separate stacks |
| shel_timing | write-back 0.48 ns short at ss | capture delay stretched too little at ss | capture capacitor 3.5 um, long-channel stage L = 1.5 um |
| shel_dff | lost samples at ss with the pin hold of 0.13 ns in the bench | the slave discharge was cut off when the master fell | the clock buffer enlarged and the bench's hold at 0.15 ns |
| shel_timing | RL never fell in a read after a refresh at ss | the start pulse, timed from the register clock, was too short | timed from CLK through two inverters |
| shel_timing | the newly selected word's RL rose to 1.31 V for 0.4 ns at the start of a read after a write (read bench, ss) | RLEN, held high through the write-back, fell at the same time as the registered select changed (0.009 ns after at tt, 0.01 ns before at ff and ss, once `edge_sel_margin` counts RLEN) | RLEN is pulled low by clocked stacks with WLEN at the CLK rise, and the write-back latch's reset pMOS is 16 um to carry the added gate load: the select changes 0.112 ns after RLEN at ff, 0.177 ns at tt and 0.286 ns at ss (timing bench); the register's MIM grew to 3.6 um for the ff margin |
| shel_timing | PREN rose 0.013 ns after DRV at tt and 0.02 ns at ff (`edge_compare_order`) once the extracted row loaded PREN | the row's PREN wire is 22 fF against the 16 fF estimate | PREN pull-up in the word-line driver 5 um: 0.013 ns before DRV at tt, 0.005 ns at ff |
| shel_timing | the read precharge was 0.443 ns at ff against 0.45 ns | RC stage | the RC stage's resistor 21 um long: 0.46 ns at ff |
| shel_colsense | the code-0 line sat 6 mV below the column reference at RDLAT in a write (read bench, tt), so writes latched X at tt, sf and fs | with the longer precharge the reference settles only about 50 mV under the line, and the held line drops about 58 mV while the other line is driven | the reference step doubled (MIM 3.1 x 3.1 um): no wrong read trit at any corner (read bench) |
| shel_timing | the match-line bench's single-mismatch word read as a match at tt and ff (every sample) | PRECHN fell 0.69 ns after the timing block's own SAE, at evaluate + 2.7 ns at tt, so the bench's sense clock at evaluate + 3.0 ns read precharged lines | a latch holds PRECHN high from the evaluate edge to the next CLK rise, and the evaluate gate also takes the compare window so that EVALG does not rise again: ff met (0.23 to 0.24 ns fall, 3.16 to 3.21 ns settle, 2 samples) |
| mlsense bench | one sample's run took 20 minutes | an operating point per trip-search level failed to converge | every level starts from the same forced operating point |
| shel_timing | in a search after a write, the written word's mismatching XOR node started its compare at 1.04 V, and its match line stopped near 0.96 V (match-line bench, tt, 3 of 12 samples in CI; most false matches of the array at tt) | the prepare gate of PRE took run, which the start pulse sets at CLK rise, while the registered search request arrives about 0.3 ns later, so PRE dipped low for about 0.1 ns after the pulse; the written word's PREN also waits for its RL to fall, which left its XOR precharge about 0.25 ns | the prepare gate takes the guard in place of run, so it waits for the settled request: XOR node 1.87 V at compare start, single-mismatch fall 0.32 to 0.34 ns, and 0 wrong checks of 928 in the array run at tt |
| match-line and read benches | the selected word's RL rose to 1.38 V for 0.2 ns at the start of the read cycle at ss (read bench) | the benches' select and data changed 0.4 ns after each CLK rise, earlier than the registers do at ss, so a new select met the previous cycle's RLEN | the pins go through shel_dff registers clocked by CLKI, as in the macro |
| retention bench | every stored high of the all-0 and all-1 words read about -50 mV and 52 trits failed at every corner, with the X word correct | the generator listed the writes from the last word to the first, and where one write's WR window ended as the next began, the end came later in the list and won, so WR was registered only for the first write | the windows are listed in time order; a tcltest case checks WR and SRCH at every CLK rise of the deck |
| shel_timing | at ff every write after the seventh of the array run stored X where a 1 or 0 was written, and 123 of 928 checks failed; the retention bench's all-0 word stored X | two faults together: HOLD rose in a search only, so the line of a code bit 0 floated in a write and fell 60 to 90 mV as the driven line beside it fell, and RDLAT, driven by a 19.5/9.75 um inverter into about 300 fF of column latches, rose in 0.2 ns at ff, during which both column latches of a column decided fallen with the held line 170 mV above the reference | HOLD rises with DRV in a write as well (a NAND of the search hold and the write drive), and the RDLAT driver is 48/24 um behind a 12/6 um stage: 16 wrong checks left in the array run at ff, and a mismatch sample of the retention bench at ff still wrote X with the held line 173 mV above the reference and RDLAT rising in 0.1 ns; RDLAT now comes from its gate through four inverters ending in 96/48 um (0.05 ns rise at ff), and that sample writes every trit right. These decisions were seen with the array bench stepping up to 1 ns and the retention bench up to 10 ns, which the array and retention rows below show can settle a latch either way; the circuit changes were kept |
| shel_timing | with RDLAT sharpened, one of two mismatch samples of the retention bench at ff still wrote X: WLEN rose 0.08 ns after RDLAT there, 0.21 ns in the nominal run, and the opened word line shared the held line's charge with the cell before the latch had decided | the RDLAT gate and the write-back branch each sampled the slow capture ramp with their own threshold, so mismatch moved one against the other | the RDLAT gate takes the capture edge from the write-back branch's first inverter, through one more inverter, so both follow one threshold; the capture capacitor grew from 3.5 to 3.7 um and the read_end_n stage got 0.5 um channels to keep RL to RDLAT and the write-back behind RDLAT (timing bench: WLEN 0.29, 0.25 and 0.37 ns after RDLAT at tt, ff and ss); open: in the retention bench at ff, WLEN follows RDLAT by 0.15 to 0.24 ns in the nominal run and by 0.11 to 0.24 ns in two mismatch samples, and one sample still wrote X into one cell. These decisions were seen with the array bench stepping up to 1 ns and the retention bench up to 10 ns, which the array and retention rows below show can settle a latch either way; the circuit changes were kept |
| retention bench | the writes of columns 8 to 15 stored every high at about -50 mV at ff, fs and sf | the bench gated BLPRE and DIS of those columns through kit and2 and or2 gates to hold them low during the holds, and the gates' delays cut the line precharge of each write | the gated enables are behavioural sources that copy the timing block's own edges outside the holds |
| read bench | with capacitors for the enable gates of the 14 columns that the bench leaves out (1.8 fF per um of gate width on BLPRE, DIS, DRV, HOLD, WBEN, WBENN and RDLAT), the lines were discharged only to 1.12 V at ss and the refresh left both cells of a column low | a linear capacitor at the on-state gate capacitance overstates gates that switch from off, while the array bench, with every column's real devices, passes at ss | not adopted; the reduced benches carry only their own columns, so their enable edges are sharper than the macro's, and the array bench checks the edges under the real loads |
| match-line bench | 6 of 200 runs in the CI run of 104a99e hung in their operating point (gmin and source stepping failed, then the transient operating point ran past signoff's 30-minute time-out), at samples 6, 10 and 17 | the XOR, storage and match-line nodes have no DC path, so for some mismatch draws the operating point does not converge: 13 of the 200 CI runs had failed gmin and source stepping, and 6 of those never left the transient operating point. The CI decks of all 13, rerun with ngspice as signoff runs it, converged in 18 to 37 s each with 1e12 ohm from every node to ground, after tt sample 17 was first seen to hang again unchanged; with `itl1=500` alone, at least 5 of the 13 still went into the transient operating point (those runs were stopped after a minute) | `.option rshunt=1e12` in the match-line bench; 1 pA at 1 V moves a 16 fF node by 0.1 mV in the 46 ns run. A `signoff sim` of the bench at tt with 17 samples gave a value in every run (ml_fall 0.31 to 0.43 ns) |
| array | three reads at tt returned X, with the held line 110 mV above the column reference at RDLAT (probe run, column 13 of word 13), and at ff one write stored X in every trit of word 1 with the held line 220 mV above the reference at the capture, and four reads returned X in every trit (87 wrong checks) | the bench's 1 ns maximum step: in the tt probe, the three failing reads are exactly the three read cycles whose step across the RDLAT edge was 0.26 to 0.275 ns, after steps of 0.40 to 0.42 ns in the quiet part of the cycle, against 0.02 to 0.14 ns in every read that came out right; within one such step the latch's positive feedback has two solutions and Newton's method settles on either | the array bench steps at most 0.1 ns: 0 wrong checks of 928 at tt, ff, sf and fs (`signoff sim` array runs, 1,120 to 1,250 s each against 970 to 1,150 s with 1 ns steps), and at tt and ff also with 0.05 ns steps; the energy bench takes the same 0.1 ns |
| retention bench | 1 to 17 errors in 5 of 20 mismatch samples at ff (CI run of 104a99e), from writes that stored X | the same cause: the bench steps up to 10 ns so that the 2 and 5 us holds cost little, and the clocked cycles got no tighter bound than ngspice's own error control | a generated pacer source of no function has a corner every 0.2 ns from each CLK rise to the next, and ngspice cuts its step at every corner, while the steps still grow to 10 ns through the holds: samples 1 to 3 at ff (2 and 3 had 1 and 17 errors) give 0 errors, 115 s a run against about 75 s; `.option trtol=1` also gave 0 errors at 168 s a run and was not adopted |
| shel_timing | with the line precharge and hold gates cut for energy, SAE rose 0.033 ns short of 1.9 ns after evaluate at tt, and the guard came 0.014 ns early (a scratch copy of the timing bench at tt, with a 0 V source in the supply of each device) | the lighter hold gate sped up release_2n, from which the sense delay starts, and the smaller guard_n driver took gate load off the guard's RC node | the sense delay's long channel from 5.6 to 6 um, and the guard_n driver kept at its size while the guard driver went from 30 to 13 um: `edge_sae_evaluate` 0.055 ns and `edge_guard_gap` 0.012 ns at ff (timing bench) |
| shel_timing | the compare window at ss -40 C 1.62 V with low R and C came 0.165 ns under its 2.4 ns bound (`make crossings` on commit 040eaf8) | the evaluate delay capacitor cut from 3 to 2.7 um for energy, which shortened the compare window by 0.15 ns at tt and more where the RC delays are fast | the capacitor back at 3 um (commit f12f927): 0.122 ns of slack there in `make crossings` on that commit, schematic, at 0.4 pJ more search energy |
| read measurement | `read_x_neighbours` missed by 35 to 125 mV at every corner with every trit read right, and `read_time` gave 0.09 ns at tt | RL now rises during the line precharge, and both figures were taken from the RL edge, while the lines and the reference were still being precharged | both are taken from the end of the line precharge (BLPRE below 10 %), and the read time from the last fall of the line through the trip before RDLAT |
| shel_timing | a read after a cycle with no request or after searches returned wrong trits at ss -40 C 1.62 V (array bench on commit e81c224, 18 wrong checks of 1024: word 3 read empty after an idle cycle, word 9 read 1100 1X0X 1X0X 1X0X after two searches), and DIS peaked at 67 % of VDD there against 78 % after a line request (timing bench) | DIS was the AND of the guard, read_line_n and line_op, and after a search or an idle cycle line_op rose only when the newly registered read reached it, 0.03 ns after the guard at ss in the timing bench, because read_n also drove the 60 um write drive gate; DIS then started late but ended on time. A write-back leaves the lines of its high code bits at VDD, searches and idle cycles leave them there, and the shorter DIS did not take them down far enough to fall below the column reference in the read | the write drive gate takes read through its own inverter, so that line_op settles 0.12 ns before the guard at ss: the DIS peaks of every read, write and refresh then lie within 1.4 % of VDD of each other at every corner (row `edge_dis_spread`, timing bench), and the array bench gives 0 wrong checks of 1024 at ss and sf (scratch clones of the circuits of commit 530e8bf). A three-inverter DIS driver that held DIS above 0.9 VDD for 0.13 to 0.19 ns was tried first (commit 31d0bdb) and taken out, because it cost the whole macro its reads at sf (Missed limits and attempts, `edge_dis_width`) |

## Crossings

`make crossings` runs each block's shortest bench (match-line, read, column-sense and timing)
once at the crossings that the ranges allow beside the signed-off corners, with two mismatch
samples where a row takes samples. Figures are from one such run on the circuits of commit
530e8bf (schematic periphery, extracted row). The timing bench judges each edge by the bound
of the corner's process letters, so at ss 1.98 V it applies the 1.62 V bounds of ss and at
ff 1.62 V the ff bounds, and where the process has no bound it prints no slack.

| row | ss -40 C 1.98 V | ff 85 C 1.62 V | ss -40 C 1.62 V, low R and C | ff 85 C 1.98 V, high R and C |
|---|---|---|---|---|
| ml_fall (ns) | 0.34 | 0.34 | 0.57 to 0.93 | 0.25 |
| sense_settle (ns) | 3.21 to 3.23 | 3.24 | 3.28 to 3.29 | 3.17 to 3.18 |
| ml_match_margin (mV, 85 C) | 550 to 601 | 456 to 516 | 430 to 487 | 534 to 600 |
| read_time (ns) | 0.55 | 0.37 | 2.24 | 0.49 |
| read_x_neighbours (mV) | 58.3 to 63.8 | **-19.8 to -14.3** | 43.0 to 47.8 | 61.0 to 65.9 |
| colsense_offset, 3 sigma of 2 samples (mV) | **26.6** | **34.0** | **34.8** | 21.8 |
| edge_dis_peak (% of VDD) | 86.8 | 87.1 | 68.5 | 94.5 |
| edge_dis_spread (% of VDD) | 0.62 | 0.83 | **2.39** | 0.59 |
| edge_compare_order (ns) | 0.016 | 0.056 | 0.079 | 0.027 |
| edge_writeback_order (ns) | 0.024 | 0.002 | **-0.017** | 0.004 |
| edge_compare_length slack (ns) | -0.70 against the 1.62 V bound | 0.516 | 0.120 | 0.372 |
| edge_line_precharge (ns) | 0.571 | **0.498** (0.7 at 1.62 V) | 0.563 (0.7 at 1.62 V) | 0.607 |
| edge_sel_margin (ns) | 0.188 | 0.159 | 0.225 | 0.152 |
| read and edge errors | 0 | 0 | 0 | 0 |

Misses, in bold, all listed under `crossings` in `signoff/pending`: at ff 1.62 V the held line
of a read keeps less than the column latch's 35 mV offset bound over the reference before RDLAT
(every trit was still read right in these runs); the latch's offset estimate is over 25 mV at
three crossings, from only two samples; at ss with low R and C the DIS peaks of the reads,
writes and refreshes spread over 2.39 % of VDD, the two cycles after no request being the
lowest (68.5 and 68.7 %, about where the reads after a cycle with no request failed at ss
before the request was decoded early, at 67 %, and the array bench is not run at the
crossings), and in a write WLEN rises for the write-back 17 ps before the selected word's RL is
high; the line precharge at ff 1.62 V is as short as at fs, and `edge_line_precharge_slow` also
names the 1.62 V corners there (0.498 ns against 0.7 ns). The compare window at ss 1.98 V is
1.70 ns, shorter than the 2.4 ns bound that the timing bench takes from ss, while the match
line falls there in 0.34 ns. None of the misses is mended yet, and none is a row of the
project's own configuration. The DIS rows at the rail (`edge_dis_width`, `edge_dis_peak`) are
unmet at every crossing, as at every corner.

Since the first energy attempt on the timing block (commit 5a3511f), PREN rises 16 ps
ahead of DRV at ss 1.98 V, where it had risen 3 ps after DRV in the run on commit 8b9ef72. The second
(commit f3b1aec, a 2.7 um evaluate delay capacitor) cut the compare window at ss with low R
and C to 0.165 ns under its bound in the same command on commit 040eaf8, and was reverted.

An earlier run of the same command with the reference step at 3.1 um read at ss with low R
and C in 3.07 ns, and kept 29 to 38 mV of X-neighbour margin at ff 1.62 V: the 2.5 um step
buys the ss read with the margin at that crossing.

## Missed limits and attempts

Figures are from the CI run of commit b32a43f, on the circuits of commit 530e8bf (schematic
periphery, extracted row), unless the row names another run. The first four rows are met in that run and stay here for their
history.

| row | figure | attempts |
|---|---|---|
| read_time at ss -40 C | met: 2.82 ns against 3.0 ns (3.76 ns in the CI run of 104a99e) | 1: Tc 2/1, reverted; 2: Tc 1.8/1.0 with Tw 2/0.15, the VDD write-back and the column latch, 17.09 to 3.75 ns once RL overlaps the line precharge and the reference step is doubled; 3: the reference step cut to 2.6 and 2.5 um (read bench): 2.99 and 2.84 ns at ss, but writes stored X at ff, at fs, and in 2 of 4 mismatch samples at fs, because the code-0 line then floated in writes; 4: with HOLD in writes, the step cut to 2.7 and 2.5 um (read bench, 2 samples at fs): 3.11 and 2.80 ns at ss, and every read and write right at every corner; at ff the falling line was already under the reference when the line precharge ended, which the read measurement then counted as no read, and now counts as read at the precharge's end (0.35 ns at ff). The step is 2.5 um; the X-neighbour margin it leaves at the ff 1.62 V crossing is listed under Crossings |
| function at tt, sf, fs and ff | met: 0 wrong checks at every corner (16, 5, 3 and 87 in the CI run of 104a99e) | 1: the line precharge lengthened; 2: the reference step doubled; 3: the PRE prepare gate on the guard; 4: HOLD in writes and a sharp RDLAT; 5: RDLAT and the write-back on one capture threshold; 6: the array bench's step cut from 1 ns to 0.1 ns, which removed every miss left (see the array row of the design failures) |
| retention at ff | met: 0 errors in every sample at ff and fs (1 to 17 in 5 of 20 ff samples in the CI run of 104a99e) | 1: the deck's write windows in time order; 2: HOLD in writes and a sharp RDLAT (nominal met); 3: one capture threshold for RDLAT and the write-back; 4: the pacer that keeps the deck's steps short through every clocked cycle |
| ml_fall, sense_settle, ml_match_margin | met: every one of the 200 runs has a value (0.23 to 0.64 ns, 3.16 to 3.34 ns, 418 mV or more) | 1: the prepare gate fixed the tt samples without value; 2: `rshunt` in the match-line bench, so that the operating point converges for every sample |
| search_energy | 37.46 pJ against 25 pJ, 33.54 pJ without X cells (37.44 pJ in the CI run of f12f927, 37.08 pJ with attempt 2 in the CI run of a7fa139) | 1: the timing block's line precharge gate (search_precharge_n) and hold gate (hold_n) cut from 49 and 29 um pMOS to 20 and 15 um, with the guard, read-line, lines-ready, drive, DRV and HOLD drivers cut to their lighter loads, and SAE held 1.9 ns after evaluate by a 6 um channel in place of 5.6 um: 37.40 pJ, 33.48 pJ without X cells (energy bench at tt with the timing block of commit 5a3511f on the benches of 0c36ae3, schematic periphery with the extracted row). The block's own share of the search fell from 20.1 to 17.9 pJ in a scratch copy of the timing bench at tt with a 0 V source in the supply of each device; the EVALG, BLPRE, DRV, HOLD, CLKI, PRE, SAE and PRECHN loads take 8.5 pJ of what is left; 2: the evaluate delay capacitor cut from 3 x 3 to 2.7 x 2.7 um, which shortens the compare window by 0.15 ns at tt and the X-cell current with it: 36.99 pJ, 33.51 pJ without X cells (energy bench at tt with the timing block of commit f3b1aec on the benches of 0c36ae3, schematic periphery with the extracted row), and 37.08 pJ in the CI run of a7fa139; it was reverted, because it put the compare window 0.165 ns under its bound at ss -40 C 1.62 V with low R and C (see Crossings) for 0.4 pJ; 3: the same capacitor at 2.5 x 2.5 um left 0.038 ns of `edge_compare_length` slack at ff in a scratch timing run, so it was not adopted. With attempt 1 alone every edge row of the timing bench is met at its corners, and `edge_line_precharge_slow` reads 0.618 ns at sf and 0.579 ns at fs against 0.617 and 0.584 ns before it. Before the attempts, the breakdown by block from a scratch run of the energy bench at tt on commit 69fa7e5 (a copy of the macro and array netlists with a 0 V source in each block's supply, the bench's former 1 ns maximum step; 39.64 pJ in all, as in the CI run of that commit): timing block 19.9 pJ, the 16 rows 11.2 pJ, bit-line drivers 5.75 pJ (0.86 pJ in the search without X cells), word-line drivers 1.93 pJ, input registers 0.56 pJ, reference divider 0.27 pJ, column latches 0.01 pJ. 10.1 pJ of the timing block's share is drawn in the first nanosecond after the CLK rise. By a hand estimate from the loads written in the timing schematic, the enables that switch in a search (about 2.5 pF, each charged once) take about 8 pJ, so about 12 pJ would be the block's own stages. The per-device scratch copy of attempt 1 measured those stages one by one, and none of them draws a crowbar current of note, since the charge through each pull-up matches its node's capacitance. A second scratch run (the energy bench at tt on commit b2284f1, saving the channel current of each of the timing block's 119 pMOS with their source at VDD) gives 22.9 pJ through those channels in the same search cycle; its difference from the block's 19.9 pJ of net supply charge is not reconciled. By device: the EVALG driver 2.11 pJ and its first stage 0.45 pJ, the BLPRE driver 2.06 pJ, the BLPRE gate's pMOS on the read line 1.57 pJ, DRV 1.04 pJ, HOLD 1.04 and 0.81 pJ, the CLKI buffer 0.99 pJ, its late copy 0.97 pJ, the guard driver 0.82 pJ and the read line driver 0.74 pJ; every other device draws under 0.62 pJ. The next steps are a column reference precharge that stays off in a search (its 16 pull-ups of 12 um and their coupling capacitors switch with BLPRE in every search) and an earlier release, which need the read and array benches and the match-line bench |
| edge_dis_width, edge_dis_peak | DIS above 0.9 VDD for 0 to 0.032 ns against 0.1 ns, and its peak 77.7 % of VDD at ss and 84.0 to 91.2 % elsewhere against 95 % (timing bench on commit 530e8bf) | the one inverter after the DIS gate does not take its 0.38 pF load to the rail in the 0.25 to 0.3 ns between the guard and the end of the guard window. The three-stage driver of commit 31d0bdb was tried in these sizes (first stage pull-up/pull-down, then second and output stages, in um): 1: 2/3, 16/8, 60/30: DIS 50 % at 0.59 ns at tt, past the 0.5 ns guard bound; 2: 5/3 and 8/3 with the same later stages: 0.11 to 0.15 ns at the rail at tt and ff, `edge_guard` slack -0.015 and 0.006 ns at tt; 3: 6 and 8 um pull-ups with 8 um pull-downs and 60/36 or 72/40 um outputs: 0.075 to 0.10 ns; 4: 12/3 with a 96/40 output: DIS fell after BLPRE's 50 % rise at tt; 5: 16/6, 30/20, 96/48: every edge row met, but `read_x_neighbours` at sf fell from 16.4 to 7.6 mV (read bench), and 16/10, 16/12 and 22/12 gave 10.3, 19.7 and 11.8 mV; 6: 20/14, 44/24, 96/64 (commit 31d0bdb): 0.133 to 0.186 ns at the rail, every edge row met, 0 wrong checks at ss and ff in the array bench, but in the CI run of commit c8a735e the whole macro read 2 held lines as fallen at sf (`function` 2 wrong checks of 1024). With DIS at the rail the lines start the line precharge lower, and since the nMOS precharge does not settle they end it lower against the column reference: in a scratch array run at sf with the lines saved, the lowest held line over its reference up to RDLAT was 0.4 mV over 21 reads, against 9.9 mV with one stage (and 20.9 mV on commit 43a1332). A rail DIS therefore needs a line precharge that settles, or a larger reference step, which the ss read time (2.8 ns against 3.0 ns) leaves little room for |
| edge_line_precharge_slow at sf and fs | 0.618 and 0.579 ns against 0.7 ns (0.617 and 0.584 ns before the energy attempts) | 1: the RC stage lengthened to L 20 um; 2: L 21 um; 3: L 28 um (timing bench, scratch run): 0.767 and 0.726 ns at sf and fs, but the line then has 0.109 ns less than `edge_rdlat_rl` asks at tt (slack -0.109 ns), because RDLAT does not move with the precharge end; not adopted. Meeting it needs RDLAT later at tt, which the write-back's length at ss (0.224 ns slack) leaves little room for |
| CI time | 59.0 minutes on 8 cores and 313.9 CPU minutes against 30 and 150 (55.5 and 287.1 in the CI run of f12f927, before the array bench made 1024 checks and the timing bench 17 cycles; 48.5 and 242.7 for the benches of f12f927 in the CI run of a7fa139) | 1: the lean periphery (7,436 to 3,982 MOS); 2: the match-line operating point, which removed six 30-minute hangs (478 to 377.5 CPU minutes in the CI run of 749e40a, with the array and retention benches' shorter steps added); 3: device bypass in every run; 4: the retention pacer through 2 ns only after a CLK rise with no request, and the match-line trip search moved into the first write cycle (46 to 38 ns a run). Attempts 3 and 4 together took CI from 71.5 to 48.5 minutes and from 377.5 to 242.7 CPU minutes in the run of a7fa139, with summed run times of array 112 to 83, retention 108 to 66 and match-line 108 to 65 minutes; the run of f12f927 took 10 to 33 % longer in each bench with the same decks. The fastest array, match-line and retention runs of the b32a43f run alone add up to 222 CPU minutes (5 x 1,209 s, 200 x 16 s, 41 x 100 s), so faster runs cannot reach 150: the aim needs fewer devices or fewer time points a run. 60 of the 200 match-line runs are the temp=85 points of ff, sf and fs, which signoff runs apart from those corners' own runs at 85 C with the same deck and seed, and which give the same figures (CI run of 749e40a, ff sample 1 compared) |

Each of the three open rows has at least three recorded attempts. None is claimed out of reach by design. The CI time is out of reach with the present decks, by the run times above.
