Design notes
============

Each failure met while building ameread is kept here with its cause and its
fix. Figures are schematic figures from the runs named.

Threshold loop in the transient
-------------------------------

The first benches held the replica of the floating-gate device at its
threshold current with a VCVS of gain 1000 around it, and every cell's shift
followed the loop's output. The operating point was right (0.4456 V at tt),
but the loop ran away once the transient started, because the gain times the
replica's Cgd exceeds the capacitance on the replica's drain. Every floating
gate then sat about 10 V below its control gate, every erased cell was off,
and the read bench at tt counted 40 of 96 bits while printing no error.

The loop is gone. benches/lib/threshold.ctl sweeps the replica's gate from
0.1 to 0.7 V before the transient, finds the gate voltage that gives
100 nA x W/L at 0.1 V, and sets a DC source that every shift follows. A
replica that does not cross the current inside that range stops the run with
an error. The threshold is printed as vt0_v (0.4456 V at tt, 0.5505 V at
ss_cold, 0.3300 V at ff_hot in the read runs).

Crossings timed in the wrong read
---------------------------------

reads.ctl timed each edge with ``meas ... fall=k`` or ``td=t``, which counts
crossings over the whole run. A line already at its level when its read
started (the column select, low from reset, in the first read) was charged a
later read's edge, and gap_settle_ns came out at -115.97 ns. A search that
found nothing kept the value of an earlier read and still printed a figure.
Each crossing is now found in the saved vectors, only inside its own read's
window. A line already at its level settles at the window's start, and a
search that finds nothing ends the run with an error. The known-answer cases
in tests/cases/reads cover it.

Checkerboard expectation after the swap
---------------------------------------

The checkerboard stored the inverse pattern halfway through the run but kept
expecting the first one, so it counted 256 of 512 bits although DOUT followed
the stored data. The checkerboard now runs as six parts, and each part's
expected bytes are written from the same data as its array.

Newton stall at the latches
---------------------------

With a step cap of 2 ns, transients stopped with "timestep too small" at the
latch nodes (xdut.xpath.lenb, the store node of one latch, and the input
stack node inhigh in a single-latch deck), each time while a latch switched
or closed. The step fell to 2.5e-21 s without Newton converging. The same
runs report the noise node of some PSP devices as singular at the operating
point. The stall needs a particular step history: the same stimulus passes
with a 1 ns cap, with reltol 1e-4, or with the close time moved by a
nanosecond, and 40 randomised single-latch runs did not show it.

No circuit cause was found. In the failing read at ss_cold the keeper stack
nodes of several latches (backhigh) sat 0.26 V above the 1.08 V supply,
pumped there through the clocked PMOS as LEN rose, with a 1 ns step accepted
while SO fell slowly. Every whole-circuit deck takes rshunt of 1e15 ohm on
every node, vntol of 10 uV and abstol of 10 pA from benches/lib/fixture.sp,
with a step cap of 1 ns, and these settings pass the three stalled cases that
were first found. A first full run then stalled in four of about twenty
whole-circuit runs (read at ss_cold and sf_cold, checkerboard parts at tt,
sf_cold and ss_cold), each at a latch or at A's complement as A switched.

scripts/wholerun.tcl now runs every whole-circuit deck. A transient that
stops with "timestep too small" is run again with a 0.5 ns cap, then with
reltol 5e-4 as well. The result comes from the run that finished, at a
tighter setting than the one that stalled, and attempts prints how many runs
a bench took. In the CI run 9 of the 51 whole-circuit runs stalled at least
once (the read at tt needed all three settings) and every one finished. Any
other error ends the bench at once, so a real failure is never run again. reltol 1e-4 throughout also passes the stalled cases but
takes 2.2 times the iterations, which would put the read bench past 10
minutes.

Latch without floating nodes
----------------------------

The clocked input inverter and the clocked keeper of the first latch left
stack nodes floating while the clock held them off, and those nodes sat where
the stalls happened. In low-power mode the input stage also conducted from VCC
to ground for about 15 ns of every slow fall of SO. The latch now takes SO on
a static inverter whose pull-down sits on a diode, so that it stops conducting
before SO reaches mid-rail, then a plain inverter, a pass gate that is open
while LEN is high, and a storage pair closed by a second pass gate. Only gates
load SO. The DOUT load flops' clocks are tied high in the fixture: with the
clock low each DOUT edge rippled through a flop's master and past the slave's
clocked keeper, and the access bench at ss_cold stalled there.

Stalls did not all go. In the runs that followed they were at a latch
deciding while SO falls slowly, at RD falling at the end of a bench, and once
at the RD input driver, and their chance grows with the step cap. The benches
now end with RD still high, each deck keeps its own step cap, and the runner
still repeats a stalled run at a tighter cap.

In the CI run of commit 4a89790 the checkerboard's second part at ss_cold
stalled at all three settings, first at xdut.xpath.lenb and then at xdut.a.
The last accepted timepoint of a stalled low-power part had two of the DOUT
load flops flipped, with D at rest and their clocks high, which no input can
do: the 270 devices of the eight flops, which never switch, gave Newton states
to wander into. Each DOUT is now loaded by the flop's D input stage alone, as
the kit draws it (six devices, in benches/lib/fixture.sp), which moves t_dout
by 8 ps at tt. The checkerboard at ss_cold then read 512 of 512 with no
stalled part (``signoff sim signoff/ameread.toml checkerboard --corner
ss_cold``, commit 454605b, 1,392 s of CPU in six parts, the longest 244 s).

A looser setting then cost a bit. The checkerboard's fast parts had been
given a 5 ns cap with reltol 2e-3, and in the CI run of commit a0d4eb9 part 1
at tt read 127 of 128: DOUT1, latched at '0', read '1' 5 ns after A rose,
with the latch already closed. The same deck at a 1 ns cap and the default
reltol held the '0' and read 128, which points at the integration rather
than the latch. The fast parts are back at a 1 ns cap.

Trip reference at the first read
--------------------------------

The first read after RD rises, and the first after a mode change, senses
with pbias away from its level, and the original ramp bench could not show it:
at a bit line's slope the output's delay puts the crossing 100 mV or more
past the trip, where N4's current alone decides. The trip_first bench reads
each case's trip from probe inverters biased at the pbias that the core had as B
fell. On the first landed trip reference, with B falling 36 ns after RD, the
first fast read at ss_cold tripped at 264 mV against 141 mV settled, so the
first reads' trips lay 13 mV apart, and the reads after a mode change 79 mV.

The causes were found with a deck of the core alone at ss_cold, RD rising at
5 ns, and pbias printed against time, and then weighed one at a time:

* The disabled branch of each replica unit had a floating foot. It charged
  through its N4 from pbias for about 400 ns after RD rose or the mode changed
  (the low-power feet rose from 0 to 0.15 V), a load as large as the
  replica's own current at ss_cold, where the fast replica carries 5.6 nA
  in all. Each disabled foot is now held at VCC by a PMOS pair that conducts
  only while RD is high. pbias's error 36 ns after RD fell from 141 to 117 mV.
* pbias carries up to 90 fF while it is low, most of it the P3 gates in
  inversion (an AC run at a forced pbias gave 90 fF at 0.55 V and 44 fF at the
  settled 0.745 V). P3 went from 0.7/1 um to 0.5/0.7 um in the inverters and
  the replica.
* The taps rest at VCG and settled through about 275 kohm of rhigh loaded by
  the replica's N4 gates, still 30 mV high 36 ns after RD. The divider is
  now a quarter of that resistance, rhigh 1 um wide over the same area so that
  its matching holds, and the taps are within 0.5 mV by then. It draws
  8 uA from VCG while RD is high (I(VCG) 7.96 uA in current_fast at tt).
* With those three, pbias was still 45 to 50 mV low 36 ns after RD at ss_cold,
  because the approach from below is limited by the replica's few nA. The
  sequencer then started a read only at a rising edge after RD had been high
  at a falling edge, so that B fell at least one clock period after RD rose
  (73.75 ns in fast mode, 295 ns in low-power mode). At 73 ns pbias was 35 mV
  low and the first fast read tripped at 174 mV.
* The low-power tap was raised from 267 to 277 mV to widen the gap, with N4l
  lengthened from 12 to 16 um so that its current stays near the old one.
* At the cold corners the fast replica carries about a fifth of the
  low-power replica's current, so pbias must rise about 45 mV at a change to
  fast mode and could not in the 29 ns from MS to B (41 mV short at ss_cold).
  A MOS step device (NMOS 1 um by 0.5 um, gate on pbias, source and drain on the
  fast enable) moved pbias by its gate charge when the enable switched.

With all of these (commit e7ec416, trip_first without mismatch, schematic) the
first reads' trips lay 102 mV apart at ss_cold and 122 mV at sf_cold, and the
reads after a mode change 139 mV and 172 mV.

The drawn core missed twice. With its extraction the first reads' trips lay
90 mV apart at ss_cold (trip_first without mismatch, commit a15dc2e), with pbias
47 mV low when B fell. The extraction puts about 30 fF of wire on pbias
(7.8 fF to VCC, 5.3 fF to ground, 2.8 fF to the fast tap and 2.7 fF to BN,
among others) against the 6 fF that the schematic estimated. And the CI run of
commit 814070f gave the first fast read after a change to fast 72.8 mV at the
3-sigma low end at sf_cold, below 80 mV: the step device's charge follows
VCC, the step that pbias needs does not, and at 1.32 V pbias overshot by 45 mV,
which no current at -25 C takes back in 29 ns.

Both were fixed by time rather than charge. pbias settles from below by the
replica's diode, whose excess current falls exponentially with the error,
so the error shrinks by about nVt ln 2 (some 20 mV) each time the wait
doubles, whatever the starting level. The step device was removed, and the
sequencer now starts a read only at a rising edge that follows two falling
edges with RD high, and the edge that takes a new mode drops its read and
restarts that count. B falls at least two clock periods after RD rises
(147 ns in fast mode) and about 176 ns after MS changes to fast. The
trip_first bench without mismatch, extracted core after the change, gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - pbias error, first fast read
     - First reads' gap
     - pbias error, first read after a change to fast
     - Gap after a change
   * - ss_cold
     - -25 mV
     - 111 mV
     - -16 mV
     - 121 mV
   * - sf_cold
     - -8 mV
     - 128 mV
     - -4 mV
     - 132 mV
   * - tt, ff_hot, fs_hot
     - 0 mV
     - 136 to 138 mV
     - 0 mV
     - 136 to 138 mV

Waits of three and four periods were simulated at ss_cold on the previous
drawing, with the step device's terminals tied to ground and B moved in the
same bench: the first reads' gap was 109, 118 and 124 mV for two, three and
four periods. Two periods
keep the first byte after RD within 3 periods of the clock, and the gap keeps
11 mV of margin. The reviewer's findings on this change are rows D1 to D12 of
the design review.

Tried and dropped, each at ss_cold in the same deck:

* A cascode between the replica's N4 drains and pbias. pbias's small-signal
  capacitance fell from 27 to 16 fF, but the first read did not improve,
  because the cascode's source moves by hundreds of mV while the taps settle.
* Six, eight or twelve replica units. The taps carry more N4 gate and settle
  later, and the first read gained nothing.
* N4f of 6 um. pbias's error at 36 ns fell from 45 to 29 mV, but current_fast
  rose from 10.16 to 12.32 uA at tt (908 fC a read), over its limit.
* N4l 0.15 um wide, with P3 of 0.35/0.5 um. The low-power trip's sigma rose
  to 15.5 mV at ff_hot,
  over the 13.3 mV that the spread row allows.
* P3 of 0.35/0.5 um. The low-power sigma reached 13.06 mV at ff_hot.
* Each disabled foot tied to its own tap instead of VCC. The disabled fast N4
  then has no gate drive but still leaks at ff_hot, and the low-power trip
  rose to 305 mV there.
* The divider cut at its top, so that the taps rise from ground. pbias still
  settled from below, 55 mV low at 36 ns.

An earlier repair that cut the divider at its top with an 8 um PMOS whose well
sits on VCG met every row but trip_first_gap (61 mV), and made every
whole-circuit transient about nine times slower (64,000 Newton iterations in
the first 400 ns of the read bench at tt against 7,000). It was withdrawn.

Whole-circuit run cost
----------------------

As first landed, the read bench took 842 s at tt and the checkerboard could
not finish. A profile showed the cost in the clock edges (about 100
timepoints each, mostly the sequencer's load line), in a 0.2 ns step cap that
also covered the idle spans, and in the Sparse solver. The fixes were the
sequencer change above, KLU (0.76 of the time, three to five times faster
operating points), a 2 ns step cap, the address inputs moved next to the
falling clock edge where the phase lines switch anyway, and the checkerboard
split into six runs. The simulation cost page keeps the figures.

Low-power read charge
---------------------

current_lp read 3.21 uA (947 fC a read) at tt against 3 uA on the first
landing. A copy of the whole circuit with a 0 V source in the supply of each
block, run over four low-power reads at tt (schematic, first landing), split a
read's charge into the controller 380 fC (212 fC of it the bit lines, which
the source-line driver charges through the cells), the latches 287 fC, the
sensing inverters 203 fC, the trip reference 51 fC and the row drivers 20 fC.
The same split in fast mode gave the latches 162 fC. The difference was
the latch's clocked input inverter, which conducted from VCC to ground for
about 15 ns of every slow fall of SO in low-power mode.

Three attempts were made, each measured at tt:

* The latch takes SO on a static inverter whose pull-down sits on a diode, so
  that it stops conducting before SO reaches mid-rail, and then a plain
  inverter and a pass-gate latch (next note). With the drawn core this took
  current_lp from 3.86 to 3.26 uA (961 fC a read, extracted core, commit
  a15dc2e). It costs about 12 fC a read in fast mode.
* The trip reference's changes for the first read raised the low-power tap by
  10 mV, which would raise the low-power replica's current by 1.43 times, and
  N4l was lengthened from 12 to 16 um to take most of it back. On the
  schematic current_lp went from 3.21 to 3.31 uA (977 fC a read), so the
  higher tap costs about 30 fC a read.
* The drawn core's first cut added about 375 fC of wiring charge to every
  read. The redraw that folds the controller over the middle of the sensing
  row brought that to about 120 fC in fast mode and 160 fC in low-power mode
  (current_fast 10.16 against 11.80 uA and current_lp 3.31 against 3.86 uA,
  schematic against extracted, old latch; drawn core page).

After those three, current_lp read 3.23 uA (952 fC a read) at tt with the
extracted core (commit 454605b). A copy of the whole circuit with a 0 V source
in each block's supply no longer reached an operating point (gmin and source
stepping failed at a stack node of the controller), so the fourth split left
the circuit as it was: the same deck saved the channel current (PSP's ids) of
every device with its drain or source on VCC and integrated it over the ten
measured reads. Channel charge counts a device's own current and not the
displacement current of its junctions, so the parts add to 1,063 fC against
the 952 fC that VCC gave. A read's share, in fC:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Devices
     - Charge a read
   * - Source-line drivers P1 (the bit lines and sense nodes, 251 fC of it
       through the cells)
     - 278
   * - Reset PMOS P6 of the eight inverters
     - 173
   * - Latches (DOUT drivers 129, second inverters 73, the rest 47)
     - 249
   * - Controller logic (bn 37, fenl 23, len and lenb 38, csel and cselb 32,
       the phase complements 32, the rest 50)
     - 212
   * - Inverters' P2 (static current after a '1' trips, and mid)
     - 69
   * - Trip reference (replica's static current and its logic)
     - 54
   * - Row drivers
     - 27

Waveforms of one inverter over a low-power read showed where P6's share came
from. As B rose, the footer N5l turned off within a few hundred picoseconds,
while the clamp took the sense node from 0.43 V to ground over about 3 ns.
N4l's gate then pulled its floating foot to -0.40 V, N4l conducted from SO
into the foot, and P6 refilled it for the rest of the cycle: 1.3 uA at first,
still 9 nA 140 ns later. A gate-charge deck at tt gave N4l (0.3 by 16 um)
10 fC at 0.43 V on its gate, and N4f (3 by 1 um) 2.9 fC.

The fourth attempt was measured at tt on the extracted core, with ``signoff
sim`` on working trees of commit de9eba8 that held each step:

* The footers follow RD and the mode and stay on through B. With the enable of
  each mode taken from the trip reference, which already forms RD and MS for
  its replica, the controller loses its footer logic (14 devices) and fenl no
  longer switches. Footers that followed MS alone gave 3.03 uA, but
  standby_leakage rose to 412 nA at ff_hot, because the eight pull-downs leak
  with RD low; that is why the footers once followed B (design review, plan
  row 3). Holding them through RD keeps standby at about 90 nA.
* P6 went from 0.3 to 0.15 um, the minimum, because it only holds SO high
  while B is high. That saved 2 fC a read in low-power mode and 0.13 uA in
  fast mode.
* N4l went from 0.3 by 16 um to 0.24 by 12.8 um in the inverters and the
  replica, the same W/L and 64% of the gate, so that each read charges about
  3.5 fC less on every sense node. The low-power sigma rose from 9.3 to 9.7 mV
  at ff_hot (30 samples), against 13.3 mV.

Tried and dropped in this attempt: N4f of 1.5 by 0.5 um (W/L of 3 on a quarter
of the gate). It gave 2.86 uA and current_fast 10.06 uA, but at L of 0.5 um
the device carries about a fifth of the current of the 3 by 1 um one at the
fast tap (1.37 against 0.25 nA at ss_cold in a DC deck), pbias was 60 mV from
settled at the first fast read, and trip_first_gap fell to 75 mV at ss_cold.

With the three steps together, current_lp read 2.92 uA at tt (861 fC a read,
of it 219 fC through the bit lines) and current_fast 11.26 uA (830 fC).
standby_leakage gave 87.2 nA at ff_hot and access_fast 7.97 ns at ss_cold.
The trip rows held at the five corners with 30 samples (low-power high end
313.9 mV at ff_hot, gap at least 115.0 mV), and so did the first-read rows at
ss_cold and sf_cold (first-read gap 110.1 mV at ss_cold). The change went to a
reviewer, whose findings are rows E1 to E6 of the design review.

pbias during the read
---------------------

The trip rows once measured the trip with pbias at rest, and the first-read
rows with pbias as B began to fall. The trip_sense bench reads the trip in
force: it follows pbias from B falling until the byte's first output falls
through mid-rail, in a read after a pause with RD high and in the read one
period later, in both modes, and reads the trip at the highest and at the
lowest pbias of that window from probe inverters. On the drawn core as first
landed (commit 0bc6d2e, whose core is that of commit 165e21b, nominal at each
corner) pbias rose 34 to 67 mV in
fast mode and 52 to 73 mV in low-power mode. With 30 samples the fast trip
in force fell to 57.3 mV at sf_cold, 65.1 mV at ss_cold and 78.5 mV at tt
(3-sigma low end), and the two settings came within -10.8 to 54.5 mV of each
other.

Two causes were found. The first was the drawing: BN coupled 2.6 fF into
pbias and the taps took 3.2 and 2.6 fF from the lines of a read. The core is
now drawn by a script that states the layout, with pbias and both taps in a
VCC-shielded stripe (drawn core page), and pbias's coupling to the lines of a
read fell from 4.12 to 0.76 fF. The second cause is the inverter itself. At
rest SO and P3's source both sit at VCC, so P3 is at zero drain voltage in
its linear region and its whole channel couples SO to pbias. When the sense
node rises, the gate-drain capacitance of N4f and N4l pushes SO above VCC,
and P3 then inverts further from the SO side. A deck of one inverter at
sf_cold with pbias held by a source and SN ramped from 0 to 0.33 V in 2 ns
gave SO 191 mV over VCC, 118 mV with N4f's gate grounded and 93 mV with
N4l's gate grounded. With the shielded stripe alone pbias still moved 16 to
23 mV, and the low-power trip, which moves 1.8 to 2.2 mV per mV of pbias,
fell by up to 50 mV, so the settings stood 78 to 108 mV apart without
mismatch (trip_sense without samples, commit b457a55).

Attempts, each with trip_sense and trip_first without samples at the five
corners on the extracted core unless stated:

* P3 of 0.2 by 2 um in place of 0.5 by 0.7 um, for the low-power mismatch
  (next note). It raised the coupling, since a long P3 holds more inversion
  charge: pbias moved 21 to 38 mV, and with the extra wire of the stripe the
  first read's gap fell to 88.6 mV at ss_cold (commit 8b62b52).
* A capacitor from pbias to VCC, as an ideal element in the bench, on
  commit 8b62b52. With
  100 fF pbias moved 10 to 20 mV and with 200 fF 6 to 14 mV, and the gaps
  reached 116 to 129 mV. But pbias settles from below on the fast replica's
  few nA, and the first read's gap at ss_cold fell to 84 mV (100 fF) and
  74 mV (200 fF) with P3 at 0.5 by 0.7 um (commit b457a55), and with the new
  P3 and 200 fF to 83 and 94 mV even with three and five more clock periods
  of wait.
* Each replica unit's N4f as four devices with the fast tap lowered by
  nVt ln 4 (schematic with 35 fF standing in for the wire). Each P3r then
  still carries one unit's current, so pbias settled no faster, and the fast
  trip drifted 20 mV over the corners. Dropped.
* The fast footer above N4f, so that SN no longer reaches SO through the
  disabled branch (schematic). The low-power rise fell only from 74 to
  66 mV, because N4l's own coupling remains. Dropped.
* Twelve fast-only replica units beside the four full ones and a PMOS of
  2 by 4 um from pbias to VCC. The fast replica carries four times its
  current, so pbias settles after RD rises as before while the capacitor and
  the stripe's 100 fF to VCC hold it in the read. This is the design now,
  with the fast tap 6 mV lower for the gaps (next note).

The fast-only units carry no low-power branch, take their supply from the
replica's head and their foot pull-ups from the same RD-gated supply as the
full units, so standby is unchanged (90.7 nA at ff_hot, ``signoff sim
signoff/ameread.toml standby --corner ff_hot`` on commit af3ae1f). A
capacitor of 4 by 4 um held pbias better but left the read after a change to
low-power mode 100.0 mV from its fast read at ss_cold, because at that corner
pbias must fall to the low-power level and the capacitor slows it.

Low-power trip's high end
-------------------------

With 30 samples the low-power trip's 3-sigma high end stood at 313.9 mV
(trip_lp), 313.5 mV (trip_change_lp) and 309.3 mV (trip_first_lp) at ff_hot
against 320 mV, with a sigma twice the fast trip's. Each device's mismatch
parameters were moved by one sigma in turn in the trip bench (schematic,
commit 165e21b) and the effects added in quadrature:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Contributor
     - Low-power sigma, ff_hot
     - Low-power sigma, tt
   * - Total
     - 9.99 mV
     - 8.48 mV
   * - Inverter's P3
     - 8.37 mV
     - 6.94 mV
   * - Replica's P3, four units
     - 4.14 mV
     - 3.45 mV
   * - Inverter's N4l
     - 2.50 mV
     - 2.38 mV
   * - Divider resistors, top, middle, bottom
     - 1.45, 1.15, 1.14 mV
     - 1.47, 1.15, 1.13 mV
   * - Replica's N4l
     - 1.28 mV
     - 1.20 mV

In low-power mode one millivolt of P3's threshold moves the trip by 2.2 mV at
ff_hot, because N4l at the low-power tap has far less transconductance per
unit current than P3. A narrower and longer P3 works in stronger inversion,
where its threshold moves its current less. Of the sizes tried at the same
or slightly more gate area, 0.2 by 2 um gave the lowest sigma (6.47 mV at
ff_hot against 9.94 mV) for the least loss in the first read, and P3 and P3r
now have that size. A larger gate cut the sigma further (5.82 mV at 1 by
1.4 um) but slowed pbias at the first read (gap 103 mV on the schematic).

The fast tap was then lowered by 6 mV (r_bot 11.0 um and r_mid 12.3 um in
place of 11.5 and 11.8 um), which leaves the low-power tap where it was and
widens every gap between the settings.

pbias's largest rise and fall from rest, from B falling until the byte's
first output falls through mid-rail, in mV, from ``signoff sim
signoff/ameread.toml trip_sense --corner NAME --samples 0`` with the core
extracted, on commit 0bc6d2e (the core as first landed, before) and on
commit 1824f0a (after):

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Fast, before
     - Fast, after
     - Low-power, before
     - Low-power, after
   * - tt
     - +50.3 / -0.9
     - +4.0 / -3.4
     - +62.1 / -3.1
     - +9.9 / -2.9
   * - ss_cold
     - +55.8 / -2.6
     - +3.9 / -0.8
     - +60.7 / -2.2
     - +7.5 / -1.4
   * - ff_hot
     - +41.0 / -17.6
     - +1.9 / -11.4
     - +59.6 / -3.9
     - +12.1 / -4.3
   * - sf_cold
     - +66.6 / -4.3
     - +5.0 / -1.3
     - +73.4 / -0.1
     - +9.5 / -2.1
   * - fs_hot
     - +34.5 / -13.2
     - +2.1 / -8.5
     - +52.0 / -3.6
     - +10.4 / -3.9

Each entry is the larger of the settled read and the read one period later.
The fall at the hot corners is the outputs' own swing through the P3 gates
as they approach mid-rail in fast mode. With 30 samples on commit 1824f0a
every trip_sense row is met at the five corners: the fast trip in force
lies within 116.2 to 151.9 mV and the low-power trip within 237.9 to
299.8 mV at their 3-sigma ends, and the settings stand at least 105.1 mV
apart (ff_hot).

Once the first output has fallen, the outputs keep pulling pbias down until
A rises, which raises the trip of any bit still deciding. In the settled
low-power read the bench follows pbias to A rising and reads the trip at its
lowest, then compares it with the final level of the latest sense node.
Without mismatch that trip is 278.7 to 281.0 mV over the five corners, the
last output falls 32.9 to 58.4 ns after A falls, and the latest sense node
ends 148.0 to 165.0 mV above the trip (ss_cold the least). Over the 30
samples at each corner the smallest margin is 108.6 mV and every output has
fallen before A rises. On the core as first landed the margin fell to
84.8 mV, and at ss_cold one sample still had an output above mid-rail when A
rose.

``make trip-mismatch`` runs the trip bench with 200 samples at ff_hot and
fs_hot, outside CI. On commit 1824f0a, with the core extracted, every row it
judges is met:

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Figure, 200 samples
     - ff_hot
     - fs_hot
   * - Fast trip, 3-sigma ends
     - 123.1 to 140.8 mV
     - 119.5 to 137.7 mV
   * - Low-power trip, 3-sigma ends
     - 252.6 to 294.0 mV
     - 253.8 to 296.4 mV
   * - Low-power trip, highest sample
     - 294.4 mV
     - 297.1 mV
   * - Gap, 3-sigma low end
     - 122.4 mV
     - 127.4 mV
   * - Sigma, fast and low-power
     - 2.96 and 6.89 mV
     - 3.04 and 7.10 mV

The low-power high end keeps 23.6 mV to the specification's 320 mV at
fs_hot and 26.0 mV at ff_hot, where the 30 samples of the landed design left
6.1 mV.
