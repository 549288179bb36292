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

All figures below come from one run of `signoff run signoff/durabandgap.toml`
on the schematic netlists (no layout is drawn yet), at the corners typ (tt,
1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, res, cap and hbt wcs) and fast_hot
(ff, 1.32 V, 125 C, res, cap and hbt bcs), with supply and temperature as each
row sets them. It ran inside `.ci/run` on a clean clone, which took 198 s in
all on 8 cores.

| row | limit | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| box TC, -40 to 125 C at 1.2 V | at most 25 ppm/C | 23.0 | 45.0 | 25.4 | missed at two corners |
| VREF at 27 C | 533.5 to 566.5 mV | 551.8 | 555.1 | 550.4 | met |
| mismatch sigma/mean, 50 seeds | at most 3 % | 3.99 % | | | missed |
| line, 1.08 to 1.32 V, -40 / 125 C | at most 3 mV | 0.28 / 0.14 | 2.65 / 0.25 | 0.16 / 0.04 | met |
| PSRR at 10 kHz, 1.08 V | at least 35 dB | 12.7 | 10.7 | 12.5 | missed |
| supply current, 1.2 V, 27 C | at most 60 uA | 39.1 | | | met |
| settling after a 10 us ramp | at most 50 us | 152 | 180 | 120 | missed |
| settling after a 1 ms ramp | at most 1050 us | 1012 | 1099 | 1012 | missed at slow_cold |
| VREF after a 10 us ramp | 528 to 572 mV | 551.8 | 550.1 | 549.9 | met |
| phase margin, loop A / loop B | at least 45 deg | 52.4 / 52.2 | 51.5 / 50.7 | 54.9 / 55.7 | met |
| model against transistors | at most 3 mV | | | | model not built |
| box TC at typ (stretch) | at most 12 ppm/C | 23.0 | | | missed |
| noise, 10 Hz to 100 kHz (stretch) | at most 400 uVrms | 2094 | 1567 | 2704 | missed |

Every open row and part is listed, with its reason, in
[signoff/pending](signoff/pending). The design review's findings are in
[doc/design_review.rst](doc/design_review.rst), the failures met on the way
in [doc/design_notes.rst](doc/design_notes.rst), and the runs made outside CI
(corner crossings, a skewed start-up, core B held off, headroom, each core's
bow) in [doc/design_runs.rst](doc/design_runs.rst).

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
latch-up and wide-metal spacing rules on it. `make model datasheet` stop with a
line that says what is not built yet.

| folder | contents |
|---|---|
| xschem/ | leaf schematics, typed out by `xschem/draw.py` from the device tables in `xschem/src/` |
| layout/ | the drawn core in Magic Tcl, the EXTBlock step, the kit PCell for the leak dummies and the rule script |
| spice/ | hand-written top level |
| bench/ | ngspice testbenches, one per figure family |
| bench/design/ | design runs outside CI, with their own configuration `bench/design/design.toml` |
| durabandgap/ | measurements that `.meas` can't make (box TC, PSRR, settling, loop gain) |
| tests/ | pytest cases of the measurements and the rule script, with their decks in `tests/cases/` and the planted faults in `tests/faults/` |
| signoff/ | sign-off configurations (the whole reference, and the drawn core alone), the locked limits and the open list |
| doc/ | design description, review table, design notes, design runs, and the layout picture with its generator |
