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

