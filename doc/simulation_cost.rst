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
on a clean clone of commit 814070f, with the drawn core's extraction in every
bench. Other simulation jobs shared the same 8 cores during that run. CPU is
the longest finished run of the bench (one part for the checkerboard and the
low-supply bench), all attempts is the CPU of every ngspice run of the bench,
stalled ones included.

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
     - 319
     - 3,960
     - 1
     - 319
   * - read
     - ss_cold
     - 1
     - 347
     - 3,899
     - 1
     - 347
   * - read
     - ff_hot
     - 1
     - 315
     - 4,096
     - 1
     - 315
   * - read
     - sf_cold
     - 1
     - 341
     - 4,145
     - 1
     - 341
   * - read
     - fs_hot
     - 1
     - 291
     - 3,752
     - 1
     - 291
   * - access
     - tt
     - 1
     - 90
     - 876
     - 1
     - 90
   * - access
     - ss_cold
     - 1
     - 102
     - 856
     - 1
     - 102
   * - access
     - ff_hot
     - 1
     - 86
     - 912
     - 1
     - 86
   * - access
     - sf_cold
     - 1
     - 102
     - 927
     - 1
     - 102
   * - access
     - fs_hot
     - 1
     - 83
     - 820
     - 1
     - 83
   * - current_fast
     - tt
     - 1
     - 313
     - 3,711
     - 2
     - 553
   * - current_lp
     - tt
     - 1
     - 468
     - 6,194
     - 1
     - 468
   * - standby
     - ff_hot
     - 1
     - 106
     - 1,146
     - 1
     - 106
   * - checkerboard
     - tt
     - 6
     - 377
     - 25,234
     - 7
     - 2,135
   * - checkerboard
     - ss_cold
     - 6
     - 401
     - 26,148
     - 7
     - 2,146
   * - checkerboard
     - ff_hot
     - 6
     - 345
     - 25,012
     - 6
     - 1,847
   * - checkerboard
     - sf_cold
     - 6
     - 405
     - 27,345
     - 8
     - 2,248
   * - checkerboard
     - fs_hot
     - 6
     - 345
     - 25,375
     - 7
     - 1,878
   * - read_lp
     - tt, 0.9 V, 0 C
     - 4
     - 97
     - 4,740
     - 4
     - 381
   * - read_lp
     - tt, 0.9 V, 70 C
     - 4
     - 93
     - 4,669
     - 4
     - 367

The whole-circuit runs took 14,205 s of CPU in all, and the longest finished
run took 468 s, within 10 minutes. Six runs stalled and were finished by the
runner at a tighter cap: current_fast at tt (at the RD input driver) and five
checkerboard parts (one each at tt, ss_cold and fs_hot, two at sf_cold). The
whole CI run took 3,792 s of wall time, above the 30-minute aim.
