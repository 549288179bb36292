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
  |      ^                     +-- B2: R1B || (R0B + Q2B x256)        ^
  |      |                     +-- b copy: 5/4 I_B -> NMOS sink, -----+
  |   dbg_amp B (B2 - B1)                     which sinks from VREF
  |   dbg_startup B
  |
  +-- dbg_bias: CASP (follows VDD), CASN and the amplifier biases IBA, IBB, all from I_A
```

Core A is a plain Banba core. Core B takes three units of core A's current into
both of its junction nodes, so its junctions carry mostly a flat current. The
output sources 2 I_A and sinks 5/4 I_B through R_out, and b/a = 5/8 cancels the
two cores' bows. The blocks are described in [doc/design.rst](doc/design.rst).

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| VREF | output | 550 mV, for a 2 pF load to ground |

## Results

All figures below come from one run of `.ci/run` on a clean clone of the
commit "Fourth cut: second stage at 30/5 um and R0A at 166.8 um; ..."
(c81c4f5), with an empty HOME, which took 989 s on 8 cores and ended with
`SIGNOFF PASS` for the drawn core and for the whole reference. Its
`signoff run signoff/durabandgap.toml` simulated dbg_core extracted from its
layout by Magic and the amplifiers, start-ups and bias as schematics (signoff
labels such figures "on the schematic" because not every block is drawn). The
mismatch row ran on the extracted core as well, and the model row compares the
model with the extracted core. The corners are typ (tt, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C, res, cap and hbt wcs) and fast_hot (ff, 1.32 V,
125 C, res, cap and hbt bcs), with supply and temperature as each row sets
them. The [datasheet](doc/datasheet.rst) is generated from the same run.

| row | limit | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| box TC, -40 to 125 C at 1.2 V | at most 25 ppm/C | 10.1 | 16.7 | 18.2 | met |
| VREF at 27 C | 533.5 to 566.5 mV | 551.2 | 554.3 | 549.5 | met |
| mismatch sigma/mean, 50 seeds | at most 3 % | 2.09 % | | | met |
| line, 1.08 to 1.32 V, -40 / 125 C | at most 3 mV | 0.25 / 0.17 | 0.31 / 0.26 | 0.15 / 0.10 | met |
| PSRR at 10 kHz, 1.08 V | at least 35 dB | 50.9 | 48.7 | 49.8 | met |
| supply current, 1.2 V, 27 C | at most 60 uA | 48.9 | | | met |
| settling after a 10 us ramp to 1.08 V | at most 50 us | 30.5 | 34.8 | 39.1 | met |
| settling after a 1 ms ramp to 1.08 V | at most 1050 us | 884 | 960 | 783 | met |
| VREF after a 10 us ramp | 528 to 572 mV | 551.2 | 553.3 | 547.9 | met |
| phase margin, loop A / loop B | at least 45 deg | 76.0 / 79.3 | 78.4 / 81.5 | 72.7 / 77.2 | met |
| model against transistors, -40 to 125 C | at most 3 mV | 0.36 | 0.38 | 0.31 | met |
| box TC at typ (stretch) | at most 12 ppm/C | 10.1 | | | met |
| noise, 10 Hz to 100 kHz (stretch) | at most 400 uVrms | 921 | 935 | 928 | missed |

The drawn core alone (`signoff run signoff/dbg_core.toml`, same CI run)
passes DRC in the kit's KLayout deck, LVS (703 devices and 11 ports match),
extraction, its row (VREF at 27 C on the extracted core at the three corners)
and its planted layout fault. It measures 538 by 372 um (200050 um2). The two
planted circuit faults are caught in the same run: the bias pair's NMOS
cascode gated from VDD by the row psrr, and an amplifier load one micron too
wide by the row vref (594.1 mV at typ in a design run).

The model's own figures at the three corners (fitted EG 1.062 V, η 2.29,
rppd tc1 168 ppm/K, amplifier offsets 0.08 to 0.19 mV, a predicted mismatch
spread of 2.0 %) are listed in the datasheet, and its long records (a 1 K
grid, 1000 mismatch samples, every corner crossing, made on the fourth cut)
in [doc/design_runs.rst](doc/design_runs.rst). Its noise figure is
an estimate and reads about twice the circuit's .noise.

VREF peaks at 572, 639 and 787 mV during a 10 us ramp (typ, slow_cold,
fast_hot, same run) against the project's own limit of 600 mV, and box TC
exceeds 25 ppm/C at three of the ten corner crossings (design runs on the
schematic); both are listed, with their reasons, in
[signoff/pending](signoff/pending). Ten start-up attempts are recorded. The
design review's findings are in [doc/design_review.rst](doc/design_review.rst),
the failures met on the way in [doc/design_notes.rst](doc/design_notes.rst),
and the runs made outside CI (each core's bow and the fit, the crossings, the
noise by device, the model's records and the first cut's runs) in
[doc/design_runs.rst](doc/design_runs.rst).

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
`signoff/`, then the open list):

    make test

Other targets are `make tc CORNER=ss VDD=1.08` (any bench at any corner, on
the extracted core), `make mc` (50 fixed-seed mismatch samples at typ, on the
schematic), `make psrr`, `make line`, `make startup`, `make stab` and
`make noise`. `make layout` draws the core into `build/layout/dbg_core.gds`,
`make lvs` and `make pex` check and extract it, and `make rules` measures the
latch-up and wide-metal spacing rules on it. `make model` compares the model
with the extracted core at one corner, and `make model-records` runs its long
records (a 1 K temperature grid, 1000 mismatch samples and every corner
crossing) into `build/model/`. `make datasheet` rebuilds
[doc/datasheet.rst](doc/datasheet.rst) and its plots from the last
`signoff run signoff/durabandgap.toml` (`RUN=folder` takes another run), and
`make schematics` redraws the schematic pictures.

## Views

| view | source | built by |
|---|---|---|
| schematic | `xschem/dbg_core.sch`, `dbg_amp.sch`, `dbg_startup.sch`, `dbg_bias.sch` and the top `spice/durabandgap.spice`; pictures in `doc/dbg_*_schematic.png` | `make netlist` writes `build/netlist/*.spice`; `make schematics` draws the pictures |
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
| bench/design/ | design runs outside CI, with their own configuration `bench/design/design.toml` |
| durabandgap/ | measurements that `.meas` can't make (box TC, PSRR, settling, loop gain), the model and the datasheet generator |
| tests/ | pytest cases of the measurements, the model, the datasheet generator and the rule script, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| signoff/ | sign-off configurations (the whole reference, and the drawn core alone), the locked limits and the open list |
| doc/ | design description, datasheet, review table, design notes, design runs, and the pictures with their generators |
