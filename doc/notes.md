# Design notes

## Changes from the plan

### Registered macro inputs
SRCH, WR, RD, SEL[15:0], D1[15:0] and D0[15:0] are captured at CLK rise by kit flip-flops
(sky130_fd_sc_hd__dfxtp_1) in a new leaf block, `shel_inreg`, which also buffers CLK for the
timing block. A cycle therefore executes the request that the logic launched on the previous
CLK rise, and every internal edge of the edge table sees inputs that settled one flip-flop
delay after CLK. Without the registers, SEL and D launched by the logic on the same edge
arrive after the guard at the slow corner, so a write can open the word selected in the
previous cycle and a late search bit can discharge a matching XOR node that precharge can no
longer restore. The macro pins get a setup and hold time to CLK rise at each corner, and the
logic's flow uses the same figures as input and output delays.

| pin | direction | timing |
|---|---|---|
| CLK | in | rising edge starts the cycle, duty cycle free |
| SRCH, WR, RD | in | setup 0.5 ns, hold 0.3 ns to CLK rise; RD and WR together request a refresh |
| SEL[15:0] | in | one-hot word select, same setup and hold |
| D1[15:0], D0[15:0] | in | trit code, same setup and hold |
| MATCH[15:0] | out | valid from 9.5 ns after the CLK rise that starts the search, held until the next search's sense |
| Q1[15:0], Q0[15:0] | out | valid from 9.5 ns after the CLK rise that starts the read, held until the next read |

Latency is therefore two CLK rises from the logic's register to its capture of MATCH or Q.

### High search line held during compare
The bit-line driver keeps the nMOS pull-up of the line that must stay high turned on from the
end of precharge until the lines are released. Only the line that the key pulls low is
released from its pull-up. An X cell conducts from the high line to the low line for as long
as both are held, and a floating high line would be pulled down by the X cells of the column,
so a mismatching cell's XOR node would follow it down and its word would match. The pull-up
is sized to hold the line above the mismatching XOR node's threshold with X stored in all
15 other words of the column, at every corner, and the mlsense bench stores exactly that.

### XOR and match-line precharge from CLK, PREN high during reads
PRENG and PRECHN go low straight from CLK in every cycle, one gate after CLK rise, instead of
waiting for the registered SRCH. A precharge that waited for the request started about
0.45 ns after CLK at tt and lasted only 0.3 ns at ff. In a search PRENG ends at the compare
edge and PRECHN at the evaluate edge. In a read or refresh PRENG is back high before RL rises
(0.14 ns before at tt), so the XOR nodes of unselected words float while the lines fall and
their Tpre devices cannot hold a falling bit line near the sense trip.

### Read clamp
The column sense latch is transparent while RDLAT is high and captures on its falling edge.
X cells in unselected words join BL to BLB once the falling line drops a threshold below
their stored high, so without help the opposite line of a stored 0 or 1 reaches its trip
about 2.3 read times after RL, which leaves no window for RDLAT at ff. While RDLAT is high,
each bit-line driver therefore clamps both lines through a switched nfet_01v8_lvt and a
diode-connected nfet_01v8 from VDD, just above the level at which an X cell turns on. The
column inverter's trip sits above the clamp at every corner, so RDLAT needs only its earliest
bound. The clamp is off in compare and write, because a matching search needs its low line
near 0 V. RDLAT is an added input of `shel_bldrv`. The read bench prints both lines at the
RDLAT edge.

### Refresh
A refresh is a cycle with both RD and WR registered high (REF). RL falls before the
write-back WL rises, so Trx does not fight the write drivers.

### Storage and access device length
In this kit the nfet_01v8 threshold falls as the channel grows longer, so the storage (Tc),
access (Tw) and line pull-up devices reach the threshold that the slow corner needs through
length rather than width. A DC sweep of one device (threshold at 100 nA x W/L and 50 mV drain)
gave 0.78 V for 1/0.15 um, 0.75 V for 3/0.15 um and 0.64 V for 1/1 um at ss -40 C, and
0.56 V for 1/1 um at tt 27 C. A long Tc is also weak, which keeps the X-cell current near its
10 uA budget.

### Delay cells
The timing chain uses the kit's clkdlybuf4s15, clkdlybuf4s25 and clkdlybuf4s50 cells with
clkinv_1 pairs, because ngspice stops on the dlygate4sd3_1's hvt pMOS model at ss -40 C in the
kit's binned models. Under the continuous models used for sign-off the chain stretches about
1.7 times at ss and 0.72 times at ff against tt, less than the plan's 1.9 to 2.2 times.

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

## Missed limits and attempts

| row | best figure (CI run, schematic) | attempts so far |
|---|---|---|
| read_time at ss -40 C | 17.09 ns against 3.0 ns | 1: a 2/1 Tc, which lowered the stored high by 130 mV through gate coupling and was reverted |
| ml_fall, sense_settle at ss -40 C | no value, matched word misreads | 1: the compare window of the timing block at 1.62 V (fs, 1.8 ns) in place of the tt window; a scratch run with the ss window (2.4 ns) passed |
| function at ss and fs | 367 and 9 wrong checks | 0 beyond the read and clamp work above |

Fewer than three attempts are recorded for each, so none of these is claimed out of reach.
