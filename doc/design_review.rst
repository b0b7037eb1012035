Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only
the specification and the plan. They worked concrete cases by hand and
reported only faults that they could show. The first landing was then cloned,
built and simulated bench by bench, and a second reading of the plan added two
cases. This page keeps every finding with the fix that answers it and the test
or run that covers it. Severity is stated as the row the fault breaks.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A plain ratioed inverter trips below the long-channel NMOS threshold,
       where its trip falls about 0.7 mV/K and moves with sf and fs. The fast
       trip is about 140 mV higher at sf_cold than at fs_hot, so both settings
       with their gap and mismatch need about 380 mV of a 240 mV window.
     - Breaks trip_fast, trip_lp or trip_gap
     - The trip is referenced to taps of VCG. A replica of the active branch
       biases P3 of every inverter (ameread_tref), so threshold and supply
       cancel to first order.
     - trip bench, five corners, 30 samples
   * - 2
     - A mode step set by a strength ratio scales with kT/q, 103 mV at -25 C
       and 149 mV at 85 C for a ratio of 40.
     - Breaks trip_gap
     - The gap is the difference of two taps of one divider, a resistor ratio.
     - trip bench, and ``make crossings``, where trip_gap's low end is
       112.9 mV with sf at 1.32 V and 85 C and 115.5 mV with fs at 1.08 V and
       -25 C
   * - 3
     - At ff_hot with SN clamped and MODE left fast, eight weak-inversion
       pull-downs leak 140 to 940 nA.
     - Breaks standby_leakage
     - Footer N5 conducts only while B is low, a PMOS holds SO high while B is
       high, and the trip reference is off while RD is low.
     - standby bench, clock stopped high and low
   * - 4
     - RD falls and the clock stops low. A, B and C stay low and the inverters
       draw about 5.6 uA.
     - Breaks standby_leakage
     - A fall of RD raises A at once and B and C after the phase line drains,
       without a clock edge.
     - standby bench with the clock stopped low. The sequencer's
       self-checking bench is not built yet.
   * - 5
     - A ratioed pull-down that holds a 0.7 uA pull-up needs 80 to 210 um2
       of N4 and N5, 0.3 to 0.8 pF on each sense node.
     - Breaks current_fast and current_lp
     - P3 is a current source of at most 100 nA and N4 is sized for speed
       alone. The bit-line and sense-node charge is taken from the transistor
       run.
     - current_fast and current_lp benches, which print q_bitline_fc
   * - 6
     - The latch opens on SO held high, so every '1' on DOUT falls and rises
       again, 120 to 180 fC a read.
     - Eats the margin of current_fast and current_lp
     - 180 fC is in the charge budget and the return to '0' is stated on the
       DOUT port.
     - current benches. The model and the logic bench are not built yet.
   * - 7
     - A checkerboard read in fast mode only never reads the smallest '1'
       margin of normal use.
     - Eats the margin of checkerboard
     - The checkerboard is read in fast mode and its inverse in low-power
       mode, so every bit line reads a '0' at the fast trip and a '1' at the
       low-power trip.
     - checkerboard bench
   * - 8
     - About 2,500 PSP devices over 66 fast cycles take 11 to 33 minutes a
       corner.
     - Eats the 30-minute CI aim
     - Each whole-circuit run is held to 10 minutes of one thread at its
       slowest corner, and the CPU time of every run is kept.
     - Simulation cost page, from the CI run
   * - 9
     - With N2 clamping as soon as A rises, an erased cell discharges its bit
       line before the latch has closed, with about 1.5 ns to spare at ff_hot.
     - Minor
     - N2 follows C, and the latch must close at least 1 ns before B or C
       rises.
     - read bench, row read_gap_latch_bc
   * - 10
     - Above about 0.4 V on CG the NMOS of the pass gate is off and a
       minimum PMOS takes 30 to 40 ns at ss_cold.
     - Minor
     - CG must reach 90% at least 2 ns before A falls, which sizes the pass
       gate (a PMOS of 1 um).
     - read bench, row read_gap_settle

First landing
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The native-threshold loop (a VCVS of gain 1000 around the replica) is
       right at the operating point and runs away in the transient, because
       its gain times the replica's Cgd exceeds the capacitance on its drain.
       Every erased cell is then off and read_tt reads 40 of 96 bits.
     - Breaks every whole-circuit row
     - A DC sweep of the replica before the transient finds the threshold,
       and the shift sources take it as a constant. A threshold outside 0.1 to
       0.7 V stops the run with an error.
     - Every whole-circuit bench prints vt0_v. read at tt reads 96 of 96.
   * - R2
     - A line already at its level when its read starts is timed at a later
       read (gap_settle_ns of -115.97 ns), and a search that finds nothing
       keeps an old value.
     - False fail of read_gap_settle, and possible false passes
     - Every crossing is searched in the saved vectors inside its own read's
       window. A line already at its level settles at the window's start, and
       a search that finds nothing ends the run with an error.
     - Known-answer cases in tests/cases/reads, run by make check
   * - R3
     - The measurement script had no test.
     - Any whole-circuit row can be wrong unseen
     - Fourteen known-answer decks feed reads.ctl PWL waveforms: B and C in
       both orders, a swapped edge, a missing edge, a line settled before its
       read, a wrong bit, charge, address moves, and garbled or missing
       inputs, which must fail.
     - make check, ahead of signoff in make test
   * - R4
     - The whole-circuit benches cost too much CPU. The checkerboard could
       not finish at any corner.
     - Blocks every whole-circuit row
     - See the simulation cost page. The sequencer's 20-stage load line is
       gone, its slow line is four cells and runs only in low-power mode, KLU
       replaces Sparse, each deck keeps its own step cap, the checkerboard
       runs in six parts, and the latch has no floating stack node.
     - cpu_s and timepoints printed by every whole-circuit bench, and the CPU
       table of the CI run
   * - R5
     - The pending list said "not yet simulated" for rows that ran.
     - Misleads every reader
     - Each pending row names its best figure, corner and run, or why the run
       did not finish.
     - signoff/pending, printed by CI
   * - R6
     - The first read after RD rises senses with PB unsettled (93 mV low at
       ss_cold), and nothing judged it.
     - Can flip the first '1' in low-power mode
     - See case S1 below.
     - See case S1 below.
   * - R7
     - No README, no doc/, no review table, no CPU table, no design-failure
       notes.
     - Incomplete landing
     - Written.
     - This page, the README and the other pages of doc/
   * - R8
     - The checkerboard expected the first pattern after the data swap, so it
       counted 256 of 512.
     - False fail of checkerboard
     - The expected bytes follow the stored data.
     - checkerboard bench
   * - R9
     - The low-power read draws 957 fC against the 885 fC that 3 uA allows.
     - Breaks current_lp
     - Not fixed. The charge was split by block, and the latch's crowbar
       current while SO falls slowly was removed with a new latch, which took
       the extracted figure from 3.86 to 3.26 uA. Three attempts and what is
       left are in the design notes.
     - current_lp bench, listed in signoff/pending with its extracted figure

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - With RD low the replica is off. When RD rises PB must settle within
       about 37 ns, driven only by the replica's small currents, and the
       first reads sense with P3 nearly off. No row sees it.
     - Can flip the first '1' in low-power mode
     - Fixed on the schematic, missed again with the drawn core. The
       disabled replica feet are held at VCC while RD is high, P3
       is smaller, the divider has a quarter of its resistance, a MOS step
       moves PB at a change to fast mode, and a read starts only after RD has
       been high at a falling edge, so PB has a whole clock period (design
       notes). The sequencer change went through its own review (below).
     - trip_first bench at every corner: rows trip_first_fast,
       trip_first_lp, trip_change_fast, trip_change_lp (30 samples),
       trip_first_gap and trip_change_gap. Without mismatch at ss_cold the
       gaps are 102 and 139 mV on the schematic (commit e7ec416) and 90 and
       152 mV with the extracted core (commit a15dc2e), where trip_first_gap
       is listed in signoff/pending.
   * - S2
     - The phase gaps are checked only on the pre-layout sequencer. OpenROAD
       may add buffers and resize or remove delay cells, and setup and hold
       slack do not see the order of A against B.
     - A '1' stored as '0'
     - The read bench fails when any gap of the order table is missed (rows
       read_gap_bc_a, read_gap_latch_bc, read_gap_settle, read_address_hold).
       The routed sequencer's netlist is not built yet.
     - read bench on the synthesised netlist. The routed netlist is not built
       yet.

Review of the changed plan
--------------------------

The change of the read start and of the trip reference was reviewed by a
reviewer who had only the specification and a description of the change, and
who worked the cases on paper.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - RD rises with MS still in low-power mode from the last read, and the
       first read is in fast mode. MS changes only when that read starts, so
       the reference has 29 ns, as at any mode change.
     - Risk to trip_change_gap
     - Already handled: this is the mode-change case, which the step device
       serves. MS resets to low-power mode.
     - trip_first bench, rows trip_change_fast and trip_change_gap
   * - C2
     - The step device's charge follows VCC, and the step needed does not. At
       1.32 V and -25 C PB overshoots, and the fast trip of that read falls.
     - Risk to trip_change_fast
     - Not changed. An overshoot lowers the trip, so the gap grows. At
       sf_cold (1.32 V) the read after a change to fast trips at 106 mV
       without mismatch, inside the window.
     - trip_first at sf_cold, row trip_change_fast with 30 samples
   * - C3
     - PB settles from below on a few nA at ss_cold, so the first fast read
       still trips high.
     - Risk to trip_first_gap
     - Accepted with its margin. PB is 35 mV low when B falls and the gap is
       102 mV at ss_cold. This is the design's tightest margin.
     - trip_first bench, row trip_first_gap
   * - C4
     - read_q and the captured address had no reset, so a reset with RD high
       and the clock stopped leaves A, B and C unknown.
     - Wrong
     - read_q and rd_seen clear on reset or RD low, and the captured address
       and the outputs have reset values.
     - The Icarus reset test is not built yet.
   * - C5
     - With PB grounded in standby, the replica's diode P3 could draw current
       from VCC through P2 on a tap at VCG.
     - Wrong
     - The replica's supply is cut by a PMOS on RD's complement.
     - standby bench at ff_hot, 66.3 nA
   * - C6
     - The divider draws about 9 uA from VCG while RD is high, three times the
       low-power budget, although no row counts VCG.
     - Risk
     - Stated. Every current bench prints I(VCG) beside I(VCC) (7.96 uA in
       current_fast at tt), and the foot switch is 16 um wide.
     - current_fast and current_lp benches
   * - C7
     - Eight outputs falling through P3's drain overlap move PB by an
       estimated 20 to 30 mV, which raises the trip of the bits still
       deciding.
     - Minor
     - Not changed. It slows the last bit of a read, while access_fast has a
       wide margin. Swapping P2 and P3 would remove it and is a candidate for
       the next change of the core. Not measured.
     - access bench
   * - C8
     - The latency after RD rises spans one to two clock periods.
     - Minor
     - Stated in the README beside the modes.
     -
