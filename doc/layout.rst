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

The first drawing strung the controller's logic out in one row to the right
of the sensing row, so every control line ran the whole width and the wiring
added about 375 fC to every read. In the drawing as committed the
controller's logic stands in two rows folded over the middle of the sensing
row, its tracks run over the devices between each row's nmos and pmos, BN,
FENF and FENL run once along the sensing row, and pbias and the fast tap run
once with a riser for each group of pins. The bands of the first drawing,
from the bottom, were:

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

From ``signoff run signoff/ameread_core.toml`` at commit a15dc2e (the drawing
as committed): no DRC violation in the kit's KLayout deck, an LVS match, the
planted fault caught by LVS, an area of 4,830 um2, and core_trip met at the
five corners.

The same benches at tt with the schematic core (commit e7ec416, old latch),
the first drawing and the drawing as committed (CI run of commit 814070f,
with the new latch):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Schematic
     - First drawing
     - As committed
   * - access, t_dout
     - 3.18 ns
     - 4.64 ns
     - 4.00 ns (8.18 ns at ss_cold)
   * - current_fast
     - 10.16 uA, 749 fC a read
     - 15.24 uA, 1,124 fC a read
     - 11.97 uA, 883 fC a read
   * - current_lp
     - 3.31 uA, 977 fC a read
     - 4.31 uA, 1,272 fC a read
     - 3.26 uA, 961 fC a read

The drawing as committed meets current_fast by 0.03 uA. Its wiring still adds
about 120 fC to a fast read, and pbias carries about 30 fF of wire (7.8 fF to
VCC, 5.3 fF to ground, 2.8 fF to the fast tap and 2.7 fF to BN, among others)
against the schematic's estimate of 6 fF, which slows pbias after RD rises:
the first reads' trips lie 90 mV apart at ss_cold (trip_first without
mismatch, commit a15dc2e) against 102 mV on the schematic (design notes).
