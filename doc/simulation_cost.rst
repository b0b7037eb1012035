Simulation cost
===============

Every whole-circuit run must finish within 10 minutes of one thread at its
slowest corner, and CI within 30 minutes of wall time on 8 cores. Each
whole-circuit bench prints its CPU time (cpu_s, from the process's own
schedstat), its accepted timepoints and the number of ngspice runs it took
(attempts) beside its figures. A run that stalls is repeated at a tighter
setting (see the design notes), so attempts above the number of parts shows
where a repeat cost time.

Where the time goes
-------------------

The whole circuit holds about 2,200 PSP devices and 8,800 equations: the
sequencer 920 devices, the array 513, the read path 450, the eight DOUT load
flops 270 and the input drivers 36. A Newton iteration costs 11 to 14 ms, 85%
of it in device evaluation, and the PSP models need 4 to 6 iterations a
timepoint even in a plain chain of delay cells. The timepoints gather at the
clock edges: about 70 after each rising and each falling edge in fast mode,
where the phase lines ripple and the latches, word lines and sense nodes
switch. Idle spans cost one timepoint a nanosecond at the 1 ns step cap. A
fast read costs about 16 s at tt and a low-power read about 30 s, because its
slow phase line ripples 16 delay cells at each edge and its sense half is four
times longer.

The measures that brought the runs within budget, with their effect at tt:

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
   * - Checkerboard in six runs, two at a time (16 fast reads or 8
       low-power reads each)
     - No run passes 10 minutes, and the bench's wall time is three runs

CPU time of the CI run
----------------------

The figures below are from the CI run of `signoff run signoff/ameread.toml`
on a clean clone, with every run sharing the 8 cores. CPU is the longest
finished run of the bench (one part for the checkerboard and the low-supply
bench), all attempts is the CPU of every ngspice run of the bench, stalled
ones included.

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
     - 488
     - 6,949
     - 3
     - 1,054
   * - read
     - ss_cold
     - 1
     - 309
     - 4,097
     - 1
     - 309
   * - read
     - ff_hot
     - 1
     - 366
     - 6,011
     - 2
     - 549
   * - read
     - sf_cold
     - 1
     - 307
     - 4,348
     - 1
     - 307
   * - read
     - fs_hot
     - 1
     - 263
     - 3,940
     - 1
     - 263
   * - access
     - tt
     - 1
     - 75
     - 883
     - 1
     - 75
   * - access
     - ss_cold
     - 1
     - 77
     - 1,117
     - 2
     - 142
   * - access
     - ff_hot
     - 1
     - 75
     - 922
     - 1
     - 75
   * - access
     - sf_cold
     - 1
     - 77
     - 931
     - 1
     - 77
   * - access
     - fs_hot
     - 1
     - 72
     - 851
     - 1
     - 72
   * - current_fast
     - tt
     - 1
     - 233
     - 2,926
     - 1
     - 233
   * - current_lp
     - tt
     - 1
     - 421
     - 6,686
     - 1
     - 421
   * - standby
     - ff_hot
     - 1
     - 224
     - 6,204
     - 1
     - 224
   * - checkerboard
     - tt
     - 6
     - 332
     - 25,401
     - 6
     - 1,913
   * - checkerboard
     - ss_cold
     - 6
     - 560
     - 34,773
     - 12
     - 3,395
   * - checkerboard
     - ff_hot
     - 6
     - 363
     - 27,484
     - 7
     - 2,098
   * - checkerboard
     - sf_cold
     - 6
     - 365
     - 26,710
     - 6
     - 2,133
   * - checkerboard
     - fs_hot
     - 6
     - 307
     - 24,134
     - 6
     - 1,807
   * - read_lp
     - tt, 0.9 V, 0 C
     - 4
     - 121
     - 5,255
     - 5
     - 541
   * - read_lp
     - tt, 0.9 V, 70 C
     - 4
     - 103
     - 4,602
     - 4
     - 406

The trip bench took 134 to 138 s a corner for its 30 samples (at most 5.7 s a
sample) and the trip_first bench 228 to 260 s (at most 14.5 s a sample). The
whole CI run took 3,106 s of wall time and 163 minutes of CPU, above the
30-minute aim. The checkerboard is 63% of the CPU, and its stalled attempts
at ss_cold alone cost 930 s. Every finished run stayed within 10 minutes, the
longest being a checkerboard part of 560 s at ss_cold. Bringing CI to 30
minutes needs the stalls removed at their cause (the latch) and a cheaper
low-power read, which spends about a third of its timepoints in idle spans at the
1 ns step cap.
