Read cycle
==========

A read takes one clock cycle. At the rising edge A rises, the latches close
and B and C rise, so the source lines, bit lines and sense nodes are clamped
to ground and SO is held high. PA, PB, CS and MS then load the new row,
column and mode, once the sequencer's phase lines have drained, and the word
line, control gate, mux and trip reference move while the lines are clamped.
At the falling edge B and C fall and A follows after a gap of cell delays.
The selected cells charge their bit lines, the inverters decide, and the
latches stay transparent until A rises at the next rising edge. The sense
window is about 35 ns in fast mode at 13.56 MHz and about 145 ns in
low-power mode at 3.39 MHz, where the slow phase line also widens the gaps.
The latches open on SO still at its reset level, so every DOUT bit returns
to '0' when A falls and a '1' rises again at the access time. DOUT holds the
byte from the access time until A next falls, so it is sampled at the rising
clock edge that ends the read.
A fall of RD raises A and then B and C at once, without a clock edge. RD
also turns the inverters' footers off, so a read that RD ends is not a valid
read, and DOUT holds a valid byte only after a read that completes.

ROW, COL and MODE are synchronous inputs, sampled at the rising edge.

Start of reads
--------------

The trip reference's pbias is held at ground while RD is low and settles from
below on the replica's current, a few nA in fast mode at the cold corners. The
sequencer therefore gives it two clock periods before the first read after RD
rises and before the first read in a new mode.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - First read
   * - RD rises
     - Starts at the rising edge after two falling edges with RD high. B
       falls two to three clock periods after RD rises (147.5 to 221 ns in
       fast mode, 590 to 885 ns in low-power mode).
   * - MODE changes
     - The rising edge that takes the new mode and the next one start no
       read. The first read in the new mode starts at the second rising edge
       after the change, and B falls about two and a half periods after MS
       changes (176 ns in fast mode, 731 ns in low-power mode).
   * - MODE changes while the clock is stopped in standby
     - The change is taken at the first rising edge after RD rises, so the
       first read comes one period later than after RD alone.

MS follows the mode pin at every rising edge, with RD low too. DOUT holds the
last byte read while no read runs, and there is no valid flag, so the user
holds ROW and COL from the edge that changes the mode to the edge that starts
the read.

Order of events
---------------

Every order below must hold at every corner. The read bench measures the
first four on every read, and a bench run fails when a crossing is missing.
The trip_first bench measures the fifth from the first reads' trip points,
read from probe inverters biased at the pbias that the core has as A falls,
and the trip_sense bench the last, in a read after a pause and in the read
one period later.

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 22 24

   * - Event
     - Precedes
     - Limit
     - Rows
     - Worst figure
   * - B and C low
     - A low
     - at least 1 ns
     - read_gap_bc_a
     - 3.04 ns at ss_cold
   * - Latch closed
     - B or C high
     - at least 1 ns
     - read_gap_latch_bc
     - 2.68 ns at ss_cold
   * - WL, CG and column select at 90%
     - A low
     - at least 2 ns
     - read_gap_settle
     - 32.5 ns at ss_cold
   * - PA, PB, CS or MS change
     - only while A is high
     - no change while A is low
     - read_address_hold
     - none at ss_cold
   * - pbias settled after RD rises or MODE changes
     - A low in the first read
     - trips within 80 to 320 mV with their 3-sigma spread, low-power trip
       at least 100 mV above the fast trip
     - trip_first_fast, trip_first_lp, trip_change_fast, trip_change_lp,
       trip_first_gap, trip_change_gap
     - gaps of 109.9 mV (after RD) and 105.1 mV (after a change) at ss_cold
   * - pbias quiet in a read
     - from B falling until the byte's first output falls through mid-rail
     - within 15 mV of rest, trips in force within 80 to 320 mV with their
       3-sigma spread and at least 100 mV apart
     - pbias_quiet, trip_sense_*
     - 12.1 mV at ff_hot, settings 105.1 mV apart at ff_hot

The read bench figures are from `signoff sim` of the read bench at ss_cold
with the extracted core and the synthesised sequencer, on the commit that
brought in the two-period wait. The pbias figures are from trip_first without
mismatch and trip_sense with 30 samples at the five corners, extracted core,
commit 1824f0a. The sequencer's own testbench,
tests/cases/seq_tb.sv, checks the same orders and the start rules on the RTL
with timed stand-ins for the kit cells, and runs in `make check`.
