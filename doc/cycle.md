# Internal signals and the cycle

The macro registers its requests on CLK rise and runs each one in the cycle that this edge
starts. The timing block decodes the registered request into global enables, which the
word-line drivers, bit-line drivers, column senses and match-line senses buffer or gate
locally. Every edge is timed from CLK rise, so the duty cycle of CLK does not matter.

Every write goes through the column sense. The lines are discharged and precharged as for a
read, the bit-line drivers then pull the line of each code bit 1 low from the data registers
while no word reads, the column sense latches the lines as if they had been read, and the
write-back phase writes the latched trit into the selected word. A refresh is the same cycle
with the selected word read instead. The written high comes from a pMOS to full VDD, and
every read, write and refresh cycle starts by discharging all lines, so that no read starts
above the nMOS precharge level.

## Signals

| signal | from | to | active | function |
|---|---|---|---|---|
| CLKI | timing | input registers | rising | buffered CLK; the registers sample on it and their outputs change at least 0.1 ns after WLEN and WBEN fall |
| SELR[15:0] | input registers | wldrv | high | registered one-hot word select |
| D1R, D1RN, D0R, D0RN [15:0] | input registers | bldrv | high | registered trit code of each column and its complement |
| DIS | timing | bldrv, colsense | high | read, write and refresh: every line and every column reference discharged to 0 V, from the guard |
| BLPRE | timing | bldrv, colsense | high | lines and column references pulled up through nMOS to VDD - Vtn; its fall couples the references down |
| DRV | timing | bldrv | high | compare, and the drive phase of a write: the line whose code bit is 1 is pulled low |
| HOLD | timing | bldrv | high | compare and the drive phase of a write: the line whose code bit is 0 stays on its nMOS pull-up |
| WBEN, WBENN | timing | bldrv | high, low | write-back: each line driven to the latched trit, high through pMOS to VDD, low through nMOS |
| RDLAT | timing | colsense | high | column sense clock: low resets the latches, the rising edge decides, and high holds Q and the write-back data until the next read or write |
| PRE | timing | wldrv | high | XOR precharge requested |
| EVALG | timing | wldrv | high | evaluate |
| WLEN, RLEN | timing | wldrv | high | write-back and read word lines of the selected word |
| PRECHN | timing | mlsense | low | match-line precharge |
| SAE | timing | mlsense | high | match-line sense clock: low resets the latches, the rising edge decides, and high holds MATCH until the next search |
| WL, RL, EVAL | wldrv | row | high | per word; WL and RL follow SELR, EVAL does not |
| PREN | wldrv | row | low | per word XOR precharge: on while PRE is high and the word's RL is low |
| WB1N, WB0N | colsense | bldrv | high | complement of the latched trit code, for write-back |

Bit-line levels by cycle, for a column with code (D1, D0):

| cycle | BL | BLB |
|---|---|---|
| search, precharge | pulled up through nMOS to VDD - Vtn, and left higher where it was higher | the same |
| search, compare | low if D1, else held on its nMOS pull-up | low if D0, else held on its nMOS pull-up |
| search, after release | floating from where the compare left it | the same |
| read, write and refresh, start | discharged towards 0 V, then precharged to VDD - Vtn | the same |
| read | falls if the selected word's Sb1 is high, and floats once RL is low | the same for Sb0 |
| write, drive phase | low if D1, else held at VDD - Vtn | low if D0, else held at VDD - Vtn |
| write and refresh, write-back | VDD if Q1, else 0 V, until the next CLK rise, then floating | VDD if Q0, else 0 V, the same |
| no request | floating from where the previous cycle left it | the same |

No driver pulls a line down between a write-back and the next read, write or refresh, so a
line left at VDD stays near VDD through cycles with no request and through searches that hold
it on its pull-up, while the X cells of the column draw a floating pair of lines towards each
other. The discharge at the start of every read, write and refresh takes each line and column
reference down from whatever level it has, and its width and peak do not depend on the request
before it, because the registered request that gates it settles before the guard. DIS does
not reach the rail at 1.62 V, so a line left at VDD starts the precharge above the column
reference there. The precharge does not settle, and a line that starts it higher ends it
higher, which adds to the held line's margin over the reference (`doc/notes.md`).

The column sense reads a line as fallen (Q = 1) when it is below its column reference, which
is discharged and precharged with the lines by equal devices into an equal capacitance per
unit width and then coupled down by a MIM capacitor from BLPRE when BLPRE falls. In a write the line
driven low therefore latches as 1, and the write-back drives that line high, which stores
Sb = D. The line of a code bit 0 is held on its pull-up in the drive phase, because the
driven line beside it couples it down by 60 to 90 mV, and every word keeps its XOR precharge
on, so no cell loads it. RDLAT must rise sharply: with a slow edge at ff the column latch
reads a held line as fallen.

## Cycle

Times are from CLK rise. The bounds are held by the `edge_*` rows of `signoff/shel.toml`;
tt is the aim, ss and ff are bounds. sf and fs take the ss bound of a latest time and the ff
bound of an earliest one.

| cycle | edge | tt | ss bound | ff bound |
|---|---|---|---|---|
| every | WLEN and WBEN low, previous write-back ends | 0.2 | 0.5 | 0.15 |
| every | SELR and D change | at least 0.1 after WLEN, WBEN and RLEN low | same | same |
| every | PRECHN low, match lines precharged, after a search that held them evaluated | at CLK rise | | |
| read, write, refresh | RDLAT low, column latches reset | at least 0.1 after WLEN and WBEN low | | |
| every | line drive starts (BLPRE, or DIS), the guard | 0.5 | 1.1 | at least WL low + 0.3 |
| read, write, refresh | DIS from the guard, with every local WL below 0.3 V; PRE low | peak within 2 % of VDD of every other read, write and refresh | same | same |
| search | compare: BLPRE low, every PREN high, then DRV and HOLD high | 0.9 | 2.0 | precharge at least 0.5 ns long |
| search | evaluate edge: PRECHN high (held to the next CLK rise), then EVALG high | 2.0 | compare at least 2.4 ns | compare at least 0.7 ns |
| search | release: EVALG low, then DRV and HOLD low, and the lines float | compare start + at most 1.8 | after the single-mismatch match line is 250 mV below the trip | |
| search | SAE low at the evaluate edge, SAE high | evaluate + 1.9 | MATCH settled by 9.5 | at least ML fall + 0.3 after evaluate |
| read, write, refresh | PRE high after DIS, once the lines are precharged | | | |
| read, write, refresh | BLPRE high after DIS (50 % to 50 %) | at least 0.45 | at least 0.7 at 1.62 V | at least 0.45 |
| read, refresh | RL high (the selected word's PREN high first), BLPRE low | 1.0 | 2.2 | |
| write | BLPRE low, then DRV high, with RL low in every word | 1.0 | 2.2 | |
| read, write, refresh | RDLAT high, column latches decide | at least RL + 1.9 | at least RL + 3.8 | at least RL + read + 0.3 |
| read | RL low, and the lines float | after RDLAT | | |
| write, refresh | DRV low, PRE low, RL high in the selected word | after RDLAT | | |
| write, refresh | WLEN and WBEN high, write-back until the next CLK rise | RDLAT + 0.3 | at least 3.5 ns long | |

The X cells conduct from the held line to the low line from compare start to release, so
release comes as early as the single-mismatch match line allows, and the sense clock then
reads an isolated match line. RL stays high through the write-back, so the selected word's
XOR node is low while the stored level is set, as it is in a read, and a later read does not
lose the coupling of a falling XOR node through Tc's channel. The write-back pMOS then also
carries the Tc and Trx current of every cell written high.
