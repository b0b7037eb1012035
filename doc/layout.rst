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
of commit c598c89.

Floorplan and matching
----------------------

The sensing row holds, from the left, ties, a dummy, the first half of the
fast-only replica units, ties, the inverters and the replica units of the
trip reference in the order S0 S1 R1 S2 S3 R2, ties, R3 S4 S5 R4 S6 S7,
ties, the second half of the fast-only units, a dummy, ties and the
decoupling capacitor of pbias. Every unit has the same pitch (6.155 um as
drawn) and the same orientation, and a replica unit draws P2, P3, N4f, N4l,
N5f and N5l exactly where an inverter draws them. Each group (the inverters,
the four full replica units and the fast-only units) has as many units left
of the middle ties as right of them, at mirrored places within its half, so
all three share one centroid. A dummy holds P3 on vcc and N4f and N4l on
vss, which LVS drops.

The fast-only units are the replica units of the schematic that have no
N4l, taken in index order, so their count follows the schematic. The first
half stands at the left end and the second half at the right end, and the
script fails on an odd count. A fast-only unit is drawn with the replica
unit's layout without N4l, N5l and the pull-up of the low-power foot, whose
places stay empty. Its P2 takes enfb in place of tapf. From the top, a unit
holds:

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
     - In a replica unit only, the pull-ups of its feet (two, or one in a
       fast-only unit), in their own n-well under the enable buses

The divider stands at the left end: N_div, then r_bot, r_mid and r_top,
hanging from just under the stripe. tapl joins the heads of r_top and
r_mid and enters its line from below, and tapf joins the feet of r_mid
and r_bot and rises 12 um between r_mid and r_top to its line. The right
end holds the replica's head (P_head), the pbias preset (N_pre) and the
feet's pull-up supply (P_pu), and the risers of rdb, fenf, fenl, vss and
vcc. The decoupling capacitor (C_pbias, a PMOS of 4 by 4 um) stands left of
them under the stripe's end, in its own n-well, between the vcc and vss
shields of its column and the end column. Its gate rises on metal1 across
the stripe to a metal2 island on the pbias line, and its source, drain and
well tie rise on metal2 to the vcc sheet, so only vcc and the stripe lie
beside it.

Every boundary between two units, and between a unit and a dummy or the
capacitor, carries an n-well tie in the P band and in the pull-up band and a
substrate tie in the N4 band, on the shield lines. Without them the row
breaks the kit's latch-up rule of 20 um to the nearest tie (LU.a, LU.b),
which the ties columns alone no longer meet at this pitch.

The controller and the trip reference's enables stand in two logic rows
over the middle of the sensing row, back to back on their pmos. The lower
row holds each column's nmos under its pmos and the upper row each pmos
under its nmos, so the two rows share the vcc rail and one n-well. A column
pairs a pmos and an nmos that share their gate, except the source-line
drivers, where xp1a stands with xn2a and xp1b with xn2b. The controller's
part of the lower row is centred over the middle ties of the sensing row,
and the upper row starts at the same x. The columns are stated, from the
left:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Row
     - Columns
   * - Lower
     - ties, the drivers of len, lenb and abar, the even clamp gate (xne1,
       xne2), bn's driver, the p1gate0 stack (xnd1 to xnd4), xn2a with
       xp1a, the n2gate0 gate (xnz1, xnz2), the drivers of cbar and cselb,
       ties, the trip reference's enables (rdb, msb, enfb, enf, enlb, enl),
       ties
   * - Upper
     - ties, four empty columns, the odd clamp gate (xno1, xno2), the
       p1gate1 stack (xnq1 to xnq4), xp1b with xn2b, the n2gate1 gate
       (xny1, xny2), csel's driver, ties

The empty columns hold each stack of the upper row over its counterpart in
the lower row (xnq1 over xnd1). abar, bn and cbar, which enter both stacks, therefore change rows on short
risers. bn's driver stands in the lower row beside the sensing row, between
the even clamp gate and the p1gate0 stack, which are two of its four loads
in the controller. The sixteen bit-line clamps stand above the upper row,
the even ones left of the odd ones, centred between the risers of their
gate lines.

Wiring
------

Wires are drawn from stated points: the terminals of the generated devices,
the lines of the stripe and the tracks of the logic rows. Each unit takes its
gate line (sn in an inverter) on metal1 straight down from P2's gate to
N4f's gate and on metal2 to the middle of N4l's gate, and its drain line (so
in an inverter) on metal1 from P3 and P6 down to N4l's drain and N4f's
drain. Between neighbouring units a vcc line on metal1 runs down to the
stripe and a vss line on metal1 and metal2 runs from under it to the vss
rail, which keeps each unit's lines off its neighbours'. bn runs on metal3
0.35 um above the P band, rep 1.6 um above bn and enfb 0.8 um above rep,
all on metal3, and fenf and fenl on metal3 below the footers, 1 um apart.
In a fast-only unit the gate line runs on metal1 from N4f's gate up to an
island on the tapf line and stops there. P2's gate leaves on metal1 under
the device, 0.75 um to the left, and rises on metal2 to the enfb line,
which one metal4 riser joins to enfb's track in the lower logic row.

In each logic row every gate and output meets the channel between the two
bands. An output steps out of its device before it takes its via, clear of
the gate's contact, and runs on metal2 to its metal3 track. The tracks are
stated, from the bottom of each row, at a 0.8 um pitch:

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Row
     - Track
     - Nets
   * - Lower
     - 0
     - rd
   * - Lower
     - 1
     - bn, n2gate0, enfb, enlb
   * - Lower
     - 2
     - lenb, cbar, ms, fenf
   * - Lower
     - 3
     - abar, msb, fenl
   * - Lower
     - 4
     - cselb, rdb
   * - Lower
     - 5
     - n3even, p1gate0
   * - Upper
     - 0
     - n3odd, p1gate1, cselb
   * - Upper
     - 1
     - abar, cbar
   * - Upper
     - 2
     - bn, n2gate1
   * - Upper
     - 3
     - csel

The clamps' row has one track, n3even on the left and n3odd on the right.
A net within one column (a, b, c, cs, len, sl0, sl1) takes no track. A
track that serves a single column is drawn 0.6 um long to meet the metal3
minimum area. The script fails if two nets of one track meet or two pins
meet on metal2. A stack node is a metal1 strap between the nmos and their
rail. p1gate0, p1gate1 and the clamp gate lines take the track next to the
pmos of their row, which hold most of their pins. The controller shares
the lower row's tracks with the enables, so the lower row needs six tracks
and the upper row four.

Risers are on metal4. abar, bn, cbar and cselb, which have pins in both
rows, rise from their lower track to their upper track at the left end of
the stretch the two tracks share, and the script fails if the two do not
overlap. n3even rises to the clamps from the left end of its track and
n3odd from the right end of its own. bn drops to its sensing-row line from
the middle of its lower track and enfb to its own from the middle of its
track. rd rises to the lower row from the divider's gate at the left end,
and rdb, fenf and fenl from the right end. vcc reaches the shared rail
from the metal4 sheet over each ties column of the sensing row and from
the right end, and vss reaches the outer rails from the right end. The
script fails if two risers of different nets come within 0.45 um of each
other where their lengths overlap.

Where pbias runs
----------------

pbias runs on one metal3 line of a stripe between the P band and the N4
band, from the first fast-only unit to the preset. tapf runs from the
divider to the last fast-only unit and tapl to the last replica unit. The stripe holds seven metal3
lines at a 0.5 um pitch, from the bottom vcc, tapl, vcc, tapf, vcc, pbias
and vcc, under a vcc sheet on metal4 and over a vcc sheet on metal2, and
each of pbias, tapf and tapl is closed by vcc at both ends. The guard is a
shield. The lines that cross the stripe (each unit's gate line and drain
line, and N_pre's drain) cross it on metal1 at right angles under the
metal2 sheet, so no net crosses pbias without vcc between them. pbias
leaves its line only to P3's gates above the stripe and, through metal2
islands in the sheet, to each replica unit's drain line, to N_pre and to
C_pbias's gate.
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

From ``signoff run signoff/ameread_core.toml -j 2`` on commit c598c89,
with the core extracted:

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
     - 10,630 um2
   * - Wiring capacitance, extracted
     - 683 fF in all

The drawing before the fast-only units (commit 8b62b52) measures 5,446 um2
and fails the kit's DRC in ``signoff run signoff/ameread_core.toml --only
drc,lvs`` on M1.d (the dummies' P3 contacts) and on LU.a and LU.b (the
latch-up distance to a tie). Commit 717ea2c passes both by the ties at
every unit boundary and by metal1 straps on the dummies' P3 contacts. The
area grows mostly with the row, which is 188.8 um long. The two logic rows
raise the core from 52.3 um (9,905 um2 on commit af3ae1f, with one logic
row) to 56.1 um.

Against the core as first landed (commit 165e21b, 4,855 um2, drawn by a
script that searched its placement and routed its own channels), the core
is 2.2 times the area. Most of it is the twelve fast-only replica units and
their ties (about 74 um of row) and the ties at every unit boundary that
the latch-up rules need. From ``signoff extract
signoff/ameread_core.toml`` on the two commits, summed as in the tables
below, pbias's coupling to the lines that switch in a read fell from
4.12 fF (2.61 fF of it from bn) to 0.76 fF (0.25 fF), tapf's from 3.23 to
0.04 fF and tapl's from 2.59 to 0.14 fF. pbias's own wire rose from 33.0 to
about 121 fF, most of it to the vcc of its shield, which holds pbias in a
read together with C_pbias.

core_trip on the extracted core, from the same command on commit c598c89
and from ``--only spec`` on commit 8b62b52, in mV (the low-power trip must
lie within 80 to 320 mV):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Fast, 8b62b52
     - Fast, c598c89
     - Low-power, 8b62b52
     - Low-power, c598c89
   * - tt
     - 139.4
     - 139.8
     - 276.4
     - 276.3
   * - ss_cold
     - 139.2
     - 139.3
     - 276.0
     - 276.0
   * - ff_hot
     - 135.2
     - 136.8
     - 276.7
     - 272.9
   * - sf_cold
     - 141.4
     - 141.4
     - 277.0
     - 277.0
   * - fs_hot
     - 131.8
     - 133.5
     - 275.0
     - 274.8

The figures of commit 717ea2c, before the fold, are the same to 0.1 mV.

The capacitance tables compare ``signoff extract signoff/ameread_core.toml``
on commit af3ae1f, with one logic row, and on commit c598c89, with the
folded rows, summing the extraction's capacitors. They hold wiring
capacitance only. The gate capacitance of C_pbias and of every other device
is in the device models. Coupling into pbias and the taps, in fF:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Coupling
     - Commit af3ae1f
     - Commit c598c89
   * - pbias to bn
     - 0.25
     - 0.25
   * - pbias to the eight inverters' mid nodes
     - 0.09
     - 0.09
   * - pbias to so0 to so7
     - 0.29
     - 0.29
   * - pbias to sn0 to sn7
     - 0.12
     - 0.12
   * - pbias to the controller's other lines
     - 0.03
     - 0.02
   * - pbias to every net that switches in a read
     - 0.76
     - 0.76
   * - pbias to fenf, fenl
     - 0.00, 0.00
     - 0.00, 0.00
   * - pbias to rdb, rep
     - 0.03, 0.23
     - 0.03, 0.23
   * - pbias to enfb
     - 0.42
     - 0.42
   * - pbias to the replica units' mid nodes, feet
     - 0.27, 1.30
     - 0.27, 1.30
   * - pbias to the nets that switch only with RD or MS
     - 2.26
     - 2.26
   * - tapf to every net that switches in a read
     - 0.04
     - 0.04
   * - tapf to the nets that switch only with RD or MS
     - 1.72
     - 1.72
   * - tapl to every net that switches in a read
     - 0.14
     - 0.14
   * - tapl to the nets that switch only with RD or MS
     - 0.65
     - 0.65
   * - pbias, tapf, tapl in all
     - 120.7, 82.5, 57.9
     - 120.7, 82.5, 57.9

The nets that switch in a read are bn, so0 to so7, sn0 to sn7, the
inverters' mid nodes and the controller's 45 nets other than vcc and vss
(its ports, the bit lines among them, and its inner nodes). The nets that
switch only with RD or MS are rd, rdb, ms, msb, fenf, fenl, the enables'
inner nodes (enfb among them), the divider's foot, rep, the feet's pull-up
supply and the replica units' feet and mid nodes. The fold leaves pbias
and the taps as they were. The fast-only units add nothing to pbias's
coupling to the nets of a read. What they add to its coupling to the nets
of RD and MS lies in their own devices: P3r's source and N4fr's source
beside their gates and drains, and P2r's gate (enfb) beside P3r, about
0.035 fF a unit.

Total capacitance of each line that switches, to ground and to every other
net, in fF:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Net
     - Commit af3ae1f
     - Commit c598c89
   * - bn
     - 18.9
     - 15.1
   * - cbar, abar
     - 9.8, 8.9
     - 7.2, 5.7
   * - csel, cselb
     - 8.3, 10.8
     - 4.3, 7.7
   * - Clamp gate lines (n3even, n3odd)
     - 6.2, 6.0
     - 5.4, 4.7
   * - n2gate0, n2gate1
     - 3.5, 4.4
     - 2.7, 2.1
   * - p1gate0, p1gate1
     - 5.0, 4.3
     - 3.5, 3.1
   * - len, lenb
     - 1.6, 2.8
     - 1.1, 1.9
   * - The controller's 45 nets other than vcc and vss, summed
     - 111.4
     - 81.3
   * - Each so
     - 1.6
     - 1.6
   * - Each sn
     - 4.7
     - 4.7
   * - Each bit line at its clamp
     - 0.22 to 0.26
     - 0.22 to 0.26
   * - sn to its own so, largest
     - 0.24
     - 0.24
   * - sn to any other so, largest
     - 0.00
     - 0.00
   * - rd, rdb (switch only with RD)
     - 15.6, 12.0
     - 13.5, 14.3
   * - fenf, fenl (switch only with RD and MS)
     - 36.8, 28.2
     - 38.2, 31.8
   * - enfb (switches only with RD and MS)
     - 34.3
     - 33.6
   * - rep, feet's pull-up supply (switch only with RD)
     - 27.0, 38.2
     - 27.0, 38.2
   * - Wiring capacitance in all
     - 694
     - 683

The fold takes 30 fF off the controller's nets, and every line of the
controller that switches in a read carries less wire than in the single
row. rdb, fenf and fenl grow by 1 to 4 fF, since their long tracks to the
right end now run next to other tracks of the lower row. The lines of the
sensing row are unchanged.

From ``signoff sim signoff/ameread.toml current_fast --corner tt``, with the
core extracted and the mux, the latch and the word-line driver as
schematics, the fast read draws 11.67 uA (860 fC a read) on commit c598c89
against 12.36 uA (911 fC a read) on commit af3ae1f, so it now meets its
limit. current_fast was run at tt only, and no other bench of
signoff/ameread.toml was run on this drawing.
