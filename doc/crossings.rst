Crossings of the ranges
=======================

The five corners of the limits pair the slow process with a cold die and low
supply, the fast process with a hot die and high supply, and the skewed
processes with the extremes that move the trip most. The supply and
temperature ranges also allow the other pairings, and the kit's resistors can
sit at either extreme with typical transistors. Each block's shortest bench
is run once at those crossings, outside CI, by ``make crossings``. The target
runs ``signoff run crossings/ameread_crossings.toml --only spec -j 2``, two
ngspice runs at a time. Each figure is judged against the bound of the same
row at the corners of the limits or of the project's configuration.

Crossings
---------

Every crossing sets VCG to 0.6 V and the cell window to 0.4 V, as the
corners of the limits do. The tap divider of the trip reference is the only
kit passive in the read path, so the resistor crossings move only its rhigh
sheet resistance (1,020, 1,360 and 1,700 ohm at bcs, typical and wcs). The
transistor crossings keep the passives typical.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Vcc
     - Temperature
     - Resistors
   * - sf_hot
     - sf
     - 1.32 V
     - 85 C
     - typical
   * - fs_cold
     - fs
     - 1.08 V
     - -25 C
     - typical
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - typical
   * - ff_cold
     - ff
     - 1.32 V
     - -25 C
     - typical
   * - res_wcs
     - tt
     - 1.20 V
     - 27 C
     - wcs
   * - res_bcs
     - tt
     - 1.20 V
     - 27 C
     - bcs

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 15 35 50

   * - Bench
     - Blocks
     - Rows
   * - trip
     - Sensing inverter and trip reference, settled
     - trip_fast, trip_lp, trip_gap, trip_spread_fast, trip_spread_lp, with
       30 mismatch samples
   * - trip_first
     - Sensing inverter and trip reference, in the first read after RD rises
       and after a mode change
     - trip_first_fast, trip_first_lp, trip_change_fast, trip_change_lp with
       30 mismatch samples, and trip_first_gap, trip_change_gap
   * - trip_sense
     - Sensing inverters and trip reference in a read, with the muxes,
       latches and bench cells of one byte
     - trip_sense_* with 30 mismatch samples, and pbias_quiet
   * - access
     - Charge controller, column mux, latch and row driver, in the whole
       circuit (three all-'1' fast reads, the first one after RD rises)
     - access_fast, access_bits, and the phase order of each read

The phase-order rows (B and C low before A falls, latch closed before B or C
rises, lines settled before A falls, no address change while A is low) are
the project's own limits on the read cycle, measured by the same script as in
the read bench.

Results
-------

The fifth run, on commit df9e05a, simulates the drawn core as now stated
(pbias in its shielded stripe, P3 of 0.2 by 2 um, the fast-only replica
units, pbias's capacitor and the fast tap 6 mV lower) and adds the
trip_sense bench. It met all 28 items. It was run as ``signoff run
crossings/ameread_crossings.toml --only spec -j 6 --out build/crossings``,
and its spec check took 1,396 s of wall time, for part of which a run of
``make trip-mismatch`` shared the machine. The worst figure of each row over
the six crossings:

.. list-table::
   :header-rows: 1

   * - Row
     - Bound
     - Worst
     - Crossing
   * - trip_fast, low end
     - 80 to 320 mV
     - 120.2 mV
     - fs_cold
   * - trip_lp, high end
     - 80 to 320 mV
     - 296.5 mV
     - res_wcs
   * - trip_gap, low end
     - at least 100 mV
     - 118.3 mV
     - sf_hot
   * - trip_spread_fast, sigma
     - at most 13.33 mV
     - 3.92 mV
     - fs_cold
   * - trip_spread_lp, sigma
     - at most 13.33 mV
     - 7.06 mV
     - ss_hot
   * - trip_first_fast, low end
     - 80 to 320 mV
     - 122.5 mV
     - ss_hot
   * - trip_first_lp, high end
     - 80 to 320 mV
     - 292.2 mV
     - ss_hot
   * - trip_change_fast, low end
     - 80 to 320 mV
     - 121.5 mV
     - fs_cold
   * - trip_change_lp, high end
     - 80 to 320 mV
     - 292.9 mV
     - ss_hot
   * - trip_first_gap
     - at least 100 mV
     - 139.3 mV
     - fs_cold
   * - trip_change_gap
     - at least 100 mV
     - 138.1 mV
     - sf_hot
   * - trip_sense_fast_*, low end
     - 80 to 320 mV
     - 117.8 mV
     - fs_cold
   * - trip_sense_lp_*, high end
     - 80 to 320 mV
     - 298.9 mV
     - ff_cold
   * - trip_sense_gap_settled, low end
     - at least 100 mV
     - 107.2 mV
     - sf_hot
   * - trip_sense_gap_second, low end
     - at least 100 mV
     - 108.6 mV
     - sf_hot
   * - pbias_quiet
     - at most 15 mV
     - 10.9 mV
     - ff_cold
   * - access_fast
     - at most 30 ns
     - 4.68 ns
     - ss_hot
   * - access_bits
     - 24 bits
     - 24
     - all six
   * - access_gap_bc_a
     - at least 1 ns
     - 1.62 ns
     - ff_cold
   * - access_gap_latch_bc
     - at least 1 ns
     - 1.42 ns
     - ff_cold
   * - access_gap_settle
     - at least 2 ns
     - 33.9 ns
     - ss_hot
   * - access_address_hold
     - no change
     - 0
     - all six

Every block works at every crossing. The tightest points are the gaps
between the settings in force at sf_hot (107.2 mV settled, 108.6 mV back to
back) and the latch's gap at ff_cold, 1.42 ns against 1 ns, where
the fast cells shorten the sequencer's delay chain. The low-power trip's
high end, the tightest point of the fourth run, now keeps at least 21 mV to
320 mV at every crossing.

Earlier runs
------------

The fourth run, on commit 9269378, simulated the core as drawn before the
stated layout, without the trip_sense bench, and met all 17 of its items.
Its tightest point was the low-power trip's high end at ff_cold, 310.6 mV.

The third run, on commit b403c0e, before the footer change, also met all 17
items (25 minutes of wall time on two cores). Its tightest point was the
low-power trip's high end at ff_cold, 313.8 mV.

The first two runs simulated the schematic of the core. The second, on
commit da51e67, with the repaired trip reference and the sequencer that
waited one period after RD, met all 17 items of that configuration; its
tightest point was the low-power trip's high end at ff_cold, 310.5 mV. The
first run missed trip_first_gap at every crossing (53.6 mV at fs_cold),
because pbias was still 57 to 113 mV low when B fell 36 ns after RD, and
trip_change_gap passed by only 1.7 mV at fs_cold. No bench or measurement
fault was found in either run.

Run cost
--------

The third run took 25 minutes of wall time on two cores, the second 29
minutes. In the second run the trip bench took 168 to 209 s of CPU a crossing
for its 30 samples, the trip_first bench 250 to 287 s for 31 runs, and the
access bench 89 to 107 s a run, and at ff_cold the first access run stopped
with "timestep too small" at node vcg and the runner finished the bench at
the 0.5 ns step cap.

Not run
-------

The other whole-circuit benches (read, the current benches, standby and the
checkerboard) are not run at the crossings.
