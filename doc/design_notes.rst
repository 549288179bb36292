Design notes
============

Each note records a failure met while the first and second cuts were brought
up, with its cause and the fix now in the schematics. The runs named are ``signoff sim`` on
``signoff/durabandgap.toml`` with ``--schematic`` unless a note says otherwise.
Prototype runs made by hand in ngspice before the benches existed are called
design runs and were not kept as benches.

Wide single fingers lose current
--------------------------------

A PMOS mirror unit of W = 40 um drawn as one finger carried about a quarter of
the current of four 10 um fingers at the same bias (design run, tt, 27 C,
Vsg = 0.5 V). The kit's PSP card loses current on single fingers wider than
about 15 um. Every MOS device is now split into fingers of at most 10 um
(its ng in the schematic), and matched devices use equal finger widths.

Amplifier latched with its output at ground
-------------------------------------------

In the first transient both gate lines fell to about 50 mV and VREF rose to
1.07 V. The second stage was sized 6:1 against its load while its sink was 6:1
against the bias diode, so the sink carried twice what the PMOS could balance,
and the sink's bias grew with the core current that the low gate line made.
The second stage PMOS is now 24 load fingers, which balances the 6:1 sink.

Cascode gate floating high at power-up
--------------------------------------

CASP was first made by a PMOS replica over a junction and an rppd step, with an
NMOS sink whose gate came from the CASN stack. With the core off, that sink was
off and CASP floated near VDD, which shut every cascode, so the start-up kick
could not start the core. Sinking the replica through a resistor cured the
power-up, but the circuit then rested with the gate line at ground and the
cascodes starving the branches below the running current. CASP is now a
quarter-unit copy of core A, cascoded like the units, into nine ladder units.
A high CASP then means more branch current, never less, and CASP starts at
ground.

Start-up that never let go
--------------------------

The first start-up held its kick on for good because its detector needed more
than the 0.21 V that the sense copy gave across its resistor. The detector and
pull-up were characterised alone over tt, ss and ff from -40 to 125 C (design
run), and the sense copy (1/8 unit) and its rppd (w = 0.5 um, l = 2270 um) were
set for a release near 0.65 of the running current at -40 C. R1B was made equal
to R1A, with b = 3/4 taken by the width of the b copy, so both cores run at one
current density and both start-ups release at the same share of their current.

Amplifier A's own bias and the loop's phase margin
--------------------------------------------------

Amplifier A's second stage sinks a copy of core A's current, which follows GA.
The Tian-method loop gain gave these results at typ.

.. list-table::
   :header-rows: 1

   * - amplifier A's bias
     - phase margin, loop A
     - result
   * - low-pass at 75 kHz
     - -53 deg
     - unstable
   * - taken from core B's gate line, amplifier B's from core A
     - no crossing, 14 dB from 30 to 300 kHz
     - cross-coupled positive feedback
   * - low-pass at 26 kHz
     - 31 deg
     - start-up transient failed
   * - low-pass at 8 kHz (2 MOhm, 10 pF)
     - 52 deg
     - kept, but settling after a supply ramp takes 152 us

The 8 kHz filter was kept. The slow settling is listed as a miss of the row
startup_10us.

DC temperature sweeps that stalled or failed
--------------------------------------------

A sweep of 34 points from -40 C took 186 s with the sparse solver, of which
160 s went on the first five cold points. KLU took the whole sweep to 10 s. In
the first sign-off run the operating point at 125 C then failed to converge.
The tc bench now starts two sweeps at 25 C, one up and one down, with a nodeset
on both gate lines, and the measurement takes both files. VREF at 25 C from the
sweep is 551.87 mV against 551.84 mV at 27 C from the vref bench's transient at
typ, so the sweep's operating point is the running one.

NMOS sink in triode when hot
----------------------------

VREF rose by 200 mV from 80 to 125 C. The sink's drains were set by a wide
weak-inversion NMOS diode, whose voltage fell to 60 mV when hot, and the sink
fell into triode. The drains are now set by an rppd replica near 0.2 V at every
temperature. A wider sink unit (W = 10 um, L = 22 um) then left its input
cascode with 70 mV, and the output and input drains differed by up to 10 mV,
which drifted b by 0.6 % over temperature. The sink units are now W = 8 um,
L = 28 um with cascodes of L = 10 um, and b drifts by about 0.3 %.

Operating points behind a supply resistor
-----------------------------------------

With 10 Ohm between the supply source and VDD, the stab bench's operating point
needed minutes of gmin stepping at fast_hot (12 minutes for the run) and one at
typ had not converged after 13 minutes, against under a minute with VDD driven
directly. The tc and stab benches, which rest on an operating point, drive VDD
directly again. The benches with a supply ramp keep the 10 Ohm.

Line measured on a ramp
-----------------------

A 400 us supply ramp from 1.08 to 1.32 V gave 4.9 and 6.5 mV peak to peak at
typ, almost all of it the loops' response to the ramp's slope. The line bench
now steps the supply by 60 mV and averages VREF once it has settled at each
step (0.28 and 0.14 mV at -40 and 125 C at typ).

Second cut
----------

The notes below were met while the second cut was brought up. Runs called
design runs were made by hand in ngspice on scratch copies of the netlists and
were not kept as benches; the figures they gave are typ unless named.

Cascode gate that starved the mirrors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CASP was first made from VDD by a diode of the cascodes' own density and an
rppd drop carrying a quarter copy of I_A. At low current both terms shrink, so
V_M fell towards zero, the mirror devices went into triode, and the start-up,
whose sense copy has no cascode, saw a running core while the branches were
starved (design run, VREF near 50 mV after 300 us). The diode is now at four
times a cascode finger's density, so V_M keeps n V_T ln 4 of its own at any
current and sits at 0.15 to 0.19 V when running.

A second state at high current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With CASP following VDD an operating point from a high starting guess held
both gate lines near 0.26 V, VREF at 1.07 V and 850 uA of supply current
(design run, typ). With ideal amplifier bias sources the same guess gave the
running state, so the amplifiers' sinks, biased by copies of GA, held the
latch. Each bias copy now has 200 kOhm of rppd in its source, which caps it
near 3 uA, and the same guess returns the running state.

NMOS sink out of saturation
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut's sink (W 8 um, L 28 um, cascoded on both sides) sat in triode
with 0.17 V across a device that needed 0.24 V, and b drifted by 0.4 % over
temperature, which alone gave -34 uV/K at VREF (design run, typ). A wide-swing
input cascode cannot work here, because the kit's low threshold leaves the
input's gate voltage below the sum of both saturation voltages when hot
(MNC1 had 37 mV against 188 mV needed at 125 C). The input is now a plain
diode, only the output is cascoded, and CASN is a replica stack at the sink's
current density, so b holds within 0.08 % from -40 to 125 C (design run, typ). A replica at 80 %
of the sink's density left ns 26 mV below nin at fast_hot and 125 C, which
lifted VREF by 3 mV at the hot end, so the replica sizes follow the sink's
density.

Shorted leak dummies broke the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Leak dummies with collector, base and emitter all on the Q1 node leak through
their substrate junction alone, as the architecture proposes, but the DC
operating point of the whole circuit then failed in gmin and source stepping,
with or without self-heating, and 150 such dummies of Nx = 1 made the settling
transient take 4 minutes. The dummies are now off transistors (collector on the
node, base and emitter on VSS) of Nx = 10. Their collector-base junction adds
5.6 % to the leakage at 125 C and 13 % at 105 C, which the count (36 per core
against 38) absorbs at 125 C.

Supply rejection set by the second stage's sink
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With CASP following VDD the rejection at 10 kHz was still 17.5 dB. An ideal
CASP did not change it, and the gate lines moved -41 dB against VDD. The
second stage's sink sees the whole supply ripple on its drain, and its output
conductance set that. Cascoding the sink brought the rejection to 23 dB with
the real bias and to 49 dB with ideal bias sources (design runs, typ). The rest
came from RF, whose body capacitance to the substrate tied amplifier A's
filtered bias gate partly to ground (gf moved -36 dB against VDD). With RF and
the other VDD-referenced resistors over an NWell at VDD the rejection is
43 dB at typ.

Loop A's phase margin
~~~~~~~~~~~~~~~~~~~~~

With the larger input pairs loop A had 42 degrees at all three corners,
because its gate line carries about three times loop B's gate area. A longer
filter (RF doubled) lowered the margin to 40.6 degrees, and a 514 kOhm
degeneration raised it to 51 degrees but cut the loop gain at 10 kHz from 15.7
to 9.5 dB (design runs, typ). The injection copies were drawn at the units'
L = 7 um only for their ratio, which needs no precision, so they are now
W = 40 um at L = 2.33 um. That gave 50 degrees with the loop gain and the
rejection unchanged.

Input pair at the edge of triode when cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With input pairs of W = 40 um and L = 20 um, PSRR was 23.7 dB at slow_cold
against 42 dB at typ. Amplifier B's inputs sit at 0.74 V there, the pair's
gate voltage in weak inversion was only 0.23 V, so the tail rose to 0.51 V and
the input device kept 86 mV against 85 mV of saturation voltage, and the first
stage lost its gain (design run, slow_cold). The pair is now W = 20 um,
L = 40 um, the same 800 um2 at four times the density, which lowers the tail
by about 45 mV. PSRR is then 46.4 dB at slow_cold and 37.5 dB at fast_hot,
where the low input common mode when hot leaves the least room for the tail.
A pair of W = 10 um, L = 80 um gave 35.6 dB at fast_hot and was not kept.

Operating points of the DC and AC benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With nodesets on the gate lines and VREF alone, the tc bench failed its
operating point at fast_hot and later at typ ("Transient op failed"), or
converged with VREF at 223 mV and swept a wrong state. KLU also refuses
nodesets that need a new matrix element. The psrr and noise benches spent over
ten minutes in gmin stepping at slow_cold. The benches now set nodesets on the
gate lines, CASP, the four branch nodes and VREF, and the tc bench uses the
sparse solver. The psrr run at slow_cold then takes 22 s.

Process tilt on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clean-clone run with the core extracted gave 29.3 ppm/C at
fast_hot, against 22.1 ppm/C on the schematic, with VREF rising by about
17 uV/K there. Shifting every corner's slope by the same amount in the
measured curves showed that about -7 uV/K puts all three corners under
25 ppm/C. R0A went from 167.2 to 167.7 um, and the extracted core gives 13.5,
8.9 and 18.7 ppm/C. The stretch row at typ (12 ppm/C) is then missed.

Start-up, attempt 4
~~~~~~~~~~~~~~~~~~~

A new start-up was tried with a firm kick (a detector of L = 4 um driving two
inverters, a strong pull-up switched in while kicking), a hold block that
clamped VREF to VSS until a timer ran out after both kicks let go, and a
transmission gate across RF while held. The kick then engaged near 0.7 V of
supply at all three corners, against about 1 V before, and the first cut's
detector was found to leak 55 nA at fast_hot and 125 C, which is why its kick
never engaged when hot. With RF bypassed both loops ran away after the kick:
both amplifiers held their gate lines low with A2 and B2 near 0.95 V, whose
common mode lifted each tail so that the second stage could not beat its sink,
whose bias follows GA through the bypass. The cycle repeated until ngspice
stopped with a time step too small (startup bench, 10 us ramp, 1.08 V: typ at
59 us, slow_cold at 138 us, fast_hot at 26 us, VREF peaks 881 to 967 mV).
Without the bypass the cores settled in about 60 us at fast_hot (design run),
but that run's hold never ended because of reset leakage. The attempt was
reverted and the first cut's start-up stands. The next attempt needs amplifier
sinks whose bias cannot follow GA during start-up.

Start-up, attempt 6
~~~~~~~~~~~~~~~~~~~

The second cut's power-up (design run, schematic, 10 us ramp to 1.08 V, typ)
passes through three phases. Until about 30 us amplifier A has no bias,
because CF holds gf near VDD after the ramp and IBA grows only as RF
discharges it, so core A rests half started with A1 near 0.43 V. When the
bias arrives, amplifier A drives core A past its running current, VREF reaches
1.03 V with A2 at 0.95 V, and the cores come back near 65 us and ring until
about 90 us. The last 1 % then takes until 122 us. Amplifier A's input difference drifts from -0.55
to +0.49 mV while GA stays within 1 mV, which is a slow mode of the bias path
from GA through both amplifiers' sinks. The bias level alone is not the cause,
since a DC step of 5 mV on the gate of MPBA moves VREF by 35 uV. With CF cut
to 1 pF the loops ring with a period near 20 us.

Both amplifiers were then biased from a resistor current (a PMOS diode of
10/7 um into 1.87 MOhm of rppd, with copies into IBA and IBB), so that no sink
follows GA and RF, CF, RSA and RSB could go. The slow mode went with them.
VREF settled within 1 % in 53.6, 63.8 and 54.0 us at typ, slow_cold and
fast_hot (design runs, schematic, 10 us ramp to 1.08 V), against 122 us for
the second cut in the same run at typ. PSRR at 10 kHz fell to 7.9, 8.2 and
7.3 dB, against 42.2, 46.7 and 37.7 dB, because the bias now moves with the
supply by about 160 %/V and the sink of each second stage passes that ripple
to its gate line. VREF still peaked at 0.95 to 0.99 V. The change was
reverted.

Start-up, attempt 7
~~~~~~~~~~~~~~~~~~~

The resistor was replaced by a self-biased current of its own (a PMOS mirror
at the units' density over an NMOS pair at 1:8 with 166 kOhm of rppd, started
by a third dbg_startup), whose current depends on the supply only through the
devices' output conductance. Settling took 57.9 and 63.8 us at typ and
slow_cold, and at fast_hot both loops rang with a period near 15 us and
settled at 118 us. PSRR at 10 kHz came to 22.4 dB at slow_cold and 22.2 dB at
fast_hot, and VREF peaked at 0.96 to 0.99 V (design runs, schematic). The
change was reverted. The runs show the conflict that the next cut must
resolve: the amplifiers' sinks need a current that follows neither GA during
power-up nor VDD at 10 kHz, and the gate-line copy with its filter is the only
bias tried that does the second. A cascoded self-biased current, with the
loops' damping set again at fast_hot, is the candidate.

Start-up, attempt 8
~~~~~~~~~~~~~~~~~~~

The self-biased current of attempt 7 was cascoded on the side that sees VDD
(a PMOS cascode on CASP with the diode taken at its drain, an NMOS cascode on
CASN for the 8x device) and started by a 0.5/20 um PMOS from GA into its NMOS
diode instead of a third dbg_startup, whose leakage into the mirror gate
followed VDD when hot. PSRR at 10 kHz came to 43.7, 47.2 and 41.7 dB at typ,
slow_cold and fast_hot, above the second cut's. Settling took 66.6 and 72.3 us
at typ and slow_cold, and at fast_hot core A fell back to its off state after
an overshoot to 0.98 V and stayed there, because the kick did not engage again
when hot. Loop A's phase margin fell to 38.3 degrees at typ (41.7 degrees with
no start-up at all), so the filtered GA copy was also damping loop A. The
traces show what now sets the settling: both amplifiers' biases arrive at 10
to 11 us while out1 is still high, the second-stage sinks pull GA down faster
than the first stage can slew out1 (0.2 uA into 10 pF), core A overshoots with
A2 near 0.95 V, and out1 cannot fall below the raised tail. The next attempt
must limit that overshoot (a clamp on the gate line, or an order in which the
first stage takes control before the sinks) and bring loop A back to 45
degrees. The cascoded bias can stay, since it meets PSRR at every corner
(design runs, schematic, 10 us ramp to 1.08 V; the 1 ms ramp and the phase
margins at slow_cold and fast_hot were not run). The change was reverted.

Start-up, attempt 9
~~~~~~~~~~~~~~~~~~~

Attempt 8's cascoded bias was kept, and each amplifier got three changes. An
NMOS clamp (2/1 um) from VDD to the gate line, with its gate on the amplifier's
positive input, stays off while running because the gate line sits above A2
or B2, and conducts when a core overshoots and its A2 or B2 rises far above
the gate line. The second-stage sink takes its gate through 1000 um of rppd
and a 40 by 40 um cmim, so that the first stage takes control before the sinks
pull the gate line down. The nulling resistor went from 30 to 300 um, which
brought loop A's margin back. In design runs on the schematic (10 us ramp to
1.08 V) VREF settled in 44.1, 49.1 and 47.2 us at typ, slow_cold and fast_hot,
PSRR at 10 kHz was 43.9, 46.6 and 41.8 dB, and the phase margins were 56.2,
60.8 and 49.2 degrees for loop A and 64.1, 67.3 and 62.4 degrees for loop B.
VREF still peaked at 0.95 to 0.98 V. Neither the clamp alone nor the delayed
sink alone settled within 50 us at every corner. On the extracted core the
first sign-off run gave 44.4, 51.9 and 47.6 us, and a clamp of 5/1 um in
place of 2/1 um brought slow_cold to 49.1 us (typ 44.4 us, fast_hot 47.5 us,
startup bench with ``signoff sim``). With the 5/1 um clamp the whole
circuit's DC temperature sweep at typ (tc bench and the model's reference
sweep) then stalled in dynamic gmin stepping for about 20 minutes a sweep, with
a NaN in the npn13G2 self-heating, in the clean-clone CI run; with the 2/1 um
clamp the stab bench stalled the same way. The third cut was reverted, and its
cause is in the next section. With the nodesets mended the third cut, with the
5/1 um clamp, passed a clean-clone CI run (commit c239fff, 509 s, SIGNOFF PASS
for the whole reference and the drawn core), and attempt 10 then replaced its
second stage.

The planted fault on RF's body went with RF. The bias pair's NMOS cascode
with its gate on VDD instead of CASN takes its place, and gave 23.9 dB of PSRR
at fast_hot in a design run, against 41.8 dB.

Operating points at the run's temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The third cut's self-biased amplifier current has a state with no
current, and the benches gave it no nodeset, so the first operating point
started with both amplifiers unbiased. The npn13G2 self-heating returns a NaN
in the first Newton iteration (at typ also with nodesets on all 1674 nodes at
their running values), so every operating point of the whole circuit goes
through dynamic gmin stepping, and how long that takes depended on the
netlist's order and the nodesets: 6 s to 3 minutes for one operating point at
typ over two orders and five nodeset sets, and more than 15 minutes in the CI
runs. The benches' nodesets were also fixed
values for 27 C, and at 125 C the branch nodes lie 170 mV lower (A1 0.41 V
against 0.58 V): at fast_hot the stab run took 503 s and the noise run 833 s
(``signoff sim``, extracted core).

Fix. The benches set nodesets on the bias pair (pm, nm) and the amplifiers'
bias inputs as well, and every nodeset is a straight line in the temperature
ns_t through the running values at typ, slow_cold and fast_hot; psrr, stab and
noise set ns_t to the run's temperature with ``alterparam`` and reset. One
operating point then took 5.0, 1.5 and 6.3 s at typ, slow_cold and fast_hot,
and the same in the reversed netlist order (scratch decks of the stab circuit);
at slow_cold Newton converges without gmin stepping. The stab bench takes 43,
25 and 51 s and the noise bench 49, 31 and 79 s at the three corners
(``signoff sim``, extracted core). A shunt of 1 TOhm on every node, or fixed
gmin steps, or a transient operating point (``optran``) did not help: the first
moved VREF by 0.13 mV and stayed slow, the second failed at fast_hot, the third
stopped with a time step too small.

On the fourth cut (attempt 10) the same nodesets left the psrr and noise runs
at slow_cold in gmin stepping for more than 17 minutes. Nodesets on the Q2
arrays' emitters (qa2, qb2) and the sink's gate and source (nin, ns) made
that operating point converge without gmin stepping in 2 s. The DC temperature
sweeps then still started at 25 C at every corner, where under the ff models
the nodesets' lines (fitted through typ at 27 C) lie furthest off, and the tc
run at fast_hot took 13.7 minutes. The sweeps now start at the run's
temperature on the 5 C grid, where the lines pass through the running values,
and run out to both ends; tc takes 59, 53 and 178 s at typ, slow_cold and
fast_hot.

Start-up, attempt 10
~~~~~~~~~~~~~~~~~~~~

Probes of the third cut at slow_cold (10 us ramp to 1.08 V, extracted core)
show what holds VREF near 0.97 V from 12 to 35 us: both gate lines sit 50 to
60 mV below their running value, so both cores run at about twice their
current, while each first stage moves out1 from 0.73 to 0.60 V. The first
stage's tail is about 0.2 uA, and out1 carries the gate of the 120/20 um second
stage (24 fingers of the load) and one side of the 10 pF Miller capacitor.
With the second stage at 30/5 um (the same W/L, a sixteenth of the gate area)
the startup bench gave 30.3, 34.9 and 36.6 us at typ, slow_cold and fast_hot,
with VREF peaking at 567, 640 and 782 mV (1 ms ramp: 679, 775 and 549 mV); the
phase margins rose to 76.0, 78.3 and 72.6 degrees (loop A) and 79.3, 81.5 and
77.2 degrees (loop B), PSRR to 51.0, 48.8 and 49.9 dB, and the noise fell to
919, 933 and 926 uVrms (``signoff sim``, extracted core). Box TC however rose to
29.6, 10.8 and 41.4 ppm/C, and VREF at 27 C moved to 547.4, 550.5 and
542.9 mV. The amplifiers' offset at fast_hot fell from 1.21 to 0.10 mV (probe
deck), so most of the third cut's offset comes with its large second stage.
The core's trim (R0A, b, R_out) was fitted with that offset in place, and with
the 30/5 um stage VREF at typ tilts by -14 uV/K and falls 1.1 mV from 95 to
125 C, a fall that the third cut does not show. Second stages of 40/20 and
60/20 um (the load's length, fewer fingers, each sink cut in proportion) gave
50.7 and 44.4 us at slow_cold and peaks of 944 and 971 mV, against 49.1 us
and 979 mV, so a smaller stage at the load's length barely moves the peak.
The core's trim was then fitted again: shifting every corner's VREF(T) by one
slope showed +13 uV/K as best (10.0, 17.1 and 18.1 ppm/C from the measured
curves), and R0A went from 167.7 to 166.8 um (the drawn core takes R0A's length
from the schematic netlist). With both changes every row met in single-bench
runs on the extracted core (``signoff sim``): box TC 10.1, 16.7 and 18.2 ppm/C
(the stretch row at typ met), VREF 551.1 mV at typ and 25 C, settling 30.5,
34.8 and 39.1 us after a 10 us ramp (1 ms ramp: 884, 960 and 783 us), phase
margins 72.7 to 81.5 degrees, PSRR 50.9, 48.7 and 49.8 dB, line at most
0.31 mV, noise 921 to 935 uVrms, the model row 0.36 and 0.38 mV at typ and
slow_cold. VREF still peaked at 572, 639 and 787 mV. Its operating points at
first hung: with the benches' nodesets, the psrr and noise runs at slow_cold sat
in gmin stepping for more than 17 minutes, and with four more nodesets on the
core (qa2, qb2, nin, ns), which made slow_cold converge in 2 s without gmin
stepping, the DC temperature sweeps at fast_hot (tc and the model's reference,
which then started at 25 C under the ff models, away from the lines' fitted
points) took 13.7 minutes (tc) and more than 13 minutes (the model's,
stopped). With the sweeps started at the run's temperature (Operating points at
the run's temperature, above) the tc runs took 59, 53 and 178 s, the model runs 86, 55 and 184 s and the psrr,
noise and stab runs 22 to 62 s at the three corners, with the same figures.
VREF's mismatch spread is 2.09 % (50 seeds, typ), and both planted circuit
faults are still caught: the bias cascode's gate on VDD gives 32.3, 30.8 and
32.8 dB of PSRR, the wider amplifier load 594.1 mV at typ (``signoff sim``,
extracted core). Attempt 10 with R0A at 166.8 um is the fourth cut, and its
sign-off figures are in the README.

Model's amplifier bench on the third cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's crossing record stopped at fast_hot with no running point of
core A at 0 C. The amplifier bench (``bench/model/loops.cir``) had started its
temperature sweep at 25 C from an operating point in which the amplifiers'
self-biased current was off, so that one point gave an offset of -580 mV and
the fitted polynomial carried the error to 0 C. Nodesets on the bias pair did
not help. Each sweep now starts one step beyond 25 C and drops its first
point, after which every point agrees with its neighbours.

Fifth cut
---------

Copies that did not track
~~~~~~~~~~~~~~~~~~~~~~~~~

The fourth cut's cores cancelled their bows (V_A - 5/8 V_B bowed 0.075 mV
after its best line at typ), but VREF bowed 0.74 mV on the 5 C grid. Zero-volt
sources in a copy of the core's netlist (``bench/design/ammeters.py``, copies
design run, typ) found two causes. MN1, a plain diode, sat 27 mV below MN2's
drain, which its cascode took from a replica in the bias block, and the
mirror's ratio bowed by 409 ppm, so b bowed by 573 ppm (504 ppm spread). The a
copy's drain current grew by 1296 ppm at 125 C against 1445 ppm for its branch,
because every PMOS drain collects junction leakage from its NWell and VREF sits
higher than A2, so a fell by 214 ppm at the hot end.

The sink's input is now stacked like its output (MNCI over MN1, MNC gated from
MNCI's drain), which took b's bow to 44 ppm. MLO, a 10/1 um PMOS with every
terminal but its body on VREF, adds the leakage that the a copy lacked. 10 um
left a bowing by 26 ppm and 20 um by 188 ppm at typ. VREF's bow fell to
0.18 mV and the box TC at typ to 4.0 ppm/C once R0A, R0B and ROUT_TAIL were
fitted again (3.6 ppm/C after the trim in the note on contact heads).

The spreads of a and b stay above 50 ppm (The technique at the output, in the
design description). Four further attempts were simulated on the copies
design run at the three corners and none was kept:

- MNC and MNCI at L = 20 um: the sink mirror's spread fell from 417 to 254 ppm
  at typ, but nin2 rose, the b copy's cascode drifted more, and b's spread rose
  to 943 ppm at fast_hot.
- every PMOS cascode at L = 8 um, then at L = 8 um and twice the width: the
  longer cascodes lower V_M and the a copy's straight part grew to 246 ppm; at
  twice the width a held 66 to 151 ppm, but VREF's bow rose to 0.20 to 0.30 mV.
- CASP 33 mV lower (RSH at 700 um): the a copy's straight part fell from 107 to
  62 ppm at typ, but b kept 125 to 415 ppm and the cascodes lose 33 mV of room
  at slow_cold.
- sink units at 24/30 um and 16/20 um, with sink cascodes of 10/5, 20/10 and
  40/20 um: b's worst spread over the corners fell from 435 to 255 ppm at best
  (24/30 um), at a higher mismatch spread, because the gate leakage falls with
  the area while the sink mirror's own drift grows.

The target stays listed in signoff/pending with the best figures.

Design runs that no longer ran
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bench/design/figures.py`` imported the device tables of the schematic
writer, which went when the schematics were drawn in xschem, so the core_tc
and core_fit posts failed. It now reads the ladder, R0 and copy sizes from
``build/netlist/dbg_core.spice``. The copies design run first swept from 27 C
in 5 K steps and stopped at -38 and 122 C, which hid a third of VREF's bow. It
now starts on the 5 C grid as the tc bench does.

Model row missed after ROUT_TAIL moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ROUT_TAIL at 21 um the model read 555.7 mV against 550.8 mV for the
circuit at typ (5.1 mV against the 3 mV limit), because the model held
ROUT_TAIL at 30 um as a constant. The model now reads R0A, R0B and ROUT_TAIL
from the netlist under test as series chains of rppd pieces, so a drawn core
that splits R0 into segments reads the same, and the model row is back at
0.25 to 0.33 mV (schematic).

Operating points of the stacked sink
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first runs with the stacked sink took several minutes at fast_hot in
dynamic gmin stepping, against about 20 s before, with nodesets on ns that
were still the replica's and none on nin2. The nodesets now hold nin2 and ns
on straight lines through their running values at the three corners.

VREF that depended on its wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An extraction of the fourth cut's core with wire resistance read VREF 6.9 mV
above the capacitance-only one at typ. Core B's injected current (XMCI2, about
8 uA) shared the lead from R0B to the Q2B array, and an error at R0B's bottom
reaches VREF about seven times. The fifth cut gives each junction net one star
node where the resistor's lead, the mirror's feed and a current-free sense line
meet, XMCI2 its own feed, and R0 short wide leads. The first drawing still read
+5.74 mV, because Magic's resistance extraction joins every junction terminal
of a net at one point, the port label if there is one and otherwise the drain
of the net's strongest transistor. A1 and B1 were joined at the far ends of
their sense lines, qb2 at an injection cascode's drain in the PMOS row, and
qa2 got no wire network at all, so the extraction put R0B's current back on the
injection feed. With each net's label on its star, +0.44 mV was left, from the
injection copies at the far end of a 0.4 um VDD bus (+0.41 mV) and R0A's leads
of 19.9 and 13.0 ohm (-0.56 mV). A 5 um TopMetal1 VDD strap, via arrays at R0's
ends and R0's bottom leads on 3 um TopMetal1 leave +0.15 to +0.18 mV (Design
runs, wire resistance).

Ties that were not ties
~~~~~~~~~~~~~~~~~~~~~~~

``layout/rules.py`` counted any pSD outside an NWell as a substrate tie, so the
npn13G2 cells' own rings, which have no contacts, passed LU.b on the fourth
cut. Counting only contacted pSD on VSS metal, 562 of 762 N+ areas lay beyond
20 um (89.9 um at worst). The script now follows the VSS net from its label
through the metal stack and counts only pSD with contacts under that Metal1,
and every npn13G2 ring in the array is contacted and tied into a VSS mesh
(0 of 764 beyond 20 um, 13.5 um at worst).

Contact heads that tilted the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CI run of the fifth cut missed the project's own row tc_box_cancelled
on the extracted core (5.98 ppm/C at typ against 4.02 ppm/C on the schematic),
because the drawn R0A and R0B are two segments each and the second segment's
contact heads add resistance that the schematic's single device did not have.
The schematic now draws both as two segments, which reads 5.98 ppm/C as the
extraction does, and R0A was trimmed in the tc bench at typ: 2 x 83.15 um gave
5.98 ppm/C, 2 x 83.1 um 3.60, 2 x 83.05 um 1.87, and 2 x 82.95 um 5.86 ppm/C
with the tilt turned the other way. R0A stays at 2 x 83.1 um, because
2 x 83.05 um tilts the cold corners further (slow_cold 17.6 against about
14 ppm/C, the crossing ss_cold_hbtwcs_resbcs 35.6 against 33.0 ppm/C) while
typ is within its 5 ppm/C either way. The same CI run failed the model bench,
which looked for a net named rout_tail that the extraction does not name; the
model now takes ROUT_TAIL from the chain from VREF to VSS.

Operating points that stalled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every operating point of the whole reference goes through dynamic gmin stepping,
and its time moves with small changes. With R0 in two segments (2 x 83.15 um),
the tc bench at slow_cold on the schematic ran for more than 18 minutes.
Nodesets on the joints between the segments brought it to 20 s, but in the
next CI run the noise bench at fast_hot on the extracted core ran for more than
15 minutes with them, against 36 s without them, and the CI run was stopped.
With R0A at 2 x 83.1 um and no nodesets on the joints, the tc bench at
slow_cold takes 33 s on the schematic and 51 s on the extracted core, so the
joints have no nodesets. The layout still labels them r0a_1 and r0b_1, so the
extracted core has the schematic's names there for probes.

Start-up peak with the stacked sink
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sink's input now charges two gate-source drops before b I_B flows, and
VREF peaked at 709 mV after a 10 us ramp at slow_cold (639 mV on the fourth
cut, schematic). The start-up peak is a row of the project's own that stays
listed in signoff/pending until a VREF hold is built.

Sixth cut: READY and the VREF hold
----------------------------------

The runs named here are scratch benches in build/design/ready and build/design/dbg
(not kept), on the schematic core unless a note names the extracted one.

Overshoot reproduced
~~~~~~~~~~~~~~~~~~~~

Before dbg_ready, a 10 us ramp followed by a dip to 0.5 V for 20 us peaked at
566, 704 and 947 mV at typ, slow_cold and fast_hot (the dip's return at
slow_cold and fast_hot, the ramp at typ), on the extracted core.

Hold switch leaking when hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 4/2 um core NMOS as the hold switch leaked so much at fast_hot that VREF read
about 530 mV instead of 548 mV. Alone, a 3/10 um core NMOS leaks 20 nA at
0.55 V and 125 C, a stack of two 9 nA. The switch is a 4/1 um thick-oxide NMOS,
46 pA at 125 C, which still pulls 28 uA at 0.2 V from a 1.08 V gate at
slow_cold. VREF is held at or near VSS from about 0.7 V of supply, and rises to
0.2 to 0.4 V while the supply rests at 0.5 V, where the thick-oxide gate is
below its threshold.

Windows too wide, and weak at 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With references at a quarter of the tail the loop windows were about 40 mV
wide and passed while the loops at slow_cold still oscillated with the
start-up's kicks, so VREF peaked at 0.62 V after the release. At 0.45 of the
tail the k nodes sat at 0.83 V of 1.32 V at fast_hot, because the pair's tail
had little headroom at A1's 0.41 V, and the NAND that read them drew enough to
hold the release timer's reset on. The pairs are now 16/4 um, the references
0.4 of the tail, and a release timer of about 6 us covers the loops' last
10 to 20 mV.

Supply trips fooled at a low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A replica of core B's branch (a copy of its gate line and cascode into a long
diode) delivered its current from 0.6 V up, because CASP collapses at a low
supply and gives every cascode room. A comparison of VDD with a copy of core
B's current in rppd passed too, because at 0.6 to 0.8 V both cores hold their
loops at a lower current, and every reference made from the always-on bias
weakens faster than the cores. The supply trip now compares VDD with rppd and a
PMOS threshold, both at copies of core B's current, and a second check
requires core B's copy to pull p above a 0.5/128 um NMOS's gate voltage at a
copy of core B's current, which lies near its zero-temperature-coefficient point.

Time steps lost at READY's edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With dbg_ready in place, ngspice stopped with "Timestep too small" (naming one
of the core's npn13G2 instances) at the moments when a detector output crossed
a logic threshold slowly: the window outputs as the loops settled, the supply
trip on a 1 ms ramp, the release and READY timers, and the recovery after a
dip. The stop moved with any change and with the tolerance. The same deck ran
through with the bench's 10 Ohm source cut to 1 mOhm, and with dbg_ready fed
from a separate ideal supply, and the reference without dbg_ready ran through
at the same tolerance. Turning off self-heating in the npn13G2 instances did not help.
A strong gate sitting at its threshold draws tens of microamps, which through
the 10 Ohm source move VDD, the core and every detector referred to VDD. Every
inverter that reads a detector is now current-starved (0.5/10 um, and
0.15/2 um for the fast dip path), the logic is at L of 2 to 4 um, and the
all-good and READY gates are wired NORs with a weak pull-up, so no series stack
leaves a node floating. A hysteresis loop on the supply trip (a PMOS switched
in by the release) also stopped the simulator and was removed. A filtered
supply for the logic (10 kOhm or 1 kOhm with the decoupling cmim) made things
worse. The start-up and dip benches run at a relative tolerance of 1e-3; at
1e-4 the slow_cold dip still stopped once after the fixes.

The DC operating point of the whole reference with dbg_ready then failed at
typ (gmin and source stepping both failed, and ngspice fell back to a
transient operating point that ran for more than ten minutes), with or without
nodesets on dbg_ready's nodes, with more iterations, more gmin steps or other
pivoting; it converged at slow_cold and fast_hot. KLU found it at typ, but
ngspice's .noise does not run with KLU, and the psrr bench with KLU found the
held state (VREF at 3 mV) at slow_cold. The psrr and noise benches now take
their operating point from a short transient with a 10 us supply ramp
(``optran 1 0 0 50n 150u 10u``), which is how the circuit reaches it. The tc,
stab and model benches still converge from their nodesets. A DC temperature
sweep can still land in the held state: the tc design run at
ss_cold_hbtwcs_resbcs read VREF at 23 to 25 mV from -10 C down (listed in
signoff/pending).

READY late on a dip
~~~~~~~~~~~~~~~~~~~

On a fall from 1.2 V to 0.5 V in 1 us, VREF leaves its 1 % band 75 to 100 ns
after the fall begins, when the supply has dropped by 60 to 80 mV, because the
gate lines cannot follow. The supply trip comes too late, and the first dip
detector, a PMOS from VDD gated by a held copy of VDD against a reference
current, rode down with VDD through the PMOS and let READY fall about 1 us late.
A detector with g following VDD and the held copy as the PMOS's source stopped
the simulator. The dip detector now mirrors the held-gate PMOS's current onto
x against the always-on bias, so x sits at VSS and rises when the supply falls
by about 30 mV faster than 50 mV/us, and x takes READY down through its own
NMOS. READY falls 28, 56 and 8 ns before VREF leaves its band at typ,
slow_cold and fast_hot (dip bench, extracted core). A fast supply drop of more
than about 30 mV therefore also takes READY low for about 15 us.

Noise
~~~~~

The noise post of the design run noise_parts now ranks by noise source, adds
each device's own sources, and checks that the sum of squares meets
onoise_total (within 1e-8 at the three corners). At typ amplifier A gives
58 % of the noise power (RD 16.7 %, its loads 9.9 and 9.1 %, its input pair
7.3 and 6.9 %), amplifier B 17 %, the core 16 % and the bias 8 %; flicker is
7 %. The core's mirror devices alone give 350 to 370 uVrms, flat up to the
loops' 60 kHz bandwidth. Seven attempts on the amplifier are listed below; the
best that starts at every corner is the present amplifier.

Seventh cut: the supply trip
----------------------------

The runs named here are scratch benches in build/explore (not kept) on the
schematic core, unless a note names a design run or the extracted core.

Reference held at 1.08 V in the middle of the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The supply trip compared VDD with pl (0.365 V, a tap of core B's current
in rppd) plus the source-gate voltage of a 0.5/50 um PMOS (MD) at a copy of core
B's current. MD ran about 0.29 V above its threshold, and that overdrive, which
grows with temperature as the mobility falls, cancelled the threshold's fall:
the trip stayed within 1.01 to 1.08 V from -40 to 125 C, while the supply at
which VREF is within 1 % falls by 120 mV over the range. The overdrive also
followed fast rppd (more current) by about 35 mV. With slow MOS, slow junctions
and fast rppd the trip lay at 1.078, 1.082 and 1.073 V at -10, 27 and 125 C
(a scratch run of the sixth cut on a fall at 0.25 mV/us), so VREF stayed held
at 25.6 mV after a ramp to 1.08 V, and the signed-off corners, which run slow
MOS only at -40 C, did not show it. The rows function_crossing and
ready_end_crossing of signoff/durabandgap_crossing.toml hold that case.

Fix. MD is 1.6/20 um and runs in weak inversion, where its source-gate voltage
falls with temperature by about 0.45 to 0.65 mV/K, near the 0.6 to 0.8 mV/K of
the within-1 % supply, and moves only a few millivolts with the rppd corner. pl
moved up to 0.88 of p for the level. The trip now lies 9.5 to 91 mV above the
within-1 % supply and 10.4 mV or more below 1.08 V at twelve corners and
crossings at five temperatures (Design runs, Seventh cut). The least margins
are at -40 C: fs (slow PMOS, fast NMOS) above the within-1 % supply, and slow
MOS with fast rppd below 1.08 V. The spread between these two, 17 mV, comes
from the NMOS corner, which moves the within-1 % supply less than the trip;
no width or length of MD (0.56/7 to 8/50 um) narrowed it.

Attempts. A wider MD at the old tap (1.5 to 3 um) put the trip below the
within-1 % supply, where core B's current already sags and the trip follows it
down. MD at 4/50 um with pl at 0.89 of p met both margins on a fall of
1 mV/us, but its 200 um2 gate on pl, whose source resistance is RQ2's
3.4 MOhm because MQP feeds p as a current, made the trip depend on the rate:
on a fall of 0.25 mV/us it read 10 mV higher (1.080 V at slow MOS with fast
rppd, -40 C). Between the two rates the trip moves by 5 mV at 1.6/20 um and
by 4.6 mV at 0.8/10 um, so the rest of the lag lies outside MD's gate.

Matching. The trip's spread under mismatch came from pl, which follows core
B's current: 4.6 mV sigma at typ, -40 C (20 fixed seeds, scratch) with MQP at
2/7 um, 3.9 mV with MQP at 4/14 um. MQP is 4.2/14 um, which gives p the current
of the earlier 2/7 um copy.

DC operating point at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the new tap, the DC operating point of the whole reference at fast_hot and
1.2 V (the first point of the tc and model benches) failed in gmin and source
stepping, on the extracted core, with the nodesets of the running state, with
no nodesets on dbg_ready, with MD's gate tied to VSS and with pl on a copy
branch of its own; taps at 0.77 of p and below converged, and from 0.80 up
failed. More gmin or source
steps, a smaller gminfactor, KLU, rshunt and pivoting options did not help. A
transient operating point (``optran``) found the running state, but in a DC
temperature sweep it replaces gmin stepping at every step that needs it, and
the tc bench then read 2042 ppm/C at typ; with gmin stepping kept before it,
the sweep at fast_hot started in the held state. RQ1 drawn as two 455 um
halves converges at typ, slow_cold and fast_hot (tc, stab and model benches,
extracted core, 100 s), with VREF and every figure as before. This is the
same dependence on the netlist as in Operating points that stalled, and a
change to dbg_ready can bring it back.

Eighth cut: the trip's mismatch
-------------------------------

The runs named here are scratch benches in build/explore (not kept) on the
schematic core, with 16 fixed seeds of the kit's mismatch models, unless a
note names a design run, a row or the extracted core.

Parts held at 1.08 V when cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. At slow MOS, slow junctions and fast rppd, -40 C, the trip lay 10.4 mV
below 1.08 V on a slow fall, and its mismatch spread, measured on the seventh
cut only at typ, -40 C, where the margin is 64 mV, was 3.9 mV sigma. At that
crossing the spread is 4.5 mV sigma (4.4 mV on the extracted core, whose trip
lies 2.3 mV higher), so samples 2 and 14 of the row
function_crossing_mismatch (extracted core, 10 us ramp to 1.08 V) released,
rose to 547 and 548 mV and were held again, below 50 mV by 66 and 74 us; in
the scratch runs of a slow fall on the extracted core their trips were the
highest of the sixteen (1.0781 and 1.0780 V at 0.25 mV/us). The trip's spread
split into pl, 3.2 mV sigma, and MD's source-gate voltage at MDN's current,
2.9 mV. pl followed
core B's own current (0.95 correlation with core B's source-gate voltage), and
a copy MQP of four times the area left it unchanged. MD's part followed nq
(0.87 correlation): the 1/14 um MQN/MDN pair, at a gm/I of 25/V, set MDN's
current, and MD's I/gm of 66 mV turns that into supply.

Fix. MQN and MDN are 3/42 um: MD's part falls to 1.1 mV sigma and the trip's to
3.3 mV. pl is 9 mV lower (RQ1 halves 447 um, RQ2 6478 um), so the trip lies
at least 17.8 mV below 1.08 V (Design runs, Eighth cut), and all sixteen samples
of the row start.

Attempts. MQN and MDN at 2/56 um gave 1.0 mV for MD's part, and all sixteen
samples of the row started with it, but the DC operating point of the stab
bench at fast_hot failed (gmin and source stepping, extracted core; ngspice
ran into the 30-minute time-out in sign-off). At 1.5/42 and 2/40 um it failed
too; at 2/28, 3/42 and 4/56 um, all at W/L 1/14, it converged. This is the
same dependence on the netlist as in DC operating point at fast_hot.

Rate of the trip fall. The trip lags a falling supply: on a fall at 0.25 mV/us
it read 1.3 mV (seventh cut) and 2.0 mV (MQN and MDN at 2/56 um) below its
value on a fall at 0.0625 mV/us, at slow MOS, slow junctions and fast rppd,
-40 C, a lag of about 7 and 11 us. The trip_fall design run now falls at 0.0625 mV/us from 1.12 V.

Time steps lost in the mismatch run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. In the row function_crossing_mismatch one sample in sixteen stopped
with "Timestep too small" at 6.8 us of the 10 us ramp (VDD near 0.74 V), in a
junction of the extracted core: sample 8 before the fix, sample 7 with MQN
and MDN at 2/56 um.

Fix. bench/startup.cir runs at reltol 1e-4. A 50 ns step limit or gmin of
1e-11 also ran through; reltol 1e-4 gave the same final VREF as 1e-3 in a
sample that ran with both (545.321 mV), at 1.8 times the run time. The
10 us design run at ss_cold_hbtbcs_reswcs (schematic) still stopped, at 42.6 us
in a junction of core A; it is listed in signoff/pending.

Noise
~~~~~

The noise bench read 904, 901 and 912 uVrms at typ, slow_cold and fast_hot in
the signoff run of 5ed512d, against 885, 871 and 889 uVrms on the seventh cut.
The cut changed no device on the cores' nodes; the cause was not looked for.

Ninth cut: core B's current check (not kept)
---------------------------------------------

Reference held when hot with fast passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The check that core B runs at its own current compares p, MQP's copy of
core B's current through the whole rppd chain, with the gate voltage at which
ME (0.5/128 um) sinks MEP's copy of the same current. The eighth cut shortened
the whole chain, from 7500 to 7372 um, to lower the trip's tap pl, and p fell
with it by 1.7 %. ME's gate voltage at MEP's current is highest with slow MOS,
fast rppd (more current) and 125 C: at ss with res, cap and hbt bcs, 125 C it
is 0.631 V against p at 0.610 V (core_check, -21.4 mV of margin). pe stays
low, and VREF stays held at 30.5 mV after a 10 us ramp to 1.08 V on the
extracted core (rows function_crossing_hot and ready_end_crossing_hot, signoff
sim), and in 15 of 16 mismatch samples. The eighth cut's runs read the supply
trip alone, from a running state, and its 10 us crossings put slow MOS with
fast rppd only at -40 C.

Attempts. Each lengthened RQ1A and RQ1B and left RQ2 at 6478 um, so that p
rises and pl, with the supply trip, stays (MQP is a current source).

- Halves of 660 um: 13.4 mV of margin at that crossing with a mismatch sigma
  of 3.9 mV, 3.4 sigma.
- Halves of 730 um (commit b9353eb): 24.7 mV or more at every corner and
  crossing from -40 to 125 C, 6.2 sigma of a 3.99 mV spread where least, and
  the rows at the crossing passed on the extracted core (Design runs, Ninth
  cut). But in the signoff run of that commit the DC operating point of the tc
  bench at slow_cold failed (gmin and source stepping), and ngspice's transient
  fallback landed in the held state (VREF 1.5 mV at -40 C, tc 7162 ppm/C); the
  model bench's at fast_hot failed the same way, and the run was stopped.
- Halves of 740 um: 26.4 mV at that crossing, sigma 4.0 mV; tc, line and model
  converged at the three corners, but the stab bench's operating point at
  fast_hot failed and its transient fallback ran on past 13 minutes.

Single operating points at fast_hot (stab, 1.32 V, 125 C) with halves of 725,
735, 745, 750, 755 and 765 um did not converge within 4 to 10 minutes either;
the dependence on the netlist is the one of DC operating point at fast_hot and
of the eighth cut's MQN and MDN attempts. The circuit stays at the eighth cut,
and the rows are listed in signoff/pending. The next step is a bench whose
operating point does not hang on the netlist (for stab, its four AC runs from
one operating point reached by a supply ramp) before RQ1 is lengthened again.

The core_check bench
~~~~~~~~~~~~~~~~~~~~

A DC sweep of a sink at p found no operating point at 125 C at two corners,
and ran in gmin stepping for more than 20 minutes at four others. A transient
with a sink at p lowered pl with it; runs with a 90 mV rise of p at the start,
for a negative margin, stopped with "Timestep too small" at 43 to 78 us at ss
when cold, and runs that stopped only once pe was below 0.1 or 0.5 V stopped on
a time step as pe fell, in 24 of 60 runs in all. The bench now drives a current
from p into pl, which moves p and leaves pl within a few millivolts, and stops
once pe is below 0.95 V; all 60 runs with RQ1 halves of 730 um finished. It
ramps p at about 0.17 mV/us on the eighth cut (0.28 mV/us with 730 um halves);
an earlier form that ramped p at 0.22 mV/us read about 1 mV more margin than a
DC sweep, where one ran (ss with fast passives, 125 C, eighth cut).

Misses recorded
---------------

.. list-table::
   :header-rows: 1

   * - row
     - attempt
     - result
   * - vref_sigma
     - 1, first cut (N1 = 24, units of the architecture's areas)
     - 3.99 % at typ, 50 fixed seeds
   * - psrr
     - 1, first cut
     - 12.7 dB at typ, 10.7 dB at slow_cold
   * - psrr
     - 2, mirror units at L = 14 um (design run, typ)
     - 0 dB, worse, reverted
   * - startup_10us
     - 1, bias filter at 8 kHz
     - 152 us at typ
   * - startup_10us
     - 2, bias filter at 26 kHz
     - start-up failed, reverted
   * - startup_10us
     - 3, input pair at W = 10 um, L = 20 um for twice the first-stage gain
     - 157 us at typ (phase margins 56.8 and 56.5 deg), reverted
   * - tc_box
     - 1, trimmed at typ (23.0 ppm/C)
     - 45.0 ppm/C at slow_cold, 25.4 ppm/C at fast_hot
   * - vref_sigma
     - 2, second cut (N1 = 32, G_A near 2.8, larger pairs and sink)
     - met, see the README's results
   * - psrr
     - 3, second cut (CASP follows VDD, cascoded second-stage sinks, VDD-side rppd over NWell)
     - met, see the README's results
   * - tc_box
     - 2, second cut (leak dummies, zero-slope cores, b/a = 5/8)
     - met, see the README's results
   * - startup_10us
     - 4, firm kick, VREF hold and filter bypass (Second cut, Start-up, attempt 4)
     - aborted by runaway at all three corners, reverted
   * - startup_10us
     - 5, first cut's start-up with its detector at L = 4 um and a 0.6 uA pull-up
     - 122 us at typ, 75 us at fast_hot, VREF stuck at 776 mV at slow_cold, reverted
   * - startup_10us
     - 6, amplifiers biased from a resistor current, RF and CF removed (Second cut, Start-up, attempt 6)
     - 53.6, 63.8 and 54.0 us, PSRR 7.3 to 8.2 dB, reverted
   * - startup_10us
     - 7, amplifiers biased from a self-biased current with its own start-up (Second cut, Start-up, attempt 7)
     - 57.9, 63.8 and 118 us, PSRR 22 dB, reverted
   * - startup_10us
     - 8, the same current cascoded, started from GA (Second cut, Start-up, attempt 8)
     - 66.6 and 72.3 us, core A off at fast_hot, PSRR 41.7 to 47.2 dB, loop A 38.3 degrees, reverted
   * - startup_10us
     - 9, attempt 8 with a gate-line clamp, a delayed sink bias and RZ at 300 um (Second cut, Start-up, attempt 9)
     - 44.4, 51.9 and 47.6 us on the extracted core with a 2/1 um clamp; 44.4, 49.1 and 47.5 us with the 5/1 um clamp, kept as the third cut
   * - startup_10us
     - 10, third cut with the second stage at 30/5 um (Second cut, Start-up, attempt 10)
     - 30.3, 34.9 and 36.6 us, VREF peaks 567 to 782 mV, but box TC 29.6 and 41.4 ppm/C at typ and fast_hot
   * - startup_10us
     - 10, the same with R0A at 166.8 um (Second cut, Start-up, attempt 10)
     - every row met (30.5 to 39.1 us, peaks 572 to 787 mV), kept as the fourth cut once its operating points were mended
   * - copies_tracking
     - 1, stacked cascode sink and MLO (Fifth cut, copies that did not track)
     - a 75, 165 and 57 ppm, b 106, 212 and 434 ppm spread at typ, slow_cold and fast_hot;
       kept as the fifth cut, since VREF's bow (0.18 mV) and box TC at typ (3.6 ppm/C) are met
   * - copies_tracking
     - 2, sink cascodes at L = 20 um; PMOS cascodes at L = 8 um
     - b 943 ppm at fast_hot; a 246 ppm at typ; not kept
   * - copies_tracking
     - 3, CASP 33 mV lower
     - a 44, 101 and 63 ppm, b 125, 250 and 415 ppm; not kept
   * - copies_tracking
     - 4, twelve sizings of the sink units, sink cascodes and PMOS cascodes
     - b at best 198, 255 and 103 ppm (sink units 24/30 um); not kept
   * - noise
     - 1, tail 8/10 um alone
     - 578 uVrms at typ, VREF 14.8 mV low from the load's offset; not kept
   * - noise
     - 2, tail 4.6 times and loads 20/20 um in four fingers
     - 610 uVrms; VREF at slow_cold oscillates between 260 and 420 mV after start-up; not kept
   * - noise
     - 3, as 2 with CC four times (164 um square)
     - 621 uVrms, margins 99 to 115 deg; slow_cold settles only after about 100 us; not kept
   * - noise
     - 4, as 3 with RD 100 um and CD 126 um square
     - 552, 535 and 581 uVrms; VREF ends at 245 mV at slow_cold; not kept
   * - noise
     - 5, as 3 with RD 100 um
     - VREF ends at 231 mV at slow_cold; not kept
   * - noise
     - 6, RD 100 um alone
     - 896 uVrms; the bias copy's and diode's noise rise when RD stops filtering them; not kept
   * - noise
     - 7, a three-times tail with loads 15 um and CC 100 um
     - VREF oscillates at slow_cold, as in 2; not kept
   * - ready_valid_dip
     - 1, dip detector on a held g, kd riding with VDD
     - READY falls 0.2 to 1.2 us after VREF leaves its band
   * - ready_valid_dip
     - 2, held h as the source of a PMOS gated by a following g
     - ngspice stopped at typ and slow_cold; not kept
   * - ready_valid_dip
     - 3, mirrored held-gate detector with its own NMOS on READY
     - count 0 at the three corners, 8 to 56 ns to spare; kept
   * - line
     - second cut with the first cut's start-up
     - missed at fast_hot and -40 C, because the core has not started when the first step at
       1.08 V is averaged

In the first cut PSRR at 10 kHz was set by the loops' gain there (about 20 dB,
from the stab bench) against an open-loop path of about +15 dB from VDD to
VREF above the loops' crossover. The second cut removed most of that path
instead of raising the loop gain.
