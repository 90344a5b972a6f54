# Internal signals and the cycle

The macro registers its requests on CLK rise and runs each one in the cycle that this edge
starts. The timing block decodes the registered request into global enables, which the
word-line drivers, bit-line drivers, column sense and match-line sense blocks buffer or gate
locally.

## Signals

| signal | from | to | active | function |
|---|---|---|---|---|
| CLKI | clock buffer | input registers, timing | rising | starts the cycle |
| SRCHR, WRR, RDR | input registers | timing | high | registered request; WRR and RDR together are a refresh |
| SELR[15:0] | input registers | wldrv | high | registered one-hot word select |
| D1R[15:0], D0R[15:0] | input registers | bldrv | high | registered trit code of each column |
| BLPRE | timing | bldrv | high | both lines pulled up through nMOS to VDD - Vtn |
| SRCHEN | timing | bldrv | high | compare: the line whose code bit is 1 is pulled low, the other line stays on its nMOS pull-up |
| WREN | timing | bldrv | high | write drive, from D1R and D0R, or from WB1 and WB0 when REF is high |
| REF | timing | bldrv | high | refresh cycle, write-back source selected |
| RDLAT | timing | colsense | high | latch transparent, the falling edge captures |
| PRENG | timing | wldrv | low | XOR precharge, in search cycles only |
| EVALG | timing | wldrv | high | evaluate |
| WLEN, RLEN | timing | wldrv | high | write and read word lines of the selected word |
| PRECHN | timing | mlsense | low | match-line precharge |
| SAE | timing | mlsense | high | sense |
| WL, RL, PREN, EVAL | wldrv | row | as above | per word; PREN and EVAL do not depend on SEL |
| WB1, WB0 | colsense | bldrv | high | latched read data for write-back, equal to Q1 and Q0 |

Bit-line levels by cycle, for a column with code (D1, D0):

| cycle | BL | BLB |
|---|---|---|
| idle, precharge | VDD - Vtn | VDD - Vtn |
| search, compare | low if D1, else held at VDD - Vtn | low if D0, else held at VDD - Vtn |
| read | falls if the selected word's Sb1 is high | falls if Sb0 is high |
| write | high (VDD - Vtn) if D1, else low | high if D0, else low |
| refresh write-back | high if WB1, else low | high if WB0, else low |

## Edge table

Times are in ns from CLK rise at tt 27 C 1.80 V. The bounds at the other corners are those of
the plan's edge table. The timing bench prints each edge at each corner.

| cycle | edge | tt |
|---|---|---|
| every | WL, RL, WREN low from the previous cycle | 0.2 |
| every | line drive starts (BLPRE high, or WREN high in a write) | 0.5 |
| search | PRENG low, PRECHN low | 0.5 |
| search | BLPRE low, PRENG high, SRCHEN high (compare) | 0.9 |
| search | EVALG high, PRECHN high (evaluate edge) | 2.0 |
| search | SAE high | 3.9 |
| search | SRCHEN, EVALG, SAE low, BLPRE high (release) | 4.9 at most |
| read, refresh | BLPRE low, RLEN high, RDLAT high | 1.0 |
| read, refresh | RDLAT low (capture), RLEN low | 2.9 |
| read | BLPRE high | after RLEN low |
| write | WREN high | 0.5 |
| write | WLEN high | 1.0 until the next CLK rise + 0.2 |
| refresh | WREN and REF high | after RLEN low |
| refresh | WLEN high (write-back) | 3.2 until the next CLK rise + 0.2 |
