Drawn core
==========

ameread_core (the eight sensing inverters, the trip reference and the charge
controller) is drawn by layout/ameread_core.tcl in Magic, from the kit's
device generators in ihp-sg13g2-fet.tcl and ihp-sg13g2-res.tcl. The script
reads the core's schematic (cells/ameread_core.sp and the three cells under
it) for the devices and their nets, takes every width and length from its own
size table, places the devices in bands and draws every wire itself. A size
that changes in the schematic but not in the table shows up as an LVS
mismatch. Every bench of signoff/ameread.toml and of the crossings
configuration simulates the core's extraction in place of its schematic.

.. image:: ameread_core.png

The picture is written by layout/render.py (``make picture``) from the built
GDS.

Floorplan
---------

The sensing row holds 14 columns in one orientation: a dummy, the eight
inverters and the four replica units of the trip reference in the order
S0 S1 R1 S2 S3 R2 R3 S4 S5 R4 S6 S7, and a dummy. The replica units share
their centroid with the inverters, so a linear gradient shifts P3 and N4 of
the replica and of the inverters alike. A replica unit also holds the
pull-ups of its two feet, so it takes a pitch of its own (5.0 um against
3.9 um). The row is symmetric, so the centroids still coincide. The dummies
hold P3, N4f and N4l with every terminal on its supply, which LVS drops.

The controller's logic stands in two rows over the middle of the sensing row,
with the trip reference's enables beside the lower row, and the sixteen
bit-line clamps stand in one row above it, the even ones then the odd ones,
each under its bit-line port. The bands, from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Band
     - Contents
   * - res
     - The three rhigh resistors of the tap divider end to end, ordered so
       that both taps fall between the outer replica units
   * - n5
     - N5f and N5l, the footers
   * - n4
     - N4f at the top of the band beside N4l, turned so that its 12.8 um gate
       runs up the band. The pbias preset in the middle of the row, and the divider's foot switch at the end nearest the foot
   * - p
     - P2, P3 and P6 of each inverter, P2, P3 and the two pull-ups of each
       replica unit, and in the middle the replica's head and the pull-ups'
       supply, all in one n-well
   * - nl, pl
     - The lower logic row: each pmos over the nmos that shares its gate, and
       the trip reference's enables to the side of the divider's foot
   * - pl2, nl2
     - The upper logic row, back to back with the lower one on its pmos
   * - n3
     - The bit-line clamps N3

The order of the logic is found by the script. An nmos stack keeps its
columns together, from the output down. A local search moves blocks of
columns wherever the total span of the nets shrinks, the single row is then
folded in two, and a further search, restarted from twenty perturbed folds
with a fixed seed, charges extra for a net that crosses between the rows, for
bn in the upper row and for a clamp gate line that ends in the
lower one.

Wiring
------

Each band of the sensing row has a routing channel below it and one above
it. A device's source and drain rise on metal1 to a via line beside the band
and enter a channel on metal2, and a gate leaves the generator's own via on
metal2. Every net takes one metal3 track in each channel that it reaches,
packed by the left edge at a 0.64 um pitch, and one metal4 riser joins its
tracks in different channels. A turned N4l keeps its gate contact at the
middle of its length and takes a via of the script's own there, which saves
the sense node a 12.8 um bar of metal2.

The two logic rows share one routing region each, between the row's nmos and
its pmos, whose tracks run over the devices from one row of device centres
to the other. Every gate and every output of the row meets there: each
drain steps 0.45 um away from its gate before it passes the gate's contact,
and its via stands at the device. The two devices of a column line up by
their gates, which share a net, and an output is the drain of both. The
sources go to the supply channels outside the rows, and the node inside an
nmos stack is a metal1 strap between its two neighbouring pins.

Some nets keep room from the others:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Net
     - Rule
   * - bn, fenf, fenl
     - One track along the row, the nearest to its band, with two free tracks
       on either side, and a riser where the logic meets the row
   * - pbias
     - One track along the row in the channel above p, one free track on
       either side, and a riser of its own from each replica unit and from
       the middle of the row. The fast tap runs once along the channel above
       n4 in the same way
   * - sn, so
     - A sense node keeps one free track and two free riser slots from any
       inverter output, because the inverter's gain multiplies their
       coupling as the output falls. The outputs take the tracks nearest the
       bands, then the sense nodes
   * - sn, so, pbias risers
     - Placed first, two free slots from every other riser

The ports are labelled on their metal3 tracks. Magic writes an rhigh without
EXTBlock and nSD, which the deck needs to see a resistor, so
layout/rhigh_marks.py copies the pSD of each rhigh onto both layers as the
kit's PCell draws them. ``make layout`` builds build/layout/ameread_core.gds,
and ``make views`` includes it.

Checks
------

signoff/ameread_core.toml (kind analog) runs the kit's KLayout DRC, LVS in
Magic and netgen and a capacitance-only extraction, and judges one row on the
core alone, the low-power trip point of inverter 0 in benches/core_trip.sp.
That deck drives RD, MS, A, B, C and CS through sg13g2_buf_2, feeds VCG
through 1 kohm and loads each SO with an sg13g2_inv_1. Its planted fault
(tests/cases/faults/core_drain_jog.patch) jogs the drain of each turned N4l
toward the wire of its gate, which shorts SO to SN, and LVS must catch it.

Results
-------

From ``signoff run signoff/ameread_core.toml`` on the layout as committed:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Item
     - Result
   * - DRC, kit's KLayout deck
     - no violation
   * - LVS
     - match (netgen counts 224 devices, 116 nets and 47 ports)
   * - Planted fault
     - caught by LVS (SO shorted to SN)
   * - Area
     - 4,855 um2
   * - Wiring capacitance, extracted
     - 441 fF in all
   * - core_trip, low-power trip, extracted, five corners
     - 276.5 to 280.1 mV (80 to 320 mV)
   * - core_trip, fast trip, extracted, five corners
     - 139.6 to 143.0 mV

Wire capacitance of the lines that switch in a read, from Magic's extraction
of the first drawing and of this one (each net's own wiring, to ground and to
every other net):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - First drawing
     - This drawing
   * - bn
     - 39.8 fF
     - 20.2 fF
   * - fenf, fenl
     - 28.1 fF, 25.1 fF
     - 10.8 fF, 12.3 fF
   * - C and A complements
     - 25.1 fF, 21.0 fF
     - 7.8 fF, 6.8 fF
   * - csel, cselb
     - 21.3 fF, 21.9 fF
     - 5.8 fF, 5.8 fF
   * - Clamp gate lines
     - 16.4 fF, 15.8 fF
     - 4.0 fF, 4.0 fF
   * - All 33 switching nets of the controller, summed
     - 312.9 fF
     - 107.1 fF
   * - The same, coupling between two of them counted once
     - 224.5 fF
     - 84.5 fF
   * - Each so, each sn
     - 4.2 to 5.4 fF, 6.8 to 7.8 fF
     - 2.9 to 3.3 fF, 6.2 to 6.9 fF
   * - pbias, fast tap, low-power tap
     - 46.2 fF, 31.8 fF, 33.4 fF
     - 29.5 fF, 28.7 fF, 28.5 fF

The present drawing takes the inverters' footer enables from the trip
reference instead of the controller (design notes, Low-power read charge), so
fenf and fenl run from the reference's logic and carry 19.6 and 20.4 fF, but
they switch only with RD and MODE. In its extraction bn carries 15.5 fF, the C
and A complements 9.5 and 6.0 fF, csel and cselb 5.3 and 6.0 fF, pbias
33.0 fF and the taps 27.2 and 24.3 fF.

The benches at tt, each run with ``signoff sim signoff/ameread.toml BENCH
--corner tt`` on the extracted core (``--schematic`` for the first column), on
the working tree of the commit that brought the footer change. CPU is
ngspice's own time:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Schematic
     - Extracted
     - Specification
   * - current_fast
     - 9.45 uA, 697 fC a read
     - 11.26 uA, 830 fC a read
     - at most 12 uA
   * - current_fast, CPU
     - 212 s
     - 251 s
     -
   * - current_lp
     - 2.56 uA, 756 fC a read
     - 2.92 uA, 861 fC a read
     - at most 3 uA
   * - current_lp, CPU
     - 349 s
     - 415 s
     -
   * - access, t_dout
     - 2.84 ns
     - 3.94 ns
     - at most 30 ns
   * - access, CPU
     - 89 s
     - 82 s
     -

The extracted wiring adds 133 fC to every fast read and 105 fC to every
low-power read: the controller's lines, the sense nodes, which the bit lines
charge, and the inverter outputs, which every '1' discharges.

trip_first at ss_cold on the extracted core, from the same working tree, with
the rows' 30 samples (``signoff sim signoff/ameread.toml trip_first --corner
ss_cold --samples 30``):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Extracted
     - Row
   * - First read after RD rises, gap
     - 110.1 mV
     - at least 100 mV
   * - First read after a mode change, gap
     - 120.9 mV
     - at least 100 mV
   * - First fast read, 3-sigma ends
     - 153.8 to 182.1 mV
     - 80 to 320 mV
   * - First low-power read, 3-sigma ends
     - 260.9 to 295.9 mV
     - 80 to 320 mV

Without mismatch the first fast read trips at 166.4 mV against 140.3 mV
settled, because pbias is still 26 mV short of its level when B falls. The drawn pbias carries
33 fF of wire where the schematic assumed 6 fF, which slows that rise.
