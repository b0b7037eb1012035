Drawn core
==========

ameread_core (the eight sensing inverters, the trip reference and the charge
controller) is drawn by layout/ameread_core.tcl in Magic, from the kit's
device generators in ihp-sg13g2-fet.tcl and ihp-sg13g2-res.tcl. The script
reads the core's schematic (cells/ameread_core.sp and the three cells under
it) for the devices and their nets, takes every width and length from its own
size table, places the devices in bands and draws every wire itself. A size
that changes in the schematic but not in the table shows up as an LVS
mismatch. Every bench of signoff/ameread.toml simulates the core's extraction
in place of its schematic.

.. image:: ameread_core.png

The picture is written by layout/render.py (``make picture``) from the built
GDS.

Floorplan
---------

The sensing row holds 14 columns in one orientation: a dummy, the eight
inverters and the four replica units of the trip reference in the order
S0 S1 R1 S2 S3 R2 R3 S4 S5 R4 S6 S7, and a dummy. The replica units share
their centroid with the inverters, so a linear gradient shifts P3 and N4 of
the replica and of the inverters alike. The dummies hold P3, N4f and N4l with
every terminal on its supply, which LVS drops.

The bands, from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Band
     - Sensing row
     - Right of it
   * - r_top, r_mid, r_bot
     - The three rhigh resistors of the tap divider, turned to lie along the row
     -
   * - n5
     - N5f and N5l, the footers
     - The 16 bit-line clamps N3
   * - n4
     - N4f, and N4l turned so that its 12 um gate runs up the band
     -
   * - p
     - P2, P3 and P6, in one n-well
     - Every PMOS of the charge controller and the trip reference
   * - nl
     -
     - Every other NMOS, each above the PMOS next to it in the netlist

P3 and P6 are flipped so that their drains face down, and N4f has its gate
contact on top. SN and SO of each inverter then both meet in the channels
between n4 and p, and the riser that joins each one's two channels is at most
5.5 um long. Substrate and well ties sit at both ends and in the middle of the
sensing row and every 8 um along the logic.

Wiring
------

Each band has a routing channel below it and one above it. A device's source
and drain rise on metal1 to a via line beside the band and enter a channel on
metal2, and a gate leaves the generator's own via on metal2. Every net takes
one metal3 track in each channel that it reaches, packed by the left edge at a
0.64 um pitch, and one metal4 riser joins its tracks in different channels,
placed where it adds least track. A sense node keeps two free riser slots and
one free track from any inverter output, because the inverter's gain
multiplies their coupling while the output falls. The ports are labelled on
their metal3 tracks.

Magic writes an rhigh without EXTBlock and nSD, which the deck needs to see a
resistor, so layout/rhigh_marks.py copies the pSD of each rhigh onto both
layers as the kit's PCell draws them. ``make layout`` builds
build/layout/ameread_core.gds, and ``make views`` includes it.

Checks
------

signoff/ameread_core.toml (kind analog) runs the kit's KLayout DRC, LVS in
Magic and netgen and a capacitance-only extraction, and judges one row on the
core alone, the low-power trip point of inverter 0 in benches/core_trip.sp.
That deck drives RD, MS, A, B, C and CS through sg13g2_buf_2, feeds VCG
through 1 kohm and loads each SO with an sg13g2_inv_1. Its planted fault
(tests/cases/faults/core_drain_jog.patch) jogs the drain of each turned N4l
toward its gate, which shorts SO to SN, and LVS must catch it.

Results
-------

From ``signoff run signoff/ameread_core.toml`` on the layout as committed:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Result
   * - DRC, kit's KLayout deck
     - no violation
   * - LVS
     - 182 devices and 47 ports match
   * - Area
     - 8,624 um2
   * - Wiring capacitance, extracted
     - 546 fF in all
   * - core_trip, low-power trip, extracted, five corners
     - 268.9 to 274.8 mV (80 to 320 mV)
   * - core_trip, fast trip, extracted, five corners
     - 140.9 to 144.6 mV

The same benches at tt on the schematic and on the extracted core, each run
with ``signoff sim signoff/ameread.toml BENCH --corner tt`` (``--schematic``
for the first column):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Schematic
     - Extracted
     - Specification
   * - access, t_dout
     - 3.07 ns
     - 4.64 ns
     - at most 30 ns
   * - access, CPU and timepoints
     - 108 s, 886
     - 108 s, 901
     -
   * - access, bit-line charge
     - 186 fC
     - 225 fC
     -
   * - access, latch closed before B or C rises
     - 2.14 ns
     - 1.76 ns
     - at least 1 ns
   * - current_fast
     - 10.16 uA, 749 fC a read
     - 15.24 uA, 1,124 fC a read
     - at most 12 uA
   * - trip_first at ss_cold, no mismatch, first-read gap
     - 12.8 mV
     - 9.8 mV
     - at least 100 mV
   * - trip_first at ss_cold, no mismatch, gap after a mode change
     - 79.4 mV
     - 75.4 mV
     - at least 100 mV

The schematic current_fast figure is the CI run's. The extracted wiring adds
about 375 fC to every fast read, which puts current_fast above its limit.
The largest loads on lines that switch at every read are BN (40 fF), FENF
(28 fF), the controller's C and A complements (25 and 21 fF), CSEL and CSELB
(21 and 22 fF) and the two clamp gate lines (16 fF each), against the 6 fF
that the schematic's estimated wire loads gave each control line. Each SO
carries 4 to 5 fF of wire and each SN 7 to 8 fF, with 0.8 to 1.1 fF between
the two. The row stands on the pending list until the controller is drawn
more compactly or switches less charge.
