Design review
=============

The plan was reviewed three times by reading, before the circuits were drawn: a review of the
first plan, a second review of the same plan, and a review of the plan as changed by the
registered inputs, the held search line, the PREN rule and the read latch (the changes are in
``doc/notes.md``). No reviewer simulated. Each finding is listed with the run that covers it.
A run named here is a ``signoff sim signoff/shel.toml BENCH --corner CORNER`` run of the
schematic with estimated wire loads, or the ``signoff run`` of CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by, result
   * - 1
     - Delay chains stretch 1.9 to 2.2 times at ss, so SAE and the write word line overrun
       the cycle and the compare window shrinks.
     - fatal
     - Every edge is timed from CLK rise, the word line ends on the next rise after a
       guard, and each edge has a bound at tt, ss and ff.
     - Timing bench at all five corners (rows ``edge_*``): every edge is timed from CLK rise and no cycle overruns; SAE plus the sense settle lands by 7.95 ns at ss against 9.5. Missed bounds are listed in ``signoff/pending`` (guard, compare and RL at tt, compare length 2.365 ns and write-back 2.95 ns at ss, WREN fall at ff). The array bench at ss (row ``function``) searches correctly, but every read returns an empty trit because the read takes 17 ns there, so the refresh of word 5 writes it back empty and the search after it misses: open, in ``signoff/pending``.
   * - 2
     - A read after a write starts from VDD, because the nMOS precharge can only pull up.
     - fatal
     - Write drivers pull up through nMOS, so no line starts a read above the precharge
       level.
     - Read bench: word 0 is written with the write-back pulse, word 1 is written, and word 0 is read in the next cycle, t_read 1.74 ns at tt and 1.05 to 2.88 ns at ff, sf and fs. Array bench (``routing.case`` line 44): word 12 read in the cycle after a write of word 11, correct at tt, ff and fs.
   * - 3
     - RDLAT at CLK fall misses the read at ss, so refresh writes back the wrong value.
     - fatal
     - RDLAT follows RL by a chain sized for the read plus 0.8 ns at ss, and the
       write-back word line follows RDLAT.
     - RDLAT follows RL through the timing block's capture branch (RDLAT - RL 2.77 ns at tt, 4.69 ns at ss, row ``edge_rdlat_rl``), and the write-back word line follows RDLAT (row ``edge_writeback_rl``). The read at ss still takes 17.09 ns, so the ss refresh fails: open, in ``signoff/pending``.
   * - 4
     - X-cell cross-conduction was under-budgeted at 5 pJ.
     - serious
     - X-cell energy is VDD x N_X x I_X x t_hold with t_hold at most 4.0 ns at tt.
     - Energy bench on ``tests/cases/onemiss.case`` (85 X cells): 20.95 pJ per search at tt against 25 pJ, with an X-cell current of 4.4 uA (row ``search_energy``). The runs with no X and with half X for the datasheet are not made yet.
   * - 5
     - VREF at 0.4 VDD leaves the latch input pair near threshold at ss.
     - serious
     - VREF at 0.5 VDD, nMOS input pair, settle budget 0.45 ns at ss.
     - Match-line bench with 20 samples at every corner (rows ``ml_fall``, ``sense_settle``, ``ml_match_margin``): ``ml_match_margin`` is met at every corner at 85 C, ss included, and the fall and settle rows are met at tt, ff, sf and fs. At ss -40 C the matched word misreads with the fs compare window that the bench takes at 1.62 V, open in ``signoff/pending``. The sense settles 0.3 to 0.37 ns after SAE at ss 85 C.
   * - 6
     - Retention judged only at 1.98 V, where the stored high has most room.
     - serious
     - The retention rows run at ff 1.98 V and fs 1.62 V.
     - Retention bench with 20 samples at ff 85 C 1.98 V and fs 85 C 1.62 V (rows ``retention`` and ``retention_stretch``): no wrong XOR level or match bit after 2 us or 5 us at either corner; the lowest stored high is 659 mV at fs.
   * - 7
     - The retention leakage budget was 500 times too strict.
     - serious
     - 100 pA per fF on the stored low, and the write settles in the shortest write-back
       pulse.
     - The retention bench prints the highest stored low and the lowest stored high after 2 us (ff: -60 mV and 908 mV). The read bench writes through the real write-back pulse and prints the stored high just after it (0.745 V at ss, 1.0 V at tt).
   * - 8
     - 64 masked searches per hold time made the retention bench too slow for CI.
     - serious
     - Two searches per hold time, all-0 and all-1 keys, every XOR read at the sense.
     - One retention sample with ``signoff sim`` at ff took 82 s. The whole CI time is recorded in the README.
   * - 9
     - Minimum-width storage devices leave Tc off at ss.
     - fatal
     - Storage, access and precharge nMOS are long, for a threshold near 0.6 V at ss -40 C.
     - Storage, access and clamp nMOS are long nfet_01v8 (Tw 0.5/0.5, Tc 1/1). The match-line bench prints the matched XOR level at the evaluate edge (``v_xor_match_mv``): 33 to 76 mV at sf 85 C over 20 samples. At ss -40 C the measurement stops at the matched word's wrong decision before it prints; the same 20 CI runs' waveforms give 727 to 1173 mV at the evaluate edge, so the matching XOR is still far from low there (see finding 5).
   * - 10
     - Column inverters conduct with their input at VDD - Vtn.
     - minor
     - No static current at the precharge level.
     - The column sense is a gated NAND with no path at rest. The energy bench prints the column-sense supply current between reads (``i_colsense_ua``, 16 columns from one probed column): 0.0015 uA at tt.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by, result
   * - S1
     - A word holds 0 and the other 15 words hold X in its column. During its read the X
       cells join BL to BLB once BL falls a threshold below their stored high, so BLB trips
       before a late RDLAT, Q reads X and a refresh writes X back.
     - fatal
     - PREN stays high in every word during reads, and each falling line is clamped during
       the read phase above the level at which an X cell turns on.
     - Read bench with X in the other 15 words of the column and RL held 18 ns (own row ``read_x_neighbours``): the opposite line stays 29 mV (fs) to 294 mV (sf) above the inverter trip at every corner. The planted fault ``clamp_enable`` removes the clamp from plain reads and drives the figure to -665 mV at tt.
   * - S2
     - The high search line floats during compare, so 15 X cells discharge it and a
       mismatching word matches.
     - fatal
     - The bit-line driver holds the high line on its nMOS pull-up until release, sized for
       15 X cells, and the match-line bench stores X in the 15 other words of the mismatch
       column.
     - Match-line bench with X in all 15 other words of the mismatch column (row ``ml_fall``): the mismatching word falls in 0.18 to 0.39 ns at tt, ff, sf and fs.
   * - S3
     - Macro inputs have no arrival time, so a late select opens the word selected in the
       previous cycle.
     - fatal
     - Every request pin is registered on CLK rise inside the macro, with a setup and hold
       time at each corner.
     - Timing bench (own rows ``edge_pin_setup``, ``edge_pin_hold``, ``edge_sel_margin``): the request registers capture with the 0.5 ns setup and 0.3 ns hold at every corner, and WLEN and WREN fall 0.010 ns (ff) to 0.081 ns (ss) before a select register changes.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by, result
   * - C1
     - At ff the opposite line of a stored 0 beside 15 X words trips about 0.6 ns after RL,
       leaving a window of about 50 ps for RDLAT.
     - fatal
     - As S1, the read clamp keeps the X cells off, so RDLAT needs only its earliest bound.
     - As S1.
   * - C2
     - A long Tc couples its floating gate to its falling source, so most of its overdrive
       is lost at ss -40 C, the matched XOR falls too slowly and the read takes far over
       3 ns.
     - fatal
     - A 16 fF MIM capacitor on each storage node, about twice Tc's gate, leaves an 80 mV dip of the stored high when a line falls.
     - Match-line bench at ss (finding 5) and read bench at ss (17.09 ns): both still fail at ss -40 C 1.62 V, open in ``signoff/pending``.
   * - C3
     - During a write the driven high line feeds every X cell of the column, so an nMOS
       pull-up sags and the stored high drops.
     - serious
     - The write pull-up is sized for 15 X cells, and the read and retention benches write
       beside 15 X words.
     - The write pull-up is a 6/0.15 nfet_01v8_lvt. The read bench writes the weakest high beside 15 X words: 0.745 V at ss, 0.79 V at fs, 1.0 V at tt just after the word line falls.
   * - C4
     - A precharge that waits for the registered SRCH is 0.3 ns long at ff, below its 0.5 ns
       bound, and a longer one misses the ss bound on compare start.
     - minor
     - PRENG and PRECHN fall one gate after CLK rise in every cycle, without waiting for the request.
     - Timing bench (own row ``edge_precharge``): the search precharge is 0.60 ns at ff and 1.43 ns at ss; compare starts at 1.70 ns at ss.
   * - C5
     - The registered select and data change 50 to 100 ps after the previous write's word
       line and drivers turn off. Shown as a margin to watch, not as a failure.
     - note
     - WLEN, RLEN and WREN fall from CLK by the shortest path, and the timing bench prints
       the margin.
     - Timing bench (own row ``edge_sel_margin``): 0.010 ns at ff, 0.028 ns at tt, positive but thin.

Review of the first circuit
---------------------------

The first circuit was reviewed by reading its netlists and waveforms, rerunning its benches,
running the whole CI on a clean clone and running the array bench on a table kept apart from
the project. Results below name their run: the CI run of commit 97540dd, which was stopped after its
whole-macro runs, a ``signoff sim`` run of one bench, or the CI run of commit 749e40a, f12f927 or b32a43f.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by, result
   * - R1
     - The cell neither reads nor compares at ss -40 C 1.62 V: t_read 17.09 ns, because the
       stored high after the write-back leaves Tc near threshold and the bit line is 60 fF.
     - fatal
     - Tc 1.8/1.0 and Tw 2/0.15, the write-back drives a high line to VDD through pMOS, RL
       is high through the write-back, and the column sense is a clocked latch against a
       replica reference, so a line must fall by the reference step and the latch offset.
     - ``make devices`` (table in ``doc/notes.md``), ``read_time`` and the match-line rows at
       every corner. CI run of commit 749e40a: met, t_read 2.80 ns at ss with the reference step at 2.5 um, no wrong read trit at any corner; match-line fall 0.23 to 0.86 ns in all 100 runs, 0.46 to 0.86 ns at ss.
   * - R2
     - Three benches judged ss with the fs timing windows.
     - serious
     - ``benches/windows.sp`` is gone. The match-line, read and retention benches take every
       enable from the timing block at their own corner.
     - Every bench instantiates ``shel_timing``. Done.
   * - R3
     - The whole-macro run was too heavy for CI (7,436 MOS, 5.2 GB, about 25 minutes).
     - serious
     - A transistor-level periphery of 3,961 MOS, and ``.ci/run`` sizes its parallel runs to
       the machine's memory and cores.
     - The README's times and memory of the CI run. 3,984 MOS. CI run of commit b32a43f: 59.0 minutes on 8 cores, 313.9 CPU minutes and 3.46 GB at most in one run, open against 30 minutes and 150 CPU minutes (``signoff/pending``).
   * - R4
     - Seven edge rows pending, and the array read 9 trits wrong at fs.
     - serious
     - New timing block, every edge row at every corner, line precharge and order rows added.
     - Rows ``edge_*`` and ``function``. CI run of commit 749e40a: every edge row met at every corner except ``edge_line_precharge_slow`` at sf and fs (open); array bench 0 wrong checks of 928 at every corner, once its step was cut to 0.1 ns (the misses of earlier runs came from 1 ns steps across the column latch clock, ``doc/notes.md``).
   * - R5
     - Thin margins: the read clamp 29 mV at fs, ``edge_sel_margin`` 10 ps at ff, and a wide
       spread of ``ml_match_margin`` at fs.
     - minor
     - The clamp keeps the unselected words' XOR precharge on, a sampled row
       ``read_x_neighbours_mc`` at fs, and ``edge_sel_margin`` at least 0.1 ns, now counting
       RLEN as well as WLEN and WBEN.
     - Rows ``read_x_neighbours``, ``read_x_neighbours_mc``, ``edge_sel_margin`` and
       ``ml_match_margin``. CI run of commit 749e40a: ``edge_sel_margin`` 0.113 ns at ff, 0.177 ns at tt, 0.286 ns at ss; ``read_x_neighbours`` 15 mV or more at every corner, ``read_x_neighbours_mc`` 33 mV or more in 20 samples at fs; ``ml_match_margin`` 420 mV or more. At the ff 1.62 V crossing the X-neighbour margin is -7.7 mV (open under ``crossings``).
   * - R6
     - At fs a word that matched in one search and misses in the next still reported a match,
       because SAE reached only 1.39 to 1.58 V and the output latch did not flip.
     - serious
     - The match-line sense has no output latch, MATCH follows the latch in either direction,
       and ``edge_sae_width`` holds SAE at 0.95 VDD at every corner. The project's table has
       eight consecutive match, miss and match searches with X trits on the columns.
     - Rows ``edge_sae_width`` and ``function`` (``tests/cases/routing.case``). CI run of commit 749e40a: ``edge_sae_width`` met at every corner, and the array bench gives no wrong match at any corner.
   * - R7
     - The crossings had not been run.
     - open
     - ``make crossings`` runs each block's shortest bench at the crossings.
     - Run on the circuits of commit 530e8bf, figures in ``doc/notes.md``; eight misses, none mended yet, listed under ``crossings`` in ``signoff/pending``.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by, result
   * - 11
     - No Tc meets both the ss read and the X-cell energy.
     - fatal
     - Column latch against a tracking reference, less bit-line capacitance, a short line
       hold (compare start to release about 1.6 ns at tt), and the X budget on the real hold.
     - ``make devices``, ``read_time`` and ``search_energy``, with ``e_search_nox_pj`` beside
       it. CI run of commit b32a43f: ``read_time`` met (2.82 ns at ss); ``search_energy`` 37.46 pJ, 33.54 pJ without X cells, open.
   * - 12
     - A wide, short Tw gains little in a real write, because the line reaches only the
       precharge level.
     - serious
     - The write-back drives a high line to VDD through pMOS, and the written level is rated by
       a transient write through the real driver.
     - ``make devices`` and the read bench's ``v_high``. Read bench stored high after the refresh (CI run of commit 749e40a): 0.81 V at ss, 1.08 V at tt.
   * - 13
     - The sense clock at evaluate + 3.0 ns falls after the timing block's release.
     - serious, fixed by a statement
     - EVAL and the release stay where the timing block puts them, and the bench says that the
       latches read an isolated line.
     - The match-line rows at every corner. The timing block now holds the match lines evaluated until the next CLK rise, because a sense clock at evaluate + 3.0 ns had read precharged lines at tt and ff. CI run of commit 749e40a: the match-line rows met at every corner, with a value in all 200 runs.
   * - 14
     - The CI budget omitted the sampled X-neighbour margin and the clamp fault.
     - serious
     - The X-neighbour margin is sampled at fs only, and the clamp fault stays on the unsampled
       row.
     - The README's times. CI run of commit b32a43f: 313.9 CPU minutes against 150, open (``ci_time``).
   * - 15
     - The suggested model fault cannot be caught by ``model_match_delay``.
     - serious
     - The model bench will print its match-line fall with its own row.
     - Open with the model, in ``signoff/pending``.

Review of the lean periphery
----------------------------

The plan as changed for the transistor-level periphery (every write through the column
sense, DIS from the guard, RL high through the write-back, the read clamp by the XOR
precharge) was read by one reviewer against the specification before design work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by, result
   * - L1
     - A write through the column sense loads the driven line as a read does, so a weak drive
       latches the wrong code.
     - serious
     - The drive pulls a code-1 line to near 0 V and HOLD holds the code-0 line, so the latch
       sees the full swing.
     - Read bench, written word read back. Read bench, no wrong read trit at any corner after the reference step was doubled.
   * - L2
     - DIS while the previous word line is still up discharges a stored high.
     - fatal
     - DIS from the guard, once the local WL is below 0.3 V.
     - Row ``edge_dis_wl``. Timing bench: met at every corner in the CI run of commit 749e40a.
   * - L3
     - RL high through the write-back contradicts the row ``edge_writeback_rl``.
     - note
     - The row is dropped. The hazard it guarded (a read word's XOR node charging a stored
       high) is covered by the stored high measured after the refresh in the read bench and
       by ``edge_writeback_order``.
     - Row ``edge_writeback_order`` and the read bench's ``v_high``. Timing bench: met at every corner in the CI run of commit 749e40a; stored high 0.81 V at ss in the same run.
   * - L4
     - A stored low beside 15 X words rises once WBEN or the XOR precharge turns on before WL
       falls.
     - serious
     - WL falls at least 0.1 ns before WBEN and the XOR precharge.
     - Rows ``edge_wl_low``, ``edge_rdlat_reset``, and the read bench's ``v_low_mv``. Timing bench: met at every corner in the CI run of commit 749e40a; stored low after the refresh (read bench, same run) 95 mV at tt and 168 mV at ff. In that run's ff waveforms the low line sits at 83 mV through the write-back, because the X cells of the 15 other words conduct into it from the high line (1.52 V), and the node is written to that level; once WL is low, the line's discharge and precharge for the next cycle (0.13 to 1.32 V) lift the floating node by a further 90 mV.
   * - L5
     - ``read_time`` names an inverter trip, and a clocked latch has none.
     - note
     - The read is measured to the reference less the latch's offset bound, as the read
       bench states.
     - Rows ``read_time`` and ``colsense_offset``. Stated in the read bench.
   * - L6
     - fs in this kit is slow nMOS, so the locked retention row at fs does not hold the leaky
       case.
     - serious
     - An own row at sf 85 C 1.62 V.
     - Row ``retention_sf``. CI run of commit 749e40a: 0 errors.
   * - L7
     - Registers that change before WLEN and WBEN fall open the newly selected word.
     - serious
     - Register outputs slowed after sampling, margin at least 0.1 ns.
     - Row ``edge_sel_margin``. Timing bench: met at every corner in the CI run of commit 749e40a, now counting RLEN.
   * - L8
     - The ss window may not hold compare, sense and write-back within 10 ns.
     - serious
     - Edge table bounds at ss, and the release before the next CLK.
     - Rows ``edge_release`` and ``edge_writeback_length``. Timing bench: met at every corner in the CI run of commit 749e40a.
   * - L9
     - DRV rising while a word's PREN is still on discharges through Tpre.
     - serious
     - Every PREN off before DRV and HOLD rise at compare start.
     - Row ``edge_compare_order``. Timing bench: met at every corner in the CI run of commit 749e40a after the PREN pull-up grew to 5 um.
