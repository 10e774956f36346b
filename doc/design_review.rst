Design review
=============

The plan for the TCAM tile went through a review before any design work
started. A second review later read the plan and the specification once more,
and a third review read the periphery before its work items were filed. All
three worked from the documents alone, by reading and hand calculation, and
each finding is a concrete failing case computed from the plan's own figures.
A fourth review measured the landed sense amplifier and reference by
simulation, and a fifth measured the write path and the CI budget, as their
sections below say.
The plan carries every fix without easing any limit of the specification. The
second and third reviews' cases were each checked against the plan by
reasoning, held, and became rules that bind their parts when those are built.

Two budget claims of the first review were simulated on the schematic-level
latch with ngspice 45 and the kit's combined model library, as recorded in the
plan's measured facts of the kit: the write trip point (383 mV at its worst
corner, fs, 125 C, 1.62 V) and the hold SNM (582 mV at its worst corner, sf,
-40 C, 1.62 V). The CACE datasheet of ``gm_tcam_cell`` repeats both on the
schematic cell over the whole grid, and in the CI run of 15cbefa on
2026-12-23 it gave 382.66 mV and 582.1 mV at the same corners. Nothing else of
the first three reviews was simulated.

Use the tables below to find the test or run that covers a finding. A finding
whose part is not built yet names the part that will bring its test.

Status
------

The tree holds the device layer (the Magic device generators, the device
cache and the resistor snake), the assembly layer in klayout.db with its
channel routers, the netlist writer and the tiler. Its cells are the storage
cells ``gm_bitcell8t`` and ``gm_bitcell6t``, the array ``gm_tile8t_4x2``, the
TCAM cell ``gm_tcam_cell`` and its ``gm_tcam_2x2``, the matched primitives
``gm_pair_nfet``, ``gm_pair_nfet_cq`` and ``gm_mirror_pfet_1x4`` with the
matching check, the logic cells ``gm_inv_x1``, ``gm_inv_x4``, ``gm_inv_x16``,
``gm_nand2``, ``gm_nand3``, ``gm_dff`` and ``gm_dff_replica`` on one row
template with the abutment cell ``gm_logic_row``, and the blocks
``gm_sense_amp`` (redrawn for findings 18 to 21) and ``gm_vref``, and the
write path on the core array: ``gm_tcam_array8x8``, ``gm_write_regs``,
``gm_clkd``, ``gm_wl_decoder`` and ``gm_bl_driver8``. The benches are
``snm``, ``write``, ``read_snm``, ``compare``, ``offset``, ``vref``,
``kickback``, ``sense``, ``flop`` and ``write_path``, with CACE datasheets of
the storage benches and the read SNM study.

CI runs ``signoff run signoff/tcam.toml`` whole. In the CI run of cea5566 on
2026-12-24, drc, lvs and pex passed for every cell, every binding
specification row of the built parts passed on the extracted cells, the four
planted faults were caught, and the run ended ``SIGNOFF OPEN`` with only the
rows of the tile failing, each on ``signoff/pending``. Five stretch rows were
missed: the TCAM cell's area (24.551 um2 against 20 um2), the two gate-delay
rows of the ``flop`` bench, which ``doc/logic.md`` gives, and the two CLKD
rows, which ``doc/write_path.md`` gives. The whole CI job took 917 s on eight
cores, and ``doc/ci.md`` gives its time on two cores. The precharge, keeper,
replica and sense enable, the search path and the tile are not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At the schematic-level rate of 0.9 s per simulated ns, the benches as
       first planned (a 250 ns pattern and the matchline fault at six corners,
       and 40 samples of a trimmed pattern) need 60 to 87 minutes on two
       cores. CI is allowed 60 minutes.
     - serious
     - The tile benches are split into a short pattern of about 70 ns at
       every corner, a coverage bench at tt and ss_hot, a keeper bench and a
       power bench, each with its own run-time cap. The CI run-time table is
       rebuilt from the first timed run of the extracted tile.
     - In part. CI is timed on two cores (``taskset -c 0,1``) at every
       landing, 1266 s in the CI run of 15cbefa with the cell, sense
       amplifier and reference benches. The tile benches, whose run time the
       finding is about, land with the tile (tile_8x8) and the trimmed tile
       after it, and CI is timed again then.
   * - 2
     - A compare stack conducts only while its latch holds 1, so one stored
       value turns on at most 8 of the 16 stacks of a word. A stack that is
       never turned on (stack B of bit 7 in a word holding 0xF0) could be
       narrowed and still pass every row.
     - serious
     - The coverage bench writes one value into all eight words and searches
       eight keys that each differ from it in one bit, then repeats the pass
       with the complement. Each stack is then once the only miss of its
       word.
     - Not built yet. The coverage bench at tt and ss_hot comes with the tile
       (tile_8x8) and feeds ``search_errors_coverage``.
   * - 3
     - At ss_hot a stack narrowed to minimum width still pulls its ML through
       VREF 0.29 to 0.48 ns after SL, which is before an SAE placed 0.4 to
       0.5 ns after SL. The word is read as a miss on time, and
       ``search_delay`` cannot see the fault.
     - serious
     - A sense window is defined at every corner (0.20 to 0.39 ns after SL at
       ss_hot). The replica falls faster than a real miss so that SAE lands
       near the middle of the window, and the benches print the nominal miss
       level at SAE at every corner. If SAE cannot stay in the window without
       losing miss margin, the ``compare_stack_minimum`` fault is listed as a
       miss with this analysis.
     - Not built yet. The replica and sense enable (replica_matchline) and
       the tile (tile_8x8) bring the ``compare_stack_minimum`` fault on the
       coverage bench at ss_hot and the project's row on the miss level at
       SAE.
   * - 4
     - A metal bridge between ML[3] and ML[4] drawn only in the layout makes
       LVS fail, so the pattern bench never runs on it. If words 3 and 4 hold
       the same data, the bridge would change no search result anyway.
     - major
     - ``matchline_short_lvs`` keeps the layout bridge and must fail lvs.
       ``matchline_short_pattern`` joins the two MLs in the cell description,
       so both views agree. The pattern stores opposite data in neighbouring
       words and searches with word 3 matching while word 4 misses, and the
       reverse.
     - Not built yet. Both faults come with the tile (tile_8x8),
       ``matchline_short_lvs`` on lvs and ``matchline_short_pattern`` on
       ``search_errors_corners``.
   * - 5
     - MATCH is held by an SR latch. A word that misses in two searches in a
       row gives no second edge, and a correct tile would report the whole
       5 ns cycle as its delay.
     - major
     - Each search is timed on the word's amplifier output (SAO[w]), which
       resets in every precharge and is labelled in the top cell. The latch
       delay measured in the same run is added. Errors are counted from MATCH
       at the end of each cycle.
     - In part. ``gm_sense_amp`` has the outputs to time, HIT and MISS,
       which are low while SAE is low and rise on the decision, so they
       reset in every precharge. Labelling them as SAO[w] in the top cell,
       and the pattern and coverage benches that feed ``search_delay``, come
       with the tile (tile_8x8).
   * - 6
     - With inputs taken straight from the pins, the bit lines at ff_cold
       move to the next cycle's data 40 to 60 ps after CLK falls, while WL[3]
       closes only 95 to 135 ps after the fall. A latch flips in about 30 ps,
       which is enough to write the next data into the word just written.
     - major
     - Every input except CLK and EN is captured at the rising edge by
       positive-edge flip-flops. The benches change inputs exactly at the
       falling edge.
     - Not built yet. The input registers and the write path come with the
       tile (tile_8x8, write path), whose pattern bench writes consecutive
       words with opposite data at ff_cold. Hold times are quoted in the
       Liberty views, which follow the tile.
   * - 7
     - In a 1:4 mirror with the diode finger at one end, the diode centroid
       lies 1.25 um from the centroid of the outputs. Diode and outputs share
       one gate net, so a check that groups members by gate net finds a
       single member and passes the mirror.
     - major
     - The matching check tells the members of a group apart by drain net,
       traced to the port labels.
     - Covered. The matching check tells members apart by drain net, and
       ``tests/test_matching.py`` draws a 1:4 mirror with its diode finger at
       one end (D O O O O), which fails the centroid rule with an offset of
       3500 nm between IN and OUT. ``make check-matching`` passes
       ``gm_mirror_pfet_1x4`` (O O D O O) in CI.
   * - 8
     - A matched ML droops about 0.13 mV/ns at ff_hot, or 26 mV over a 200 ns
       pattern, with the keeper or without it, so no tile bench shows whether
       the keeper works. A V_KPR parked at VDD in standby would need about
       0.9 ms to return through 32 pA at -40 C.
     - major
     - The keeper bias is never gated by EN. A keeper bench holds one ML for
       20 us at ff_hot with and without the keeper, and compares keeper
       current with ML leakage at every corner.
     - Not built yet. The keeper bench and the project's keeper rows come
       with the keeper (matchline_keeper).
   * - 9
     - The budgets took 0.5 fF for the gate-source capacitance of the sense
       input pair, but it is about 5.6 fF, and eight amplifiers firing dip a
       0.5 pF VREF by 41 to 64 mV. With stack midpoints of 1.3 fF, a matched
       ML droops by 0.32 VDD (0.64 V at 1.98 V) on the first search after a
       rewrite, to about 0.68 VDD.
     - minor
     - VREF carries at least 1.5 pF, which keeps the dip near 20 mV, and the
       dip is carried in the weak-miss margin. The droop budget uses 1.3 fF
       midpoints and a matched ML near 0.68 VDD.
     - In part. The compare bench searches a word of eight extracted
       ``gm_tcam_cell`` on the first search after a rewrite that turns D from
       1 to 0, and ``compare_droop`` holds its ML 100 mV above VDD/2 at
       ff_hot. The kickback bench fires eight extracted ``gm_sense_amp`` on
       one extracted ``gm_vref`` at every corner, and ``vref_kickback`` holds
       the VREF dip under 30 mV, with ``vref_capacitance`` holding at least
       1.5 pF on VREF (3.48 to 3.71 pF since finding 19). The dip in the
       tile's own searches waits for its pattern and power benches.
   * - 10
     - The energy budget counted only the lines, 16 fJ per bit. The replica,
       amplifiers, clocks and divider add about 14 fJ per bit, for about
       30 fJ in all.
     - minor
     - The budget counts the periphery, and the divider is raised to
       250 kOhm per leg. The ``search_energy`` stretch row keeps its 15 fJ
       and carries this breakdown as its analysis.
     - In part. The legs were first drawn at about 250 kOhm. Finding 19
       later lowered them with the larger capacitance, as its fix allows, so
       each leg of ``gm_vref`` is now a snake of four 6.4 um legs of
       ``res_xhigh_po_0p35``, and the ``vref`` bench gave a source
       resistance of 100.79 kOhm at tt in the CI run of 15cbefa, which is
       two legs of about 200 kOhm in parallel. The divider draws about
       4.5 uA with EN high instead of 3.6 uA. The power bench that feeds
       ``search_energy`` comes with the tile (tile_8x8).

Second review
-------------

The second review found three cases in the timing of the tile periphery,
numbered 11 to 13 as in the plan's design review (Design review of the TCAM
tile plan, Second review). The first one follows from the input registers
added for finding 6. The write path covers the first one in part; the parts
for the other two are not built yet, and each open case is listed on the
open-items list under the row named in its status.

.. list-table::
   :header-rows: 1
   :widths: 4 38 34 24

   * - No.
     - Failing case
     - Rule
     - Status
   * - 11
     - ``WL[w] = CLK & WE & (WADDR == w)`` is decoded from the registered WE
       and WADDR. For a clock-to-output delay after CLK rises, those
       registers still hold the previous cycle, so the word line of the last
       write opens at once and closes only when the registers and decoder
       switch. The bit-line drivers are meanwhile moving to the new data.
       Skew among the three address bits can also pulse a third word line.
     - Word lines open from a delayed clock that rises only after the
       registers, the decoder and the bit lines have settled at every corner,
       and they fall promptly with CLK. The pattern bench gets a write
       followed by a write of different data to another word, and a write
       followed by a search with changed DATA.
     - In part. Word lines open on CLKD from ``gm_clkd`` (``doc/write_path.md``).
       The ``write_path`` bench writes word 5, word 2, word 5 again and then
       has WE low, on the extracted blocks and array at every corner. Its row
       ``wordline_glitch`` holds every unaddressed word line below 10 % of VDD
       from the rising to the falling edge of CLK, ``wordline_setup`` has the
       registered WE and WADDR settle before the word line opens, and
       ``bitline_setup`` has every bit line settled before it opens. In the
       signoff run of 23a8f96 the highest unaddressed word line was 1.773 % of
       VDD (fs_hot), the least word-line setup 0.168 ns and the least bit-line
       setup 0.0181 ns (both ff_cold). The row
       ``gosmatch:case:wordline_reopens_at_clock_rise`` is dropped. The bench's
       first write is followed by a write of other data to another word, as
       the rule asks of the pattern bench; a write followed by a search with
       changed DATA belongs to the tile (tile_8x8).
   * - 12
     - EVAL is CLK delayed by two gate delays and gated by the registered WE.
       When a write follows a search, the WE register still reads 0 at the
       rising edge, and EVAL can pulse for its clock-to-output delay. The
       replica (two stacks, about 300 uA into 22 fF, tripping near 0.8 VDD)
       fires SAE within about 25 ps, before a missing word's ML has fallen,
       so that word is latched as a match while MATCH should still hold the
       last search. The old key can pulse the search lines between two
       searches in the same way.
     - EVAL starts from a clock delay that tracks the input registers (a
       replica register path), so WE, KEY and MASK have settled at every
       corner before it rises. The benches check MATCH at the end of a write
       that follows a search.
     - Not built yet. Belongs to the precharge (matchline_precharge), the
       search-line drivers, and the replica and sense enable
       (replica_matchline). Open row
       ``gosmatch:case:eval_pulse_before_we_settles``.
   * - 13
     - If CLK stops high during a write, precharge is off and EVAL is low,
       and the replica ML floats. Its two enabled stacks leak about
       2 x 207 pA at ff_hot into 22 fF, which is about 19 mV/us, and the ML
       reaches the detector trip near 0.8 VDD after about 21 us. SAE then
       fires with every ML high, and MATCH turns to all ones.
     - The replica detector output is gated by EVAL, so SAE cannot fire
       outside a search. A bench forces the replica ML low once during a
       write and checks that MATCH holds.
     - Not built yet. Belongs to the replica (replica_matchline) and the
       keeper (matchline_keeper). Open row
       ``gosmatch:case:replica_fires_in_stopped_write``.

Third review
------------

The third review read the periphery once more before its work items were
filed, from the plan, the specification and the drafted items, by reading and
hand calculation. It is numbered 14 to 17 as in the plan's design review
(Design review of the TCAM tile plan, Third review). Four cases held when
checked, and each fix is in the plan and in the work item that builds the
part. Findings 14 and 16 are partly covered so far.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - A flip-flop with D high, its clock on CLK and its reset on CLK leaves
       reset exactly at the edge that should capture. At a corner where the
       reset path is slower than the clock path, Q stays low, so CLKD, every
       word line, EVAL and SAE stay low for that cycle.
     - serious
     - CLKD starts from a replica of the flip-flop's slave stage, with its
       input tied high and its storage node reset while CLK is low. It opens
       and leaves reset on the same edge, so there is no capture to miss.
     - In part. ``gm_dff_replica`` is the slave stage of ``gm_dff``, its
       input held high by a copy of the master inverter and S1 reset while
       CLK is low. The ``flop`` bench's row ``replica_tracking`` holds its
       rise within 20 % of the flip-flop's clock-to-Q for Q rising at every
       corner after extraction, and in the CI run of 81448ec it lay between
       -1.92 % (sf_cold) and +1.07 % (fs_hot). The ``write_path`` bench
       measures CLKD rising after CLK in each of its five cycles at every
       corner after extraction, and fails if it does not rise; in the signoff
       run of 23a8f96 it rose 0.5652 (ff_cold) to 1.1428 ns (ss_hot) after
       CLK.
   * - 15
     - The unused stacks of the replica matchline have their top gates on the
       column search lines and their bottom gates off, so their midpoints
       start near VSS in the first search and after a long idle. On the SL
       edge they share charge with the replica ML. Eight midpoints of the
       drawn cell pulled a word's ML down 227 mV at ff_hot in the compare
       bench, so seven pull about 200 mV, and SAE moves with the recent keys.
       With the plan's 1.3 fF midpoints the pull reaches a fifth of VDD,
       below a detector near 0.8 VDD, and SAE fires on the SL edge.
     - serious
     - The unused replica stacks have their top gate tied to VSS and their
       bottom gate on, and each column search line carries eight gates. The
       weak-miss search is the first search of its deck, from the operating
       point.
     - Not built yet. The search path (replica_matchline) brings the
       ``sense_window`` rows at every corner, with the weak miss as the first
       search of its deck.
   * - 16
     - The CI time table had no line for the flop, write-path and
       sense-window benches. Coverage is 32 cycles (160 ns, not 110), a
       bisection that restarts ngspice costs about a second a step, and a
       20 us hold with the clock stopped, at a picosecond step, would run for
       an hour.
     - serious
     - The CI table carries every bench, bisections run inside one ngspice
       session, the stopped clock is a 50 ns write with the replica ML forced
       low, and long holds have benches of their own.
     - In part. The ``offset`` and ``sense`` benches run their 14
       bisection steps inside one ngspice session with ``alterparam`` and
       ``reset``, and so do the four setup and hold searches of the
       ``flop`` bench. Every closing note gives the CI wall time under
       ``taskset -c 0,1`` (1266 s for 15cbefa, 1387 s for 81448ec), and
       ``doc/ci.md`` gives the time of every CI step and bench. The
       write-path bench is in that table. The sense-window benches and the
       stopped-clock write come with their parts.
   * - 17
     - The keeper adds an inverter input and a pfet drain to each ML, about
       2 fF or 8 % of 22 fF by estimate. A weak miss that just meets its
       margin at SAE in a deck without them falls about 70 mV less in the
       tile, and no tile bench has a six-sigma weak stack.
     - serious
     - The keeper is built before the replica and SAE, and the
       ``sense_window`` deck carries every keeper, enabled.
     - Not built yet. The keeper (matchline_keeper) comes first, and the
       search path (replica_matchline) brings the ``sense_window`` rows with
       every keeper on.

Fourth review
-------------

The fourth review measured the landed sense amplifier and reference against
the search-delay budget, by plain ngspice runs on the netlists that ``signoff
run`` extracted at cc3474c, and it is numbered 18 to 21 as in the plan's
design review (Design review of the TCAM tile plan, Fourth review). The
amplifier was redrawn for all four findings, with the rows below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - With ML at 0.2 VDD at ss, 125 C and 1.62 V, the extracted amplifier
       took 1.54 ns from SAE to MISS, against 0.44 ns on its schematic,
       because wiring put 5.7 fF on DB and 6.5 fF on S. With the rest of the
       budget, CLK to a valid match comes near 2.8 ns, past the 2.5 ns of
       ``search_delay``.
     - serious
     - The decision may take at most 0.6 ns at ss_hot after extraction. The
       amplifier is redrawn within two word pitches with its drains, common
       source and latch nodes short, and the pair may trade length for width.
     - Covered. ``gm_sense_amp`` is redrawn with a pair of 2 x 5.0/0.2 um a
       side, 28.68 x 11.86 um, and the ``sense`` bench feeds the row
       ``sense_decision`` with ML floating at 0.2 VDD and seven other
       amplifiers matching on one ``gm_vref``: 0.4699 ns at ss_hot in the
       CI run of 15cbefa. ``sense_decision_corners`` and
       ``sense_decision_weak`` print the same decision and the one for ML
       45 mV under VREF at every corner. The offset rows hold with a sigma
       of 5.13 mV at 40 samples and 6.23 mV at 300 (``doc/sense_amp.md``).
   * - 19
     - The worst VREF dip of the kickback bench was 27.98 mV at ff_hot
       against 30 mV, and 28.23 mV at sf, 125 C and 1.98 V, outside the
       locked corners. A faster pair draws more charge.
     - minor
     - Capacitance is added with a lower divider resistance if the dip
       passes 30 mV, so that the wake-up row still holds.
     - Covered at the locked corners. The first drawing of the wider pair
       dipped VREF by 29.83 mV at ff_hot, so the three capacitors of
       ``gm_vref`` are now 12/13.4 um (3.48 to 3.71 pF) and the legs about
       200 kOhm. In the CI run of 15cbefa the worst dip was 24.40 mV at
       ff_hot and the slowest wake-up 1656.1 ns at ss_hot. The crossing at
       sf, 125 C and 1.98 V was not run again, and it waits for the crossing
       study (``gosmatch:study:corner_crossings``).
   * - 20
     - The ML floats on about 22 fF while SAE fires, and the ML device draws
       its channel charge from ML alone when the common source falls. On the
       extracted amplifier the decision flipped with ML 99.8 to 148.6 mV
       above VREF over the six corners, which the offset bench, driving ML
       from a source, cannot see.
     - serious
     - The amplifier carries a drawn compensation, and a row holds the trip
       with ML floating on 22 fF within 30 mV of VREF at every corner. The
       sense window and the search path's margins are judged by the
       amplifiers' decisions on the real MLs.
     - Covered for the amplifier. MKA and MKB, nfets of 1.8/1.0 um with
       source and drain on ML and on VREF and gate on SAE, give the charge
       back, and ``floating_ml_trip`` held the trip between -11.52 mV
       (ff_hot) and +14.49 mV (sf_cold) in the CI run of 15cbefa. The
       decision-based rows of the search path come with the search path
       (replica_matchline).
   * - 21
     - At ss, -40 C and 1.62 V the extracted amplifier took 3.08 ns to
       decide a miss, and the kickback bench made 12 wrong decisions with SAE
       high for 2 ns, while the tile holds SAE high for about 1.3 ns at the
       slow corners.
     - serious
     - The slowest decision is held at most 1.0 ns at every corner at both
       -40 and 125 C, and ``kickback_errors`` is judged there too.
     - Covered. ``sense_settle`` and ``kickback_errors_temps`` run the
       kickback bench at every corner at -40 and 125 C. In the CI run of
       15cbefa the slowest decision was 0.9364 ns at fs and -40 C, and
       0.8806 ns at ss and -40 C, with no wrong decision.

Fifth review
------------

The fifth review measured the landed write path, flip-flop and redrawn
amplifier against the search-delay and CI budgets, by own runs on the netlists
that ``signoff run`` extracted at d933082, and it is numbered 22 to 26 as in
the plan's design review (Design review of the TCAM tile plan, Fifth review).
Findings 22, 23 and 26 bind the search path, and findings 24 and 25 the CI
repair.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - After extraction CLKD rises 1.14 ns after CLK at ss_hot, so a search
       whose EVAL waits for CLKD comes to about 3.1 ns from CLK to a valid
       match against the 2.5 ns of ``search_delay``. The amplifier's ML
       input grew to 15.1 fF in the redraw, so the ML carries about 30 fF.
     - serious
     - KEY, MASK and a second copy of WE are captured by latches that close
       at the rising edge of CLK, and EVAL is buffered CLK ANDed with the
       latched WE low. The ML budget is 30 fF.
     - Not built yet. The search path (replica_matchline) brings the row
       ``search_path_delay``.
   * - 23
     - An own replica chain for EVAL reaches the AND at the same time as the
       registered WE low, so in a write that follows a search EVAL opens for
       about one gate delay and every unmasked search line pulses.
     - serious
     - The latches of finding 22 settle WE before CLK rises, and they open
       again only after EVAL has fallen.
     - Not built yet. The search path (replica_matchline) brings
       ``eval_glitch``, and the tile (tile_8x8) a write that follows a
       search in its smoke bench.
   * - 24
     - The CI table priced the pattern at 30 ns a corner and coverage at
       80 ns, left out the ``write_path`` bench and priced the faults at 30
       CPU minutes, so CI would come to about 150 minutes on two cores once
       the tile's benches land.
     - serious
     - Every simulation uses KLU, each transient deck steps at 20 ps unless
       a figure needs finer, the tests run once, and CI is timed step by
       step against a table rebuilt from a named run.
     - In part. ``doc/ci.md`` gives the steps of every deck with the runs
       that chose them, and the wall and CPU time of every CI step and
       bench from the CI run of cea5566 (917 s on eight cores, 2963 s of
       CPU time). The tile's benches, whose price the finding is about, come
       with the tile (tile_8x8) and are timed with it.
   * - 25
     - The same commit took 2537 s and 3140 s held to two cores, 24 % apart,
       while the repair's savings were measured near 20 %.
     - minor
     - The repair is judged on CI's CPU time, from back-to-back runs of both
       commits.
     - Covered. The CI runs of d933082 and cea5566, back to back on one
       eight-core machine, took 5106 s and 2963 s of CPU time, 42 % less.
       Held to two cores they took 5114 s and 2667 s of CPU time and 2899 s
       and 1502 s of wall time.
   * - 26
     - A latch transparent up to the rising edge captures a key that changes
       just before the edge, but its output moves after EVAL has reached the
       search-line gates, so every SLB pulses for about 0.1 ns and a matching
       word's ML falls below VREF.
     - serious
     - The setup and hold of KEY, MASK and the latched WE are defined by a
       right search with no wrong search line, EVAL or SAE above 0.1 VDD,
       found by bisection on the ``sense_window`` deck at every corner.
     - Not built yet. The search path (replica_matchline) brings the rows
       ``search_setup`` and ``search_hold``.
