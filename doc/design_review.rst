Design review
=============

The plan in the architecture was reviewed before design work by reviewers who took no part in
it and were given only the specification and the architecture. They worked concrete cases by
hand calculation, and each row is a fault that they showed, with the fix in the design as built
and the run or test that covers it.

.. list-table:: Findings of the first reading
   :header-rows: 1
   :widths: 34 8 34 24

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Core B shared R0 with core A. Vbe_B sits about 37 mV higher, so the first cut gave
       87 ppm/°C.
     - high
     - Core B has a separate R0B, whose length is set in ``xschem/dbg_core.sch``.
     - ``make tc`` at typ.
   * - Zero slope was set on the branch current. Because rppd drifts by 170 ppm/K, a flat
       current gives about 181 ppm/°C at VREF.
     - high
     - Fixed in the second cut. R0A and R0B set each core's V = R1·I near flat at 42 °C (6.1 and
       5.3 µV/K at typ in the design run, made before the last trim of R0A for the process
       tilt), and the tc bench gives 13.5, 8.9 and 18.7 ppm/°C on the extracted core.
     - The tc bench at all three corners, and the core design run that prints each core's slope.
   * - The plan took η ≈ XIS/NF and x_B ≈ 0.25, which put VREF at 414 mV.
     - high
     - Corrected in the plan. The design uses b = 3/4 (a 30 µm copy against 40 µm units) with
       R1B = R1A, so I_inj = I_A gives x_B near 0.43.
     - ``make mc`` and the vref and tc benches.
   * - Core B's start-up sensed a branch node, which I_inj holds within 20 to 30 mV of its
       running value with core B off. Amplifier B's tail came from core B, so VREF rose to
       about 1.9 V.
     - high
     - Each start-up senses the gate line of its core, and amplifier B's tail comes from core A.
       With core B held off VREF rises to 1.03 to 1.26 V, and after release core B comes up
       within 1 µs and VREF is back within 1 % in 36 µs.
     - ``make startup`` at each corner with both ramps, and the design run with core B held off
       (Design runs, section Core B held off).
   * - The copies' drains differed from the branch nodes. At fast_hot Vbe_A is 0.516 V against
       VREF at 0.55 V, and the core's Vsd moves 0.245 V over temperature.
     - medium
     - Every PMOS mirror device is cascoded from CASP. Over -40 to 125 °C at the three corners
       the least source-drain voltage is 103 mV and the copies' drains agree within 2.6 mV.
     - The tc bench, and the headroom design run (Design runs).
   * - The PDK draws a 10 % sigma of IS for each npn13G2 instance whatever its Nx. Single units
       at 1:8 give 6.5 to 8.6 % of VREF against the specification's 3 %.
     - high
     - Each core has 32 separate instances against 256, without m= or Nx. With G_A near 2.8,
       800 µm² input pairs and 1280 µm² sink units, sigma/mean is 2.21 % at typ (it was 3.99 %
       on the first cut with 24 against 192).
     - ``make mc`` with 50 fixed seeds.
   * - R1 ≈ 430 kΩ ignored TNF. The flat point lies near R1/R0 = 6.97, and 430 kΩ gives
       +172 ppm/K.
     - medium
     - R1/R0 is set by simulation to 9.1 for core A. It lies above the plan's 7.0 because the
       junctions run at lower current density and lower Vbe than the plan assumed.
     - The tc bench.
   * - Mirror units of 100 µm² give sigma(b) ≈ 0.85 % and 2.1 to 2.9 % of VREF from sources
       other than the junctions.
     - medium
     - PMOS units are 280 µm² (W 40 µm, L 7 µm) and NMOS sink units 224 µm² (W 8 µm, L 28 µm).
     - ``make mc`` and the stab bench.
   * - VDD-referenced output cascodes give 6.6 to 18 mV of line against 3 mV, and 31 or 23 dB
       of PSRR against 35 dB.
     - high
     - CASP (a quarter-unit copy of core A's current into nine ladder units) and CASN (a cascode
       replica over an rppd) are ground-referenced. PSRR stays open as in the PSRR row below.
     - ``make line`` at -40 and 125 °C, and ``make psrr``.
   * - Where junction and resistor corners cross, the TC tilts by about 29 and 33 ppm/°C,
       against 16.6 and 11.6 ppm/°C at the tied corners.
     - medium
     - None in this phase, because only a trim of the PTAT share cures it and the trim belongs to
       a later phase. On the second cut five crossings exceed 25 ppm/°C (30.8 to 69.0), listed
       in signoff/pending.
     - The crossing runs outside CI (Design runs, sections First cut and Second cut at the
       crossings).
   * - The output cascodes fell into triode when hot, because VREF passes Vbe_A - 0.1 V above
       about 35 °C at typ. The copy's drain then left the branch device's by 45 to 55 mV at
       125 °C, a hinge of 0.5 to 2 mV against 2.27 mV for 25 ppm/°C.
     - high
     - All PMOS mirror devices are cascoded, with drains at V_DP = CASP + Vsg (about 0.84 V at
       -40 °C and 0.78 V at 125 °C at typ). CASN holds the NMOS sink drains near 0.2 V.
     - The tc bench at the three corners.
   * - Amplifier A's bias is a copy of core A's current taken from GA, so its second-stage sink
       follows the amplifier's output. Loop A's phase margin fell from 63° to between 33° and
       47° against the 45° limit.
     - high
     - The bias copy takes its gate through a 2 MΩ rppd and 10 pF cmim low-pass with its corner
       near 8 kHz, because corners at 75 and 26 kHz gave a negative margin and 31° in design
       runs. With the bias from a fixed source loop A has 47.0° at slow_cold and 52.2° at fast_hot
       against 51.3° and 54.8° as designed, so the filtered copy adds margin. Settling, which
       the filter slows to 152 µs at typ against 50 µs, is open and listed.
     - The stab bench gives 52.4° (loop A) and 52.2° (loop B) at typ. ``make startup`` shows
       the settling.
   * - The bench table counted settle_us from t = 0 without saying how the 1 ms ramp is judged.
       VREF cannot enter the 1 % band before 790 to 930 µs into that ramp.
     - low
     - The measurement counts settle_us from t = 0 to the last exit from a 1 % band around the
       final value. It gives no settling time unless the final VREF lies within 528 to 572 mV.
     - The pytest cases in ``tests/test_measure.py``, and ``make startup`` with both ramps.
   * - With the gate line standing still, the supply reaches VREF at about +17 dB, and a loop
       gain of about 33 dB at 10 kHz leaves about 16 dB of PSRR.
     - high
     - The second stage is a PMOS common source from VDD with the Miller capacitor to the gate
       line. On the second cut the open-loop path was removed instead (CASP follows VDD, the
       second-stage sinks are cascoded), and PSRR is 37.5 to 46.4 dB.
     - ``make psrr``.
   * - A Banba core can rest with its junctions off and no differential input. The start-up must
       push until the junctions conduct at -40 °C and release below the running current at
       125 °C.
     - high
     - Release is set near 0.65 of the running current at -40 °C by an rppd sense resistor and
       an NMOS threshold, which falls with temperature.
     - ``make startup`` at each corner.
   * - A single Banba core bows only 0.73 mV peak to peak (8 ppm/°C), so the two-core technique
       must beat one core in simulation.
     - medium
     - Fixed in the second cut by the leak dummies. After the best straight line VREF bows 0.91,
       0.74 and 1.15 mV against 1.58, 1.64 and 1.31 mV for core A at typ, slow_cold and
       fast_hot, so the two cores beat one at every corner.
     - The core design run that prints each core's bow beside VREF's (Design runs).
   * - Raising I_inj/I_A from 1 to 3 lowers G_A from 3.9 to 2.9 and b/a from 0.71 to 0.59, at a
       cost of 2·ratio·I_A in supply current.
     - low
     - The second cut uses I_inj = 3 I_A, with b/a = 5/8 and G_A near 2.8 from the fit, at
       47.7 µA of supply current. The model, not built yet, is to record the trade.
     - The model (``make model``).

.. list-table:: Cases of a second reading of the plan
   :header-rows: 1
   :widths: 34 8 34 24

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Start-up at -40 °C was worked only with zero amplifier offset. A release at 1.6 of
       2.8 µA leaves 0.4 mV of drive against the amplifier's offset.
     - high
     - The junctions run at lower Vbe (0.69 V at -40 °C), and release near 0.65 of the running
       current leaves the branch node within about 75 mV of Vbe, which gives tens of mV of
       drive. With ±1.5 mV at amplifier A's input the reference started and settled in all
       sixteen runs at -40 and 125 °C, but VREF moved by 24 mV per mV (see the junction row).
     - The skewed start-up design run at typ and slow_cold, both ramps (Design runs).
   * - A stability bench that breaks the loop removes the gate line's load, so the margin it
       prints is not that of the circuit.
     - medium
     - Fixed. The stab bench injects voltage and current at the amplifier output (Tian's
       method), with the gate line and dbg_bias on the loop side.
     - The stab bench.
   * - A reference stuck at a wrong voltage can settle within 1 % of its final value and pass
       the 1 ms row.
     - medium
     - Already handled by the window on the final VREF in the settling measurement (first
       table).
     - A pytest case in ``tests/test_measure.py`` with VREF stuck at 600 mV.
   * - The corner crossings were to run only in the model, so no transistor run showed start-up
       and line there.
     - medium
     - The start-up and line benches ran on transistors at ten crossings outside CI. VREF starts
       within 528 to 572 mV at all of them. On the second cut the start-up, line and tc benches
       ran there again, and their misses are listed in signoff/pending.
     - The crossing design runs (Design runs, section First cut at the crossings).

.. list-table:: Cases of the second round, on the first cut and the revised plan
   :header-rows: 1
   :widths: 34 8 34 24

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - PSRR was 12.7 dB at 10 kHz. CASP was ground-referenced, so each mirror device took the
       whole supply ripple on its source-drain voltage near the edge of saturation.
     - high
     - CASP follows VDD (a diode and an rppd drop from VDD, fed by an NMOS sink), so every
       mirror device keeps a fixed V_M. That alone left 17.5 dB. The amplifiers' second-stage
       sinks are now cascoded and the rppd resistors on VDD-referenced nodes sit over an NWell
       at VDD (Design notes).
     - ``make psrr`` at the three corners.
   * - Two cores bowed more than one (2.57 against 1.75 mV after the best line at typ), because
       the Q2 array's collector leakage lifts ΔVBE above 100 °C.
     - high
     - 36 off npn13G2 instances of Nx = 10 on each Q1 node give that node k/(k + 1) of the Q2
       node's leakage at 125 °C. R0A, R0B and b/a come from a fit of both cores' V(T).
     - The ``core_fit`` and ``cores`` design runs and the tc bench at the three corners.
   * - Sigma/mean was 3.99 % with 24 mV of VREF per mV at amplifier A.
     - high
     - Three units of injection lower x_B, so b/a = 5/8 cancels the bows and G_A is about 2.8.
       N1 is 32, the input pairs are 800 µm² and the sink units 1280 µm².
     - ``make mc`` (50 fixed seeds at typ).
   * - Start-up took 120 to 180 µs, and VREF peaked near 1 V.
     - high
     - Open. The first cut's start-up stands after a fourth attempt with a hold and a filter
       bypass ran away (Design notes). Listed in signoff/pending.
     - ``make startup`` at the three corners, both ramps.
   * - Line missed 3 mV at three cold crossings, in the step at 1.08 V.
     - medium
     - CASP follows VDD, so the supply reaches only the cascodes. Line now holds within
       1.1 mV at nine crossings. At fs_cold the start-up has not finished at the first step
       (7.38 mV), which stays listed with the start-up.
     - The crossing design runs (Design runs, section Second cut at the crossings).
   * - The sigma budget could not close at G_A ≈ 4 (reviewer's finding 6).
     - high
     - G_A is about 2.8 with I_inj = 3 I_A, at 48 µA of supply current.
     - ``make mc``.
   * - Equal leakage over-corrects (reviewer's finding 7).
     - medium
     - The dummies' count follows ε1 = ε2 k/(k + 1), not equal leakage.
     - The tc bench at fast_hot, where the leakage is largest.
   * - VREF overshoots at power-up whatever the order of the cores (reviewer's finding 8).
     - high
     - Open. A clamp released a fixed time after both start-ups let go was built and failed
       through the filter bypass (Design notes). Listed in signoff/pending.
     - ``make startup``, whose measurement now prints vref_peak_mv.

The third cut changed the amplifiers' bias and added the gate-line clamp and
the delayed sink, so it was reviewed the same way, by a reviewer who took no
part in it and was given the specification, the plan and the change. The
reviewer ran ngspice decks of the schematic netlists (with the gate-line clamp
at 5/1 um, as it stands) at the signed-off corners
and two crossings, with three mismatch seeds at slow_cold, and did not run the
extracted core, TC, line, noise or the full mismatch set.

.. list-table:: Cases of the review of the third cut
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - VREF stays at 0.93 to 0.98 V from 12 to 30 us after a 10 us ramp at slow_cold, and
       peaks at 0.95 to 1.18 V over the corners and supplies (0.78 V after a 1 ms ramp).
     - high
     - Partly. The first stages slew out1 with about 0.2 uA while both gate lines sit low.
       The fourth cut's second stage has a sixteenth of the gate area, with R0A fitted again,
       and VREF peaks at 0.57 to 0.79 V (Design notes, attempt 10), still above 600 mV at
       slow_cold and fast_hot. Listed in signoff/pending.
     - ``make startup``, whose measurement prints vref_peak_mv.
   * - Loop A's phase margin is 49.2 degrees at fast_hot and 1.08 V, below the plan's
       55 degrees (the limit is 45).
     - low
     - The fourth cut's smaller second stage moves out1's pole up: 72.7 to 78.4 degrees for
       loop A (README).
     - The stab bench at the three corners.
   * - Settling at slow_cold is within 0.7 to 1.3 us of the 50 us limit, and mismatch seeds
       moved it between 46.6 and 49.3 us.
     - medium
     - The fourth cut settles in 30.5 to 39.1 us on the extracted core (README) and at the
       crossings as listed in Design runs.
     - ``make startup``, the crossing design runs.

The reviewer found the self-biased current started in every transient run
(its diode current reached 196 nA by 12 us at slow_cold, with CASN not yet
valid), the clamps off in steady state (at most 2.96 nA against 388 nA of
amplifier bias, at the fs crossing with a mismatch seed), PSRR of 41.9 to
48.9 dB with MPJ's path moving it by less than 0.5 dB, and 49.0 uA of supply
current at typ.

The fourth cut was measured again from outside the sign-off (current probes in
the output copies, an extraction with wire resistance, a reading of the drawn
core and of the rule script), and the rows below are the cases that the third
round of review found, with the fifth cut's fix.

.. list-table:: Cases of the third round, fixed in the fifth cut
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The cores cancel their bows (V_A - 5/8 V_B bows 0.075 mV at typ), but VREF bows
       0.85 mV. a falls by 256 ppm from -40 to 125 C and b bows by 504 ppm.
     - high
     - The NMOS sink's input is stacked like its output, so MN1's drain sits at MN2's, and
       MLO adds the junction leakage that the a copy lacked against its branch at 125 C.
       VREF bows 0.18 mV and the box TC at typ is 3.6 ppm/C. The copies' spreads stay above
       50 ppm (57 to 165 ppm for a, 106 to 434 ppm for b) after four recorded attempts, and
       that target stays in signoff/pending.
     - The copies and core_tc design runs at the three corners (Design runs), and the rows
       tc_box_cancelled and vref_bow of the project's own at typ.
   * - Wire resistance moves VREF at 27 C by +6.93, +6.37 and +7.63 mV; core B's injected
       current shares R0B's lead.
     - high
     - Star junction nodes with current-free sense lines, the injection on its own feed, wide
       leads for R0 and a TopMetal1 VDD strap. +0.16, +0.15 and +0.18 mV.
     - The wire-resistance design run (Design runs).
   * - The rule script passes LU.b on the npn13G2 cells' uncontacted rings; with contacted
       ties only, 562 of 762 N+ areas lie beyond 20 um.
     - high
     - The script counts only contacted pSD on VSS metal and prints what it found; every
       ring in the array is contacted. 0 of 764 areas beyond 20 um, 13.5 um at worst.
     - ``make rules``, run by ``make test`` on the drawn core, and tests/test_rules.py with
       uncontacted rings, rings off VSS and a single cross of ties, which fail.
   * - R0A and R0B are single strips 40 um from the ladders' centroid, R0B with a 3 um gap
       beside it along 148.6 um.
     - medium
     - Each is two segments in one column inside the ladder row with 200 um units on both
       sides, and ROUT_TAIL has a dummy of its own length.
     - LVS, and the layout's picture.
   * - The mirror row and the ladders are plain interleaves, so second moments differ
       (314.5 against 282.5 pitch² for A1 and A2).
     - medium
     - ABBA-like orders with equal centroids and second moments within each pair (59 and
       59.25 pitch² for the a branch and copy, 83.5 and 83.2 for the b ones, 108 for the
       ladders).
     - LVS, and the arrangement table in the design description.
   * - The design runs' post imported the removed schematic writer, so core_tc and the fit
       failed.
     - medium
     - It reads the sizes from the core's netlist.
     - The core_tc and core_fit design runs at the three corners.
   * - dbg_amp's clamp note said the gate line sits above INP while running; at slow_cold INP
       sits 115 and 161 mV above it.
     - low
     - The note now says that the gate line sits up to 0.17 V below INP, under the clamp's
       threshold, so the clamp draws at most 0.22 nA.
     - Reading of ``xschem/dbg_amp.sch``.
   * - One row and one column of ties cannot meet LU.b over a large array: a point 89 um
       from every tie stays 36.9 um from a cross.
     - medium
     - Every ring is contacted instead, which puts a tie within about 3 um of every junction.
     - tests/test_rules.py, whose cross of ties over a 200 um array fails at 97.5 um and whose
       40 um grid of ties passes at 17.5 um.

The fifth cut changed the NMOS sink's topology and took CASN out of the core,
so it was reviewed the same way, by a reviewer who took no part in it and was
given the specification, the plan and the change. The reviewer ran the
schematic netlists of the fifth cut and of the fourth cut side by side (tc,
line, psrr, start-up, a 0.5 V dip, slow supply sweeps, the copies run with
more ammeters and 50 mismatch seeds) at the three corners and several
crossings, and did not run the extracted core, the 1 ms and 10 ms ramps, stab
or noise.

.. list-table:: Cases of the review of the fifth cut
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - PSRR at 10 kHz and 1.08 V is 32.66 dB at the crossing ss_cold_hbtwcs_resbcs against
       35 dB (32.38 dB on the fourth cut). 1.08 V sits on a knee there: amplifier B's input
       error grows from -0.19 mV at 1.10 V to -0.42 mV at 1.06 V with B1 at 0.74 V.
     - high
     - None in this cut; the case is a row of the design runs (psrr_crossing) and is listed
       in signoff/pending. Every other crossing gives 42.7 dB or more.
     - The psrr design run at the ten crossings (Design runs).
   * - VREF peaks higher at power-up: 709 against 659 mV after a 10 us ramp at slow_cold,
       859 against 838 mV at fast_hot, and 955 against 925 mV after a dip to 0.5 V. During
       the dip the b copy's cascode has 5 mV left, because the sink's input needs two
       gate-source drops.
     - medium
     - None in this cut. The start-up peak stays listed in signoff/pending; a VREF hold must
       cover it, and any assist that lifts the sink's gate must lift nin2 to about 0.69 V.
     - The startup bench (vref_peak_mv); the dip was a deck of the reviewer's.
   * - The copies miss their 50 ppm target: b spreads 435 ppm at fast_hot and 513 ppm at
       ff_hot_low_supply, mostly from 2.2 nA of gate current in MN1 and MN2 at 125 C. MNC's
       gate (0.19 nA) now also draws from the sink's input. VREF's bow at typ has 24 uV of
       margin against the project's 0.2 mV.
     - low
     - Listed in signoff/pending with four recorded attempts (Design notes).
     - The copies design run.
   * - The headroom design run found no operating point at slow_cold (on both cuts), with
       nodesets of its own from 25 C.
     - low
     - It includes the benches' nodesets and sweeps from the run's temperature, as the tc
       bench does.
     - The headroom design run at slow_cold.

The reviewer found the stacked sink's headroom sound: at 1.08 V and -40 C nin2
is 0.68 to 0.72 V at slow_cold and the cold crossings, the b copy's cascode
keeps at least 127 mV above its saturation voltage, MNC at least 63 mV and
MN2 at least 33 mV. MLO's leakage is 2.06 times A2's at 125 C at typ, 2.10
times at fast_hot and 2.00 times at ff_hot_low_supply. Line holds within
0.40 mV at slow_cold, and 50 mismatch seeds give 2.09 % against 2.25 % for the
fourth cut, a change within the sampling noise because the two sets share only
part of their draws.

The third round also found the cases below in the power-up, READY and noise
plans; the sixth cut answers them.

.. list-table:: Cases of the third round, answered in the sixth cut
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - VREF overshoots on every fast supply trajectory: 572 to 787 mV after a 10 us ramp,
       921 mV when a dip to 0.5 V ends at fast_hot, above 600 mV for 1 ms of a 10 ms ramp,
       and an oscillation while the supply rests at 0.7 V at slow_cold (entry 6).
     - high
     - dbg_ready holds VREF at VSS through a thick-oxide switch until the loops hold, core B
       runs at its own current, no dip is in progress and the supply is above its trip. VREF
       peaks at 552 to 555 mV on the 10 us and 1 ms ramps and the dip at the three corners.
     - The rows peak_10us, peak_1ms and peak_dip; the design runs of Sixth cut: power-up
       and READY
       (ramps of 1 us and 10 ms, a dip to 0.8 V, a rest at 0.7 V, a slow fall, the ten
       crossings).
   * - Noise 921 to 935 uVrms; the design runs ranked by ngspice's per-device totals, which
       are wrong for the kit's OSDI devices (entries 7 and 12).
     - medium
     - The noise design run ranks by source and checks the sum against the total. Seven
       attempts on the amplifier's tail, loads, CC, RD and CD lowered the noise to 535 to
       610 uVrms but broke start-up at slow_cold; the core's mirrors alone give 350 to
       370 uVrms inside the loops' bandwidth. Not met; listed in signoff/pending.
     - The noise_parts design run at the three corners (Design notes, Noise).
   * - READY rising with the hold's release reads a good supply for 1.8 us while VREF is
       near 0 V (entry 10).
     - high
     - READY rises a second timer (about 7 us) after the release, and VREF is within 1 % 4
       to 6 us after the release.
     - The rows ready_valid_10us, ready_valid_1ms and ready_valid_dip (READY high while VREF
       is more than 1 % off, counted), and the planted fault of the ready timer's capacitor.
   * - No fixed delay fits; a timer long enough at fast_hot breaks 50 us at slow_cold
       (entry 11).
     - high
     - The release follows windows on both amplifiers' inputs and the core-current check; the
       timers only cover the loops' last 10 to 20 mV and VREF's rise. READY at 38.7, 45.5
       and 40.1 us after a 10 us ramp.
     - The row ready_10us (at most 50 us) at the three corners.
   * - A trip where the cores regulate is not where VREF is within 1 %; a junction-referenced
       trip moves from 0.94 V cold to 0.56 V hot (entry 13).
     - medium
     - The within-1 % supply was measured first (supply_dc design run: 0.952, 1.034 and
       0.846 V at typ, slow_cold and fast_hot, up to 1.044 V at the crossings). The trip
       compares VDD with core B's current in rppd plus a PMOS threshold, and sits between
       that supply and 1.08 V.
     - The supply_dc and trip design runs at the three corners and ten crossings (Design
       runs).
   * - Filed later: at ss, hbt wcs, res bcs the trip lay above 1.08 V from -10 to 60 C.
     - high
     - MD in weak inversion, pl raised: trip above the within-1 % supply, below 1.08 V.
     - Row function_crossing; trip_fall design run, five temperatures.
   * - Filed later: at ss, hbt wcs, res bcs, -40 C two of sixteen mismatch samples stayed
       held at 1.08 V.
     - high
     - MQN and MDN 3/42 um, pl 9 mV lower: trip spread 3.3 mV sigma.
     - Rows function_crossing_mismatch and ready_end_crossing_mismatch.
   * - Filed later: at ss with every passive fast, 125 C, VREF stays held at 30 mV.
     - high
     - Not mended: longer RQ1 gave 24.7 mV of margin but broke DC operating points; listed in
       signoff/pending.
     - Rows function_crossing_hot and ready_end_crossing_hot; core_check design run.
