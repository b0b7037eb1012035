Drawn core
==========

ameread_core (the eight sensing inverters, the trip reference and the charge
controller) is drawn by layout/ameread_core.tcl in Magic from the kit's
device generators in ihp-sg13g2-fet.tcl and ihp-sg13g2-res.tcl. The script
reads the core's schematic (cells/ameread_core.sp and the three cells under
it) for the devices, their nets and every generator parameter that the
schematic gives (w, l and ng), so a size lives in the schematic only. It
states where each device stands and the path of each wire. Positions follow
the outlines of the generated cells, so a larger P3 or N4l widens the unit
pitch or lengthens the N4 band, and the wiring follows without an edit.
Every bench of signoff/ameread.toml and of the crossings configuration
simulates the core's extraction in place of its schematic.

.. image:: ameread_core.png

The picture is written by layout/render.py (``make picture``) from the GDS
of commit 467bfa5.

Floorplan and matching
----------------------

The sensing row holds, from the left, ties, a dummy, the inverters and the
replica units of the trip reference in the order
S0 S1 R1 S2 S3 R2, ties, R3 S4 S5 R4 S6 S7, a dummy and ties. Every unit has
the same pitch (4.8 um as drawn) and the same orientation, and a replica unit
draws P2, P3, N4f, N4l, N5f and N5l exactly where an inverter draws them, so
the replica and the inverters share one centroid. A dummy holds P3 on vcc and
N4f and N4l on vss, which LVS drops. From the top, a unit holds:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Band
     - Contents
   * - P
     - P2, P3 and P6 side by side in one n-well, gates of P2 and P3 below,
       gate of P6 above. A replica unit has no P6.
   * - Stripe
     - The guarded lines of pbias, tapf and tapl (see below)
   * - N4
     - N4f at the top and N4l turned so that its gate runs down the band,
       its drain at the top and its source at the bottom
   * - N5
     - N5f and N5l, gates below, sources to the vss rail above them
   * - Pull-ups
     - In a replica unit only, the pull-ups of its two feet, in their own
       n-well under the enable buses

The divider stands at the left end: N_div, then r_bot, r_mid and r_top,
hanging from just under the stripe. tapl joins the heads of r_top and
r_mid and enters its line from below, and tapf joins the feet of r_mid
and r_bot and rises 12 um between r_mid and r_top to its line. The right
end holds the replica's head (P_head), the pbias preset (N_pre) and the
feet's pull-up supply (P_pu), and the risers of rdb, fenf, fenl, vss and
vcc.

The controller and the trip reference's enables share one logic row over
the sensing row, pmos below and nmos above, each column a pmos under the
nmos that shares its gate. The sixteen bit-line clamps stand above it, the
even ones left of the odd ones.

Wiring
------

Wires are drawn from stated points: the terminals of the generated devices,
the lines of the stripe and the tracks of the logic row. Each unit takes its
gate line (sn in an inverter) on metal1 straight down from P2's gate to
N4f's gate and on metal2 to the middle of N4l's gate, and its drain line (so
in an inverter) on metal1 from P3 and P6 down to N4l's drain and N4f's
drain. Between neighbouring units a vcc line on metal1 runs down to the
stripe and a vss line on metal1 and metal2 runs from under it to the vss
rail, which keeps each unit's lines off its neighbours'. bn runs on metal3
0.35 um above the pull-up band, fenf and fenl on metal3 below the footers,
1 um apart.

In the logic row every gate and output meets the channel between the pmos
and the nmos. An output steps out of its device before it takes its via,
clear of the gate's contact, and rises on metal2 to its metal3 track. The
tracks are stated, from the bottom, at a 0.8 um pitch:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Track
     - Nets
   * - 0
     - rd
   * - 1
     - lenb, p1gate0, p1gate1, n3odd, enfb
   * - 2
     - abar, n3even, ms
   * - 3
     - n2gate0, n2gate1, msb
   * - 4
     - bn, rdb
   * - 6
     - cbar, enlb
   * - 8
     - cselb, fenf
   * - 10
     - csel, fenl

A net within one column (a, b, c, cs, len, sl0, sl1) takes no track. The
script fails if two nets of one track meet or two pins meet on metal2. A
stack node is a metal1 strap over the nmos. Risers between the rows and to
the sensing row are on metal4.

Where pbias runs
----------------

pbias runs on one metal3 line of a stripe between the P band and the N4
band, from the first inverter to the preset. The stripe holds seven metal3
lines at a 0.5 um pitch, from the bottom vcc, tapl, vcc, tapf, vcc, pbias
and vcc, under a vcc sheet on metal4 and over a vcc sheet on metal2, and
each of pbias, tapf and tapl is closed by vcc at both ends. The guard is a
shield. The lines that cross the stripe (each unit's gate line and drain
line, and N_pre's drain) cross it on metal1 at right angles under the
metal2 sheet, so no net crosses pbias without vcc between them. pbias
leaves its line only to P3's gates above the stripe and, through metal2
islands in the sheet, to each replica unit's drain line and to N_pre.
Nothing that switches runs beside pbias on any layer outside the P3s.

Sizes
-----

Each device takes its w, l and ng from the schematic. The unit pitch and
the heights of the bands are computed from the generated outlines, so P3
sets the width of the P band and N4l the height of the N4 band, and a
larger P3 or N4l only moves the devices and wires beside and below it. With
xp3 and xp3r1 to xp3r4 at w=1u l=1.4u and xn4l and xn4lr1 to xn4lr4 at
w=0.48u l=25.6u (four times the gate area at the same W/L) and nothing else
changed, ``make layout`` and ``signoff run signoff/ameread_core.toml --only
drc,lvs`` on commit 4c45865 report no DRC violation and an LVS match, at
5,437 um2. Commit 4c45865 extracts the same netlist as commit 467bfa5, from
which the figures below are taken.

Results
-------

From ``signoff run signoff/ameread_core.toml`` on commit 467bfa5:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Item
     - Result
   * - DRC, kit's KLayout deck
     - no violation
   * - LVS
     - match
   * - Planted fault (tests/cases/faults/core_drain_jog.patch)
     - caught by LVS (each sn shorted to its so)
   * - Area
     - 4,462 um2 (4,855 um2 landed)
   * - Wiring capacitance, extracted
     - 379 fF in all (441 fF landed)
   * - core_trip, low-power trip, extracted, five corners
     - 276.5 to 280.1 mV (80 to 320 mV)
   * - core_trip, fast trip, extracted, five corners
     - 139.6 to 143.0 mV

The capacitance tables compare ``signoff extract signoff/ameread_core.toml``
on the landed core (commit 165e21b) with the same command on commit
467bfa5, summing the extraction's capacitors. Coupling into pbias and the
taps, in fF:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Coupling
     - Landed
     - Commit 467bfa5
   * - pbias to bn
     - 2.61
     - 0.14
   * - pbias to fenf, fenl
     - 1.07, 0.27
     - 0.00, 0.00
   * - pbias to rdb
     - 0.87
     - 0.01
   * - pbias to the eight inverters' mid nodes
     - 0.97
     - 0.07
   * - pbias to so0 to so7
     - 0.30
     - 0.24
   * - pbias to sn0 to sn7
     - 0.15
     - 0.18
   * - pbias to every net that switches in a read
     - 4.12
     - 0.64
   * - pbias to the nets that switch only with RD or MS
     - 8.91
     - 0.45
   * - tapf to every net that switches in a read
     - 3.23
     - 0.04
   * - tapf to the nets that switch only with RD or MS
     - 11.26
     - 0.45
   * - tapl to every net that switches in a read
     - 2.59
     - 0.21
   * - tapl to the nets that switch only with RD or MS
     - 7.05
     - 0.65
   * - pbias, tapf, tapl in all
     - 33.0, 27.2, 24.3
     - 40.0, 29.7, 35.1

The nets that switch only with RD or MS are rd, rdb, ms, msb, fenf, fenl,
the enables' inner nodes, the divider's foot and the replica units' feet
and mid nodes. What remains of pbias's coupling to the nets of a read is
inside each inverter: P3's gate contact beside its own drain and source and
beside P2's gate, 0.06 fF an inverter, and 0.14 fF to bn beside the P3s.
The stripe cannot reach it, so the aim of 0.3 fF is not met. The feet and
mid nodes of the replica units couple to pbias and the taps through the
replica devices' own terminals.

Total capacitance of each line that switches, to ground and to every other
net, in fF:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Net
     - Landed
     - Commit 467bfa5
   * - bn
     - 15.5
     - 17.6
   * - cbar, abar
     - 9.5, 6.0
     - 9.8, 8.9
   * - csel, cselb
     - 5.3, 6.0
     - 8.3, 10.8
   * - Clamp gate lines
     - 3.9, 3.8
     - 6.2, 6.0
   * - n2gate0, n2gate1
     - 2.2, 2.1
     - 3.5, 4.4
   * - p1gate0, p1gate1
     - 2.3, 2.6
     - 5.0, 4.3
   * - The controller's 45 nets other than vcc and vss, summed
     - 84.1
     - 110.0
   * - Each so
     - 3.1 to 4.8
     - 1.4
   * - Each sn
     - 5.7 to 6.6
     - 4.8
   * - Each bit line at its clamp
     - 0.53 to 0.67
     - 0.22 to 0.26
   * - fenf, fenl (switch only with RD and MS)
     - 19.6, 20.4
     - 18.1, 18.2
   * - sn to its own so, largest
     - 0.96
     - 0.26
   * - sn to any other so, largest
     - 0.24
     - 0.00

The controller's lines carry more wire than in the landed core, which
folded the controller into two rows ordered by a search, so the aim of no
more wire on the lines that switch in every read is not met line by line.
The outputs and sense nodes carry less, and the charge of a read is lower.
From ``signoff sim signoff/ameread.toml current_lp --corner tt`` on the
extracted core of commit 467bfa5, current_lp is 2.908 uA and 857.9 fC a
read, against 2.92 uA and 861 fC for the landed core. The other benches were
not run on this drawing.
