=====================================
Aitlow voltage reference: plan review
=====================================

1 Findings
==========

The plan was reviewed by reading, against the specification, before design work. The table below keeps each finding with its severity, the fix in the circuit and the test or run that covers it. Results are from the schematic, made by ``signoff run signoff/vref.toml`` on commit 322d08e (runs/signoff-table.md) unless a bench run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix in the circuit
     - Test or run, result now
   * - R1
     - A false slope factor in V(R1) left the PTAT term a quarter too small, about 450 ppm/C at typical and vref near 0.42 V at fast_hot.
     - Serious
     - R1 and RS were set from simulation of the real pair rather than from VT ln 8. The 4u/4u pair gives V(R1) of 77 mV at 27 C (M1 sits near the top of weak inversion), so R1 is 78 kOhm and RS/R1 is 2.
     - The temp bench prints vr1_mv, 76.9 mV at typical. Rows drift (64 ppm/C worst) and vref_corners (0.499 to 0.566 V) are met.
   * - R2
     - Supply rejection had no margin at slow_cold, and a capacitor from vdd to vgp does not help above the dominant pole.
     - Serious
     - The OTA has a 2.2 pF Miller capacitor with a 52 kOhm rppd nulling resistor, which gives a gain of about 970 at 1 kHz. No capacitor sits from vdd to vgp.
     - Row psrr, 55.9 dB worst (fast_hot). The ota bench prints a_1khz 971 and ugf_khz 832 at typical. Row phase_margin, 62.7 deg worst.
   * - R3
     - A kick on vgp alone cannot reach the cascode bias, because vcp follows vdd at power-up.
     - Serious
     - The kick injects 0.3 to 1 uA into na, so the copy of M1 that biases vcp conducts. The sense leg copies the mirror through its own cascode on vgp and vcp.
     - The startup bench prints vcp_drop (0.54 V at slow_cold) and t_na90_us (9.9 us at slow_cold). Rows settle (23 us worst) and startup_mismatch are met. At the crossings (runs/crossings.md) every start-up, en toggle after 1.1 ms low at ss -40 C and droop run met its row.
   * - R4
     - With en low the Miller capacitor lifts the OTA first stage with vgp, and the second stage conducts against the vgp switch.
     - Serious
     - The OTA clamps its first-stage output to vss while enb is high. The start-up block holds vgp at vdd and na at vss.
     - The enable bench at typical (``signoff sim``) prints idd_off1_ua 0.009 and idd_off2_ua 0.006, and settle_on_us 10.7 after en rises. At fast_hot the off current is 0.11 uA, mostly subthreshold leakage of long NMOS with their gate at vss.
   * - R5
     - The OTA offset was counted without root 2, which left only about 18 mV to each edge in the start-up mismatch row.
     - Minor
     - The OTA pair is 40u/2u and its mirror load 4u/4u.
     - Row mismatch, sigma over mean 0.71 %. Row startup_mismatch, 0.484 to 0.576 V over 240 samples.
   * - R6
     - A start-up that stalls at a wrong but steady level passes the settling row.
     - Minor
     - The bench scripts void every figure when the core current is under a tenth of nominal, and voids settle_us when the final vref lies outside 0.45 to 0.60 V.
     - Tests of the bench scripts with a dead core and a wrong level. The planted fault kick_never_releases fails row vref_typical (0.607 V, and 11.7 uA of supply current). At typical and 0.9 V the stuck kick leaves vref at 0.573 V, inside the window, so the void of settle_us does not show there.
   * - R7
     - A release point with three times margin at slow could not also stay off over the OTA's output swing.
     - Minor
     - The sense leg is half a mirror leg and its load is a 1/12 copy of M1, so the kick releases at a sixth of the sense leg's current at every corner.
     - The startup bench prints i_sense_ua and i_release_ua. Every sample of startup_mismatch starts. At fast_hot the release happens during the ramp, at 0.017 uA, so the margin rests on the ratio rather than on a fixed current.

2 Cases from the second review
==============================

One case of the second reading of the plan held in part, as entered below.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix in the circuit
     - Test or run, result now
   * - C1
     - A supply droop from 1.32 V to 0.9 V in 10 us asks vgp to fall at 42 mV/us, faster than the OTA first stage slews, and no row has a falling supply.
     - Serious
     - A 2.2 pF cap_cmim from vdd to the OTA's mirror diode draws the Miller current while vdd falls, so the mirror hands the same current to the first-stage output and vgp follows vdd. It adds no quiescent current. Without it the dip was 3.5 to 4.7 %, and the mirror stayed on.
     - Own row droop (dip at most 2 %), 0.43 % worst at slow_cold.

3 Review of the first circuit and of the drawn core
===================================================

The first circuit was reviewed again, with the plan for the drawn core and the model. Its three findings are entered below.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix in the circuit
     - Test or run, result now
   * - D1
     - M1 of the PTAT pair sits in moderate inversion (gm UT / ID 0.44 at fast_hot), and M2's drain-source voltage is 3.7 UT at fast_hot.
     - Serious
     - Three shorter units were tried and each missed the mismatch or the drift row (design notes, section 1.3). The pair is now level-shifted (design notes, section 1.6): M1 and M2 share a gate node g that sits about 55 to 83 mV below their drains, M1 is four 4u/4u fingers, and every copy of M1 takes its gate from g.
     - On commit 7af667f the inversion bench (``signoff sim signoff/vref.toml inversion --schematic``) prints gm_ut_id_m1 0.662, 0.685 and 0.633, gm_ut_id_m2 0.799, 0.802 and 0.790, and vds2_ut 7.73, 13.6 and 4.25 at typical, slow_cold and fast_hot. The stack bench (``signoff sim signoff/vref.toml stack --corner CORNER --schematic``) prints a tail margin of 228, 112 and 347 mV at 0.9 V. Every row of vref.toml that the diode pair met is met on the schematic (design notes, section 1.6).
   * - D2
     - Under a layout fault only nets labelled in the drawn core's top cell resolve, so the core-current probe of every bench would crash the faulted run.
     - Serious
     - The probed nets ns1 and ns are nets of the core cell itself (ports of ptat and ctat), and the drawing labels them on Metal4 in the core's top cell, like the ports. The benches probe v(xdut.xcore.ns1), or v(xcore.ns1) where they wire the blocks themselves.
     - The layout fault r1_unit_left_out (one R1 unit left out of the chain) fails LVS in ``signoff run signoff/core.toml`` (faults check). On a copy with that patch, ``signoff sim signoff/vref.toml startup --corner typical`` resolves the probe and prints vref 0.555 V.
   * - D3
     - A model fitted again on a faulted circuit absorbs a resistor-ratio fault.
     - Serious
     - model/vref_model.sv holds N, RS/R1 and K as design constants. benches/model.py fits only the device terms (V(R1) and VSG,DT at -40, 27 and 85 C, the line slope, VDD_MIN and the start-up delay) from probes of the closed-loop circuit with the extracted core, and tests/test_model_fit.py checks that a ratio slip is not absorbed.
     - The fault rs_two_units_short (RS returns to ns two units early, in schematic and layout) fails row model_agreement by 15.5 to 16.0 mV in the faults check of ``signoff run signoff/vref.toml`` on commit 5ba2f68, while the unfaulted circuit meets it with 0.74 mV at worst.

The three minor findings of the same review are handled as follows. The estimated wiring of na, nb, vgp and vcp between the blocks sits in vref.spice and in the loop and OTA benches, and stays an estimate until the blocks are assembled into one macro. The OTA and the start-up block are now drawn as well (layout/ota.py, layout/startup.py), so their estimated wire loads left their cells, and ``signoff run signoff/core.toml`` on commit f8e84b9 measures the three cells at 9074, 9020 and 2383 um2 (20,477 um2 in all, datasheet section 6), so the area estimate and its script were removed. The substrate current of the forward-biased DTMOS source was not simulated, because the kit's MOS model has no vertical PNP, and its effect on vref (under 0.1 mV by the review's estimate) was not checked by any run.

4 Review of the built reference
===============================

The built reference, its model and its scripts were reviewed once more before the OTA and the start-up block were drawn. The seven findings and their repairs are entered below. Only R11 changed the circuit (design notes, section 3.4).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result now
   * - R11
     - The output pull-down was an sg13_hv_nmos, while the reference uses sg13_lv devices only.
     - Serious
     - Three minimum-length lv NMOS in series (0.3u/0.13u each), whose high threshold keeps their leakage low.
     - The pulldown bench at fast_hot and 85 C prints a shift of 11.4 uV for 68 pA of leakage (at most 0.1 mV). The enable bench prints off_us, the time from en's fall to vref under 10 mV, at 1.76 us at slow_cold (at most 1 ms). Both on commit f8e84b9 with every block extracted (runs/datasheet-benches.md, section 0).
   * - R12
     - The model stepped every 10 ns for the whole of a chip simulation, settled or not.
     - Minor
     - The model updates on a change of en, vdd or temp_c and steps only while its output settles.
     - The model testbench checks that the update count stays unchanged over 200 us of quiet in four states. The planted fault model_steps_forever, which restores the free-running step, fails it (faults check of ``signoff run signoff/vref.toml``).
   * - R13
     - The model's minimum supply was one constant (0.664 V), against 0.720 V of the transistors at slow_cold and 85 C.
     - Minor
     - A quadratic dropout law in temperature, fitted by the model bench at -25, 27 and 70 C.
     - The project row model_dropout compares the model with the transistors at -40 and 85 C, 1.01 mV at worst (``signoff run signoff/vref.toml`` on commit 629ef87).
   * - R14
     - The stack design bench exited 1 at typical, because the tail margin stayed positive down to the sweep's 0.7 V floor.
     - Minor
     - The sweep runs down to 0.5 V, and the script prints the floor as stack_supply_below instead of failing when the margin never closes.
     - ``signoff sim signoff/vref.toml stack --schematic`` prints a lowest supply of 0.689, 0.797 and 0.582 V at typical, slow_cold and fast_hot. Tests cover both outcomes.
   * - R15
     - Four rule-script tests failed with the system python3, whose KLayout module (0.30.8) frees a layout on return and empties the regions that refer into it.
     - Minor
     - layout/rules.py copies the shapes into flat regions.
     - ``PATH=/usr/local/bin:/usr/bin:/bin python3 tests/run_tests.py`` passes every test.
   * - R16
     - The figures of every bench sat in one script of 604 lines.
     - Minor
     - One script beside each deck (benches/NAME.py), sharing the table reader benches/table.py.
     - The old and new scripts gave the same figures from the same tables of one run of each bench at typical (runs/bench-scripts-split.md).
   * - R17
     - The README's results mixed the table with a page of prose on open items.
     - Minor
     - The README keeps the tables and one line for each open item; the reasons are in the datasheet and the design notes.
     - Not a run.

5 Review of the built reference, the level-shifted pair and the start-up release
================================================================================

The built reference, with every block drawn and extracted, was reviewed once more, with the plan for the level-shifted PTAT pair, the level-armed start-up release and the curvature correction. Its six serious findings and four minor ones are entered below. U3 concerns the curvature correction, which belongs to later work and is not built, so it has no fix and no run here. Every figure comes from transistors with the core, the OTA and the start-up block extracted, unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result now
   * - U1
     - The start-up kick released on the supply ramp's capacitive currents at slow_cold, -40 C and 0.9 V, and the core then crept up from about 0.15 uA; over 200 mismatch samples the settling spanned 18.7 to 44.5 us, and the settle row saw only the nominal sample.
     - Serious
     - The kick releases only once the sense leg has taken over from its load and vref has passed an arming level of 0.18 to 0.30 V, with hysteresis; vgp is pulled down through two long NMOS while the kick is on (design notes, sections 3.7 to 3.17).
     - Project row settle_mismatch (every sample of the start-up mismatch run at 0.9 V, slow_cold and fast_hot, -40 and 85 C, at most 25 us): 5.85 to 14.08 us over 120 samples (``signoff run signoff/vref.toml`` in the CI run of commit b9654f3). The startup bench prints release_share, the core current at the release over its final value, at every corner: 1.258, 1.205 and 1.146 at typical, slow_cold and fast_hot, with vref at 0.290, 0.331 and 0.234 V at the release (``signoff sim signoff/vref.toml startup --corner CORNER --samples 0`` in the curve runs on commit 409154b), and 1.11 to 1.43 at the eight crossings. Over 200 samples at slow_cold, -40 C and 0.9 V with seed 7 the settling spans 13.41 to 14.09 us, mean 13.73 us, on commit 5671562, against 18.69 to 44.47 us, mean 28.49 us, before the repair (record Start-up settling over 200 mismatch samples).
   * - U2
     - A weakly inverted M1 removes the curvature that the moderately inverted pair cancelled, so the bow and the fast_hot drift grow.
     - Serious
     - The level-shifted pair is kept because every row met before stays met, the stretch rows too; ptat_inversion is closed. The bow is recorded for the curvature correction.
     - Rows drift, drift_0v8 and drift_100ppm: 48.9, 55.1 and 72.3 ppm/C at 0.9 V and 52.0, 63.5 and 75.1 ppm/C at 0.8 V (typical, slow_cold, fast_hot), against 29.8, 40.6 and 65.6 ppm/C of the diode pair; bow -0.82, -0.79 and -1.09 uV/C^2 (``signoff sim signoff/vref.toml model psrr loop temp line -j 6`` on commit 409154b, record Drift and bow of the level-shifted reference).
   * - U3
     - The curvature correction's current path adds about 0.1 f1 uV/C^2, not 0.26 f1, and an always-on rhigh ratio path loses drift_100ppm at fast_hot.
     - Serious
     - None here: the curvature correction is later work and is not built.
     - Not run.
   * - U4
     - The level shift was too small at fast_hot (VDS2 about 3.5 UT) and, in rhigh against a current set by rppd, drifted with the corner.
     - Serious
     - RLA and RLB are of R1's material (rppd, twelve 0.5u/25u units each), so Vls is PTAT and tracks R1 at every corner; a = 1/2 and M1 of four 4u/4u fingers (design notes, section 1.6).
     - The inversion bench prints gm UT / ID, VDS2 in UT, Vls and na at every corner, and the stack bench the OTA input margin: with the schematic blocks (``signoff sim signoff/vref.toml inversion stack --schematic -j 2`` on commit b9654f3) gm UT / ID of M1 is 0.662, 0.685 and 0.633 and of the least M2 unit 0.799, 0.802 and 0.790, VDS2 is 7.73, 13.6 and 4.25 UT, Vls 70.1, 54.6 and 82.7 mV and na 262, 321 and 207 mV at typical, slow_cold and fast_hot, and the OTA tail keeps 112 mV of margin at slow_cold and 0.9 V (at least 55 mV). The two benches probe devices, so they run on the schematic.
   * - U5
     - Five times the core gain slows the start-up, and the OTA's unity-gain frequency must fall as much.
     - Serious
     - a = 1/2 halves the level-shift resistance and the core gain; the OTA tail is a copy of its bias diode at half the second-stage current; vgp is pulled down while the kick is on.
     - Row phase_margin: 64.8, 67.9 and 62.0 deg at crossovers of 509, 386 and 591 kHz (commit 409154b, as for U2; the CI run of commit b9654f3 gave the same margins). Rows settle and settle_mismatch: settle 10.11, 13.72 and 6.00 us at typical, slow_cold and fast_hot at 0.9 V (at most 50 us) and settle_mismatch 5.85 to 14.08 us (at most 25 us), in the CI run of commit b9654f3.
   * - U6
     - A level cannot tell half current from full current, and after a supply dip with en tied to vdd the 10 pF holds vref above any arming level, so a level release is bypassed.
     - Serious
     - The level arms the release only, near 0.18 to 0.30 V; while the sense leg carries no current the output pull-down empties vref, so the kick re-arms after a dip.
     - Rows kick_arm, kick_arm_mismatch and kick_hysteresis of signoff/startup.toml: arming level 0.178 to 0.304 V, 0.175 V in the lowest of 60 mismatch samples, hysteresis 45 to 65 mV (design notes, section 3.17). The dip bench restarts the core after a dip to 0.3 V with en tied to vdd: the core restarted in 11.9, 16.2 and 11.2 us at typical, slow_cold and fast_hot (``signoff sim signoff/vref.toml minsupply noise enable pulldown dip -j 2`` on commit 52cb626) and in 11.5 to 16.2 us at the eight crossings, while a dip to 0.6 V did not stop it (Crossings of the voltage reference, section 5).

The four minor findings of the same review are handled as follows. The legs o1 and o2 carry 1.5 I, M2's current and RLB's together, and o3 carries I, two thirds of it (the model's K = 2/3), and row supply_current reads 6.31 uA at typical (at most 8 uA). Row mismatch, whose samples include the mismatch of the level-shift units, reads 0.74 % sigma over mean over 30 samples (at most 2 %); the share of Rls in it was not run on its own. The sense leg's ratio was set again, with its load on g: row kick_sense of signoff/startup.toml reads 0.255 to 0.342 of the operating leg current (limit 0.05 to 0.4, ``signoff run signoff/startup.toml`` on commit 5671562); at the crossing ss, -40 C, 1.32 V, passives bcs, it reads 0.514, which stands in signoff/pending as kick_sense_crossing (design notes, section 3.18). rhigh's flicker noise concerns the curvature correction, which is not built; the noise bench ran on the circuit without it (datasheet, section 4.2).

6 Review of the trim and the curvature correction
=================================================

The plan for the one-time trim of the PTAT ratio and for the curvature correction was reviewed by reading and hand calculation, before either was built. The trim is now built. T1 and T2 concern the curvature correction, which is not built, so they have no fix and no run here. Figures come from transistors with the core, the OTA and the start-up block extracted and the decoder as the kit's standard-cell netlist, unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result now
   * - T1
     - Curvature correction in R1 lowers the untrimmed output by about 40 mV, towards the bottom of the window at fast_hot.
     - Serious
     - None here: the curvature correction is later work and is not built.
     - Not run.
   * - T2
     - rhigh in RS adds a second cap to the bow.
     - Serious
     - None here: the curvature correction is later work and is not built.
     - Not run.
   * - T3
     - The trim range did not cover the ff, wcs crossing.
     - Serious
     - 64 segments in a string above RSb, with vref taken from tap 32 + code through a PMOS mux. The built circuit moves the slope by about 2.9 uV/C per kOhm of RS, not the plan's 4.0, because the level-shifted pair's V(R1) rises by about 0.21 mV/C, so 0.75 kOhm segments gave 2.0 to 2.3 uV/C a code and left the crossing's samples at the end of the range. The segments are 1.03 kOhm (1.2 x 4.5 um) and RSb 23 units (design notes, section 9.3).
     - The trim bench at the ff, wcs crossing and 0.9 V chose codes 17 to 23 over 30 samples, on the schematic (``signoff sim runs/crossings.toml trim --corner ff_hot_wcs_0v9 --samples 30 --schematic`` on commit aca3908); the extracted run at both crossings is in the record Trim of the PTAT ratio, section 2. A code at either end of the range fails the bench.
   * - T4
     - A 27 and 85 C chord with a fixed target and the design's step does not give the best code.
     - Serious
     - Two insertions at -40 and 85 C and 0.9 V, each at codes 0 and +31, so each part's own step is measured; the code sets the chord from -40 to 85 C to zero.
     - Project row trim_regret (at most 5.7 ppm/C) holds the chosen code's box against the flattest code's, from sweeps at codes -32 and +31 (record Trim of the PTAT ratio, section 1).
   * - T5
     - A 2 mV model band passes a slope error of about 60 ppm/C.
     - Serious
     - The model computes vref(code) from the string's design constants, with the resistors' body and contact temperature terms of the kit's rppd model, and the model bench compares it with the transistors at codes -32, 0 and +31. The datasheet states that the kit's resistor models have one TC at every corner and no TC mismatch (section 9).
     - Project row model_slope (chord slope from -40 to 85 C, at most 2 uV/C) and row model_agreement over the three codes: 0.27, 1.61 and 0.26 uV/C and 0.29, 0.52 and 1.12 mV at typical, slow_cold and fast_hot (``signoff sim signoff/vref.toml model trim --samples 0 -j 2`` on commit 59fcd10). The sensitivity run with rhigh's TC1 moved belongs to the curvature correction and was not run.

The minor findings of the same review are handled as follows. The mux bench prints the on-resistance of the selected fine and coarse switch in series, 10.97 kOhm at slow_cold, -40 C and 0.9 V (at most 50 kOhm), and the shift of vref by leakage against tap 32 probed directly, -3.6 uV at fast_hot and 85 C (at most 0.1 mV), from 477 pA into the output node (``signoff sim signoff/vref.toml mux --corner CORNER`` on commit 89ab760). Code 0 holds 23 RSb units and 32 segments, 0.3 kOhm above the 28 units of the untrimmed design. The segments' contacts take 6 % of a segment against 1 % of a unit, and at code 0 the temp bench reads 49.2, 57.3 and 73.0 ppm/C at 0.9 V, 0.3, 2.2 and 0.7 ppm/C above the core before the trim (``signoff sim signoff/vref.toml temp line psrr loop droop -j 3`` on commit 59fcd10). The decoder netlist connects the cells' VDD and VSS inside Yosys (design notes, section 8.2). The simulation time is measured and recorded in the README.

7 Faults found in the built reference
=====================================

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result now
   * - M1
     - Model defaults were a pre-trim fit, 23 to 35 mV low on the minimum supply.
     - Minor
     - Defaults set to the typical corner's fit of the present circuit.
     - Row model_defaults_dropout: 0.38 mV at typical (model bench, commit 334276b).
   * - M2
     - Datasheet drift bound of 73 ppm/C (section 1) had no conditions.
     - Minor
     - Conditions stated; mismatch and crossing figures added.
     - Trim bench, extracted: up to 84.4 ppm/C at fast_hot (afc561d), 164.2 ppm/C at ff, wcs (6cea1c5).
