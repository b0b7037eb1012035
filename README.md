# ameread

ameread is the byte-wide EEPROM read path of a 13.56 MHz RFID tag IC in IHP SG13G2, on sg13_lv devices at 1.08 to 1.32 V and -25 to 85 C. It senses voltage by bidirectional conduction, as in "New design of sense amplifier for EEPROM memory" (Section "Voltage sense amplifiers"). A read drives the selected byte's source line to Vcc, an erased cell conducts backwards and charges its bit line toward min(Vcc - Vtms, VCG - Vtmc), and a programmed cell leaves its bit line at ground. A stacked inverter with a set trip point decides each bit and a static latch holds it, so there is no reference current and no floating sense node. The trip point is referenced to taps of VCG through a replica of the inverter, so the device threshold and the supply cancel to first order.

The fast mode reads a byte at every cycle of a 13.56 MHz clock and the low-power mode at 3.39 MHz, with a higher trip point and a narrower pull-down. MODE high selects the fast mode and MODE low the low-power mode. DOUT returns to '0' when A falls, shortly after the falling clock edge, and holds the byte from the access time until A next falls, so it is sampled at the rising clock edge that ends the read. While RD is high a read starts at every rising clock edge once RD has been high at two falling edges, so B falls two to three periods after RD rises, which the trip reference needs to settle. The edge that takes a new mode and the next one start no read, and DOUT holds the last byte meanwhile. A fall of RD ends a read at once, without a clock edge. doc/read_cycle.rst gives the cycle, the start rules and the order of its events.

```
 CLK RD RST_N ROW[3:0] COL MODE
        |
  ameread_seq (VDDD) --A,B,C--+--> ameread_ctrl --SL0,SL1--> array
        |                     |        \--N3 clamps--> BL[15:0]
        |                     +--> ameread_tref --pbias--> P3 of every inverter
        +--PA[3:0],PB[3:0]--> ameread_wldrv x16 --WL,CG--> array
        +--CS,MS
 BL[15:0] --> ameread_mux x8 --SN[7:0]--> ameread_sense x8 --SO[7:0]--> ameread_latch x8 --> DOUT[7:0]
```

| Cell | Function |
|---|---|
| ameread_ctrl | Phase buffers, the source-line driver P1 and clamp N2 of each byte, and one bit-line clamp N3 on each of the 16 bit lines |
| ameread_mux | Transmission gate from bit line 2i or 2i+1 to sense node SN[i] |
| ameread_sense | P2/P3/N4/N5 sensing inverter with a fast and a low-power pull-down, and an SO reset while B is high |
| ameread_tref | VCG divider of rhigh resistors, the replica that sets pbias (the gate line of every P3) with twelve fast-only units that speed its settling, and pbias's decoupling capacitor |
| ameread_latch | Static latch, transparent while A is low, with the DOUT buffer |
| ameread_wldrv | Row decode, word-line driver and control-gate pass gate |
| ameread_seq | Sequencer in SystemVerilog on sg13g2_stdcell: address capture, row predecode, phases A, B and C |

The blocks are hand-written SPICE in cells/, the sequencer is rtl/ameread_seq.sv, and the levels ameread_core, ameread_path and ameread join them. The floating-gate cells and the 16 x 16 array are a bench model written by scripts/benchgen.tcl. ameread_core is drawn in Magic by layout/ameread_core.tcl from the kit's device generators. The script states where each device stands and the path of each wire, takes every size from the schematic, and runs pbias and the taps in a VCC-shielded stripe. Every bench simulates the core's extraction (doc/layout.rst).

## Results

The figures are from the CI run of `.ci/run` (`signoff run signoff/ameread.toml`) on a clean clone of commit f0f0347, at the corners of the specification (tt; ss_cold, ss at 1.08 V and -25 C; ff_hot, ff at 1.32 V and 85 C; sf_cold, sf at 1.32 V and -25 C; fs_hot, fs at 1.08 V and 85 C). ameread_core (the sensing inverters, the trip reference and the charge controller) is simulated from its drawn layout's capacitance extraction in every bench; the muxes, latches, row drivers and the sequencer are schematic netlists. Worst is the worst corner's figure, and the trip rows take the 3-sigma end of 30 mismatch samples.

| Row | Specification | Worst | Corner | Margin | Status |
|---|---|---|---|---|---|
| read_tt, bits of 8 fast and 4 low-power reads | at least 96 | 96 | tt | 0 | met |
| read, the same at every corner | at least 96 | 96 | all five | 0 | met |
| access_fast, DOUT valid after A falls | at most 30 ns | 6.22 ns | ss_cold | 23.8 ns | met |
| access_fast_stretch | at most 20 ns | 6.22 ns | ss_cold | 13.8 ns | met (stretch) |
| current_fast, at 13.56 MHz | at most 12 uA | 11.46 uA (845 fC a read) | tt | 0.54 uA | met |
| current_lp, at 3.39 MHz | at most 3 uA | 2.82 uA (832 fC a read) | tt | 0.18 uA | met |
| standby_leakage | at most 200 nA | 90.7 nA | ff_hot | 109 nA | met |
| checkerboard and its inverse | at least 512 | 512 | all five | 0 | met |
| trip_fast | 80 to 320 mV | 118.7 to 148.0 mV | ss_cold | 38.7 mV | met |
| trip_lp | 80 to 320 mV | 251.2 to 296.1 mV | fs_hot | 23.9 mV | met |
| trip_gap, low end | at least 100 mV | 118.8 mV | ff_hot | 18.8 mV | met |
| trip_spread_fast, sigma | at most 13.33 mV | 4.56 mV | ss_cold | 8.8 mV | met |
| trip_spread_lp, sigma | at most 13.33 mV | 7.28 mV | fs_hot | 6.1 mV | met |
| lp_low_supply, 8 low-power reads at 0.9 V, 0 and 70 C | at least 64 | 64 | tt | 0 | met (stretch) |
| model_charge, logic_bench, logic_reset, flow rows | | | | | not built |

Both current rows are measured on all-'1' bytes, with the row and column changing at every read and each DOUT loaded by a flop's D input and 10 fF of wire, on the benches' array model. In that model the select and floating-gate devices are W 0.3 um and L 0.13 um, the threshold is taken at 100 nA x W/L and Vds 0.1 V, each bit line carries 0.2 fF of wire a row, each source line 5 fF, and each word line and control gate 3.2 fF.

The project adds its own rows on the read cycle (read bench), on the first read after RD rises or the mode changes (trip_first bench) and on the trip in force while a byte is sensed (trip_sense bench, from B falling until the byte's first output falls through mid-rail):

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| read_gap_bc_a, B and C low before A falls | at least 1 ns | 1.82 ns | sf_cold | met |
| read_gap_latch_bc, latch closed before B or C rises | at least 1 ns | 1.58 ns | sf_cold | met |
| read_gap_settle, WL, CG and column select at 90% before A falls | at least 2 ns | 32.4 ns | ss_cold | met |
| read_address_hold, sequencer outputs moving while A is low | 0 | 0 | all five | met |
| trip_first_fast, first fast read after RD rises, 3-sigma ends | 80 to 320 mV | 120.6 to 188.5 mV | fs_hot, ss_cold | met |
| trip_first_lp, first low-power read after RD rises | 80 to 320 mV | 256.4 to 299.2 mV | ff_hot, ss_cold | met |
| trip_first_gap, first reads after RD rises | at least 100 mV | 109.9 mV | ss_cold | met |
| trip_change_fast, first fast read after a mode change | 80 to 320 mV | 120.6 to 165.4 mV | fs_hot, ss_cold | met |
| trip_change_lp, first low-power read after a mode change | 80 to 320 mV | 240.8 to 293.2 mV | ss_cold, fs_hot | met |
| trip_change_gap, first reads after a mode change | at least 100 mV | 105.1 mV | ss_cold | met |
| trip_sense_fast_*, fast trip in force, four rows | 80 to 320 mV | 116.2 to 151.9 mV | ss_cold, sf_cold | met |
| trip_sense_lp_*, low-power trip in force, four rows | 80 to 320 mV | 237.9 to 299.8 mV | ff_hot, fs_hot | met |
| trip_sense_gap_settled, trip_sense_gap_second | at least 100 mV | 105.1 mV | ff_hot | met |
| pbias_quiet, pbias from its rest while a byte is sensed | at most 15 mV | 12.1 mV | ff_hot | met |

ameread_core passes its own configuration (signoff/ameread_core.toml): no DRC violation, LVS match, capacitance-only extraction and its planted layout fault caught. Its area is 10,630 um2. I(VCG) stands beside I(VCC): 7.96 uA in fast mode and 7.90 uA in low-power mode at tt, most of it the trip reference's divider. In that CI run the read path's configuration ended SIGNOFF FAIL on its planted circuit fault alone: the fault of that commit changed a gate in the schematic, which the stated layout does not follow, so its runs found no pbias to probe. The fault is now a decimal slip in the divider (tests/cases/faults/divider_decimal.patch), under which trip_change_gap falls to 17.7 to 76.0 mV at the five corners. The CI run of `.ci/run` on a clean clone of commit a6ff263, on the same circuits, caught that fault, and its spec table holds the same figures as the run of f0f0347. Every unbuilt part is listed with its reason in signoff/pending. The CI run of f0f0347 took 2,380 s of wall time on 8 cores and 18,400 s of CPU. The runs of a6ff263 and 18ec20d took 4,094 s and 3,552 s (31,900 s and 27,750 s of CPU), on a machine that ran slower that day. All three are over the 30-minute aim. The longest whole-circuit run, current_lp at tt, took 603 s of one thread in the run of 18ec20d and 607 s when it was repeated alone, over the 10-minute budget. doc/simulation_cost.rst gives every bench's CPU and how both times will be cut.

The crossings configuration, run on commit df9e05a with `signoff run crossings/ameread_crossings.toml --only spec -j 6`, met all 28 of its items on the extracted core at the six crossings of the ranges. Its tightest point is the gap between the settings in force at sf_hot, 107.2 mV (doc/crossings.rst). `make trip-mismatch` (200 samples at ff_hot and fs_hot) puts the low-power trip's high end at 296.4 mV (doc/design_notes.rst).

## Running it

The project needs the IHP SG13G2 PDK under PDK_ROOT (/opt/pdk by default), ngspice 45, Yosys with its built-in slang reader, Icarus Verilog, Magic, KLayout with its Python module (found through PYTHON_EXE), Tcl 8.6 and make, and `signoff`, the sign-off command that judges every row. `bash .ci/run` sets up a fresh machine (it installs make and tcl from Debian where they are missing and checks that the other tools are on PATH) and then runs what CI runs.

    make            # builds the views, then reads 12 bytes at the typical corner and prints the rows
    make test       # what CI runs: make check, then signoff run on each configuration in signoff/
    make crossings  # outside CI: the trip, first-read, trip_sense and access benches at the crossings of the ranges
    make trip-mismatch  # outside CI: the trip bench with 200 samples at ff_hot and fs_hot

`make check` runs the sequencer's testbench in Icarus and the known-answer cases of the measurement script. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed stands in signoff/pending with its reason and best figure.

| Folder | Contents |
|---|---|
| cells/ | One subcircuit a file, with the reason for each size beside the device |
| rtl/ | The sequencer |
| benches/ | Plain ngspice decks, and in benches/lib/ the fixture, the threshold search and the measurement script |
| scripts/ | Synthesis and SPICE netlist of the sequencer, the array and stimulus generator, and the runner of the whole-circuit decks |
| layout/ | The Magic script that draws ameread_core, the rhigh mark step and the picture's renderer |
| signoff/ | The locked limits, the project's configurations (the whole read path, and the drawn core alone) and the pending list |
| crossings/ | The configuration of `make crossings`, with its own corners |
| tests/ | Known-answer cases of the measurement script and of the runner |
| doc/ | Design review, design notes, simulation cost, the crossings of the ranges and the drawn core |
