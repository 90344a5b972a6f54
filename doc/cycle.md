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
| RDLAT | timing | colsense, bldrv | high | column latch transparent and bit-line clamp on, the falling edge captures |
| PRENG | timing | wldrv | low | XOR precharge, from CLK in every cycle |
| EVALG | timing | wldrv | high | evaluate |
| WLEN, RLEN | timing | wldrv | high | write and read word lines of the selected word |
| PRECHN | timing | mlsense | low | match-line precharge, from CLK in every cycle |
| SAE | timing | mlsense | high | sense |
| WL, RL, PREN, EVAL | wldrv | row | as above | per word; PREN and EVAL do not depend on SEL |
| WB1, WB0 | colsense | bldrv | high | latched read data for write-back, equal to Q1 and Q0 |

Bit-line levels by cycle, for a column with code (D1, D0):

| cycle | BL | BLB |
|---|---|---|
| idle, precharge | VDD - Vtn | VDD - Vtn |
| search, compare | low if D1, else held at VDD - Vtn | low if D0, else held at VDD - Vtn |
| read | falls to the clamp if the selected word's Sb1 is high | falls to the clamp if Sb0 is high |
| write | high (VDD - Vtn) if D1, else low | high if D0, else low |
| refresh write-back | high if WB1, else low | high if WB0, else low |

## Edge table

Times are in ns from CLK rise, measured by the timing bench on the schematic with the block's
real loads at the tt, ss and ff corners of `signoff run`. The plan's bound at each corner is
held by the `edge_*` rows of `signoff/shel.toml`.

| cycle | edge | tt | ss | ff |
|---|---|---|---|---|
| every | WLEN low (previous write or refresh) | 0.13 | 0.18 | 0.11 |
| every | WREN low (previous write or refresh) | 0.21 | 0.31 | 0.18 |
| every | PRECHN low, match-line precharge | 0.10 | 0.14 | 0.08 |
| every | PRENG low, XOR precharge | 0.12 | 0.17 | 0.10 |
| every | line drive starts (BLPRE, or WREN in a write) | 0.85 at the latest | 1.44 | 0.65 |
| search | compare: BLPRE low, PRENG high, SRCHEN high | 1.02 | 1.70 | 0.79 |
| search | evaluate edge: EVALG high, PRECHN high | 2.44 | 4.11 | 1.90 |
| search | SAE high | 4.43 | 7.40 | 3.41 |
| search | MATCH settled (SAE + 0.45 ns) | 4.88 | 7.85 | 3.86 |
| search | release: SRCHEN, EVALG, SAE low, BLPRE high | 5.05 | 8.42 | 3.86 |
| read, refresh | RLEN and RDLAT high | 1.11 | 1.88 | 0.84 |
| read, refresh | RLEN low | 3.78 | 6.48 | 2.88 |
| read, refresh | RDLAT low, column latches capture | 3.89 | 6.62 | 2.98 |
| read | BLPRE high, after the column latches close | about 4.3 | | |
| write | WLEN high, until the next CLK rise | 1.33 | 2.31 | 0.97 |
| refresh | WREN and REF high, write-back WLEN high until the next CLK rise | 4.16 | 7.22 | 3.14 |

An X trit reads about 0.3 ns after a 0 or 1, because one Trx sinks both lines, and the RDLAT
delay is set for it. The write-back word line of a refresh is therefore 2.95 ns long at ss,
against the 3.5 ns the plan asks for, which is an open item.
