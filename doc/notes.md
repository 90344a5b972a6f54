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

### XOR precharge in search cycles only, PREN high during reads
PREN and PRECHN go low only in a search cycle. In a read or refresh cycle PREN stays high in
every word, so the XOR nodes of unselected words float and their Tpre devices cannot hold a
falling bit line near the sense trip. PRECHN stays low until the evaluate edge, and PREN ends
at the compare edge.

### Read latch and its bound
The column sense latch is transparent while RDLAT is high and captures on its falling edge,
which is the RDLAT time in the edge table. X cells in unselected words start to join BL to
BLB once the falling line drops a threshold below their stored high, so the opposite line of
a stored 0 or 1 falls later and reaches its trip some time after the true line. RDLAT must
fall after the true line of the weakest stored high reaches the trip and before the opposite
line does, with X stored in the other 15 words of the column. The timing block derives RDLAT
from a replica column where a delay chain cannot keep inside both bounds at every corner. The
read bench prints both lines at the RDLAT edge.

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
