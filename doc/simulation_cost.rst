Simulation cost
===============

Every whole-circuit run must finish within 10 minutes of one thread at its
slowest corner, and CI within 30 minutes of wall time on 8 cores. Each
whole-circuit bench prints its CPU time (cpu_s, from the process's own
schedstat), its accepted timepoints and the number of ngspice runs it took
(attempts) beside its figures. A run that stalls is repeated at a tighter
setting (see Stalled transients below), so attempts above the number of parts
shows where a repeat cost time.

Where the time goes
-------------------

The whole circuit holds about 1,980 PSP devices and 8,800 equations: the
sequencer 920 devices, the array 513, the read path 450, the DOUT loads 48
and the input drivers 36. A Newton iteration costs 13 to 15 ms, most of it in
device evaluation, and every device is evaluated in every iteration. Iterations
are therefore the count that matters, and they are printed by each run
(rusage traniter) beside its timepoints.

The timepoints gather at the clock edges, about 100 after each rising and each
falling edge in both modes, where the sequencer's phase lines ripple and the
latches, word lines and sense nodes switch. These take 5 to 7 iterations each.
Idle spans cost one timepoint a nanosecond at a 1 ns step cap, but such a
timepoint takes fewer than 2 iterations. In a low-power read of the
checkerboard at tt (1 ns cap) the idle spans hold 55% of the timepoints and
about a quarter of the iterations, so a larger cap saves far less CPU than
timepoints. The first read of each run waits two clock periods after RD rises
(Read cycle, Start of reads), which costs a part about 650 timepoints in
low-power mode.

The figures below are from `signoff sim` of one bench at one corner, with the
extracted core, before the changes of this page (commit 8196e37) and after
them. Other simulation jobs shared the machine during both sets, so CPU seconds
vary by about 15% from run to run, and the iterations compare better. The
checkerboard's rows add its six parts.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before: CPU (s), timepoints, iterations
     - After: CPU (s), timepoints, iterations
   * - read
     - tt
     - 388, 4,828, 23,486
     - 311, 4,821, 23,122
   * - read
     - ss_cold
     - 474, 4,707, 25,721
     - 358, 4,677, 23,465
   * - access
     - tt
     - 110, 1,026, 5,660
     - 97, 1,026, 5,622
   * - access
     - ss_cold
     - 185 in two attempts (the first stalled), 1,295, 6,827
     - 98, 984, 5,895
   * - current_fast
     - tt
     - 828 in three attempts (two stalled), 4,812, 24,226
     - 281, 3,077, 18,198
   * - current_lp
     - tt
     - 394, 6,553, 29,831
     - 437, 6,553, 28,937
   * - standby
     - ff_hot
     - 134, 1,340, 7,683
     - 117, 1,332, 7,403
   * - checkerboard, fast parts
     - tt
     - 727, 7,759, 45,215
     - 459, 4,376, 33,300
   * - checkerboard, low-power parts
     - tt
     - 1,631 in five attempts (one stalled), 20,876, 83,381
     - 1,089, 12,893, 66,934
   * - checkerboard, fast parts
     - ss_cold
     - not run
     - 540, 4,184, 36,051
   * - checkerboard, low-power parts
     - ss_cold
     - not run
     - 1,086, 12,592, 68,191
   * - read_lp, two points
     - tt, 0.9 V
     - not run
     - 681, 9,756, 40,102
   * - trip_first, one run
     - ss_cold
     - 12.3
     - 8.0
   * - trip, one run
     - ss_cold
     - 2.6
     - 2.0

The fast parts' figures after the change are at a 5 ns cap, which was later
dropped for the 1 ns cap of the read bench (Tried and dropped, below). The
low-power parts after the change ran from the deck that
scripts/wholerun.tcl writes, outside signoff, four at a time on three cores,
and their timepoints and iterations exclude stalled attempts.

Measures
--------

The measures that brought the runs within budget, with their effect:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Measure
     - Effect
   * - Threshold found by a DC sweep before the transient
     - Removes the runaway loop, which chattered at about 100 times the CPU
   * - KLU in place of Sparse
     - 0.9 of the transient time, and operating points in 4 s instead of 21 s
   * - Sequencer outputs loaded when the phase lines drain, slow line only in
       low-power mode
     - 39% fewer iterations in the first fast read (1,999 against 3,287)
   * - Step cap of 1 ns in place of 0.2 ns
     - About half of the timepoints of a fast read
   * - Address inputs changed 1 ns after the falling clock edge
     - Their edges fall where the phase lines switch anyway
   * - Each DOUT loaded by the flop's D input stage (six devices) in place of
       the whole sg13g2_dfrbp_1
     - 224 fewer devices, about 11% less CPU an iteration (access at tt,
       93 s against 83 s in back-to-back runs), and the stalled runs of the
       next section finish. t_dout moves by 8 ps at tt (3.984 to 3.993 ns).
   * - Checkerboard's low-power parts at a 2 ns cap
     - 13% fewer iterations. DOUT edges move by about 1 ns of a decision
       some 60 ns after A falls, and 16 reads of each column at ss_cold
       finish without a stall.
   * - read_lp in two parts of four reads in place of four of two
     - Two waits after RD rises fewer at each point
   * - Parts of a bench run all at once, and a part that fails ends the bench
     - The bench's wall time is its longest part's, and signoff shares the
       cores among all runs
   * - trip_first's low-power transients at a 10 ns cap, and both trip decks'
       sweeps from 50 to 400 mV
     - About a third of trip_first's CPU and a quarter of trip's, with every
       printed figure unchanged to the last digit at the five corners
       (no mismatch)

Tried and dropped, each on one or two parts:

* A 5 ns cap with reltol 2e-3 in the checkerboard's fast parts. It took 26%
  fewer iterations and read 128 of 128 at tt and ss_cold on commit 454605b,
  but in the CI run of commit a0d4eb9 part 1 at tt read 127: 5 ns after A
  rose, the latch of DOUT1, closed on a '0', had flipped to '1'. The same
  deck at a 1 ns cap and the default reltol read 128 of 128 (285 against
  208 s of CPU). The fast parts keep the 1 ns cap.

* A 4 or 5 ns cap in low-power parts. Every run tried at ss_cold stalled
  within its first eight reads (four runs, at reltol 1e-3 and 2e-3, KLU and
  Sparse), each at a latch deciding on a slow fall of SO.
* reltol 2e-3 in low-power parts. It halves their CPU at a 5 ns cap, but
  moves DOUT edges by up to 6 ns, and a run at ss_cold with a 1 ns cap stalled
  at its seventh read.
* trtol 14. The run stalled.
* itl4 of 40. Stalled runs stopped at the same timepoint.
* A 10 ns cap in trip_first's fast-mode transients. The first fast read's trip
  at ss_cold came out 1.4 mV low (163.81 against 165.24 mV, and 165.49 mV
  at 0.5 ns and reltol 1e-5), on the side that flatters trip_first_gap.
* KLU in trip_first. It took twice the CPU of Sparse on the core alone.

Stalled transients
------------------

A stall is a transient that stops with "timestep too small": Newton fails to
converge from an accepted timepoint at any step down to 1e-20 s. Before the
change of DOUT load, three of thirteen first attempts at commit 8196e37
stalled (checkerboard part 3 and current_fast at tt, access at ss_cold), and
current_fast stalled again at 0.5 ns. Each stall costs a run from the start. ngspice evaluates the OSDI models at the last
Newton iterate, with no prediction after a failed step, so one attempt that
wanders leaves every later attempt a poor starting point. In one stalled
low-power part the last accepted timepoint had two of the DOUT load flops
flipped, with D at rest and their clocks high, which no input can do.

With the load reduced to the flop's D input stage, the four stalled cases
(checkerboard part 3 at tt, current_fast at tt at 1 and 5 ns caps, access at
ss_cold) finished at their first attempt, and none of the 38 whole-circuit
runs made with the reduced load stalled, at caps from 1 to 5 ns. scripts/wholerun.tcl still repeats a stalled
run with a 0.5 ns cap, then with reltol 5e-4 as well.

Wall time of CI
---------------

signoff hands each run one of the 8 cores, in the order of the rows, and a
command bench runs its parts as processes of its own. The read and access
benches start first, the checkerboard's five corners follow as soon as the
first runs end, and the 150 runs of trip and 155 of trip_first take the
remaining cores. A model of that queue, with the cores shared equally among
the running processes and the CPU of the runs above (other corners scaled
from tt and ss_cold as in the earlier CI table), gives:

.. list-table::
   :header-rows: 1

   * - Case
     - CPU (s)
     - Of it whole-circuit (s)
     - Wall time of the spec check (s)
     - Last to end
   * - Before, two parts at a time
     - 19,270
     - 16,770
     - 2,470
     - The checkerboards
   * - After, all parts at once
     - 12,140
     - 10,690
     - 1,520
     - trip_first, with the checkerboards ending at 1,335 s

After the change the wall time is set by the total CPU over 8 cores, not by a
single bench. With make views, make check, the planted fault and the drawn
core's configuration (about 100 s in all), CI comes to about 1,620 s on a
machine of its own. The longest run is read at ss_cold (358 s), and the
longest bench under shared cores about 20 minutes of wall time, inside its
45-minute limit. Stalls and other jobs on the machine come on top.

CPU time of the last CI run
---------------------------

The CI run of `.ci/run` on a clean clone of commit 18ec20d (CI=true, an empty
HOME, no other simulation on the machine) took 3,552 s of wall time on 8
cores, 3,502 s of it in the spec check of the read path, and 27,750 s of CPU
in that check. The run of commit a6ff263 before it took 4,094 s and 31,900 s.
Both have the circuits, benches and configurations of commit f0f0347, whose
CI run took 2,380 s of wall time and 18,400 s of CPU, and all three spec
tables hold the same figures. current_lp at tt took 6,487 accepted
timepoints and 26,009 iterations in the runs of a6ff263 and 18ec20d and when
it was run alone on the idle machine (`signoff sim signoff/ameread.toml
current_lp --corner tt`). It took 603 s of CPU in the run of 18ec20d and
607 s alone, against 445 s in the run of f0f0347. Alone that is about 23 ms an iteration, against the 13 to 15 ms
measured earlier on this page, so the machine ran slower that day. The cause
was not traced. The short runs, which ran while the load stood at 20 to 33
processes on the 8 cores, grew most (trip_sense 1.9 times, read 1.2 times).

Both budgets are missed. CI's wall time is about twice the 30-minute aim, and
current_lp at tt took 603 s of one thread in CI and 607 s alone, over the
10 minutes of a whole-circuit run. The checkerboard is 12,880 s of the CPU
and trip_sense 5,910 s. The time will be cut in this order:

* The command benches start their parts at once (six checkerboard parts at
  each corner), and the load rose past the cores while they ran. Their parts
  will be queued so that no more processes run than there are cores.
* The checkerboard's parts and current_lp will be cut at their rejected
  steps and idle spans, judged by iterations rather than seconds. current_lp
  at tt rejects 924 timepoints, and its first read waits two clock periods
  after RD rises, about 650 timepoints in low-power mode.

Longest finished run of each bench (one part for the checkerboard and the
low-supply bench) and the CPU of all its runs at each corner in the run of
18ec20d, from the runs' logs (read_lp runs at tt with 0.9 V at 0 and 70 C),
beside the same CPU in the run of f0f0347:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Longest run (s)
     - All runs (s)
     - All runs, commit f0f0347 (s)
   * - read
     - tt
     - 1
     - 488
     - 488
     - 404
   * - read
     - ss_cold
     - 1
     - 483
     - 483
     - 403
   * - read
     - ff_hot
     - 1
     - 471
     - 471
     - 413
   * - read
     - sf_cold
     - 1
     - 511
     - 511
     - 439
   * - read
     - fs_hot
     - 1
     - 435
     - 435
     - 381
   * - access
     - tt
     - 1
     - 130
     - 130
     - 106
   * - access
     - ss_cold
     - 1
     - 132
     - 132
     - 111
   * - access
     - ff_hot
     - 1
     - 128
     - 128
     - 112
   * - access
     - sf_cold
     - 1
     - 144
     - 144
     - 125
   * - access
     - fs_hot
     - 1
     - 123
     - 123
     - 110
   * - current_fast
     - tt
     - 1
     - 359
     - 359
     - 318
   * - current_lp
     - tt
     - 1
     - 603
     - 603
     - 445
   * - standby
     - ff_hot
     - 1
     - 161
     - 160
     - 145
   * - checkerboard
     - tt
     - 1
     - 527
     - 2,553
     - 1,780
   * - checkerboard
     - ss_cold
     - 1
     - 530
     - 2,552
     - 1,792
   * - checkerboard
     - ff_hot
     - 1
     - 531
     - 2,579
     - 1,792
   * - checkerboard
     - sf_cold
     - 1
     - 572
     - 2,767
     - 1,907
   * - checkerboard
     - fs_hot
     - 1
     - 494
     - 2,429
     - 1,682
   * - read_lp
     - tt
     - 2
     - 249
     - 989
     - 640
   * - trip
     - tt
     - 30
     - 7
     - 153
     - 107
   * - trip
     - ss_cold
     - 30
     - 7
     - 167
     - 100
   * - trip
     - ff_hot
     - 30
     - 6
     - 135
     - 86
   * - trip
     - sf_cold
     - 30
     - 8
     - 167
     - 98
   * - trip
     - fs_hot
     - 30
     - 7
     - 164
     - 95
   * - trip_first
     - tt
     - 31
     - 24
     - 642
     - 341
   * - trip_first
     - ss_cold
     - 31
     - 25
     - 643
     - 352
   * - trip_first
     - ff_hot
     - 31
     - 21
     - 538
     - 304
   * - trip_first
     - sf_cold
     - 31
     - 24
     - 635
     - 314
   * - trip_first
     - fs_hot
     - 31
     - 22
     - 563
     - 322
   * - trip_sense
     - tt
     - 31
     - 53
     - 1,237
     - 597
   * - trip_sense
     - ss_cold
     - 31
     - 54
     - 1,307
     - 806
   * - trip_sense
     - ff_hot
     - 31
     - 42
     - 1,094
     - 610
   * - trip_sense
     - sf_cold
     - 31
     - 55
     - 1,340
     - 623
   * - trip_sense
     - fs_hot
     - 31
     - 37
     - 930
     - 519

The earlier CI run below is kept for comparison.

CPU time of the CI run
----------------------

The figures below are from the CI run of `signoff run signoff/ameread.toml`
on a clean clone of commit 2279a45, with the drawn core's extraction in every
bench and no other simulation on the machine. CPU is the longest finished run
of the bench (one part for the checkerboard and the low-supply bench), and all
attempts is the CPU of every ngspice run of the bench. They were copied from
the runs' command logs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Parts
     - CPU of the longest run (s)
     - Timepoints
     - Attempts
     - CPU of all attempts (s)
   * - read
     - tt
     - 1
     - 297
     - 4,858
     - 1
     - 297
   * - read
     - ss_cold
     - 1
     - 294
     - 4,706
     - 1
     - 294
   * - read
     - ff_hot
     - 1
     - 304
     - 5,008
     - 1
     - 304
   * - read
     - sf_cold
     - 1
     - 322
     - 5,029
     - 1
     - 322
   * - read
     - fs_hot
     - 1
     - 279
     - 4,641
     - 1
     - 279
   * - access
     - tt
     - 1
     - 86
     - 1,028
     - 1
     - 86
   * - access
     - ss_cold
     - 1
     - 87
     - 988
     - 1
     - 87
   * - access
     - ff_hot
     - 1
     - 83
     - 1,076
     - 1
     - 83
   * - access
     - sf_cold
     - 1
     - 96
     - 1,084
     - 1
     - 96
   * - access
     - fs_hot
     - 1
     - 84
     - 972
     - 1
     - 84
   * - current_fast
     - tt
     - 1
     - 243
     - 3,105
     - 1
     - 243
   * - current_lp
     - tt
     - 1
     - 383
     - 6,646
     - 1
     - 383
   * - standby
     - ff_hot
     - 1
     - 97
     - 1,326
     - 1
     - 97
   * - checkerboard
     - tt
     - 6
     - 290
     - 20,889
     - 6
     - 1,442
   * - checkerboard
     - ss_cold
     - 6
     - 291
     - 20,178
     - 6
     - 1,470
   * - checkerboard
     - ff_hot
     - 6
     - 284
     - 21,633
     - 6
     - 1,450
   * - checkerboard
     - sf_cold
     - 6
     - 309
     - 21,879
     - 6
     - 1,591
   * - checkerboard
     - fs_hot
     - 6
     - 261
     - 19,860
     - 6
     - 1,334
   * - read_lp
     - tt_temp_0_vdd_0.9
     - 2
     - 136
     - 4,936
     - 2
     - 272
   * - read_lp
     - tt_temp_70_vdd_0.9
     - 2
     - 134
     - 4,890
     - 2
     - 265

The whole-circuit runs took 10,479 s of CPU in all, and the longest run,
current_lp at tt, took 383 s, within 10 minutes. No run stalled, so every
bench took one attempt a part. The whole CI run took 1,536 s of wall time
(``time bash .ci/run``), within the 30-minute aim, of it 1,494 s in the spec
check of the read path.
