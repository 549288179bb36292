# durabandgap

durabandgap is a 550 mV voltage reference hard block for IHP SG13G2. It runs
from a 1.08 to 1.32 V core supply over -40 to 125 C, drives 2 pF and feeds a
chip's supply monitors and converters. Two current-mode bandgap cores with
npn13G2 junctions at 1:8 bias their junctions with currents of different
temperature order, so both cores' output currents bow alike but by different
amounts. A cascoded PMOS mirror takes a ratioed difference of the two currents,
in which the bows cancel, into an rppd output resistor. The technique follows
Ker, Chen and Chu, "New curvature-compensation technique for CMOS bandgap
reference with sub-1-V operation", IEEE Transactions on Circuits and Systems
II, 2006.

```
 VDD
  |
  +-- core A mirror, gate GA --+-- A1: Q1A x32 || R1A || 36 leak dummies
  |      ^                     +-- A2: R1A || (R0A + Q2A x256)
  |      |                     +-- I_inj: 3 units into each of core B's junction nodes
  |   dbg_amp A (A2 - A1)      +-- a copy: sources 2 I_A -------------+
  |   dbg_startup A                                                   |
  |                                                                   v
  +-- core B mirror, gate GB --+-- B1: Q1B x32 || R1B || 36 leak dummies   VREF -- R_out -- VSS
  |      ^                     +-- B2: R1B || (R0B + Q2B x256)        ^   || MLO leak dummy
  |      |                     +-- b copy: 5/4 I_B -> stacked --------+
  |   dbg_amp B (B2 - B1)          cascode NMOS sink, which sinks from VREF
  |   dbg_startup B
  |
  +-- dbg_bias: CASP (follows VDD), CASN and the amplifier biases IBA, IBB, all from I_A
  |
  +-- dbg_ready: windows on A1/A2 and B1/B2, supply trip and core-current check from GB,
                 dip detector -> release timer -> hold switch (VREF to VSS) -> ready timer -> READY
```

Core A is a plain Banba core. Core B takes three units of core A's current into
both of its junction nodes, so its junctions carry mostly a flat current. The
output sources 2 I_A and sinks 5/4 I_B through R_out, and b/a = 5/8 cancels the
two cores' bows. The NMOS sink's input is stacked like its output, so both of
its drains sit at one voltage, and MLO's junctions give VREF the leakage that
A2's branch has at 125 C, so both copies keep their ratio over temperature and
the cancellation reaches VREF. dbg_ready holds VREF at VSS through a
thick-oxide switch until both loops hold, core B runs at its own current and
the supply is above its trip, lets VREF go after a release timer, and raises
READY a second timer later, once VREF is within 1 %. A supply dip takes READY
low within tens of nanoseconds and the hold on again. The blocks are described
in [doc/design.rst](doc/design.rst).

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| VREF | output | 550 mV, for a 2 pF load to ground |
| READY | output | high once VREF is within 1 % after power-up or a supply dip; it does not flag a fast supply rise; VDD domain, drives a CMOS input (50 fF in the benches) |

A chip should gate its supply monitors, and anything regulated from VREF, with
READY, and read READY low as "VREF not valid" rather than as a supply fault.

## Results

The figures of the table below come from one run of `signoff run
signoff/durabandgap.toml`, on 4 cores in a work tree at the commit "dbg_ready:
the supply trip's margin below 1.08 V covers its mismatch spread" (5ed512d),
which ended with `SIGNOFF PASS`, all 22 items of its spec check and
its three planted circuit faults passing. The rows simulated dbg_core extracted from its layout
by Magic and the amplifiers, start-ups, bias and dbg_ready as schematics
(signoff labels such figures "on the schematic" because not every block is
drawn). The mismatch row ran on the extracted core as well, and the model row
compares the model with the extracted core. The corners are typ (tt, 1.2 V,
27 C), slow_cold (ss, 1.08 V, -40 C, res, cap and hbt wcs) and fast_hot (ff,
1.32 V, 125 C, res, cap and hbt bcs), with supply and temperature as each row
sets them. The [datasheet](doc/datasheet.rst) is generated from the same run.

| row | limit | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| box TC, -40 to 125 C at 1.2 V | at most 25 ppm/C | 3.62 | 14.9 | 8.39 | met |
| VREF at 27 C | 533.5 to 566.5 mV | 550.7 | 554.3 | 548.7 | met |
| mismatch sigma/mean, 50 seeds | at most 3 % | 1.98 % | | | met |
| line, 1.08 to 1.32 V, -40 / 125 C | at most 3 mV | 0.32 / 0.11 | 0.40 / 0.21 | 0.21 / 0.03 | met |
| PSRR at 10 kHz, 1.08 V | at least 35 dB | 47.2 | 47.3 | 46.8 | met |
| supply current, 1.2 V, 27 C | at most 60 uA | 49.8 | | | met |
| settling after a 10 us ramp to 1.08 V | at most 50 us | 36.8 | 40.7 | 38.5 | met |
| settling after a 1 ms ramp to 1.08 V | at most 1050 us | 925 | 990 | 827 | met |
| VREF after a 10 us ramp | 528 to 572 mV | 550.7 | 553.7 | 548.5 | met |
| phase margin, loop A / loop B | at least 45 deg | 75.4 / 78.7 | 77.8 / 80.9 | 72.0 / 76.7 | met |
| model against transistors, -40 to 125 C | at most 3 mV | 0.95 | 0.92 | 0.98 | met |
| box TC at typ (stretch) | at most 12 ppm/C | 3.62 | | | met |
| noise, 10 Hz to 100 kHz (stretch) | at most 400 uVrms | 904 | 901 | 912 | missed |
| box TC at typ, bows cancelled (project's own) | at most 5 ppm/C | 3.62 | | | met |
| VREF's bow after its best line at typ (project's own) | at most 0.2 mV | 0.180 | | | met |
| VREF peak, 10 us ramp to 1.08 V (project's own) | at most 572 mV | 552.5 | 555.5 | 548.7 | met |
| VREF peak, 1 ms ramp to 1.08 V (project's own) | at most 572 mV | 552.5 | 555.2 | 549.5 | met |
| VREF peak, dip to 0.5 V for 20 us (project's own) | at most 572 mV | 552.1 | 555.4 | 549.6 | met |
| READY after a 10 us ramp, from its start (project's own) | at most 50 us | 38.4 | 43.4 | 39.2 | met |
| READY high with VREF outside 1 %, 10 us / 1 ms ramp / dip (project's own) | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | met |

The configuration `signoff/durabandgap_crossing.toml` holds the crossing of
slow MOS, slow junctions and fast rppd at 27 C, where the supply trip of the
sixth cut lay above 1.08 V, and at -40 C, where the trip lies closest to
1.08 V, with 16 fixed-seed mismatch samples there. In a run of the same commit
it ended with `SIGNOFF PASS`: VREF 557.1 and 555.7 mV and READY high 37.8 and
39.0 us after a 10 us ramp to 1.08 V at 27 and -40 C, and VREF 536.1 to
577.5 mV with READY high in every sample. The file now also holds slow MOS with
every passive fast at 125 C, where VREF stays held at 30.5 mV after a 10 us ramp
to 1.08 V because dbg_ready's check that core B runs at its own current fails
there (signoff sim of the rows on the circuit as it stands). Those rows are
listed in [signoff/pending](signoff/pending), so a run of this file ends with
`SIGNOFF OPEN`; the attempts to mend it are in the design notes, Ninth cut.

The psrr and noise benches take their operating point from a short transient
with a 10 us supply ramp, which signoff notes as ngspice's transient fallback
(doc/design.rst, Benches). Adding dbg_ready raised the supply current by
0.9 uA; dbg_ready alone draws 0.84 uA at typ and 2.2 uA at fast_hot (a
scratch run), which is listed in [signoff/pending](signoff/pending).

The drawn core alone (`signoff run signoff/dbg_core.toml` in the clean-clone
CI run of 6f96d5f; the core has not changed since)
passes DRC in the kit's KLayout deck, LVS (707 devices and 10 ports match),
extraction, its row (VREF at 27 C on the extracted core at the three corners)
and its planted layout fault. It measures 524.2 by 373.6 um (195860 um2), and
the rule script, run by `make test` on it, finds all 764 N+ areas within
13.5 um of one of 750 contacted substrate ties. The three planted circuit
faults are caught in the run of 5ed512d: the bias pair's NMOS cascode gated
from VDD by the row psrr, an amplifier load one micron too wide by the row
vref, and the ready timer's capacitor at a ninth of its area by the row
ready_valid_10us.

The curvature cancellation reaches VREF. On the schematic (core_tc design run,
1 K steps at each corner's supply), VREF bows 0.19, 0.20 and 0.18 mV after its
best line at typ, slow_cold and fast_hot (the tc bench at 1.2 V in the CI run:
0.18, 0.24 and 0.13 mV on the extracted core), against 1.50 mV for core A alone and 0.076 mV for the two cores'
difference at typ; on the fourth cut VREF bowed 0.85 mV. An extraction of the
drawn core with wire resistance moves VREF at 27 C by +0.16, +0.15 and
+0.18 mV from the capacitance-only one (design runs made before R0A's last
trim of 0.1 um; +6.9 mV on the fourth cut). Each output copy's ratio to
its branch spreads by 75, 165 and 57 ppm (a) and 106, 212 and 434 ppm (b) from
-40 to 125 C, against a target of 50 ppm; four recorded attempts did not
close it, so it is listed in [signoff/pending](signoff/pending).

The model's own figures at the three corners (fitted EG, η, rppd tc1,
amplifier offsets and a predicted mismatch spread of 2.0 %) are listed in the
datasheet, and its long records (a 1 K grid, 1000 mismatch samples, every
corner crossing, made on this cut) in [doc/design_runs.rst](doc/design_runs.rst).
Its noise figure is an estimate and reads about twice the circuit's .noise.

VREF no longer overshoots: on ramps of 1 us and 10 ms, a dip to 0.8 V, a
rest at 0.7 V for 500 us and a slow fall (design runs on the schematic) it
stays within 1.3 mV of its final value and READY is never high with VREF out of
1 % (sixth cut). The supply trip lies 2.7 to 84 mV above the supply at which
VREF is within 1 % and at least 17.8 mV below 1.08 V at every corner and
crossing at -40, -10, 27, 60 and 125 C; where it lies closest to 1.08 V its
mismatch spread is 3.3 mV sigma (trip_fall, trip_spread and supply_free design
runs, eighth cut). READY rises about 0.8 us before VREF settles on a 10 us ramp at
two crossings (sf_hot, fs_hot), and on a 1 ms ramp it glitches high at 0.84 to
0.90 V at fast MOS when cold and at fs at -10 C (seventh cut). Box TC exceeds 25 ppm/C at
three of the ten corner crossings, and PSRR at 1.08 V misses 35 dB at one of
them (32.6 dB at ss_cold_hbtwcs_resbcs), all design runs on the schematic. These
are listed, with their reasons, in [signoff/pending](signoff/pending). The
design review's findings are in [doc/design_review.rst](doc/design_review.rst),
the failures met on the way in [doc/design_notes.rst](doc/design_notes.rst),
and the runs made outside CI (the copies against their branches, each core's
bow and the fit, the extraction with wire resistance, the crossings, the noise
by device and the model's records) in [doc/design_runs.rst](doc/design_runs.rst).

## Tools

The project needs ngspice 45 with the kit's OSDI models, xschem, Magic,
KLayout with its Python module (named by `PYTHON_EXE`), netgen, Python 3 and
the sign-off command `signoff`, which judges every row of the specification at
every corner, and DRC, LVS and extraction of the drawn core. Only a run whose
last line is `SIGNOFF PASS` is signed off. The kit is read from
`$PDK_ROOT/ihp-sg13g2`.

## Use

Set up and run the main job, the temperature sweep at typ:

    make venv netlist
    make tc

Run the tests (pytest, then `signoff run` on every configuration in
`signoff/`, the rule script on the drawn core, then the open list):

    make test

Other targets are `make tc CORNER=ss VDD=1.08` (any bench at any corner, on
the extracted core), `make mc` (50 fixed-seed mismatch samples at typ, on the
schematic), `make psrr`, `make line`, `make startup`, `make stab` and
`make noise`. `make layout` draws the core into `build/layout/dbg_core.gds`,
`make lvs` and `make pex` check and extract it, and `make rules` measures the
latch-up and wide-metal spacing rules on it. `make probes` writes the core
with ammeters in its mirror devices for the copies design run. `make model` compares the model
with the extracted core at one corner, and `make model-records` runs its long
records (a 1 K temperature grid, 1000 mismatch samples and every corner
crossing) into `build/model/`. `make datasheet` rebuilds
[doc/datasheet.rst](doc/datasheet.rst) and its plots from the last
`signoff run signoff/durabandgap.toml` (`RUN=folder` takes another run), and
`make schematics` redraws the schematic pictures.

## Views

| view | source | built by |
|---|---|---|
| schematic | `xschem/dbg_core.sch`, `dbg_amp.sch`, `dbg_startup.sch`, `dbg_bias.sch`, `dbg_ready.sch` and the top `spice/durabandgap.spice`; pictures in `doc/dbg_*_schematic.png` | `make netlist` writes `build/netlist/*.spice`; `make schematics` draws the pictures |
| layout | `layout/dbg_core.tcl` (the core; the other blocks are not drawn) | `make layout` writes `build/layout/dbg_core.gds`; picture in `doc/dbg_core_layout.png` |
| extracted netlist | the drawn core | `make pex` (`signoff extract`), also made by every `signoff run` |
| model | `durabandgap/model.py` with its block decks in `bench/model/` | `make model`, `make model-records` |
| datasheet | `durabandgap/datasheet.py` | `make datasheet` writes `doc/datasheet.rst` and `doc/datasheet_*.png` |

| folder | contents |
|---|---|
| xschem/ | leaf schematics, drawn in xschem |
| layout/ | the drawn core in Magic Tcl, the EXTBlock step, the kit PCell for the leak dummies and the rule script |
| spice/ | hand-written top level |
| bench/ | ngspice testbenches, one per figure family, and the model's block decks in `bench/model/` |
| bench/design/ | design runs outside CI, with their own configurations `bench/design/design.toml` and `bench/design/dbg_core_rc.toml` (the drawn core with wire resistance) |
| durabandgap/ | measurements that `.meas` can't make (box TC, PSRR, settling, loop gain), the model and the datasheet generator |
| tests/ | pytest cases of the measurements, the model, the datasheet generator and the rule script, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| signoff/ | sign-off configurations (the whole reference, and the drawn core alone), the locked limits and the open list |
| doc/ | design description, datasheet, review table, design notes, design runs, and the pictures with their generators |
