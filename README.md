# SHEL

SHEL is a 16-word by 16-trit dynamic ternary content-addressable memory for the packet
classifier of an industrial Ethernet switch. It is built on SKY130 at 1.8 V and searches at
100 MHz over 1.62 to 1.98 V and -40 to 85 C. Each cell is a decoupled 7.5-transistor dynamic
ternary cell whose XOR node is precharged by a pMOS, pulled low through nMOS by a matching
search bit, and read out through a shared evaluate nMOS, so the match line is decoupled from
the cell.

The macro registers its requests on CLK rise and runs each one in the following 10 ns cycle:
a search returns one match bit a word, a write stores a trit word, a read returns it, and a
refresh (read and write together) reads a word and writes it back. Stored data is dynamic and
must be refreshed within 1 us.

## Block diagram

```
 CLK SRCH WR RD          SEL[15:0]         D1[15:0] D0[15:0]
   |                         |                   |
 +-v---------------+   +-----v------+      +-----v-------------+
 | shel_timing     |   | registers  |      | registers         |
 | request regs,   |   +-----+------+      +-----+-------------+
 | delay chains    |         |                   |
 +--+-----------+--+   +-----v------+      +-----v-------------+
    | enables   |      | shel_wldrv |      | shel_bldrv x16    |  BL, BLB
    +-----------)----->| x16        |      | precharge, search,|<---------+
    |           |      +-----+------+      | write, write-back |          |
    |           |            | WL RL PREN, EVAL +---+----------+          |
    |           |      +-----v----------------------v---------+  ML  +----+------+
    |           |      | shel_row x16: 8 x shel_pair          |----->|shel_mlsense|--> MATCH[15:0]
    |           |      +-----+--------------------------------+      +----^------+
    |           |            | BL, BLB                                    | VREF
    |           |      +-----v-----------------+                   +------+-----+
    |           +----->| shel_colsense x16     |--> Q1, Q0 [15:0]  | shel_vref  |
    |                  +-----------------------+                   +------------+
```

## Trit code

| trit | stored, searched and read (c1, c0) |
|---|---|
| 0 | 10 |
| 1 | 01 |
| X | 11, a search with 11 masks the column |
| empty | 00, never matches |

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | rising edge starts a cycle |
| SRCH, WR, RD | in | request, registered on CLK rise; WR and RD together request a refresh |
| SEL[15:0] | in | one-hot word select, registered |
| D1[15:0], D0[15:0] | in | trit code of the search key or write data, registered |
| MATCH[15:0] | out | high for a matching word, valid 9.5 ns after the CLK rise that starts the search |
| Q1[15:0], Q0[15:0] | out | read trit code, valid 9.5 ns after the CLK rise that starts the read |
| VDD, VSS | supply | 1.62 to 1.98 V |

Every input has a setup time of 0.5 ns and a hold time of 0.3 ns to CLK rise. The cycle,
the internal enables and their edges are described in `doc/cycle.md`.

## Results

Nothing here is signed off: the last CI run ended SIGNOFF OPEN for `shel`, with every open
row listed in `signoff/pending`, and SIGNOFF PASS for the drawn row `shel_row`. The figures
come from that run, `.ci/run` on a clean clone of commit b32a43f with an empty HOME (8 cores,
six runs in parallel), whose circuits and benches are those of commit 530e8bf; later commits
change only documents and the pending list's reasons. The periphery is the schematic with
estimated wire loads, and every full word row in the benches is the drawn row, extracted
(capacitance only).

| row | limit | result |
|---|---|---|
| function_typical | 0 wrong checks | 0 of 1024 at tt |
| function | 0 wrong checks at every corner | 0 of 1024 at tt, ss, ff, sf and fs |
| ml_fall | at most 2.0 ns | 0.23 to 0.64 ns in all 100 runs (20 samples at each corner) |
| sense_settle | at most 3.5 ns | 3.16 to 3.34 ns in the same runs |
| ml_match_margin | at least 250 mV, 85 C | 418 mV or more at every corner (mean less 3 sigma of 20 samples) |
| read_time | at most 3.0 ns | 2.82 ns at ss, 0.35 to 1.12 ns elsewhere |
| read_x_neighbours (own) | at least 0 mV | 3.7 mV at sf and 21.1 mV or more at the other corners on the read bench's sequence (word 0 read after a write of X into word 1, two columns); not met by every read of the whole macro, where the held line has been seen less than 35 mV over the column reference up to RDLAT at ff and sf with every trit read right (`doc/notes.md`); 29.1 mV or more in 20 samples at fs |
| retention | 0 errors after 2 us | 0 in every sample at ff and fs (20 each) |
| retention_sf (own) | 0 errors | 0 |
| search_energy | at most 25 pJ | 37.46 pJ (33.54 pJ for the same search without X cells) |
| colsense_offset, colsense_offset_rise (own) | 25 and 35 mV | 19.3 and 23.7 mV (3 sigma of 20 samples, tt) |
| edge rows (own) | edge table | every row met at every corner but `edge_line_precharge_slow` (0.618 and 0.579 ns at sf and fs against 0.7), `edge_dis_width` (DIS above 0.9 VDD for 0 ns at tt, ss and sf, 0.002 ns at ff and 0.032 ns at fs against 0.1 ns) and `edge_dis_peak` (77.7 % of VDD at ss and 84.0 to 91.2 % elsewhere against 95 %); `edge_dis_spread` 0.41 to 1.37 % of VDD against 2 % |
| faults | each planted fault caught | the read-clamp fault fails `read_x_neighbours` at every corner (-518 to -43 mV) |

The word row is drawn in Magic (`layout/shel_row.tcl`) and signed off alone by
`signoff run signoff/shel_row.toml`: zero DRC errors in both decks, an LVS match, and the
row's own match-line fall at tt, ss and ff on the extracted row. It is 96.58 x 6.00 um,
6.58 um wider than the plan's 90 um (`doc/notes.md`).

![drawn word row](doc/shel_row.png)

### Run time

The CI run of commit b32a43f took 59.0 minutes on 8 cores and 313.9 CPU minutes (user plus
system), with a peak of 3.46 GB in one ngspice run (`/usr/bin/time -v .ci/run`). The aims
are 30 minutes and 150 CPU minutes, and at this rate CI would need about 2.6 hours on a
2-core machine. The CI run of commit f12f927, before the routing table and the timing bench
gained rows, took 55.5 minutes and 287.1 CPU minutes. Each bench's runs in the run of
b32a43f, with six in parallel:

| bench | runs | time a run | memory a run | sum of run times |
|---|---|---|---|---|
| array (whole macro) | 5 | 20 to 23 min | 3.46 GB | 108 min |
| retention | 41 | 100 to 141 s | about 1.5 GB | 81 min |
| mlsense | 200 | 16 to 38 s | about 1.0 GB | 82 min |
| energy (whole macro) | 1 | 14.2 min | 3.46 GB | 14.2 min |
| read | 25 | 25 to 36 s | about 0.9 GB | 13 min |
| timing | 5 | 103 to 133 s | about 1.5 GB | 9.9 min |
| colsense | 20 | 4 to 8 s | about 0.3 GB | 1.8 min |

The memory of the smaller benches is from earlier scratch runs of their decks, not from this
run; a run's time is from its log's start to its end. The shortfall is listed in
`signoff/pending`. The crossings (`make crossings`, outside CI) were last run on the circuits
of commit 530e8bf, and `doc/notes.md` gives their figures.

## Running it

The project needs `signoff`, the project's sign-off command, installed on the machine, with
ngspice, xschem, make, tclsh and tcllib, and the SKY130 PDK in `$PDK_ROOT`. `.ci/run`
installs the Debian packages it uses. These commands set it up and run it:

```
make main     # netlists the schematics and runs the whole macro at tt, printing match vectors and read-back
make test     # tcltest cases of the case reader, the reference matcher and the measurements
make layout   # draws the word row in Magic into build/layout/shel_row.gds, and its picture doc/shel_row.png
make devices  # written level, read current and X-cell current of the cell through the real driver
make crossings  # each block's shortest bench at the crossings of the supply and temperature ranges
```

`make bench BENCH=read CORNER=ss_n40C_1v62` runs one bench at one corner, and
`make signoff` runs `signoff run signoff/shel.toml`, which simulates every bench at every
corner and sample that its rows ask for. Only a run that ends with SIGNOFF PASS is signed off.
A run that ends with SIGNOFF OPEN has every failing item listed in `signoff/pending`, which CI
prints, and is not signed off.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf schematics, one block a file |
| `layout/` | the word row's Magic script and the generator of its picture |
| `spice/` | row, array and macro netlists, and the estimated wire loads |
| `benches/` | ngspice testbenches |
| `meas/` | measurements of the benches' waveforms, with tcltest cases in `meas/tests/` |
| `tcl/` | case reader, reference matcher and stimulus generators, with tcltest cases |
| `tests/cases/` | the routing table and the energy case |
| `tests/faults/` | planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | the cycle, design notes and the design review |
