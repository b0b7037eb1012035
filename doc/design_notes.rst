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
minutes. The latch's floating keeper nodes remain the suspect, and a latch
without them is a candidate when the core is next changed.

Trip reference at the first read
--------------------------------

The first read after RD rises, and the first after a mode change, senses
with PB away from its level, and the original ramp bench could not show it:
at a bit line's slope the output's delay puts the crossing 100 mV or more
past the trip, where N4's current alone decides. The trip_first bench now
reads each case's trip from probe inverters biased at the PB that the core
had as B fell, at the sequencer's timing (36 ns from RD to B in fast mode,
29 ns from MS to B on a change to fast, 141 ns in low-power mode). On the
landed trip reference every window row is met at every corner, but the first
fast read at ss_cold trips at up to 274 mV, so the first reads' trips lie
only 13 mV apart there, and the reads after a mode change 79 mV.

Two causes were found. The tap divider is cut at its foot, so the taps rest
at VCG in standby and, after RD rises, fall slowly (still 27 to 42 mV high
when A falls at ss_cold) while driving the replica's N4s hard. And at the cold
corners the two modes' PB levels lie about 40 mV apart while the replica runs
on a few nA, a time constant of about 220 ns.

A repair was tried and withdrawn. It cut the divider at its top with an 8 um
PMOS whose well sits on VCG, stepped PB at each mode change with a gate
capacitor from the fast enable, and put the replica's P2 copies on RD's
complement. In the trip_first bench it met every row but trip_first_gap at
ss_cold (61 mV). In the whole circuit it made every transient about nine times
slower: the first 400 ns of the read bench at tt took 64,000 Newton
iterations against 7,000, the read bench 1,258 s of CPU, and a low-power read
at 0.9 V and 0 C several minutes. With the top switch held on the iterations
fell back to 7,200, so the switch on VCG is the cause, and an NMOS switch in
its place was still twice as slow. Capacitive presets on the RD edge fixed
ss_cold but broke sf_cold and fs_hot. The gap rows stay on the pending list
until a reference that settles within the window and simulates at normal cost
is found.

Sequencer load line
-------------------

The sequencer loaded its outputs from a line of 20 delay cells after each
rising clock edge, so that the load followed A and the drained slow line.
The line rippled for 7.3 ns at every edge, 160 transistors that took half of
the timepoints of a read. The outputs now load when the fast and slow lines
have both drained. With no read in the previous cycle both lines are already
empty, and the load would race the capture flops at the same clock edge, so
two delay cells hold the load back by about 0.8 ns. The slow line runs only in
low-power mode.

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

current_lp reads 3.21 uA (947 fC a read) at tt against 3 uA in the CI run. The charge has
not yet been broken down by block. The likely share is the static current of
the inverters and the replica, which flows through the whole 147 ns sense half
while a '1' is held. This row stays on the pending list.
