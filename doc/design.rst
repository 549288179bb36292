durabandgap design
==================

durabandgap makes 550 mV from two current-mode bandgap cores. Each core holds
its two branch nodes equal with a two-stage amplifier that drives the gates of
a cascoded PMOS mirror. Branch 1 has N1 = 32 npn13G2 instances and R1 to
ground, branch 2 has R0 in series with 8 N1 = 256 instances and R1 to ground.
The branch current is

.. math::

   I = \frac{V_{BE1}(T)}{R_1} + \frac{N_F V_T \ln 8}{R_0},
   \qquad V = R_1 I = V_{BE1}(T) + \frac{R_1}{R_0} N_F V_T \ln 8 .

Every resistor is an rppd unit of w = 1 um and l = 200 um (51.5 kOhm) or a
piece of one, so V depends on ratios of like resistors only. R1 is seven units
in both cores. R0B (177.6 um) is set in length so that core B's V has zero
slope at 42 C, the middle of the range, from the fit of
``bench/design/figures.py`` on the core_tc design run (Design runs). R0A was
set the same way (166.3 um) and then trimmed to 166.2 um in the tc bench for a
flatter VREF at typ. Each is drawn as two segments in series, and the schematic
has them so too, because the contact heads of the second segment alone tilt
VREF by about 4 ppm/C. Each V
keeps a concave bow of about 1.5 mV (core A) and 2.3 mV (core B).

Core A's junctions carry the PTAT current ΔVBE/R0A alone. Core B's junctions
also take three units of core A's current into each junction node, so they
carry mostly a flat current and core B bows more. The output sources a = 2
units of I_A into VREF and sinks b = 5/4 units of I_B from it through an NMOS
mirror, and R_out carries the difference,

.. math::

   V_{REF} = \frac{R_{out}}{R_1}\left(a V_A - b V_B\right) .

The ratio b/a = 5/8 cancels the two bows: V_A - 5/8 V_B bows 0.075 mV after
its best line at typ. Core A carries G_A = a I_A R_out /
VREF, about 2.8 times the output, so a relative error in a, I_A or R_out/R1
moves VREF by that factor. ``bench/design/core_tc.cir`` with the ``fit`` post
of ``bench/design/figures.py`` gives R0A and R0B for zero slope and the ratio
that cancels the bows from one temperature sweep (Design runs).

Junction leakage
----------------

Each npn13G2 instance leaks from its collector to the substrate, 85 pA for one
instance at 125 C and 0.5 pA at 27 C. Q2's array leaks eight times what Q1's
does from the same current, which lifts ΔVBE above 100 C. With leak fractions
ε1 and ε2 at the two junction nodes and k = R1/R0, V moves by
V_T (k (ε2 - ε1) - ε1), which is zero for ε1 = ε2 k/(k + 1). Each Q1 node
therefore carries 36 off npn13G2 instances of Nx = 10 (collector on the node,
base and emitter on VSS), whose leakage at 125 C equals 8 N1 k/(k + 1) - N1
single instances.

The technique at the output
---------------------------

The cancellation reaches VREF only while both copies keep their ratio to their
branch over temperature. At about 1.5 V of a I_A R_out and 1 V of b I_B R_out,
a drift of 100 ppm in a or b moves VREF by 0.15 or 0.1 mV. Two details make
the copies track.

The NMOS sink is a stacked cascode mirror. MN1 is a diode under MNCI, a diode
as large as the output cascode MNC, and MNC takes its gate from MNCI's drain
(nin2). MN1's drain therefore sits at MN2's drain within 2.5 mV over
temperature, whatever the bias block does. A plain diode under a cascode gated
from a replica left MN1 27 mV below MN2, and b drifted by 504 ppm from -40 to
125 C at typ (935 ppm at fast_hot). The sink's input needs two gate-source
drops, 0.69 V at -40 C at slow_cold, which leaves the b copy's cascode 0.23 V
at 1.08 V.

Each PMOS device's p+ junctions in its NWell leak into its drain, about
1.4 nA per microamp of drain current at 125 C at typ. A2 and VREF sit at
different voltages, so the a copy leaked 10 % less per microamp than its
branch and a fell by 256 ppm above 100 C. MLO, a 10/1 um PMOS with drain, gate
and source on VREF and its body on VDD, adds the missing leakage, so that only
its junctions act, the same way the leak dummies act on the Q1 nodes.

.. list-table:: Copies against their branch from -40 to 125 C (schematic, copies design run)
   :header-rows: 1

   * - corner
     - a, spread / bow (ppm)
     - b, spread / bow (ppm)
     - VREF bow after its best line (mV)
   * - typ
     - 75 / 34
     - 106 / 41
     - 0.18
   * - slow_cold
     - 165 / 9
     - 212 / 80
     - 0.18
   * - fast_hot
     - 57 / 65
     - 434 / 43
     - 0.17

The spread is the ratio's peak-to-peak change against its value at 27 C, the
bow what is left after its best straight line. The straight part only tilts
VREF, and the fit of R0A and R0B takes it out, so the bow is what reaches the
box TC at typ (3.6 ppm/C after R0A's trim). The spreads stay above 50 ppm. The a copy's straight
part comes from its mirror device's drain, which follows VREF against A2
through the cascode by about 0.5 mV over temperature. The b path's comes from
the sink's gate leakage at 125 C (about 1.1 nA at typ, more at fast_hot) against a
drift of MN2's drain the other way (Design notes, copies that did not track).

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - source
     - contents
   * - durabandgap
     - spice/durabandgap.spice
     - the top level, ports VDD VSS VREF READY
   * - dbg_core
     - xschem/dbg_core.sch, layout/dbg_core.tcl
     - both junction arrays with their leak dummies (724 instances), the rppd ladders R1A and
       R1B (7 units each, twice), R0A, R0B and R_out (5 units and a 21 um piece), the PMOS
       mirror units with their cascodes, VREF's leak dummy MLO, and the stacked cascode NMOS sink
   * - dbg_amp (two)
     - xschem/dbg_amp.sch
     - NMOS input pair (W 20 um, L 40 um), PMOS mirror load, PMOS common-source second stage
       (30/5 um) from VDD with a cascoded NMOS sink whose bias is delayed by an RC, 10 pF cmim Miller
       capacitor with an rppd nulling resistor, and a gate-line clamp
   * - dbg_startup (two)
     - xschem/dbg_startup.sch
     - senses its gate line through a 1/8 copy into an rppd, and pulls the gate line low
       until the copy passes an NMOS threshold
   * - dbg_bias
     - xschem/dbg_bias.sch
     - the CASP stack that follows VDD, the CASN replica, and the amplifiers' bias from a
       cascoded self-biased current
   * - dbg_ready
     - xschem/dbg_ready.sch
     - a window on each amplifier's inputs, a supply trip, a core-current check and a supply
       dip detector, the release and READY timers, the thick-oxide switch that holds VREF at
       VSS, and the READY output

The leaf schematics are drawn in xschem as wired circuits, with the reason for
each size beside the device. The junction arrays and the ladders are vector
instances (``Q2A[255:0]``, ``R1A1[0:6]``). ``make netlist`` writes them to
``build/netlist`` with xschem, and ``make schematics`` draws their pictures
(``doc/dbg_*_schematic.png``) with ``doc/schematic_png.sh``. The core is drawn
by ``layout/dbg_core.tcl`` in Magic (``make layout``).

.. list-table:: Internal nets of the top level
   :header-rows: 1

   * - net
     - meaning
   * - GA, GB
     - gate lines of core A and core B, the amplifier outputs
   * - A1, A2, B1, B2
     - branch nodes, the amplifier inputs (INP = A2, INN = A1)
   * - CASP
     - PMOS cascode gate, VDD less a diode and an rppd drop, so the mirror drains sit at
       VDD - V_M with V_M near 0.18 V
   * - CASN
     - NMOS cascode gate of the bias block's own pair, a replica stack at its density
   * - IBA, IBB
     - amplifier bias currents, copies of the bias block's own cascoded current

Mirrors and supply rejection
----------------------------

Every PMOS mirror device sits behind a cascode, and CASP is made from VDD by a
diode-connected PMOS at four times a cascode finger's density and a 500 um
rppd, fed by an NMOS sink. The mirror devices therefore keep a fixed
source-drain voltage V_M whatever the supply, and only the cascodes see the
supply. V_M is 0.15 to 0.19 V over the corners, and the cascodes keep at least
0.1 V above the highest node a copy feeds (B1, 0.74 V at -40 C) at 1.08 V.

The gate lines follow VDD through the amplifiers' PMOS second stages. Two
details set how well. The second stage's NMOS sink is cascoded, because its
output conductance against the full supply ripple moved the gate line by
-43 dB. The amplifiers' bias must not follow VDD either, because each sink
passes its ripple to its gate line. A resistor bias (160 %/V) gave 8 dB, a
plain self-biased pair 22 dB, and the cascoded pair gives 42 to 47 dB. RSH, on
a VDD-referenced node, sits over an NWell at VDD, because a body at the
substrate couples the node to ground (RF of the second cut lost 20 dB so).

The NMOS sink's input is stacked as its output is (The technique at the
output), so its drains agree without a replica. A wide-swing input cascode was
tried in the first cut and ran out of room when hot (Design notes).

Loops and start-up
------------------

Both amplifiers are biased from a current of their own, a cascoded 1:8 NMOS
pair in weak inversion over a PMOS mirror at the units' density, with 166 kOhm
of rppd (about 0.43 uA at typ). Its cascodes take CASP and CASN, so the bias
does not follow VDD, and a 0.5/20 um PMOS from GA starts it once core A has
been kicked. Earlier cuts took the bias from core A's gate line through a
2 MOhm, 10 pF low-pass, which held PSRR but left amplifier A without bias for
about 25 us after power-up and a slow mode of about 20 us through both
amplifiers' sinks (Design notes, attempts 6 to 9).

Each amplifier's second-stage sink takes its gate through 1000 um of rppd and
a 40 by 40 um cmim, so the first stage takes control before the sink pulls the
gate line down. An NMOS clamp (5/1 um) from VDD to the gate line, gated by the
amplifier's positive input, stays off while running (the gate line sits above
A2 or B2) and stops the gate line from falling far when a core overshoots at
power-up. The second stage is 30/5 um, the load's W/L times 24 at a sixteenth
of the gate area of 24 load fingers, so that out1 slews quickly at power-up;
its own offset then stays near 0.1 mV. The nulling resistor is 300 um. The injection copies are drawn at L = 2.33 um rather than 7 um,
which takes two thirds of their gate area off GA.

Each start-up pulls its own gate line low until its sense copy passes a
threshold near 0.65 of the running current at -40 C. After the kicks let go,
each first stage moves out1 by about 0.13 V with a tail of about 0.2 uA into
the second stage's gate and one side of the 10 pF Miller capacitor; until it
has, both gate lines sit low and both cores run above their current. With the
30/5 um second stage this lasts a few microseconds, and VREF still peaks at
0.57 to 0.79 V after a 10 us ramp; with the earlier 120/20 um stage it lasted
some 25 us at about 1 V (Design notes, attempt 10).

Power-up and READY
------------------

dbg_ready holds VREF at VSS through a 4/1 um thick-oxide NMOS until both loops
hold and the supply is high enough, lets it go, and raises READY a second timer
later, once VREF is within 1 %. A supply monitor gated by READY therefore never
compares against a VREF on its way up, and a regulator fed from VREF never sees
it overshoot. The hold, not READY, keeps VREF down, because the a copy drives
VREF as soon as core A conducts, while b I_B waits for the sink's two gates and
for core B.

The release needs every one of seven conditions at once, each an analog
detector followed by a current-starved inverter:

.. list-table::
   :header-rows: 1

   * - condition
     - detector
   * - loop A and loop B hold
     - an NMOS pair on each amplifier's inputs with a tail from an always-on bias (a
       0.5/200 um PMOS with its gate at VSS, about 80 nA); each side's current, copied, must
       beat a reference at 0.4 of the tail, so the inputs must lie within about 0.4 n V_T
       (10 to 20 mV)
   * - the supply is above its trip
     - a copy of core B's current into 7.4 mm of rppd gives p and a tap pl at 0.88 of p; VDD
       must exceed pl by the threshold of a 1.6/20 um PMOS in weak inversion at a copy of core
       B's current through a 3/42 um NMOS mirror, which falls with temperature about as fast
       as the supply the cores need. On a fall at 0.0625 mV/us the trip lies at 1.049 V at
       slow_cold, 0.980 V at typ and 0.876 V at fast_hot, and at every corner and crossing
       from -40 to 125 C 2.7 to 84 mV above the supply at which VREF is within 1 % and
       17.8 mV or more below 1.08 V. Where it lies closest to 1.08 V (slow MOS, slow
       junctions, fast rppd, -40 C) its mismatch spread is 3.3 mV sigma, so the margin is
       5.4 sigma (trip_fall, trip_spread and supply_free design runs)
   * - core B runs at its own current
     - p must exceed the gate voltage of a 0.5/128 um NMOS at a copy of core B's current, which
       sits near its zero-temperature-coefficient point (0.52 to 0.53 V at every corner), so core
       B must carry at least about 85 % of its running current. At a low supply both cores can
       hold their loops at a lower current, and every comparison against a copy of their own
       current then passes
   * - no supply dip in progress
     - g follows VDD less a PMOS threshold on a 1.2 pF cmim and can fall only at about
       50 mV/us. A PMOS from VDD gated by g, mirrored, must beat the always-on bias; a faster
       fall of about 30 mV turns it off and x rises. x also pulls READY down directly
       (ORF), within 44 to 68 ns of the start of a 1 us fall (dip bench)

The seven go into a wired NOR with a weak pull-up, so no series stack leaves a
node floating. The release timer (a copy of core B's current into a 24 um
cmim) runs while all seven hold and is reset at once when one fails; it gives
about 6 us. The hold's inverter then lets VREF go, VREF rises with
R_out C_load and the a copy's recovery (4 to 6 us to within 1 %), and the ready
timer (27 um cmim) raises READY about 7 us after the release. The release
timer covers the last part of the loops' settling, because the window lets
them pass 10 to 20 mV before they have settled and VREF moves by 15 mV per mV
of loop A's error.

Every detector drives a current-starved inverter (0.5/10 um) and all the logic
runs at a few microamps at most. A strong gate that sits at its threshold while
a detector's output crosses slowly draws tens of microamps, whose change
through the 10 Ohm source moves VDD, the core and the detectors together, and
ngspice then lost its time step (Design notes).

Static current is 0.84 uA at typ, 0.65 uA at slow_cold and 2.2 uA at
fast_hot (a scratch run with an ammeter in dbg_ready's supply), from the always-on bias and its
mirrors, the rppd chain and leakage. The thick-oxide hold switch leaks 47 pA at
125 C against the 1.9 nA (0.5 mV through R_out) allowed.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - figures
   * - bench/tc.cir
     - two DC temperature sweeps from the run's temperature, to 125 and to -40 C
     - tc_ppm (box method), VREF at 25 C
   * - bench/vref.cir (benches vref and idd)
     - 10 us supply ramp, VREF and the supply current averaged from 250 to 300 us
     - vref_mv, also under 50 mismatch samples, and idd_ua
   * - bench/line.cir
     - supply stepped by 60 mV from 1.08 to 1.32 V, VREF settled at each step
     - dvref_mv
   * - bench/psrr.cir
     - AC on the supply through 10 Ohm
     - psrr_db at 10 kHz
   * - bench/startup.cir
     - supply ramp from 0 to the corner's supply in tramp
     - vref_mv, settle_us, enter_us, vref_peak_mv, each start-up's release, and READY's
       ready_us, ready_out_count and ready_end
   * - bench/dip.cir
     - 10 us ramp, then the supply falls to 0.5 V in 1 us at 110 us, rests 19 us and returns
       in 1 us
     - vref_peak_mv and, counted from the supply's return, ready_us and ready_out_count
   * - bench/stab.cir
     - loop gain at each amplifier output by voltage and current injection
     - pm_a_deg, pm_b_deg, the crossover and the loop gain at 10 kHz
   * - bench/noise.cir
     - .noise at VREF, 10 Hz to 100 kHz
     - noise_uvrms
   * - durabandgap/model.py (bench model)
     - block simulations in bench/model at the corner, fits, the model's VREF(T) against the
       whole reference's
     - vref_err_mv, the fitted parts, sigma_pct and noise_uvrms (estimates)

The benches with a supply ramp feed the supply through 10 Ohm, and every bench
loads VREF with 2 pF. The DC and AC benches (tc, psrr, stab, noise and the
model's reference) start their operating point from nodesets on the gate lines,
CASP, CASN, the four branch nodes, the Q2 arrays' emitters, the sink's two gates and
source, the bias pair, the amplifiers' bias inputs and VREF, each a straight
line in the temperature ns_t through the running values at typ, slow_cold and
fast_hot, kept in ``bench/nodesets.spice`` (``bench/stab.cir``, which opens the
loops between the blocks, has the same lines on its own node names). Each bench
sets ns_t to the run's temperature (``$temp``) and resets
the circuit before its first analysis; the DC temperature sweeps start there
too (on the 5 C grid: 25 C at typ, -40 C at slow_cold, 125 C at fast_hot) and
run out to both ends.

READY is read as high while it is above half of VDD and above 0.1 V, as a CMOS
input reads it. ready_out_count counts the separate stretches in which READY is
high while VREF is more than 1 % from its final value, ready_us is READY's last
rise, and ready_end says that READY is high through the final 50 us. The
start-up, dip, psrr and noise benches run with a relative tolerance of 1e-3
(Design notes, Time steps lost at READY's edges), and psrr and noise take their
operating point from a transient with a 10 us supply ramp (ngspice's optran),
because a DC operating point of the whole reference with dbg_ready converged
at slow_cold and fast_hot but not at typ, and with KLU once found the held
state. READY carries 50 fF in every bench.

The settling time counts from t = 0 to the last exit from
a 1 % band around the final VREF, and no settling time is given unless the
final VREF lies within 528 to 572 mV.

Model
-----

``durabandgap/model.py`` solves each core's two branch equations from fitted
parts and takes VREF = R_out (a I_A - b I_B). Each junction follows
Vbe(T) = EG - (EG - Vbe0) T/T0 - η VT ln(T/T0) + NF VT ln(I/I0), scaled by the
VBIC card's (1 + TNF (T - Tnom)), with EG, Vbe0, η, NF and TNF fitted to nine
single npn13G2 instances at 2 to 512 nA over -40 to 125 C
(``bench/model/junction.cir``). The substrate leak of a junction and of a leak
dummy is fitted as a floor plus an Arrhenius term. Each rppd piece of the core
is fitted with tc1 and tc2 (``resistor.cir``). The design's ratios (N1 = 32,
1:8, a = 2, b = 5/4, three units of injection, the ladder units) are constants
of the model, and R0A and R0B are read from the netlist under test.

``loops.cir`` then runs both amplifiers, the bias and the core's mirror at the
sizes drawn, with each junction branch replaced by the load of the model's first
solution. It gives each amplifier's offset and each copy's error against its
ratio over temperature, and the model is solved again with them. The whole
reference runs over temperature beside it (``reference.cir``), and the bench
prints the largest gap, vref_err_mv. At 27 C it also steps an offset source at
each amplifier's input in the whole circuit (``sensitivity.cir``) to check the
model's offset gains.

The mismatch spread is each error's sensitivity in the model times its sigma
from the kit's Pelgrom figures at the device's own gm/I, plus 10 % of IS for
each junction instance. The noise figure multiplies each loop's input noise
from ``loops.cir`` by the model's offset gain. It is an estimate and reads
about 60 % above the .noise of the whole circuit at typ, because the mirror
units' noise is referred through the bench's loads rather than the core's and
the roll-off near the loops' crossover is left out. The long records (a 1 K
grid, 1000 mismatch samples and every corner crossing) are make targets
(``make model-records``) on the schematic cells.

Layout
------

``layout/dbg_core.tcl`` draws the core in Magic from the kit's npn13G2 cell in
``sg13g2_pr.gds``, the kit's npn13G2 PCell with Nx = 10 for the leak dummies
(``layout/npn_pcell.py``), and Magic's own MOS and rppd devices.
``layout/extblock.py`` adds the EXTBlock layer over every rppd body, which
Magic does not write. The core measures 524.2 by 373.6 um. R0A, R0B, ROUT_TAIL
and MLO take their sizes from the schematic's netlist.

.. list-table::
   :header-rows: 1

   * - group
     - arrangement
   * - junctions
     - 24 by 24 instances point-symmetric about one centre, each core's Q1 units spread
       through its Q2 units and both cores interleaved, with a ring of dummies at VSS. The leak
       dummies stand in two bands of 6 by 6 below and above the array, the upper band the lower
       one turned about the centre, so each core's leak has the array's centroid.
   * - PMOS mirror
     - one row of 10/7 fingers over 10/4 cascode fingers, in one NWell with VDD taps above and
       below. Counted in pitches from the middle column, A1 stands at -11, -3, +5 and +9 and A2
       at the negated places, B1 at -13, -4, +7 and +10 and B2 negated, the a copy at ±1, ±2,
       ±6 and ±14 and the b copy at 0, ±8 and ±12. Every group's centroid is the middle column,
       and the second moments agree within a pair (59 pitch² for A1 and A2, 59.25 for the a
       copy, 83.5 for B1 and B2, 83.2 for the b copy), so a linear gradient and its curvature
       act alike on a copy and its branch. The 24 injection cascodes stand outside the row,
       12 a side.
   * - injection copies
     - their short fingers in a group of their own, I1 I2 I2 I1 I2 I1 I1 I2, so both copies
       share first and second moments, with MLO's two fingers over its middle
   * - NMOS sink
     - MN1 and MN2 in the order 1 2 2 1 2 1 1 2 with equal moments, MNCI over the MN1 units at
       places 3 and 5 and MNC over the MN2 units at places 2 and 4
   * - rppd
     - one row of 200 um units. R1A1 stands at -17, -12, -2, +3, +6, +7 and +15 pitches and
       R1A2 at the negated places, R1B1 and R1B2 the same way on other places, so each pair
       shares its centroid and second moment (108 pitch²; 108.8 for R_out's units at 0, ±4 and
       ±16). R0A and R0B are each two half segments, end to end in one column at -1 and +1
       pitch, so each segment has full-length units on both sides. ROUT_TAIL stands at the
       row's right end beside a dummy of its own length.

Each junction net (A1, B1, qa2 and qb2) has a 3 um Metal4 spine over the
array's middle, and a star at the spine's centre is its one junction node.
Four lines meet there and nowhere else: the spine, the resistor's lead, the
mirror's feed and the amplifier's sense line, which carries no current. The A2
and B2 stars sit right above R0A's and R0B's top ends, where R1's lead, the
feed and the sense line join. XMCI2 reaches the qb2 star on a feed of its own,
so core B's injected current never flows in R0B's lead. R0's bottom leads run
on 3 um TopMetal1 with via arrays at the resistor ends (9.6 and 7.9 ohm with
about 5 ohm of poly contact), and VDD reaches the mirror row on a 5 um
TopMetal1 strap tied down at every unit's source. An extraction with wire
resistance moves VREF at 27 C by 0.15 to 0.18 mV from the capacitance-only one
at the three corners (Design runs).

Every npn13G2 cell's pSD ring carries contacts and is tied into a Metal1 mesh
on VSS, because the kit's cell has none; together with the rings around the
sink and the array, that places every N+ area within 13.5 um of a contacted
tie. ``layout/rules.py`` measures two kit rules on the drawn core and ``make
test`` runs it after sign-off: every N+ area outside an NWell lies within 20 um
of a substrate tie (LU.b), counting as a tie only pSD active with contacts
under Metal1 on the VSS net, and the space beside a wide line over a run above
1 um is at least 0.22 um on Metal1, 0.24 um on Metal2 to Metal5, 0.6 um where
width and run pass 10 um, and 5 um on TopMetal2. It prints the N+ areas and
ties that it found and the worst distance. The picture
``doc/dbg_core_layout.png`` is drawn from the GDS by ``doc/dbg_core_layout.py``.

.. image:: dbg_core_layout.png
