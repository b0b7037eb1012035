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

The target was run twice. The second run, on commit da51e67 with the repaired
trip reference and the sequencer that starts a read only after RD has been
high at a falling edge, met all 17 items (schematic, 1,651 s of simulation on
two cores). Its worst figure of each row over the six crossings:

.. list-table::
   :header-rows: 1

   * - Row
     - Bound
     - Worst
     - Crossing
   * - trip_fast, low end
     - 80 to 320 mV
     - 129.5 mV
     - fs_cold
   * - trip_lp, high end
     - 80 to 320 mV
     - 310.5 mV
     - ff_cold
   * - trip_gap, low end
     - at least 100 mV
     - 112.6 mV
     - sf_hot
   * - trip_spread_fast, sigma
     - at most 13.33 mV
     - 4.19 mV
     - fs_cold
   * - trip_spread_lp, sigma
     - at most 13.33 mV
     - 9.61 mV
     - ff_cold
   * - trip_first_fast, low end
     - 80 to 320 mV
     - 126.6 mV
     - fs_cold
   * - trip_first_lp, high end
     - 80 to 320 mV
     - 312.6 mV
     - ff_cold
   * - trip_change_fast, low end
     - 80 to 320 mV
     - 132.1 mV
     - ss_hot
   * - trip_change_lp, high end
     - 80 to 320 mV
     - 306.7 mV
     - sf_hot
   * - trip_first_gap
     - at least 100 mV
     - 135.8 mV
     - sf_hot
   * - trip_change_gap
     - at least 100 mV
     - 133.6 mV
     - fs_cold
   * - access_fast
     - at most 30 ns
     - 4.47 ns
     - ss_hot
   * - access bits
     - 24
     - 24
     - all six
   * - B and C low before A falls
     - at least 1 ns
     - 1.62 ns
     - ff_cold
   * - Latch closed before B or C rises
     - at least 1 ns
     - 1.48 ns
     - ff_cold
   * - Lines settled before A falls
     - at least 2 ns
     - 33.9 ns
     - ss_hot
   * - Address changes while A is low
     - 0
     - 0
     - all six

The tightest margins are the low-power trip's high end at ff_cold (9.5 mV for
the settled trip, 7.4 mV for the first read), which the 10 mV higher
low-power tap and the smaller P3 cost, and the phase gaps at ff_cold. No
crossing misses a bound. The first run follows.

The figures below are from ``make crossings`` on commit 758b686, on the
schematic netlists. The trip rows give the mean less and plus three sigma of
30 samples, the spread rows give sigma, and trip_gap gives the low end of
the gap.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 14

   * - Row
     - Limit
     - sf_hot
     - fs_cold
     - ss_hot
     - ff_cold
     - res_wcs
     - res_bcs
     - Status
   * - trip_fast (mV)
     - 80 to 320
     - 134.8 to 155.9
     - 128.9 to 151.8
     - 131.3 to 152.9
     - 131.6 to 153.9
     - 131.7 to 153.6
     - 131.7 to 153.6
     - met
   * - trip_lp (mV)
     - 80 to 320
     - 260.2 to 285.9
     - 257.8 to 281.0
     - 258.1 to 282.6
     - 259.6 to 284.2
     - 258.8 to 283.0
     - 258.7 to 282.8
     - met
   * - trip_gap (mV)
     - at least 100
     - 112.9
     - 115.5
     - 114.0
     - 115.1
     - 114.2
     - 114.1
     - met
   * - trip_spread_fast, sigma (mV)
     - at most 13.33
     - 3.52
     - 3.82
     - 3.60
     - 3.71
     - 3.66
     - 3.66
     - met
   * - trip_spread_lp, sigma (mV)
     - at most 13.33
     - 4.27
     - 3.86
     - 4.09
     - 4.10
     - 4.03
     - 4.02
     - met
   * - trip_first_fast (mV)
     - 80 to 320
     - 169.5 to 189.8
     - 206.9 to 227.8
     - 178.7 to 198.3
     - 192.1 to 215.3
     - 201.2 to 225.9
     - 172.7 to 191.9
     - met
   * - trip_first_lp (mV)
     - 80 to 320
     - 255.9 to 292.2
     - 252.5 to 287.3
     - 255.1 to 289.6
     - 253.5 to 290.4
     - 254.0 to 289.2
     - 253.8 to 289.1
     - met
   * - trip_change_fast (mV)
     - 80 to 320
     - 145.0 to 167.5
     - 157.8 to 180.3
     - 142.2 to 165.2
     - 152.4 to 174.2
     - 148.1 to 170.7
     - 146.7 to 169.1
     - met
   * - trip_change_lp (mV)
     - 80 to 320
     - 256.7 to 291.9
     - 252.9 to 286.4
     - 255.4 to 288.9
     - 254.0 to 289.6
     - 254.6 to 288.6
     - 254.4 to 288.4
     - met
   * - trip_first_gap (mV)
     - at least 100
     - 94.9
     - 53.6
     - 84.3
     - 69.6
     - 59.6
     - 89.4
     - missed at all six
   * - trip_change_gap (mV)
     - at least 100
     - 119.3
     - 101.7
     - 119.7
     - 109.9
     - 113.5
     - 114.8
     - met
   * - access_fast (ns)
     - at most 30 (stretch 20)
     - 2.90
     - 3.50
     - 4.28
     - 2.38
     - 3.08
     - 3.08
     - met, stretch met
   * - access_bits
     - 24
     - 24
     - 24
     - 24
     - 24
     - 24
     - 24
     - met
   * - B and C low before A falls (ns)
     - at least 1
     - 2.20
     - 2.59
     - 3.53
     - 1.61
     - 2.30
     - 2.30
     - met
   * - Latch closed before B or C rises (ns)
     - at least 1
     - 2.03
     - 2.42
     - 3.27
     - 1.48
     - 2.14
     - 2.14
     - met
   * - WL, CG and column select settled before A falls (ns)
     - at least 2
     - 35.65
     - 34.36
     - 33.98
     - 35.89
     - 35.20
     - 35.20
     - met
   * - Address changes while A is low
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met

Every block works at every crossing. The settled trips, their spread and the
access time stay inside the bounds with margins close to those at the corners
of the limits, and every bit of the access bench reads right, the first read
after RD rises included. The run's verdict is SIGNOFF FAIL, on trip_first_gap
alone.

First read after RD rises
-------------------------

trip_first_gap is missed at every crossing. The first fast read after RD
rises trips 34 to 76 mV above the settled fast trip, because pbias is still
57 to 113 mV low when B falls. The taps rest at VCG while RD is low and
settle through the rhigh divider after RD rises, so the first fast trip moves
with the divider's resistance. With typical transistors it reaches 212 mV at
wcs and 182 mV at bcs, and the gap is 59.6 and 89.4 mV against 100 mV. The
worst crossing is fs_cold, 53.6 mV. The CI run already misses the same row at
the corners of the limits (13 mV at ss_cold), and the row stands on the
pending list until the trip reference settles faster. No bench or measurement
fault was found.

The first reads after a mode change meet trip_change_gap at every crossing,
but only by 1.7 mV at fs_cold (101.7 mV). pbias lags the change to fast mode
there by 33 mV.

Phase order
-----------

ff_cold gives the shortest phase gaps seen so far, 1.61 ns from B and C low
to A falling and 1.48 ns from the latch closing to B or C rising, against
1.82 and 1.66 ns at sf_cold, the worst corner of the limits in the read bench
of the CI run. Both are met.

Run cost
--------

The target took 29 minutes 18 seconds of wall time on two cores. The trip
bench took 168 to 209 s of CPU a crossing for its 30 samples, the trip_first
bench 250 to 287 s for 31 runs, and the access bench 89 to 107 s a run. At
ff_cold the first access run stopped with "timestep too small" at node vcg
at 209 ns, and the runner finished the bench at the 0.5 ns step cap, 194 s in
all.

Not run
-------

No extracted netlist was run at the crossings in either run: both ran before
the drawn core replaced the schematic.
The other whole-circuit benches (read, the current benches, standby and the
checkerboard) are not run at the crossings.
