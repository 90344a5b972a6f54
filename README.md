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
    |           |      +-----+------+      | write, clamp      |          |
    |           |            | WL RL PREN EVAL +----+----------+          |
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

Every figure below is from the schematic with estimated wire loads (the drawn word row is not
yet simulated in the macro benches),
taken from the `signoff run signoff/shel.toml` of CI on 2026-12-23, on a clean clone. Mismatch rows have 20 fixed-seed samples a corner.

| row | limit | result | corners | bench |
|---|---|---|---|---|
| function_typical | 0 wrong checks | 0 of 800 | tt | array |
| function | 0 wrong checks at every corner | 0 at tt, ff, sf; 9 at fs; 367 at ss (reads) | all five | array |
| ml_fall | at most 2.0 ns | 0.18 to 0.41 ns; no value at ss | all five | mlsense |
| sense_settle | at most 3.5 ns | 3.12 to 3.37 ns; no value at ss | all five | mlsense |
| ml_match_margin | at least 250 mV, mean - 3 sigma, 85 C | met at every corner, worst at fs | all five at 85 C | mlsense |
| read_time | at most 3.0 ns | 1.05 (ff) to 2.88 ns (sf); 17.09 ns at ss | all five | read |
| retention | 0 errors after 2 us | 0 | ff, fs | retention |
| search_energy | at most 25 pJ | 20.95 pJ | tt | energy |
| model_match_delay | at most 15 % | model not built | | |
| refresh, reset and flow rows | | logic not built | | |
| read_x_neighbours (own) | opposite line above trip | 29 mV (fs) to 294 mV (sf) | all five | read |

The match-line bench takes the compare window of the timing block at its supply, and at
1.62 V it takes the fs window (1.8 ns) because a deck cannot tell ss from fs. With that window
the matched word misreads at ss -40 C, while a run with the ss window of 2.4 ns passed. At ss
the read is limited by the cell: the stored high after a 3.5 ns write-back is 0.745 V, which
leaves Tc near threshold. The cycle edges of the timing block are held by the project's own
`edge_*` rows, and the edges that miss their bound are listed in `signoff/pending` with the
other open items.

The whole CI run took 64 minutes on 8 cores, against an aim of 30 minutes. The time goes mostly to the five whole-macro runs (about 25 minutes each) and the 240 mismatch samples of the match-line and retention benches. Each whole-macro run
holds about 5.3 GB, so `signoff run` is limited to four runs at a time, and a macro run takes
about 17 minutes at tt.

## Running it

The project needs `signoff`, the project's sign-off command, installed on the machine, with
ngspice, xschem, make, tclsh and tcllib, and the SKY130 PDK in `$PDK_ROOT`. `.ci/run`
installs the Debian packages it uses. These commands set it up and run it:

```
make main     # netlists the schematics and runs the whole macro at tt, printing match vectors and read-back
make test     # tcltest cases of the case reader, the reference matcher and the measurements
make layout   # draws the word row in Magic into build/layout/shel_row.gds, and its picture doc/shel_row.png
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
