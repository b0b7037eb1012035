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
     - Footer N5 conducts only while RD is high (at first only while B was
       low, see Review of the footer change), a PMOS holds SO high while B is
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
     - 180 fC is in the charge budget. The return to '0' and the window in
       which DOUT holds the byte are stated in the read cycle.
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
     - The first read after RD rises senses with pbias unsettled (93 mV low at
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
     - Fixed in a fourth attempt. A new latch without the crowbar current
       took the extracted figure from 3.86 to 3.26 uA. Footers that stay on
       through B, a smaller N4l gate and a minimum P6 then took it to
       2.92 uA (861 fC a read). The design notes keep the four attempts.
     - current_lp bench, extracted core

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
     - With RD low the replica is off. When RD rises pbias must settle within
       about 37 ns, driven only by the replica's small currents, and the
       first reads sense with P3 nearly off. No row sees it.
     - Can flip the first '1' in low-power mode
     - Fixed. The disabled replica feet are held at VCC while RD is high,
       P3 is smaller and the divider has a quarter of its resistance. A read
       starts only after two falling clock edges with RD high, and a mode
       change drops its read and restarts that count, so pbias has two clock
       periods (design notes). Both sequencer changes went through their own
       review (below).
     - trip_first bench at every corner: rows trip_first_fast,
       trip_first_lp, trip_change_fast, trip_change_lp (30 samples),
       trip_first_gap and trip_change_gap. Without mismatch at ss_cold the
       gaps are 111 and 121 mV with the extracted core after the change.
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
     - Already handled: this is the mode-change case. MS resets to
       low-power mode. Since the second change MS follows the mode pin while
       the clock runs, and a change taken after RD rises waits like any
       other.
     - trip_first bench, rows trip_change_fast and trip_change_gap
   * - C2
     - The step device's charge follows VCC, and the step needed does not. At
       1.32 V and -25 C pbias overshoots, and the fast trip of that read falls.
     - Breaks trip_change_fast
     - Not changed, and the case holds. An overshoot lowers the trip. On the
       schematic the read after a change to fast tripped at 106 mV at sf_cold
       without mismatch, but with the drawn core the CI run of commit 814070f
       gives 72.8 mV at the 3-sigma low end there, below 80 mV. The row is
       listed in signoff/pending. The step must follow the needed step, not
       VCC. Later fixed by removing the step device and waiting two clock
       periods after a mode change (D rows below). Without mismatch the read
       after a change to fast now trips at 146 mV at sf_cold.
     - trip_first at sf_cold, row trip_change_fast with 30 samples
   * - C3
     - pbias settles from below on a few nA at ss_cold, so the first fast read
       still trips high.
     - Risk to trip_first_gap
     - Accepted with its margin, then missed with the drawn core (90 mV).
       With the wait of two periods pbias is 25 mV low when B falls and the
       gap is 111 mV at ss_cold, extracted.
     - trip_first bench, row trip_first_gap
   * - C4
     - read_q and the captured address had no reset, so a reset with RD high
       and the clock stopped leaves A, B and C unknown.
     - Wrong
     - read_q and rd_seen clear on reset or RD low, and the captured address
       and the outputs have reset values.
     - The Icarus reset test is not built yet.
   * - C5
     - With pbias grounded in standby, the replica's diode P3 could draw current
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
     - Eight outputs falling through P3's drain overlap move pbias by an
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

Review of the second change
---------------------------

The removal of the step device and the wait of two clock periods after RD
rises and after a mode change went to a second reviewer, who had only the
specification and a description of the change and worked on paper. Its
description used an asynchronous clear from the comparison of the captured
mode with MS. D1, D5 and D7 led to a synchronous design: the mode pin is
compared with the captured mode at the rising edge, the read of that edge is
dropped, and a flop holds the second stage of the count for the next falling
edge.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - The mode-change guard rests on a clear pulse as wide as the delay
       between the captured mode and MS. If it is too short, the read at the
       next falling edge runs with pbias unsettled, and no check bounds the
       pulse.
     - High
     - Fixed. The change is found synchronously at the rising edge, with no
       pulse.
     - tests/cases/seq_tb.sv in make check (no read at the edge that changes
       MS, B at least 1.9 periods after MS changes), and the read bench's
       change to low-power mode at every corner on the synthesised netlist.
   * - D2
     - The first fast read trips higher and is the slowest read, and the
       30 ns row may time only settled reads.
     - High
     - Already handled. The access bench times every read, the first after RD
       rises too, and takes the worst. The read after a change to fast has
       the smaller pbias error (16 against 25 mV at ss_cold) and is not
       timed.
     - access bench, 8.18 ns at ss_cold in the CI run of commit 814070f
   * - D3
     - The margins are given at one corner and one direction of change, the
       gap rows take no mismatch, and B's time comes from a nominal delay.
     - Medium
     - Partly handled. Both directions have their rows at all five corners,
       the trips with 30 samples. The gap rows are without mismatch, as the
       first reads' offset from the settled trip is common to every sample.
       B's time in the bench is that of the sequencer's timing with a few ns
       of load delay out of 176 ns. make crossings runs trip_first at the
       crossings.
     - trip_first bench, rows trip_first_* and trip_change_*
   * - D4
     - The asynchronous clear can cut a read in progress, and a clock far
       from 50% duty shortens the time for the clear.
     - Doubt
     - Wrong for the synchronous design: only a fall of RD clears read_q, as
       before. The benches use a clock of 50% duty, and no other duty cycle
       is simulated.
     - seq_tb
   * - D5
     - read_q can rise and be cleared a few ns later, a runt pulse.
     - Doubt
     - Fixed with D1. read_q changes only at a rising edge or on RD falling.
     - seq_tb
   * - D6
     - The captured mode or MS may be unknown after reset, and the compare
       then drives an unknown clear.
     - Doubt
     - Wrong. mode_q, MS and the change flop have reset values.
     - The Icarus reset test is not built yet (signoff/pending).
   * - D7
     - A mode pin changing near the clock edge reaches an asynchronous
       clear through a metastable flop.
     - Low
     - Fixed with D1. MODE is sampled at the rising edge like ROW and COL
       and reaches no asynchronous input.
     - seq_tb
   * - D8
     - The user's contract is unclear: how many reads are dropped, what DOUT
       holds meanwhile, and what happens with the clock stopped in standby.
     - Medium
     - Fixed in the read cycle page: the reads of the edge that takes a new
       mode and of the next edge are dropped, DOUT holds the last byte, and
       a mode change taken after RD rises adds one period.
     - seq_tb, read bench
   * - D9
     - The new circuit fault is caught only at ss_cold, and it moves no
       figure of the model.
     - Medium
     - Stated. It fails trip_change_gap at ss_cold (96.9 mV against
       100 mV after the footer change, trip_first without mismatch,
       extracted core). The fault that moves a
       model figure comes with the model.
     - [[fault]] entry in signoff/ameread.toml
   * - D10
     - A logic fault aimed at the old rule would not apply any more.
     - Low
     - No logic fault exists yet. The logic bench must change MODE while
       reading and count the dropped reads, which its pending row now says.
     - signoff/pending
   * - D11
     - PB named both the trip reference's bias and the row predecode.
     - Low
     - The netlists name them pbias and pb0 to pb3, and the documents now
       write pbias for the bias.
     - LVS of ameread_core
   * - D12
     - The longer first-read transients may push CI past 30 minutes.
     - Doubt
     - Measured. A trip_first run takes about 13 s of CPU at ss_cold with a
       2 ns step cap, against about 10 s before.
     - simulation cost page

Review of the footer change
---------------------------

The inverters' footers now take the trip reference's enables (RD and MS for
the fast branch, RD and not MS for the low-power branch) and stay on through
B, the controller's footer logic is gone, N4l is 0.24 by 12.8 um and P6 is
0.15 um wide (design notes, Low-power read charge). A third reviewer had only
the specification and a description of the change, and ran single-inverter
decks with sizes of its own where the description gave none.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - E1
     - With RD high and no read (A, B and C high, SN clamped), the selected
       branch's N4 leaks through its footer. The reviewer's deck gave
       1.25 uA for eight inverters at ff_hot in low-power mode, against
       6 nA with footers that follow B.
     - Medium
     - Stated, with a measured figure. Standby is RD low, where both footers
       are off (87 nA at ff_hot). With RD high and the clock stopped high
       the whole read path draws 4.0 uA in fast mode and 0.49 uA in
       low-power mode at ff_hot, most of it the trip reference, which is on
       whenever RD is high in either design.
     - standby bench; a copy of it with RD held high, extracted core
   * - E2
     - RD falling in mid-read turns the footers off at once, while the
       latch is still open. SO of a '1' then rises and can cross mid-rail
       about 0.9 ns later at ff_hot, before A closes the latch.
     - Low
     - Stated. A read that RD ends is not a valid read in either design,
       because a bit that has not yet tripped reads '0'. The read cycle page
       says that DOUT holds a valid byte only after a read that completes.
     - logic bench (pending), which must drop RD in mid-read
   * - E3
     - The footer is now on while P6 resets SO and the clamp discharges SN,
       a crowbar whose charge depends on how fast SN falls.
     - Medium
     - Measured in place. current_lp runs with every bit at '1' on the
       extracted core and includes it: 2.92 uA at tt, 861 fC a read.
     - current_lp and current_fast benches
   * - E4
     - The branch of the other mode still has a floating foot, which SN
       still pulls below ground when it falls.
     - Low
     - Stated. It was so before, and its charge is in the measured currents.
     - current_lp and current_fast benches
   * - E5
     - N4l as one finger of 12.8 um may lie outside the model's fitted
       range of length.
     - Doubt
     - Not confirmed. The kit's model cards set no bound that the simulator
       enforces, and the earlier N4l of 16 um had the same form. It stays an
       open doubt on the model, not a measured fault.
     - none
   * - E6
     - The plan's text still says that the footers are off while A, B and C
       are high.
     - Low
     - Fixed in the documents: plan row 3 above, the design notes and the
       drawn core page.
     - none

Review of the drawn core
------------------------

The drawn core was cloned, built and run as CI runs it, then read through
its netlists, its extraction and waveforms with pbias, SN, SO, BL and SL
saved. Every row then judged was met, and the findings below are what the
rows did not see. This page keeps those answered with the trip reference and
the core's drawing; the others (the DOUT port, CI's time, the runner's error
messages, the README and the style of routine comments) are answered with
the work that follows.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - V1
     - When B falls, BN couples about 2.6 fF into pbias, and pbias stays
       41 to 59 mV high until the byte decides. The trip in force falls by
       as much: with 30 samples and a settled start the fast trip reaches
       57.3 mV at sf_cold and 65.1 mV at ss_cold. The trip bench holds B
       low and trip_first read pbias as B began to fall, so neither saw it.
     - Breaks trip_fast and trip_gap in force
     - Fixed. pbias and both taps run in a VCC-shielded stripe, the
       inverters' own coupling through P3 is held by a 2 by 4 um PMOS from
       pbias to VCC, and twelve fast-only replica units let pbias still
       settle in the two clock periods after RD rises (design notes, pbias
       during the read). trip_first reads pbias where A falls.
     - trip_sense bench at every corner, 30 samples: rows trip_sense_* on
       the trip at the highest and lowest pbias from B falling until the
       first output falls through mid-rail, in fast and low-power mode,
       from a settled start and back to back, and pbias_quiet, at most
       15 mV. The rows failed on the landed core at tt, ss_cold and sf_cold
       (fast low end) and at every corner (gaps, pbias_quiet).
   * - V2
     - The low-power trip's 3-sigma high end is 313.9 mV at ff_hot against
       320 mV, and with 30 samples its standard error is about 4 mV.
     - Eats the margin of trip_lp
     - Fixed. P3 and P3r are 0.2 by 2 um, which cuts the low-power sigma
       from about 10 to 6.5 mV, and the fast tap is 6 mV lower so the gaps
       hold (design notes, Low-power trip's high end).
     - trip, trip_first and trip_sense at every corner with 30 samples,
       and ``make trip-mismatch``, the trip bench with 200 samples at
       ff_hot and fs_hot, run outside CI
   * - V8
     - The layout script ordered devices by a seeded search and routed in
       channels with its own router, beside a size table of its own. No
       line said where pbias ran, which is how BN came to couple into it.
     - Hides V1
     - Fixed. layout/ameread_core.tcl states where each device stands and
       each wire's path, takes every size from the schematic, and draws
       pbias and the taps in a shielded stripe (drawn core page).
     - ameread_core.toml: DRC, LVS and the planted layout fault. Coupling
       from pbias to the lines of a read is 0.76 fF against 4.12 fF
       (extraction)

Review of the trip reference change
-----------------------------------

The fast-only replica units, the capacitor on pbias and the new P3 went to a
reviewer who had only the specification and a description of the change,
and who ran decks of the reference with sizes of its own where the
description gave none.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - F1
     - In standby at ff_hot with pbias grounded, a fast-only unit whose foot
       pull-up is on VCC conducts 1.12 uA through N4f into pbias, 9.7 uA for
       twelve units.
     - Breaks standby_leakage
     - Wrong for the circuit as drawn. The fast-only units take their supply
       from the replica's RD-gated head, and their foot pull-ups from the
       same RD-gated supply as the full units, which the description did not
       say.
     - standby bench at ff_hot, 90.7 nA
   * - F2
     - After a change from fast to low-power mode at ss_cold, pbias first
       steps the wrong way and is still 16 mV high when B falls, so the
       low-power trip of that read is about 258 mV against 276 mV settled.
     - Risk to trip_change_gap
     - Measured and accepted. The capacitor was halved to 2 by 4 um, since
       the 4 by 4 um one left this gap at 100.0 mV. pbias is 15.7 mV high as
       A falls in that read
       (trip 258.4 mV) and the gap after a change is 105.1 mV at ss_cold,
       against 120.9 mV before. Cutting the disabled units off at the
       drain of P3r, so that their switching does not reach pbias, is the
       next step if more margin is needed.
     - trip_first bench, row trip_change_gap
   * - F3
     - The low-power replica now also charges the capacitor, so the first
       low-power read after RD rises trips about 10 mV high at ss_cold.
     - Doubt on trip_first_lp
     - Measured: pbias is 8.7 mV low as A falls (trip 286.0 mV against
       276.0 mV settled), and with 30 samples trip_first_lp's 3-sigma high
       end is 299.2 mV at ss_cold, under 320 mV.
     - trip_first bench, 30 samples
   * - F4
     - Four times the fast replica current does not fully pay for the
       capacitor at ss_cold: the first fast read trips 5 mV higher than
       before the change.
     - Minor
     - Stated. pbias is 45.6 mV low as A falls in the first fast read at
       ss_cold (trip 176.1 mV) and the first reads' gap is 109.9 mV, against
       110.1 mV on the core as first landed.
     - trip_first bench, row trip_first_gap
   * - F5
     - The description called the new P3 a quarter of the old W/L. It is a
       seventh (0.1 against 0.71).
     - Minor
     - Fixed in the documents.
     -
