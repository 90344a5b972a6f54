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

No complete CI run of the present circuits has finished yet, so nothing here is signed off,
and every open row is listed in `signoff/pending`. The figures name their run: a CI run
(`.ci/run` on a clean clone with an empty HOME, 8 cores and 24 GB, six runs in parallel) of
commit 6ba1f3a, which holds the present circuits, read once its whole-macro runs had ended, or
of the earlier commits named, or a `signoff sim` run of one bench with 2 mismatch samples. The periphery is the schematic with estimated wire
loads, and every full word row in the benches is the drawn row, extracted (capacitance only).

| row | limit | result | run |
|---|---|---|---|
| function_typical | 0 wrong checks | 48 of 928 at tt | CI, 6ba1f3a |
| function | 0 wrong checks at every corner | 0 at ss and fs, 16 at sf, 48 at tt, 145 at ff | CI, 6ba1f3a |
| ml_fall | at most 2.0 ns | 0.23 to 0.24 ns at ff, 0.45 to 0.60 ns at ss; no value in one of two samples at tt | signoff sim; ss from the CI runs of e09f711 and 97540dd (22 samples) |
| sense_settle | at most 3.5 ns | 3.16 to 3.21 ns at ff, 3.28 to 3.32 ns at ss; no value at tt | as ml_fall |
| ml_match_margin | at least 250 mV, 85 C | 516 mV at tt, 467 mV at ff (3 sigma of 2 samples); 466 mV at ss (signoff sim of dd16514) | signoff sim |
| read_time | at most 3.0 ns | 3.75 ns at ss, 0.08 to 1.53 ns elsewhere, every read trit right | signoff sim, 1 run a corner, e09f711 |
| edge rows (own) | edge table | every row met at tt, ff and ss; at sf and fs all but `edge_line_precharge_slow` (0.62 and 0.59 ns against 0.7) | signoff sim; sf and fs on 97540dd |
| retention | 0 errors after 2 us | 48 to 52 at ff | signoff sim, present circuits |
| search_energy, read_x_neighbours_mc, retention_sf | | not yet rerun on the present design | |

The word row is drawn in Magic (`layout/shel_row.tcl`) and signed off alone by
`signoff run signoff/shel_row.toml`: zero DRC errors in both decks, an LVS match, and the
row's own match-line fall at tt, ss and ff on the extracted row. It is 96.58 x 6.00 um,
6.58 um wider than the plan's 90 um (`doc/notes.md`).

![drawn word row](doc/shel_row.png)

### Run time

In the CI run of commit 97540dd each whole-macro run took 19 to 23 minutes and a match-line
sample about 52 s, with six runs in parallel. A single whole-macro run at tt took 18.1
minutes and held 3.51 GB (`/usr/bin/time -v signoff sim signoff/shel.toml array`, before the
last timing changes), against the aims of 12 minutes and 3.5 GB. At those rates the whole CI
takes about 380 CPU minutes, against the aim of 150, so it would not finish on a 2-core
machine. The shortfall is listed in `signoff/pending`.

The crossings (`make crossings`) were not run on this design.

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
