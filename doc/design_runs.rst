Design runs
===========

These runs are made outside CI from ``bench/design/design.toml``, on the schematic netlists. The sections after the second cut's fit were made on the first cut and were not rerun.
Its corners hold the three signed-off corners and the crossings of the MOS, junction and
resistor corners that the specification's ranges allow. No circuit file was changed for them.
Each command below was run from the project's root as it stands, and ``--out`` keeps each
family's runs in its own folder. A run's log is ``build/design_runs/FAMILY/spec/BENCH/WHERE/run.log``,
with ``post.log`` beside it.

.. list-table:: Corners of the design runs
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (°C)
     - hbt
     - res
     - cap
   * - typ
     - tt
     - 1.2
     - 27
     - typ
     - typ
     - typ
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs
     - wcs
     - wcs
   * - fast_hot
     - ff
     - 1.32
     - 125
     - bcs
     - bcs
     - bcs
   * - ss_cold_hbtwcs_resbcs
     - ss
     - 1.08
     - -40
     - wcs
     - bcs
     - wcs
   * - ss_cold_hbtbcs_reswcs
     - ss
     - 1.08
     - -40
     - bcs
     - wcs
     - wcs
   * - ff_hot_low_supply
     - ff
     - 1.08
     - 125
     - bcs
     - bcs
     - bcs
   * - ff_hot_hbtwcs_resbcs
     - ff
     - 1.08
     - 125
     - wcs
     - bcs
     - typ
   * - ss_cold_fast_passives
     - ss
     - 1.08
     - -40
     - bcs
     - bcs
     - bcs
   * - ff_hot_slow_passives
     - ff
     - 1.32
     - 125
     - wcs
     - wcs
     - wcs
   * - sf_cold, fs_cold
     - sf, fs
     - 1.08
     - -40
     - typ
     - typ
     - typ
   * - sf_hot, fs_hot
     - sf, fs
     - 1.08
     - 125
     - typ
     - typ
     - typ

Second cut: each core's bow and the fit
---------------------------------------

``bench/design/core_tc.cir`` sweeps temperature in 1 K steps from 25 C to both
ends. The post ``cores`` of ``bench/design/figures.py`` gives each core's
V = R1 I from its branch nodes, its slope at 42 C and its bow after the best
straight line beside VREF's. The post ``fit`` gives, from the same sweep, the
R0A and R0B lengths that make each core flat at 42 C, the ratio c = b/a that
gives the least box TC of V_A - c V_B, and that TC at the drawn 5/8. Each
corner runs at its own supply, and the schematic core is simulated. These runs
were made with R0A at 167.2 um, before the last trim to 167.7 um.

.. code-block:: sh

   signoff sim bench/design/design.toml core_tc --corner typ,slow_cold,fast_hot --schematic -j 3 --out build/design_runs/core_tc
   signoff sim bench/design/design.toml core_fit --corner typ --schematic --out build/design_runs/core_fit

.. list-table:: Each core's bow and slope beside VREF's (second cut)
   :header-rows: 1

   * - Corner
     - Bow of V_A (mV)
     - Bow of V_B (mV)
     - Bow of VREF (mV)
     - Slope of V_A, V_B, VREF at 42 C (uV/K)
   * - typ
     - 1.58
     - 2.40
     - 0.91
     - 6.1, 5.3, 5.8
   * - slow_cold
     - 1.64
     - 2.43
     - 0.74
     - 14.4, 16.2, 7.3
   * - fast_hot
     - 1.31
     - 2.16
     - 1.15
     - 23.8, 19.2, 21.6

VREF bows less than core A alone at all three corners, so the two cores beat
one. The process tilts both cores by up to 24 uV/K at fast_hot, and VREF keeps
a slope there because the two tilts differ.

.. list-table:: The fit at typ (second cut)
   :header-rows: 1

   * - Figure
     - Value
   * - R0A for zero slope of V_A at 42 C
     - 167.83 um (167.2 um in the run, 167.7 um drawn)
   * - R0B for zero slope of V_B at 42 C
     - 179.22 um (178.6 um drawn)
   * - c = b/a with the least box TC of V_A - c V_B
     - 0.637, 1.09 ppm/C
   * - Box TC of V_A - c V_B at the drawn c = 5/8
     - 1.34 ppm/C
   * - G_A = V_A / (V_A - c V_B) at c = 5/8
     - 2.77

R0A was trimmed in the tc bench rather than set from the fit, first for a flat
VREF at typ (the NMOS sink's ratio sits about 0.6 % above 5/4) and then by
-7 uV/K for the process tilt at fast_hot, to 167.7 um. The box TC of the combination is about 1 ppm/C, while
the tc bench gives 9 to 22 ppm/C, so the rest of VREF's TC comes from the
output stage (the sink's ratio and the copies' leakage when hot), not from the
cores.

Output noise by device
----------------------

``bench/design/noise_parts.cir`` runs .noise at VREF from 10 Hz to 100 kHz at
typ on the schematic, and the post ``noise`` of ``bench/design/figures.py``
ranks the devices by the integrated output noise that ngspice lists for each.
Those per-device figures of the OSDI devices do not add up to onoise_total
(their root sum of squares is about 100 times larger), so only their ranking
and shares of the sum of squares are used here.

.. code-block:: sh

   signoff sim bench/design/design.toml noise_parts --corner typ --schematic --out build/design_runs/noise_parts

.. list-table:: The five largest contributions at typ (total 1183 uVrms)
   :header-rows: 1

   * - Rank
     - Device
     - Share of the sum of squares
   * - 1
     - amplifier A, load M4
     - 17.9 %
   * - 2
     - amplifier A, load M3
     - 17.0 %
   * - 3
     - amplifier A, input M1
     - 12.7 %
   * - 4
     - amplifier A, input M2
     - 12.6 %
   * - 5
     - core A, branch unit MPA2
     - 9.6 %

Amplifier A's first stage gives about 60 % of the noise, its PMOS loads more
than its input pair. The loads (W 5 um, L 20 um) are the next step towards the
stretch row's 400 uVrms.

Fifth cut: copies against their branches
----------------------------------------

``bench/design/ammeters.py`` writes a copy of the core's netlist
(``dbg_core_probe``) with a zero-volt source at the source of every PMOS mirror
device, at the drain of every cascode, and at the sink's devices; MLO sits
behind the a copy's ammeter, so a counts the copy and its leak dummy together.
``bench/design/copies.cir`` sweeps the whole reference with that core from the
run's temperature to both ends in 5 C steps, and the ``copies`` post of
``bench/design/figures.py`` prints each ratio's spread (peak-to-peak against
its value at 27 C) and bow (after its best straight line).

.. code-block:: sh

   make probes
   signoff sim bench/design/design.toml copies --corner typ,slow_cold,fast_hot --schematic -j 3 --out build/design_runs/copies5

.. list-table:: Ratios against 27 C, at -40 / 125 C, with spread and bow, in ppm (fifth cut)
   :header-rows: 1

   * - ratio
     - typ
     - slow_cold
     - fast_hot
   * - a, the a copy and MLO against A2's branch
     - +44 / -16 (75, 34)
     - +72 / -93 (165, 9)
     - +32 / +38 (57, 65)
   * - the a copy's channel against A2's (mirror devices' sources)
     - +44 / -67 (111, 4)
     - +72 / -105 (176, 4)
     - +31 / -49 (80, 3)
   * - b, the sink's output against B2's branch
     - -54 / +29 (106, 41)
     - -95 / +72 (212, 80)
     - +145 / -289 (434, 43)
   * - the b copy's drain against B2's
     - +30 / -104 (135, 58)
     - +54 / -168 (222, 91)
     - +22 / -53 (75, 25)
   * - the sink's input against the b copy (gate leakage at nin)
     - +67 / -145 (212, 21)
     - +17 / -38 (56, 6)
     - +255 / -568 (823, 87)
   * - the sink's mirror, MN2 against MN1
     - -154 / +281 (435, 34)
     - -167 / +277 (444, 17)
     - -142 / +347 (489, 100)

The fourth cut, run at typ with the same ammeters before the change (then from
27 C in 5 K steps, -38 to 122 C), gave a 256 ppm spread (132 ppm bow) for a,
with its drain leakage 1296 ppm against 1445 ppm for A2's branch at 122 C, and
504 ppm (573 ppm bow) for b, with MN2 against MN1 at 386 ppm while ns sat 27 mV
above nin.

Fifth cut: each core's bow and VREF's
-------------------------------------

.. code-block:: sh

   signoff sim bench/design/design.toml core_tc --corner typ,slow_cold,fast_hot --schematic -j 3 --out build/design_runs/core_tc5
   signoff sim bench/design/design.toml core_fit --corner typ,slow_cold,fast_hot --schematic -j 3 --out build/design_runs/core_fit5

.. list-table:: Bows after the best line, 1 K steps from -40 to 125 C at 1.2 V (fifth cut)
   :header-rows: 1

   * - figure
     - typ
     - slow_cold
     - fast_hot
   * - core A's V = R1 I, mV (ppm of its level)
     - 1.500 (1436)
     - 1.574 (1497)
     - 1.460 (1403)
   * - core B's V, mV (ppm)
     - 2.335 (2187)
     - 2.378 (2214)
     - 2.304 (2166)
   * - V_A - 5/8 V_B, mV (ppm)
     - 0.076 (201)
     - 0.105 (276)
     - 0.073 (194)
   * - VREF, mV (ppm)
     - 0.186 (337)
     - 0.203 (365)
     - 0.181 (331)
   * - VREF's slope at 42 C, uV/K
     - -2.3
     - 6.1
     - -4.6
   * - R0A and R0B for zero slope at 42 C, um
     - 166.30, 177.67
     - 168.37, 180.18
     - 165.10, 176.24
   * - b/a that cancels the bows best
     - 0.613
     - 0.622
     - 0.613

The schematic holds R0B at 177.6 um, the typ fit, and R0A at 166.2 um, the
typ fit trimmed in the tc bench for VREF's slope (Design notes), and b/a
stays 5/8, one finger of the b copy, whose box TC of V_A - b/a V_B is within
0.2 ppm/C of the best ratio's at every corner. In ppm of its level VREF bows
337 ppm at typ, against 201 ppm for the cores' difference and 1436 ppm for
core A alone.

Fifth cut: wire resistance
--------------------------

``bench/design/dbg_core_rc.toml`` is ``signoff/dbg_core.toml`` with
``parasitics = "rc"``, so Magic extracts the drawn core with its wire
resistors (about 57,000, most of them in the VSS tie mesh). The vref bench ran
on both extractions at the three corners, about 6 to 7 minutes a corner with
wire resistance, with R0A at 166.3 um in one schematic device, before the
schematic took R0's two segments and R0A its last trim of 0.1 um. Magic's wire resistors have no temperature coefficient, so
this run checks the level at 27 C, not the TC.

.. code-block:: sh

   signoff sim bench/design/dbg_core_rc.toml vref --corner typ --out /tmp/rc_typ
   signoff sim signoff/dbg_core.toml vref --corner typ --out /tmp/c_typ

.. list-table:: VREF at 27 C after a 10 us ramp, extracted core (mV)
   :header-rows: 1

   * - layout
     - corner
     - with wire resistance
     - capacitance only
     - difference
   * - fourth cut
     - typ / slow_cold / fast_hot
     - 558.08 at typ
     - 551.15 / 554.34 / 549.50
     - +6.93 / +6.37 / +7.63
   * - fifth cut, first drawing
     - typ
     - 556.02
     - 550.28
     - +5.74
   * - fifth cut, labels on the stars
     - typ
     - 550.72
     - 550.28
     - +0.44
   * - fifth cut, as drawn
     - typ
     - 550.44
     - 550.28
     - +0.16
   * - fifth cut, as drawn
     - slow_cold
     - 553.98
     - 553.83
     - +0.15
   * - fifth cut, as drawn
     - fast_hot
     - 548.49
     - 548.31
     - +0.18

Shorting each net's wire pieces in turn in the final rc netlist at typ leaves
-0.29 mV from core A's nets, +0.17 mV from core B's, +0.14 mV from the ladder
links, +0.05 mV from VDD and -0.01 mV from VSS. The fourth cut's row is the
measurement made on it before this change, which the design review's third
round reports.

Fifth cut at the crossings
--------------------------

The tc, line, psrr (1.08 V) and start-up benches (10 us ramp to 1.08 V) ran
once at each of the ten crossings on the fifth cut's schematic netlists, one
crossing a command and two to four commands at a time. The line, psrr and
start-up runs were made before R0A's last trim from 166.3 to 166.2 um and
were not repeated; the tc runs are of R0A at 166.2 um. The 1 ms ramps were
not run at the crossings.

.. code-block:: sh

   for X in ss_cold_hbtwcs_resbcs ss_cold_hbtbcs_reswcs ff_hot_low_supply ff_hot_hbtwcs_resbcs ss_cold_fast_passives ff_hot_slow_passives sf_cold sf_hot fs_cold fs_hot; do
     signoff sim bench/design/design.toml tc --corner $X --schematic --out build/design_runs/tc_crossings5/$X
     signoff sim bench/design/design.toml line --corner $X --schematic --out build/design_runs/line_crossings5/$X
     signoff sim bench/design/design.toml psrr --corner $X --schematic --at vdd=1.08 --out build/design_runs/psrr_crossings5/$X
     signoff sim bench/design/design.toml startup --corner $X --schematic --at tramp=1e-5 --out build/design_runs/startup_crossings5/$X
   done

.. list-table:: TC, line and start-up after a 10 us ramp to 1.08 V (fifth cut)
   :header-rows: 1

   * - Corner
     - Box TC (ppm/C)
     - VREF bow (mV)
     - Line (mV)
     - PSRR at 10 kHz, 1.08 V (dB)
     - Settling (us)
     - Final VREF (mV)
     - VREF peak (mV)
   * - ss_cold_hbtwcs_resbcs
     - 33.0
     - 0.200
     - 0.34
     - 32.7
     - 28.8
     - 555.88
     - 678
   * - ss_cold_hbtbcs_reswcs
     - 32.4
     - 0.162
     - 0.43
     - 50.9
     - 36.2
     - 548.11
     - 709
   * - ff_hot_low_supply
     - 9.1
     - 0.079
     - 0.03
     - 49.8
     - 38.3
     - 548.64
     - 771
   * - ff_hot_hbtwcs_resbcs
     - 36.7
     - 0.099
     - 0.02
     - 48.8
     - 39.8
     - 558.51
     - 751
   * - ss_cold_fast_passives
     - 14.1
     - 0.165
     - 0.44
     - 48.2
     - 29.1
     - 550.32
     - 673
   * - ff_hot_slow_passives
     - 18.8
     - 0.088
     - 0.02
     - 46.8
     - 42.7
     - 554.44
     - 782
   * - sf_cold
     - 5.1
     - 0.171
     - 0.36
     - 49.6
     - 30.8
     - 551.36
     - 629
   * - sf_hot
     - 5.1
     - 0.168
     - 0.13
     - 46.8
     - 39.3
     - 550.97
     - 792
   * - fs_cold
     - 2.2
     - 0.098
     - 0.20
     - 42.7
     - 30.9
     - 550.85
     - 561
   * - fs_hot
     - 2.2
     - 0.099
     - 0.08
     - 47.3
     - 45.3
     - 550.70
     - 733

Every crossing settles within 50 us (at most 45.3 us, fs_hot), keeps VREF
within 528 to 572 mV and line within 0.44 mV. PSRR misses 35 dB at
ss_cold_hbtwcs_resbcs (32.7 dB, 32.4 dB on the fourth cut in the review's
run), where 1.08 V sits on a knee of amplifier B's input range; it stays
listed in signoff/pending. The same three crossings as on the fourth cut
exceed 25 ppm/C (33.0, 32.4 and 36.7 ppm/C), each with the junction and
resistor corners apart; they stay listed in signoff/pending.
VREF's bow stays within 0.2 mV at every crossing, so their TC is the process
tilt that a trim of the PTAT share takes out. VREF peaks above 600 mV at nine
crossings.

Fourth cut on the schematic core
--------------------------------

Every bench of ``signoff/durabandgap.toml`` ran once at the three corners with
all four cells as schematics, on the clean-clone checkout of c81c4f5 after its
CI run, beside that run's figures on the extracted core (the README's
results). The settling columns are from the 1.08 V runs.

.. code-block:: sh

   signoff sim signoff/durabandgap.toml BENCH --corner typ,slow_cold,fast_hot --schematic

.. list-table:: The fourth cut on the schematic and on the extracted core (typ / slow_cold / fast_hot)
   :header-rows: 1

   * - row
     - schematic core
     - extracted core (CI)
   * - box TC, -40 to 125 C, 1.2 V (ppm/C)
     - 10.07 / 16.70 / 18.24
     - 10.07 / 16.70 / 18.23
   * - VREF at 27 C (mV)
     - 551.15 / 554.34 / 549.50
     - 551.15 / 554.34 / 549.50
   * - mismatch sigma/mean, 50 seeds
     - 2.25 / 2.26 / 2.24 %
     - 2.09 % (typ)
   * - line at -40 / 125 C (mV)
     - 0.25, 0.17 / 0.31, 0.26 / 0.15, 0.10
     - 0.25, 0.17 / 0.31, 0.26 / 0.15, 0.10
   * - PSRR at 10 kHz, 1.08 V (dB)
     - 51.8 / 48.8 / 50.7
     - 50.9 / 48.7 / 49.8
   * - settling, 10 us ramp to 1.08 V (us)
     - 30.7 / 35.6 / 38.4
     - 30.5 / 34.8 / 39.1
   * - settling, 1 ms ramp to 1.08 V (us)
     - 884 / 960 / 783
     - 884 / 960 / 783
   * - VREF after a 10 us ramp (mV)
     - 551.15 / 553.34 / 547.86
     - 551.15 / 553.34 / 547.86
   * - phase margin, loop A (deg)
     - 76.1 / 78.4 / 72.7
     - 76.0 / 78.4 / 72.7
   * - phase margin, loop B (deg)
     - 80.2 / 82.4 / 78.1
     - 79.3 / 81.5 / 77.2
   * - model against transistors (mV)
     - 0.36 / 0.38 / 0.32
     - 0.36 / 0.38 / 0.31
   * - noise, 10 Hz to 100 kHz (uVrms)
     - 922 / 936 / 928
     - 921 / 935 / 928

Fourth cut at the crossings
---------------------------

The tc, line and start-up benches (10 us ramp to 1.08 V) ran once at the ten
crossings on the fourth cut's schematic netlists (second stage 30/5 um, R0A
166.8 um). The 1 ms ramps were not run at the crossings.

.. code-block:: sh

   X=ss_cold_hbtwcs_resbcs,ss_cold_hbtbcs_reswcs,ff_hot_low_supply,ff_hot_hbtwcs_resbcs,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,sf_hot,fs_cold,fs_hot
   signoff sim bench/design/design.toml startup --corner $X --schematic --at tramp=1e-5 -j 3 --out build/design_runs/startup_crossings4
   signoff sim bench/design/design.toml line --corner $X --schematic -j 3 --out build/design_runs/line_crossings4
   signoff sim bench/design/design.toml tc --corner $X --schematic -j 6 --out build/design_runs/tc_crossings4

.. list-table:: TC, line and start-up after a 10 us ramp to 1.08 V (fourth cut)
   :header-rows: 1

   * - Corner
     - Box TC (ppm/C)
     - Line (mV)
     - Settling (us)
     - Final VREF (mV)
     - VREF peak (mV)
   * - ss_cold_hbtwcs_resbcs
     - 34.4
     - 0.27
     - 29.0
     - 555.74
     - 627
   * - ss_cold_hbtbcs_reswcs
     - 33.2
     - 0.34
     - 36.3
     - 547.65
     - 662
   * - ff_hot_low_supply
     - 18.6
     - 0.10
     - 38.4
     - 547.96
     - 758
   * - ff_hot_hbtwcs_resbcs
     - 32.8
     - 0.09
     - 39.8
     - 557.89
     - 736
   * - ss_cold_fast_passives
     - 12.9
     - 0.31
     - 29.4
     - 550.17
     - 618
   * - ff_hot_slow_passives
     - 17.4
     - 0.09
     - 44.7
     - 552.97
     - 708
   * - sf_cold
     - 9.0
     - 0.27
     - 31.0
     - 551.13
     - 588
   * - sf_hot
     - 9.0
     - 0.19
     - 39.3
     - 550.63
     - 776
   * - fs_cold
     - 12.5
     - 0.15
     - 31.1
     - 550.77
     - 559
   * - fs_hot
     - 12.5
     - 0.15
     - 45.4
     - 550.10
     - 718

Every crossing settles within 50 us (at most 45.4 us, fs_hot) and keeps line
within 0.34 mV. Three crossings exceed 25 ppm/C, each with the junction and
resistor corners apart (hbt wcs with res bcs, or the reverse), against five of
up to 69 ppm/C on the second cut; they stay listed in signoff/pending. VREF
peaks above 600 mV at eight crossings.

Third cut at the crossings
--------------------------

The start-up bench (10 us ramp to 1.08 V) and the line bench ran once at the
ten crossings on the third cut's schematic netlists, with the gate-line clamp
at 5/1 um as it stands. The tc bench and the 1 ms ramps were not rerun at the
crossings on the third cut.

.. code-block:: sh

   X=ss_cold_hbtwcs_resbcs,ss_cold_hbtbcs_reswcs,ff_hot_low_supply,ff_hot_hbtwcs_resbcs,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,sf_hot,fs_cold,fs_hot
   signoff sim bench/design/design.toml startup --corner $X --schematic --at tramp=1e-5 -j 2 --out build/design_runs/startup_crossings3
   signoff sim bench/design/design.toml line --corner $X --schematic -j 2 --out build/design_runs/line_crossings3

.. list-table:: Line and start-up after a 10 us ramp to 1.08 V (third cut)
   :header-rows: 1

   * - Corner
     - Line (mV)
     - Settling (us)
     - Final VREF (mV)
     - VREF peak (mV)
   * - ss_cold_hbtwcs_resbcs
     - 0.26
     - 46.5
     - 553.85
     - 969
   * - ss_cold_hbtbcs_reswcs
     - 0.34
     - 49.1
     - 545.78
     - 979
   * - ff_hot_low_supply
     - 0.10
     - 47.0
     - 550.43
     - 950
   * - ff_hot_hbtwcs_resbcs
     - 0.10
     - 45.8
     - 560.34
     - 948
   * - ss_cold_fast_passives
     - 0.31
     - 50.9
     - 548.28
     - 970
   * - ff_hot_slow_passives
     - 0.10
     - 40.0
     - 555.23
     - 954
   * - sf_cold
     - 0.27
     - 45.8
     - 550.40
     - 976
   * - sf_hot
     - 0.19
     - 45.1
     - 550.82
     - 950
   * - fs_cold
     - 0.15
     - 45.7
     - 549.09
     - 973
   * - fs_hot
     - 0.15
     - 47.0
     - 547.33
     - 951

Line holds within 0.34 mV at every crossing, and fs_cold now starts before
the first step. Nine crossings settle within 50 us, and ss_cold_fast_passives
misses by 0.9 us (listed). VREF still peaks near 1 V at every crossing.

Second cut at the crossings
---------------------------

The tc, line and start-up benches ran once at the ten crossings on the second
cut's schematic netlists, each at the corner's own supply. The tc runs were
made with R0A at 167.2 um, before the last trim to 167.7 um (which tilts VREF
by about -7 uV/K); the line and start-up runs with 167.7 um.

.. code-block:: sh

   X=ss_cold_hbtwcs_resbcs,ss_cold_hbtbcs_reswcs,ff_hot_low_supply,ff_hot_hbtwcs_resbcs,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,sf_hot,fs_cold,fs_hot
   signoff sim bench/design/design.toml tc --corner $X --schematic -j 3 --out build/design_runs/tc_crossings
   signoff sim bench/design/design.toml line --corner $X --schematic -j 3 --out build/design_runs/line_crossings
   signoff sim bench/design/design.toml startup --corner $X --schematic --at tramp=1e-5 -j 3 --out build/design_runs/startup_crossings

.. list-table:: Box TC, line, and start-up after a 10 us ramp (second cut)
   :header-rows: 1

   * - Corner
     - Box TC (ppm/C)
     - Line (mV)
     - Settling (us)
     - Final VREF (mV)
     - VREF peak (mV)
   * - ss_cold_hbtwcs_resbcs
     - 30.8
     - 0.28
     - 127.3
     - 553.75
     - 1054
   * - ss_cold_hbtbcs_reswcs
     - 39.5
     - 1.08
     - 237.8
     - 546.78
     - 1055
   * - ff_hot_low_supply
     - 28.8
     - 0.07
     - 80.3
     - 550.13
     - 1033
   * - ff_hot_hbtwcs_resbcs
     - 69.0
     - 0.07
     - 78.1
     - 560.04
     - 1024
   * - ss_cold_fast_passives
     - 18.2
     - 0.31
     - 196.8
     - 548.30
     - 1058
   * - ff_hot_slow_passives
     - 48.9
     - 0.07
     - 125.8
     - 554.93
     - 1242
   * - sf_cold
     - 18.9
     - 0.28
     - 134.9
     - 550.41
     - 1050
   * - sf_hot
     - 18.9
     - 0.17
     - 84.8
     - 550.60
     - 1026
   * - fs_cold
     - 13.3
     - 7.38
     - not settled
     - 557.74
     - not given
   * - fs_hot
     - 13.3
     - 0.12
     - 95.8
     - 547.18
     - 1039

The crossings of junction and resistor corners tilt the TC as the architecture
foresaw, because a slow junction with fast resistors shifts Vbe in proportion
to T while the ratio k = R1/R0 stays. Five crossings exceed 25 ppm/C, which
only a trim of the PTAT share cures. Line holds within 1.1 mV at nine
crossings, against three misses of up to 8.4 mV on the first cut. At fs_cold
the start-up had not finished when the first step at 1.08 V was averaged, and
VREF still moved in the last 50 us of the start-up run, so neither figure there
is a line or settling figure of the running reference. No crossing settles
within 50 us, and VREF peaks near 1 V at every crossing, as at the signed-off
corners. Only the schematic was simulated, and the 1 ms ramps were not run at
the crossings.

Model records
-------------

The long records run in the model (``durabandgap/model.py``), whose parts are
fitted at each corner from block simulations of the schematic cells. They are
make targets and took about a minute together on 8 cores, beside a CI run. The
figures are those of the fifth cut (R0A at 166.2 um).

.. code-block:: sh

   make model-grid model-mc model-crossings

.. list-table:: Model records on the schematic cells (fifth cut)
   :header-rows: 1

   * - record
     - result
   * - VREF(T) at typ, 1 K steps, -40 to 125 C, 1.2 V
     - box TC 5.48 ppm/C, 551.268 mV at 27 C, highest 551.588 mV at 125 C, lowest 551.090 mV at 106 C
   * - mismatch, 1000 samples, seed 1, typ, 27 C
     - mean 551.702 mV, sigma/mean 2.004 % (2.017 % linear; junctions 1.460 %, PMOS 1.055 %, amplifiers 0.830 %, NMOS sink 0.298 %, resistors 0.208 %)
   * - the thirteen corners of ``bench/design/design.toml``
     - box TC above 25 ppm/C at ff_hot_hbtwcs_resbcs (41.2), ss_cold_hbtwcs_resbcs (38.5) and ss_cold_hbtbcs_reswcs (29.9); at most 23.7 elsewhere

The model sweeps -40 to 125 C at each corner's process and supply, so the
cold and hot crossings of one process (sf_cold and sf_hot, fs_cold and fs_hot)
give the same row. Its crossing TCs name the same three crossings as the
fifth cut's transistor runs above (36.7, 33.0 and 32.4 ppm/C there). The model
reads 5.48 ppm/C at typ against 3.6 ppm/C from the transistors, with its
highest VREF at 125 C where the transistors' lowest is near 105 C; the gap
stays within the model row's 3 mV, and its cause was not looked into. On the fourth
cut the records gave 7.43 ppm/C at typ, 2.019 % over 1000 samples and 38.2,
32.3 and 29.2 ppm/C at the same three crossings.

The first crossing run on the third cut stopped at fast_hot with no running
point of core A at 0 C. The model's amplifier bench had started its
temperature sweep at 25 C from an operating point in which the amplifiers'
self-biased current was off (offset -580 mV at that one point), and the
fitted polynomial carried the error to 0 C. Each sweep of that bench now
starts one step beyond 25 C and its first point is dropped.

With the planted amplifier-load fault applied to a copy (M4 at 6 um), the
model bench at typ gave amplifier offsets of 6.83 mV against 0.48 mV, and VREF
at 27 C of 591.95 mV from the model against 591.83 mV from the transistors
(``signoff sim signoff/durabandgap.toml model --corner typ``, extracted core,
second cut). The model follows the slip, and the row vref catches it.

First cut at the crossings
--------------------------

The project's own decks ``bench/startup.cir`` and ``bench/line.cir`` ran at the ten crossings,
with the posts of ``signoff/durabandgap.toml``. The start-up ramps to the corner's supply, which
is 1.32 V at ff_hot_slow_passives and 1.08 V elsewhere.

.. code-block:: sh

   signoff sim bench/design/design.toml startup --corner ss_cold_hbtwcs_resbcs,ss_cold_hbtbcs_reswcs,ff_hot_low_supply,ff_hot_hbtwcs_resbcs,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,sf_hot,fs_cold,fs_hot --schematic --at tramp=1e-5 -j 4 --out build/design_runs/startup_10us
   signoff sim bench/design/design.toml startup --corner ss_cold_hbtwcs_resbcs,ss_cold_hbtbcs_reswcs,ff_hot_low_supply,ff_hot_hbtwcs_resbcs,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,sf_hot,fs_cold,fs_hot --schematic --at tramp=1e-3 -j 4 --out build/design_runs/startup_1ms
   signoff sim bench/design/design.toml line --corner ss_cold_hbtwcs_resbcs,ss_cold_hbtbcs_reswcs,ff_hot_low_supply,ff_hot_hbtwcs_resbcs,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,sf_hot,fs_cold,fs_hot --schematic -j 4 --out build/design_runs/line

.. list-table:: Final VREF, settling from the ramp's start, and line
   :header-rows: 1

   * - Corner
     - VREF, 10 us ramp (mV)
     - Settling, 10 us ramp (us)
     - VREF, 1 ms ramp (mV)
     - Settling, 1 ms ramp (us)
     - Line (mV)
   * - ss_cold_hbtwcs_resbcs
     - 547.21
     - 154.6
     - 547.22
     - 1084.9
     - 7.64
   * - ss_cold_hbtbcs_reswcs
     - 546.37
     - 179.9
     - 546.42
     - 1089.4
     - 0.83
   * - ff_hot_low_supply
     - 549.85
     - 120.0
     - 549.85
     - 1011.9
     - 0.04
   * - ff_hot_hbtwcs_resbcs
     - 558.73
     - 127.8
     - 558.73
     - 883.5
     - 0.04
   * - ss_cold_fast_passives
     - 545.89
     - 138.4
     - 545.89
     - 1053.8
     - 3.38
   * - ff_hot_slow_passives
     - 547.57
     - 127.8
     - 547.57
     - 1013.7
     - 0.05
   * - sf_cold
     - 551.23
     - 146.4
     - 551.24
     - 1024.8
     - 0.14
   * - sf_hot
     - 555.53
     - 148.0
     - 555.53
     - 1013.9
     - 0.12
   * - fs_cold
     - 541.52
     - 154.8
     - 541.52
     - 1088.9
     - 8.38
   * - fs_hot
     - 547.54
     - 154.6
     - 547.54
     - 1013.5
     - 0.13

VREF lies within 528 to 572 mV at every crossing after both ramps, so the row
function_crossing holds. No crossing settles within 50 us after the 10 us ramp. After the 1 ms
ramp, four of the cold corners settle later than 1050 us. Three cold corners miss the 3 mV line
limit, and in each of them the step at 1.08 V is the low one. VREF at 1.08 V sits 7.6 mV
(ss_cold_hbtwcs_resbcs), 3.4 mV (ss_cold_fast_passives) and 8.4 mV (fs_cold) below its value at
1.14 V, while the steps from 1.14 to 1.32 V agree within 0.25 mV. At the 125 °C corners, the
measures kick_a_release and kick_b_release found no fall of node y through 0.3 V, except at
sf_hot after the 10 us ramp.

Because ``--at tramp`` sets the ramp of every row of the bench, signoff also judged the row of the
other ramp against each run, and those verdicts mean nothing. The table takes each figure from
the run of its own ramp.

Start-up with amplifier A's input skewed
----------------------------------------

``bench/design/startup_offset.cir`` builds the top from the cells and puts a source of
``{offset}`` in series with amplifier A's INP pin, between A2 and the pin. Its post measures the
settling against a window of 450 to 650 mV on the final VREF, so that a shifted VREF still gets
a settling time. The row function_offset judges VREF against 528 to 572 mV. The runs at zero
offset give the reference at the same corners.

.. code-block:: sh

   signoff sim bench/design/design.toml startup_offset --corner typ,slow_cold --schematic --at vdd=1.08 --at temp=-40,125 -j 4 --out build/design_runs/startup_offset
   signoff sim bench/design/design.toml startup_offset --corner typ,slow_cold --schematic --at vdd=1.08 --at temp=-40,125 --at offset=0 --at tramp=1e-5 -j 4 --out build/design_runs/startup_offset_zero

.. list-table:: Final VREF and settling at 1.08 V with amplifier A skewed
   :header-rows: 1

   * - Corner
     - Temperature (°C)
     - Offset (mV)
     - VREF, 10 us ramp (mV)
     - Settling, 10 us ramp (us)
     - VREF, 1 ms ramp (mV)
     - Settling, 1 ms ramp (us)
   * - typ
     - -40
     - +1.5
     - 514.59
     - 150.9
     - 514.60
     - 1057.2
   * - typ
     - -40
     - 0
     - 550.27
     - 149.6
     - not run
     - not run
   * - typ
     - -40
     - -1.5
     - 585.78
     - 148.4
     - 585.79
     - 1055.4
   * - typ
     - 125
     - +1.5
     - 518.64
     - 152.2
     - 518.64
     - 1015.2
   * - typ
     - 125
     - 0
     - 551.60
     - 152.1
     - not run
     - not run
   * - typ
     - 125
     - -1.5
     - 584.67
     - 152.0
     - 584.67
     - 910.8
   * - slow_cold
     - -40
     - +1.5
     - 514.68
     - 181.4
     - 514.73
     - 1100.5
   * - slow_cold
     - -40
     - 0
     - 550.14
     - 180.0
     - not run
     - not run
   * - slow_cold
     - -40
     - -1.5
     - 585.43
     - 178.7
     - 585.48
     - 1098.3
   * - slow_cold
     - 125
     - +1.5
     - 523.67
     - 186.0
     - 523.69
     - 1019.8
   * - slow_cold
     - 125
     - 0
     - 557.05
     - 185.9
     - not run
     - not run
   * - slow_cold
     - 125
     - -1.5
     - 590.57
     - 185.8
     - 590.60
     - 1017.6

The reference starts and settles in all sixteen skewed runs, so a 1.5 mV offset either way does
not stop start-up at -40 °C or at 125 °C in these runs. After the 1 ms ramp at -40 °C the skewed
runs settle at 1055 to 1101 us. VREF itself moves by about 24 mV for each millivolt at
amplifier A's input (from 550.27 to 514.59 and 585.78 mV at typ and -40 °C), and all sixteen
skewed runs miss the 528 to 572 mV window. This sensitivity, not start-up, is what a 1.5 mV
offset costs.

Each core's V = R1 I against temperature
----------------------------------------

``bench/design/core_tc.cir`` sweeps temperature in 1 K steps out from 25 °C, as the tc bench
does, and ``bench/design/figures.py cores`` computes each core's V = R1 I from its node
voltages as V_A = v(A2) + (R1A/R0A)(v(A2) - v(qa2)), and V_B likewise from B2 and qb2. The
ratios come from the drawn lengths, 1400/153.2 for core A and 1400/155 for core B, and leave out
the rppd end resistance of about 0.1 % of a unit. The slope at 42 °C comes from a parabola
through the points within 10 K of it. The bow is the peak-to-peak of what is left after the
best straight line over -40 to 125 °C. Each corner runs at its own supply, from an ideal source
without the 10 Ω that ``bench/tc.cir`` has had since this deck was written.

.. code-block:: sh

   signoff sim bench/design/design.toml core_tc --corner typ,slow_cold,fast_hot --schematic -j 4 --out build/design_runs/core_tc

.. list-table:: Each core's V = R1 I beside VREF
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - V_A at 27 °C (mV)
     - 1100.9
     - 1105.4
     - 1099.8
   * - V_B at 27 °C (mV)
     - 1125.1
     - 1129.6
     - 1123.8
   * - Slope of V_A at 42 °C (uV/K)
     - 195.2
     - 207.0
     - 212.8
   * - Slope of V_B at 42 °C (uV/K)
     - 218.2
     - 231.2
     - 233.8
   * - Slope of VREF at 42 °C (uV/K)
     - -22.2
     - -4.3
     - -24.0
   * - Bow of V_A (mV)
     - 1.745
     - 1.899
     - 1.539
   * - Bow of V_B (mV)
     - 1.729
     - 0.891
     - 1.449
   * - Bow of VREF (mV)
     - 2.571
     - 3.959
     - 2.507
   * - Bow of V_A over its mean (ppm)
     - 1581
     - 1714
     - 1395
   * - Bow of V_B over its mean (ppm)
     - 1533
     - 786
     - 1286
   * - Bow of VREF over its mean (ppm)
     - 4664
     - 7141
     - 4561
   * - Peak-to-peak of VREF (mV)
     - 2.096
     - 6.789
     - 2.275

Neither core's V = R1 I is flat at 42 °C. Both rise by 177 to 208 ppm/K of their value
(195 uV/K on 1.10 V for core A at typ), so the branch currents, not R1 I, are close to flat.
Against its own level, VREF bows about three times as much as one core does at typ and
fast_hot (4664 against 1581 ppm at typ), and four times at slow_cold. At typ VREF rises to a
peak near 12 °C, falls to a trough near 105 °C and rises again to 125 °C, so its bow after the
straight line exceeds its peak-to-peak. At slow_cold and 1.08 V, VREF rises from 550.3 mV at
-40 °C to 557.1 mV at 125 °C.

Cascode headroom against temperature
------------------------------------

``bench/design/headroom.cir`` sweeps temperature as the tc bench does and saves the saturation
voltage vdss of the branch mirrors, their cascodes and amplifier A's tail device XMT. The @
parameters worked with ``--schematic``. ``bench/design/figures.py headroom`` prints the least
source-drain voltage of each device, the spread of the mirror drains across the copies of one
gate line (dpa1, dpa2, dpi1, dpi2 and dpo on GA, dpb1, dpb2 and dps on GB), and each margin of
Vsd over vdss. The sweep covers -40 to 125 °C at each corner's supply, also where that lies
outside the corner's own temperature. The supply is an ideal source, as in ``core_tc.cir``.

.. code-block:: sh

   signoff sim bench/design/design.toml headroom --corner typ,slow_cold,fast_hot --schematic -j 4 --out build/design_runs/headroom

.. list-table:: Least source-drain voltage over -40 to 125 °C (mV)
   :header-rows: 1

   * - Device
     - typ
     - slow_cold
     - fast_hot
   * - Cascode XMCA1 (dpa1 to A1)
     - 149.0
     - 165.9
     - 129.2
   * - Cascode XMCA2 (dpa2 to A2)
     - 148.5
     - 165.4
     - 128.6
   * - Cascode XMCB1 (dpb1 to B1)
     - 123.4
     - 140.0
     - 104.1
   * - Cascode XMCB2 (dpb2 to B2)
     - 122.8
     - 139.4
     - 103.5
   * - Cascode XMCI1 (dpi1 to B1)
     - 122.5
     - 139.1
     - 103.2
   * - Cascode XMCI2 (dpi2 to qb2)
     - 164.3
     - 181.0
     - 144.3
   * - Cascode XMCO (dpo to VREF)
     - 231.3
     - 245.0
     - 214.4
   * - Cascode XMCS (dps to nin)
     - 395.2
     - 403.4
     - 384.2
   * - Mirrors on GA (least of XMPA1, XMPA2, XMPI1, XMPI2, XMPO)
     - 356.4
     - 215.5
     - 498.3
   * - Mirrors on GB (least of XMPB1, XMPB2, XMPS)
     - 355.5
     - 214.7
     - 497.3

.. list-table:: Spread of the mirror drains across copies (mV)
   :header-rows: 1

   * - Gate line
     - Corner
     - -40 °C
     - 27 °C
     - 125 °C
     - Largest
   * - GA
     - typ
     - 1.22
     - 0.33
     - 0.57
     - 1.22
   * - GB
     - typ
     - 1.71
     - 0.83
     - 0.21
     - 1.71
   * - GA
     - slow_cold
     - 0.94
     - 0.29
     - 0.49
     - 0.94
   * - GB
     - slow_cold
     - 1.34
     - 0.70
     - 0.18
     - 1.34
   * - GA
     - fast_hot
     - 2.01
     - 0.41
     - 0.71
     - 2.01
   * - GB
     - fast_hot
     - 2.62
     - 1.01
     - 0.25
     - 2.62

.. list-table:: Vsd less vdss at -40 °C, and its least over temperature (mV)
   :header-rows: 1

   * - Device
     - typ, -40 °C
     - typ, least
     - slow_cold, -40 °C
     - slow_cold, least
     - fast_hot, -40 °C
     - fast_hot, least
   * - XMPA1
     - 236.6
     - 229.9 (35 °C)
     - 97.6
     - 91.3 (30 °C)
     - 376.7
     - 368.5 (45 °C)
   * - XMPA2
     - 236.6
     - 229.9 (35 °C)
     - 97.6
     - 91.3 (30 °C)
     - 376.7
     - 368.4 (45 °C)
   * - XMPB1
     - 234.7
     - 227.9 (35 °C)
     - 95.8
     - 89.4 (35 °C)
     - 374.3
     - 366.3 (45 °C)
   * - XMPB2
     - 234.7
     - 227.9 (35 °C)
     - 95.8
     - 89.4 (35 °C)
     - 374.2
     - 366.3 (45 °C)
   * - XMCA1
     - 40.7
     - 40.7 (-40 °C)
     - 60.1
     - 60.1 (-40 °C)
     - 17.8
     - 17.8 (-40 °C)
   * - XMCA2
     - 40.2
     - 40.2 (-40 °C)
     - 59.6
     - 59.6 (-40 °C)
     - 17.2
     - 17.2 (-40 °C)
   * - XMCB1
     - 14.4
     - 14.4 (-40 °C)
     - 33.7
     - 33.7 (-40 °C)
     - -8.3
     - -8.3 (-40 °C)
   * - XMCB2
     - 13.9
     - 13.9 (-40 °C)
     - 33.1
     - 33.1 (-40 °C)
     - -8.9
     - -8.9 (-40 °C)
   * - Amplifier A's tail XMT (Vds less vdss)
     - 355.0
     - 174.8 (125 °C)
     - 334.6
     - 159.8 (125 °C)
     - 375.1
     - 189.9 (125 °C)

Every device keeps at least 100 mV of source-drain voltage, and the copies' drains agree within
2.7 mV at every temperature. The cascodes are the tight devices, and they are tightest cold. At
slow_cold and -40 °C the cascodes of core B keep 33 mV over vdss and the mirrors 96 mV. The ff
models at 1.32 V and -40 °C put core B's cascodes 8 to 9 mV inside vdss, which is outside the
fast_hot corner's own temperature. Amplifier A's tail keeps 343 mV of Vds or more.

A first version of this deck took the margins from an op at the corner's temperature, run before
the sweeps. At slow_cold that op settled with VREF at 32 mV, and the sweeps after it started
from a wrong state with VREF near 0.89 V at 25 °C. The deck now runs the sweeps alone and
saves vdss in them. The folder of that first run was overwritten by the run above.

One core's Delta-Vbe under mismatch
-----------------------------------

``bench/design/dvbe.cir`` places the 24 and 192 separate npn13G2 instances of one core,
diode-connected with grounded emitters, and feeds each bank 1 uA from an ideal source. This
characterises the junctions alone and is no part of the product.

.. code-block:: sh

   signoff sim bench/design/design.toml dvbe --corner typ --schematic --samples 50 -j 4 --out build/design_runs/dvbe

.. list-table:: Delta-Vbe over 50 samples at typ, 27 °C
   :header-rows: 1

   * - Figure
     - Value
   * - Sigma (mV)
     - 0.560
   * - Mean (mV)
     - 55.06
   * - Least and greatest (mV)
     - 54.01 and 56.57

The mean is the average of the 50 samples' logs. The sigma is 1.0 % of Delta-Vbe.

Loop A with amplifier A's bias from a fixed source
--------------------------------------------------

``bench/design/stab_fixed_bias.cir`` is ``bench/stab.cir``, with its supply through 10 Ω, and
with amplifier A's IB pin fed by a fixed current source. The deck first measures the current
that dbg_bias gives on IBA, in a copy of amplifier A's input diode (w=4u l=10u), then sets the
fixed source to it with alterparam before the AC runs. It leaves out loop B's AC runs. The
designed bench ``bench/stab.cir`` ran beside it at the same corners.

.. code-block:: sh

   signoff sim bench/design/design.toml stab --corner typ,slow_cold,fast_hot --schematic -j 4 --out build/design_runs/stab
   signoff sim bench/design/design.toml stab_fixed_bias --corner typ,slow_cold,fast_hot --schematic -j 4 --out build/design_runs/stab_fixed_bias

.. list-table:: Phase margin of loop A, 2 pF on VREF
   :header-rows: 1

   * - Corner
     - IBA (uA)
     - pm_a_deg, designed bias
     - pm_a_deg, fixed bias
     - Unity gain, designed (kHz)
     - Unity gain, fixed (kHz)
   * - typ
     - not measured
     - 52.19
     - not measured
     - 77.0
     - not measured
   * - slow_cold
     - 0.694
     - 51.29
     - 47.00
     - 93.5
     - 105.3
   * - fast_hot
     - 0.846
     - 54.76
     - 52.17
     - 55.7
     - 75.5

With the bias from a fixed source, loop A's margin is 4.3° lower at slow_cold and 2.6° lower at
fast_hot than with the designed bias, and its unity-gain frequency is higher. At these corners
the filtered bias copy from GA therefore adds margin rather than costing it. Loop B's margin from
the designed bench is 52.16° (typ), 50.68° (slow_cold) and 55.68° (fast_hot).

The designed stab bench now drives VDD directly again, as it did before the
10 Ω was added, because the 10 Ω made its operating points slow to find. The
figures above were made with the 10 Ω in both decks.

The fixed-bias run at typ did not finish. Its first op was still in dynamic gmin stepping after
13 minutes and was stopped (``build/design_runs/stab_fixed_bias/spec/stab_fixed_bias/typ/run.log``).
At fast_hot each op of both decks took about three minutes of gmin stepping, and the stab run
there took 12 minutes. Earlier runs of both decks, before the 10 Ω was added to
``bench/stab.cir``, took under a minute for all three corners. An earlier run of this deck at typ, made before the 10 Ω was added to both decks, gave
48.87° with 0.763 uA against 52.36° for the designed bench of that time. The folders of that
earlier pair were overwritten, so no log of it remains.

A first version of the deck set the source with alter. Reset rebuilds the circuit from the
deck and drops such a change, and setting the source again after each reset gave a loop gain
that never fell through 0 dB at typ, for a reason not found. The deck now uses alterparam,
which survives reset. The folders of those attempts were overwritten.

What was not run
----------------

On the second cut, the skewed start-up (amplifier A's input offset, so the
offset gain of the second cut is not measured), the headroom sweep, core B
held off and loop A on a fixed bias were not rerun, and the 1 ms ramps were
not run at the crossings. The rest of this section is about the first cut.

The skewed start-up ran at typ and slow_cold only, and not at the fast corners or the crossings.
The core, headroom and loop runs were made at the three signed-off corners only, and not at the
crossings. The fixed-bias loop run at typ did not finish with the present deck. The offset was a
source in series with the amplifier's input rather than a mismatched input pair. The run with core B held off is in the next section.

Core B held off
---------------

``bench/design/startup_hold_b.cir`` ramps the supply to the corner's supply in
10 us with a PMOS (W 2 µm, L 0.5 µm) holding GB towards VDD, and lets go of GB
at 150 us, when core A has long been running. Command:
``signoff sim bench/design/design.toml hold_b --corner CORNER --schematic``.

.. list-table::
   :header-rows: 1

   * - corner
     - VREF held (mV)
     - GB held (V)
     - core B up (us)
     - last entry into 1 % (us)
     - final VREF (mV)
   * - typ
     - 1145.3
     - 0.943
     - 150.1
     - 179.4
     - 551.8
   * - slow_cold
     - 1031.9
     - 0.798
     - 150.2
     - 186.0
     - 550.2
   * - fast_hot
     - 1259.4
     - 1.136
     - 150.7
     - 177.5
     - 549.9

With core B off, VREF rises towards VDD as the architecture foresees. Core B
comes up within 1 us of the release (GB falls 0.3 V below VDD), driven by
amplifier B, which is biased from core A, and VREF is back within 1 % of
550 mV 27 to 36 us after the release. The last column is the last crossing of
544.5 mV.

Sixth cut: power-up and READY
-----------------------------

These runs are of the reference with dbg_ready, on frozen copies of the five schematic netlists
in ``build/design/runs/nl``. They go through ``build/design/runs/design_runs.toml``, a copy of
``bench/design/design.toml`` whose ``[library]`` reads those copies. The benches startup_ready
and dip_ready run ``bench/startup.cir`` and ``bench/dip.cir`` with the posts of
``signoff/durabandgap.toml``. The benches rest, fall and trip run the new decks
``bench/design/rest.cir``, ``bench/design/fall.cir`` and ``bench/design/trip.cir``, whose
figures come from ngspice measures. Each run was made once. The two runs that stopped with
"Timestep too small" were repeated once with reltol=1e-4 in place of 1e-3, from copies of their
decks kept in ``build/design/runs``. ``build/design/runs/design_runs_retry.toml`` is the runs'
copy with those two decks as the benches startup_reltol4 and fall_reltol4.

.. code-block:: sh

   T=build/design/runs/design_runs.toml
   X=ss_cold_hbtwcs_resbcs,ss_cold_hbtbcs_reswcs,ff_hot_low_supply,ff_hot_hbtwcs_resbcs,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,sf_hot,fs_cold,fs_hot
   signoff sim $T startup_ready --corner typ,slow_cold,fast_hot --at tramp=1e-2 -j 3 --out build/design/runs/ramp_10ms
   signoff sim $T startup_ready --corner typ,slow_cold,fast_hot --at tramp=1e-6 -j 3 --out build/design/runs/ramp_1us
   signoff sim $T dip_ready --corner typ,slow_cold,fast_hot --at vdip=0.8 -j 3 --out build/design/runs/dip_08
   signoff sim $T rest --corner typ,slow_cold,fast_hot -j 3 --out build/design/runs/rest
   signoff sim $T fall --corner typ,slow_cold,fast_hot --at vdd=1.08 -j 3 --out build/design/runs/fall
   signoff sim $T startup_ready --corner $X --at tramp=1e-5 -j 3 --out build/design/runs/ramp_10us_crossings
   signoff sim $T trip --corner typ,slow_cold,fast_hot,$X --at tramp=1e-3 --at vdd=1.08 -j 3 --out build/design/runs/trip
   signoff sim build/design/runs/design_runs_retry.toml startup_reltol4 --corner ss_cold_hbtbcs_reswcs --at tramp=1e-5 --out build/design/runs/retry_10us
   signoff sim build/design/runs/design_runs_retry.toml fall_reltol4 --corner slow_cold --at vdd=1.08 --out build/design/runs/retry_fall

Settling is the last entry of VREF into 1 % of its final value, the mean of the last 50 us,
counted from the run's start. The count is the number of times READY is high while VREF is more
than 1 % from that final value. READY reads high above half the supply and above 0.1 V.

.. list-table:: Ramps of 1 us and 10 ms to the corner's supply (design_runs.toml, bench startup_ready, typ, slow_cold, fast_hot, build/design/runs/ramp_1us and ramp_10ms)
   :header-rows: 1

   * - Corner
     - Ramp
     - VREF peak (mV)
     - Settling (us)
     - READY (us)
     - Count
   * - typ
     - 1 us
     - 551.70
     - 28.42
     - 30.81
     - 0
   * - slow_cold
     - 1 us
     - 554.95
     - 35.37
     - 38.36
     - 0
   * - fast_hot
     - 1 us
     - 548.70
     - 28.40
     - 30.80
     - 0
   * - typ
     - 10 ms
     - 551.90
     - 8490.0
     - 8491.5
     - 0
   * - slow_cold
     - 10 ms
     - 553.71
     - 9718.1
     - 9720.6
     - 0
   * - fast_hot
     - 10 ms
     - 549.09
     - 7356.8
     - 7358.0
     - 0

READY rises 1.2 to 3.0 us after VREF settles in all six runs. On the 10 ms ramps both happen
before the ramp ends.

.. list-table:: Dip to 0.8 V from 110 to 131 us (design_runs.toml, bench dip_ready, --at vdip=0.8, typ, slow_cold, fast_hot, build/design/runs/dip_08)
   :header-rows: 1

   * - Corner
     - VREF peak (mV)
     - Settling (us)
     - READY after the supply returns (us)
     - Count
   * - typ
     - 551.70
     - 141.33
     - 12.10
     - 0
   * - slow_cold
     - 554.95
     - 146.45
     - 18.09
     - 0
   * - fast_hot
     - 548.75
     - 141.18
     - 13.74
     - 0

The parameter reached the deck, and the supply node sat at 0.799 to 0.800 V in the dip at the
three corners. VREF left the 1 % band during the dip and was back in it 10.2 to 15.5 us after
the supply returned. Its peak over the run lies at most 1.3 mV above its final value.

The rest deck ramps the supply to 0.7 V in 10 us, holds it to 510 us and ramps it to the
corner's supply by 520 us. Its measures read VREF and READY from 10 to 510 us, and VREF's
peak-to-peak from 310 to 510 us.

.. list-table:: Rest at 0.7 V for 500 us (design_runs.toml, bench rest, typ, slow_cold, fast_hot, build/design/runs/rest)
   :header-rows: 1

   * - Corner
     - VREF peak in the rest (mV)
     - VREF at the rest's end (mV)
     - VREF peak-to-peak, 310 to 510 us (mV)
     - READY's highest in the rest (mV)
     - VREF peak, whole run (mV)
     - Settling (us)
     - READY after the final ramp (us)
     - Count
   * - typ
     - 104.37
     - 104.37
     - 0
     - 0.10
     - 551.56
     - 531.59
     - 13.86
     - 0
   * - slow_cold
     - 310.10
     - 277.18
     - 0
     - 0.05
     - 554.79
     - 539.15
     - 22.03
     - 0
   * - fast_hot
     - 87.36
     - 74.55
     - 0.00001
     - 0.01
     - 548.72
     - 526.40
     - 10.02
     - 0

READY stayed low and VREF stayed below 572 mV through the rest at all three corners. VREF sat
still in the last 200 us of the rest, so it did not oscillate. VREF's peak over the run lies at
most 1.1 mV above its final value, and READY rose 2.3 to 3.6 us after VREF settled.

The fall deck ramps the supply to 1.08 V in 10 us and lets it fall to 0 V from 200 to
1200 us. The reference is VREF's mean from 150 to 200 us. READY's fall is its last in the run,
and VREF's exit from 1 % of the reference is its first after 200 us. A flag marks any sample of
the whole run with READY high and VREF out of the band.

.. list-table:: Slow fall from 1.08 V to 0 V in 1 ms (design_runs.toml, bench fall, --at vdd=1.08, typ, slow_cold, fast_hot, build/design/runs/fall, slow_cold from design_runs_retry.toml in build/design/runs/retry_fall)
   :header-rows: 1

   * - Corner
     - VREF before the fall (mV)
     - VREF peak (mV)
     - READY falls (us)
     - Supply at READY's fall (V)
     - VREF at READY's fall (mV)
     - VREF leaves 1 % (us)
     - READY high with VREF out of 1 %
   * - typ
     - 550.87
     - 551.87
     - 267.11
     - 1.0070
     - 550.87
     - 267.20
     - no
   * - slow_cold (reltol=1e-4)
     - 553.71
     - 555.15
     - 238.53
     - 1.0379
     - 550.17
     - 238.60
     - no
   * - fast_hot
     - 548.48
     - 548.77
     - 311.28
     - 0.9592
     - 548.38
     - 311.39
     - no

READY falls before VREF leaves the band at all three corners, and VREF leaves it 0.07 to
0.11 us later. The supply at READY's fall lies 55 mV (typ), 4 mV (slow_cold) and 113 mV
(fast_hot) above the supply at which VREF leaves 1 % in the supply_dc run from 1.32 V.

.. list-table:: 10 us ramp to the corner's supply at the ten crossings (design_runs.toml, bench startup_ready, --at tramp=1e-5, build/design/runs/ramp_10us_crossings, ss_cold_hbtbcs_reswcs from design_runs_retry.toml in build/design/runs/retry_10us)
   :header-rows: 1

   * - Corner
     - VREF peak (mV)
     - Settling (us)
     - READY (us)
     - Count
   * - ss_cold_hbtwcs_resbcs
     - 556.92
     - 38.57
     - 40.83
     - 0
   * - ss_cold_hbtbcs_reswcs (reltol=1e-4)
     - 549.44
     - 39.61
     - 42.52
     - 0
   * - ff_hot_low_supply
     - 548.77
     - 38.48
     - 39.18
     - 0
   * - ff_hot_hbtwcs_resbcs
     - 558.63
     - 39.85
     - 40.66
     - 0
   * - ss_cold_fast_passives
     - 551.46
     - 36.94
     - 38.21
     - 0
   * - ff_hot_slow_passives
     - 554.55
     - 42.60
     - 45.61
     - 0
   * - sf_cold
     - 552.55
     - 37.00
     - 39.15
     - 0
   * - sf_hot
     - 551.12
     - 39.36
     - 38.50
     - 1
   * - fs_cold
     - 551.87
     - 41.04
     - 42.71
     - 0
   * - fs_hot
     - 550.93
     - 46.37
     - 47.69
     - 0

VREF stays within 9 mV of 550 mV at every crossing, and READY is high within 48 us. At sf_hot
READY rose at 38.50 us, 0.86 us before VREF entered the 1 % band, so the count there is 1.

``bench/design/trip.cir`` is ``bench/startup.cir`` with measures of the supply node and VREF
where READY rises, first and last. The within-1 % supply is the lowest supply at which VREF stays within
1 % of its running value in the earlier supply_dc run (``build/design/supply``).

.. list-table:: READY's supply at its rise on a 1 ms ramp to 1.08 V against the within-1 % supply (design_runs.toml, bench trip, --at tramp=1e-3 --at vdd=1.08, the three corners and the ten crossings, build/design/runs/trip)
   :header-rows: 1

   * - Corner
     - Within 1 % (V)
     - READY rises (us)
     - Supply at READY's rise (V)
     - Above the within-1 % supply (mV)
     - Below 1.08 V (mV)
     - VREF peak (mV)
     - Count
   * - typ
     - 0.952
     - 959.38
     - 1.0356
     - 83.6
     - 44.4
     - 551.90
     - 0
   * - slow_cold
     - 1.034
     - 990.67
     - 1.0695
     - 35.5
     - 10.5
     - 554.64
     - 0
   * - fast_hot
     - 0.846
     - 914.38
     - 0.9869
     - 140.9
     - 93.1
     - 549.13
     - 0
   * - ss_cold_hbtwcs_resbcs
     - 1.044
     - 1014.63
     - 1.0794
     - 35.4
     - none, after the ramp
     - 556.86
     - 0
   * - ss_cold_hbtbcs_reswcs
     - 1.024
     - 985.56
     - 1.0640
     - 40.0
     - 16.0
     - 549.01
     - 0
   * - ff_hot_low_supply
     - 0.846
     - 914.38
     - 0.9869
     - 140.9
     - 93.1
     - 549.13
     - 0
   * - ff_hot_hbtwcs_resbcs
     - 0.860
     - 923.74
     - 0.9970
     - 137.0
     - 83.0
     - 558.97
     - 0
   * - ss_cold_fast_passives
     - 1.036
     - 1007.36
     - 1.0794
     - 43.4
     - none, after the ramp
     - 551.42
     - 0
   * - ff_hot_slow_passives
     - 0.840
     - 888.61
     - 0.9592
     - 119.2
     - 120.8
     - 554.84
     - 0
   * - sf_cold
     - 0.970
     - 939.76
     - 1.0145
     - 44.5
     - 65.5
     - 552.52
     - 0
   * - sf_hot
     - 0.838
     - 923.43
     - 0.9968
     - 158.8
     - 83.2
     - 551.77
     - 0
   * - fs_cold, first rise
     - 1.028
     - 855.20
     - 0.9231
     - -104.9
     - 156.9
     - 738.23
     - 1
   * - fs_cold, last rise
     - 1.028
     - 977.57
     - 1.0553
     - 27.3
     - 24.7
     - 738.23
     - 1
   * - fs_hot
     - 0.898
     - 967.12
     - 1.0440
     - 146.0
     - 36.0
     - 551.23
     - 0

At ten of the thirteen corners READY rises once, between the within-1 % supply and 1.08 V,
with 35.5 mV or more above the former and 10.5 mV or more below the latter. At
ss_cold_hbtwcs_resbcs and ss_cold_fast_passives READY rises 14.6 and 7.4 us after the ramp has
ended, at the full supply, so these runs do not show a trip below 1.08 V. fast_hot and
ff_hot_low_supply are the same models at 1.08 V and give the same figures.

At fs_cold READY rose first at 855.20 us, with the supply at 0.923 V, 105 mV below its
within-1 % supply, and VREF at 738 mV. The run's raw file shows READY high until 859.0 us and
VREF back near 27 mV after it. READY rose for good at 977.57 us at 1.055 V. This run misses
both the 572 mV peak and the zero count.

Failures and stops
~~~~~~~~~~~~~~~~~~

- The 10 us ramp at ss_cold_hbtbcs_reswcs stopped with "Timestep too small" at 45.09 us, in
  the junction xdut.xcore.xqla[35]. The repeat with reltol=1e-4 finished, and its row above is
  that repeat.
- The fall at slow_cold stopped with "Timestep too small" at 238.3 us, in the junction
  xdut.xcore.xqlb[0], close to where READY falls. The repeat with reltol=1e-4 finished, and its
  row above is that repeat.
- The first call of the fall bench was refused by signoff before any simulation, because the
  deck held 1.08 V rather than {vdd}. The deck now ramps to {vdd} and runs with --at vdd=1.08.
- The trip bench was run a second time at all thirteen corners after its deck gained the
  measures of READY's first rise. The figures of the last rise did not change.
- READY was high with VREF outside 1 % at sf_hot on the 10 us ramp (0.86 us early) and at
  fs_cold on the 1 ms ramp to 1.08 V (at 0.923 V, with VREF at 738 mV).

The 1 us, 10 ms, dip, rest and fall runs were made at the three signed-off corners only. The
1 ms trip ran at 1.08 V at every corner, and not at the corners' own supplies.

Seventh cut: the supply trip
----------------------------

These runs are of commit c49b215 (the seventh cut of dbg_ready) on the schematic netlists
in ``build/netlist``, through ``bench/design/design.toml``, whose corner ss_hbtwcs_resbcs_27
is the crossing of the row function_crossing (ss, hbt wcs, res bcs, cap typical). Each
command below was run once; ``--at temp`` moves every corner to the five temperatures, so
sf_hot and fs_hot repeat sf_cold and fs_cold there and are not listed. The within-1 % supply
comes from the reference without dbg_ready (``bench/design/supply_free.cir``: the top level
with dbg_ready left out, a 100 us ramp to 1.32 V or the corner's supply, then a fall at
0.25 mV/us), as the lowest supply on the fall above which VREF stays within 1 % of its value at
the corner's supply. dbg_ready does not take part in that run, so it was made before the change
(``build/design/free`` and ``build/design/free2``). The trip is the supply at which the trip
inverter's output sub leaves VSS (0.1 V) on a fall at 0.25 mV/us from the running state at
1.32 V (``bench/design/trip_fall.cir``, which stops there, because ngspice loses its time step
when the release snaps off less than 1 us later).

.. code-block:: sh

   T=bench/design/design.toml
   C12=typ,slow_cold,fast_hot,ff_hot_low_supply,ss_cold_hbtwcs_resbcs,ss_cold_hbtbcs_reswcs,ff_hot_hbtwcs_resbcs,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,fs_cold,ss_hbtwcs_resbcs_27
   X=ss_cold_hbtwcs_resbcs,ss_cold_hbtbcs_reswcs,ff_hot_low_supply,ff_hot_hbtwcs_resbcs,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,sf_hot,fs_cold,fs_hot
   signoff sim $T supply_free --corner typ,slow_cold,fast_hot,ss_cold_hbtwcs_resbcs,ss_cold_hbtbcs_reswcs,ff_hot_hbtwcs_resbcs,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,fs_cold --at temp=-40,-10,27,60,125 -j 4 --schematic --out build/design/free
   signoff sim $T supply_free --corner ff_hot_low_supply,ss_hbtwcs_resbcs_27,sf_hot,fs_hot --at temp=-40,-10,27,60,125 -j 8 --schematic --out build/design/free2
   signoff sim $T trip_fall --corner $C12 --at temp=-40,-10,27,60,125 -j 8 --schematic --out build/design/runs7/trip_fall
   signoff sim $T startup_ready --corner $X --at tramp=1e-5 -j 8 --schematic --out build/design/runs7/ramp_10us_crossings
   signoff sim $T tc --corner $X --schematic -j 8 --out build/design/runs7/tc_crossings
   signoff sim $T psrr --corner $X --at vdd=1.08 --schematic -j 8 --out build/design/runs7/psrr_crossings
   signoff sim $T trip --corner $C12 --at temp=-40,-10,27,60,125 --at tramp=1e-3 --at vdd=1.08 -j 8 --schematic --out build/design/runs7/trip_ramp

.. list-table:: Supply trip on a fall at 0.25 mV/us, in V (within-1 % supply, trip above it in mV, trip below 1.08 V in mV); trip_fall and supply_free
   :header-rows: 1

   * - Corner
     - -40 C
     - -10 C
     - 27 C
     - 60 C
     - 125 C
   * - typ
     - 1.0155 (0.9987, +16.8, 64.5)
     - 1.0046 (0.9776, +27.0, 75.4)
     - 0.9878 (0.9493, +38.5, 92.2)
     - 0.9701 (0.9223, +47.8, 109.9)
     - 0.9273 (0.8726, +54.8, 152.7)
   * - slow_cold
     - 1.0560 (1.0323, +23.7, 24.0)
     - 1.0460 (1.0130, +33.0, 34.0)
     - 1.0303 (0.9866, +43.7, 49.7)
     - 1.0135 (0.9611, +52.4, 66.5)
     - 0.9720 (0.9080, +64.0, 108.0)
   * - fast_hot
     - 0.9745 (0.9589, +15.6, 105.5)
     - 0.9623 (0.9332, +29.2, 117.7)
     - 0.9442 (0.8994, +44.8, 135.8)
     - 0.9252 (0.8710, +54.2, 154.8)
     - 0.8817 (0.8458, +36.0, 198.3)
   * - ff_hot_low_supply
     - 0.9745 (0.9602, +14.3, 105.5)
     - 0.9623 (0.9349, +27.4, 117.7)
     - 0.9442 (0.9018, +42.4, 135.8)
     - 0.9252 (0.8734, +51.8, 154.8)
     - 0.8817 (0.8459, +35.8, 198.3)
   * - ss_cold_hbtwcs_resbcs
     - 1.0695 (1.0432, +26.3, 10.5)
     - 1.0611 (1.0260, +35.1, 18.9)
     - 1.0472 (1.0019, +45.3, 32.8)
     - 1.0318 (0.9780, +53.8, 48.2)
     - 0.9933 (0.9226, +70.7, 86.7)
   * - ss_cold_hbtbcs_reswcs
     - 1.0497 (1.0226, +27.1, 30.3)
     - 1.0390 (1.0021, +36.9, 41.0)
     - 1.0222 (0.9744, +47.8, 57.8)
     - 1.0043 (0.9475, +56.8, 75.7)
     - 0.9607 (0.8915, +69.2, 119.3)
   * - ff_hot_hbtwcs_resbcs
     - 0.9808 (0.9688, +12.1, 99.2)
     - 0.9693 (0.9436, +25.7, 110.7)
     - 0.9522 (0.9094, +42.8, 127.8)
     - 0.9341 (0.8816, +52.5, 145.9)
     - 0.8923 (0.8595, +32.9, 187.7)
   * - ss_cold_fast_passives
     - 1.0632 (1.0340, +29.2, 16.8)
     - 1.0540 (1.0153, +38.7, 26.0)
     - 1.0391 (0.9895, +49.6, 40.9)
     - 1.0227 (0.9638, +58.9, 57.3)
     - 0.9821 (0.9004, +81.7, 97.9)
   * - ff_hot_slow_passives
     - 0.9667 (0.9533, +13.4, 113.3)
     - 0.9533 (0.9211, +32.2, 126.7)
     - 0.9340 (0.8575, +76.5, 146.0)
     - 0.9138 (0.8227, +91.1, 166.2)
     - 0.8688 (0.8397, +29.1, 211.2)
   * - sf_cold
     - 0.9945 (0.9688, +25.6, 85.5)
     - 0.9836 (0.9481, +35.5, 96.4)
     - 0.9670 (0.9197, +47.3, 113.0)
     - 0.9491 (0.8913, +57.8, 130.9)
     - 0.9057 (0.8394, +66.3, 174.3)
   * - fs_cold
     - 1.0363 (1.0268, +9.5, 43.7)
     - 1.0251 (1.0050, +20.1, 54.9)
     - 1.0081 (0.9752, +32.9, 71.9)
     - 0.9901 (0.9473, +42.8, 89.9)
     - 0.9480 (0.8974, +50.5, 132.0)
   * - ss_hbtwcs_resbcs_27
     - 1.0696 (1.0433, +26.3, 10.4)
     - 1.0611 (1.0261, +35.0, 18.9)
     - 1.0472 (1.0020, +45.2, 32.8)
     - 1.0318 (0.9780, +53.8, 48.2)
     - 0.9933 (0.9225, +70.8, 86.7)

The trip lies 9.5 mV (fs_cold, -40 C) to 91.1 mV above the within-1 % supply, and 10.4 mV
(ss_cold_hbtwcs_resbcs and ss_hbtwcs_resbcs_27, -40 C) or more below 1.08 V, at every corner
and temperature. Before the change the same crossing read 1.078, 1.082 and 1.073 V at -10, 27
and 125 C (a scratch run of the sixth cut). At ss_cold_fast_passives, 125 C, the release fails
at 1.024 V on the fall, 42 mV before the supply trip, through the core-current check (y at
0.36 V near its inverter's threshold); the sixth cut's trip at 1.063 V came first there
(scratch rerun). The trip's spread under mismatch is 3.9 mV sigma at typ, -40 C (20 fixed
seeds, a scratch run on a fall at 1 mV/us, Design notes).

On a 1 ms ramp READY rises a release timer and a ready timer after the supply passes the
trip (about 14 mV of the ramp), and the trip reads about 5 mV higher on a rising ramp of
1 mV/us than on the slow fall. Where the trip lies within about 20 mV of 1.08 V, READY
therefore rises just after the ramp's end, at the full supply (1.0794 V behind 10 Ohm), 0.1 to
9.4 us after it.

.. list-table:: READY's supply at its last rise on a 1 ms ramp to 1.08 V, in V; trip, --at tramp=1e-3 --at vdd=1.08
   :header-rows: 1

   * - Corner
     - -40 C
     - -10 C
     - 27 C
     - 60 C
     - 125 C
   * - typ
     - 1.0357
     - 1.0247
     - 1.0078
     - 0.9900
     - 0.9475
   * - slow_cold
     - 1.0794 at 1000.1 us
     - 1.0696
     - 1.0538
     - 1.0368
     - 0.9953
   * - fast_hot
     - 0.9914; first 0.8648 (VREF 709 mV)
     - 0.9791; first 0.8365 (VREF 688 mV)
     - 0.9609
     - 0.9419
     - 0.8991
   * - ff_hot_low_supply
     - 0.9914; first 0.8648 (VREF 709 mV)
     - 0.9791; first 0.8365 (VREF 688 mV)
     - 0.9609
     - 0.9419
     - 0.8991
   * - ss_cold_hbtwcs_resbcs
     - 1.0794 at 1009.4 us
     - 1.0794 at 1001.6 us
     - 1.0672
     - 1.0519
     - 1.0139
   * - ss_cold_hbtbcs_reswcs
     - 1.0734
     - 1.0624
     - 1.0457
     - 1.0277
     - 0.9843
   * - ff_hot_hbtwcs_resbcs
     - stopped at 831 us
     - stopped at 797 us
     - 0.9697
     - 0.9515
     - 0.9104
   * - ss_cold_fast_passives
     - 1.0794 at 1001.8 us
     - 1.0721
     - 1.0573
     - 1.0410
     - 1.0213
   * - ff_hot_slow_passives
     - 0.9885; first 0.8621 (VREF 720 mV)
     - stopped at 791 us
     - stopped at 744 us
     - 0.9350
     - 0.8910
   * - sf_cold
     - 1.0146
     - 1.0037
     - 0.9870
     - 0.9692
     - 0.9263
   * - fs_cold
     - stopped at 868 us
     - 1.0450; first 0.8970 (VREF 725 mV)
     - 1.0279
     - 1.0099
     - 0.9680
   * - ss_hbtwcs_resbcs_27
     - 1.0794 at 1008.5 us
     - 1.0794 at 1000.7 us
     - 1.0664
     - 1.0509
     - 1.0129

At fast_hot and ff_hot_low_supply (-40 and -10 C), ff_hot_slow_passives (-40 C) and fs_cold
(-10 C) READY first rises at 0.84 to 0.90 V with VREF at 688 to 725 mV, falls again within a
few microseconds, and rises for good above the trip: at such a low supply the cores hold their
loops at a lower current, and the supply trip and the core-current check, both made from core
B's current, pass. The sixth cut did the same at fs_cold, -40 C (0.923 V) and at
ff_hot_slow_passives, -10 C (0.826 V, scratch rerun of its netlist), and its runs at fast_hot,
-40 C and ff_hot_slow_passives, -40 C stopped. Five runs of this cut stopped with "Timestep
too small" between 744 and 868 us, near the same early release, and were not repeated. The
count of READY high with VREF outside 1 % is 1 in the six runs with an early rise and 0 in the
others that finished.

.. list-table:: 10 us ramp to the corner's supply at the ten crossings (startup_ready, --at tramp=1e-5)
   :header-rows: 1

   * - Corner
     - VREF peak (mV)
     - Settling (us)
     - READY (us)
     - Count
   * - ss_cold_hbtwcs_resbcs
     - 556.93
     - 38.71
     - 40.96
     - 0
   * - ss_cold_hbtbcs_reswcs
     - 549.25
     - 42.27
     - 45.31
     - 0
   * - ff_hot_low_supply
     - 548.76
     - 38.41
     - 38.95
     - 0
   * - ff_hot_hbtwcs_resbcs
     - 558.61
     - 39.74
     - 39.83
     - 0
   * - ss_cold_fast_passives
     - 551.46
     - 36.88
     - 38.16
     - 0
   * - ff_hot_slow_passives
     - 554.55
     - 42.60
     - 45.69
     - 0
   * - sf_cold
     - 552.55
     - 37.05
     - 39.18
     - 0
   * - sf_hot
     - 551.13
     - 39.37
     - 38.53
     - 1
   * - fs_cold
     - 551.87
     - 41.26
     - 42.94
     - 0
   * - fs_hot
     - 550.85
     - 45.28
     - 44.48
     - 1

READY rose 0.83 us (sf_hot) and 0.80 us (fs_hot) before VREF entered its 1 % band; the sixth
cut had sf_hot 0.86 us early and fs_hot 1.32 us late.

.. list-table:: Box TC at the corner's supply and PSRR at 10 kHz, 1.08 V, at the ten crossings (tc, psrr --at vdd=1.08)
   :header-rows: 1

   * - Corner
     - Box TC (ppm/C)
     - PSRR (dB)
   * - ss_cold_hbtwcs_resbcs
     - 33.40
     - 32.63
   * - ss_cold_hbtbcs_reswcs
     - 32.38
     - 51.04
   * - ff_hot_low_supply
     - 9.19
     - 50.79
   * - ff_hot_hbtwcs_resbcs
     - 36.53
     - 49.45
   * - ss_cold_fast_passives
     - 14.10
     - 48.12
   * - ff_hot_slow_passives
     - operating point failed
     - 47.77
   * - sf_cold
     - 5.08
     - 49.90
   * - sf_hot
     - 5.08
     - 48.51
   * - fs_cold
     - 2.28
     - 42.64
   * - fs_hot
     - 2.28
     - 48.13

At ss_cold_hbtwcs_resbcs the DC sweep now finds the running state at every temperature (the
sixth cut found the held state from -10 C down). Box TC exceeds 25 ppm/C at
ss_cold_hbtwcs_resbcs, ss_cold_hbtbcs_reswcs and ff_hot_hbtwcs_resbcs, where the junction and
resistor corners tilt VREF apart. At ff_hot_slow_passives the operating point at 125 C failed
(gmin stepping, then the transient operating point) and the run gave no figure.

Eighth cut: the trip's mismatch
-------------------------------

These runs are of commit 5ed512d (the eighth cut of dbg_ready) on the schematic netlists in
``build/netlist``, through ``bench/design/design.toml``. Each command below was run once. The
trip is the supply at which sub leaves VSS (0.1 V) on a fall at 0.0625 mV/us from the running
state at 1.12 V (``bench/design/trip_fall.cir``); the seventh cut's table above fell at
0.25 mV/us, where the trip reads about 2 mV lower (Design notes, Eighth cut). The within-1 %
supply is the seventh cut's supply_free run: dbg_ready takes no part in it, and the cores and
amplifiers did not change. trip_spread is the trip_fall bench in 16 fixed-seed mismatch
samples of the kit's models at ss_cold_hbtwcs_resbcs, -40 C, where the trip lies closest to
1.08 V.

.. code-block:: sh

   T=bench/design/design.toml
   A=typ,slow_cold,fast_hot,ff_hot_low_supply,ss_cold_hbtwcs_resbcs,ss_cold_hbtbcs_reswcs
   B=ff_hot_hbtwcs_resbcs,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,fs_cold,ss_hbtwcs_resbcs_27
   X=ss_cold_hbtwcs_resbcs,ss_cold_hbtbcs_reswcs,ff_hot_low_supply,ff_hot_hbtwcs_resbcs,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,sf_hot,fs_cold,fs_hot
   signoff sim $T trip_fall --corner ss_cold_hbtwcs_resbcs --samples 16 -j 2 --schematic --out build/design/runs8/trip_spread
   signoff sim $T trip_fall --corner $A --at temp=-40,-10,27,60,125 --samples 0 -j 2 --schematic --out build/design/runs8/trip_fall_a
   signoff sim $T trip_fall --corner $B --at temp=-40,-10,27,60,125 --samples 0 -j 2 --schematic --out build/design/runs8/trip_fall_b
   signoff sim $T startup_ready --corner $X --at tramp=1e-5 -j 2 --schematic --out build/design/runs8/ramp_10us_crossings

.. list-table:: Supply trip on a fall at 0.0625 mV/us, in V (within-1 % supply, trip above it in mV, trip below 1.08 V in mV); trip_fall and supply_free
   :header-rows: 1

   * - Corner
     - -40 C
     - -10 C
     - 27 C
     - 60 C
     - 125 C
   * - typ
     - 1.0085 (0.9987, +9.8, 71.5)
     - 0.9973 (0.9776, +19.7, 82.7)
     - 0.9803 (0.9493, +31.0, 99.7)
     - 0.9624 (0.9223, +40.1, 117.6)
     - 0.9209 (0.8726, +48.3, 159.1)
   * - slow_cold
     - 1.0489 (1.0323, +16.6, 31.1)
     - 1.0387 (1.0130, +25.7, 41.3)
     - 1.0228 (0.9866, +36.2, 57.2)
     - 1.0058 (0.9611, +44.7, 74.2)
     - 0.9648 (0.9080, +56.8, 115.2)
   * - fast_hot
     - 0.9674 (0.9589, +8.5, 112.6)
     - 0.9550 (0.9332, +21.8, 125.0)
     - 0.9368 (0.8994, +37.4, 143.2)
     - 0.9178 (0.8710, +46.8, 162.2)
     - 0.8761 (0.8458, +30.3, 203.9)
   * - ff_hot_low_supply
     - 0.9674 (0.9602, +7.2, 112.6)
     - 0.9550 (0.9349, +20.1, 125.0)
     - 0.9368 (0.9018, +35.0, 143.2)
     - 0.9178 (0.8734, +44.4, 162.2)
     - 0.8761 (0.8459, +30.2, 203.9)
   * - ss_cold_hbtwcs_resbcs
     - 1.0621 (1.0432, +19.0, 17.9)
     - 1.0534 (1.0260, +27.4, 26.6)
     - 1.0394 (1.0019, +37.5, 40.6)
     - 1.0240 (0.9780, +46.0, 56.0)
     - 0.9858 (0.9226, +63.2, 94.2)
   * - ss_cold_hbtbcs_reswcs
     - 1.0426 (1.0226, +20.0, 37.4)
     - 1.0315 (1.0021, +29.4, 48.5)
     - 1.0147 (0.9744, +40.3, 65.3)
     - 0.9968 (0.9475, +49.3, 83.2)
     - 0.9539 (0.8915, +62.4, 126.1)
   * - ff_hot_hbtwcs_resbcs
     - 0.9737 (0.9688, +4.9, 106.3)
     - 0.9620 (0.9436, +18.4, 118.0)
     - 0.9447 (0.9094, +35.3, 135.3)
     - 0.9266 (0.8816, +45.0, 153.4)
     - 0.8865 (0.8595, +27.0, 193.5)
   * - ss_cold_fast_passives
     - 1.0558 (1.0340, +21.8, 24.2)
     - 1.0463 (1.0153, +31.0, 33.7)
     - 1.0313 (0.9895, +41.8, 48.7)
     - 1.0149 (0.9638, +51.1, 65.1)
     - 0.9747 (0.9004, +74.3, 105.3)
   * - ff_hot_slow_passives
     - 0.9599 (0.9533, +6.6, 120.1)
     - 0.9464 (0.9211, +25.3, 133.6)
     - 0.9269 (0.8575, +69.4, 153.1)
     - 0.9068 (0.8227, +84.1, 173.2)
     - 0.8638 (0.8397, +24.1, 216.2)
   * - sf_cold
     - 0.9871 (0.9688, +18.3, 92.9)
     - 0.9760 (0.9481, +27.9, 104.0)
     - 0.9592 (0.9197, +39.5, 120.8)
     - 0.9413 (0.8913, +50.0, 138.7)
     - 0.8987 (0.8394, +59.3, 181.3)
   * - fs_cold
     - 1.0295 (1.0268, +2.7, 50.5)
     - 1.0180 (1.0050, +13.0, 62.0)
     - 1.0009 (0.9752, +25.7, 79.1)
     - 0.9828 (0.9473, +35.5, 97.2)
     - 0.9423 (0.8974, +44.9, 137.7)
   * - ss_hbtwcs_resbcs_27
     - 1.0622 (1.0433, +18.9, 17.8)
     - 1.0534 (1.0261, +27.3, 26.6)
     - 1.0394 (1.0020, +37.4, 40.6)
     - 1.0240 (0.9780, +46.0, 56.0)
     - 0.9858 (0.9225, +63.3, 94.2)

The trip lies 2.7 mV (fs_cold, -40 C) to 84.1 mV above the within-1 % supply, and 17.8 mV
(ss_hbtwcs_resbcs_27 and ss_cold_hbtwcs_resbcs, -40 C) or more below 1.08 V, at every corner
and temperature. Both least margins are at -40 C, as on the seventh cut, where they were 9.5
and 10.4 mV on the faster fall.

.. list-table:: Supply trip in 16 fixed-seed mismatch samples at ss_cold_hbtwcs_resbcs, -40 C, fall at 0.0625 mV/us (trip_spread)
   :header-rows: 1

   * - Figure
     - Mean (V)
     - Sigma (mV)
     - Lowest (V)
     - Highest (V)
   * - trip (sub leaves VSS)
     - 1.0610
     - 3.29
     - 1.0541
     - 1.0665
   * - su at half the supply
     - 1.0630
     - 3.31
     - 1.0560
     - 1.0684

The margin of 17.8 mV below 1.08 V at this crossing is 5.4 sigma of the trip's spread; the
highest sample lies 13.5 mV below 1.08 V. su crosses half the supply 2.0 mV above the trip.
The seventh cut's spread at the same crossing was 4.5 mV sigma (scratch run, Design notes).
The rows function_crossing_mismatch and ready_end_crossing_mismatch run the same crossing on
the extracted core with a 10 us ramp to 1.08 V, where the trip lies about 2.3 mV higher than
on the schematic (scratch mismatch runs of the seventh cut).

.. list-table:: 10 us ramp to the corner's supply at the ten crossings (startup_ready, --at tramp=1e-5)
   :header-rows: 1

   * - Corner
     - VREF peak (mV)
     - Settling (us)
     - READY (us)
     - Count
   * - ss_cold_hbtwcs_resbcs
     - 556.95
     - 38.18
     - 40.45
     - 0
   * - ss_cold_hbtbcs_reswcs
     - stopped at 42.6 us
     - no figure
     - no figure
     - no figure
   * - ff_hot_low_supply
     - 548.77
     - 38.41
     - 38.93
     - 0
   * - ff_hot_hbtwcs_resbcs
     - 558.61
     - 39.75
     - 39.81
     - 0
   * - ss_cold_fast_passives
     - 551.46
     - 36.58
     - 37.85
     - 0
   * - ff_hot_slow_passives
     - 554.55
     - 42.61
     - 45.73
     - 0
   * - sf_cold
     - 552.58
     - 36.59
     - 38.75
     - 0
   * - sf_hot
     - 551.13
     - 39.06
     - 38.25
     - 1
   * - fs_cold
     - 551.87
     - 39.54
     - 41.22
     - 0
   * - fs_hot
     - 550.85
     - 45.25
     - 44.47
     - 1

READY rose 0.82 us (sf_hot) and 0.79 us (fs_hot) before VREF entered its 1 % band, as on the
seventh cut. The run at ss_cold_hbtbcs_reswcs stopped with "Timestep too small" at 42.6 us in
a junction of core A, after both start-ups had let go, and was not repeated; the seventh cut's
run there finished (VREF 549.25 mV, READY at 45.31 us).

The TC of the three crossings that exceed 25 ppm/C and the PSRR at ss_cold_hbtwcs_resbcs were
rerun on this cut (tc and psrr, --out build/design/runs8/tc_check and psrr_check): 33.40,
32.38 and 36.54 ppm/C and 32.66 dB, as on the seventh cut. The 1 ms ramp of the trip bench
(READY's supply on a slow rise), the other TC and PSRR crossings and the noise_parts and iq
runs were not rerun on this cut, for lack of time. The cut moved no
device that loads the cores (MQP, MQ2 and MEP on GB and the window pairs on A1 to B2 are as
before). READY's supply on a 1 ms ramp follows the trip, which lies about 9 mV lower at
ss_cold_hbtwcs_resbcs, so the seventh cut's 1 ms table is not a figure of this cut.

Ninth cut: core B's current check (not kept)
--------------------------------------------

These runs are of commit b9353eb (an attempt at the ninth cut of dbg_ready: RQ1 halves 730 um),
which was reverted because DC operating points of the tc and model benches failed with it
(Design notes, Ninth cut); they are kept as the record of that attempt and are not figures of
the circuit as it stands, which is the eighth cut. They ran on the schematic netlists in
``build/netlist``, through ``bench/design/design.toml``, whose corner
ss_hot_fast_passives is ss_cold_fast_passives at 125 C, unless a run names
``signoff/durabandgap_crossing.toml``, whose runs take dbg_core extracted. Each command below
was run once. core_check reads how far p falls from its running value, as a slow current from
p into pl lowers it, before pe has fallen to 0.9 of the supply (``bench/design/core_check.cir``,
Design notes, Ninth cut). core_check_spread is the same bench in 16 fixed-seed mismatch samples
at ss_hot_fast_passives, where the margin is least; trip_fall and trip_spread are as on the
eighth cut.

.. code-block:: sh

   T=bench/design/design.toml
   C=signoff/durabandgap_crossing.toml
   A=typ,slow_cold,fast_hot,ff_hot_low_supply,ss_cold_hbtwcs_resbcs,ss_cold_hbtbcs_reswcs,ff_hot_hbtwcs_resbcs,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,fs_cold,ss_hbtwcs_resbcs_27
   X=ss_cold_hbtwcs_resbcs,ss_cold_hbtbcs_reswcs,ff_hot_low_supply,ff_hot_hbtwcs_resbcs,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,sf_hot,fs_cold,fs_hot,ss_hot_fast_passives
   signoff sim $T core_check --corner $A --at temp=-40,-10,27,60,125 --samples 0 -j 5 --schematic --out build/design/runs9/core_check
   signoff sim $T core_check --corner ss_hot_fast_passives --samples 16 -j 4 --schematic --out build/design/runs9/core_check_spread
   signoff sim $T trip_fall --corner $A --at temp=-40,-10,27,60,125 --samples 0 -j 4 --schematic --out build/design/runs9/trip_fall
   signoff sim $T trip_fall --corner ss_cold_hbtwcs_resbcs --samples 16 -j 3 --schematic --out build/design/runs9/trip_spread
   signoff sim $C startup_end --corner ss_hot_fast_passives --at vdd=1.14 --at tramp=1e-5,1e-3 --samples 0 -j 1 --out build/design/runs9/hot_ramps
   signoff sim $C startup_end --corner ss_hot_fast_passives --at vdd=1.08 --at tramp=1e-3 --samples 0 -j 1 --out build/design/runs9/hot_ramp_1ms
   signoff sim $T startup_ready --corner $X --at tramp=1e-5 -j 3 --schematic --out build/design/runs9/ramp_10us_crossings

.. list-table:: Margin of the check that core B runs at its own current, in mV (p at the running point in V); core_check
   :header-rows: 1

   * - Corner
     - -40 C
     - -10 C
     - 27 C
     - 60 C
     - 125 C
   * - typ
     - 166.2 (0.6671)
     - 157.2 (0.6655)
     - 144.2 (0.6633)
     - 130.8 (0.6613)
     - 94.1 (0.6570)
   * - slow_cold
     - 147.3 (0.6671)
     - 140.5 (0.6665)
     - 130.2 (0.6656)
     - 119.3 (0.6647)
     - 87.8 (0.6624)
   * - fast_hot
     - 182.3 (0.6673)
     - 170.4 (0.6642)
     - 153.5 (0.6603)
     - 136.3 (0.6569)
     - 88.2 (0.6499)
   * - ff_hot_low_supply
     - 178.3 (0.6640)
     - 165.8 (0.6608)
     - 147.3 (0.6568)
     - 125.6 (0.6533)
     - 54.0 (0.6458)
   * - ss_cold_hbtwcs_resbcs
     - 118.0 (0.6687)
     - 108.5 (0.6686)
     - 94.3 (0.6685)
     - 78.8 (0.6682)
     - 30.5 (0.6671)
   * - ss_cold_hbtbcs_reswcs
     - 142.2 (0.6604)
     - 134.9 (0.6590)
     - 124.0 (0.6571)
     - 112.7 (0.6552)
     - 81.1 (0.6509)
   * - ff_hot_hbtwcs_resbcs
     - 183.0 (0.6703)
     - 170.9 (0.6678)
     - 152.7 (0.6648)
     - 130.8 (0.6620)
     - 57.6 (0.6560)
   * - ss_cold_fast_passives
     - 112.9 (0.6620)
     - 103.0 (0.6612)
     - 88.3 (0.6599)
     - 72.6 (0.6587)
     - 24.7 (0.6556)
   * - ff_hot_slow_passives
     - 214.8 (0.6713)
     - 205.2 (0.6679)
     - 191.7 (0.6636)
     - 178.2 (0.6598)
     - 143.6 (0.6519)
   * - sf_cold
     - 150.1 (0.6705)
     - 141.1 (0.6691)
     - 128.0 (0.6673)
     - 114.4 (0.6656)
     - 75.3 (0.6618)
   * - fs_cold
     - 178.7 (0.6614)
     - 169.2 (0.6595)
     - 154.9 (0.6570)
     - 138.5 (0.6546)
     - 83.0 (0.6492)
   * - ss_hbtwcs_resbcs_27
     - 118.0 (0.6687)
     - 108.5 (0.6686)
     - 94.3 (0.6685)
     - 78.8 (0.6682)
     - 30.5 (0.6671)

The margin is 24.7 mV or more at every corner and temperature. It is least with slow MOS and
fast rppd at 125 C: 24.7 mV at ss_cold_fast_passives (every passive fast) and 30.5 mV at
ss_cold_hbtwcs_resbcs and ss_hbtwcs_resbcs_27; with fast MOS it is 54.0 mV or more. On the eighth cut, the circuit as it stands, the same bench read -21.4 mV at
ss_cold_fast_passives and 49.1 mV at typ, both at 125 C (``--corner ss_hot_fast_passives,typ
--at temp=125 --samples 0``, a scratch folder); with RQ1 halves of 740 um, 26.4 mV at
ss_hot_fast_passives with a mismatch sigma of 4.00 mV in 16 samples (scratch folders).

.. list-table:: Margin of the check in 16 fixed-seed mismatch samples at ss_hot_fast_passives (core_check_spread)
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - margin (mV)
     - 23.95
     - 3.99
     - 16.66
     - 30.57
   * - p at the running point (V)
     - 0.6539
     - 0.0052
     - 0.6446
     - 0.6622
   * - p where pe has lost a tenth of the supply (V)
     - 0.6300
     - 0.0036
     - 0.6234
     - 0.6374

The nominal margin there, 24.7 mV, is 6.2 sigma of its spread, and the least sample keeps
16.7 mV.

.. list-table:: Supply trip on a fall at 0.0625 mV/us, in V (within-1 % supply, trip above it in mV, trip below 1.08 V in mV); trip_fall and the eighth cut's supply_free
   :header-rows: 1

   * - Corner
     - -40 C
     - -10 C
     - 27 C
     - 60 C
     - 125 C
   * - typ
     - 1.0073 (0.9987, +8.6, 72.7)
     - 0.9959 (0.9776, +18.3, 84.1)
     - 0.9788 (0.9493, +29.5, 101.2)
     - 0.9607 (0.9223, +38.3, 119.4)
     - 0.9185 (0.8726, +45.9, 161.5)
   * - slow_cold
     - 1.0481 (1.0323, +15.8, 31.9)
     - 1.0379 (1.0130, +24.9, 42.1)
     - 1.0220 (0.9866, +35.4, 58.0)
     - 1.0049 (0.9611, +43.8, 75.1)
     - 0.9637 (0.9080, +55.7, 116.3)
   * - fast_hot
     - 0.9648 (0.9589, +5.9, 115.2)
     - 0.9520 (0.9332, +18.8, 128.0)
     - 0.9332 (0.8994, +33.8, 146.8)
     - 0.9136 (0.8710, +42.6, 166.4)
     - 0.8702 (0.8458, +24.4, 209.8)
   * - ff_hot_low_supply
     - 0.9648 (0.9602, +4.6, 115.2)
     - 0.9520 (0.9349, +17.1, 128.0)
     - 0.9332 (0.9018, +31.4, 146.8)
     - 0.9136 (0.8734, +40.3, 166.4)
     - 0.8702 (0.8459, +24.3, 209.8)
   * - ss_cold_hbtwcs_resbcs
     - 1.0614 (1.0432, +18.2, 18.6)
     - 1.0527 (1.0260, +26.7, 27.3)
     - 1.0387 (1.0019, +36.8, 41.3)
     - 1.0232 (0.9780, +45.2, 56.8)
     - 0.9848 (0.9226, +62.2, 95.2)
   * - ss_cold_hbtbcs_reswcs
     - 1.0418 (1.0226, +19.2, 38.2)
     - 1.0308 (1.0021, +28.7, 49.2)
     - 1.0139 (0.9744, +39.5, 66.1)
     - 0.9959 (0.9475, +48.4, 84.1)
     - 0.9528 (0.8915, +61.3, 127.2)
   * - ff_hot_hbtwcs_resbcs
     - 0.9711 (0.9688, +2.3, 108.9)
     - 0.9589 (0.9436, +15.3, 121.1)
     - 0.9410 (0.9094, +31.6, 139.0)
     - 0.9222 (0.8816, +40.6, 157.8)
     - 0.8803 (0.8595, +20.8, 199.7)
   * - ss_cold_fast_passives
     - 1.0551 (1.0340, +21.1, 24.9)
     - 1.0456 (1.0153, +30.3, 34.4)
     - 1.0306 (0.9895, +41.1, 49.4)
     - 1.0141 (0.9638, +50.3, 65.9)
     - 0.9737 (0.9004, +73.3, 106.3)
   * - ff_hot_slow_passives
     - 0.9569 (0.9533, +3.6, 123.1)
     - 0.9427 (0.9211, +21.6, 137.3)
     - 0.9225 (0.8575, +65.0, 157.5)
     - 0.9017 (0.8227, +79.0, 178.3)
     - 0.8567 (0.8397, +17.0, 223.4)
   * - sf_cold
     - 0.9860 (0.9688, +17.2, 94.0)
     - 0.9749 (0.9481, +26.8, 105.1)
     - 0.9579 (0.9197, +38.2, 122.1)
     - 0.9399 (0.8913, +48.6, 140.1)
     - 0.8966 (0.8394, +57.2, 183.4)
   * - fs_cold
     - 1.0279 (1.0268, +1.1, 52.1)
     - 1.0161 (1.0050, +11.1, 63.9)
     - 0.9986 (0.9752, +23.4, 81.4)
     - 0.9802 (0.9473, +32.9, 99.8)
     - 0.9389 (0.8974, +41.5, 141.1)
   * - ss_hbtwcs_resbcs_27
     - 1.0614 (1.0433, +18.1, 18.6)
     - 1.0527 (1.0261, +26.6, 27.3)
     - 1.0387 (1.0020, +36.7, 41.3)
     - 1.0232 (0.9780, +45.2, 56.8)
     - 0.9848 (0.9225, +62.3, 95.2)

The trip lies 0.7 to 7.2 mV lower than on the eighth cut. The only change on its path is
MQP's drain, which sits about 45 mV higher with the longer RQ1, so MQP's current, and pl with
it, falls a little (not measured apart). It lies 1.1 mV
(fs_cold, -40 C) to 79.0 mV above the within-1 % supply, and 18.6 mV (ss_cold_hbtwcs_resbcs
and ss_hbtwcs_resbcs_27, -40 C) or more below 1.08 V, against 2.7 and 17.8 mV on the eighth
cut.

.. list-table:: Supply trip in 16 fixed-seed mismatch samples at ss_cold_hbtwcs_resbcs, -40 C, fall at 0.0625 mV/us (trip_spread)
   :header-rows: 1

   * - Figure
     - Mean (V)
     - Sigma (mV)
     - Lowest (V)
     - Highest (V)
   * - trip (sub leaves VSS)
     - 1.0603
     - 3.27
     - 1.0534
     - 1.0657
   * - su at half the supply
     - 1.0622
     - 3.29
     - 1.0553
     - 1.0677

The margin of 18.6 mV below 1.08 V is 5.7 sigma of the trip's spread, and the highest sample
lies 14.3 mV below 1.08 V.

At the crossing of the rows function_crossing_hot and ready_end_crossing_hot (dbg_core
extracted), with RQ1 halves of 730 um, VREF ends at 548.92 mV with READY high after a 10 us
ramp to 1.08 V (signoff sim of startup and startup_end before the commit, the same circuit), at 548.83 mV after ramps of
10 us and 1 ms to 1.14 V (hot_ramps), and at 548.92 mV after a 1 ms ramp to 1.08 V
(hot_ramp_1ms), READY high in each. In the 10 us run to 1.08 V READY rose 0.01 us before
VREF entered its 1 % band. In its 16 mismatch samples VREF ends
at 520.2 to 574.3 mV, READY high in each.

.. list-table:: 10 us ramp to the corner's supply at the eleven crossings (startup_ready, --at tramp=1e-5)
   :header-rows: 1

   * - Corner
     - VREF (mV)
     - VREF peak (mV)
     - Settling (us)
     - READY (us)
     - Count
   * - ss_cold_hbtwcs_resbcs
     - 555.71
     - 556.95
     - 38.18
     - 40.45
     - 0
   * - ss_cold_hbtbcs_reswcs
     - 548.03
     - 549.42
     - 39.83
     - 42.77
     - 0
   * - ff_hot_low_supply
     - 548.48
     - 548.77
     - 38.41
     - 38.93
     - 0
   * - ff_hot_hbtwcs_resbcs
     - 558.36
     - 558.61
     - 39.75
     - 39.81
     - 0
   * - ss_cold_fast_passives
     - 550.15
     - 551.46
     - 36.58
     - 37.85
     - 0
   * - ff_hot_slow_passives
     - 554.40
     - 554.55
     - 42.61
     - 45.60
     - 0
   * - sf_cold
     - 551.24
     - 552.58
     - 36.59
     - 38.75
     - 0
   * - sf_hot
     - 550.89
     - 551.13
     - 39.06
     - 38.24
     - 1
   * - fs_cold
     - 550.73
     - 551.87
     - 39.63
     - 41.31
     - 0
   * - fs_hot
     - 550.61
     - 550.85
     - 45.25
     - 44.47
     - 1
   * - ss_hot_fast_passives
     - 548.92
     - 549.26
     - 36.82
     - 36.83
     - 0

Every crossing ends with VREF at 548.0 to 558.4 mV and READY high. READY rose 0.82 us (sf_hot)
and 0.79 us (fs_hot) before VREF entered its 1 % band, as on the eighth cut. The run at
ss_cold_hbtbcs_reswcs, which stopped on a time step on the eighth cut, finished. The TC and
PSRR crossings, the noise_parts and iq runs and the 1 ms trip ramps were not run with this
attempt.
