Design review
=============

The plan for the TCAM tile went through a review before any design work
started, and a second review later read the plan and the specification once
more. Both worked from the documents alone. Each finding is a concrete failing
case computed from the plan's own figures. The plan carries every fix of the
first review without easing any limit of the specification. The second
review's cases were each checked against the plan by reasoning, held, and
became rules that bind their parts when those are built. Two budget claims of
the first review were simulated on the schematic-level latch with ngspice 45 and
the kit's combined model library, as recorded in the plan's measured facts of
the kit: the write trip point (383 mV at its worst corner, fs, 125 C, 1.62 V)
and the hold SNM (582 mV at its worst corner, sf, -40 C, 1.62 V). Nothing else
was simulated for either review, and this project has not repeated those two
runs yet.

Use the tables below to find the test or run that covers a finding. Most
findings concern parts that are not built yet, and the row names the part
that will bring its test.

Status at this landing
----------------------

The first landing contains the device layer (the Magic device generators and
the device cache), the assembly layer in klayout.db, the netlist writer and
two cells, ``gm_bitcell8t`` (the decoupled-read 8T cell) and ``gm_bitcell6t``
(the 6T reference). CI runs ``signoff run signoff/tcam.toml``, and drc, lvs
and pex pass for both cells. No testbench exists yet.

Nothing in the tables is covered except the part of finding 1 that concerns
this CI run. Every other finding waits for the part named in its row, and its
test lands with that part.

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
     - Partly covered. CI is timed on two cores (``taskset -c 0,1``) at this
       landing, but it runs only drc, lvs and pex of the two cells, because
       no testbench exists yet. The bench run time is not covered until the
       tile benches land with the tile (tile_8x8) and the trimmed tile after
       it, and CI is timed again at each landing that adds a bench.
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
     - Not built yet. The labelled outputs come with the sense amplifier
       (sense_amplifier), and the pattern and coverage benches that feed
       ``search_delay`` come with the tile (tile_8x8).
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
     - Not built yet. The matching check (matching_check) and the current
       mirror (current_mirror) bring a test on a mirror with its diode finger
       at one end, which must fail.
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
       ML droops by 0.32 V at 1.98 V on the first search after a rewrite.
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
       1.5 pF on VREF. The dip in the tile's own searches waits for its
       pattern and power benches.
   * - 10
     - The energy budget counted only the lines, 16 fJ per bit. The replica,
       amplifiers, clocks and divider add about 14 fJ per bit, for about
       30 fJ in all.
     - minor
     - The budget counts the periphery, and the divider is raised to
       250 kOhm per leg. The ``search_energy`` stretch row keeps its 15 fJ
       and carries this breakdown as its analysis.
     - Not built yet. The power bench comes with the tile (tile_8x8) and the
       divider (reference), and feeds ``search_energy``.

Second review
-------------

The second review found three cases in the timing of the tile periphery. The
first one follows from the input registers added for finding 6. The parts for
all three are not built yet, and each case is listed on the open-items list under
the row named in its status.

.. list-table::
   :header-rows: 1
   :widths: 4 38 34 24

   * - No.
     - Failing case
     - Rule
     - Status
   * - 1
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
     - Not built yet. Belongs to the input registers of the tile (tile_8x8)
       and the write path. Open row
       ``gosmatch:case:wordline_reopens_at_clock_rise``.
   * - 2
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
   * - 3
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
